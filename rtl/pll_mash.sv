// MASH 1-1-1 modulator and down-spread ramp for the divider ratio.
module pll_mash
    import pll_mash_pkg::*;
(
    input  logic        clk_div,
    input  logic        rst_n,

    // CONFIGURATION
    input  logic        cfg_load,
    input  logic        cfg_spread,
    input  logic [4:0]  cfg_ratio,
    input  logic [23:0] cfg_frac,

    // PRELOAD
    input  logic        preload,
    input  mash_state_t preload_state,

    // OUTPUTS
    output logic [3:0]  ratio,
    output logic        cfg_pending
);

    localparam logic [28:0] STEP_UP     = 29'(RAMP_STEP);
    localparam logic [28:0] STEP_DOWN   = 29'(-RAMP_STEP);
    localparam logic [11:0] BOTTOM_POS  = 12'(RAMP_STEPS);
    localparam logic [11:0] LAST_POS    = 12'(2 * RAMP_STEPS - 1);
    localparam mash_state_t RESET_STATE = reset_state();
    localparam int          FRAC_BITS   = FRAC_SEGS * SEG_BITS;

    mash_state_t q, d;

    // CONFIGURATION
    // A write waits for the top of the ramp, and for the last new word to
    // reach every word segment.
    logic apply;

    assign apply = q.pending && (q.ramp_pos == '0) && (q.load_line[FRAC_SEGS:1] == '0);

    logic spread_next;

    assign spread_next   = apply ? q.pend_spread : q.spread;
    assign d.spread      = spread_next;
    assign d.word        = apply ? q.pend_word : q.word;
    assign d.pending     = cfg_load || (q.pending && !apply);
    assign d.pend_spread = cfg_load ? cfg_spread : q.pend_spread;
    assign d.pend_word   = cfg_load ? {cfg_ratio, cfg_frac} : q.pend_word;

    // RAMP
    logic [1:0]  delta_sel;
    logic [11:0] pos_next;

    assign delta_sel    = !q.spread ? DELTA_ZERO : (q.ramp_down ? DELTA_MINUS : DELTA_PLUS);
    assign pos_next     = (spread_next && q.ramp_pos != LAST_POS) ? q.ramp_pos + 12'd1 : '0;
    assign d.ramp_pos   = pos_next;
    assign d.ramp_down  = (pos_next != '0) && (pos_next <= BOTTOM_POS);
    assign d.delta_line = {q.delta_line[FRAC_SEGS-1:1],
                           apply ? (q.pend_spread ? DELTA_MINUS_ONE : DELTA_ZERO) : delta_sel};
    assign d.load_line  = {q.load_line[FRAC_SEGS+1:1], apply};

    // WORD GENERATOR
    // A new word loads segment by segment and takes its first delta with it.
    // Segment 0 is summed both ways and picked after the adder, to keep apply
    // off the carry chain.
    wire [FRAC_BITS-1:0] frac_next;
    wire [FRAC_SEGS-1:0] frac_carry;
    wire [SEG_BITS:0]    word_first;

    assign word_first = {1'b0, q.pend_word[SEG_BITS-1:0]} + {1'b0, {SEG_BITS{q.pend_spread}}};

    for (genvar s = 0; s < FRAC_SEGS; s++) begin : g_word
        localparam logic [SEG_BITS-1:0] UP   = STEP_UP[s * SEG_BITS +: SEG_BITS];
        localparam logic [SEG_BITS-1:0] DOWN = STEP_DOWN[s * SEG_BITS +: SEG_BITS];

        wire [1:0]          sel;
        wire                load;
        wire                carry_in;
        wire [SEG_BITS-1:0] base;
        wire [SEG_BITS-1:0] delta;
        wire [SEG_BITS:0]   sum;

        if (s == 0) begin : g_low
            assign sel      = delta_sel;
            assign load     = 1'b0;
            assign carry_in = 1'b0;
        end else begin : g_high
            assign sel      = q.delta_line[s];
            assign load     = q.load_line[s];
            assign carry_in = q.word_carry[s-1];
        end

        assign base  = load ? q.word[s * SEG_BITS +: SEG_BITS] : q.word_frac[s];
        assign delta = (sel == DELTA_PLUS) ? UP : (sel == DELTA_MINUS) ? DOWN
                     : (sel == DELTA_MINUS_ONE) ? '1 : '0;
        assign sum   = {1'b0, base} + {1'b0, delta} + {{SEG_BITS{1'b0}}, carry_in};

        if (s == 0) begin : g_pick
            assign {frac_carry[s], frac_next[s * SEG_BITS +: SEG_BITS]} = apply ? word_first : sum;
        end else begin : g_take
            assign {frac_carry[s], frac_next[s * SEG_BITS +: SEG_BITS]} = sum;
        end
    end

    localparam logic [4:0] UP_INT   = STEP_UP[28:24];
    localparam logic [4:0] DOWN_INT = STEP_DOWN[28:24];

    wire [1:0] sel_int;
    wire [4:0] delta_int;

    assign sel_int   = q.delta_line[FRAC_SEGS];
    assign delta_int = (sel_int == DELTA_PLUS) ? UP_INT : (sel_int == DELTA_MINUS) ? DOWN_INT
                     : (sel_int == DELTA_MINUS_ONE) ? '1 : '0;

    assign d.word_frac  = frac_next;
    assign d.word_carry = frac_carry;
    assign d.word_int   = (q.load_line[FRAC_SEGS] ? q.word[28:24] : q.word_int)
                        + delta_int + {4'd0, q.word_carry[FRAC_SEGS-1]};

    // MASH
    // Each stage clears on the cycle that the new word's index reaches it.
    // The carries of the old word still finish their differences.
    wire [3*FRAC_BITS-1:0]       acc_next;
    wire [3*(FRAC_SEGS-1)-1:0]   acc_carry_next;
    wire [2:0]                   top_carry;

    for (genvar g = 0; g < 3; g++) begin : g_stage
        wire [FRAC_BITS-1:0] addend;

        if (g == 0) begin : g_first
            assign addend = q.word_frac;
        end else begin : g_next
            assign addend = q.acc[g-1];
        end

        for (genvar s = 0; s < FRAC_SEGS; s++) begin : g_seg
            wire              carry_in;
            wire [SEG_BITS:0] sum;

            if (s == 0) begin : g_low
                assign carry_in = 1'b0;
            end else begin : g_high
                assign carry_in = q.acc_carry[g][s-1];
            end

            assign sum = {1'b0, q.load_line[1 + g + s] ? {SEG_BITS{1'b0}} : q.acc[g][s]}
                       + {1'b0, addend[s * SEG_BITS +: SEG_BITS]} + {{SEG_BITS{1'b0}}, carry_in};
            assign acc_next[(g * FRAC_SEGS + s) * SEG_BITS +: SEG_BITS] = sum[SEG_BITS-1:0];

            if (s < FRAC_SEGS - 1) begin : g_carry
                assign acc_carry_next[g * (FRAC_SEGS - 1) + s] = sum[SEG_BITS];
            end else begin : g_top
                assign top_carry[g] = sum[SEG_BITS];
            end
        end
    end

    assign d.acc       = acc_next;
    assign d.acc_carry = acc_carry_next;
    assign d.c1_line  = {q.c1_line[1:0], top_carry[0]};
    assign d.c2_line  = {q.c2_line[1:0], top_carry[1]};
    assign d.c3_line  = {q.c3_line[1:0], top_carry[2]};
    assign d.int_line = {q.int_line[0], q.word_int};

    // OUTPUT
    // Offset of -3 to +4 on the integer part. Words outside 19 to 28
    // saturate at the divider's 16 and 31 instead of wrapping.
    logic [6:0] total;

    assign total = 7'd3 + {2'd0, q.int_line[1]}
                 + {6'd0, q.c1_line[2]} + {6'd0, q.c2_line[1]} + {6'd0, q.c3_line[0]} + {6'd0, q.c3_line[2]}
                 - {6'd0, q.c2_line[2]} - {5'd0, q.c3_line[1], 1'b0};
    assign d.ratio = (total < 7'd19) ? 4'd0 : (total > 7'd34) ? 4'd15 : 4'(total - 7'd19);

    // REGISTERS
    // rst_n is asserted asynchronously and must be released in step with clk_div.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            q <= RESET_STATE;
        else if (preload)
            q <= preload_state;
        else
            q <= d;
    end

    assign ratio       = q.ratio;
    assign cfg_pending = q.pending;

endmodule
