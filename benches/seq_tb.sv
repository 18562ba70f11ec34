`timescale 1ns / 1ps

// Self-checking bench of jerstat_seq around a real-valued model of the DAC

// RE of an ideal jerstat at 1.8 V. An unknown or floating code pin gives NaN,
// so it fails every voltage check.
module jerstat_dac_model (
    input  logic [7:0] code,
    output real        re
);
    localparam real VDD = 1.8;

    always @* begin
        if ($isunknown(code))
            re = 0.0 / 0.0;
        else
            re = VDD * (29.0 + code) / 313.0;
    end
endmodule

module seq_tb;

    localparam real VDD = 1.8;
    localparam real LSB = VDD / 313.0;
    localparam real STROBE_PERIOD = 100.0;

    // test codes as the specification lists them (Icarus takes no array parameter)
    function automatic logic [7:0] test_code(input int k);
        case (k)
            0: return 8'd0;
            1: return 8'd30;
            2: return 8'd45;
            3: return 8'd51;
            4: return 8'd75;
            5: return 8'd85;
            6: return 8'd102;
            7: return 8'd120;
            8: return 8'd135;
            9: return 8'd153;
            10: return 8'd170;
            11: return 8'd180;
            12: return 8'd204;
            13: return 8'd210;
            14: return 8'd225;
            15: return 8'd255;
            default: return 8'bx;
        endcase
    endfunction

    logic       strobe = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_en = 1'b0;
    logic [7:0] code_in = 8'h00;
    logic [7:0] code;
    real        re;

    integer seed = 313;
    integer failures = 0;
    integer checks = 0;

    jerstat_seq dut (
        .strobe(strobe),
        .rst_n(rst_n),
        .test_en(test_en),
        .code_in(code_in),
        .code(code)
    );

    jerstat_dac_model dac (.code(code), .re(re));

    // checks
    task automatic expect_code(input logic [7:0] expected, input string what);
        real target;
        target = VDD * (29.0 + expected) / 313.0;
        #1;
        checks = checks + 1;
        if (code !== expected) begin
            failures = failures + 1;
            $display("FAIL %s: code %b, expected %b (%0d)", what, code, expected, expected);
        end
        checks = checks + 1;
        if (!(re > target - 0.1 * LSB && re < target + 0.1 * LSB)) begin
            failures = failures + 1;
            $display("FAIL %s: RE %.4f V, expected %.4f V", what, re, target);
        end
    endtask

    task automatic pulse_strobe;
        #(STROBE_PERIOD / 2) strobe = 1'b1;
        #(STROBE_PERIOD / 2) strobe = 1'b0;
    endtask

    // the table itself, monotonic with steps of at most 30 LSB and every bit pair in both orders
    task automatic check_table;
        for (int k = 1; k < 16; k++) begin
            checks = checks + 1;
            if (test_code(k) <= test_code(k - 1) || test_code(k) - test_code(k - 1) > 30) begin
                failures = failures + 1;
                $display("FAIL table: step from %0d to %0d", test_code(k - 1), test_code(k));
            end
        end
        for (int i = 0; i < 8; i++)
            for (int j = 0; j < 8; j++)
                if (i != j) begin
                    logic [7:0] value;
                    bit seen = 1'b0;
                    for (int k = 0; k < 16; k++) begin
                        value = test_code(k);
                        if (value[i] && !value[j])
                            seen = 1'b1;
                    end
                    checks = checks + 1;
                    if (!seen) begin
                        failures = failures + 1;
                        $display("FAIL table: no code with bit %0d set and bit %0d clear", i, j);
                    end
                end
    endtask

    // step through the 16 codes from a cleared count
    task automatic run_sequence(input string what);
        expect_code(test_code(0), {what, " k=0"});
        for (int k = 1; k < 16; k++) begin
            code_in = $random(seed);
            pulse_strobe();
            expect_code(test_code(k), $sformatf("%s k=%0d", what, k));
        end
    endtask

    // walking ones and zeros catch a reversed bus, a swap or a bridge
    task automatic check_pass_through(input string what);
        logic [7:0] value;
        for (int i = 0; i < 8; i++) begin
            value = 8'h01 << i;
            code_in = value;
            expect_code(value, $sformatf("%s code_in=%h", what, value));
            code_in = ~value;
            expect_code(~value, $sformatf("%s code_in=%h", what, ~value));
        end
        for (int k = 0; k < 16; k++) begin
            code_in = test_code(k);
            expect_code(test_code(k), $sformatf("%s code_in=%h", what, test_code(k)));
        end
    endtask

    initial begin
        check_table();

        // pass-through from power-up, count never reset
        check_pass_through("normal mode");

        // strobes outside test mode leave the count clear
        pulse_strobe();
        pulse_strobe();
        test_en = 1'b1;
        expect_code(test_code(0), "strobes outside test mode");

        // full sequence, then the stop at 15
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        run_sequence("sequence");
        for (int n = 0; n < 5; n++) begin
            pulse_strobe();
            expect_code(test_code(15), $sformatf("stop at 15, strobe %0d", 16 + n));
        end

        // rst_n clears without a strobe and holds the count through strobes
        rst_n = 1'b0;
        expect_code(test_code(0), "rst_n low");
        pulse_strobe();
        pulse_strobe();
        expect_code(test_code(0), "strobes under rst_n");
        rst_n = 1'b1;
        run_sequence("after rst_n");

        // clear from mid-count as well
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        for (int k = 1; k <= 6; k++)
            pulse_strobe();
        expect_code(test_code(6), "count to 6");
        rst_n = 1'b0;
        expect_code(test_code(0), "rst_n low at k=6");
        rst_n = 1'b1;
        pulse_strobe();
        expect_code(test_code(1), "first strobe after rst_n");

        // test_en low passes code_in, clears the count and holds it
        for (int k = 2; k <= 9; k++)
            pulse_strobe();
        expect_code(test_code(9), "count to 9");
        test_en = 1'b0;
        check_pass_through("test_en low");
        pulse_strobe();
        pulse_strobe();
        test_en = 1'b1;
        expect_code(test_code(0), "test_en high again");
        run_sequence("after test_en");

        // test_en low at the stop
        test_en = 1'b0;
        code_in = 8'h3c;
        expect_code(8'h3c, "test_en low at k=15");
        test_en = 1'b1;
        expect_code(test_code(0), "test_en high after k=15");

        $display("seq_tb checks = %0d", checks);
        $display("seq_tb failures = %0d", failures);
        $display("seq_tb end");
        $finish;
    end

endmodule
