* doubler core: the six leaf cells wired, with the trap capacitor
.subckt wacod_core vdd vss rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0

xbias vdd vss rf_p rf_n b1 b2 vbuf idac idet pbias vcm wacod_bias
xdac vdd vss idac c5 c4 c3 c2 c1 c0 b1 b2 wacod_dac
xpair vdd tank b1 b2 sense vss wacod_pair
xdet vdd vss rf_p rf_n sense det_p det_n vcm idet wacod_detector
xcomp vdd vss det_p det_n vcm pbias clk comp valid wacod_comparator
xbuf tank bc out vbuf vss wacod_buffer

* TRAP
* series with the trap coil (0.25 nH, Q 8) to vss: resonant at 11.5 GHz
xctrap tank trap cap_cmim w=22.3u l=22.3u

* WIRE LOADS (estimated, removed once drawn)
cw_det_p det_p vss 5f
cw_det_n det_n vss 5f
cw_vcm vcm vss 5f
.ends wacod_core
