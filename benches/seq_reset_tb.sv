`timescale 1ns / 1ps

// Reset test of jerstat_seq, counting unknown output bits after each clear

module seq_reset_tb;

    localparam real STROBE_PERIOD = 100.0;

    logic       strobe = 1'b0;
    logic       rst_n_a = 1'b1;
    logic       rst_n_b = 1'b1;
    logic       test_en_a = 1'b1;
    logic       test_en_b = 1'b1;
    logic [7:0] code_in = 8'h5a;
    logic [7:0] code_a;
    logic [7:0] code_b;

    integer unknowns = 0;
    integer checks = 0;

    // one copy cleared by rst_n, the other by test_en, both powered up in test mode
    jerstat_seq dut_a (
        .strobe(strobe),
        .rst_n(rst_n_a),
        .test_en(test_en_a),
        .code_in(code_in),
        .code(code_a)
    );

    jerstat_seq dut_b (
        .strobe(strobe),
        .rst_n(rst_n_b),
        .test_en(test_en_b),
        .code_in(code_in),
        .code(code_b)
    );

    // the copy is picked after the delay, so that its clear has taken effect
    task automatic count_unknowns(input bit copy_b, input string what);
        logic [7:0] code;
        #1;
        code = copy_b ? code_b : code_a;
        checks = checks + 1;
        for (int i = 0; i < 8; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) begin
                unknowns = unknowns + 1;
                $display("UNKNOWN %s: code[%0d] = %b", what, i, code[i]);
            end
    endtask

    task automatic pulse_strobe;
        #(STROBE_PERIOD / 2) strobe = 1'b1;
        #(STROBE_PERIOD / 2) strobe = 1'b0;
    endtask

    // hold one copy's clear low, release it, then strobe past the stop at 15
    task automatic clear_then_strobe(input bit copy_b, input string name);
        if (copy_b) test_en_b = 1'b0;
        else rst_n_a = 1'b0;
        count_unknowns(copy_b, {name, " low"});
        #20;
        if (copy_b) test_en_b = 1'b1;
        else rst_n_a = 1'b1;
        count_unknowns(copy_b, {name, " released"});
        for (int n = 1; n <= 17; n++) begin
            pulse_strobe();
            count_unknowns(copy_b, $sformatf("%s, strobe %0d", name, n));
        end
    endtask

    initial begin
        #20;
        if (!$isunknown(code_a) || !$isunknown(code_b))
            $display("note: the count was known before any clear");

        clear_then_strobe(1'b0, "rst_n");
        clear_then_strobe(1'b1, "test_en");

        // strobe high while the clear is released
        strobe = 1'b1;
        rst_n_a = 1'b0;
        test_en_b = 1'b0;
        #20;
        rst_n_a = 1'b1;
        test_en_b = 1'b1;
        count_unknowns(1'b0, "rst_n released, strobe high");
        count_unknowns(1'b1, "test_en high, strobe high");
        #30 strobe = 1'b0;
        pulse_strobe();
        count_unknowns(1'b0, "rst_n, strobe after release");
        count_unknowns(1'b1, "test_en, strobe after release");

        $display("seq_reset_tb checks = %0d", checks);
        $display("seq_reset_tb unknowns = %0d", unknowns);
        $display("seq_reset_tb end");
        $finish;
    end

endmodule
