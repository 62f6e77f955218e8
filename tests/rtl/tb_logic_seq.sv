`timescale 1ns / 1ps

module tb_logic_seq;

    import pll_ctrl_pkg::*;

    // ANALOG MODEL
    // Oscillator f = top - step x band + kvco x (vctrl - vmid) in GHz, divided by 25
    // while the MASH is held. With the pump on, the loop takes SETTLE_CYCLES to pull
    // vctrl to the value that gives the aim, with drift added to the oscillator;
    // win is high until then, and for good if that vctrl is outside 0.4 to 1.3 V.
    localparam real AIM_GHZ       = 2.49375;
    localparam real VMID          = 0.85;
    localparam real WINDOW_LOW    = 0.6;
    localparam real WINDOW_HIGH   = 1.1;
    localparam int  SETTLE_CYCLES = 150;

    real  top_ghz, step_ghz, kvco_ghz_v, drift_ghz;
    logic oscillator_on;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic        reg_wr = 1'b0;
    logic [3:0]  reg_addr = ADDR_STATUS;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic        win = 1'b0, q_leads = 1'b0, vc_low = 1'b0, vc_high = 1'b0;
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

    function automatic real frequency(input real vctrl);
        return top_ghz - step_ghz * real'(band) + kvco_ghz_v * (vctrl - VMID) - (cp_en ? drift_ghz : 0.0);
    endfunction

    function automatic real lock_vctrl();
        return VMID + (AIM_GHZ - (top_ghz - step_ghz * real'(band) - drift_ghz)) / kvco_ghz_v;
    endfunction

    real vctrl = VMID;
    int  settle = 0;
    logic [3:0] band_seen = '0;

    always @(posedge clk_ref) begin
        if (cp_preset)
            vctrl <= preset_sel == PRESET_LOW ? 0.4 : preset_sel == PRESET_HIGH ? 1.3 : VMID;
        if (!cp_en || band != band_seen) begin
            settle <= 0;
            band_seen <= band;
        end else if (settle < SETTLE_CYCLES) begin
            settle <= settle + 1;
        end else if (lock_vctrl() >= 0.4 && lock_vctrl() <= 1.3) begin
            vctrl <= lock_vctrl();
        end
    end

    // False lock: with false_lock set, win stays low for that many cycles after
    // the pump turns on, then goes high for good, as a slowly slipping phase does.
    // With blip set, win is high for one cycle in every blip once the loop has settled.
    int false_lock = 0;
    int blip = 0;
    int closed_cycles = 0;

    always @(posedge clk_ref)
        closed_cycles <= cp_en ? closed_cycles + 1 : 0;

    always @(posedge clk_ref) begin
        if (false_lock > 0)
            win <= cp_en && closed_cycles >= false_lock;
        else if (blip > 0 && cp_en && settle == SETTLE_CYCLES)
            win <= closed_cycles % blip == blip - 1;
        else
            win <= cp_en && (settle < SETTLE_CYCLES || lock_vctrl() < 0.4 || lock_vctrl() > 1.3);
        vc_high <= vctrl > WINDOW_HIGH;
        vc_low  <= vctrl < WINDOW_LOW;
    end

    initial begin
        forever begin
            if (oscillator_on && bias_en === 1'b1) begin
                #(12.5 / frequency(vctrl)) clk_div = 1'b1;
                #(12.5 / frequency(vctrl)) clk_div = 1'b0;
            end else begin
                #1;
            end
        end
    end

    // BOOKKEEPING
    `include "report.svh"

    // State trace: each state entered, in order, as hex digits
    string   trace;
    realtime release_time, locked_time, fail_time;
    int      acquire_cycles, qualify_cycles;
    logic    qualify_left_locked;
    int      search_ratio_bad;

    seq_state_t last_state = ST_OFF;

    always @(posedge clk_ref) begin
        #0.1;
        if (dut.state != last_state) begin
            trace = {trace, $sformatf("%h", dut.state)};
            if (dut.state == ST_ACQUIRE)
                acquire_cycles = 0;
            if (dut.state == ST_QUALIFY)
                qualify_cycles = 0;
            if (dut.state == ST_FAIL)
                fail_time = $realtime;
            last_state = dut.state;
        end
        if (dut.state == ST_ACQUIRE)
            acquire_cycles++;
        if (dut.state == ST_QUALIFY) begin
            qualify_cycles++;
            qualify_left_locked = dut.detector_locked;
        end
        if (dut.state == ST_SEARCH && ratio !== 4'd9)
            search_ratio_bad++;
    end

    always @(posedge locked) locked_time = $realtime;

    task automatic setup(input real top, input real drift, input logic leads, input logic running);
        top_ghz          = top;
        step_ghz         = 0.035;
        kvco_ghz_v       = 0.100;
        drift_ghz        = drift;
        q_leads          = leads;
        oscillator_on    = running;
        trace            = "";
        locked_time      = 0;
        fail_time        = 0;
        search_ratio_bad = 0;
        rst_n = 1'b0;
        #20;
        @(negedge clk_ref);
        trace = "";
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    task automatic write(input logic [3:0] addr, input logic [31:0] data);
        @(negedge clk_ref);
        reg_addr  = addr;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge clk_ref);
        reg_wr    = 1'b0;
        reg_addr  = ADDR_STATUS;
    endtask

    // Waits for locked or cal_fail, at most the given time
    task automatic settle_out(input real limit_ns);
        real waited;
        waited = 0;
        while (locked !== 1'b1 && cal_fail !== 1'b1 && waited < limit_ns) begin
            #100;
            waited += 100;
        end
    endtask

    function automatic real since_release(input realtime t);
        return (t - release_time) / 1000.0;
    endfunction

    initial begin
        int bad, losses, ratio_changes;
        logic [3:0] last_ratio;

        // NOMINAL START
        // The aim sits between band 8 (2.52 GHz) and band 9 (2.485 GHz); 9 is nearer.
        setup(2.80, 0.0, 1'b1, 1'b1);
        settle_out(40_000);
        bad = (locked === 1'b1 && band === 4'd9 && swap === 1'b1 && trace == "1345697") ? 0 : 1;
        bad += search_ratio_bad;
        report("nominal_lock", bad, $sformatf("states %s, band %0d, code %0d, swap %0d, locked %0.2f us after release",
                                              trace, band, cp_code, swap, since_release(locked_time)));
        report("nominal_lock_time", since_release(locked_time) < 20.0 ? 0 : 1,
               $sformatf("%0.2f us with the bench's 1.5 us settling, against 20 us", since_release(locked_time)));
        report("nominal_code", (cp_code === 2'd1) ? 0 : 1,
               $sformatf("code %0d for 5.76 counts of difference, read as 4 to 7", cp_code));

        // SEQUENCE CHECK, OTHER ORDER
        setup(2.80, 0.0, 1'b0, 1'b1);
        settle_out(40_000);
        report("q_lags_no_swap", (locked === 1'b1 && swap === 1'b0) ? 0 : 1, $sformatf("swap %0d", swap));

        // LOCK WINDOW CHECK
        // A drift after the search puts vctrl above the window in band 9, so the band
        // steps down to 8; the other sign steps up to 10.
        setup(2.80, 0.035, 1'b1, 1'b1);
        settle_out(40_000);
        report("window_high_steps_down", (locked === 1'b1 && band === 4'd8 && dut.window_steps === 2'd1) ? 0 : 1,
               $sformatf("states %s, band %0d, steps %0d, vctrl %0.3f V", trace, band, dut.window_steps, vctrl));

        setup(2.80, -0.040, 1'b1, 1'b1);
        settle_out(40_000);
        report("window_low_steps_up", (locked === 1'b1 && band === 4'd10 && dut.window_steps === 2'd1) ? 0 : 1,
               $sformatf("states %s, band %0d, steps %0d, vctrl %0.3f V", trace, band, dut.window_steps, vctrl));

        // vc_high held: two steps, then cal_fail. A high gain keeps bands 7 to 9 lockable.
        setup(2.80, 0.0, 1'b1, 1'b1);
        kvco_ghz_v = 0.3;
        force vc_high = 1'b1;
        force vc_low = 1'b0;
        settle_out(60_000);
        release vc_high;
        release vc_low;
        report("window_steps_exhausted", (cal_fail === 1'b1 && dut.fail_cause === FAIL_WINDOW && band === 4'd7
                                          && dut.window_steps === 2'd2 && locked === 1'b0) ? 0 : 1,
               $sformatf("states %s, band %0d, cause %0d", trace, band, dut.fail_cause));

        // Both flags high is a broken window comparator
        setup(2.80, 0.0, 1'b1, 1'b1);
        force vc_high = 1'b1;
        force vc_low = 1'b1;
        settle_out(60_000);
        release vc_high;
        release vc_low;
        report("window_both_flags", (cal_fail === 1'b1 && dut.fail_cause === FAIL_WINDOW && band === 4'd9
                                     && dut.window_steps === 2'd0) ? 0 : 1,
               $sformatf("states %s, band %0d, cause %0d", trace, band, dut.fail_cause));

        // FALSE LOCKS
        // Lost in the window check, then lost after reaching LOCKED: three searches, then cal_fail.
        // A lock that holds 1000 cycles clears the count, so a later loss searches again.
        false_lock = 75;
        setup(2.80, 0.0, 1'b1, 1'b1);
        settle_out(100_000);
        report("false_lock_in_check", (cal_fail === 1'b1 && dut.fail_cause === FAIL_ATTEMPTS
                                       && trace == "134562456245628") ? 0 : 1,
               $sformatf("states %s, cause %0d, losses %0d, after %0.2f us", trace, dut.fail_cause,
                         dut.loss_count, since_release(fail_time)));

        // Lost in the qualifying run, as a loop 7 MHz off is: never locked.
        false_lock = 150;
        setup(2.80, 0.0, 1'b1, 1'b1);
        settle_out(100_000);
        report("false_lock_in_qualify", (cal_fail === 1'b1 && dut.fail_cause === FAIL_ATTEMPTS && locked_time == 0
                                         && dut.loss_count == 3 && trace == "134569245692456928") ? 0 : 1,
               $sformatf("states %s, cause %0d, losses %0d, ever locked %0d", trace, dut.fail_cause,
                         dut.loss_count, locked_time != 0));

        false_lock = 300;
        setup(2.80, 0.0, 1'b1, 1'b1);
        settle_out(100_000);
        while (cal_fail !== 1'b1 && since_release($realtime) < 100.0)
            #100;
        report("false_lock_after_locked", (cal_fail === 1'b1 && dut.fail_cause === FAIL_ATTEMPTS
                                           && trace == "134569724569724569728") ? 0 : 1,
               $sformatf("states %s, cause %0d, losses %0d", trace, dut.fail_cause, dut.loss_count));

        false_lock = 1300;
        setup(2.80, 0.0, 1'b1, 1'b1);
        while (dut.loss_count < 5 && cal_fail !== 1'b1 && since_release($realtime) < 150.0)
            #100;
        report("held_lock_clears_attempts", (cal_fail === 1'b0 && dut.loss_count == 5) ? 0 : 1,
               $sformatf("locks held 1300 cycles: %0d losses and cal_fail %0d after %0.1f us",
                         dut.loss_count, cal_fail, since_release($realtime)));
        false_lock = 0;

        // A run broken by single high samples holds the detector's lock but never qualifies,
        // and QUALIFY gives up after its bound.
        blip = 100;
        setup(2.80, 0.0, 1'b1, 1'b1);
        settle_out(100_000);
        report("qualify_bound", (cal_fail === 1'b1 && dut.fail_cause === FAIL_ATTEMPTS && locked_time == 0
                                 && qualify_cycles == QUALIFY_BOUND && qualify_left_locked === 1'b1
                                 && trace == "134569245692456928") ? 0 : 1,
               $sformatf("states %s, %0d cycles in the last qualify, detector locked %0d in its last cycle",
                         trace, qualify_cycles, qualify_left_locked));
        blip = 0;

        // LOCK TIME-OUT
        setup(2.80, 0.0, 1'b1, 1'b1);
        force win = 1'b1;
        settle_out(60_000);
        release win;
        report("lock_timeout", (cal_fail === 1'b1 && dut.fail_cause === FAIL_TIMEOUT
                                && acquire_cycles == LOCK_TIMEOUT) ? 0 : 1,
               $sformatf("states %s, %0d cycles in acquire, cause %0d", trace, acquire_cycles, dut.fail_cause));

        // SEARCH OUTSIDE THE BANK
        setup(2.40, 0.0, 1'b1, 1'b1);
        settle_out(40_000);
        report("bank_too_slow", (cal_fail === 1'b1 && dut.fail_cause === FAIL_ABOVE_BANK) ? 0 : 1,
               $sformatf("states %s, cause %0d after %0.2f us", trace, dut.fail_cause, since_release(fail_time)));

        setup(3.40, 0.0, 1'b1, 1'b1);
        settle_out(40_000);
        report("bank_too_fast", (cal_fail === 1'b1 && dut.fail_cause === FAIL_BELOW_BANK) ? 0 : 1,
               $sformatf("states %s, cause %0d after %0.2f us", trace, dut.fail_cause, since_release(fail_time)));

        // OSCILLATOR NEVER STARTS
        setup(2.80, 0.0, 1'b1, 1'b0);
        settle_out(40_000);
        report("no_oscillator", (cal_fail === 1'b1 && bias_en === 1'b1) ? 0 : 1,
               $sformatf("states %s, cause %0d after %0.2f us", trace, dut.fail_cause, since_release(fail_time)));

        // LOSS OF LOCK
        // Counted, then a new search without a second sequence check.
        setup(2.80, 0.0, 1'b1, 1'b1);
        settle_out(40_000);
        trace = "";
        force win = 1'b1;
        repeat (8) @(posedge clk_ref);
        release win;
        #100;
        settle_out(40_000);
        losses = int'(dut.loss_count);
        report("loss_of_lock", (locked === 1'b1 && losses == 1 && trace == "245697") ? 0 : 1,
               $sformatf("states after the loss %s, losses %0d", trace, losses));

        // SPREAD THROUGH THE CROSSING
        // The ratio dithers with spread on, is exactly 25 after spread off, and
        // a new search holds the MASH at 25 again.
        write(ADDR_SPREAD, 32'h1);
        ratio_changes = 0;
        last_ratio = ratio;
        repeat (2000) begin
            @(posedge clk_div);
            #1;
            if (ratio !== last_ratio) ratio_changes++;
            last_ratio = ratio;
        end
        write(ADDR_SPREAD, 32'h0);
        repeat (3500) @(posedge clk_div);
        bad = 0;
        repeat (500) begin
            @(posedge clk_div);
            #1;
            if (ratio !== 4'd9) bad++;
        end
        report("spread_crossing", (ratio_changes > 100 ? 0 : 1) + bad,
               $sformatf("%0d ratio changes in 2000 cycles with spread on, %0d cycles off 25 after spread off",
                         ratio_changes, bad));

        write(ADDR_SPREAD, 32'h1);
        repeat (500) @(posedge clk_div);
        write(ADDR_CONTROL, 32'h9);
        #100;
        settle_out(40_000);
        report("search_holds_mash", (locked === 1'b1 && search_ratio_bad == 0) ? 0 : 1,
               $sformatf("restart with spread on: %0d search cycles with a ratio other than 25", search_ratio_bad));
        write(ADDR_SPREAD, 32'h0);

        // MANUAL BAND AND CODE
        setup(2.80, 0.0, 1'b1, 1'b1);
        write(ADDR_BAND, 32'd8);
        write(ADDR_ICP, 32'd3);
        write(ADDR_CONTROL, 32'h7);
        settle_out(40_000);
        report("manual_band_code", (locked === 1'b1 && band === 4'd8 && cp_code === 2'd3) ? 0 : 1,
               $sformatf("band %0d code %0d, states %s", band, cp_code, trace));

        // DISABLE
        write(ADDR_CONTROL, 32'h0);
        repeat (3) @(posedge clk_ref);
        #1;
        bad = (bias_en === 1'b0 && cp_en === 1'b0 && cp_preset === 1'b0 && locked === 1'b0) ? 0 : 1;
        write(ADDR_CONTROL, 32'h1);
        settle_out(40_000);
        report("disable_enable", bad + (locked === 1'b1 ? 0 : 1), "enable low turns everything off, high starts again");

        // DISABLE DURING THE GAIN MEASUREMENT
        setup(2.80, 0.0, 1'b1, 1'b1);
        wait (preset_sel == PRESET_HIGH);
        write(ADDR_CONTROL, 32'h0);
        repeat (3) @(posedge clk_ref);
        #1;
        bad = (bias_en === 1'b0 && cp_preset === 1'b0 && preset_sel === PRESET_VMID) ? 0 : 1;
        write(ADDR_CONTROL, 32'h1);
        settle_out(40_000);
        report("disable_mid_search", bad + (locked === 1'b1 && band === 4'd9 ? 0 : 1),
               $sformatf("preset back to vmid when disabled at the high preset; states %s", trace));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_ctrl sequence bench failed");
        $finish;
    end

endmodule
