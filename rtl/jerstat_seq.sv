`timescale 1ns / 1ps

// Test sequencer of jerstat. In test mode a production tester steps the DAC
// through 16 codes from 0 to 255 with its strobe alone. A 4-bit count k advances
// on each rising strobe edge and stops at 15, and the code is 16 k plus k where k
// has even parity or plus ~k where it has odd parity. The count clears
// asynchronously while rst_n or test_en is low, and outside test mode code_in
// passes straight through.
module jerstat_seq (
    input  logic       strobe,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [7:0] code_in,
    output logic [7:0] code
);

    logic       clear_n;
    logic [3:0] count;
    logic [3:0] low_nibble;

    assign clear_n = rst_n & test_en;

    // count, held at 15
    always_ff @(posedge strobe or negedge clear_n) begin
        if (!clear_n)
            count <= 4'd0;
        else if (count != 4'd15)
            count <= count + 4'd1;
    end

    // low nibble is k for even parity, ~k for odd
    assign low_nibble = (^count) ? ~count : count;

    assign code = test_en ? {count, low_nibble} : code_in;

endmodule
