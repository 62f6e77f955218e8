LOGIC_BUILD := $(BUILD)/logic

LOGIC_PACKAGES := rtl/pll_ctrl_pkg.sv rtl/pll_mash_pkg.sv
LOGIC_RTL      := rtl/pll_mash.sv rtl/pll_count.sv rtl/pll_lock_detect.sv rtl/pll_band_search.sv \
                  rtl/pll_seq.sv rtl/pll_regs.sv rtl/pll_cfg_cross.sv rtl/pll_ctrl.sv
LOGIC_UNITS    := tb_lock_detect tb_band_search tb_count tb_regs tb_logic_seq
LOGIC_SYNTH    := read_slang $(LOGIC_PACKAGES) $(LOGIC_RTL); synth -top pll_ctrl
NO_LATCH       := select -assert-none t:*latch* t:*LATCH*

RTL_LINT_TOPS += pll_ctrl

.PHONY: test-logic-reset test-logic-units test-logic-synth test-logic-registers registers
TESTS += test-logic-reset test-logic-units test-logic-synth test-logic-registers

# ICARUS BENCHES
$(LOGIC_BUILD)/%.vvp: tests/rtl/%.sv tests/rtl/report.svh $(LOGIC_PACKAGES) $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $(LOGIC_PACKAGES) $< $(LOGIC_RTL)

test-logic-reset: $(LOGIC_BUILD)/tb_logic_reset.vvp
	set -o pipefail; vvp -n $< | tee $(LOGIC_BUILD)/tb_logic_reset.log
	grep -qx 'reset_unknowns = 0' $(LOGIC_BUILD)/tb_logic_reset.log
	grep -qx '[0-9]* passed, 0 failed' $(LOGIC_BUILD)/tb_logic_reset.log

test-logic-units: $(patsubst %,$(LOGIC_BUILD)/%.vvp,$(LOGIC_UNITS))
	@for unit in $(LOGIC_UNITS); do \
		set -o pipefail; \
		vvp -n $(LOGIC_BUILD)/$$unit.vvp | tee $(LOGIC_BUILD)/$$unit.log || exit 1; \
		grep -qx '[1-9][0-9]* passed, 0 failed' $(LOGIC_BUILD)/$$unit.log || exit 1; \
	done

# REGISTER MAP
# model/registers.hpp is committed, and generated from the package by `make registers`.
registers: tools/registers_hpp.py rtl/pll_ctrl_pkg.sv
	@mkdir -p $(LOGIC_BUILD)
	python3 tools/registers_hpp.py rtl/pll_ctrl_pkg.sv > $(LOGIC_BUILD)/registers.hpp.new
	mv $(LOGIC_BUILD)/registers.hpp.new model/registers.hpp

test-logic-registers: tools/registers_hpp.py rtl/pll_ctrl_pkg.sv model/registers.hpp
	bash tests/rtl/test_registers_hpp.sh rtl/pll_ctrl_pkg.sv model/registers.hpp $(LOGIC_BUILD)/registers

# SYNTHESIS
# The latch probe must fail the same check, or the check is blind.
test-logic-synth: $(LOGIC_PACKAGES) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	yosys -p "$(LOGIC_SYNTH); $(NO_LATCH); stat" > $(LOGIC_BUILD)/synth.log 2>&1 || { tail -n 20 $(LOGIC_BUILD)/synth.log; exit 1; }
	grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth.log | tail -n 1
	! yosys -p "read_slang tests/rtl/latch_probe.sv; synth -top latch_probe; $(NO_LATCH)" > $(LOGIC_BUILD)/latch_probe.log 2>&1
	grep -q 'Assertion failed' $(LOGIC_BUILD)/latch_probe.log

# DESIGN AID
# Mapped onto sky130_fd_sc_hd at ss_100C_1v60 with no buffering or sizing.
PDK_ROOT  ?= /opt/pdk
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

.PHONY: logic-timing
logic-timing: $(LOGIC_PACKAGES) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/map_ss.log -p "$(LOGIC_SYNTH) -flatten; dfflibmap -liberty $(LOGIC_LIB); \
	    abc -liberty $(LOGIC_LIB); opt_clean; write_verilog -noattr $(LOGIC_BUILD)/pll_ctrl_ss.v" > /dev/null
	LOGIC_LIB=$(LOGIC_LIB) LOGIC_NETLIST=$(LOGIC_BUILD)/pll_ctrl_ss.v sta -exit tools/logic_sta.tcl \
	    | tee $(LOGIC_BUILD)/timing_ss.log
