WACOD detector quadrature check: balun phase error +2 deg against -2 deg, comparator as load
.include $ROOT/circuit/wacod_core.sp

.include $ROOT/bench/harness.sp

vdd vdd 0 {vdd}

* CLOCK HELD LOW
* amplify phase: the comparator inputs hang on det_p and det_n as in a decision
vclk clksrc 0 0
rclk clksrc clk 50

* CODE
* 24 while the drive turns on, 40 from 24 ns, as in the detector bench. The run with the
* reversed phase error ends at 24 ns and never sees the change.
rc5 c5src c5 50
vc5 c5src 0 pwl(0 0 24n 0 24.05n {vdd})
rc4 c4src c4 50
vc4 c4src 0 pwl(0 {vdd} 24n {vdd} 24.05n 0)
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

xcore vdd 0 rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0 wacod_core

.control
set num_threads=1

* BALUN PHASE ERROR +2 DEG, CODE 24 THEN 40
* as in the detector bench: code 24 over 20 to 24 ns, code 40 over 46 to 50 ns
tran 1p 50n 0
linearize v(xcore.xrf.rin_p) v(xcore.xrf.rin_n) v(xcore.det_p) v(xcore.det_n)
let ring = v(xcore.xrf.rin_p) - v(xcore.xrf.rin_n)
let det = v(xcore.det_p) - v(xcore.det_n)
let window24 = time[20000,23999]
let window40 = time[46000,49999]
setplot new
let time24 = tran2.window24
let ring24 = tran2.ring[20000,23999]
let det24 = tran2.det[20000,23999]
setscale time24
wrdata rin_24.txt ring24
wrdata det_24.txt det24
setplot new
let time40 = tran2.window40
let ring40 = tran2.ring[46000,49999]
let det40 = tran2.det[46000,49999]
setscale time40
wrdata rin_40.txt ring40
wrdata det_40.txt det40

* BALUN PHASE ERROR -2 DEG, CODE 24
alterparam balun_phase_deg=-2.0
reset
tran 1p 24n 0
linearize v(xcore.xrf.rin_p) v(xcore.xrf.rin_n) v(xcore.det_p) v(xcore.det_n)
let ring = v(xcore.xrf.rin_p) - v(xcore.xrf.rin_n)
let det = v(xcore.det_p) - v(xcore.det_n)
let window24 = time[20000,23999]
setplot new
let time24 = tran4.window24
let ring24 = tran4.ring[20000,23999]
let det24 = tran4.det[20000,23999]
setscale time24
wrdata rin_24_reversed.txt ring24
wrdata det_24_reversed.txt det24
.endc
.end
