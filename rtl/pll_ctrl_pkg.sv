// Widths, register map and timing constants of the PLL control logic.
package pll_ctrl_pkg;

    // Every module imports the whole package and uses a part of it.
    // verilator lint_off UNUSEDPARAM

    // WIDTHS
    localparam int BAND_BITS  = 4;
    localparam int COUNT_BITS = 10;  // 160 cycles at 116 MHz of clk_div is 186 counts
    localparam int STATE_BITS = 4;

    localparam logic [BAND_BITS-1:0] BAND_FIRST = '0;
    localparam logic [BAND_BITS-1:0] BAND_LAST  = '1;
    localparam logic [BAND_BITS-1:0] BAND_MID   = BAND_BITS'(1 << (BAND_BITS - 1));

    // SEQUENCER TIMING (clk_ref cycles)
    // The start wait is ten times the 0.3 us start that qvco_start measured at
    // typical from a 45 degree kick; slower starts at the corners need a longer one.
    localparam int START_WAIT_DEFAULT = 300;
    localparam int PRESET_WAIT        = 10;
    localparam int PRESET_BOUND       = 64;    // leave preset even if clk_div never acknowledges
    localparam int ORDER_WAIT         = 20;
    localparam int LOCK_TIMEOUT       = 2000;
    localparam int CHECK_WAIT         = 16;
    localparam int BAND_STEPS         = 2;     // window steps before cal_fail

    // A phase that slips slowly can pass the lock detector and fail later, so
    // searches are counted until a lock has held for LOCK_HOLD cycles.
    localparam int SEARCH_ATTEMPTS    = 3;
    localparam int LOCK_HOLD          = 1000;

    // COUNTING
    // The aim is the spread's centre, 2.49375 GHz, or 159.6 counts of f/25 over
    // 160 reference cycles. It is compared as 5 x count against 798.
    localparam int SEARCH_WINDOW = 160;
    localparam int KVCO_WINDOW   = 160;
    localparam int STEP_SETTLE   = 10;
    localparam int AIM_SCALE     = 5;
    localparam int AIM           = 798;

    // A count above the aim is AIM_HIGH or more. Its distance from the aim is
    // 5 x (c - AIM_HIGH) + 2 above, and 5 x (AIM_HIGH - 1 - c) + 3 below, so the
    // counts rank by those steps alone, the nearer side first on equal steps.
    localparam int AIM_HIGH       = AIM / AIM_SCALE + 1;
    localparam bit ABOVE_NEARER   = (AIM_SCALE * AIM_HIGH - AIM) < (AIM - AIM_SCALE * (AIM_HIGH - 1));

    // PUMP CODE
    // Nominal Icp x Kvco is 100 uA at a count difference of 5.6 (97 MHz/V over the presets'
    // 0.9 V). Each gain count can gain or lose an edge with the phase at which its window opens,
    // so a difference reads up to 2 counts off the band's own, and every reading that 5.6 can give
    // (4 to 7) keeps 100 uA. Past that range the code steps one for the first count and to the end
    // code beyond. A reading of 3 takes 125 uA, since it comes from under 5 counts, where 150 uA
    // would put Icp x Kvco up to 1.34 times nominal.
    localparam int KVCO_NOMINAL_TENTHS = 56;
    localparam int KVCO_READ_ERROR     = 2;
    localparam logic [1:0] CODE_NOMINAL = 2'd1;

    localparam int KVCO_READ_LOW  = (KVCO_NOMINAL_TENTHS - 10 * KVCO_READ_ERROR) / 10 + 1;
    localparam int KVCO_READ_HIGH = (KVCO_NOMINAL_TENTHS + 10 * KVCO_READ_ERROR - 1) / 10;

    // Smallest difference of each code
    localparam int LIMIT_CODE_0 = KVCO_READ_HIGH + 1;
    localparam int LIMIT_CODE_1 = KVCO_READ_LOW;
    localparam int LIMIT_CODE_2 = KVCO_READ_LOW - 1;

    // PRESET SELECT
    localparam logic [1:0] PRESET_VMID = 2'd0;
    localparam logic [1:0] PRESET_LOW  = 2'd1;
    localparam logic [1:0] PRESET_HIGH = 2'd2;

    // LOCK DETECT
    localparam int LOCK_SAMPLES   = 64;
    localparam int UNLOCK_SAMPLES = 4;

    // A run of n low samples holds the phase inside the window's 3 ns for n - 1 cycles, so a
    // loop that slips passes it only below 3 ns / ((n - 1) x 10 ns) x 2.5 GHz: 11.9 MHz at 64
    // samples, 3.4 MHz at 224, half the 7 MHz of a loop whose pump can't pull it in.
    localparam int LOCK_QUALIFY   = 224;
    localparam int QUALIFY_BOUND  = LOCK_QUALIFY;  // cycles in QUALIFY before a broken run is a loss

    // SEQUENCER STATES
    typedef enum logic [STATE_BITS-1:0] {
        ST_OFF     = 4'd0,
        ST_START   = 4'd1,
        ST_PRESET  = 4'd2,
        ST_ORDER   = 4'd3,
        ST_SEARCH  = 4'd4,
        ST_ACQUIRE = 4'd5,
        ST_CHECK   = 4'd6,
        ST_LOCKED  = 4'd7,
        ST_FAIL    = 4'd8,
        ST_QUALIFY = 4'd9
    } seq_state_t;

    // FAIL CAUSES
    localparam logic [2:0] FAIL_NONE       = 3'd0;
    localparam logic [2:0] FAIL_ABOVE_BANK = 3'd1;  // aim above band 0
    localparam logic [2:0] FAIL_BELOW_BANK = 3'd2;  // aim below the last band
    localparam logic [2:0] FAIL_TIMEOUT    = 3'd3;
    localparam logic [2:0] FAIL_WINDOW     = 3'd4;  // no band left for the window check
    localparam logic [2:0] FAIL_ATTEMPTS   = 3'd5;  // no lock held after SEARCH_ATTEMPTS searches

    // MASH WORD
    localparam logic [4:0]  RATIO_RESET = 5'd25;
    localparam int          WORD_BITS   = 30;  // spread, ratio[4:0], frac[23:0]

    // REGISTER ADDRESSES
    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_RATIO   = 4'h1;
    localparam logic [3:0] ADDR_FRAC    = 4'h2;
    localparam logic [3:0] ADDR_SPREAD  = 4'h3;
    localparam logic [3:0] ADDR_BAND    = 4'h4;
    localparam logic [3:0] ADDR_ICP     = 4'h5;
    localparam logic [3:0] ADDR_STATUS  = 4'h6;
    localparam logic [3:0] ADDR_COUNTS  = 4'h7;
    localparam logic [3:0] ADDR_KVCO    = 4'h8;

    // CONTROL BITS
    localparam int CTRL_ENABLE      = 0;
    localparam int CTRL_MANUAL_BAND = 1;
    localparam int CTRL_MANUAL_CODE = 2;
    localparam int CTRL_RESTART     = 3;  // write 1 to calibrate again, reads 0

    // STATUS FIELDS
    // Lowest bit of each field, and the width of each wider than one bit.
    // model/registers.hpp is generated from these, the addresses and the control bits.
    localparam int STATUS_STATE            = 0;
    localparam int STATUS_STATE_BITS       = STATE_BITS;
    localparam int STATUS_LOCKED           = 4;
    localparam int STATUS_CAL_FAIL         = 5;
    localparam int STATUS_SWAP             = 6;
    localparam int STATUS_DETECTOR         = 7;   // the lock detector's own lock
    localparam int STATUS_FAIL_CAUSE       = 8;
    localparam int STATUS_FAIL_CAUSE_BITS  = 3;
    localparam int STATUS_CFG_BUSY         = 11;
    localparam int STATUS_STEPS            = 12;  // window steps since the search
    localparam int STATUS_STEPS_BITS       = 2;
    localparam int STATUS_LOSS             = 16;  // loss-of-lock count, saturating
    localparam int STATUS_LOSS_BITS        = 8;
    localparam int STATUS_BAND_CHOSEN      = 24;
    localparam int STATUS_BAND_CHOSEN_BITS = BAND_BITS;
    localparam int STATUS_CODE_CHOSEN      = 28;
    localparam int STATUS_CODE_CHOSEN_BITS = 2;

    // verilator lint_on UNUSEDPARAM

endpackage
