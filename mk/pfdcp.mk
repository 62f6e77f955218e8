# PFD, PUMP AND FILTER
.PHONY: test-pfdcp-spur
test-pfdcp-spur:
	bash tests/pfdcp/spur_selftest.sh

TESTS += test-pfdcp-spur
