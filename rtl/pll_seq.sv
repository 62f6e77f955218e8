// Start-up and calibration sequencer of the PLL.
module pll_seq
    import pll_ctrl_pkg::*;
#(
    parameter int START_WAIT = START_WAIT_DEFAULT
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,

    // CONTROL
    input  logic                  enable,
    input  logic                  restart,
    input  logic                  manual_band,
    input  logic                  manual_code,
    input  logic [BAND_BITS-1:0]  band_manual,
    input  logic [1:0]            code_manual,

    // FROM THE ANALOG, ASYNCHRONOUS
    input  logic                  q_leads,
    input  logic                  vc_low,
    input  logic                  vc_high,

    // LOCK DETECT
    input  logic                  detector_locked,
    input  logic                  detector_qualified,
    output logic                  detector_enable,

    // BAND SEARCH
    output logic                  search_start,
    output logic                  search_active,
    output logic                  search_band_mode,   // search on, else keep the manual band
    output logic                  search_kvco,
    input  logic [BAND_BITS-1:0]  search_band,
    input  logic                  search_done,
    input  logic                  search_fail,
    input  logic [2:0]            search_fail_cause,
    input  logic [1:0]            search_code,

    // MASH CROSSING
    input  logic                  cfg_busy,
    output logic                  mash_run,

    // TO THE ANALOG
    output logic                  bias_en,
    output logic                  cp_en,
    output logic                  cp_preset,
    output logic [BAND_BITS-1:0]  band,
    output logic [1:0]            cp_code,
    output logic                  swap,
    output logic                  locked,
    output logic                  cal_fail,

    // STATUS
    output seq_state_t            state,
    output logic [2:0]            fail_cause,
    output logic [1:0]            window_steps,
    output logic [7:0]            loss_count,
    output logic [BAND_BITS-1:0]  band_chosen,
    output logic [1:0]            code_chosen
);

    localparam int TIMER_WAIT = START_WAIT > LOCK_TIMEOUT ? START_WAIT : LOCK_TIMEOUT;
    localparam int TIMER_HOLD = LOCK_HOLD > QUALIFY_BOUND ? LOCK_HOLD : QUALIFY_BOUND;
    localparam int TIMER_BITS = $clog2((TIMER_WAIT > TIMER_HOLD ? TIMER_WAIT : TIMER_HOLD) + 1);

    // SYNCHRONISERS
    logic [1:0] q_leads_line, vc_low_line, vc_high_line;
    logic       q_leads_sync, vc_low_sync, vc_high_sync;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            q_leads_line <= '0;
            vc_low_line  <= '0;
            vc_high_line <= '0;
        end else begin
            q_leads_line <= {q_leads_line[0], q_leads};
            vc_low_line  <= {vc_low_line[0], vc_low};
            vc_high_line <= {vc_high_line[0], vc_high};
        end
    end

    assign q_leads_sync = q_leads_line[1];
    assign vc_low_sync  = vc_low_line[1];
    assign vc_high_sync = vc_high_line[1];

    // NEXT STATE
    seq_state_t             state_next;
    logic [TIMER_BITS-1:0]  timer;
    logic                   timer_clear;
    logic                   order_known;
    logic                   loss;
    logic                   step_down, step_up;
    logic [2:0]             fail_next;

    localparam int ATTEMPT_BITS = $clog2(SEARCH_ATTEMPTS + 1);

    logic [ATTEMPT_BITS-1:0] attempts;

    function automatic logic timer_at(input logic [TIMER_BITS-1:0] value, input int cycles);
        return value == TIMER_BITS'(cycles - 1);
    endfunction

    always_comb begin
        state_next  = state;
        timer_clear = 1'b0;
        loss        = 1'b0;
        step_down   = 1'b0;
        step_up     = 1'b0;
        fail_next   = FAIL_NONE;

        case (state)
            ST_OFF: state_next = ST_START;

            // The preset is held from the start, so the oscillator's wait also settles vctrl.
            ST_START:
                if (timer_at(timer, START_WAIT))
                    state_next = ST_ORDER;

            ST_PRESET:
                if ((!cfg_busy && timer >= TIMER_BITS'(PRESET_WAIT - 1)) || timer_at(timer, PRESET_BOUND)) begin
                    if (order_known)
                        state_next = ST_SEARCH;
                    else
                        state_next = ST_ORDER;
                end

            ST_ORDER:
                if (timer_at(timer, ORDER_WAIT))
                    state_next = ST_SEARCH;

            ST_SEARCH:
                if (search_done) begin
                    if (search_fail)
                        state_next = ST_FAIL;
                    else
                        state_next = ST_ACQUIRE;
                    fail_next = search_fail_cause;
                end

            ST_ACQUIRE:
                if (detector_locked) begin
                    state_next = ST_CHECK;
                end else if (timer_at(timer, LOCK_TIMEOUT)) begin
                    state_next = ST_FAIL;
                    fail_next  = FAIL_TIMEOUT;
                end

            // vc_high means vctrl sits above its window, so the band is too slow
            // and the next band down (higher frequency) is taken.
            ST_CHECK:
                if (!detector_locked) begin
                    state_next = ST_PRESET;
                    loss       = 1'b1;
                end else if (timer_at(timer, CHECK_WAIT)) begin
                    if (manual_band || (!vc_low_sync && !vc_high_sync)) begin
                        state_next = ST_QUALIFY;
                    end else if ((vc_low_sync && vc_high_sync) || window_steps == 2'(BAND_STEPS)
                                 || (vc_high_sync && band_chosen == BAND_FIRST)
                                 || (vc_low_sync && band_chosen == BAND_LAST)) begin
                        state_next = ST_FAIL;
                        fail_next  = FAIL_WINDOW;
                    end else begin
                        state_next = ST_ACQUIRE;
                        step_down  = vc_high_sync;
                        step_up    = vc_low_sync;
                    end
                end

            // A loop that slips can hold the 64 samples, not the longer run.
            ST_QUALIFY:
                if (!detector_locked) begin
                    state_next = ST_PRESET;
                    loss       = 1'b1;
                end else if (detector_qualified) begin
                    state_next = ST_LOCKED;
                end else if (timer_at(timer, QUALIFY_BOUND)) begin
                    state_next = ST_PRESET;
                    loss       = 1'b1;
                end

            ST_LOCKED:
                if (!detector_locked) begin
                    state_next = ST_PRESET;
                    loss       = 1'b1;
                end

            ST_FAIL: ;

            default: state_next = ST_OFF;
        endcase

        if (state_next == ST_SEARCH && state != ST_SEARCH && attempts == ATTEMPT_BITS'(SEARCH_ATTEMPTS)) begin
            state_next = ST_FAIL;
            fail_next  = FAIL_ATTEMPTS;
        end

        if (restart && state != ST_OFF)
            state_next = ST_PRESET;
        if (!enable)
            state_next = ST_OFF;
        if (state_next != state || step_down || step_up)
            timer_clear = 1'b1;
    end

    // STATE AND COUNTERS
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= ST_OFF;
            timer        <= '0;
            order_known  <= 1'b0;
            swap         <= 1'b0;
            fail_cause   <= FAIL_NONE;
            window_steps <= '0;
            loss_count   <= '0;
            band_chosen  <= BAND_MID;
            code_chosen  <= CODE_NOMINAL;
            search_start <= 1'b0;
            attempts     <= '0;
        end else begin
            state        <= state_next;
            timer        <= timer_clear ? '0 : timer + 1'b1;
            search_start <= (state_next == ST_SEARCH) && (state != ST_SEARCH);

            if (state_next == ST_OFF)
                order_known <= 1'b0;

            if (state == ST_ORDER && state_next == ST_SEARCH) begin
                swap        <= q_leads_sync;
                order_known <= 1'b1;
            end

            if (state_next == ST_PRESET) begin
                band_chosen  <= BAND_MID;
                window_steps <= '0;
            end

            if (state == ST_SEARCH && search_done && !search_fail) begin
                band_chosen <= search_band;
                code_chosen <= search_code;
            end

            if (step_down || step_up) begin
                band_chosen  <= step_down ? band_chosen - 1'b1 : band_chosen + 1'b1;
                window_steps <= window_steps + 1'b1;
            end

            if (loss && loss_count != '1)
                loss_count <= loss_count + 1'b1;

            if (state_next == ST_START || restart
                || (state == ST_LOCKED && timer_at(timer, LOCK_HOLD)))
                attempts <= '0;
            else if (state_next == ST_SEARCH && state != ST_SEARCH)
                attempts <= attempts + 1'b1;

            if (state_next == ST_FAIL && state != ST_FAIL)
                fail_cause <= fail_next;
            else if (state_next == ST_PRESET || state_next == ST_START)
                fail_cause <= FAIL_NONE;
        end
    end

    // OUTPUTS
    // Every output to the analog is a flop, decoded from the next state.
    // The detector starts a fresh count on each entry to acquire and on each band step.
    logic closed_next, relock;

    assign closed_next = (state_next == ST_ACQUIRE) || (state_next == ST_CHECK) || (state_next == ST_QUALIFY)
                      || (state_next == ST_LOCKED);
    assign relock      = step_down || step_up || (state_next == ST_ACQUIRE && state != ST_ACQUIRE);

    // Not a flop, so the detector clears on the same edge that enters acquire
    // and its stale locked is never read there.
    assign detector_enable = closed_next && !relock;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            bias_en          <= 1'b0;
            cp_en            <= 1'b0;
            cp_preset        <= 1'b0;
            mash_run         <= 1'b0;
            locked           <= 1'b0;
            cal_fail         <= 1'b0;
            band             <= BAND_MID;
            cp_code          <= CODE_NOMINAL;
        end else begin
            bias_en         <= state_next != ST_OFF;
            cp_en           <= closed_next;
            cp_preset       <= state_next != ST_OFF && !closed_next;
            mash_run        <= closed_next;
            locked          <= state_next == ST_LOCKED;
            cal_fail        <= state_next == ST_FAIL;

            if (manual_band)
                band <= band_manual;
            else if (state == ST_SEARCH)
                band <= search_band;
            else if (step_down)
                band <= band_chosen - 1'b1;
            else if (step_up)
                band <= band_chosen + 1'b1;
            else
                band <= band_chosen;

            if (manual_code)
                cp_code <= code_manual;
            else if (state == ST_SEARCH && search_done && !search_fail)
                cp_code <= search_code;
            else
                cp_code <= code_chosen;
        end
    end

    assign search_active    = state == ST_SEARCH;
    assign search_band_mode = !manual_band;
    assign search_kvco      = !manual_code;

endmodule
