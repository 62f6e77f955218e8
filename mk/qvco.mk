QVCO_CONFIG ?= signoff/rushquadspread.toml
QVCO_CORNER ?= typical

.PHONY: qvco-bench test-qvco-start
TESTS += test-qvco-start

# DESIGN AID
qvco-bench: $(BUILD)/bin/rqs_meas
	signoff sim $(QVCO_CONFIG) qvco --corner $(QVCO_CORNER)

# TESTS
test-qvco-start:
	bash tests/qvco/test_start.sh $(BUILD)/tests/qvco
