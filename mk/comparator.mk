# COMPARATOR OFFSET BY PART
# Mismatch in one part at a time at tt; each sigma is held to its share of the offset budget.
comparator_default_goal := $(.DEFAULT_GOAL)

COMPARATOR_PARTS := bench/comparator_parts/parts.toml

.PHONY: comparator-split
comparator-split: venv
	$(ACTIVATE) && signoff sim $(COMPARATOR_PARTS) part --corner tt --samples 30 -j 3 --out build/signoff/comparator_parts

.DEFAULT_GOAL := $(comparator_default_goal)
