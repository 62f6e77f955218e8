CML_CONFIG ?= signoff/rushquadspread.toml
CML_CORNER ?= typical
CML_BENCHES := cml_buf_tb cml_tap_tb seq_det_tb

.PHONY: cml-benches test-cin-probe
TESTS += test-cin-probe

# DESIGN AID
cml-benches:
	@for bench in $(CML_BENCHES); do \
		signoff sim $(CML_CONFIG) $$bench --corner $(CML_CORNER) || exit 1; \
	done

# TESTS
test-cin-probe:
	bash tests/cin_probe/test_cin_probe.sh $(BUILD)/tests/cin_probe
