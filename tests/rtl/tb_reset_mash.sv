`timescale 1ns / 1ps

module tb_reset_mash;

    import pll_mash_pkg::*;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cfg_load;
    logic        cfg_spread;
    logic [4:0]  cfg_ratio;
    logic [23:0] cfg_frac;
    logic        preload;
    mash_state_t preload_state;
    logic [3:0]  ratio;
    logic        cfg_pending;

    pll_mash dut (
        .clk_div(clk), .rst_n(rst_n),
        .cfg_load(cfg_load), .cfg_spread(cfg_spread), .cfg_ratio(cfg_ratio), .cfg_frac(cfg_frac),
        .preload(preload), .preload_state(preload_state),
        .ratio(ratio), .cfg_pending(cfg_pending)
    );

    always #5 clk = ~clk;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;

    task automatic report(input string name, input int bad, input string detail);
        if (bad == 0) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    function automatic int unknown_now();
        return ($isunknown(ratio) || $isunknown(cfg_pending)) ? 1 : 0;
    endfunction

    // MONITOR
    // Every 0.5 ns from the first reset assertion to the end
    logic armed = 1'b0;

    always begin
        #0.5;
        if (armed)
            unknowns += unknown_now();
    end

    task automatic watch(input int ns, output int bad);
        int start;
        start = unknowns;
        #(ns);
        bad = unknowns - start;
    endtask

    initial begin
        int bad, wrong;

        // Every input unknown until reset asserts, data inputs unknown throughout
        #12.3;
        rst_n = 1'b0;
        armed = 1'b1;
        #0.1;
        bad = unknown_now();
        report("async_reset", bad + (ratio === 4'd9 ? 0 : 1),
               $sformatf("ratio %0d cfg_pending %0d 0.1 ns after reset, between edges", ratio, cfg_pending));

        watch(50, bad);
        report("during_reset", bad, "5 edges in reset with every other input unknown");

        cfg_load = 1'b0;
        preload = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        wrong = 0;
        bad = unknowns;
        repeat (100) begin
            @(posedge clk);
            #1;
            if (ratio !== 4'd9) wrong++;
        end
        bad = unknowns - bad;
        report("after_release", bad + wrong, "100 edges with unknown data and no load give exactly 25");

        // Spread from 25, then a preload
        @(negedge clk);
        cfg_spread = 1'b1;
        cfg_ratio = 5'd25;
        cfg_frac = '0;
        cfg_load = 1'b1;
        @(negedge clk);
        cfg_load = 1'b0;
        cfg_spread = 1'bx;
        cfg_ratio = 'x;
        cfg_frac = 'x;
        watch(40_000, bad);
        report("spread_running", bad, "4000 cycles of spread with unknown data inputs");

        @(negedge clk);
        cfg_spread = 1'b1;
        cfg_ratio = 5'd25;
        cfg_frac = '0;
        preload_state = 225'h1c80000039000000133d5018f9da3de0207b48dfda767a5dd05f57186;
        preload = 1'b1;
        @(negedge clk);
        preload = 1'b0;
        preload_state = 'x;
        watch(1000, bad);
        report("after_preload", bad, "100 cycles after a preload with unknown preload data");

        // Reset again mid-cycle
        #2.3;
        rst_n = 1'b0;
        #0.1;
        bad = unknown_now() + (ratio === 4'd9 && cfg_pending === 1'b0 ? 0 : 1);
        watch(30, wrong);
        report("second_reset", bad + wrong, "reset asserted mid-cycle while spreading");

        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknowns != 0)
            $fatal(1, "pll_mash reset test failed");
        $finish;
    end

endmodule
