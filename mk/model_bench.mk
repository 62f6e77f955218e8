FIT_BIN := $(BUILD)/bin/rqs_fit
# The noise group uses the meas library's least squares, so it links before it.
FIT_OBJ := $(BUILD)/fit/fit.o $(BUILD)/fit/noise.o
FIT_TEST := $(BUILD)/fit/test_fit
MODEL_CONFIG ?= signoff/rushquadspread.toml
MODEL_CORNER ?= typical

.PHONY: fit model-bench test-model-fit test-model-records test-model-start
all: fit
fit: $(FIT_BIN)
TESTS += test-model-fit test-model-records test-model-start

$(BUILD)/fit/%.o: fit/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeas -MMD -MP -c $< -o $@

$(FIT_BIN): $(BUILD)/fit/rqs_fit.o $(FIT_OBJ) $(MEAS_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/fit/test_fit.o: tests/model_bench/test_fit.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Ifit -Imeas -MMD -MP -c $< -o $@

$(FIT_TEST): $(BUILD)/fit/test_fit.o $(FIT_OBJ) $(MEAS_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

# MODEL BENCH
model-bench: $(FIT_BIN)
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNER)

# TESTS
test-model-fit: $(FIT_TEST)
	$(FIT_TEST)

test-model-records: $(FIT_BIN)
	bash tests/model_bench/test_records.sh $(FIT_BIN) tests/cases/model_bench $(BUILD)/tests/model_bench

test-model-start:
	bash tests/model_bench/test_start.sh $(BUILD)/tests/model_start

-include $(wildcard $(BUILD)/fit/*.d)
