# CPU OF A SIGNOFF RUN
.PHONY: test-bench-cpu
TESTS += test-bench-cpu

test-bench-cpu:
	python3 tests/cpu/test_bench_cpu.py
