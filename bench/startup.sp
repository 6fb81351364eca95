WACOD start-up: 10 us supply ramp with no drive, then -3 dBm on
.include $ROOT/circuit/lumped/balun.sp
.include $ROOT/circuit/lumped/coil.sp
.include $ROOT/circuit/wacod_core.sp

* SUPPLY RAMP AND DRIVE
* the drive starts 0.5 us after the ramp has ended, at mid-band
vdd vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 sin(0 0.4472 11.5e9 10.5u 0 0)
rsrc src in 50
xbalun in rf_p rf_n 0 wacod_balun f0=11.5e9 ccouple=1p

* COILS AND LOAD
* the tank coil is fed through a 0 V source to read the pair's current
vpair vdd vtank 0
xtank vtank tank wacod_coil l=0.3n f0=23e9
xtrap trap 0 wacod_coil l=0.25n f0=11.5e9
xload vdd bc wacod_coil l=0.6n f0=23e9
rload out 0 50

* CLOCK HELD LOW, MID-SCALE CODE
* the code bits follow the ramping supply through 10 kohm, as the search logic's outputs would
vclk clksrc 0 0
rclk clksrc clk 50
rc5 vdd c5 10k
rc4 c4 0 10k
rc3 c3 0 10k
rc2 c2 0 10k
rc1 c1 0 10k
rc0 c0 0 10k

xcore vdd 0 rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0 wacod_core

.control
set num_threads=1
tran 2p 10.6u 0 10n

* PAIR CURRENT, 50 ns WITH DRIVE
meas tran pair_avg avg i(vpair) from=10.55u to=10.6u
let pair_ma = 1000*pair_avg
echo "pair_ma = $&pair_ma"

* REFERENCE SETTLING
* the reference current shows as the voltage across its resistor; final value just before the drive
meas tran ref_final find v(xcore.xbias.nr) at=10.49u
let error = abs(v(xcore.xbias.nr) - ref_final) - 0.05*ref_final
let outside = (time ge 10u) * (time le 10.49u) * (error gt 0) * (time - 10u)
let settle_ns = abs(1e9*vecmax(outside))
echo "settle_ns = $&settle_ns"
.endc
.end
