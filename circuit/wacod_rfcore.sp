* RF core: push-push pair with sense resistor and tank capacitor, steering DAC, fundamental detector
.include wacod_pair.sp
.include wacod_dac.sp
.include wacod_detector.sp

.subckt wacod_rfcore vdd vss rf_p rf_n b1 b2 tank idac idet vcm c5 c4 c3 c2 c1 c0 det_p det_n
xdac vdd vss idac c5 c4 c3 c2 c1 c0 b1 b2 wacod_dac
xpair vdd tank b1 b2 sense vss wacod_pair
* the ring's gates and inputs are nets of this cell, so probes reach them in the extracted netlist too
xdet vdd vss rf_p rf_n sense det_p det_n vcm idet g_p g_n rin_p rin_n wacod_detector
.ends wacod_rfcore
