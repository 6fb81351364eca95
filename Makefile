# WACOD build and checks

PYTHON   ?= python3
VENV     := build/venv
ACTIVATE := . $(VENV)/bin/activate
CONFIG   := signoff/wacod.toml

.PHONY: all venv tables test whole signoff clean

all: logic

include mk/logic.mk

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
whole: venv logic
	$(ACTIVATE) && signoff sim $(CONFIG) whole --corner tt --at fin=11.5e9 --samples 0

signoff: venv logic
	$(ACTIVATE) && signoff run $(CONFIG)

clean:
	rm -rf build
