VC_WINDOW_CONFIG ?= signoff/rushquadspread.toml
VC_WINDOW_CORNER ?= typical

.PHONY: vc-window test-vc-window
TESTS += test-vc-window

# DESIGN AID
vc-window:
	signoff sim $(VC_WINDOW_CONFIG) vc_window_tb --corner $(VC_WINDOW_CORNER)

# TESTS
test-vc-window:
	bash tests/vc_window/test_vc_window_tb.sh $(BUILD)/tests/vc_window
