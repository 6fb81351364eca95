# RESET RUNS
# Whole circuit at tt, 11.5 GHz, outside CI. Two runs start the clock with the reset release
# from comparator storage powered up 0.15 V apart, one for each sign, and one run puts a short
# reset pulse just before a clock edge in mid-search. Each run gets a configuration of its own,
# since signoff empties a bench's folder when it starts it.
RESET_DIR  ?= build/reset_runs
RESET_JOBS ?= 2
RESET_RUNS := split_pos:+0.075 split_neg:-0.075 pulse:-

# late clock: release at 14 ns, first edge at 25 ns, done near 146 ns
RESET_LATE_CLOCK := --at release=14n --at clock_delay=25n --at stop=180n
# 0.5 ns at half supply, released at 44.45 ns, 0.55 ns before the edge at 45 ns; done near 166 ns
RESET_PULSE      := --at pulse_start=43.9n --at pulse_width=0.5n --at stop=200n

# The split is set on a copy of the deck. Its .ic lines follow the xtop line, which ngspice
# lets override the comparator's own .ic, and the copy prints the split that it sees at t=0.
define RESET_SPLIT_AWK
/^xtop / {
    print
    printf ".ic v(xtop.xcore.xcomp.x2p)={0.375*vdd%+.3f} v(xtop.xcore.xcomp.x2n)={0.375*vdd%+.3f}\n", half, -half
    printf ".ic v(xtop.xcore.xcomp.lp)={0.375*vdd%+.3f} v(xtop.xcore.xcomp.ln)={0.375*vdd%+.3f}\n", half, -half
    next
}
/^tran 1p/ {
    print "save v(xtop.xcore.xcomp.x2p) v(xtop.xcore.xcomp.x2n) v(xtop.xcore.xcomp.lp) v(xtop.xcore.xcomp.ln)"
    print
    print "let storage_x2_v = v(xtop.xcore.xcomp.x2p)[0] - v(xtop.xcore.xcomp.x2n)[0]"
    print "let storage_l_v = v(xtop.xcore.xcomp.lp)[0] - v(xtop.xcore.xcomp.ln)[0]"
    print "echo \"storage_x2_v = $$&storage_x2_v\""
    print "echo \"storage_l_v = $$&storage_l_v\""
    next
}
{ print }
endef
export RESET_SPLIT_AWK

.PHONY: reset-runs
reset-runs: venv logic layout
	@rm -rf $(RESET_DIR) && mkdir -p $(RESET_DIR)/logs
	for run in $(RESET_RUNS); do echo $$run; done | \
	    xargs -P $(RESET_JOBS) -L 1 sh -c '$(ACTIVATE) && tag=$${0%%:*} && half=$${0##*:} && \
	        config=$(RESET_DIR)/$$tag.toml && \
	        sed "s/^name = \"wacod\"/name = \"r_$$tag\"/" $(CONFIG) > $$config && \
	        if [ "$$half" = - ]; then bench=whole && timing="$(RESET_PULSE)"; else \
	            bench=whole_$$tag && timing="$(RESET_LATE_CLOCK)" && \
	            awk -v half=$$half "$$RESET_SPLIT_AWK" bench/whole.sp > $(RESET_DIR)/$$bench.sp && \
	            printf "\n[[bench]]\nname = \"%s\"\ndeck = \"%s\"\npost = \"python3 tools/whole_post.py\"\nminutes = 60\n" \
	                $$bench $(RESET_DIR)/$$bench.sp >> $$config; fi && \
	        md5sum circuit/wacod_comparator.sp > $(RESET_DIR)/logs/$$tag.md5 && \
	        /usr/bin/time -f "wall_s = %e cpu_s = %U" signoff sim $$config $$bench --corner tt --samples 0 \
	            --at fin=11.5e9 $$timing --out $(RESET_DIR)/$$tag > $(RESET_DIR)/logs/$$tag.log 2>&1; \
	        echo "$$tag exit $$?"' | tee $(RESET_DIR)/exits.txt
	grep -h -E "^whole" $(RESET_DIR)/logs/*.log | sort > $(RESET_DIR)/summary.txt
	cat $(RESET_DIR)/summary.txt $(RESET_DIR)/logs/*.md5
