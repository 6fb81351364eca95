# DETECTOR QUADRATURE CHECK
# The balun's phase error reversed at tt, 11.5 GHz and at slow, 12.5 GHz, outside CI.
CHECKS_DIR := build/checks

.PHONY: detector-check balun-sign
detector-check: venv logic layout
	@mkdir -p $(CHECKS_DIR)
	sed 's/^name = "wacod"/name = "wacod_checks"/' $(CONFIG) > $(CHECKS_DIR)/wacod_checks.toml
	cat mk/checks.toml >> $(CHECKS_DIR)/wacod_checks.toml
	$(ACTIVATE) && signoff sim $(CHECKS_DIR)/wacod_checks.toml detector_quadrature --corner tt --at fin=11.5e9 --samples 0 | tee $(CHECKS_DIR)/quadrature_tt.log
	$(ACTIVATE) && signoff sim $(CHECKS_DIR)/wacod_checks.toml detector_quadrature --corner slow --at fin=12.5e9 --samples 0 | tee $(CHECKS_DIR)/quadrature_slow.log

# FLOOR AND BALUN PHASE SIGN
# Short core runs at fixed codes at every corner and band edge, with the balun's phase error at
# +2 deg and reversed; each run gets a configuration of its own, two at a time.
FLOOR_RUNS := floor:10.5e9 floor:12.5e9 floor_reversed:10.5e9 floor_reversed:12.5e9


balun-sign: venv logic layout
	@rm -rf $(CHECKS_DIR)/floor && mkdir -p $(CHECKS_DIR)/floor/logs
	for corner in tt slow fast; do for run in $(FLOOR_RUNS); do echo "$$corner $$run"; done; done | \
	    xargs -P 2 -L 1 sh -c '$(ACTIVATE) && bench=$${1%%:*} && fin=$${1##*:} && \
	        tag=$${0}_$${bench}_$$(echo $$fin | tr -d .) && config=$(CHECKS_DIR)/floor/$$tag.toml && \
	        sed "s/^name = \"wacod\"/name = \"f_$$tag\"/" $(CONFIG) > $$config && cat mk/checks.toml >> $$config && \
	        signoff sim $$config $$bench --corner $$0 --samples 0 --at fin=$$fin > $(CHECKS_DIR)/floor/logs/$$tag.log 2>&1; \
	        echo "$$0 $$1 exit $$?"' | tee $(CHECKS_DIR)/floor/exits.txt
	grep -h -E "^floor(_reversed)? " $(CHECKS_DIR)/floor/logs/*.log | sort | tee $(CHECKS_DIR)/floor/summary.txt
