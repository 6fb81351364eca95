* synchronous fundamental detector: LO limiter, switch ring, RC low-pass
.subckt wacod_detector vdd vss rf_p rf_n sense det_p det_n vcm idet g_p g_n rin_p rin_n

* LIMITER BIAS
* idet comes from the bias cell's PMOS mirror
* 20 uA through an Nx=1 diode and 11 kohm: the diode's Vbe plus 0.22 V puts 0.15 V
* across the tail resistor after the 66 mV lower Vbe of the 12x denser limiter devices
xqlr idet idet ler vss npn13G2 Nx=1
xrlr ler vss vss rppd w=0.5u l=20.6u
xcbl idet vss cap_cmim w=20u l=20u
* 650 ohm with the 45 fF coupling gives about 25 deg of lead at 11.5 GHz, which
* takes back the limiter's own lag so that the ring follows the residual's amplitude axis
xrlb1 idet lb1 vss rppd w=1u l=2.2u
xrlb2 idet lb2 vss rppd w=1u l=2.2u

* LIMITER
* 45 fF from the balun: the base's own capacitance makes a light divider, and 0.1 V
* is enough to switch the pair
xcl1 rf_p lb1 cap_cmim w=5.5u l=5.5u
xcl2 rf_n lb2 cap_cmim w=5.5u l=5.5u
* Nx=1 at 0.25 mA a side: ft near its peak, smallest collector load
xql1 lo_n lb1 le vss npn13G2 Nx=1
xql2 lo_p lb2 le vss npn13G2 Nx=1
* 300 ohm tail, 0.5 mA
xrlt le vss vss rppd w=1u l=1.1u
* 500 ohm loads: 0.25 V a side into about 30 fF of ring gates
xrll1 vdd lo_n vss rppd w=1u l=1.9u
xrll2 vdd lo_p vss rppd w=1u l=1.9u

* RING GATE BIAS
* replica switch at vcm with about 2 uA: the ring's gates idle at its threshold
xmrep vgb vgb vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrgb vdd vgb vss rhigh w=0.5u l=55u
xcgb vgb vss cap_cmim w=10u l=10u
xrg1 vgb g_p vss rhigh w=0.5u l=18u
xrg2 vgb g_n vss rhigh w=0.5u l=18u
xcg1 lo_p g_p cap_cmim w=11.5u l=11.5u
xcg2 lo_n g_n cap_cmim w=11.5u l=11.5u

* SENSE COUPLING
* 1 pF across the sense resistor, ring inputs held at vcm by 100 kohm
xcs1 sense rin_p cap_cmim w=25.8u l=25.8u
xcs2 vss rin_n cap_cmim w=25.8u l=25.8u
xrin1 vcm rin_p vss rhigh w=0.5u l=37u
xrin2 vcm rin_n vss rhigh w=0.5u l=37u

* RING
* 4u x 0.13u: about 1 kohm on, 4 fF of gate a switch
xmr1 rin_p g_p rout_p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 rin_n g_p rout_n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr3 rin_p g_n rout_n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr4 rin_n g_n rout_p vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOW-PASS
* 1.6 kohm and 1 pF a side: pole near 100 MHz
xrf1 rout_p det_p vss rppd w=0.5u l=2.8u
xrf2 rout_n det_n vss rppd w=0.5u l=2.8u
xcf1 det_p vss cap_cmim w=25.8u l=25.8u
xcf2 det_n vss cap_cmim w=25.8u l=25.8u
.ends wacod_detector
