`timescale 1ns / 1ps

module tb_lock_detect;

    import pll_ctrl_pkg::*;

    localparam real PERIOD    = 10.0;
    localparam real THRESHOLD = 1.5;   // PFD window
    localparam real CLEAR     = 0.45;  // PFD clear pulse

    logic clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic win;
    logic clr, win_sample, locked, qualified;

    pll_lock_detect dut (
        .clk_ref(clk), .rst_n, .enable, .win, .clr, .win_sample, .locked, .qualified
    );

    always #(PERIOD / 2) clk = ~clk;

    `include "report.svh"

    // PFD WINDOW MODEL
    // error > 0: up leads (fdiv late), the one-sided pulse runs from the
    // reference edge for error ns. error < 0: dn leads, the pulse ends at the
    // reference edge. A pulse longer than the window holds wset from the
    // threshold to its end. The clr pulse resets the latch, and a set still
    // held after it takes win back.
    logic wset = 1'b0;
    logic clear_pulse = 1'b0;

    always @(posedge clr) begin
        clear_pulse = 1'b1;
        #(CLEAR);
        clear_pulse = 1'b0;
    end

    always @(clear_pulse or wset or rst_n) begin
        if (!rst_n || clear_pulse)
            win = 1'b0;
        else if (wset)
            win = 1'b1;
    end

    // ERROR PATTERN
    // error_of[k] is the error at reference edge k (clk_ref's rising edge k);
    // cycles not in the map are aligned. Each edge schedules the next edge's pulse.
    localparam int EDGES = 4000;

    real  error_of [0:EDGES-1];
    logic sample_of [0:EDGES-1];   // win_sample taken after edge k
    logic lock_of [0:EDGES-1];     // locked after the count of sample k
    logic qual_of [0:EDGES-1];     // qualified after the count of sample k
    int   edge_now = 0;

    real  pattern [0:511];
    int   pattern_length;

    initial
        for (int k = 0; k < EDGES; k++)
            error_of[k] = 0.0;

    task automatic pulse_at(input real start, input real width);
        if (width > THRESHOLD) begin
            wset <= #(start + THRESHOLD) 1'b1;
            wset <= #(start + width) 1'b0;
        end
    endtask

    always @(posedge clk) begin
        real error;
        edge_now++;
        error = error_of[edge_now + 1];
        if (error > 0.0)
            pulse_at(PERIOD, error);
        else
            pulse_at(PERIOD + error, -error);
    end

    always @(negedge clk) begin
        #0.1;
        sample_of[edge_now] = win_sample;
    end

    always @(posedge clk) begin
        #0.1;
        lock_of[edge_now - 1] = locked;
        qual_of[edge_now - 1] = qualified;
    end

    // Plays the pattern from edge first on, returns once its last sample is counted
    task automatic play(output int first);
        first = edge_now + 2;
        for (int i = 0; i < pattern_length; i++)
            error_of[first + i] = pattern[i];
        wait (edge_now == first + pattern_length);
        #0.2;
    endtask

    task automatic fill(input int count, input real value);
        pattern_length = count;
        for (int i = 0; i < count; i++)
            pattern[i] = value;
    endtask

    task automatic append(input real value);
        pattern[pattern_length] = value;
        pattern_length++;
    endtask

    // Cycles of a pattern until locked changes to want, -1 if never
    function automatic int cycles_until(input int first, input int count, input logic want);
        for (int i = 0; i < count; i++)
            if (lock_of[first + i] === want)
                return i + 1;
        return -1;
    endfunction

    function automatic int qualify_cycles(input int first, input int count, input logic want);
        for (int i = 0; i < count; i++)
            if (qual_of[first + i] === want)
                return i + 1;
        return -1;
    endfunction

    // A phase that slips by step ns a cycle, from start down to -3 ns
    task automatic slip(input real start, input real step);
        pattern_length = 0;
        for (real e = start; e > -3.0; e -= step)
            append(e);
        repeat (10) append(-3.0);
    endtask


    // CLEAR TIMING MONITOR
    realtime clr_rise, clr_fall;
    int      clr_bad = 0;
    int      clr_count = 0;

    logic    clr_high = 1'b0;

    always @(clr) begin
        if (clr === 1'b1) begin
            clr_rise = $realtime;
            clr_high = 1'b1;
            if (clk !== 1'b0)
                clr_bad++;
        end else if (clr === 1'b0 && clr_high) begin
            clr_fall = $realtime;
            clr_high = 1'b0;
            clr_count++;
            if (clk !== 1'b1 || clr_fall - clr_rise < PERIOD / 2 - 0.001 || clr_fall - clr_rise > PERIOD / 2 + 0.001)
                clr_bad++;
        end else if (rst_n === 1'b1) begin
            clr_bad++;
        end
    end

    initial begin
        int   bad, first, cycles, enable_edge;
        real  cases [0:5];
        logic expect_win [0:5];

        cases      = '{0.5, 2.0, 5.0, -0.5, -2.0, -5.0};
        expect_win = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1};

        #1;
        rst_n = 1'b0;
        #2;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // WINDOW CASES
        // Each case between aligned cycles, read in its own cycle and cleared for the next.
        bad = 0;
        foreach (cases[i]) begin
            fill(3, 0.0);
            pattern[1] = cases[i];
            play(first);
            if (sample_of[first] !== 1'b0 || sample_of[first + 1] !== expect_win[i] || sample_of[first + 2] !== 1'b0) begin
                bad++;
                $display("  error %0.1f ns: samples %b %b %b", cases[i],
                         sample_of[first], sample_of[first + 1], sample_of[first + 2]);
            end
        end
        report("window_cases", bad, "0.5, 2 and 5 ns of each sign read in their own cycle, cleared for the next");

        // LOCK AFTER 64 LOW SAMPLES
        // The first sample counted is the one taken after the edge before enable rises.
        enable_edge = edge_now;
        enable = 1'b1;
        fill(100, 0.0);
        play(first);
        cycles = cycles_until(enable_edge, first + 100 - enable_edge, 1'b1);
        report("lock_64", cycles == LOCK_SAMPLES ? 0 : 1,
               $sformatf("locked on aligned sample %0d", cycles));

        // QUALIFIED AFTER 224 LOW SAMPLES
        enable = 1'b0;
        @(posedge clk);
        #0.2;
        enable_edge = edge_now;
        enable = 1'b1;
        fill(300, 0.0);
        play(first);
        cycles = qualify_cycles(enable_edge, first + 300 - enable_edge, 1'b1);
        bad = (cycles == LOCK_QUALIFY && cycles_until(enable_edge, 300, 1'b1) == LOCK_SAMPLES) ? 0 : 1;
        report("qualify_224", bad, $sformatf("qualified on aligned sample %0d, locked on %0d", cycles,
                                             cycles_until(enable_edge, 300, 1'b1)));

        // One high sample drops qualified at once and keeps locked
        fill(20, 0.0);
        pattern[10] = 2.0;
        play(first);
        bad = (qual_of[first + 9] === 1'b1 && qual_of[first + 10] === 1'b0 && lock_of[first + 10] === 1'b1
               && qual_of[first + 19] === 1'b0) ? 0 : 1;
        report("qualify_drops", bad, "a 2 ns sample drops qualified on its own count, locked holds");

        // Runs of 223 low samples between single high samples hold lock and never qualify
        pattern_length = 0;
        append(-2.0);
        repeat (2) begin
            repeat (LOCK_QUALIFY - 1) append(0.0);
            append(-2.0);
        end
        play(first);
        bad = 0;
        for (int i = 0; i < pattern_length; i++)
            if (qual_of[first + i] !== 1'b0 || lock_of[first + i] !== 1'b1) bad++;
        report("qualify_consecutive", bad, "runs of 223 aligned samples hold lock and never qualify");

        // SLIPPING PHASE
        // 28 ps a cycle is 7 MHz at 2.5 GHz, inside the window for 107 samples; 14 ps (3.5 MHz)
        // for 214; 12 ps (3.0 MHz) for 250. Each starts with lock dropped by 3 ns samples.
        begin
            real  steps [0:2];
            logic want [0:2];
            int   lock_seen, qual_seen;
            steps = '{0.028, 0.014, 0.012};
            want  = '{1'b0, 1'b0, 1'b1};
            bad = 0;
            foreach (steps[j]) begin
                fill(UNLOCK_SAMPLES, 3.0);
                play(first);
                slip(1.6, steps[j]);
                play(first);
                lock_seen = cycles_until(first, pattern_length, 1'b1);
                qual_seen = qualify_cycles(first, pattern_length, 1'b1);
                if (lock_seen < 0 || (qual_seen > 0) !== want[j] || lock_of[first + pattern_length - 1] !== 1'b0) begin
                    bad++;
                    $display("  slip %0.0f ps a cycle: locked on %0d, qualified on %0d", steps[j] * 1000,
                             lock_seen, qual_seen);
                end
            end
            report("qualify_slip", bad, "slips of 28 and 14 ps a cycle lock and never qualify, 12 ps qualifies");
        end

        // UNLOCK WITHIN 4 SAMPLES, EACH SIGN
        for (int sign = 0; sign < 2; sign++) begin
            real error;
            error = sign == 0 ? 3.0 : -3.0;
            fill(80, error);
            for (int i = 0; i < 70; i++)
                pattern[i] = 0.0;
            play(first);
            cycles = cycles_until(first + 70, 10, 1'b0);
            report(sign == 0 ? "unlock_up_3ns" : "unlock_dn_3ns",
                   (lock_of[first + 69] === 1'b1 && cycles == UNLOCK_SAMPLES) ? 0 : 1,
                   $sformatf("sustained %0.1f ns error unlocks on sample %0d", error, cycles));
        end

        // RUNS MUST BE CONSECUTIVE
        // Bursts of 3 error cycles keep lock; runs of 63 aligned samples do not lock.
        fill(70, 0.0);
        repeat (5) begin
            append(3.0);
            append(-3.0);
            append(3.0);
            append(0.0);
        end
        play(first);
        bad = 0;
        for (int i = 69; i < pattern_length; i++)
            if (lock_of[first + i] !== 1'b1) bad++;
        report("unlock_consecutive", bad, "bursts of 3 error cycles of either sign never unlock");

        fill(UNLOCK_SAMPLES, -3.0);
        repeat (3) begin
            repeat (LOCK_SAMPLES - 1) append(0.0);
            append(2.0);
        end
        play(first);
        bad = 0;
        for (int i = UNLOCK_SAMPLES - 1; i < pattern_length; i++)
            if (lock_of[first + i] !== 1'b0) bad++;
        report("lock_consecutive", bad, "runs of 63 aligned samples never lock");

        // STUCK FLAG
        force win = 1'b1;
        fill(200, 0.0);
        play(first);
        release win;
        bad = 0;
        for (int i = 0; i < pattern_length; i++)
            if (lock_of[first + i] !== 1'b0) bad++;
        report("win_stuck_high", bad, "200 samples with win held high never lock");

        // ENABLE LOW CLEARS
        fill(LOCK_QUALIFY + 6, 0.0);
        play(first);
        bad = (lock_of[first + pattern_length - 1] === 1'b1 && qual_of[first + pattern_length - 1] === 1'b1) ? 0 : 1;
        @(negedge clk);
        enable = 1'b0;
        @(posedge clk);
        #0.1;
        bad += (locked || qualified) ? 1 : 0;
        enable_edge = edge_now;
        enable = 1'b1;
        fill(100, 0.0);
        play(first);
        cycles = cycles_until(enable_edge, first + 100 - enable_edge, 1'b1);
        report("enable_restarts", bad + (cycles == LOCK_SAMPLES ? 0 : 1),
               $sformatf("a cycle of enable low clears lock and qualified; locked again on sample %0d", cycles));

        // CLEAR TIMING
        report("clr_timing", clr_bad + (clr_count > 500 ? 0 : 1),
               $sformatf("%0d clr pulses, each from a falling edge to the next rising edge, %0d wrong", clr_count, clr_bad));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_lock_detect bench failed");
        $finish;
    end

endmodule
