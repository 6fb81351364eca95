* 6-bit binary-weighted base bias steering DAC
.subckt wacod_dac vdd vss idac c5 c4 c3 c2 c1 c0 b1 b2

* REFERENCE
* 36 unit fingers take the 10 uA reference, so one unit sinks 0.28 uA
* (0.93 uA/um at L=2u: moderate inversion, gm/ID near 14)
xmref idac idac vss vss sg13_lv_nmos w=10.8u l=2u ng=36 as=3.67p ad=3.67p ps=32.4u pd=32.4u
* holds idac while the bits switch
xcnd idac vss cap_cmim w=18u l=18u

* UNIT SOURCES
* bit k is one device of 2^k fingers of the 0.3u x 2u unit, so its mismatch scales with area
xms0 t0 idac vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xms1 t1 idac vss vss sg13_lv_nmos w=0.6u l=2u ng=2 as=0.2p ad=0.2p ps=2.2u pd=2.2u
xms2 t2 idac vss vss sg13_lv_nmos w=1.2u l=2u ng=4 as=0.41p ad=0.41p ps=4.0u pd=4.0u
xms3 t3 idac vss vss sg13_lv_nmos w=2.4u l=2u ng=8 as=0.82p ad=0.82p ps=7.6u pd=7.6u
xms4 t4 idac vss vss sg13_lv_nmos w=4.8u l=2u ng=16 as=1.63p ad=1.63p ps=14.8u pd=14.8u
xms5 t5 idac vss vss sg13_lv_nmos w=9.6u l=2u ng=32 as=3.26p ad=3.26p ps=29.2u pd=29.2u

* STEERING
* a set bit pulls its current from the b1 side, so a higher code lowers b1 against b2
xmp0 op d0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0 on e0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 op d1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 on e1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 op d2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 on e2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 op d3 t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 on e3 t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4 op d4 t4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4 on e4 t4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp5 op d5 t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn5 on e5 t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT INVERTERS
* two in a row give each bit and its complement, minimum size
xia0 e0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib0 e0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xic0 d0 e0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid0 d0 e0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xia1 e1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib1 e1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xic1 d1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid1 d1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xia2 e2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib2 e2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xic2 d2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid2 d2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xia3 e3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib3 e3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xic3 d3 e3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid3 d3 e3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xia4 e4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib4 e4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xic4 d4 e4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid4 d4 e4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xia5 e5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xib5 e5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xic5 d5 e5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xid5 d5 e5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* ISOLATION
* 5 kohm keeps the steering nodes' capacitance and switching kicks off the RF bases;
* its own drop (up to 90 mV) is on the DAC side and moves no base voltage
xrip op b1 vss rppd w=0.5u l=9.3u
xrin on b2 vss rppd w=0.5u l=9.3u
.ends wacod_dac
