export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_PROJECT    := $(abspath $(FLOW_DESIGN_DIR)/../..)

# SOURCES
export VERILOG_FILES = $(addprefix $(FLOW_PROJECT)/rtl/, \
    pll_ctrl_pkg.sv pll_mash_pkg.sv pll_mash.sv pll_count.sv pll_lock_detect.sv \
    pll_band_search.sv pll_seq.sv pll_regs.sv pll_cfg_cross.sv pll_ctrl.sv)
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
KIT_LIB_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A free site beside each cell and a global route kept off most of met1 leave the first
# detailed-route pass fewer met1 shorts at the pins, and the router fewer passes.
export CORE_UTILIZATION                   = 45
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.60
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL                      = $(FLOW_DESIGN_DIR)/fastroute.tcl

# PORTS
# The flow's own pick for port buffers is a clock delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
# Hold is repaired 50 ps past zero, for the change from estimated to extracted parasitics. The
# repair after the tree runs in post_cts.tcl, once the SDC has the tree's mean arrival.
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export PLL_CTRL_SDC           = $(SDC_FILE)
export PLL_CTRL_CONB_PADDING  = $(FLOW_DESIGN_DIR)/conb_padding.tcl
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# LEGALISATION
# conb_1 keeps a free site each side through every legalisation.
export PRE_DETAIL_PLACE_TCL  = $(PLL_CTRL_CONB_PADDING)
export PRE_CTS_TCL           = $(PLL_CTRL_CONB_PADDING)
export PRE_GLOBAL_ROUTE_TCL  = $(PLL_CTRL_CONB_PADDING)

# RUN
# The flow draws no random numbers, so a run repeats.
export NUM_CORES = 2
