NOISE_TEST   := $(BUILD)/fit/test_noise
NOISE_CONFIG ?= signoff/rushquadspread.toml
NOISE_CORNER ?= slow
NOISE_RUN    ?= $(BUILD)/signoff/$(basename $(notdir $(NOISE_CONFIG))).sim.model/spec/model/$(NOISE_CORNER)

.PHONY: plot-phase-noise test-model-noise
TESTS += test-model-noise

$(BUILD)/fit/test_noise.o: tests/model_bench/test_noise.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Ifit -Imeas -MMD -MP -c $< -o $@

$(NOISE_TEST): $(BUILD)/fit/test_noise.o $(FIT_OBJ) $(MEAS_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

# PLOT
# From a model bench run, slow by default: signoff sim ... model --corner slow
plot-phase-noise:
	doc/plots/plot_phase_noise $(NOISE_RUN)/phase_noise.txt doc/plots/phase_noise.png $(NOISE_CORNER)

# TESTS
test-model-noise: $(NOISE_TEST)
	$(NOISE_TEST)
	bash tests/model_bench/test_isf_records.sh $(BUILD)/tests/model_noise

# COLD START PLOT
# From a model bench run's parameter file, typical by default: signoff sim ... model
COLD_CORNER ?= typical
COLD_RUN    ?= $(BUILD)/signoff/$(basename $(notdir $(NOISE_CONFIG))).sim.model/spec/model/$(COLD_CORNER)
.PHONY: plot-coldstart
plot-coldstart: $(MODEL_BIN)
	$(MODEL_BIN) coldstart $(COLD_RUN)/model_params.txt --trace $(BUILD)/coldstart_trace.txt
	doc/plots/plot_coldstart $(BUILD)/coldstart_trace.txt doc/plots/coldstart.png $(COLD_CORNER)
