* synchronous fundamental detector: LO limiter, switch ring, RC low-pass
.subckt wacod_detector vdd vss rf_p rf_n sense det_p det_n vcm idet g_p g_n rin_p rin_n

* LIMITER BIAS
* idet is PTAT over rppd, so the tail below, and the swing over the rppd loads, follow kT/q.
* The limiter's bases sit at this diode's Vbe plus the 0.22 V drop, which puts about 0.12 V
* across the tail resistor after the 100 mV lower Vbe of the limiter devices.
xqlr idet idet ler vss npn13G2 Nx=1                           ; 20 uA, same emitter as the limiter devices
xrlr ler vss vss rppd w=0.5u l=20.6u                          ; 10.9 kohm with its heads, 0.22 V at 20 uA
xcbl idet vss cap_cmim w=20u l=20u                            ; 0.6 pF, holds the bias against the drive
xrlb1 idet lb1 vss rppd w=0.5u l=5u                           ; 2.7 kohm, far above the base's input at fin
xrlb2 idet lb2 vss rppd w=0.5u l=5u

* LIMITER
* The input network adds only 3 deg of lead, so that the drive's delay is the limiter's own and
* can be matched by the residual path below.
xcl1 rf_p lb1 cap_cmim w=8.2u l=8.2u                          ; 100 fF, most of the drive reaches the base
xcl2 rf_n lb2 cap_cmim w=8.2u l=8.2u
xql1 lo_n lb1 le vss npn13G2 Nx=1                             ; 0.75 mA a side at tt, ft near 380 GHz
xql2 lo_p lb2 le vss npn13G2 Nx=1
xrlt le vss vss rppd w=2.3u l=0.5u                            ; 87 ohm with its heads, 1.5 mA at tt, at the kit's shortest rppd
xrll1 vdd lo_n vss rppd w=1u l=1.45u                          ; 450 ohm with its heads, 0.63 V of swing at tt
xrll2 vdd lo_p vss rppd w=1u l=1.45u

* RING GATE BIAS
* A replica switch at vcm sets the gates' idle level near threshold: about 50 mV above it at tt
* and 30 mV below at slow, where the rail leaves no room higher. The limiter's swing carries the
* gates 0.3 V past threshold at tt and 0.18 V at slow.
xmrep vgb vgb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 20 uA at tt
xrgb vdd vgb vss rhigh w=0.5u l=2.6u                          ; 7.1 kohm from the rail
xcgb vgb vss cap_cmim w=10u l=10u                             ; 0.15 pF
* The gates' mean level shifts when the drive turns on and moves the ring's feedthrough offset,
* so it must recover well inside the first 24 ns.
xrg1 vgb g_p vss rhigh w=0.5u l=1.85u                         ; 5 kohm, 1.6 ns with the coupling below
xrg2 vgb g_n vss rhigh w=0.5u l=1.85u
xcg1 lo_p g_p cap_cmim w=14.1u l=14.1u                        ; 300 fF, about 20 times the ring's gates
xcg2 lo_n g_n cap_cmim w=14.1u l=14.1u

* RESIDUAL DELAY
* Two RC sections from the sense node delay the residual by the limiter's own delay, so that the
* two stay within a few degrees over the corners and the band. Low ohms and large capacitors keep
* their loss against the ring's load small: about 0.7 of the sense node's residual reaches the
* ring's inputs on the drawn core, where the wiring adds 10 to 20 fF to each capacitor.
xrd1 sense sm vss rppd w=8.56u l=0.5u                         ; about 24 ohm with its heads, at the kit's shortest rppd
xcd1 sm vss cap_cmim w=8.94u l=8.94u                          ; 120 fF, sized with the drawn core's wiring
xrd2 sm sd vss rppd w=8.56u l=0.5u
xcd2 sd vss cap_cmim w=8.94u l=8.94u

* LOW-PASSED SENSE
* The second coupling capacitor sees the sense node through 1.3 ns, so that the drive's turn-on
* step in sense DC reaches both ring inputs and leaves no differential step behind.
xrlp sense slp vss rppd w=0.5u l=5u                           ; 2.7 kohm
xclp slp vss cap_cmim w=18u l=18u                             ; 0.49 pF, -38 dB at 10.5 GHz

* SENSE COUPLING
xcs1 sd rin_p cap_cmim w=25.8u l=25.8u                        ; 1 pF, 14 ohm at 11.5 GHz
xcs2 slp rin_n cap_cmim w=25.8u l=25.8u
xrin1 vcm rin_p vss rhigh w=0.5u l=7.4u                       ; 20 kohm, the ring's common mode recovers in tens of ns
xrin2 vcm rin_n vss rhigh w=0.5u l=7.4u

* RING
xmr1 rin_p g_p det_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=1.02p ps=8.3u pd=3.9u ; about 0.5 kohm a side averaged over the drive, light on the residual
xmr2 rin_n g_p det_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=1.02p ps=8.3u pd=3.9u
xmr3 rin_p g_n det_n vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=1.02p ps=8.3u pd=3.9u
xmr4 rin_n g_n det_p vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.14p ad=1.02p ps=8.3u pd=3.9u

* LOW-PASS
* The switches alone make the filter's resistance, so that the comparator's input capacitance,
* which adds to these, still lets the output settle between decisions. 2.8 pF a side brings
* kT/C to 54 uV differential, and the comparator's input lowers it further.
xcf1 det_p vss cap_cmim w=43.2u l=43.2u                       ; 2.8 pF
xcf2 det_n vss cap_cmim w=43.2u l=43.2u
.ends wacod_detector
