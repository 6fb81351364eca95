WACOD detector from code mid-8 to mid+8 in one run, comparator as load
.include $ROOT/circuit/wacod_core.sp

.include $ROOT/bench/harness.sp

vdd vdd 0 {vdd}

* CLOCK HELD LOW
* amplify phase: the comparator inputs hang on det_p and det_n as in a decision
vclk clksrc 0 0
rclk clksrc clk 50

* CODE
* 24 while the drive turns on, 40 from 24 ns, so that the run shows both settlings. The change
* at 24 ns leaves the first 24 ns for the drive's turn-on, as reset does in the whole circuit.
rc5 c5src c5 50
vc5 c5src 0 pwl(0 0 24n 0 24.05n {vdd})
rc4 c4src c4 50
vc4 c4src 0 pwl(0 {vdd} 24n {vdd} 24.05n 0)
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* INTEGRATION
* The trapezoidal rule, trtol 1 and internal steps of at most 2 ps, as in the core runs
* (tools/core_runs.py, INTEGRATION). linearize puts the points on tran's 1 ps grid; between
* steps of 2 ps linear interpolation reads a phasor at fin low by about (2 pi fin h)^2 / 12, an
* estimate of 0.2 % at 12.5 GHz, not a measurement; the same grid serves every probe.
.option method=trap trtol=1

xcore vdd 0 rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0 wacod_core

.control
set num_threads=1
save v(xcore.xrf.sense) v(xcore.xrf.g_p) v(xcore.xrf.g_n) v(xcore.xrf.rin_p) v(xcore.xrf.rin_n) v(xcore.det_p) v(xcore.det_n) v(rf_p) v(rf_n)

* linearize steps at the 1 ps of tran: code 24 is read over 20 to 24 ns (index 20000 to 23999),
* code 40 over 46 to 50 ns, 22 ns after the change, and the step response from 24 ns
tran 1p 50n 0 2p
linearize v(xcore.xrf.sense) v(xcore.xrf.g_p) v(xcore.xrf.g_n) v(xcore.xrf.rin_p) v(xcore.xrf.rin_n) v(xcore.det_p) v(xcore.det_n) v(rf_p) v(rf_n)
let sense = v(xcore.xrf.sense)
let lo = v(xcore.xrf.g_p) - v(xcore.xrf.g_n)
let ring = v(xcore.xrf.rin_p) - v(xcore.xrf.rin_n)
let det = v(xcore.det_p) - v(xcore.det_n)
let rfp = v(rf_p)
let rfn = v(rf_n)
let window24 = time[20000,23999]
let window40 = time[46000,49999]
let after = time[24000,49999]

* CODE 24
setplot new
let time24 = tran2.window24
let sense24 = tran2.sense[20000,23999]
let lo24 = tran2.lo[20000,23999]
let ring24 = tran2.ring[20000,23999]
let det24 = tran2.det[20000,23999]
let rfp24 = tran2.rfp[20000,23999]
let rfn24 = tran2.rfn[20000,23999]
setscale time24
wrdata sense_24.txt sense24
wrdata lo_24.txt lo24
wrdata rin_24.txt ring24
wrdata det_24.txt det24
wrdata rfp_24.txt rfp24
wrdata rfn_24.txt rfn24

* CODE 40
setplot new
let time40 = tran2.window40
let sense40 = tran2.sense[46000,49999]
let lo40 = tran2.lo[46000,49999]
let ring40 = tran2.ring[46000,49999]
let det40 = tran2.det[46000,49999]
setscale time40
wrdata sense_40.txt sense40
wrdata lo_40.txt lo40
wrdata rin_40.txt ring40
wrdata det_40.txt det40

* STEP RESPONSE
setplot new
let timestep = tran2.after
let step = tran2.det[24000,49999]
setscale timestep
wrdata step.txt step
.endc
.end
