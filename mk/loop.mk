SETTLE_CONFIG ?= signoff/rushquadspread.toml
SETTLE_RUN ?= $(BUILD)/signoff/$(basename $(notdir $(SETTLE_CONFIG))).sim.settle/spec/settle/typical

.PHONY: loop-behav settle-typical plot-settle plot-tuning test-settle-pairing test-settle-fit \
	test-settle-paused test-mmd-delay-stop
TESTS += test-settle-pairing test-settle-fit test-settle-paused test-mmd-delay-stop

# DESIGN AID
loop-behav:
	@mkdir -p $(BUILD)/loop_behav
	ngspice -b benches/loop_behav.sp 2>&1 | grep -v "Reference value" > $(BUILD)/loop_behav/run.log
	@grep -q -i -E "error|failed" $(BUILD)/loop_behav/run.log && { cat $(BUILD)/loop_behav/run.log; exit 1; } || true
	@grep " = " $(BUILD)/loop_behav/run.log

# SETTLE BENCH
settle-typical: $(BUILD)/bin/rqs_meas
	signoff sim $(SETTLE_CONFIG) settle --corner typical

plot-settle:
	doc/plots/plot_settle $(SETTLE_RUN)/phase_error.txt doc/plots/settle.png

test-settle-pairing: $(BUILD)/bin/rqs_meas
	bash tests/settle/test_phase_error.sh $(BUILD)/bin/rqs_meas $(BUILD)/tests/settle

test-settle-fit:
	bash tests/settle/test_qvco_fit.sh $(BUILD)/tests/settle

test-settle-paused: $(BUILD)/bin/rqs_meas
	bash tests/settle/test_paused_run.sh $(BUILD)/bin/rqs_meas $(BUILD)/tests/settle

test-mmd-delay-stop:
	bash tests/settle/test_mmd_delay_stop.sh $(BUILD)/tests/settle

QVCO_RUN ?= $(BUILD)/signoff/$(basename $(notdir $(SETTLE_CONFIG))).sim.qvco/spec/qvco/typical

plot-tuning:
	doc/plots/plot_tuning $(QVCO_RUN)/bands.txt doc/plots/tuning.png
