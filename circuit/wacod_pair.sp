* push-push pair with sense resistor and tank capacitor
.subckt wacod_pair vdd tank b1 b2 sense vss

* PAIR
* Nx=2: about 1 mA mean and 4 mA peaks a device at -3 dBm stay under ikf (4.5 mA),
* and the thermal tail rth*cth is near 5 ns
xq1 tank b1 sense vss npn13G2 Nx=2
xq2 tank b2 sense vss npn13G2 Nx=2

* SENSE RESISTOR
* about 15 ohm: 0.24 mV of fundamental a DAC step for the detector, 40 mV DC drop
* contacts and vias in series, counted with Magic's 15 ohm a contact and 9 ohm a Via1:
* 9 contact bars of 11 cuts on each head, 0.15 ohm a head; 64 Via1 on the emitter side,
* 0.14 ohm; the ground side stays on Metal1. 0.44 ohm in all, under 3 % of Rs
xrs sense vss vss rsil w=4u l=8u

* TANK
* resonates the 0.3 nH tank coil, trap branch and buffer tap at 23 GHz
xct tank vss cap_cmim w=14u l=14u
* about 350 ohm across the tank lowers its Q so that 21 to 25 GHz stay within 4 dB
xrt tank vdd vss rppd w=1u l=1.2u
.ends wacod_pair
