// Solver reset testbench

`timescale 1ns/1ps

module reset_tb;

    logic        clk_cmp = 1'bx;
    logic        clk_upd = 1'bx;
    logic        rst_n = 1'bx;
    logic        fast = 1'bx;
    logic        ld_en = 1'bx;
    logic [7:0]  comp = 'x;
    logic [9:0]  gs_fast = 'x;
    logic [9:0]  gs_eco = 'x;
    logic [63:0] en;

    int unknown = 0;
    int samples = 0;

    solver dut (.*);

    // Count unknown output bits at one instant
    task automatic sample(string when);
        int bits = 0;
        for (int i = 0; i < 64; i++)
            if ($isunknown(en[i]))
                bits++;
        if (bits > 0)
            $display("reset_tb: %0d unknown en bits %s", bits, when);
        unknown += bits;
        samples++;
    endtask

    initial begin
        // Assert reset while every other input is still unknown
        #1 rst_n = 0;
        #1 sample("with reset asserted and the inputs unknown");

        // Drive known inputs and clock under reset
        fast = 1;
        ld_en = 1;
        comp = 8'h0f;
        gs_fast = 10'd371;
        gs_eco = 10'd93;
        clk_cmp = 0;
        clk_upd = 0;
        repeat (2) begin
            #1.2 clk_cmp = 1;
            #2.0 clk_upd = 1;
            #1.8 clk_cmp = 0;
            #2.0 clk_upd = 0;
            #3.0 sample("in a clocked cycle under reset");
        end

        // Release reset and run cycles with every count
        rst_n = 1;
        for (int cycle = 0; cycle < 18; cycle++) begin
            #0.5 comp = 8'hff >> (8 - (cycle % 9));
            #0.7 clk_cmp = 1;
            #2.0 clk_upd = 1;
            #1.0 sample($sformatf("after release, cycle %0d", cycle));
            #0.8 clk_cmp = 0;
            #2.0 clk_upd = 0;
            #3.0;
        end

        $display("reset_tb: %0d unknown output bits in %0d samples", unknown, samples);
        $finish;
    end

endmodule
