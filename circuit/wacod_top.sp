* doubler core and trim search logic
.subckt wacod_top vdd vss rf_p rf_n tank trap bc out clk rst_n done c5 c4 c3 c2 c1 c0

xcore vdd vss rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0 wacod_core

* SEARCH LOGIC
* the SAR runs in Icarus through d_cosim; bridges with 50 ps edges at both sides
asar_in [valid rst_n comp] [valid_d rst_n_d comp_d] wacod_sar_in
asar [valid_d rst_n_d comp_d] [c5_d c4_d c3_d c2_d c1_d c0_d done_d] wacod_sar_logic
asar_out [c5_d c4_d c3_d c2_d c1_d c0_d done_d] [c5 c4 c3 c2 c1 c0 done] wacod_sar_out
.model wacod_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model wacod_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wacod_sar.vvp"] delay=0.5n
.model wacod_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* WIRE LOADS (estimated)
cw_valid valid vss 5f
cw_comp comp vss 5f
.ends wacod_top
