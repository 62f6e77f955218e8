// Gray-coded count of clk_div edges, read in the clk_ref domain.
module pll_count
    import pll_ctrl_pkg::*;
(
    input  logic                  clk_div,
    input  logic                  rst_div_n,
    input  logic                  clk_ref,
    input  logic                  rst_ref_n,
    output logic [COUNT_BITS-1:0] count       // binary, clk_ref domain, three cycles late
);

    // CLK_DIV COUNTER
    // Only the registered Gray word crosses, so a sample taken during an edge
    // is either the old or the new count.
    logic [COUNT_BITS-1:0] binary, binary_next, gray;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // SYNCHRONISER
    logic [COUNT_BITS-1:0] gray_meta, gray_sync, gray_binary;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // GRAY TO BINARY
    for (genvar i = 0; i < COUNT_BITS; i++) begin : g_binary
        assign gray_binary[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            count <= '0;
        else
            count <= gray_binary;
    end

endmodule
