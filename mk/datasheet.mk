# DATASHEET
# After CI's signoff runs: make datasheet RUN="CI's run of abc1234" [DATASHEET_FROM=build/signoff]
DATASHEET_FROM ?= $(BUILD)/signoff

.PHONY: datasheet test-datasheet
TESTS += test-datasheet

datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give RUN, the run that made the figures"; exit 1; }
	python3 tools/datasheet.py --template doc/datasheet.in.md --signoff $(DATASHEET_FROM) \
	    --pending signoff/pending --run "$(RUN)" --out doc/datasheet.md --readme README.md \
	    signoff/rushquadspread.toml signoff/cml_div23.toml

test-datasheet:
	python3 tests/datasheet/test_datasheet.py
