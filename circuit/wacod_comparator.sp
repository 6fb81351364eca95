* LOGIC GATES
.subckt wacod_comparator_inv a y vdd vss wn=0.5u wp=1u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt wacod_comparator_nand a b y vdd vss wn=1u wp=1u
xmna y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
xmpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
xmpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends

.subckt wacod_comparator_nand3 a b c y vdd vss
xmna y a n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnb n1 b n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnc n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt wacod_comparator_nor a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb y b n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* Non-inverting RC delay between two inverters
.subckt wacod_comparator_delay a y vdd vss l=2u c=2.5u
xi1 a n1 vdd vss wacod_comparator_inv
xr n1 n2 vss rhigh w=0.5u l={l}
xc n2 vss cap_cmim w={c} l={c}
xi2 n2 y vdd vss wacod_comparator_inv
.ends

* PREAMPLIFIERS WITH OUTPUT OFFSET STORAGE
* Every load drops I*R near 0.6 V at tt. pbias sinks a current set by a voltage across an
* rppd resistor, the loads' own type, so I*R moves only about 15 % over the corners.
.subckt wacod_comparator_preamp vdd vss inp inn vcm pbias sel azv azx azl x2p x2n lp ln mismatch_switches=1 mismatch_pairs=1 mismatch_rest=1
xmb pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u mm_ok={mismatch_rest} ; 10 uA at 0.6 uA/um, L=1u so that the tails follow it over their own Vds
xmt1 s1 pbias vdd vdd sg13_lv_pmos w=896u l=1u ng=112 as=172.6p ad=170.2p ps=955.2u pd=938.6u mm_ok={mismatch_rest} ; 56 units, 560 uA
xmt2 s2 pbias vdd vdd sg13_lv_pmos w=320u l=1u ng=40 as=63.2p ad=60.8p ps=351.8u pd=335.2u mm_ok={mismatch_rest} ; 20 units, 200 uA

* INPUT SWITCHES AND SHORT
xsip inp sel g1p vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u mm_ok={mismatch_switches} ; about 0.2 kohm in series with the detector's ring
xsin inn sel g1n vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u mm_ok={mismatch_switches}
xszd g1p azv g1n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch_switches} ; shorts the pair's inputs
xszp vcm azv g1p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch_switches} ; common mode only
xszn vcm azv g1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch_switches}

* STAGE 1
* The pairs are PMOS: the inputs sit at vcm near 0.4 V, where an NMOS pair would leave its
* tail no headroom at 1.08 V and -40 C.
xm1p a1n g1p s1 s1 sg13_lv_pmos w=640u l=0.26u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u mm_ok={mismatch_pairs} ; 280 uA a side at 0.44 uA/um, gm/ID near 22, a longer pair loads the detector too much
xm1n a1p g1n s1 s1 sg13_lv_pmos w=640u l=0.26u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u mm_ok={mismatch_pairs}
xn1p g1p a1p cap_cmim w=14u l=14u mm_ok={mismatch_rest} ; 0.3 pF cancels the gate-drain overlap of the opposite device, which would load the detector
xn1n g1n a1n cap_cmim w=14u l=14u mm_ok={mismatch_rest}
xr1p a1p vss vss rppd w=2u l=15.5u mm_ok={mismatch_rest} ; 2 kohm, 0.56 V at 280 uA, which leaves the pair 130 mV at fast
xr1n a1n vss vss rppd w=2u l=15.5u mm_ok={mismatch_rest}
xc1p a1p x2p cap_cmim w=23u l=23u mm_ok={mismatch_rest} ; 0.79 pF, about as much as 2 kohm settles in the auto-zero window
xc1n a1n x2n cap_cmim w=23u l=23u mm_ok={mismatch_rest}
xk2d x2p azx x2n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch_switches} ; across the pair, so its charge splits evenly
xk2p x2p azx vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches} ; common mode only, small for little charge
xk2n x2n azx vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches}

* STAGE 2
xm2p a2n x2p s2 s2 sg13_lv_pmos w=160u l=0.26u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u mm_ok={mismatch_pairs} ; 100 uA a side at 0.63 uA/um, gm/ID near 20
xm2n a2p x2n s2 s2 sg13_lv_pmos w=160u l=0.26u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u mm_ok={mismatch_pairs}
xn2p x2p a2p cap_cmim w=8.7u l=8.7u mm_ok={mismatch_rest} ; 0.11 pF, a little over the opposite gate-drain overlap, which sets the divider near 1 at tt
xn2n x2n a2n cap_cmim w=8.7u l=8.7u mm_ok={mismatch_rest}
xr2p a2p vss vss rppd w=1u l=23.1u mm_ok={mismatch_rest} ; 6 kohm, 0.6 V at 100 uA
xr2n a2n vss vss rppd w=1u l=23.1u mm_ok={mismatch_rest}
xc2p a2p lp cap_cmim w=22u l=22u mm_ok={mismatch_rest} ; 0.73 pF, over ten times the latch input, and it divides the kickback
xc2n a2n ln cap_cmim w=22u l=22u mm_ok={mismatch_rest}
xkld lp azl ln vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch_switches} ; across the pair
xklp lp azl vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches} ; common mode only
xkln ln azl vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches}
.ends

* STRONGARM LATCH
* Fires while lckb is low. sbb falls when lp is above ln, sab when ln is above lp.
.subckt wacod_comparator_latch vdd vss lp ln lckb sab sbb mismatch=1
xmt t lckb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u mm_ok={mismatch} ; three times the input pair's width
xma1 xa lp t vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u mm_ok={mismatch} ; 16 um2 a side, two devices average the length mismatch, a larger pair kicks back more charge
xma2 xa lp t vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u mm_ok={mismatch}
xmb1 xb ln t vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u mm_ok={mismatch}
xmb2 xb ln t vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u mm_ok={mismatch}
xmxa oa ob xa vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u mm_ok={mismatch} ; 2 um2, larger adds offset, not less
xmxb ob oa xb vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u mm_ok={mismatch}
xmna oa ob vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch} ; 2 um2, larger or longer regenerates too slowly
xmnb ob oa vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmra oa lckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch}
xmrb ob lckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch}
xmrxa xa lckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch}
xmrxb xb lckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch}
xia oa sab vdd vss wacod_comparator_inv
xib ob sbb vdd vss wacod_comparator_inv
.ends

.subckt wacod_comparator vdd vss inp inn vcm pbias clk comp valid mismatch_latch=1 mismatch_switches=1 mismatch_pairs=1 mismatch_rest=1
xpre vdd vss inp inn vcm pbias sel azv azx azl x2p x2n lp ln wacod_comparator_preamp mismatch_switches={mismatch_switches} mismatch_pairs={mismatch_pairs} mismatch_rest={mismatch_rest}
xarm vdd vss lp ln lckb sab sbb wacod_comparator_latch mismatch={mismatch_latch}

* SR LATCH
xsq sbb qb q vdd vss wacod_comparator_nand
xsqb sab q qb vdd vss wacod_comparator_nand
xoc1 q compb vdd vss wacod_comparator_inv
xoc2 compb comp vdd vss wacod_comparator_inv

* VALID
* Held from the decision until clk falls. The RC delay gives comp its setup time at the SAR's
* flip-flops, and the code changes as much later. The resistor is rppd, whose delay spreads
* less over the corners than rhigh's (at fast a rhigh delay was about a third of its value at
* slow, an rppd one over a half).
xvz sab sbb vb z vdd vss wacod_comparator_nand3
xvb ck z vb vdd vss wacod_comparator_nand
xvd1 vb vr vdd vss wacod_comparator_inv
xvr vr vrc vss rppd w=0.5u l=32u ; about 17 kohm, 0.6 ns at fast, where comp then leads valid by 0.7 ns
xvc vrc vss cap_cmim w=5u l=5u ; about 38 fF, as in the first phase delay
xvd2 vrc vbd vdd vss wacod_comparator_inv
xov1 vbd vd1 vdd vss wacod_comparator_inv
xov2 vd1 vd2 vdd vss wacod_comparator_inv
xov3 vd2 valid vdd vss wacod_comparator_inv

* CLOCK
xck1 clk clkb vdd vss wacod_comparator_inv
xck2 clkb ck vdd vss wacod_comparator_inv wn=2u wp=4u

* PHASES
* The stage-1 clamp opens at the falling clk edge and the latch clamp about 2 ns later, so
* stage 2 settles the clamp's charge and stage 1's last settling into its own storage.
xd0 vb d0 vdd vss wacod_comparator_inv
xe1 d0 e1 vdd vss wacod_comparator_delay l=8u c=5u
xe2 e1 e2 vdd vss wacod_comparator_delay
xe3 e2 e3 vdd vss wacod_comparator_delay

xazx1 d0 azxb vdd vss wacod_comparator_inv
xazx2 azxb azx vdd vss wacod_comparator_inv wn=1u wp=2u
xazl1 e1 azlb vdd vss wacod_comparator_inv
xazl2 azlb azl vdd vss wacod_comparator_inv wn=1u wp=2u

xsel1 d0 e3 sel0 vdd vss wacod_comparator_nor
xsel2 sel0 selb vdd vss wacod_comparator_inv wn=1u wp=2u
xsel3 selb sel vdd vss wacod_comparator_inv wn=1u wp=2u
* The input short closes right after the input switches open and opens before they close.
xazv1 d0 e2 azv0 vdd vss wacod_comparator_nor
xazv2 azv0 azv1 vdd vss wacod_comparator_inv
xazv3 azv1 selb azvb vdd vss wacod_comparator_nand
xazv4 azvb azv vdd vss wacod_comparator_inv

* The latch resets as soon as the decision is held, which keeps its kickback short.
xlk ck vb lckb vdd vss wacod_comparator_nand wn=6u wp=6u

* START-UP STATE
* clk-low state of the loops, and the floating storage nodes at the common mode, so that the
* operating point needs neither gmin stepping nor a transient fallback.
.nodeset v(ck)=0 v(clkb)={vdd} v(vb)={vdd} v(z)=0 v(d0)=0 v(e1)=0 v(e2)=0 v(e3)=0
.nodeset v(q)={vdd} v(qb)=0 v(sab)={vdd} v(sbb)={vdd} v(lckb)={vdd}
.ic v(x2p)={0.375*vdd} v(x2n)={0.375*vdd} v(lp)={0.375*vdd} v(ln)={0.375*vdd}
.ends
