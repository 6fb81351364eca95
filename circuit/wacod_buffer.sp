* common-emitter output buffer with capacitive tap
.subckt wacod_buffer tank bc out vbuf vss

* TAP
* near 1:4 with the base's own capacitance: about 30 mV at the base for 120 mV of tank swing
xct1 tank bb cap_cmim w=9u l=9u
xct2 bb vss cap_cmim w=11u l=11u
* 1 kohm, one eighth of the replica's, drops the same voltage for the base current
xrbb vbuf bb vss rppd w=0.5u l=1.65u

* BUFFER
* Nx=8 at 6 mA: 0.75 mA an emitter unit keeps ft near its peak and far below ikf (18 mA)
xq3 bc bb be vss npn13G2 Nx=8
* 3 ohm of emitter degeneration keeps the 2f x 3f product, which lands on fin, low
xre be vss vss rsil w=10u l=2.8u

* OUTPUT COUPLING
* 0.3 pF in series with the 50 ohm load, tuned out by the load coil
xco bc out cap_cmim w=14u l=14u

* WIRE LOADS (estimated, removed once drawn)
cw_bc bc vss 5f
.ends wacod_buffer
