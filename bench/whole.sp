WACOD whole circuit: start-up search, then rejection and gain
.include $ROOT/circuit/wacod_core.sp
.include $ROOT/circuit/wacod_top.sp

.include $ROOT/bench/harness.sp

vdd vdd 0 {vdd}

* CALIBRATION CLOCK AND RESET
* rising edges at 5 ns + k*20 ns; reset is released at 14 ns, so edges 25 to 125 ns decide bits 5 to 0
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 14n 0 14.1n {vdd})
rrst rstsrc rst_n 50

xtop vdd 0 rf_p rf_n tank trap bc out clk rst_n done c5 c4 c3 c2 c1 c0 wacod_top

.control
set num_threads=1
tran 1p 140n 0

* FIGURES FROM THE DECK
meas tran done_time when v(done)={vdd/2} rise=1
meas tran supply_avg avg i(vdd) from=136n to=140n
meas tran tank_peak max v(tank) from=130n to=140n
meas tran bc_peak max v(bc) from=130n to=140n
meas tran bit5 find v(c5) at=138n
meas tran bit4 find v(c4) at=138n
meas tran bit3 find v(c3) at=138n
meas tran bit2 find v(c2) at=138n
meas tran bit1 find v(c1) at=138n
meas tran bit0 find v(c0) at=138n
* the bridges drive exactly 0 or the supply, so 0.5 V splits them at every corner
let trim = 32*(bit5 gt 0.5) + 16*(bit4 gt 0.5) + 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let clocks = floor((done_time - 5n)/20n) - floor((14n - 5n)/20n)
let supply_ma = -1000*supply_avg
let collector_peak_v = max(tank_peak, bc_peak)
echo "code = $&trim"
echo "clocks = $&clocks"
echo "supply_ma = $&supply_ma"
echo "collector_peak_v = $&collector_peak_v"

* OUTPUT WINDOWS FOR THE POST SCRIPT
* linearize steps at the 1 ps of tran: 10-14 ns (reset, mid-scale) and 136-140 ns (after done)
linearize v(out)
let tmid = time[10000,13999]
let vmid = v(out)[10000,13999]
let tcal = time[136000,139999]
let vcal = v(out)[136000,139999]
setplot new
let time_mid = tran2.tmid
let out_mid = tran2.vmid
setscale time_mid
wrdata out_mid.txt out_mid
setplot new
let time_cal = tran2.tcal
let out_cal = tran2.vcal
setscale time_cal
wrdata out_cal.txt out_cal
.endc
.end
