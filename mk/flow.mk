# The OpenROAD flow of pll_ctrl runs only in its bench (benches/flow.sh), never in `make all`.
.PHONY: test-flow-figures
TESTS += test-flow-figures

# FLOW FIGURES
test-flow-figures: tools/flow_figures.py tests/flow/test_flow_figures.sh
	bash tests/flow/test_flow_figures.sh tests/cases/flow $(BUILD)/flow/tests
