LOOP_CONFIG ?= signoff/rushquadspread.toml
LOOP_CORNER ?= typical

.PHONY: loop-bench test-loop-ratios test-loop-node-ic
TESTS += test-loop-ratios test-loop-node-ic

# LOOP BENCH
loop-bench: $(BUILD)/bin/rqs_meas $(BUILD)/bin/rqs_fit $(BUILD)/model/rqs_model $(BUILD)/cosim/pll_mash_cosim.vvp
	signoff sim $(LOOP_CONFIG) loop --corner $(LOOP_CORNER)

# TESTS
test-loop-ratios:
	bash tests/loop/test_loop_ratios.sh $(BUILD)/tests/loop

test-loop-node-ic:
	bash tests/loop/test_node_ic.sh $(BUILD)/tests/loop
