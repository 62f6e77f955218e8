// Register state of pll_mash, loaded whole by its preload port.
package pll_mash_pkg;

    localparam int RAMP_STEP  = 1321;  // 0.125 x 2^24 / 1587, rounded down, 0.035% short
    localparam int RAMP_STEPS = 1587;
    localparam int SEG_BITS   = 6;     // ripple length with margin at 8 ns and the slow corner
    localparam int FRAC_SEGS  = 4;

    // DELTA SELECT
    localparam logic [1:0] DELTA_ZERO      = 2'd0;
    localparam logic [1:0] DELTA_PLUS      = 2'd1;
    localparam logic [1:0] DELTA_MINUS     = 2'd2;
    localparam logic [1:0] DELTA_MINUS_ONE = 2'd3;

    // Segment s of every adder runs s cycles behind segment 0, and each MASH
    // stage one cycle behind the one before. The comments give the word index
    // that a register holds after the edge that generates index n.
    typedef struct packed {
        // CONFIGURATION
        logic                                   spread;
        logic [28:0]                            word;
        logic                                   pending;
        logic                                   pend_spread;
        logic [28:0]                            pend_word;

        // RAMP
        logic [11:0]                            ramp_pos;    // n + 1, 0 at the top
        logic                                   ramp_down;   // n + 1 on the down leg
        logic [FRAC_SEGS:1][1:0]                delta_line;  // n + 1 - s
        logic [FRAC_SEGS+2:1]                   load_line;   // new word at n + 1 - s

        // WORD GENERATOR
        logic [4:0]                             word_int;    // n - 4
        logic [FRAC_SEGS-1:0][SEG_BITS-1:0]     word_frac;   // segment s: n - s
        logic [FRAC_SEGS-1:0]                   word_carry;

        // MASH
        logic [2:0][FRAC_SEGS-1:0][SEG_BITS-1:0] acc;        // stage g, segment s: n - 1 - g - s
        logic [2:0][FRAC_SEGS-2:0]              acc_carry;
        logic [2:0]                             c1_line;     // n - 4, n - 5, n - 6
        logic [2:0]                             c2_line;     // n - 5, n - 6, n - 7
        logic [2:0]                             c3_line;     // n - 6, n - 7, n - 8
        logic [1:0][4:0]                        int_line;    // n - 5, n - 6

        // OUTPUT
        logic [3:0]                             ratio;       // n - 7
    } mash_state_t;

    // Spread off at 25, as after a long run with cleared accumulators
    function automatic mash_state_t reset_state();
        mash_state_t state;
        state             = '0;
        state.word        = {5'd25, 24'd0};
        state.pend_word   = {5'd25, 24'd0};
        state.word_int    = 5'd25;
        state.int_line    = {5'd25, 5'd25};
        state.ratio       = 4'd9;
        return state;
    endfunction

endpackage
