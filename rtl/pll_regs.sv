// Register block of the PLL control logic on clk_ref.
module pll_regs
    import pll_ctrl_pkg::*;
(
    input  logic                  clk_ref,
    input  logic                  rst_n,

    // REGISTER PORT
    input  logic                  reg_wr,
    input  logic [3:0]            reg_addr,
    input  logic [31:0]           reg_wdata,
    output logic [31:0]           reg_rdata,

    // CONTROL
    output logic                  enable,
    output logic                  manual_band,
    output logic                  manual_code,
    output logic                  restart,        // one-cycle pulse
    output logic [BAND_BITS-1:0]  band_manual,
    output logic [1:0]            code_manual,

    // MASH WORD, TO THE CLK_DIV CROSSING
    output logic [4:0]            cfg_ratio,
    output logic [23:0]           cfg_frac,
    output logic                  cfg_spread,

    // STATUS
    input  logic [STATE_BITS-1:0] state,
    input  logic                  locked,
    input  logic                  cal_fail,
    input  logic                  swap,
    input  logic                  detector_locked,
    input  logic [2:0]            fail_cause,
    input  logic                  cfg_busy,
    input  logic [1:0]            window_steps,
    input  logic [7:0]            loss_count,
    input  logic [BAND_BITS-1:0]  band_chosen,
    input  logic [1:0]            code_chosen,
    input  logic [BAND_BITS-1:0]  band,
    input  logic [1:0]            cp_code,
    input  logic [COUNT_BITS-1:0] count_best,
    input  logic [COUNT_BITS-1:0] count_low,
    input  logic [COUNT_BITS-1:0] count_high
);

    // WRITES
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            manual_band <= 1'b0;
            manual_code <= 1'b0;
            restart     <= 1'b0;
            band_manual <= BAND_MID;
            code_manual <= CODE_NOMINAL;
            cfg_ratio   <= RATIO_RESET;
            cfg_frac    <= '0;
            cfg_spread  <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_wr) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        enable      <= reg_wdata[CTRL_ENABLE];
                        manual_band <= reg_wdata[CTRL_MANUAL_BAND];
                        manual_code <= reg_wdata[CTRL_MANUAL_CODE];
                        restart     <= reg_wdata[CTRL_RESTART];
                    end
                    ADDR_RATIO:  cfg_ratio   <= reg_wdata[4:0];
                    ADDR_FRAC:   cfg_frac    <= reg_wdata[23:0];
                    ADDR_SPREAD: cfg_spread  <= reg_wdata[0];
                    ADDR_BAND:   band_manual <= reg_wdata[BAND_BITS-1:0];
                    ADDR_ICP:    code_manual <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CONTROL: begin
                reg_rdata[CTRL_ENABLE]      = enable;
                reg_rdata[CTRL_MANUAL_BAND] = manual_band;
                reg_rdata[CTRL_MANUAL_CODE] = manual_code;
            end
            ADDR_RATIO:  reg_rdata[4:0]  = cfg_ratio;
            ADDR_FRAC:   reg_rdata[23:0] = cfg_frac;
            ADDR_SPREAD: reg_rdata[0]    = cfg_spread;
            ADDR_BAND: begin
                reg_rdata[BAND_BITS-1:0]  = band_manual;
                reg_rdata[8 +: BAND_BITS] = band;
            end
            ADDR_ICP: begin
                reg_rdata[1:0] = code_manual;
                reg_rdata[9:8] = cp_code;
            end
            ADDR_STATUS: begin
                reg_rdata[STATUS_STATE +: STATUS_STATE_BITS]             = state;
                reg_rdata[STATUS_LOCKED]                                 = locked;
                reg_rdata[STATUS_CAL_FAIL]                               = cal_fail;
                reg_rdata[STATUS_SWAP]                                   = swap;
                reg_rdata[STATUS_DETECTOR]                               = detector_locked;
                reg_rdata[STATUS_FAIL_CAUSE +: STATUS_FAIL_CAUSE_BITS]   = fail_cause;
                reg_rdata[STATUS_CFG_BUSY]                               = cfg_busy;
                reg_rdata[STATUS_STEPS +: STATUS_STEPS_BITS]             = window_steps;
                reg_rdata[STATUS_LOSS +: STATUS_LOSS_BITS]               = loss_count;
                reg_rdata[STATUS_BAND_CHOSEN +: STATUS_BAND_CHOSEN_BITS] = band_chosen;
                reg_rdata[STATUS_CODE_CHOSEN +: STATUS_CODE_CHOSEN_BITS] = code_chosen;
            end
            ADDR_COUNTS: reg_rdata[COUNT_BITS-1:0] = count_best;
            ADDR_KVCO: begin
                reg_rdata[COUNT_BITS-1:0]  = count_low;
                reg_rdata[16 +: COUNT_BITS] = count_high;
            end
            default: ;
        endcase
    end

endmodule
