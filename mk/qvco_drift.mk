.PHONY: test-qvco-drift
TESTS += test-qvco-drift

# TESTS
test-qvco-drift:
	bash tests/qvco/test_drift.sh $(BUILD)/tests/qvco_drift
