comparator offset after auto-zero, behind the detector's output impedance
.param vid=0

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS BLOCK
vcmsrc cms 0 0.45
rcm cms vcm 10k
ccm vcm 0 10p
ibias pbias 0 10u

* DETECTOR OUTPUTS
vdp dp 0 {0.45 + vid/2}
vdn dn 0 {0.45 - vid/2}
rdp dp inp 1.6k
cdp inp 0 1p
rdn dn inn 1.6k
cdn inn 0 1p

* CLOCK
vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clks clk 50

xdut vdd vss inp inn vcm pbias clk comp valid wacod_comparator
ccomp comp 0 5f
cvalid valid 0 5f

.control
save v(comp) v(valid) v(clk) i(vdd)

* BINARY SEARCH
* Each trial starts from the operating point and runs three decisions; the first two let the
* offset storage settle, comp is read after the third (clk edge at 45 ns).
let lo = -1m
let hi = 1m
let undecided = 0
let step = 0
while step < 12
  let mid = (lo + hi) / 2
  alterparam vid = $&mid
  reset
  tran 50p 47n
  let last = length(v(comp)) - 1
  if v(valid)[last] < 0.6
    let undecided = undecided + 1
  end
  if v(comp)[last] > 0.6
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* TIMING AND CURRENT, LAST TRIAL
meas tran clk_edge when v(clk)=0.6 rise=3
meas tran valid_edge when v(valid)=0.6 rise=3
meas tran supply avg i(vdd) from=25n to=45n
let offset_mv = 1e3 * (lo + hi) / 2
let valid_delay_ns = 1e9 * (valid_edge - clk_edge)
let supply_ua = -1e6 * supply
echo "offset_mv = $&offset_mv"
echo "undecided_trials = $&undecided"
echo "valid_delay_ns = $&valid_delay_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
