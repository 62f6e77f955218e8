BIAS_CONFIG ?= signoff/rushquadspread.toml
BIAS_CORNER ?= typical

.PHONY: bias-dc test-bias-dc
TESTS += test-bias-dc

# DESIGN AID
bias-dc:
	signoff sim $(BIAS_CONFIG) bias_dc --corner $(BIAS_CORNER)

# TESTS
test-bias-dc:
	bash tests/bias/test_bias_dc.sh $(BUILD)/tests/bias
