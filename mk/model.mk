MODEL_BUILD := $(BUILD)/model
MODEL_BIN   := $(MODEL_BUILD)/rqs_model
MODEL_LIB   := $(MODEL_BUILD)/librqs_model.a
MODEL_CORE  := $(patsubst %,$(MODEL_BUILD)/%.o,params linear pll runs)
MODEL_TEST  := $(MODEL_BUILD)/test_model
MODEL_SWAP  := $(MODEL_BUILD)/test_swapped_pump
LOGIC_BENCH := $(MODEL_BUILD)/logic_bench

# VERILATED LOGIC
# pll_mash_pkg goes first, since the other packages may import it.
MODEL_VL       := $(MODEL_BUILD)/vl
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
MODEL_VL_PKGS  := rtl/pll_mash_pkg.sv $(filter-out rtl/pll_mash_pkg.sv,$(sort $(wildcard rtl/*_pkg.sv)))
MODEL_VL_FLAGS := -I$(MODEL_VL) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_VL_LIBS  := $(MODEL_VL)/libVpll_ctrl.a $(MODEL_VL)/libverilated.a -pthread

.PHONY: model test-model test-model-swapped-pump test-model-cli test-logic-bench
all: model
model: $(MODEL_BIN) $(LOGIC_BENCH)
TESTS += test-model test-model-swapped-pump test-model-cli test-logic-bench

$(MODEL_BUILD)/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_LIB): $(MODEL_CORE)
	rm -f $@
	ar rcs $@ $^

$(MODEL_VL)/libVpll_ctrl.a: $(wildcard rtl/*.sv)
	rm -rf $(MODEL_VL)
	@mkdir -p $(MODEL_VL)
	verilator --cc --build -j 1 -O2 -Wno-fatal --top-module pll_ctrl --Mdir $(MODEL_VL) -y rtl \
	    $(MODEL_VL_PKGS) rtl/pll_ctrl.sv > $(MODEL_BUILD)/verilator.log 2>&1 || \
	    { tail -n 20 $(MODEL_BUILD)/verilator.log; exit 1; }

$(MODEL_BUILD)/rtl_logic.o $(MODEL_BUILD)/sequence.o $(MODEL_BUILD)/rqs_model.o: $(MODEL_VL)/libVpll_ctrl.a
$(MODEL_BUILD)/rtl_logic.o $(MODEL_BUILD)/sequence.o $(MODEL_BUILD)/rqs_model.o: CXXFLAGS += $(MODEL_VL_FLAGS)

$(MODEL_BIN): $(MODEL_BUILD)/rqs_model.o $(MODEL_BUILD)/sequence.o $(MODEL_BUILD)/rtl_logic.o $(MODEL_LIB)
	$(CXX) $(CXXFLAGS) $^ $(MODEL_VL_LIBS) -o $@

# LOGIC BENCH
$(MODEL_BUILD)/logic_bench.o: tests/model/logic_bench.cpp $(MODEL_VL)/libVpll_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_VL_FLAGS) -Imodel -MMD -MP -c $< -o $@

$(LOGIC_BENCH): $(MODEL_BUILD)/logic_bench.o $(MODEL_BUILD)/sequence.o $(MODEL_BUILD)/rtl_logic.o $(MODEL_LIB)
	$(CXX) $(CXXFLAGS) $^ $(MODEL_VL_LIBS) -o $@

# TESTS
$(MODEL_BUILD)/test_model.o: tests/model/test_model.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -Itests/common -MMD -MP -c $< -o $@

$(MODEL_TEST): $(MODEL_BUILD)/test_model.o $(MODEL_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-model: $(MODEL_TEST)
	$(MODEL_TEST) tests/cases/model

# A patched copy of the loop with up and dn swapped at the pump, which must not lock
$(MODEL_BUILD)/pll_swapped.cpp: model/pll.cpp
	@mkdir -p $(@D)
	{ echo '// Deliberate test bug: up and dn swapped at the pump, made by mk/model.mk from model/pll.cpp.'; \
	  sed 's/return (up_ ? up : 0) - (dn_ ? down : 0);/return (dn_ ? up : 0) - (up_ ? down : 0);/' $<; } > $@
	grep -q 'return (dn_ ? up : 0) - (up_ ? down : 0);' $@

$(MODEL_BUILD)/pll_swapped.o: $(MODEL_BUILD)/pll_swapped.cpp
	$(CXX) $(CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

$(MODEL_BUILD)/test_swapped_pump.o: tests/model/test_swapped_pump.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

$(MODEL_SWAP): $(MODEL_BUILD)/test_swapped_pump.o $(MODEL_BUILD)/pll_swapped.o $(MODEL_BUILD)/params.o \
        $(MODEL_BUILD)/linear.o $(MODEL_BUILD)/runs.o
	$(CXX) $(CXXFLAGS) $^ -o $@

test-model-swapped-pump: $(MODEL_SWAP)
	$(MODEL_SWAP) tests/cases/model/typical.params

test-model-cli: $(MODEL_BIN)
	bash tests/model/test_cli.sh $(MODEL_BIN) tests/cases/model $(MODEL_BUILD)/cli

test-logic-bench: $(LOGIC_BENCH)
	set -o pipefail; bash benches/logic.sh 2>&1 | tee $(MODEL_BUILD)/logic_bench.out
	bash tests/model/check_misses.sh $(MODEL_BUILD)/logic_bench.out tests/model/logic_misses.txt
	grep -qx 'reset_unknowns = 0' $(MODEL_BUILD)/logic_bench.out

-include $(wildcard $(MODEL_BUILD)/*.d)
