* doubler core: RF core, bias, comparator and buffer wired, with the trap capacitor
.subckt wacod_core vdd vss rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0

xbias vdd vss rf_p rf_n b1 b2 vbuf idac idet pbias vcm wacod_bias
xrf vdd vss rf_p rf_n b1 b2 tank idac idet vcm c5 c4 c3 c2 c1 c0 det_p det_n wacod_rfcore
xcomp vdd vss det_p det_n vcm pbias clk comp valid wacod_comparator
xbuf tank bc out vbuf vss wacod_buffer

* TRAP
* series with the trap coil (0.24 nH and 25 pH of route, Q 8) to vss: resonant near 11.7 GHz,
* above mid-band, which balances slow at 12.5 GHz against fast at 10.5 GHz
xctrap tank trap cap_cmim w=21.3u l=21.3u

* WIRE LOADS (estimated, removed once drawn)
* The drawn core's own nets carry none: its extraction measures them. The tank's estimate moved
* here, and the sense node (15 ohm) and the DAC's steering nodes (DC behind 5 kohm) lost theirs,
* where a few fF change nothing.
cw_tank tank vss 8f
cw_det_p det_p vss 5f
cw_det_n det_n vss 5f
cw_vcm vcm vss 5f
.ends wacod_core
