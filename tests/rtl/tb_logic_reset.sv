`timescale 1ns / 1ps

module tb_logic_reset;

    import pll_ctrl_pkg::*;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        div_running = 1'b0;
    logic        rst_n;
    logic        reg_wr;
    logic [3:0]  reg_addr;
    logic [31:0] reg_wdata;
    logic [31:0] reg_rdata;
    logic        win, q_leads, vc_low, vc_high;
    logic        bias_en, cp_en, cp_preset, swap, clr, locked, cal_fail;
    logic [1:0]  preset_sel, cp_code;
    logic [3:0]  band, ratio;

    pll_ctrl dut (
        .clk_ref, .clk_div, .rst_n,
        .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
        .win, .q_leads, .vc_low, .vc_high,
        .bias_en, .cp_en, .cp_preset, .preset_sel, .cp_code, .band, .swap, .clr, .ratio,
        .locked, .cal_fail
    );

    always #5 clk_ref = ~clk_ref;

    // clk_div runs near 100 MHz once the oscillator is taken to start
    initial begin
        forever begin
            if (div_running) begin
                #5.02 clk_div = 1'b1;
                #5.02 clk_div = 1'b0;
            end else begin
                #1;
            end
        end
    end

    `include "report.svh"

    // UNKNOWN BITS
    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int n;
        n = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                n++;
        return n;
    endfunction

    function automatic int output_unknowns();
        return unknown_bits(64'(reg_rdata), 32)
             + unknown_bits(64'({bias_en, cp_en, cp_preset, preset_sel, cp_code, band, swap, clr, ratio,
                                 locked, cal_fail}), 19);
    endfunction

    // MONITOR
    // Every 0.5 ns from the first reset assertion to the end
    logic armed = 1'b0;
    int   unknowns = 0;
    int   samples = 0;

    always begin
        #0.5;
        if (armed) begin
            unknowns += output_unknowns();
            samples++;
        end
    end

    // Every register is read in turn, a new address each cycle
    logic sweep = 1'b0;

    always @(posedge clk_ref)
        if (sweep)
            reg_addr <= reg_addr + 1'b1;

    task automatic watch(input real ns, output int bad);
        int start;
        start = unknowns;
        #(ns);
        bad = unknowns - start;
    endtask

    // Probe that nothing drives, to show that the count sees X and Z
    logic [3:0] probe_undriven;
    wire  [3:0] probe_floating;

    initial begin
        int bad, wrong, seen;

        // X SANITY
        seen = unknown_bits(64'(probe_undriven), 4) + unknown_bits(64'(probe_floating), 4)
             + unknown_bits(64'(4'b1010), 4);
        report("x_visible", seen == 8 ? 0 : 1,
               $sformatf("%0d of 8 undriven probe bits read as unknown, 0 of 4 known bits expected", seen));

        // RESET WITH EVERY INPUT UNKNOWN
        // reg_rdata is a combinational read of reg_addr, so reg_addr is driven from
        // the assertion on; every other input stays unknown through reset.
        #12.3;
        rst_n = 1'b0;
        reg_addr = ADDR_STATUS;
        armed = 1'b1;
        #0.1;
        bad = output_unknowns();
        wrong = (bias_en === 1'b0 && cp_en === 1'b0 && cp_preset === 1'b0 && locked === 1'b0
                 && cal_fail === 1'b0 && ratio === 4'd9 && band === BAND_MID && cp_code === CODE_NOMINAL
                 && clr === 1'b0 && reg_rdata === 32'h1800_0000) ? 0 : 1;
        report("async_reset", bad + wrong,
               $sformatf("0.1 ns after reset, between edges: ratio %0d band %0d status %h", ratio, band, reg_rdata));

        watch(60, bad);
        report("during_reset", bad, "6 clk_ref edges in reset, clk_div stopped, inputs unknown");

        // RELEASE WITH CLK_DIV STOPPED
        #3.7;
        rst_n = 1'b1;
        reg_wr = 1'b0;
        reg_wdata = '0;
        win = 1'b0;
        q_leads = 1'b1;
        vc_low = 1'b0;
        vc_high = 1'b0;
        sweep = 1'b1;
        watch(1000, bad);
        report("released_no_clk_div", bad, $sformatf("1 us after release before clk_div runs, ratio %0d", ratio));

        // SEQUENCE WITH CLK_DIV RUNNING
        div_running = 1'b1;
        watch(25_000, bad);
        report("sequence", bad, $sformatf("25 us of start, search and loop with every register read, state %0d",
                                          dut.state));

        // CONFIGURATION THROUGH THE CROSSING
        sweep = 1'b0;
        @(negedge clk_ref);
        reg_wr = 1'b1;
        reg_addr = ADDR_SPREAD;
        reg_wdata = 32'h1;
        @(negedge clk_ref);
        reg_addr = ADDR_FRAC;
        reg_wdata = 32'h0040_0000;
        @(negedge clk_ref);
        reg_wr = 1'b0;
        sweep = 1'b1;
        watch(5000, bad);
        report("spread_on", bad, "5 us after spread and frac writes");

        // RESET AGAIN, MID-CYCLE
        #2.3;
        rst_n = 1'b0;
        #0.1;
        bad = output_unknowns();
        wrong = (bias_en === 1'b0 && cp_en === 1'b0 && locked === 1'b0 && ratio === 4'd9 && clr === 1'b0) ? 0 : 1;
        watch(50, seen);
        report("second_reset", bad + wrong + seen, "reset asserted mid-cycle with clk_div running");

        rst_n = 1'b1;
        watch(2000, bad);
        report("second_release", bad, "2 us after the second release");

        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknowns != 0 || samples == 0)
            $fatal(1, "pll_ctrl reset test failed");
        $finish;
    end

endmodule
