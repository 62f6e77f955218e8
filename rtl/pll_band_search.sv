// Band search by clk_div counts, then the chosen band's gain at two presets.
module pll_band_search
    import pll_ctrl_pkg::*;
(
    input  logic                  clk_ref,
    input  logic                  rst_n,

    // CONTROL
    input  logic                  start,        // one-cycle pulse
    input  logic                  active,       // low stops a run and returns to vmid
    input  logic                  do_search,    // low: keep band_start
    input  logic                  do_kvco,      // low: keep the nominal code
    input  logic [BAND_BITS-1:0]  band_start,
    input  logic [COUNT_BITS-1:0] count,        // from pll_count

    // TO THE ANALOG, THROUGH THE SEQUENCER
    output logic [BAND_BITS-1:0]  band,
    output logic [1:0]            preset_sel,

    // RESULT
    output logic                  busy,
    output logic                  done,         // one-cycle pulse
    output logic                  fail,
    output logic [2:0]            fail_cause,
    output logic [1:0]            code,
    output logic [COUNT_BITS-1:0] count_best,
    output logic [COUNT_BITS-1:0] count_low,
    output logic [COUNT_BITS-1:0] count_high
);

    localparam int TIMER_BITS = $clog2((SEARCH_WINDOW > KVCO_WINDOW ? SEARCH_WINDOW : KVCO_WINDOW) + 1);
    localparam int SAR_STEPS  = BAND_BITS;
    localparam int SAR_BITS   = $clog2(SAR_STEPS);
    localparam int RANK_BITS  = COUNT_BITS + 1;

    typedef enum logic [2:0] {
        STAGE_IDLE,
        STAGE_SAR,
        STAGE_NEIGHBOUR,
        STAGE_KVCO_LOW,
        STAGE_KVCO_HIGH,
        STAGE_VMID
    } stage_t;

    typedef enum logic [2:0] {
        PHASE_PICK,      // choose the next band, no measurement running
        PHASE_LOOKUP,    // the next neighbour's cache entry is being registered
        PHASE_SETTLE,
        PHASE_COUNT,
        PHASE_RESULT     // the window's count is in result
    } phase_t;

    stage_t                  stage;
    phase_t                  phase;
    logic [TIMER_BITS-1:0]   timer;
    logic [COUNT_BITS-1:0]   count_start;
    logic [COUNT_BITS-1:0]   result;
    logic [RANK_BITS-1:0]    result_rank;
    logic                    window_end;
    logic                    have_result;

    assign window_end  = (phase == PHASE_COUNT)
                      && (timer == TIMER_BITS'((stage == STAGE_KVCO_LOW || stage == STAGE_KVCO_HIGH)
                                               ? KVCO_WINDOW - 1 : SEARCH_WINDOW - 1));
    assign have_result = phase == PHASE_RESULT;

    // DISTANCE FROM THE AIM
    function automatic logic above_aim(input logic [COUNT_BITS-1:0] value);
        return value >= COUNT_BITS'(AIM_HIGH);
    endfunction

    // Smaller is nearer; equal ranks are equal counts.
    function automatic logic [RANK_BITS-1:0] aim_rank(input logic [COUNT_BITS-1:0] value);
        if (above_aim(value))
            return {value - COUNT_BITS'(AIM_HIGH), !ABOVE_NEARER};
        else
            return {COUNT_BITS'(AIM_HIGH - 1) - value, ABOVE_NEARER};
    endfunction

    // SAR STATE
    // Trials are band | bit from the top bit down. A trial above the aim is kept,
    // since frequency falls as band rises. Each trial's count is cached for the
    // neighbour stage.
    logic [SAR_BITS-1:0]   sar_step;
    logic [BAND_BITS-1:0]  sar_band;
    logic [BAND_BITS-1:0]  cache_band  [SAR_STEPS];
    logic [COUNT_BITS-1:0] cache_count [SAR_STEPS];
    logic [BAND_BITS-1:0]  sar_kept;
    logic [BAND_BITS-1:0]  sar_next_trial;

    assign sar_kept       = above_aim(result) ? band : sar_band;
    assign sar_next_trial = sar_kept | (BAND_BITS'(1) << (SAR_STEPS - 1 - int'(sar_step) - 1));

    // NEIGHBOUR STAGE
    // Candidates sar_band - 1, sar_band, sar_band + 1 in rising band order, so a
    // tie (equal counts) goes to the higher band, the lower frequency.
    logic [1:0]            neighbour;
    logic [BAND_BITS:0]    candidate_wide;
    logic [BAND_BITS-1:0]  candidate;
    logic                  candidate_valid;
    logic                  candidate_cached;
    logic [COUNT_BITS-1:0] candidate_count;
    logic                  have_best;
    logic [BAND_BITS-1:0]  best_band;
    logic [RANK_BITS-1:0]  best_rank;
    logic                  first_above;    // band 0 above the aim

    assign candidate_wide  = {1'b0, sar_band} + (BAND_BITS + 1)'(neighbour) - 1'b1;
    assign candidate       = candidate_wide[BAND_BITS-1:0];
    assign candidate_valid = !candidate_wide[BAND_BITS]
                          && !(sar_band == BAND_FIRST && neighbour == 2'd0);

    always_comb begin
        candidate_cached = 1'b0;
        candidate_count  = '0;
        for (int i = 0; i < SAR_STEPS; i++) begin
            if (cache_band[i] == candidate) begin
                candidate_cached = 1'b1;
                candidate_count  = cache_count[i];
            end
        end
    end

    // The cache lookup is registered in PHASE_LOOKUP, a cycle before it is used.
    logic                  lookup_valid, lookup_cached;
    logic [COUNT_BITS-1:0] lookup_count;
    logic [RANK_BITS-1:0]  lookup_rank;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lookup_valid  <= 1'b0;
            lookup_cached <= 1'b0;
            lookup_count  <= '0;
            lookup_rank   <= '0;
        end else begin
            lookup_valid  <= candidate_valid;
            lookup_cached <= candidate_cached;
            lookup_count  <= candidate_count;
            lookup_rank   <= aim_rank(candidate_count);
        end
    end

    logic                  pick_now, take;
    logic [COUNT_BITS-1:0] take_value;
    logic [RANK_BITS-1:0]  take_rank;

    assign pick_now   = stage == STAGE_NEIGHBOUR && phase == PHASE_PICK && neighbour != 2'd3;
    assign take       = (pick_now && lookup_valid && lookup_cached)
                     || (stage == STAGE_NEIGHBOUR && have_result);
    assign take_value = pick_now ? lookup_count : result;
    assign take_rank  = pick_now ? lookup_rank : result_rank;

    // PUMP CODE
    // A difference of zero or less, no gain or the presets reversed, takes the largest current.
    logic [COUNT_BITS:0] kvco_difference;
    logic                kvco_none;
    logic [1:0]          code_pick;

    assign kvco_difference = {1'b0, count_high} - {1'b0, count_low};
    assign kvco_none       = kvco_difference[COUNT_BITS] || kvco_difference == '0;

    always_comb begin
        if (kvco_none)
            code_pick = 2'd3;
        else if (kvco_difference >= (COUNT_BITS + 1)'(LIMIT_CODE_0))
            code_pick = 2'd0;
        else if (kvco_difference >= (COUNT_BITS + 1)'(LIMIT_CODE_1))
            code_pick = 2'd1;
        else if (kvco_difference >= (COUNT_BITS + 1)'(LIMIT_CODE_2))
            code_pick = 2'd2;
        else
            code_pick = 2'd3;
    end

    // SEQUENCE
    task automatic measure(input logic [BAND_BITS-1:0] at_band, input logic [1:0] at_preset);
        band       <= at_band;
        preset_sel <= at_preset;
        phase      <= PHASE_SETTLE;
        timer      <= '0;
    endtask

    task automatic finish(input logic failed, input logic [2:0] cause);
        stage      <= STAGE_IDLE;
        phase      <= PHASE_PICK;
        busy       <= 1'b0;
        done       <= 1'b1;
        fail       <= failed;
        fail_cause <= cause;
        preset_sel <= PRESET_VMID;
    endtask

    task automatic after_search(input logic [BAND_BITS-1:0] chosen);
        band <= chosen;
        if (do_kvco) begin
            stage <= STAGE_KVCO_LOW;
            measure(chosen, PRESET_LOW);
        end else begin
            stage <= STAGE_VMID;
            measure(chosen, PRESET_VMID);
        end
    endtask

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stage         <= STAGE_IDLE;
            phase         <= PHASE_PICK;
            timer         <= '0;
            count_start   <= '0;
            result        <= '0;
            result_rank   <= '0;
            band          <= BAND_MID;
            preset_sel    <= PRESET_VMID;
            busy          <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            fail_cause    <= FAIL_NONE;
            code          <= CODE_NOMINAL;
            count_best    <= '0;
            count_low     <= '0;
            count_high    <= '0;
            sar_step      <= '0;
            sar_band      <= '0;
            neighbour     <= '0;
            have_best     <= 1'b0;
            best_band     <= '0;
            best_rank     <= '0;
            first_above   <= 1'b0;
            for (int i = 0; i < SAR_STEPS; i++) begin
                cache_band[i]  <= '0;
                cache_count[i] <= '0;
            end
        end else begin
            done <= 1'b0;

            // MEASUREMENT
            if (phase == PHASE_SETTLE) begin
                if (timer == TIMER_BITS'(STEP_SETTLE - 1)) begin
                    phase       <= PHASE_COUNT;
                    timer       <= '0;
                    count_start <= count;
                end else begin
                    timer <= timer + 1'b1;
                end
            end else if (window_end) begin
                phase       <= PHASE_RESULT;
                result      <= count - count_start;
                result_rank <= aim_rank(count - count_start);
            end else if (phase == PHASE_COUNT) begin
                timer <= timer + 1'b1;
            end

            if (start) begin
                busy        <= 1'b1;
                fail        <= 1'b0;
                fail_cause  <= FAIL_NONE;
                code        <= CODE_NOMINAL;
                have_best   <= 1'b0;
                first_above <= 1'b0;
                if (do_search) begin
                    stage    <= STAGE_SAR;
                    sar_step <= '0;
                    sar_band <= '0;
                    measure(BAND_MID, PRESET_VMID);
                end else begin
                    after_search(band_start);
                end
            end else if (!active) begin
                stage      <= STAGE_IDLE;
                phase      <= PHASE_PICK;
                busy       <= 1'b0;
                preset_sel <= PRESET_VMID;
            end else begin
                case (stage)
                    STAGE_SAR: if (have_result) begin
                        cache_band[sar_step]  <= band;
                        cache_count[sar_step] <= result;
                        sar_band              <= sar_kept;
                        if (sar_step == SAR_BITS'(SAR_STEPS - 1)) begin
                            stage     <= STAGE_NEIGHBOUR;
                            phase     <= PHASE_LOOKUP;
                            neighbour <= '0;
                        end else begin
                            sar_step <= sar_step + 1'b1;
                            measure(sar_next_trial, PRESET_VMID);
                        end
                    end

                    STAGE_NEIGHBOUR: begin
                        if (phase == PHASE_LOOKUP) begin
                            phase <= PHASE_PICK;
                        end else if (pick_now) begin
                            if (!lookup_valid) begin
                                neighbour <= neighbour + 1'b1;
                                phase     <= PHASE_LOOKUP;
                            end else if (!lookup_cached) begin
                                measure(candidate, PRESET_VMID);
                            end
                        end

                        if (take) begin
                            neighbour <= neighbour + 1'b1;
                            phase     <= PHASE_LOOKUP;
                            if (candidate == BAND_FIRST)
                                first_above <= above_aim(take_value);
                            if (!have_best || take_rank <= best_rank) begin
                                have_best  <= 1'b1;
                                best_band  <= candidate;
                                best_rank  <= take_rank;
                                count_best <= take_value;
                            end
                        end

                        // Aim beyond the bank: the last band still above it, or band 0 already below it
                        if (phase == PHASE_PICK && neighbour == 2'd3) begin
                            if (sar_band == BAND_LAST)
                                finish(1'b1, FAIL_BELOW_BANK);
                            else if (sar_band == BAND_FIRST && !first_above)
                                finish(1'b1, FAIL_ABOVE_BANK);
                            else
                                after_search(best_band);
                        end
                    end

                    STAGE_KVCO_LOW: if (have_result) begin
                        count_low <= result;
                        stage     <= STAGE_KVCO_HIGH;
                        measure(band, PRESET_HIGH);
                    end

                    STAGE_KVCO_HIGH: if (have_result) begin
                        count_high <= result;
                        stage      <= STAGE_VMID;
                        measure(band, PRESET_VMID);
                    end

                    // Back at vmid before the loop closes; the count here is not used.
                    STAGE_VMID: if (phase == PHASE_COUNT) begin
                        if (do_kvco)
                            code <= code_pick;
                        finish(1'b0, FAIL_NONE);
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
