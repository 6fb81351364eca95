* common-emitter output buffer with a high-pass tap from the tank
.subckt wacod_buffer tank bc out vbuf vss

* TAP
* The tap is a series MIM into a 25 ohm base resistor rather than a capacitive divider. Its
* high-pass passes 2fin about 3 dB better than fin.
xct1 tank bb cap_cmim w=11.0u l=11.0u
* one eighth of the replica's, so both base currents drop the same voltage
xrbb vbuf bb vss rsil w=2u l=5.8u

* BUFFER
* Nx=8 at 6 mA: 0.75 mA an emitter unit keeps ft near its peak and far below ikf (18 mA)
xq3 bc bb be vss npn13G2 Nx=8
* 5 ohm of emitter degeneration keeps the 2f x 3f product, which lands on fin, under the
* calibrated floor at mid-band. The 11 um tap MIM buys back part of the gain that it costs; a
* larger one lifts the collector peak over 1.5 V at ff, 1.32 V, -40 C, 10.5 GHz.
xre be vss vss rsil w=10u l=4.67u

* OUTPUT COUPLING
* 0.17 pF in series with the 50 ohm load: with the load coil a high-pass that takes a few dB
* more off fin than off 2fin. Smaller raises bc's swing against the output's.
xco bc out cap_cmim w=10.7u l=10.7u

* WIRE LOADS (estimated, removed once drawn)
cw_bc bc vss 5f
.ends wacod_buffer
