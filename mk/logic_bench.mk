# LOGIC BENCH
# The including Makefile keeps its own default goal, wherever this file is read.
logic_bench_default_goal := $(.DEFAULT_GOAL)

LOGIC_BENCH_DIR := build/logic/bench

.PHONY: logic-bench
logic-bench:
	@rm -rf $(LOGIC_BENCH_DIR) && mkdir -p $(LOGIC_BENCH_DIR)
	SIGNOFF_DIR=$(LOGIC_BENCH_DIR) python3 bench/logic_bench.py

.DEFAULT_GOAL := $(logic_bench_default_goal)
