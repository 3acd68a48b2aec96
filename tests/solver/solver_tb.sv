// Solver testbench

`timescale 1ns/1ps

module solver_tb;

    logic        clk_cmp = 0;
    logic        clk_upd = 0;
    logic        rst_n = 0;
    logic        fast = 1;
    logic        ld_en = 1;
    logic [7:0]  comp = '0;
    logic [9:0]  gs_fast = 10'd667;
    logic [9:0]  gs_eco = 10'd167;
    logic [63:0] en;

    int passed = 0;
    int failed = 0;
    int turn = 0;

    // The pin and mode registers as the solver holds them, for the half unit of economy mode
    logic pin_fast = 0;
    logic mode_fast = 0;
    logic top_while_high;

    solver dut (.*);

    function automatic logic [63:0] thermometer(int k);
        logic [63:0] code = '0;
        for (int i = 0; i < 64; i++)
            code[i] = (k >> 4) > i;
        return code;
    endfunction

    task automatic check(string name, bit condition, string detail);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Run one cycle, comparators first, then clk_cmp and clk_upd 2 ns apart.
    // Rotate the word every cycle, so that the count is taken from scattered bits. The cycle
    // ends 0.5 ns after the fall of clk_upd, which the top unit follows in economy mode.
    task automatic cycle(int q, int mode, int loop_delay);
        logic [15:0] word;
        word  = 16'((1 << q) - 1) << turn;
        comp  = word[7:0] | word[15:8];
        turn  = (turn + 3) % 8;
        fast  = mode[0];
        ld_en = loop_delay[0];
        #3 clk_cmp = 1;
        #2 clk_upd = 1;
        if (rst_n) begin
            mode_fast = pin_fast;
            pin_fast  = fast;
        end
        #1 top_while_high = en[63];
        #2 clk_cmp = 0;
        #2 clk_upd = 0;
        #0.5;
    endtask

    task automatic reset_solver();
        #1 rst_n = 0;
        pin_fast  = 0;
        mode_fast = 0;
        #2 rst_n = 1;
    endtask

    task automatic start_case(string name);
        $display("case %s", name);
        reset_solver();
    endtask

    // Check k in sixteenths of a unit and its thermometer code, with unit 63 on while clk_upd
    // is low for k's first fractional bit in economy mode
    task automatic step(string name, int q, int mode, int loop_delay, int k);
        logic [63:0] expected;
        cycle(q, mode, loop_delay);
        expected = thermometer(k);
        check(name, top_while_high === expected[63],
              $sformatf("q %0d: en[63] %b while clk_upd is high, expected %b", q, top_while_high, expected[63]));
        expected[63] = expected[63] | (k[3] & !mode_fast);
        check(name, !$isunknown(en), "en has unknown bits");
`ifndef GATE_LEVEL
        check(name, dut.k_q == k, $sformatf("q %0d: k %0d, expected %0d", q, dut.k_q, k));
`endif
        check(name, en == expected, $sformatf("q %0d: en %h, expected %h", q, en, expected));
    endtask

    initial begin
        // Hold reset with the clocks running
        $display("case reset");
        cycle(0, 1, 1);
        cycle(0, 1, 1);
        check("reset", en === '0, $sformatf("en %h during reset", en));

        // Release and ramp, which turns the first unit on after four cycles (two in economy mode)
        rst_n = 1;
        cycle(0, 1, 1);
        check("reset", en === '0, $sformatf("en %h in the first cycle after reset", en));
        repeat (3) cycle(0, 1, 1);
        check("reset", en === 64'h1, $sformatf("en %h after four soft-start cycles", en));

        // Assert reset between clocks, which must clear en at once
        #1 rst_n = 0;
        pin_fast  = 0;
        mode_fast = 0;
`ifdef GATE_LEVEL
        #1 check("reset", en === '0, $sformatf("en %h after an asynchronous reset", en));
`else
        #1 check("reset", en === '0 && dut.k_q === '0 && dut.history_q === '0,
                 $sformatf("en %h, k %0d after an asynchronous reset", en, dut.k_q));
`endif
        rst_n = 1;

        // Directed cases, expected k from tests/solver/reference.py
        start_case("step_fast");
        step("step_fast", 4, 1, 1, 0);
        step("step_fast", 4, 1, 1, 0);
        step("step_fast", 4, 1, 1, 0);
        step("step_fast", 2, 1, 1, 320);
        step("step_fast", 3, 1, 1, 56);
        step("step_fast", 4, 1, 1, 104);
        step("step_fast", 5, 1, 1, 0);
        step("step_fast", 4, 1, 1, 136);

        start_case("saturate_high");
        step("saturate_high", 4, 1, 1, 0);
        step("saturate_high", 4, 1, 1, 0);
        step("saturate_high", 0, 1, 1, 1024);
        step("saturate_high", 0, 1, 1, 1024);
        step("saturate_high", 0, 1, 1, 1024);
        step("saturate_high", 0, 1, 1, 1024);
        step("saturate_high", 0, 1, 1, 1024);
        step("saturate_high", 0, 1, 1, 1024);
        step("saturate_high", 1, 1, 1, 1024);
        step("saturate_high", 3, 1, 1, 640);

        start_case("saturate_low");
        step("saturate_low", 4, 1, 1, 0);
        step("saturate_low", 4, 1, 1, 0);
        step("saturate_low", 1, 1, 1, 768);
        step("saturate_low", 8, 1, 1, 0);
        step("saturate_low", 8, 1, 1, 0);
        step("saturate_low", 8, 1, 1, 0);
        step("saturate_low", 7, 1, 1, 0);

        start_case("windup_r4");
        step("windup_r4", 4, 1, 1, 0);
        step("windup_r4", 4, 1, 1, 0);
        step("windup_r4", 3, 1, 1, 96);
        step("windup_r4", 7, 1, 1, 0);
        step("windup_r4", 6, 1, 1, 0);
        step("windup_r4", 6, 1, 1, 0);
        step("windup_r4", 5, 1, 1, 0);
        step("windup_r4", 5, 1, 1, 0);
        step("windup_r4", 4, 1, 1, 0);

        start_case("light_load");
        step("light_load", 4, 1, 1, 0);
        step("light_load", 4, 1, 1, 0);
        step("light_load", 3, 1, 1, 96);
        step("light_load", 4, 1, 1, 0);
        step("light_load", 5, 1, 1, 0);
        step("light_load", 4, 1, 1, 0);
        step("light_load", 3, 1, 1, 96);
        step("light_load", 5, 1, 1, 0);
        step("light_load", 4, 1, 1, 132);

        start_case("mode_change");
        step("mode_change", 4, 1, 1, 0);
        step("mode_change", 4, 1, 1, 0);
        step("mode_change", 3, 1, 1, 96);
        step("mode_change", 2, 0, 1, 284);
        step("mode_change", 3, 0, 1, 86);
        step("mode_change", 2, 1, 1, 142);
        step("mode_change", 3, 1, 1, 121);
        step("mode_change", 3, 1, 1, 217);

        start_case("loop_delay_off");
        step("loop_delay_off", 4, 1, 0, 0);
        step("loop_delay_off", 4, 1, 0, 0);
        step("loop_delay_off", 3, 1, 0, 64);
        step("loop_delay_off", 2, 1, 0, 221);
        step("loop_delay_off", 3, 0, 0, 152);
        step("loop_delay_off", 4, 0, 0, 96);
        step("loop_delay_off", 3, 0, 0, 112);
        step("loop_delay_off", 4, 0, 0, 98);

        start_case("economy");
        step("economy", 4, 0, 1, 0);
        step("economy", 4, 0, 1, 0);
        step("economy", 2, 0, 1, 56);
        step("economy", 3, 0, 1, 35);
        step("economy", 3, 0, 1, 38);
        step("economy", 4, 0, 1, 23);
        step("economy", 6, 0, 1, 0);
        step("economy", 4, 0, 1, 24);

        start_case("mixed");
        step("mixed", 4, 1, 1, 0);
        step("mixed", 4, 1, 1, 0);
        step("mixed", 5, 1, 1, 0);
        step("mixed", 8, 1, 1, 0);
        step("mixed", 5, 1, 1, 0);
        step("mixed", 3, 1, 1, 96);
        step("mixed", 5, 1, 1, 0);
        step("mixed", 5, 1, 1, 36);
        step("mixed", 1, 0, 1, 870);
        step("mixed", 2, 0, 1, 293);
        step("mixed", 4, 0, 1, 293);
        step("mixed", 5, 0, 0, 276);
        step("mixed", 5, 0, 0, 275);
        step("mixed", 0, 0, 0, 489);
        step("mixed", 3, 0, 0, 425);
        step("mixed", 8, 0, 0, 197);
        step("mixed", 4, 0, 0, 277);
        step("mixed", 3, 0, 0, 293);
        step("mixed", 6, 0, 0, 226);
        step("mixed", 0, 0, 0, 473);
        step("mixed", 4, 0, 0, 393);
        step("mixed", 4, 0, 0, 393);

        start_case("soft_start");
        step("soft_start", 0, 1, 1, 2);
        step("soft_start", 0, 1, 1, 4);
        step("soft_start", 0, 1, 1, 10);
        step("soft_start", 0, 1, 1, 16);
        step("soft_start", 0, 1, 1, 22);
        step("soft_start", 1, 1, 1, 24);
        step("soft_start", 2, 1, 1, 26);
        step("soft_start", 3, 1, 1, 28);
        step("soft_start", 5, 1, 1, 0);
        step("soft_start", 4, 1, 1, 42);
        step("soft_start", 3, 1, 1, 117);

        start_case("soft_start_economy");
        step("soft_start_economy", 0, 0, 1, 2);
        step("soft_start_economy", 0, 0, 1, 4);
        step("soft_start_economy", 0, 0, 1, 6);
        step("soft_start_economy", 0, 0, 1, 8);
        step("soft_start_economy", 2, 0, 1, 9);
        step("soft_start_economy", 2, 0, 1, 10);
        step("soft_start_economy", 6, 0, 1, 0);
        step("soft_start_economy", 3, 0, 1, 28);
        step("soft_start_economy", 3, 0, 1, 29);

        start_case("soft_start_skip");
        step("soft_start_skip", 0, 1, 1, 2);
        step("soft_start_skip", 0, 1, 1, 4);
        step("soft_start_skip", 7, 1, 1, 0);
        step("soft_start_skip", 1, 1, 1, 774);
        step("soft_start_skip", 4, 1, 1, 0);

        // Cases recorded from runs of the model
`include "model_vectors.svh"

        $display("solver_tb: %0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "solver_tb failed");
        $finish;
    end

endmodule
