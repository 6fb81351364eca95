# DATASHEET
# The gain sweep runs from a renamed copy of the configuration with one more command bench, so
# that signoff/wacod.toml and its report stay as they are. The curves are drawn from the last
# sign-off report and the sweep.
datasheet_default_goal := $(.DEFAULT_GOAL)

DATASHEET_DIR    := build/datasheet
DATASHEET_CONFIG := $(DATASHEET_DIR)/wacod_datasheet.toml
GAIN_SWEEP_DIR   := $(DATASHEET_DIR)/gain_sweep
DATASHEET_REPORT ?= build/signoff/wacod
DATASHEET_RUN    ?= sign-off report in $(DATASHEET_REPORT)

define DATASHEET_BENCH

[[bench]]
name = "gain_sweep"
command = "python3 bench/gain_sweep.py"
minutes = 15
cell = ["wacod_rfcore", "wacod_bias", "wacod_comparator", "wacod_buffer"]
endef
export DATASHEET_BENCH

.PHONY: gain-sweep datasheet-plots
gain-sweep: venv logic layout
	@mkdir -p $(DATASHEET_DIR)
	sed 's/^name = "wacod"/name = "wacod_datasheet"/' $(CONFIG) > $(DATASHEET_CONFIG)
	echo "$$DATASHEET_BENCH" >> $(DATASHEET_CONFIG)
	$(ACTIVATE) && signoff sim $(DATASHEET_CONFIG) gain_sweep --corner tt --samples 0 --out $(GAIN_SWEEP_DIR)

datasheet-plots: venv
	$(VENV)/bin/python tools/datasheet_plots.py --report $(DATASHEET_REPORT) --sweep $(GAIN_SWEEP_DIR) \
	    --run-name "$(DATASHEET_RUN)" --out doc/datasheet

.DEFAULT_GOAL := $(datasheet_default_goal)
