# CROSSINGS
# Each block's shortest bench at the crossings of mk/crossings.toml, three runs at a time. Every
# run gets a configuration of its own, since signoff empties a bench's folder when it starts it.
# The summary lists each row's verdict, failures too.
CROSSINGS_DIR := build/crossings
CROSSINGS     := ss_hot_low ff_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_RUNS := startup:- dac:- comparator:- detector:10.5e9 detector:12.5e9 floor:10.5e9 floor:12.5e9

.PHONY: crossings
crossings: venv logic layout
	@rm -rf $(CROSSINGS_DIR) && mkdir -p $(CROSSINGS_DIR)/logs
	for corner in $(CROSSINGS); do for run in $(CROSSING_RUNS); do echo "$$corner $$run"; done; done | \
	    xargs -P 3 -L 1 sh -c '$(ACTIVATE) && bench=$${1%%:*} && fin=$${1##*:} && \
	        tag=$${0}_$${bench}_$$(echo $$fin | tr -d .) && config=$(CROSSINGS_DIR)/$$tag.toml && \
	        sed "s/^name = \"wacod\"/name = \"x_$$tag\"/" $(CONFIG) > $$config && cat mk/crossings.toml >> $$config && \
	        at=$$( [ "$$fin" = - ] || echo "--at fin=$$fin" ) && \
	        signoff sim $$config $$bench --corner $$0 --samples 0 $$at > $(CROSSINGS_DIR)/logs/$$tag.log 2>&1; \
	        echo "$$0 $$1 exit $$?"' | tee $(CROSSINGS_DIR)/exits.txt
	grep -h -E "^row |^[a-z]+ [a-z_]+( fin=[0-9.e]+)?: " $(CROSSINGS_DIR)/logs/*.log | sort > $(CROSSINGS_DIR)/summary.txt
	cat $(CROSSINGS_DIR)/summary.txt
