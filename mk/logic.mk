# SAR FOR NGSPICE D_COSIM
# The including Makefile keeps its own default goal, wherever this file is read.
logic_default_goal := $(.DEFAULT_GOAL)

LOGIC_DIR := build/logic
SAR_VVP   := $(LOGIC_DIR)/wacod_sar.vvp

.PHONY: logic
logic: $(SAR_VVP)

$(SAR_VVP): rtl/wacod_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s wacod_sar_cosim -o $@ $<

.DEFAULT_GOAL := $(logic_default_goal)
