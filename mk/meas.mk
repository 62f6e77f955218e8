MEAS_BIN := $(BUILD)/bin/rqs_meas
MEAS_LIB := $(BUILD)/meas/librqs_meas.a
MEAS_OBJ := $(patsubst meas/%.cpp,$(BUILD)/meas/%.o,$(filter-out meas/rqs_meas.cpp,$(wildcard meas/*.cpp)))
MEAS_TEST := $(BUILD)/meas/test_meas

.PHONY: meas test-meas
all: meas
meas: $(MEAS_BIN)
TESTS += test-meas

$(BUILD)/meas/%.o: meas/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(MEAS_LIB): $(MEAS_OBJ)
	rm -f $@
	ar rcs $@ $^

$(MEAS_BIN): $(BUILD)/meas/rqs_meas.o $(MEAS_LIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/meas/test_meas.o: tests/meas/test_meas.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeas -Itests/common -MMD -MP -c $< -o $@

$(MEAS_TEST): $(BUILD)/meas/test_meas.o $(MEAS_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-meas: $(MEAS_TEST) $(MEAS_BIN)
	@mkdir -p $(BUILD)/meas/work
	$(MEAS_TEST) $(MEAS_BIN) tests/cases/meas $(BUILD)/meas/work

-include $(wildcard $(BUILD)/meas/*.d)
