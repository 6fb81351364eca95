# WACOD build and checks

PYTHON   ?= python3
VENV     := build/venv
ACTIVATE := . $(VENV)/bin/activate
CONFIG   := signoff/wacod.toml

.PHONY: all venv tables test whole signoff clean layout layout-png sense-ohms

all: logic

include mk/logic.mk
include mk/crossings.mk
include mk/checks.mk
include mk/comparator.mk
include mk/reset_runs.mk
include mk/logic_bench.mk
include mk/flow.mk
include mk/datasheet.mk

$(VENV)/bin/activate: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/bin/activate

# sizing tables (generated, committed)
tables: venv
	$(ACTIVATE) && python3 tools/gmid_tables.py --out doc/sizing

test: venv logic
	$(ACTIVATE) && python3 -m pytest tests -q

# whole circuit at tt, 11.5 GHz: rejection, gain and final code
whole: venv logic layout
	$(ACTIVATE) && signoff sim $(CONFIG) whole --corner tt --at fin=11.5e9 --samples 0

# The drawn core's configuration runs beside the longer whole-circuit one. Both write their
# reports outside the tree and move them to build/signoff at the end, because every planted
# fault copies the tree, build/ included, while the other run may still be writing there.
signoff: venv logic layout
	@rm -rf build/signoff && mkdir -p build/signoff
	$(ACTIVATE); out=$$(mktemp -d); \
	( signoff run signoff/wacod_rfcore.toml --out $$out/wacod_rfcore > $$out/wacod_rfcore.log 2>&1; \
	  echo $$? > $$out/wacod_rfcore.status ) & \
	signoff run $(CONFIG) --out $$out/wacod; status=$$?; wait; \
	echo; echo "signoff run signoff/wacod_rfcore.toml:"; cat $$out/wacod_rfcore.log; \
	mv $$out/wacod $$out/wacod_rfcore build/signoff/; \
	test $$status -eq 0 && test "$$(cat $$out/wacod_rfcore.status)" -eq 0

# RF core layout from the kit's PCells (build/layout, never committed)
RFCORE_GDS := build/layout/wacod_rfcore.gds

layout: $(RFCORE_GDS)

$(RFCORE_GDS): $(VENV)/bin/activate layout/pcells.py layout/wacod_rfcore.py
	$(PYTHON_EXE) layout/pcells.py build/layout/pcells
	$(VENV)/bin/python layout/wacod_rfcore.py --out $@

# layout picture for the notes (committed)
layout-png: layout
	$(VENV)/bin/python layout/plot.py build/layout/wacod_rfcore.gds doc/wacod_rfcore.png

# sense path series ohms from one resistance extraction, outside CI
sense-ohms: layout
	mkdir -p build/layout/rc
	sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/wacod_rfcore.toml > build/layout/rc/wacod_rfcore.toml
	signoff extract build/layout/rc/wacod_rfcore.toml wacod_rfcore --out build/layout/rc/log --to build/layout/rc
	$(VENV)/bin/python layout/sense_ohms.py build/layout/rc/wacod_rfcore.spice | tee build/layout/rc/sense_ohms.txt

clean:
	rm -rf build
