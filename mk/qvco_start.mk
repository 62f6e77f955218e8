.PHONY: qvco-start qvco-mismatch test-qvco-track test-qvco-starts
TESTS += test-qvco-track test-qvco-starts

# DESIGN AID
qvco-start: $(BUILD)/bin/rqs_meas
	signoff sim $(SWEEP_CONFIG) qvco_start --corner $(QVCO_CORNER)

qvco-mismatch: $(BUILD)/bin/rqs_meas
	signoff sim $(SWEEP_CONFIG) qvco_mismatch --samples 20

# TESTS
test-qvco-track:
	bash tests/qvco/test_track.sh $(BUILD)/tests/qvco_track

test-qvco-starts:
	bash tests/qvco/test_starts.sh $(BUILD)/tests/qvco_starts
