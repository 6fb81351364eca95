WACOD start-up: 10 us supply ramp with no drive, then -3 dBm on
.include $ROOT/circuit/wacod_core.sp

.include $ROOT/bench/harness.sp

* SUPPLY RAMP AND DRIVE
* the drive starts 0.5 us after the ramp has ended, at mid-band
.param fin=11.5e9 drive_delay=10.5u
vdd vdd 0 pwl(0 0 10u {vdd})

* The corner at drive-on is a breakpoint that shortens the step there. Without it the 10 ns steps
* of the ramp sample the 11.5 GHz sine at its zeros, and the drive never shows.
vedge edge 0 pwl(0 0 {drive_delay} 0 {drive_delay + 1n} 1)
redge edge 0 1meg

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
meas tran pair_avg avg i(vcoil) from=10.55u to=10.6u
let pair_ma = 1000*pair_avg
echo "pair_ma = $&pair_ma"

* REFERENCE SETTLING
* Each reference shows as the voltage across its own resistor: the beta multiplier (pair and buffer
* replicas), the PTAT cell (DAC unit and limiter) and the flat cell (comparator tails). Its final
* value is read just before the drive; the slowest one's settling is the figure.
meas tran nr_final find v(xcore.xbias.nr) at=10.49u
let nr_error = abs(v(xcore.xbias.nr) - nr_final) - 0.05*nr_final
let nr_outside = (time ge 10u) * (time le 10.49u) * (nr_error gt 0) * (time - 10u)
let settle_nr_ns = abs(1e9*vecmax(nr_outside))
let ref_nr_mv = 1000*nr_final
echo "settle_nr_ns = $&settle_nr_ns"
echo "ref_nr_mv = $&ref_nr_mv"

meas tran pte_final find v(xcore.xbias.pte) at=10.49u
let pte_error = abs(v(xcore.xbias.pte) - pte_final) - 0.05*pte_final
let pte_outside = (time ge 10u) * (time le 10.49u) * (pte_error gt 0) * (time - 10u)
let settle_pte_ns = abs(1e9*vecmax(pte_outside))
let ref_pte_mv = 1000*pte_final
echo "settle_pte_ns = $&settle_pte_ns"
echo "ref_pte_mv = $&ref_pte_mv"

meas tran fte_final find v(xcore.xbias.fte) at=10.49u
let fte_error = abs(v(xcore.xbias.fte) - fte_final) - 0.05*fte_final
let fte_outside = (time ge 10u) * (time le 10.49u) * (fte_error gt 0) * (time - 10u)
let settle_fte_ns = abs(1e9*vecmax(fte_outside))
let ref_fte_mv = 1000*fte_final
echo "settle_fte_ns = $&settle_fte_ns"
echo "ref_fte_mv = $&ref_fte_mv"

let settle_ns = max(settle_nr_ns, max(settle_pte_ns, settle_fte_ns))
echo "settle_ns = $&settle_ns"
.endc
.end
