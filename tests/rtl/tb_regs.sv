`timescale 1ns / 1ps

module tb_regs;

    import pll_ctrl_pkg::*;

    logic                  clk = 1'b0;
    logic                  rst_n;
    logic                  reg_wr = 1'b0;
    logic [3:0]            reg_addr = '0;
    logic [31:0]           reg_wdata = '0;
    logic [31:0]           reg_rdata;
    logic                  enable, manual_band, manual_code, restart;
    logic [BAND_BITS-1:0]  band_manual;
    logic [1:0]            code_manual;
    logic [4:0]            cfg_ratio;
    logic [23:0]           cfg_frac;
    logic                  cfg_spread;

    // STATUS INPUTS
    logic [STATE_BITS-1:0] state = '0;
    logic                  locked = 1'b0, cal_fail = 1'b0, swap = 1'b0, detector_locked = 1'b0;
    logic [2:0]            fail_cause = '0;
    logic                  cfg_busy = 1'b0;
    logic [1:0]            window_steps = '0;
    logic [7:0]            loss_count = '0;
    logic [BAND_BITS-1:0]  band_chosen = '0, band = '0;
    logic [1:0]            code_chosen = '0, cp_code = '0;
    logic [COUNT_BITS-1:0] count_best = '0, count_low = '0, count_high = '0;

    pll_regs dut (
        .clk_ref(clk), .rst_n,
        .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
        .enable, .manual_band, .manual_code, .restart, .band_manual, .code_manual,
        .cfg_ratio, .cfg_frac, .cfg_spread,
        .state, .locked, .cal_fail, .swap, .detector_locked, .fail_cause, .cfg_busy,
        .window_steps, .loss_count, .band_chosen, .code_chosen, .band, .cp_code,
        .count_best, .count_low, .count_high
    );

    always #5 clk = ~clk;

    `include "report.svh"

    task automatic write(input logic [3:0] addr, input logic [31:0] data);
        @(negedge clk);
        reg_addr  = addr;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge clk);
        reg_wr    = 1'b0;
        reg_wdata = 'x;
    endtask

    task automatic expect_read(input string name, input logic [3:0] addr, input logic [31:0] want, inout int bad);
        logic [31:0] got;
        reg_addr = addr;
        #0.1;
        got = reg_rdata;
        if (got !== want) begin
            bad++;
            $display("  %s: address %0d reads %h, expected %h", name, addr, got, want);
        end
    endtask

    initial begin
        int bad, restarts;

        #1;
        rst_n = 1'b0;
        #2;
        rst_n = 1'b1;
        @(negedge clk);

        // RESET VALUES
        bad = 0;
        expect_read("control", ADDR_CONTROL, 32'h1, bad);
        expect_read("ratio", ADDR_RATIO, 32'd25, bad);
        expect_read("frac", ADDR_FRAC, 32'd0, bad);
        expect_read("spread", ADDR_SPREAD, 32'd0, bad);
        expect_read("band", ADDR_BAND, 32'h8, bad);
        expect_read("icp", ADDR_ICP, 32'h1, bad);
        for (int a = 9; a < 16; a++)
            expect_read("unmapped", 4'(a), 32'h0, bad);
        report("reset_values", bad, "enable on, ratio 25, frac 0, spread off, band 8, code 1, unmapped 0");

        // WRITE AND READ
        // All ones, then a pattern, so a stuck or shifted bit shows.
        bad = 0;
        write(ADDR_RATIO, '1);
        expect_read("ratio ones", ADDR_RATIO, 32'h1f, bad);
        write(ADDR_RATIO, 32'd19);
        expect_read("ratio", ADDR_RATIO, 32'd19, bad);
        write(ADDR_FRAC, '1);
        expect_read("frac ones", ADDR_FRAC, 32'h00ff_ffff, bad);
        write(ADDR_FRAC, 32'h00a5_c3e1);
        expect_read("frac", ADDR_FRAC, 32'h00a5_c3e1, bad);
        write(ADDR_SPREAD, '1);
        expect_read("spread", ADDR_SPREAD, 32'h1, bad);
        write(ADDR_BAND, 32'hffff_fff3);
        expect_read("band", ADDR_BAND, 32'h3, bad);
        write(ADDR_ICP, 32'hffff_fff2);
        expect_read("icp", ADDR_ICP, 32'h2, bad);
        write(ADDR_STATUS, '1);
        write(ADDR_COUNTS, '1);
        write(ADDR_KVCO, '1);
        write(4'hf, '1);
        if (cfg_ratio !== 5'd19 || cfg_frac !== 24'ha5c3e1 || cfg_spread !== 1'b1
            || band_manual !== 4'd3 || code_manual !== 2'd2)
            bad++;
        report("write_read", bad, "ratio, frac, spread, band, icp; read-only and unmapped writes change nothing");

        // CONTROL AND RESTART
        bad = 0;
        restarts = 0;
        fork
            repeat (10) begin
                @(posedge clk);
                #0.1;
                if (restart) restarts++;
            end
        join_none
        write(ADDR_CONTROL, 32'hffff_fff6);
        expect_read("control", ADDR_CONTROL, 32'h6, bad);
        if (enable !== 1'b0 || manual_band !== 1'b1 || manual_code !== 1'b1) bad++;
        write(ADDR_CONTROL, 32'h9);
        expect_read("control restart reads 0", ADDR_CONTROL, 32'h1, bad);
        repeat (6) @(posedge clk);
        report("control_restart", bad + (restarts == 1 ? 0 : 1),
               $sformatf("enable, manual bits; restart pulsed for %0d cycle", restarts));

        // STATUS FIELDS
        // Two patterns with every field changed, so a swapped or shifted field shows.
        bad = 0;
        state = 4'd7; locked = 1'b1; cal_fail = 1'b0; swap = 1'b1; detector_locked = 1'b0;
        fail_cause = 3'd5; cfg_busy = 1'b1; window_steps = 2'd2; loss_count = 8'hc3;
        band_chosen = 4'ha; code_chosen = 2'd1; band = 4'h6; cp_code = 2'd3;
        count_best = 10'h2a5; count_low = 10'h155; count_high = 10'h3c9;
        expect_read("status a", ADDR_STATUS, 32'h1ac3_2d57, bad);
        expect_read("band a", ADDR_BAND, 32'h0000_0603, bad);
        expect_read("icp a", ADDR_ICP, 32'h0000_0302, bad);
        expect_read("counts a", ADDR_COUNTS, 32'h0000_02a5, bad);
        expect_read("kvco a", ADDR_KVCO, 32'h03c9_0155, bad);
        state = 4'd8; locked = 1'b0; cal_fail = 1'b1; swap = 1'b0; detector_locked = 1'b1;
        fail_cause = 3'd2; cfg_busy = 1'b0; window_steps = 2'd1; loss_count = 8'h3c;
        band_chosen = 4'h5; code_chosen = 2'd2; band = 4'h9; cp_code = 2'd0;
        count_best = 10'h15a; count_low = 10'h2aa; count_high = 10'h036;
        expect_read("status b", ADDR_STATUS, 32'h253c_12a8, bad);
        expect_read("band b", ADDR_BAND, 32'h0000_0903, bad);
        expect_read("icp b", ADDR_ICP, 32'h0000_0002, bad);
        expect_read("counts b", ADDR_COUNTS, 32'h0000_015a, bad);
        expect_read("kvco b", ADDR_KVCO, 32'h0036_02aa, bad);
        report("status_fields", bad, "state, flags, cause, steps, losses, chosen band and code, counts");

        // RESET AGAIN
        @(negedge clk);
        rst_n = 1'b0;
        #0.1;
        bad = 0;
        if (cfg_ratio !== 5'd25 || cfg_frac !== '0 || cfg_spread !== 1'b0 || enable !== 1'b1
            || manual_band !== 1'b0 || manual_code !== 1'b0 || band_manual !== BAND_MID || code_manual !== CODE_NOMINAL)
            bad++;
        report("async_reset", bad, "every register back to its reset value between edges");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_regs bench failed");
        $finish;
    end

endmodule
