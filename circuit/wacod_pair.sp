* push-push pair with sense resistor and tank capacitor
.subckt wacod_pair tank b1 b2 sense vss

* PAIR
* Nx=2: about 1 mA mean and 4 mA peaks a device at -3 dBm stay under ikf (4.5 mA),
* and the thermal tail rth*cth is near 5 ns
xq1 tank b1 sense vss npn13G2 Nx=2
xq2 tank b2 sense vss npn13G2 Nx=2

* SENSE RESISTOR
* near 10 ohm: 0.16 mV of fundamental a DAC step for the detector, 25 mV DC drop
xrs sense vss vss rsil w=4u l=8u

* TANK CAPACITOR
* resonates the tank coil, trap branch and buffer tap at 23 GHz
xct tank vss cap_cmim w=19u l=19u

* WIRE LOADS (estimated, removed once drawn)
cw_tank tank vss 8f
cw_sense sense vss 4f
.ends wacod_pair
