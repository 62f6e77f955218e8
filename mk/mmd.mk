# MMD
MMD_PERIODS := 9
MMD_CONFIG ?= signoff/rushquadspread.toml

.PHONY: test-mmd test-mmd-check

test-mmd:
	@mkdir -p $(BUILD)/tests
	set -o pipefail; signoff sim $(MMD_CONFIG) mmd_ratio --corner typical | tee $(BUILD)/tests/mmd_ratio.out
	@grep -Eq '(^|[ ,])mmd_errors=0(,|$$)' $(BUILD)/tests/mmd_ratio.out || { echo "mmd_errors is not 0"; exit 1; }
	@grep -Eq '(^|[ ,])mmd_periods=$(MMD_PERIODS)(,|$$)' $(BUILD)/tests/mmd_ratio.out || { echo "mmd_periods is not $(MMD_PERIODS)"; exit 1; }

test-mmd-check:
	python3 tests/mmd/test_check.py

TESTS += test-mmd test-mmd-check
