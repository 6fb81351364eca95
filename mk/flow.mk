# SEARCH LOGIC THROUGH THE OPENROAD FLOW
# The including Makefile keeps its own default goal, wherever this file is read.
flow_default_goal := $(.DEFAULT_GOAL)

FLOW_RUN_DIR := build/flow

.PHONY: flow
flow:
	@rm -rf $(FLOW_RUN_DIR) && mkdir -p $(FLOW_RUN_DIR)
	SIGNOFF_DIR=$(abspath $(FLOW_RUN_DIR)) python3 bench/flow_bench.py

.DEFAULT_GOAL := $(flow_default_goal)
