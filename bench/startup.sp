WACOD start-up: 10 us supply ramp with no drive, 1.5 us of settling, then -3 dBm on
.include $ROOT/circuit/wacod_core.sp

.include $ROOT/bench/harness.sp

* SUPPLY RAMP AND DRIVE
* the drive starts after the 1.5 us settling window, at mid-band
.param fin=11.5e9 drive_delay=11.5u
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
save i(vcoil) v(xcore.xbias.nr) v(xcore.xbias.pte) v(xcore.xbias.fte)
tran 2p 11.53u 0 10n

* PAIR CURRENT, 20 ns WITH DRIVE
* Read from 10 ns after drive-on, when the whole circuit's mid-scale output is already settled.
* The drive's 60 ns took nearly all of the run's time, so the mean is taken over 230 input periods.
meas tran pair_avg avg i(vcoil) from=11.51u to=11.53u
let pair_ma = 1000*pair_avg
echo "pair_ma = $&pair_ma"

* SETTLING WINDOW
* From the end of the ramp to just before the drive. A branch that never starts, or that is still
* outside 5 % of its final value in the window's last 50 ns, reads 1000 ns past the window.
let window_ns = 1490
let late_ns = window_ns - 50
let beyond_ns = window_ns + 1000

* TYPICAL REFERENCE VOLTAGES
* Final values of this bench at tt (schematic bias cell, extracted RF core). A branch that ends
* under half of its own has not started.
let nr_typical = 0.0839
let pte_typical = 0.0551
let fte_typical = 0.0560

* REFERENCE SETTLING
* Each reference shows as the voltage across its own resistor: the beta multiplier (pair and buffer
* replicas), the PTAT cell (limiter) and the flat cell (DAC unit and comparator tails). The slowest
* one's settling is the figure.
meas tran nr_final avg v(xcore.xbias.nr) from=11.44u to=11.49u
let nr_error = abs(v(xcore.xbias.nr) - nr_final) - 0.05*abs(nr_final)
let nr_outside = (time ge 10u) * (time le 11.49u) * (nr_error gt 0) * (time - 10u)
let nr_last_ns = abs(1e9*vecmax(nr_outside))
let nr_failed = ((nr_final lt 0.5*nr_typical) + (nr_last_ns gt late_ns)) gt 0
let settle_nr_ns = nr_failed*beyond_ns + (1 - nr_failed)*nr_last_ns
let ref_nr_mv = 1000*nr_final
echo "settle_nr_ns = $&settle_nr_ns"
echo "ref_nr_mv = $&ref_nr_mv"

meas tran pte_final avg v(xcore.xbias.pte) from=11.44u to=11.49u
let pte_error = abs(v(xcore.xbias.pte) - pte_final) - 0.05*abs(pte_final)
let pte_outside = (time ge 10u) * (time le 11.49u) * (pte_error gt 0) * (time - 10u)
let pte_last_ns = abs(1e9*vecmax(pte_outside))
let pte_failed = ((pte_final lt 0.5*pte_typical) + (pte_last_ns gt late_ns)) gt 0
let settle_pte_ns = pte_failed*beyond_ns + (1 - pte_failed)*pte_last_ns
let ref_pte_mv = 1000*pte_final
echo "settle_pte_ns = $&settle_pte_ns"
echo "ref_pte_mv = $&ref_pte_mv"

meas tran fte_final avg v(xcore.xbias.fte) from=11.44u to=11.49u
let fte_error = abs(v(xcore.xbias.fte) - fte_final) - 0.05*abs(fte_final)
let fte_outside = (time ge 10u) * (time le 11.49u) * (fte_error gt 0) * (time - 10u)
let fte_last_ns = abs(1e9*vecmax(fte_outside))
let fte_failed = ((fte_final lt 0.5*fte_typical) + (fte_last_ns gt late_ns)) gt 0
let settle_fte_ns = fte_failed*beyond_ns + (1 - fte_failed)*fte_last_ns
let ref_fte_mv = 1000*fte_final
echo "settle_fte_ns = $&settle_fte_ns"
echo "ref_fte_mv = $&ref_fte_mv"

* SLOWEST BRANCH
let settle_ns = max(settle_nr_ns, max(settle_pte_ns, settle_fte_ns))
echo "settle_ns = $&settle_ns"
.endc
.end
