# LAYOUT
# The drawn cell's GDS, which signoff/cml_div23.toml and the PLL's configuration read.
PYTHON_EXE ?= python3
GDS := $(BUILD)/gds/cml_div23.gds

.PHONY: gds plot-layout
all: gds

gds: $(GDS)

$(GDS): layout/cml_div23.py
	@mkdir -p $(dir $@)
	python3 layout/cml_div23.py $@

plot-layout: $(GDS)
	$(PYTHON_EXE) doc/plots/plot_layout $(GDS) doc/plots/layout.png

# CELL BENCH
CELL_CORNER ?= typical

.PHONY: cml-div23-fmax test-cml-div23-fmax-check
TESTS += test-cml-div23-fmax-check

cml-div23-fmax: $(GDS)
	signoff sim signoff/cml_div23.toml cml_div23_fmax --corner $(CELL_CORNER)

test-cml-div23-fmax-check:
	python3 tests/cml_div23/test_fmax_check.py
