`timescale 1ns / 1ps

module tb_pll_mash;

    import pll_mash_pkg::*;

    localparam longint ONE       = 64'd1 << 24;
    localparam int     STEP      = 1321;
    localparam int     STEPS     = 1587;
    localparam int     PERIOD    = 2 * STEPS;
    localparam int     LATENCY   = 7;        // edges from a word's index to its ratio
    localparam int     RUN_BOUND = 20_000;
    localparam int     RUN_MEAN  = 250_000;
    localparam real    MEAN_TOL  = 1.0e-5;
    localparam int     SNAP_EDGE = 299 + LATENCY;

    // State after edge 306 of a run with spread on from 25 (index 299 on the ratio)
    localparam mash_state_t SNAPSHOT = 225'h1c80000039000000133d5018f9da3de0207b48dfda767a5dd05f57186;

    // DUT
    logic        clk = 1'b0;
    logic        rst_n;
    logic        cfg_load = 1'b0;
    logic        cfg_spread = 1'b0;
    logic [4:0]  cfg_ratio = 5'd25;
    logic [23:0] cfg_frac = '0;
    logic        preload = 1'b0;
    mash_state_t preload_state = '0;
    logic [3:0]  ratio, ratio_b;
    logic        cfg_pending, cfg_pending_b;
    logic        load_b = 1'b0;
    logic        preload_b = 1'b0;

    pll_mash dut (
        .clk_div(clk), .rst_n(rst_n),
        .cfg_load(cfg_load), .cfg_spread(cfg_spread), .cfg_ratio(cfg_ratio), .cfg_frac(cfg_frac),
        .preload(preload), .preload_state(preload_state),
        .ratio(ratio), .cfg_pending(cfg_pending)
    );

    // Second copy, loaded from a snapshot of the first
    pll_mash dut_b (
        .clk_div(clk), .rst_n(rst_n),
        .cfg_load(load_b), .cfg_spread(cfg_spread), .cfg_ratio(cfg_ratio), .cfg_frac(cfg_frac),
        .preload(preload_b), .preload_state(preload_state),
        .ratio(ratio_b), .cfg_pending(cfg_pending_b)
    );

    always #5 clk = ~clk;

    // BOOKKEEPING
    int passed = 0;
    int failed = 0;
    int range_bad = 0;
    int range_count = 0;
    int offset_min = 99;
    int offset_max = -99;

    task automatic report(input string name, input int bad, input string detail);
        if (bad == 0) begin
            passed++;
            $display("PASS %s (%s)", name, detail);
        end else begin
            failed++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    // WORD MONITOR
    // Rebuilds each generated word from its skewed segments. After edge n,
    // segment s holds index n - s and the integer part index n - 4.
    int          edge_count;
    logic [28:0] word_buffer [0:7];
    logic [28:0] word_done;
    int          word_done_index;

    task automatic monitor_words();
        logic [FRAC_SEGS*SEG_BITS-1:0] frac;
        frac = dut.q.word_frac;
        for (int s = 0; s < FRAC_SEGS; s++)
            word_buffer[(edge_count - s) & 7][s * SEG_BITS +: SEG_BITS] = frac[s * SEG_BITS +: SEG_BITS];
        word_buffer[(edge_count - 4) & 7][28:24] = dut.q.word_int;
        word_done = word_buffer[(edge_count - 4) & 7];
        word_done_index = edge_count - 4;
    endtask

    // Ratio after the edge, which the divider takes next
    task automatic tick(output int mmd);
        @(posedge clk);
        #1;
        edge_count++;
        monitor_words();
        mmd = 16 + int'(ratio);
        range_count++;
        if (mmd < 21 || mmd > 29)
            range_bad++;
    endtask

    function automatic longint tri_depth(input longint n);
        longint k;
        k = n % PERIOD;
        return (k <= STEPS ? k : PERIOD - k) * STEP;
    endfunction

    function automatic longint word_of(input int r, input longint f);
        return longint'(r) * ONE + f;
    endfunction

    task automatic restart();
        rst_n = 1'b0;
        cfg_load = 1'b0;
        preload = 1'b0;
        load_b = 1'b0;
        preload_b = 1'b0;
        #3;
        rst_n = 1'b1;
        @(posedge clk);
        #1;
    endtask

    // Pulse cfg_load on the next edge, so the edge after that applies it at the top.
    // edge_count is 0 after the applying edge.
    task automatic write(input logic spread, input int r, input longint f);
        int dummy;
        cfg_spread = spread;
        cfg_ratio  = 5'(r);
        cfg_frac   = 24'(f);
        cfg_load   = 1'b1;
        tick(dummy);
        cfg_load   = 1'b0;
        edge_count = -1;
    endtask

    // FRACTIONAL MEAN
    // The running error of a MASH 1-1-1 from cleared accumulators stays inside
    // -2 to +2 ratio units, so a mean within 1e-5 needs 200,000 cycles or more.
    task automatic mean_case(input int r, input longint f, input bit long_run);
        longint err, err_lo, err_hi, word;
        int     mmd, bound_bad, word_bad, n, j, cycles;
        real    mean_err;
        string  label;

        restart();
        write(1'b0, r, f);
        word = word_of(r, f);
        err = 0;
        err_lo = 0;
        err_hi = 0;
        bound_bad = 0;
        word_bad = 0;
        cycles = long_run ? RUN_MEAN : RUN_BOUND;
        for (n = 0; n < cycles + LATENCY; n++) begin
            tick(mmd);
            if (n == 0 && cfg_pending)
                bound_bad++;
            if (word_done_index >= 0 && word_done_index < 100 && word_done != word[28:0])
                word_bad++;
            j = n - LATENCY;
            if (j < 0) begin
                if (mmd != 25)
                    bound_bad++;
                continue;
            end
            err += longint'(mmd) * ONE - word;
            if (j < RUN_BOUND) begin
                if (err <= -2 * ONE || err > 2 * ONE)
                    bound_bad++;
                if (err < err_lo) err_lo = err;
                if (err > err_hi) err_hi = err;
            end
            if (mmd - r < offset_min) offset_min = mmd - r;
            if (mmd - r > offset_max) offset_max = mmd - r;
        end
        mean_err = real'(err) / real'(ONE) / cycles;
        label = $sformatf("%0d + %0d/2^24", r, f);
        report({"word ", label}, word_bad, "generated word for the first 100 indices");
        report({"running_error ", label}, bound_bad,
               $sformatf("%0d cycles, error %.3f to %.3f ratio units, limit -2 to 2",
                         RUN_BOUND, real'(err_lo) / ONE, real'(err_hi) / ONE));
        if (long_run)
            report({"mean ", label}, (mean_err > MEAN_TOL || mean_err < -MEAN_TOL) ? 1 : 0,
                   $sformatf("%0d cycles, mean error %.3g, limit %.0e", cycles, mean_err, MEAN_TOL));
    endtask

    // SPREAD
    task automatic spread_case();
        longint err, err_lo, err_hi, word;
        int     mmd, bound_bad, word_bad, pos_bad, n, j;
        real    mean_err;

        restart();
        write(1'b1, 25, 0);
        err = 0;
        err_lo = 0;
        err_hi = 0;
        bound_bad = 0;
        word_bad = 0;
        pos_bad = 0;
        for (n = 0; n < RUN_MEAN + LATENCY; n++) begin
            tick(mmd);
            if (int'(dut.q.ramp_pos) != (n + 1) % PERIOD)
                pos_bad++;
            if (word_done_index >= 0
                && longint'(word_done) != word_of(25, 0) - 1 - tri_depth(word_done_index))
                word_bad++;
            j = n - LATENCY;
            if (j < 0)
                continue;
            word = word_of(25, 0) - 1 - tri_depth(j);
            err += longint'(mmd) * ONE - word;
            if (j < RUN_BOUND) begin
                if (err <= -2 * ONE || err > 2 * ONE)
                    bound_bad++;
                if (err < err_lo) err_lo = err;
                if (err > err_hi) err_hi = err;
            end
        end
        mean_err = real'(err) / real'(ONE) / RUN_MEAN;
        report("spread_profile", word_bad + pos_bad,
               $sformatf("every word against a %0d-cycle triangle of %0d x %0d, %0d cycles",
                         PERIOD, STEPS, STEP, RUN_MEAN));
        report("running_error spread", bound_bad,
               $sformatf("%0d cycles, error %.3f to %.3f ratio units, limit -2 to 2",
                         RUN_BOUND, real'(err_lo) / ONE, real'(err_hi) / ONE));
        report("mean spread", (mean_err > MEAN_TOL || mean_err < -MEAN_TOL) ? 1 : 0,
               $sformatf("%0d cycles, mean error %.3g against the ramp, limit %.0e",
                         RUN_MEAN, mean_err, MEAN_TOL));
    endtask

    // WRITE DURING SPREAD
    // The clear drops what is left in the first accumulator, up to one ratio
    // unit, so the running error across the write stays inside -3 to +2.
    task automatic write_case(input string name, input int write_at, input logic new_spread,
                              input int new_ratio, input longint new_frac);
        longint err, word, expect_word;
        int     mmd, n, j, top, hold_bad, pend_bad, after_bad, exact_bad, word_bad, dither;

        restart();
        write(1'b1, 25, 0);
        top = ((write_at / PERIOD) + 1) * PERIOD;
        err = 0;
        hold_bad = 0;
        pend_bad = 0;
        after_bad = 0;
        exact_bad = 0;
        word_bad = 0;
        dither = 0;
        for (n = 0; n < top + 5000 + LATENCY; n++) begin
            if (n == write_at) begin
                cfg_spread = new_spread;
                cfg_ratio  = 5'(new_ratio);
                cfg_frac   = 24'(new_frac);
                cfg_load   = 1'b1;
            end
            tick(mmd);
            cfg_load = 1'b0;
            if (cfg_pending != (n >= write_at && n < top))
                pend_bad++;

            if (word_done_index >= 0) begin
                if (word_done_index < top)
                    expect_word = word_of(25, 0) - 1 - tri_depth(word_done_index);
                else if (new_spread)
                    expect_word = word_of(new_ratio, new_frac) - 1 - tri_depth(word_done_index - top);
                else
                    expect_word = word_of(new_ratio, new_frac);
                if (longint'(word_done) != expect_word)
                    word_bad++;
            end

            j = n - LATENCY;
            if (j < 0)
                continue;
            if (j < top)
                word = word_of(25, 0) - 1 - tri_depth(j);
            else if (new_spread)
                word = word_of(new_ratio, new_frac) - 1 - tri_depth(j - top);
            else
                word = word_of(new_ratio, new_frac);
            err += longint'(mmd) * ONE - word;
            if (j < top && (err <= -2 * ONE || err > 2 * ONE))
                hold_bad++;
            if (j >= top && (err <= -3 * ONE || err > 2 * ONE))
                after_bad++;
            if (j > write_at && j < top && mmd != 25)
                dither++;
            if (j >= top + 2 && !new_spread && new_frac == 0 && mmd != new_ratio)
                exact_bad++;
        end
        report({name, " holds_ramp"}, hold_bad + (dither == 0 ? 1 : 0),
               $sformatf("write at ramp cycle %0d, %0d cycles off 25 before the top at %0d",
                         write_at, dither, top));
        report({name, " pending"}, pend_bad, "cfg_pending high from the write to the top");
        report({name, " words"}, word_bad, "old ramp up to the top, new word from it");
        report({name, " applies_at_top"}, after_bad, "running error across the write inside -3 to 2");
        if (!new_spread && new_frac == 0)
            report({name, " exact"}, exact_bad,
                   $sformatf("exactly %0d from the third index after the top, 5000 cycles", new_ratio));
    endtask

    // PRELOAD
    task automatic preload_case();
        int mmd, n, snap_bad, match_bad, pend_bad, seq_bad;
        int history [0:4095];
        int expect_seq[10] = '{22, 28, 22, 27, 24, 26, 24, 25, 26, 24};
        string seq_text;

        restart();
        write(1'b1, 25, 0);
        load_b = 1'b1;            // preload must drop this pending write
        for (n = 0; n <= SNAP_EDGE; n++) begin
            tick(mmd);
            history[n] = mmd;
        end
        load_b = 1'b0;
        snap_bad = (dut.q === SNAPSHOT) ? 0 : 1;
        if (snap_bad != 0)
            $display("state after edge %0d: %0d'h%h", SNAP_EDGE, $bits(mash_state_t), dut.q);
        report("preload_snapshot", snap_bad,
               $sformatf("state after edge %0d against the typed-in snapshot", SNAP_EDGE));

        preload_state = SNAPSHOT;
        preload_b = 1'b1;
        match_bad = 0;
        pend_bad = 0;
        seq_bad = 0;
        seq_text = "";
        for (n = 0; n < 4000; n++) begin
            tick(mmd);
            preload_b = 1'b0;
            history[SNAP_EDGE + 1 + n] = mmd;
            if (n == 0 && cfg_pending_b)
                pend_bad++;
            if (16 + int'(ratio_b) != history[SNAP_EDGE + n])
                match_bad++;
            if (n < 10) begin
                if (16 + int'(ratio_b) != expect_seq[n])
                    seq_bad++;
                seq_text = {seq_text, $sformatf(" %0d", 16 + int'(ratio_b))};
            end
        end
        report("preload_matches_run", match_bad,
               "4000 cycles after the preload edge, through the next top, one edge behind the source");
        report("preload_clears_pending", pend_bad, "a write pending at the preload edge is dropped");
        report("preload_sequence", seq_bad,
               {"ratios", seq_text, ", expected 22 28 22 27 24 26 24 25 26 24"});
    endtask

    // BACK-TO-BACK WRITES
    // The second write waits until the first word has reached every segment.
    task automatic back_to_back_case();
        int mmd, n, word_bad;
        longint expect_word;

        restart();
        write(1'b0, 24, 5033165);
        cfg_frac = 24'd11744051;
        cfg_ratio = 5'd25;
        cfg_load = 1'b1;
        word_bad = 0;
        for (n = 0; n < 200; n++) begin
            tick(mmd);
            cfg_load = 1'b0;
            if (word_done_index >= 0) begin
                expect_word = (word_done_index < FRAC_SEGS + 1) ? word_of(24, 5033165) : word_of(25, 11744051);
                if (longint'(word_done) != expect_word)
                    word_bad++;
            end
        end
        report("back_to_back_writes", word_bad,
               $sformatf("first word for %0d indices, then the second, never a mix", FRAC_SEGS + 1));
    endtask

    // MAIN
    initial begin
        int mmd, bad, n;

        #1 rst_n = 1'b0;
        #1;
        report("reset_output", (ratio === 4'd9 && cfg_pending === 1'b0) ? 0 : 1,
               $sformatf("ratio %0d before any edge", ratio));
        restart();
        bad = 0;
        for (n = 0; n < 200; n++) begin
            tick(mmd);
            if (mmd != 25) bad++;
        end
        report("reset_ratio_25", bad, "200 cycles after reset");

        report("ramp_span", (STEP * STEPS > 0.999 * 0.125 * ONE && STEP * STEPS < 1.001 * 0.125 * ONE) ? 0 : 1,
               $sformatf("%0d x %0d = %0d against 0.125 x 2^24 = %0d", STEP, STEPS, STEP * STEPS, ONE / 8));
        report("ramp_bottom", (25 * ONE - 1 - STEP * STEPS >= 24 * ONE + ONE * 7 / 8) ? 0 : 1,
               $sformatf("bottom word %0d, limit %0d", 25 * ONE - 1 - STEP * STEPS, 24 * ONE + ONE * 7 / 8));
        report("ramp_constants", (RAMP_STEP == STEP && RAMP_STEPS == STEPS) ? 0 : 1,
               $sformatf("package %0d x %0d", RAMP_STEP, RAMP_STEPS));

        mean_case(24, ONE / 2, 0);
        mean_case(24, 5033165, 0);     // 0.3
        mean_case(24, 2071247, 0);     // 0.123456
        mean_case(24, ONE * 7 / 8, 0);
        mean_case(24, 16760438, 1);    // 0.999
        mean_case(24, ONE - 1, 0);
        mean_case(24, 1, 0);
        mean_case(24, 167772, 0);      // 0.01
        mean_case(25, 11744051, 0);    // 0.7
        report("offset_span", (offset_min == -3 && offset_max == 4) ? 0 : 1,
               $sformatf("MASH offsets seen %0d to %0d, expected -3 to 4", offset_min, offset_max));

        spread_case();

        write_case("spread_off_bottom", STEPS, 1'b0, 25, 0);
        write_case("spread_off_middle_down", STEPS / 2, 1'b0, 25, 0);
        write_case("spread_off_middle_up", STEPS + STEPS / 2, 1'b0, 25, 0);
        write_case("spread_off_second_triangle", PERIOD + 100, 1'b0, 25, 0);
        write_case("spread_frac_write_middle", 1000, 1'b1, 25, ONE / 2);
        write_case("spread_off_frac_write", 2000, 1'b0, 24, 5033165);

        // Clear on a spread-off write: without it the accumulators keep carrying at frac 0
        restart();
        write(1'b0, 24, 5033165);
        for (n = 0; n < 777; n++)
            tick(mmd);
        write(1'b0, 25, 0);
        bad = 0;
        for (n = 0; n < 5000 + LATENCY + 2; n++) begin
            tick(mmd);
            if (n >= LATENCY + 2 && mmd != 25) bad++;
        end
        report("write_clears_accumulators", bad, "5000 cycles of exactly 25 after 24.3");

        back_to_back_case();
        preload_case();

        report("output_range", range_bad,
               $sformatf("%0d samples inside 21 to 29", range_count));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_mash bench failed");
        $finish;
    end

endmodule
