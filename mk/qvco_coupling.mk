.PHONY: qvco-coupling test-qvco-2f test-qvco-coupling
TESTS += test-qvco-2f test-qvco-coupling

# DESIGN AID
qvco-coupling: $(BUILD)/bin/rqs_meas
	signoff sim $(SWEEP_CONFIG) qvco_coupling --corner $(QVCO_CORNER)

# TESTS
test-qvco-2f:
	bash tests/qvco/test_2f.sh $(BUILD)/tests/qvco_2f

test-qvco-coupling:
	bash tests/qvco/test_coupling.sh $(BUILD)/tests/qvco_coupling
