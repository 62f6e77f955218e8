LOOP_CONFIG ?= signoff/rushquadspread.toml
LOOP_CORNER ?= typical

.PHONY: loop-bench test-loop-ratios
TESTS += test-loop-ratios

# LOOP BENCH
loop-bench: $(BUILD)/bin/rqs_meas $(BUILD)/cosim/pll_mash_cosim.vvp
	signoff sim $(LOOP_CONFIG) loop --corner $(LOOP_CORNER)

# TESTS
test-loop-ratios:
	bash tests/loop/test_loop_ratios.sh $(BUILD)/tests/loop
