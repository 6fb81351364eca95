WACOD whole circuit: start-up search, then rejection and gain
.include $ROOT/circuit/wacod_core.sp
.include $ROOT/circuit/wacod_top.sp

.include $ROOT/bench/harness.sp

vdd vdd 0 {vdd}

* INTEGRATION
* The trapezoidal rule with internal steps of at most 2 ps, tran's fourth argument; the
* co-simulation holds trtol at 1. The core runs use the same (tools/core_runs.py, INTEGRATION).
.option method=trap

* CALIBRATION CLOCK AND RESET
* Rising edges at clock_delay + k*20 ns. Reset is released at 2 ns, so the edge at 5 ns only
* auto-zeroes the comparator on mid-scale and the edges at 25 to 125 ns decide bits 5 to 0.
* A second reset pulse (pulse_start, pulse_width) is placed past the run unless it is moved.
.param release=2n clock_delay=5n pulse_start=1 pulse_width=0.5n stop=140n
.csparam clock_delay={clock_delay}
.csparam stop={stop}
vclk clksrc 0 pulse(0 {vdd} {clock_delay} 100p 100p 9.9n 20n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 {release} 0 {release+0.1n} {vdd}
+ {pulse_start} {vdd} {pulse_start+0.1n} 0 {pulse_start+pulse_width} 0 {pulse_start+pulse_width+0.1n} {vdd})
rrst rstsrc rst_n 50

xtop vdd 0 rf_p rf_n tank trap bc out clk rst_n done c5 c4 c3 c2 c1 c0 wacod_top

.control
set num_threads=1
* Only the measured nodes are kept: every vector of the extracted core at 140k points (gear held
* to 1 ps) took 1.6 GB a run, and ten of these run at once in the sign-off.
save v(vdd) v(out) v(tank) v(bc) v(done) v(rst_n) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
tran 1p $&stop 0 2p

* FIGURES FROM THE DECK
let settled = stop - 2n
let tail_start = stop - 4n
let peak_start = stop - 10n
meas tran release_time when v(rst_n)={vdd/2} rise=last
meas tran done_time when v(done)={vdd/2} rise=1
meas tran supply_avg avg i(vdd) from=$&tail_start to=$&stop
meas tran tank_peak max v(tank) from=$&peak_start to=$&stop
meas tran bc_peak max v(bc) from=$&peak_start to=$&stop
meas tran bit5 find v(c5) at=$&settled
meas tran bit4 find v(c4) at=$&settled
meas tran bit3 find v(c3) at=$&settled
meas tran bit2 find v(c2) at=$&settled
meas tran bit1 find v(c1) at=$&settled
meas tran bit0 find v(c0) at=$&settled
* the bridges drive exactly 0 or the supply, so 0.5 V splits them at every corner
let trim = 32*(bit5 gt 0.5) + 16*(bit4 gt 0.5) + 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let clocks = floor((done_time - clock_delay)/20n) - floor((release_time - clock_delay)/20n)
let supply_ma = -1000*supply_avg
let collector_peak_v = max(tank_peak, bc_peak)
echo "code = $&trim"
echo "clocks = $&clocks"
echo "supply_ma = $&supply_ma"
echo "collector_peak_v = $&collector_peak_v"

* OUTPUT WINDOWS FOR THE POST SCRIPT
* The simulator's own time points over 10-14 ns (reset, mid-scale) and the last 4 ns (after
* done). The steps are uneven, so each window is cut by time, and the post script resamples it
* with cubics: linear interpolation onto tran's 1 ps grid read the gain 0.06 dB lower.
* (time lt t) is 1 at each point before t, so its mean times the length counts those points.
let mid_first = floor(mean(time lt 10n) * length(time) + 0.5)
let mid_last = floor(mean(time le 14n) * length(time) + 0.5) - 1
let cal_first = floor(mean(time lt tail_start) * length(time) + 0.5)
let cal_last = length(time) - 1
let tmid = time[mid_first,mid_last]
let vmid = v(out)[mid_first,mid_last]
let tcal = time[cal_first,cal_last]
let vcal = v(out)[cal_first,cal_last]

* the mid-scale window must see code 32 throughout, or its rejection is of another code
let window_code = 32*(v(c5) gt 0.5) + 16*(v(c4) gt 0.5) + 8*(v(c3) gt 0.5) + 4*(v(c2) gt 0.5) + 2*(v(c1) gt 0.5) + (v(c0) gt 0.5)
let midscale_code_min = vecmin(window_code[mid_first,mid_last])
let midscale_code_max = vecmax(window_code[mid_first,mid_last])
echo "midscale_code_min = $&midscale_code_min"
echo "midscale_code_max = $&midscale_code_max"

setplot new
let time_mid = tran1.tmid
let out_mid = tran1.vmid
setscale time_mid
wrdata out_mid.txt out_mid
setplot new
let time_cal = tran1.tcal
let out_cal = tran1.vcal
setscale time_cal
wrdata out_cal.txt out_cal
.endc
.end
