// Double-buffered crossing of the MASH word and its run flag into clk_div.
module pll_cfg_cross
    import pll_ctrl_pkg::*;
(
    // CLK_REF SIDE
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        run,           // low holds the MASH in its reset state, 25 exactly
    input  logic        spread,
    input  logic [4:0]  ratio,
    input  logic [23:0] frac,
    output logic        busy,

    // CLK_DIV SIDE
    input  logic        clk_div,
    input  logic        rst_div_n,
    output logic        mash_rst_n,
    output logic        mash_load,     // one clk_div cycle
    output logic        mash_spread,
    output logic [4:0]  mash_ratio,
    output logic [23:0] mash_frac
);

    localparam int CROSS_BITS = WORD_BITS + 1;

    // CLK_REF SIDE
    // The buffer changes only while no request is open, and the request toggles
    // a cycle after it, so the clk_div side always reads a settled word.
    logic [CROSS_BITS-1:0] want, buffer;
    logic                  request, request_sent, ack_meta, ack_sync;
    logic                  request_seen;

    assign want = {run, spread, ratio, frac};
    assign busy = (request != ack_sync) || (request_sent != request) || (want != buffer);

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            buffer       <= {1'b0, 1'b0, RATIO_RESET, 24'd0};
            request      <= 1'b0;
            request_sent <= 1'b0;
            ack_meta     <= 1'b0;
            ack_sync     <= 1'b0;
        end else begin
            ack_meta <= request_seen;
            ack_sync <= ack_meta;
            if (request == ack_sync && request_sent == request && want != buffer) begin
                buffer  <= want;
                request <= !request;
            end
            request_sent <= request;
        end
    end

    // CLK_DIV SIDE
    logic                  request_meta, request_sync;
    logic [CROSS_BITS-1:0] word;
    logic                  hold;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_seen <= 1'b0;
            word         <= {1'b0, 1'b0, RATIO_RESET, 24'd0};
            hold         <= 1'b1;
            mash_load    <= 1'b0;
        end else begin
            request_meta <= request_sent;
            request_sync <= request_meta;
            request_seen <= request_sync;
            mash_load    <= 1'b0;
            if (request_sync != request_seen) begin
                word      <= buffer;
                hold      <= !buffer[CROSS_BITS-1];
                mash_load <= buffer[CROSS_BITS-1];
            end
        end
    end

    // The MASH leaves reset on the edge that raises mash_load and takes the
    // word on the next one.
    assign mash_rst_n  = !hold;
    assign mash_spread = word[WORD_BITS-1];
    assign mash_ratio  = word[WORD_BITS-2 -: 5];
    assign mash_frac   = word[23:0];

endmodule
