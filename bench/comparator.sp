comparator offset after auto-zero, behind the detector's output impedance
.param vid=0 vid_next=0

* MISMATCH BY PART
* Every part is on by default. The offset split by part turns the others off from its
* configuration.
.param mismatch_latch=1 mismatch_switches=1 mismatch_pairs=1 mismatch_rest=1

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS CELL
* Its pair, DAC and detector pins are loaded by their idle currents.
xbias vdd vss rfp rfn b1 b2 vbuf idac idet pbias vcm wacod_bias
rrfp rfp 0 50
rrfn rfn 0 50
cb1 b1 0 1p
cb2 b2 0 1p
ridac idac 0 20k
ridet idet 0 10k

* DETECTOR OUTPUTS
* They idle at vcm, 560 ohm and 2.8 pF a side. The input steps to vid_next at 30 ns, after
* the second decision has been read.
edp dpc 0 vcm 0 1
vdp dp dpc pwl(0 {vid/2} 30n {vid/2} 30.1n {vid_next/2})
edn dnc 0 vcm 0 1
vdn dn dnc pwl(0 {-vid/2} 30n {-vid/2} 30.1n {-vid_next/2})
rdp dp inp 560
cdp inp 0 2.8p
rdn dn inn 560
cdn inn 0 2.8p

* CLOCK
vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clks clk 50

xdut vdd vss inp inn vcm pbias clk comp valid wacod_comparator mismatch_latch={mismatch_latch}
+ mismatch_switches={mismatch_switches} mismatch_pairs={mismatch_pairs} mismatch_rest={mismatch_rest}
ccomp comp 0 5f
cvalid valid 0 5f

.control
save v(comp) v(valid) v(clk) v(vdd) i(vdd) v(xdut.xpre.s1) v(xdut.xpre.s2) v(xdut.xpre.a1p) v(xdut.xpre.a1n)
+ v(xdut.xpre.a2p) v(xdut.xpre.a2n) v(xdut.x2p) v(xdut.x2n) v(xdut.lp) v(xdut.ln)

* Vectors made before the first analysis live in the const plot and survive every reset.
let lowest = -4.096m
let highest = 4.096m
let lo = lowest
let hi = highest
let beyond = 0
let mid = 0
let last = 0
let offset = 0
let undecided = 0
let wrong = 0
let trial = 0
let probe = 0
let decision = 0
let high = vector(2) * 0
let swing = vector(8)
let lead = vector(2) * 0
let found = vector(2) * 0
let timing = vector(7) * 0

* 0.1 MV EITHER SIDE OF ZERO
* Both decisions must be right. The same two trials give the gain of each stage, the
* dividers into stage 2 and the latch, the headroom of both pairs, the valid delay and the
* supply current. The first decision of a trial reads the start-up state alike in both, so
* comp moves one way only at the second, read 5 ns after its clk edge at 25 ns, which leaves
* room for the delay of valid at slow. A third decision, on the opposite input, moves it back
* and gives the lead of comp over valid in the other direction.
while trial < 2
  let probe = 0.1m * (2 * trial - 1)
  let opposite = -probe
  alterparam vid = $&probe
  alterparam vid_next = $&opposite
  reset
  tran 20p 50n
  meas tran valid_read find v(valid) at=30n
  meas tran comp_read find v(comp) at=30n
  if valid_read < 0.6
    let wrong = wrong + 1
  end
  let decision = comp_read gt 0.6
  let high[trial] = decision
  if decision ne (probe gt 0)
    let wrong = wrong + 1
  end
  let a1 = v(xdut.xpre.a1p) - v(xdut.xpre.a1n)
  let x2 = v(xdut.x2p) - v(xdut.x2n)
  let a2 = v(xdut.xpre.a2p) - v(xdut.xpre.a2n)
  let l = v(xdut.lp) - v(xdut.ln)
  meas tran a1_end find a1 at=24.9n
  meas tran x2_end find x2 at=24.9n
  meas tran a2_end find a2 at=24.9n
  meas tran l_end find l at=24.9n
  let swing[4 * trial] = a1_end
  let swing[4 * trial + 1] = x2_end
  let swing[4 * trial + 2] = a2_end
  let swing[4 * trial + 3] = l_end

  * LEAD OF COMP OVER VALID
  * Both are taken at mid-rail after the third strobe. The crossings are measured only when
  * both transitions are there, since a failed meas would keep an old value.
  let half = v(vdd)[0] / 2
  let last = length(v(comp)) - 1
  meas tran strobe when v(clk)=$&half rise=3
  meas tran comp_before find v(comp) at=$&strobe
  meas tran valid_before find v(valid) at=$&strobe
  let turned = (comp_before gt half) ne (v(comp)[last] gt half)
  if turned and valid_before < half and v(valid)[last] > half
    if comp_before > half
      meas tran comp_cross when v(comp)=$&half fall=1 from=$&strobe
    else
      meas tran comp_cross when v(comp)=$&half rise=1 from=$&strobe
    end
    meas tran valid_cross when v(valid)=$&half rise=1 from=$&strobe
    let direction = comp_before lt half
    let lead[direction] = 1e9 * (valid_cross - comp_cross)
    let found[direction] = 1
  end
  let trial = trial + 1
end

* timing and bias of the last trial, kept before the search's runs replace its plot
meas tran clk_edge when v(clk)=0.6 rise=2
meas tran valid_edge when v(valid)=0.6 rise=2
meas tran supply avg i(vdd) from=5n to=25n
meas tran tail1 find v(xdut.xpre.s1) at=24.9n
meas tran drain1 find v(xdut.xpre.a1p) at=24.9n
meas tran tail2 find v(xdut.xpre.s2) at=24.9n
meas tran drain2 find v(xdut.xpre.a2p) at=24.9n
let timing[0] = clk_edge
let timing[1] = valid_edge
let timing[2] = supply
let timing[3] = tail1
let timing[4] = drain1
let timing[5] = tail2
let timing[6] = drain2

* BINARY SEARCH
* The two decisions above bracket the offset: +-0.1 mV when both are right, otherwise the side
* out to 4.096 mV that they point to (the whole range if they contradict each other). The
* search halves the bracket to under 4 uV. A trial within a few uV of the threshold can leave
* the latch undecided. comp then holds the last decision, which is right to the resolution of
* the search, so a few such trials are allowed.
* A search trial reads only the decision, so its step may grow to 100 ps between the clock's
* edges. Against steps of at most 20 ps it kept the offset at tt, slow and fast and in 71 of the
* 90 mismatch samples, moved 18 by one step of the search (3.1 uV) and one by two, and took about
* 40 % less time. The two trials above keep 20 ps for their timing.
if high[1] and (high[0] eq 0)
  let lo = -0.1m
  let hi = 0.1m
end
if (high[1] eq 0) and (high[0] eq 0)
  let lo = 0.1m
end
if high[1] and high[0]
  let hi = -0.1m
end
alterparam vid_next = 0
while hi - lo > 4u
  let mid = (lo + hi) / 2
  alterparam vid = $&mid
  reset
  tran 20p 30n 0 100p
  let last = length(v(comp)) - 1
  if v(valid)[last] < 0.6
    let undecided = undecided + 1
  end
  if v(comp)[last] > 0.6
    let hi = mid
  else
    let lo = mid
  end
end
let offset = (lo + hi) / 2
if undecided > 3
  echo "Error: $&undecided trials ended without a decision"
end
* An offset at either end of the search is not measured: it prints no figure, so the sample fails.
let beyond = (lo eq lowest) or (hi eq highest)

let offset_mv = 1e3 * offset
let gain_stage1 = (swing[4] - swing[0]) / 0.2m
let divider1 = (swing[5] - swing[1]) / (swing[4] - swing[0])
let gain_stage2 = (swing[6] - swing[2]) / (swing[5] - swing[1])
let divider2 = (swing[7] - swing[3]) / (swing[6] - swing[2])
let gain_total = (swing[7] - swing[3]) / 0.2m
let headroom1_mv = 1e3 * (timing[3] - timing[4])
let headroom2_mv = 1e3 * (timing[5] - timing[6])
let valid_delay_ns = 1e9 * (timing[1] - timing[0])
let supply_ua = -1e6 * timing[2]
if beyond
  echo "Error: the offset lies beyond the search's +-4.096 mV"
else
  echo "offset_mv = $&offset_mv"
end
echo "wrong_decisions = $&wrong"
echo "undecided_trials = $&undecided"
echo "gain_stage1 = $&gain_stage1"
echo "divider1 = $&divider1"
echo "gain_stage2 = $&gain_stage2"
echo "divider2 = $&divider2"
echo "gain_total = $&gain_total"
echo "headroom1_mv = $&headroom1_mv"
echo "headroom2_mv = $&headroom2_mv"
echo "valid_delay_ns = $&valid_delay_ns"

* A direction that did not occur prints no lead, so the lead's row fails on a missing figure.
if found[0]
  let comp_lead_fall_ns = lead[0]
  echo "comp_lead_fall_ns = $&comp_lead_fall_ns"
else
  echo "No falling comp with a rising valid after the third strobe"
end
if found[1]
  let comp_lead_rise_ns = lead[1]
  echo "comp_lead_rise_ns = $&comp_lead_rise_ns"
else
  echo "No rising comp with a rising valid after the third strobe"
end
if found[0] and found[1]
  let comp_lead_ns = vecmin(lead)
  echo "comp_lead_ns = $&comp_lead_ns"
end
echo "supply_ua = $&supply_ua"
.endc
.end
