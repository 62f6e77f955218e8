RTL_BUILD   := $(BUILD)/rtl
COSIM_BUILD := $(BUILD)/cosim

# The RTL carries no timescale and takes the bench's.
IVERILOG       := iverilog -g2012 -Wall -Wno-timescale -I tests/rtl
RTL_PACKAGES   := $(sort $(wildcard rtl/*_pkg.sv))
VERILATOR_LINT := verilator --lint-only -Wall -y rtl $(RTL_PACKAGES)

RTL_LINT_TOPS += pll_mash

MASH_RTL  := rtl/pll_mash_pkg.sv rtl/pll_mash.sv
MASH_WRAP := benches/pll_mash_cosim.sv

.PHONY: test-rtl-mash test-rtl-mash-reset lint-rtl cosim test-cosim test-cosim-verilator

all: cosim

# ICARUS BENCHES
$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(MASH_RTL) $(MASH_WRAP)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ rtl/pll_mash_pkg.sv $< $(MASH_WRAP) rtl/pll_mash.sv

test-rtl-mash: $(RTL_BUILD)/tb_pll_mash.vvp
	set -o pipefail; vvp -n $< | tee $(RTL_BUILD)/tb_pll_mash.log
	grep -qx '[0-9]* passed, 0 failed' $(RTL_BUILD)/tb_pll_mash.log

test-rtl-mash-reset: $(RTL_BUILD)/tb_reset_mash.vvp
	set -o pipefail; vvp -n $< | tee $(RTL_BUILD)/tb_reset_mash.log
	grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/tb_reset_mash.log
	grep -qx '[0-9]* passed, 0 failed' $(RTL_BUILD)/tb_reset_mash.log

# LINT
lint-rtl:
	for top in $(RTL_LINT_TOPS); do $(VERILATOR_LINT) rtl/$$top.sv || exit 1; done
	$(VERILATOR_LINT) --timescale 1ps/1ps $(MASH_WRAP)

# D_COSIM
# vlnggen names its output after the first argument ending in .v and skips .sv,
# so the wrapper is copied to a .v file and read with -sv.
$(COSIM_BUILD)/pll_mash_cosim.vvp: $(MASH_WRAP) $(MASH_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s pll_mash_cosim -o $@ rtl/pll_mash_pkg.sv $(MASH_WRAP) rtl/pll_mash.sv

$(COSIM_BUILD)/pll_mash_cosim.so: $(MASH_WRAP) $(MASH_RTL)
	@mkdir -p $(@D)
	rm -rf $@ $(COSIM_BUILD)/pll_mash_cosim_obj_dir
	cp $(MASH_WRAP) $(COSIM_BUILD)/pll_mash_cosim.v
	cd $(COSIM_BUILD) && ngspice vlnggen -- -sv --timescale 1ps/1ps -y $(abspath rtl) \
	    $(abspath rtl/pll_mash_pkg.sv) pll_mash_cosim.v > vlnggen.log 2>&1
	test -f $@

cosim: $(COSIM_BUILD)/pll_mash_cosim.vvp $(COSIM_BUILD)/pll_mash_cosim.so

# Icarus reference of the deck's timeline, then the deck, then two garbled copies that must fail
test-cosim: $(COSIM_BUILD)/pll_mash_cosim.vvp $(RTL_BUILD)/tb_mash_cosim.vvp
	set -o pipefail; vvp -n $(RTL_BUILD)/tb_mash_cosim.vvp | tee $(COSIM_BUILD)/reference.log
	ngspice -b benches/mash_cosim_smoke.sp > $(COSIM_BUILD)/smoke_ivlng.log 2>&1
	tests/cosim/check_smoke.sh $(COSIM_BUILD)/smoke_ivlng.log $(COSIM_BUILD)/reference.log
	sed 's/^\(seq_frac = [0-9]*\) \([0-9]*\)/\1 31/' $(COSIM_BUILD)/smoke_ivlng.log > $(COSIM_BUILD)/smoke_garbled.log
	! tests/cosim/check_smoke.sh $(COSIM_BUILD)/smoke_garbled.log $(COSIM_BUILD)/reference.log > /dev/null
	grep -v '^seq_preload' $(COSIM_BUILD)/smoke_ivlng.log > $(COSIM_BUILD)/smoke_garbled.log
	! tests/cosim/check_smoke.sh $(COSIM_BUILD)/smoke_garbled.log $(COSIM_BUILD)/reference.log > /dev/null

# Same deck on the Verilator build
test-cosim-verilator: $(COSIM_BUILD)/pll_mash_cosim.so $(RTL_BUILD)/tb_mash_cosim.vvp
	set -o pipefail; vvp -n $(RTL_BUILD)/tb_mash_cosim.vvp | tee $(COSIM_BUILD)/reference.log
	sed 's#simulation="ivlng" sim_args=\["build/cosim/pll_mash_cosim.vvp"\]#simulation="build/cosim/pll_mash_cosim.so"#' \
	    benches/mash_cosim_smoke.sp > $(COSIM_BUILD)/mash_cosim_smoke_verilator.sp
	grep -q 'simulation="build/cosim/pll_mash_cosim.so"' $(COSIM_BUILD)/mash_cosim_smoke_verilator.sp
	ngspice -b $(COSIM_BUILD)/mash_cosim_smoke_verilator.sp > $(COSIM_BUILD)/smoke_verilator.log 2>&1
	tests/cosim/check_smoke.sh $(COSIM_BUILD)/smoke_verilator.log $(COSIM_BUILD)/reference.log

TESTS += test-rtl-mash test-rtl-mash-reset lint-rtl test-cosim test-cosim-verilator
