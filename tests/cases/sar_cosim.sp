SAR through d_cosim and its bridges

.param vdd=1.2

* STIMULUS
* valid rises at 10, 30, 50 ns and on; rst_n is low from time zero, released
* at 40 ns and asserted again at 200 ns. The edge at 50 ns only auto-zeroes, and
* comp is low there, so a decision taken at it would clear bit 5. comp changes
* at the falling edges and asks for 101101 (45) at the edges 70 to 170 ns.
vvalid valid 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd} 200n {vdd} 200.1n 0)
vcomp comp 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd}
+ 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 200n 0 200.1n {vdd})

* SAR LOGIC
* signoff replaces $ROOT and links the model into the run folder, because
* ngspice lowers the case of sim_args. Icarus cannot restart, so a deck runs
* one transient. The 0.5 ns output delay stands for the registers'
* clock-to-output time at the slow corner.
asar_in [valid rst_n comp] [valid_d rst_n_d comp_d] sar_in
asar [valid_d rst_n_d comp_d] [c5_d c4_d c3_d c2_d c1_d c0_d done_d] sar_logic
asar_out [c5_d c4_d c3_d c2_d c1_d c0_d done_d] [c5 c4 c3 c2 c1 c0 done] sar_out
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wacod_sar.vvp"] delay=0.5n
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* code as a number, for the measures
bcode code 0 v=32*u(v(c5)-vdd/2)+16*u(v(c4)-vdd/2)+8*u(v(c3)-vdd/2)+4*u(v(c2)-vdd/2)+2*u(v(c1)-vdd/2)+u(v(c0)-vdd/2)

.tran 5p 220n

* RESET FROM TIME ZERO AND EDGES DURING RESET
.meas tran code_start find v(code) at=5n
.meas tran code_reset find v(code) at=35n
.meas tran done_reset find v(done) at=35n
.meas tran high_level find v(c5) at=35n

* AUTO-ZERO EDGE, THEN ONE DECISION AN EDGE
.meas tran code_edge0 find v(code) at=60n
.meas tran code_edge1 find v(code) at=80n
.meas tran code_edge2 find v(code) at=100n
.meas tran code_edge3 find v(code) at=120n
.meas tran code_edge4 find v(code) at=140n
.meas tran code_edge5 find v(code) at=160n
.meas tran done_edge5 find v(done) at=169n
.meas tran code_edge6 find v(code) at=180n
.meas tran done_edge6 find v(done) at=180n

* HOLD AFTER DONE, THEN RESET AGAIN
.meas tran code_hold find v(code) at=199n
.meas tran done_hold find v(done) at=199n
.meas tran code_rereset find v(code) at=215n
.meas tran done_rereset find v(done) at=215n

* EDGES
.meas tran done_rise trig v(done) val={0.1*vdd} rise=1 targ v(done) val={0.9*vdd} rise=1
.meas tran done_delay trig v(valid) val={vdd/2} rise=9 targ v(done) val={vdd/2} rise=1

.end
