`timescale 1ns / 1ps

module tb_band_search;

    import pll_ctrl_pkg::*;

    logic                  clk = 1'b0;
    logic                  rst_n;
    logic                  start = 1'b0;
    logic                  active = 1'b1;
    logic                  do_search = 1'b1;
    logic                  do_kvco = 1'b1;
    logic [BAND_BITS-1:0]  band_start = '0;
    logic [COUNT_BITS-1:0] count;
    logic [BAND_BITS-1:0]  band;
    logic [1:0]            preset_sel;
    logic                  busy, done, fail;
    logic [2:0]            fail_cause;
    logic [1:0]            code;
    logic [COUNT_BITS-1:0] count_best, count_low, count_high;

    pll_band_search dut (
        .clk_ref(clk), .rst_n, .start, .active, .do_search, .do_kvco, .band_start, .count,
        .band, .preset_sel, .busy, .done, .fail, .fail_cause, .code,
        .count_best, .count_low, .count_high
    );

    always #5 clk = ~clk;

    `include "report.svh"

    // BEHAVIOURAL COUNTER
    // Counts per 160-cycle window at vmid and at the two presets, by band. The
    // accumulator holds 1/160 counts, so a window reads the table exactly. It
    // starts near the top of the count's range to cross the wrap.
    int     at_vmid [0:15];
    int     at_low  [0:15];
    int     at_high [0:15];
    longint accumulator = 64'd1000 * 160;
    logic   dead = 1'b0;

    function automatic int rate();
        case (preset_sel)
            PRESET_LOW:  return at_low[band];
            PRESET_HIGH: return at_high[band];
            default:     return at_vmid[band];
        endcase
    endfunction

    always @(posedge clk) begin
        if (!dead)
            accumulator += rate();
        count <= COUNT_BITS'(accumulator / 160);
    end

    // Gain tables: the same count difference at every band, another at one band
    task automatic set_gain(input int difference, input int at_band, input int band_difference);
        for (int b = 0; b < 16; b++) begin
            int d;
            d = (b == at_band) ? band_difference : difference;
            at_low[b]  = at_vmid[b] - 2;
            at_high[b] = at_vmid[b] - 2 + d;
        end
    endtask

    // WINDOWS
    int windows = 0;

    always @(posedge clk)
        if (dut.phase == dut.PHASE_SETTLE && dut.timer == '0)
            windows++;

    // Runs one calibration and checks band, fail, cause, code and window count
    task automatic run_case(input string name, input logic [BAND_BITS-1:0] want_band, input logic want_fail,
                            input logic [2:0] want_cause, input logic [1:0] want_code, input int max_windows);
        int cycles, bad, start_windows;
        string detail;
        @(negedge clk);
        start_windows = windows;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 3000) begin
            @(negedge clk);
            cycles++;
        end
        bad = 0;
        if (!done) bad++;
        if (fail !== want_fail || fail_cause !== want_cause) bad++;
        if (!want_fail && (band !== want_band || code !== want_code)) bad++;
        if (!want_fail && do_search && count_best !== COUNT_BITS'(at_vmid[band])) bad++;
        if (preset_sel !== PRESET_VMID) bad++;
        if (windows - start_windows > max_windows) bad++;
        detail = $sformatf("band %0d code %0d fail %0d cause %0d, %0d windows, %0d cycles",
                           band, code, fail, fail_cause, windows - start_windows, cycles);
        report(name, bad, detail);
    endtask

    task automatic line(input int top, input int slope);
        for (int b = 0; b < 16; b++)
            at_vmid[b] = top - slope * b;
    endtask

    initial begin
        #1;
        rst_n = 1'b0;
        #2;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // NEAREST WINS
        // 5 x count against 798: 159 is 3 away, 160 is 2, 161 is 7, 158 is 8.
        // Windows: 4 trials and at most 2 new neighbours, then 2 gain counts and vmid.
        line(179, 2);
        set_gain(6, 99, 6);
        run_case("nearest_higher_band", 4'd10, 1'b0, FAIL_NONE, 2'd1, 9);

        line(178, 2);
        set_gain(6, 99, 6);
        run_case("nearest_lower_band", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);

        // 160 (2 away) beats 159 (3 away) on the other side
        line(178, 2);
        at_vmid[10] = 159;
        set_gain(6, 99, 6);
        run_case("nearest_160_over_159", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);

        // TIES GO TO THE LOWER FREQUENCY
        for (int b = 0; b < 16; b++)
            at_vmid[b] = (b <= 9) ? 187 - 3 * b : (b == 10) ? 160 : 190 - 3 * b;
        set_gain(6, 99, 6);
        run_case("tie_search_on_upper", 4'd10, 1'b0, FAIL_NONE, 2'd1, 9);

        for (int b = 0; b < 16; b++)
            at_vmid[b] = (b <= 8) ? 184 - 3 * b : (b == 9) ? 160 : 187 - 3 * b;
        set_gain(6, 99, 6);
        run_case("tie_search_on_lower", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);

        // AIM BEYOND THE BANK
        line(150, 1);
        set_gain(6, 99, 6);
        run_case("aim_above_band_0", 4'd0, 1'b1, FAIL_ABOVE_BANK, 2'd1, 6);

        line(200, 1);
        set_gain(6, 99, 6);
        run_case("aim_below_band_15", 4'd15, 1'b1, FAIL_BELOW_BANK, 2'd1, 6);

        line(150, 1);
        at_vmid[0] = 160;
        set_gain(6, 99, 6);
        run_case("aim_inside_band_0", 4'd0, 1'b0, FAIL_NONE, 2'd1, 9);

        line(200, 2);
        at_vmid[15] = 159;
        set_gain(6, 99, 6);
        run_case("aim_inside_band_15", 4'd15, 1'b0, FAIL_NONE, 2'd1, 9);

        // DEAD DIVIDER
        dead = 1'b1;
        run_case("clk_div_stopped", 4'd0, 1'b1, FAIL_ABOVE_BANK, 2'd1, 6);
        dead = 1'b0;

        // PUMP CODE
        // 4 to 7 -> 100 uA, 3 -> 125, 2 -> 150, 8 -> 75. The other bands carry a
        // difference that picks another code.
        line(178, 2);
        set_gain(4, 9, 8);
        run_case("code_75ua", 4'd9, 1'b0, FAIL_NONE, 2'd0, 9);
        set_gain(8, 9, 6);
        run_case("code_100ua", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);
        set_gain(8, 9, 5);
        run_case("code_100ua_5_counts", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);
        set_gain(8, 9, 4);
        run_case("code_100ua_4_counts", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);
        set_gain(8, 9, 7);
        run_case("code_100ua_7_counts", 4'd9, 1'b0, FAIL_NONE, 2'd1, 9);
        set_gain(8, 9, 3);
        run_case("code_125ua", 4'd9, 1'b0, FAIL_NONE, 2'd2, 9);
        set_gain(8, 9, 2);
        run_case("code_150ua", 4'd9, 1'b0, FAIL_NONE, 2'd3, 9);
        set_gain(8, 9, -5);
        run_case("code_presets_reversed", 4'd9, 1'b0, FAIL_NONE, 2'd3, 9);
        set_gain(8, 9, 0);
        run_case("code_no_gain", 4'd9, 1'b0, FAIL_NONE, 2'd3, 9);

        // MANUAL BAND, MANUAL CODE
        do_search  = 1'b0;
        band_start = 4'd5;
        set_gain(6, 5, 8);
        run_case("manual_band_gain_only", 4'd5, 1'b0, FAIL_NONE, 2'd0, 3);
        do_search = 1'b1;
        do_kvco   = 1'b0;
        set_gain(8, 9, 8);
        run_case("manual_code_search_only", 4'd9, 1'b0, FAIL_NONE, 2'd1, 7);
        do_kvco = 1'b1;

        // CANCEL
        // Dropping active in the gain measurement returns to vmid with no done.
        line(178, 2);
        set_gain(6, 99, 6);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (preset_sel == PRESET_HIGH);
        @(negedge clk);
        active = 1'b0;
        begin
            int dones;
            dones = 0;
            repeat (400) begin
                @(negedge clk);
                if (done) dones++;
            end
            report("cancel", (dones == 0 && busy === 1'b0 && preset_sel === PRESET_VMID) ? 0 : 1,
                   $sformatf("%0d done pulses, busy %0d, preset %0d after active falls", dones, busy, preset_sel));
        end
        active = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pll_band_search bench failed");
        $finish;
    end

endmodule
