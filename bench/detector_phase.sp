WACOD detector drive phase at codes mid-8 and mid+8, comparator as load
.include $ROOT/circuit/wacod_core.sp

.include $ROOT/bench/harness.sp

vdd vdd 0 {vdd}
.csparam supply={vdd}

* CLOCK HELD LOW
vclk clksrc 0 0
rclk clksrc clk 50

* CODE
* 24 in the first run, 40 in the second, each from its own operating point
rc5 c5src c5 50
vc5 c5src 0 0
rc4 c4src c4 50
vc4 c4src 0 {vdd}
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
* Both RF phasors are read over 4 to 6 ns after the drive comes on. Read 20 ns after it, as the
* detector bench does, the phase differs by 0.3 deg at most, and this run costs a quarter of that one.
save v(xcore.xrf.g_p) v(xcore.xrf.g_n) v(xcore.xrf.rin_p) v(xcore.xrf.rin_n)

* CODE 24
tran 1p 6n 4n 2p
linearize v(xcore.xrf.g_p) v(xcore.xrf.g_n) v(xcore.xrf.rin_p) v(xcore.xrf.rin_n)
let lo = v(xcore.xrf.g_p) - v(xcore.xrf.g_n)
let ring = v(xcore.xrf.rin_p) - v(xcore.xrf.rin_n)
wrdata lo_24.txt lo
wrdata rin_24.txt ring

* CODE 40
alter vc5 dc = $&supply
alter vc4 dc = 0
tran 1p 6n 4n 2p
linearize v(xcore.xrf.g_p) v(xcore.xrf.g_n) v(xcore.xrf.rin_p) v(xcore.xrf.rin_n)
let lo = v(xcore.xrf.g_p) - v(xcore.xrf.g_n)
let ring = v(xcore.xrf.rin_p) - v(xcore.xrf.rin_n)
wrdata lo_40.txt lo
wrdata rin_40.txt ring
.endc
.end
