`timescale 1ns / 1ps

module tb_count;

    import pll_ctrl_pkg::*;

    localparam real REF_PERIOD = 10.0;
    localparam int  MAX_EDGES  = 20000;

    logic                  clk_ref = 1'b0;
    logic                  clk_div = 1'b0;
    logic                  rst_n;
    logic [COUNT_BITS-1:0] count;
    real                   div_period = 8.6;
    logic                  div_running = 1'b0;

    pll_count dut (
        .clk_div, .rst_div_n(rst_n), .clk_ref, .rst_ref_n(rst_n), .count
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    initial begin
        forever begin
            if (div_running) begin
                #(div_period / 2) clk_div = 1'b1;
                #(div_period / 2) clk_div = 1'b0;
            end else begin
                #1;
            end
        end
    end

    `include "report.svh"

    // EDGE RECORD
    realtime div_edge [0:MAX_EDGES-1];
    int      div_edges = 0;
    int      gray_bad = 0;
    logic [COUNT_BITS-1:0] gray_last = '0;

    always @(posedge clk_div) begin
        if (rst_n === 1'b1 && div_edges < MAX_EDGES) begin
            div_edge[div_edges] = $realtime;
            div_edges++;
        end
    end

    // Every clk_div edge changes exactly one bit of the crossing word.
    always @(posedge clk_div) begin
        #0.5;
        if (rst_n === 1'b1) begin
            logic [COUNT_BITS-1:0] changed;
            int bits;
            changed = dut.gray ^ gray_last;
            bits = 0;
            for (int i = 0; i < COUNT_BITS; i++)
                bits += int'(changed[i]);
            if (bits != 1)
                gray_bad++;
            gray_last = dut.gray;
        end
    end

    // Edges before time t, and whether one is too near t to call
    task automatic edges_before(input realtime t, output int n, output logic near);
        n = 0;
        near = 1'b0;
        for (int i = div_edges - 1; i >= 0; i--) begin
            if (div_edge[i] < t) begin
                n = i + 1;
                break;
            end
        end
        for (int i = n - 1; i <= n; i++)
            if (i >= 0 && i < div_edges && div_edge[i] > t - 0.05 && div_edge[i] < t + 0.05)
                near = 1'b1;
    endtask

    // FOLLOW CHECK
    // The count read after clk_ref edge t holds the edges before edge t - 2 periods.
    task automatic follow(input string name, input real period, input int cycles);
        int bad, near_count, expected, window_bad;
        logic near;
        logic [COUNT_BITS-1:0] history [0:4095];
        int    truth [0:4095];
        div_period = period;
        bad = 0;
        near_count = 0;
        window_bad = 0;
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk_ref);
            #0.1;
            edges_before($realtime - 0.1 - 2 * REF_PERIOD, expected, near);
            history[k] = count;
            truth[k] = expected;
            if (near) begin
                near_count++;
                if (count !== COUNT_BITS'(expected) && count !== COUNT_BITS'(expected + 1)) bad++;
            end else if (count !== COUNT_BITS'(expected)) begin
                bad++;
            end
        end
        // 160-cycle windows read the true edge count within one
        for (int k = 0; k + SEARCH_WINDOW < cycles; k += 37) begin
            int measured, actual;
            measured = int'(COUNT_BITS'(history[k + SEARCH_WINDOW] - history[k]));
            actual   = truth[k + SEARCH_WINDOW] - truth[k];
            if (measured < actual - 1 || measured > actual + 1) window_bad++;
        end
        report(name, bad + window_bad,
               $sformatf("clk_div %0.3f ns, %0d cycles, %0d near an edge, %0d wrong, %0d wrong windows",
                         period, cycles, near_count, bad, window_bad));
    endtask

    initial begin
        int bad;

        #1;
        rst_n = 1'b0;
        #2;
        rst_n = 1'b1;

        // NO CLK_DIV
        repeat (20) @(posedge clk_ref);
        #0.1;
        report("no_clk_div", count === '0 ? 0 : 1, $sformatf("count %0d before clk_div starts", count));

        // RATES
        // 125 MHz is clk_div's constraint and over twice per clk_ref cycle at
        // times; 10.013 ns walks through every phase of clk_ref.
        div_running = 1'b1;
        follow("div_8p6ns", 8.6, 1200);
        follow("div_8p0ns", 8.0, 1200);
        follow("div_10p013ns", 10.013, 2500);
        follow("div_37ns", 37.0, 600);

        report("gray_one_bit", gray_bad, $sformatf("%0d clk_div edges, %0d changed more or less than one bit",
                                                   div_edges, gray_bad));

        // STOPPED CLK_DIV
        div_running = 1'b0;
        repeat (5) @(posedge clk_ref);
        #0.1;
        bad = 0;
        begin
            logic [COUNT_BITS-1:0] held;
            held = count;
            repeat (50) begin
                @(posedge clk_ref);
                #0.1;
                if (count !== held) bad++;
            end
        end
        report("stopped_clk_div", bad, "count holds while clk_div is stopped");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_count bench failed");
        $finish;
    end

endmodule
