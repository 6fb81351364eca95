WACOD detector at codes mid-8 and mid+8, comparator as load
.include $ROOT/circuit/lumped/balun.sp
.include $ROOT/circuit/lumped/coil.sp
.include $ROOT/circuit/wacod_core.sp

* CODE (24 first, then 40)
.param b5=0 b4=1 b3=1

* SUPPLY AND DRIVE
* -3 dBm available from 50 ohm: 0.447 V peak open circuit
vdd vdd 0 {vdd}
vsrc src 0 sin(0 0.4472 {fin} 0 0 0)
rsrc src in 50
xbalun in rf_p rf_n 0 wacod_balun f0={fin} ccouple=1p

* COILS AND LOAD
xtank vdd tank wacod_coil l=0.3n f0=23e9
xtrap trap 0 wacod_coil l=0.25n f0=11.5e9
xload vdd bc wacod_coil l=0.6n f0=23e9
rload out 0 50

* CLOCK HELD LOW
* amplify phase: the comparator inputs hang on det_p and det_n as in a decision
vclk clksrc 0 0
rclk clksrc clk 50

* CODE BITS
rc5 c5src c5 50
vc5 c5src 0 {vdd*b5}
rc4 c4src c4 50
vc4 c4src 0 {vdd*b4}
rc3 c3src c3 50
vc3 c3src 0 {vdd*b3}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

xcore vdd 0 rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0 wacod_core

.control
set num_threads=1

* linearize steps at the 1 ps of tran, so 20 ns to 24 ns is index 20000 to 23999
* code 24
tran 1p 24n 0
linearize v(xcore.sense) v(xcore.xdet.g_p) v(xcore.xdet.g_n) v(xcore.det_p) v(xcore.det_n) v(rf_p) v(rf_n)
let tw = time[20000,23999]
let sense = v(xcore.sense)[20000,23999]
let lo = v(xcore.xdet.g_p)[20000,23999] - v(xcore.xdet.g_n)[20000,23999]
let det = v(xcore.det_p)[20000,23999] - v(xcore.det_n)[20000,23999]
let rfp = v(rf_p)[20000,23999]
let rfn = v(rf_n)[20000,23999]
setplot new
let time24 = tran2.tw
let sense24 = tran2.sense
let lo24 = tran2.lo
let det24 = tran2.det
let rfp24 = tran2.rfp
let rfn24 = tran2.rfn
setscale time24
wrdata sense_24.txt sense24
wrdata lo_24.txt lo24
wrdata det_24.txt det24
wrdata rfp_24.txt rfp24
wrdata rfn_24.txt rfn24

* code 40
alterparam b5=1
alterparam b4=0
reset
tran 1p 24n 0
linearize v(xcore.sense) v(xcore.xdet.g_p) v(xcore.xdet.g_n) v(xcore.det_p) v(xcore.det_n)
let tw = time[20000,23999]
let sense = v(xcore.sense)[20000,23999]
let lo = v(xcore.xdet.g_p)[20000,23999] - v(xcore.xdet.g_n)[20000,23999]
let det = v(xcore.det_p)[20000,23999] - v(xcore.det_n)[20000,23999]
setplot new
let time40 = tran4.tw
let sense40 = tran4.sense
let lo40 = tran4.lo
let det40 = tran4.det
setscale time40
wrdata sense_40.txt sense40
wrdata lo_40.txt lo40
wrdata det_40.txt det40
.endc
.end
