SHELL := /bin/bash
BUILD ?= build
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
TESTS :=

.PHONY: all test signoff signoff-typical clean
all:

include $(sort $(wildcard mk/*.mk))

# TESTS
test:
	@bash tools/run_tests $(TESTS)

signoff: all
	signoff run signoff/rushquadspread.toml

clean:
	rm -rf $(BUILD)
