`timescale 1ps / 1ps

module pll_mash_cosim
    import pll_mash_pkg::*;
(
    input  logic [3:0] ctl,    // clk_div, rst_n, mode[1:0]
    output logic [3:0] ratio
);

    // MODES
    // | mode | state loaded on the first edge                  | ratios from that edge on            |
    // |------|-------------------------------------------------|-------------------------------------|
    // | 00   | reset state, spread off at 25                   | 25 on every cycle                   |
    // | 01   | reset state and a pending write of 24 + 0.3     | 25 x 8, then 24 25 24 24 24 25 ...  |
    // | 10   | reset state and a pending write of spread on    | 25 x 8, then 24 27 24 25 25 25 ...  |
    // | 11   | running spread, 1128 cycles down from the top   | 26 22 28 23 26 24 25 26 24 25 ...   |
    //
    // The first clk_div edge after rst_n rises is a preload edge, so the ratio
    // after it is the first of the column above. A pending write takes one
    // edge to apply and seven more to reach the ratio.
    //
    // LOOP BENCH PRELOAD
    // Mode 11 loads the state that a run holds after edge 1135, counting from
    // the edge that applies spread on from 25. Its word index 1128 sits where
    // the ratio switches between 22 and 28, and the divider then gets 26, 22,
    // 28, 23, 26, 24, 25, 26, 24, 25 on its next ten cycles. Their phase
    // against the mean word stays within 0.3 VCO periods, so the 500 ps step
    // outweighs it. At index 299 the same switch came with -1.6 periods of
    // phase, and the pump was pulled against the step. The loop deck ties mode
    // to 11, takes rst_n low and high again before its first clk_div edge, and
    // lets the d_cosim delay stand for the ratio's clock-to-output time.
    localparam mash_state_t LOOP_STATE =
        225'h1c80000039000000470d5018e92478ef0477497459899de5084fab18a;

    function automatic mash_state_t mode_state(input logic [1:0] mode);
        mash_state_t state;
        state = reset_state();
        case (mode)
            2'b01: begin
                state.pending     = 1'b1;
                state.pend_spread = 1'b0;
                state.pend_word   = {5'd24, 24'd5033165};
            end
            2'b10: begin
                state.pending     = 1'b1;
                state.pend_spread = 1'b1;
                state.pend_word   = {5'd25, 24'd0};
            end
            2'b11:   state = LOOP_STATE;
            default: ;
        endcase
        return state;
    endfunction

    logic        clk_div, rst_n;
    logic [1:0]  mode;
    logic        first;
    mash_state_t state;
    logic        pending_unused;

    assign {clk_div, rst_n, mode} = ctl;
    assign state = mode_state(mode);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            first <= 1'b1;
        else
            first <= 1'b0;
    end

    pll_mash mash (
        .clk_div(clk_div), .rst_n(rst_n),
        .cfg_load(1'b0), .cfg_spread(1'b0), .cfg_ratio(5'd25), .cfg_frac(24'd0),
        .preload(first), .preload_state(state),
        .ratio(ratio), .cfg_pending(pending_unused)
    );

endmodule
