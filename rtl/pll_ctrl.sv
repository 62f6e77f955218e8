// Control logic of the PLL: sequencer, band search, lock detect, registers and MASH.
module pll_ctrl
    import pll_ctrl_pkg::*;
    import pll_mash_pkg::mash_state_t;
#(
    parameter int START_WAIT = START_WAIT_DEFAULT
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,        // asynchronous assert, released in step with each clock inside

    // REGISTER PORT (clk_ref)
    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,    // combinational read of reg_addr

    // FROM THE ANALOG
    input  logic        win,          // PFD window flag
    input  logic        q_leads,      // seq_det
    input  logic        vc_low,       // vctrl below its lock window
    input  logic        vc_high,      // vctrl above its lock window

    // TO THE ANALOG
    output logic        bias_en,
    output logic        cp_en,
    output logic        cp_preset,    // pump output tied to the preset voltage
    output logic [1:0]  preset_sel,   // 0 vmid, 1 low Kvco preset, 2 high Kvco preset
    output logic [1:0]  cp_code,      // 75, 100, 125, 150 uA
    output logic [3:0]  band,         // BAND_BITS wide, from the package (4 now)
    output logic        swap,
    output logic        clr,
    output logic [3:0]  ratio,        // clk_div domain, to the MMD
    output logic        locked,
    output logic        cal_fail
);

    // RESET SYNCHRONISERS
    // clk_div does not run until the oscillator starts, and its side stays in
    // reset until then.
    logic [1:0] ref_reset_line, div_reset_line;
    logic       rst_ref_n, rst_div_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_reset_line <= '0;
        else
            ref_reset_line <= {ref_reset_line[0], 1'b1};
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            div_reset_line <= '0;
        else
            div_reset_line <= {div_reset_line[0], 1'b1};
    end

    assign rst_ref_n = ref_reset_line[1];
    assign rst_div_n = div_reset_line[1];

    // REGISTERS
    logic                  enable, manual_band, manual_code, restart;
    logic [BAND_BITS-1:0]  band_manual;
    logic [1:0]            code_manual;
    logic [4:0]            cfg_ratio;
    logic [23:0]           cfg_frac;
    logic                  cfg_spread;
    logic                  cfg_busy;

    seq_state_t            state;
    logic                  detector_locked, detector_qualified, detector_enable;
    logic [2:0]            fail_cause;
    logic [1:0]            window_steps;
    logic [7:0]            loss_count;
    logic [BAND_BITS-1:0]  band_chosen;
    logic [1:0]            code_chosen;
    logic [COUNT_BITS-1:0] count, count_best, count_low, count_high;

    pll_regs u_regs (
        .clk_ref, .rst_n(rst_ref_n),
        .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
        .enable, .manual_band, .manual_code, .restart, .band_manual, .code_manual,
        .cfg_ratio, .cfg_frac, .cfg_spread,
        .state(state), .locked, .cal_fail, .swap, .detector_locked, .fail_cause, .cfg_busy,
        .window_steps, .loss_count, .band_chosen, .code_chosen, .band, .cp_code,
        .count_best, .count_low, .count_high
    );

    // SEQUENCER
    logic                 search_start, search_active, search_band_mode, search_kvco;
    logic                 search_busy, search_done, search_fail;
    logic [2:0]           search_fail_cause;
    logic [BAND_BITS-1:0] search_band;
    logic [1:0]           search_code;
    logic                 mash_run;

    pll_seq #(.START_WAIT(START_WAIT)) u_seq (
        .clk_ref, .rst_n(rst_ref_n),
        .enable, .restart, .manual_band, .manual_code, .band_manual, .code_manual,
        .q_leads, .vc_low, .vc_high,
        .detector_locked, .detector_qualified, .detector_enable,
        .search_start, .search_active, .search_band_mode, .search_kvco,
        .search_band, .search_done, .search_fail, .search_fail_cause, .search_code,
        .cfg_busy, .mash_run,
        .bias_en, .cp_en, .cp_preset, .band, .cp_code, .swap, .locked, .cal_fail,
        .state, .fail_cause, .window_steps, .loss_count, .band_chosen, .code_chosen
    );

    // BAND SEARCH AND COUNTER
    pll_band_search u_search (
        .clk_ref, .rst_n(rst_ref_n),
        .start(search_start), .active(search_active), .do_search(search_band_mode), .do_kvco(search_kvco),
        .band_start(band_manual), .count,
        .band(search_band), .preset_sel,
        .busy(search_busy), .done(search_done), .fail(search_fail), .fail_cause(search_fail_cause),
        .code(search_code), .count_best, .count_low, .count_high
    );

    pll_count u_count (
        .clk_div, .rst_div_n, .clk_ref, .rst_ref_n, .count
    );

    // LOCK DETECT
    logic win_sample;

    pll_lock_detect u_lock (
        .clk_ref, .rst_n(rst_ref_n), .enable(detector_enable), .win,
        .clr, .win_sample, .locked(detector_locked), .qualified(detector_qualified)
    );

    // MASH
    logic        mash_rst_n, mash_load, mash_spread, mash_pending;
    logic [4:0]  mash_ratio;
    logic [23:0] mash_frac;

    pll_cfg_cross u_cross (
        .clk_ref, .rst_ref_n, .run(mash_run), .spread(cfg_spread), .ratio(cfg_ratio),
        .frac(cfg_frac), .busy(cfg_busy),
        .clk_div, .rst_div_n, .mash_rst_n, .mash_load, .mash_spread, .mash_ratio, .mash_frac
    );

    pll_mash u_mash (
        .clk_div, .rst_n(mash_rst_n),
        .cfg_load(mash_load), .cfg_spread(mash_spread), .cfg_ratio(mash_ratio), .cfg_frac(mash_frac),
        .preload(1'b0), .preload_state(mash_state_t'('0)),
        .ratio, .cfg_pending(mash_pending)
    );

    logic unused;

    assign unused = &{1'b0, search_busy, win_sample, mash_pending};

endmodule
