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

* START-UP STATE
* The storage nodes float while clk is low, so the operating point would leave them wherever
* the leakage puts them. They start at vcm, and the logic starts in its clk-low state, which
* also spares the operating point its gmin stepping.
.ic v(xdut.x2p)=0.45 v(xdut.x2n)=0.45 v(xdut.lp)=0.45 v(xdut.ln)=0.45
.nodeset v(pbias)=0.76 v(xdut.xpre.s1)=0.85 v(xdut.xpre.s2)=0.95
.nodeset v(xdut.xpre.a1p)=0.6 v(xdut.xpre.a1n)=0.6 v(xdut.xpre.a2p)=0.6 v(xdut.xpre.a2n)=0.6
.nodeset v(xdut.ck)=0 v(xdut.vb)={vdd} v(xdut.z)=0 v(xdut.d0)=0 v(xdut.e1)=0 v(xdut.e2)=0 v(xdut.e3)=0
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.sab)={vdd} v(xdut.sbb)={vdd}

.control
save v(comp) v(valid) v(clk) i(vdd)

* Vectors made before the first analysis live in the const plot and survive every reset.
let lo = -0.5m
let hi = 0.5m
let mid = 0
let step = 0
let last = 0
let offset = 0
let above = 0
let undecided = 0

* BINARY SEARCH
* A trial within a few uV of the threshold can leave the latch undecided for 5 ns. Its comp is
* then the last decision, which is right to the resolution of the search, so a few such trials
* are allowed.
* Each trial starts from the same state and runs four decisions; the first three let the offset
* storage settle, and comp is read 5 ns after the fourth (clk edge at 65 ns), which leaves a metastable latch time to settle.
while step < 10
  let mid = (lo + hi) / 2
  alterparam vid = $&mid
  reset
  tran 50p 70n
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
let offset = (lo + hi) / 2
if undecided > 3
  echo "Error: $&undecided trials ended without a decision"
end

* ONE DAC STEP ABOVE THE THRESHOLD
* valid delay and supply current, and a check of the sign of comp
let above = offset + 0.15m
alterparam vid = $&above
reset
tran 50p 70n
let last = length(v(comp)) - 1
if v(valid)[last] < 0.6
  echo "Error: no decision one step above the threshold"
end
if v(comp)[last] < 0.6
  echo "Error: comp low one step above the threshold"
end
meas tran clk_edge when v(clk)=0.6 rise=4
meas tran valid_edge when v(valid)=0.6 rise=4
meas tran supply avg i(vdd) from=25n to=65n

let offset_mv = 1e3 * offset
let valid_delay_ns = 1e9 * (valid_edge - clk_edge)
let supply_ua = -1e6 * supply
echo "offset_mv = $&offset_mv"
echo "valid_delay_ns = $&valid_delay_ns"
echo "supply_ua = $&supply_ua"
echo "undecided_trials = $&undecided"
.endc
.end
