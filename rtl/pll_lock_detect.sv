// Lock detector on the PFD's window flag, with the flag's clear pulse.
module pll_lock_detect
    import pll_ctrl_pkg::*;
(
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic win,
    output logic clr,
    output logic win_sample,
    output logic locked,
    output logic qualified      // the run of low samples has reached LOCK_QUALIFY
);

    // SAMPLE AND CLEAR
    // win is sampled on the falling edge, and the same edge raises clr until
    // the next rising edge. Each edge changes one input of the XOR, so clr
    // cannot glitch. The PFD clears on clr's rising edge only, after the sample.
    logic toggle, toggle_copy;

    // rst_n is released on a rising edge. The falling-edge flops take their own
    // release a half cycle later, so their recovery has a whole cycle.
    logic rst_fall_n;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            rst_fall_n <= 1'b0;
        else
            rst_fall_n <= 1'b1;
    end

    always_ff @(negedge clk_ref or negedge rst_fall_n) begin
        if (!rst_fall_n) begin
            win_sample <= 1'b0;
            toggle     <= 1'b0;
        end else begin
            win_sample <= win;
            toggle     <= !toggle;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            toggle_copy <= 1'b0;
        else
            toggle_copy <= toggle;
    end

    assign clr = toggle ^ toggle_copy;

    // RUN COUNTERS
    // A sample is taken half a cycle before the rising edge that counts it,
    // which also gives a late set time to settle.
    localparam int LOW_MAX   = LOCK_QUALIFY > LOCK_SAMPLES ? LOCK_QUALIFY : LOCK_SAMPLES;
    localparam int LOW_BITS  = $clog2(LOW_MAX + 1);
    localparam int HIGH_BITS = $clog2(UNLOCK_SAMPLES + 1);

    logic [LOW_BITS-1:0]  low_run;
    logic [HIGH_BITS-1:0] high_run;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            low_run   <= '0;
            high_run  <= '0;
            locked    <= 1'b0;
            qualified <= 1'b0;
        end else if (!enable) begin
            low_run   <= '0;
            high_run  <= '0;
            locked    <= 1'b0;
            qualified <= 1'b0;
        end else if (win_sample) begin
            low_run   <= '0;
            qualified <= 1'b0;
            if (high_run == HIGH_BITS'(UNLOCK_SAMPLES - 1))
                locked <= 1'b0;
            if (high_run != HIGH_BITS'(UNLOCK_SAMPLES))
                high_run <= high_run + 1'b1;
        end else begin
            high_run <= '0;
            if (low_run == LOW_BITS'(LOCK_SAMPLES - 1))
                locked <= 1'b1;
            if (low_run == LOW_BITS'(LOCK_QUALIFY - 1))
                qualified <= 1'b1;
            if (low_run != LOW_BITS'(LOW_MAX))
                low_run <= low_run + 1'b1;
        end
    end

endmodule
