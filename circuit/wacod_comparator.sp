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
* Stage 1's source sits a Vsg above vcm, lowest when hot at 1.08 V (0.71 V). Its rhigh loads drop
* about 0.8 of their tt value there and 1.05 of it at slow, so the pair keeps its headroom under
* mismatch at every corner. Stage 2 is clamped to x2cm instead of vcm, which holds its source about
* 0.2 V below vdd.
.subckt wacod_comparator_preamp vdd vss inp inn vcm pbias sel azv azx azl x2p x2n lp ln mismatch_switches=1 mismatch_pairs=1 mismatch_rest=1
xmb pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u mm_ok={mismatch_rest} ; 10.5 uA at 0.66 uA/um, L=1u so that the tails follow it over their own Vds
xmt1 s1 pbias vdd vdd sg13_lv_pmos w=896u l=1u ng=112 as=172.6p ad=170.2p ps=955.2u pd=938.6u mm_ok={mismatch_rest} ; 56 units, 590 uA
xmt2 s2 pbias vdd vdd sg13_lv_pmos w=320u l=1u ng=40 as=63.2p ad=60.8p ps=351.8u pd=335.2u mm_ok={mismatch_rest} ; 20 units, 210 uA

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
xr1p a1p vss vss rhigh w=8u l=11.5u mm_ok={mismatch_rest} ; 2 kohm, 0.58 V at tt, a longer one costs more output resistance than it adds at 1.08 V and 105 C
xr1n a1n vss vss rhigh w=8u l=11.5u mm_ok={mismatch_rest}
xc1p a1p x2p cap_cmim w=23u l=23u mm_ok={mismatch_rest} ; 0.79 pF, about as much as 2 kohm settles in the auto-zero window
xc1n a1n x2n cap_cmim w=23u l=23u mm_ok={mismatch_rest}
xk2d x2p azx x2n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch_switches} ; across the pair, so its charge splits evenly
xk2p x2p azx x2cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches} ; common mode only, small for little charge
xk2n x2n azx x2cm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches}
* The clamps are transmission gates because x2cm reaches 0.8 V, where an NMOS alone barely
* conducts. The PMOS halves sit in a well tied to x2cm to avoid body effect.
xazxb azx azxb vdd vss wacod_comparator_inv
xk2e x2p azxb x2n x2cm sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch_switches} ; each half as wide as its NMOS
xk2q x2p azxb x2cm x2cm sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches}
xk2o x2n azxb x2cm x2cm sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches}

* STAGE 2 COMMON MODE
* Replica of a pair device at its current density under a drop from vdd, about 0.19 V at tt.
* Half of the lower resistor is rppd, so the drop grows when cold and shrinks when hot: x2cm sits
* near 0.44 V at slow, where the NMOS clamps still conduct, and the tail keeps 160 mV at 1.08 V, 105 C.
xr2t vdd r2s vss rhigh w=1u l=11u ; 16 kohm
xm2r x2cm x2cm r2s r2s sg13_lv_pmos w=20u l=0.26u ng=4 as=3.9p ad=3.8p ps=22.8u pd=21.5u ; an eighth of a pair device, 12 uA
xr2g x2cm r2g vss rhigh w=1u l=17.4u ; 25 kohm
xr2h r2g vss vss rppd w=0.5u l=48.2u ; 25 kohm
xc2cm x2cm vss cap_cmim w=20u l=20u ; 0.6 pF against the clamps' charge

* STORAGE START
* x2p and x2n start from the operating point, where the bleeders tie them to x2cm. A fixed .ic
* cannot follow x2cm over the corners, and the clamps correct little of the difference in one
* auto-zero window. The bleeders (about 1 Mohm) lose under 1 % of the signal in a decision.
xb2p x2p vdd x2cm vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xb2n x2n vdd x2cm vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.nodeset v(x2p)={vdd-0.62} v(x2n)={vdd-0.62}

* STAGE 2
xm2p a2n x2p s2 s2 sg13_lv_pmos w=160u l=0.26u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u mm_ok={mismatch_pairs} ; 100 uA a side at 0.63 uA/um, gm/ID near 20
xm2n a2p x2n s2 s2 sg13_lv_pmos w=160u l=0.26u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u mm_ok={mismatch_pairs}
xn2p x2p a2p cap_cmim w=8.7u l=8.7u mm_ok={mismatch_rest} ; 0.11 pF, a little over the opposite gate-drain overlap, which sets the divider near 1 at tt
xn2n x2n a2n cap_cmim w=8.7u l=8.7u mm_ok={mismatch_rest}
xr2p a2p vss vss rppd w=1u l=20.9u mm_ok={mismatch_rest} ; 5.4 kohm, 0.57 V at 105 uA, more costs the pair more output resistance than it adds
xr2n a2n vss vss rppd w=1u l=20.9u mm_ok={mismatch_rest}
xc2p a2p lp cap_cmim w=22u l=22u mm_ok={mismatch_rest} ; 0.73 pF, over ten times the latch input, and it divides the kickback
xc2n a2n ln cap_cmim w=22u l=22u mm_ok={mismatch_rest}
xkld lp azl ln vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch_switches} ; across the pair
xklp lp azl vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches} ; common mode only
xkln ln azl vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u mm_ok={mismatch_switches}
.ends

* STRONGARM LATCH
* Fires while lckb is low. sbb falls when lp is above ln, sab when ln is above lp.
.subckt wacod_comparator_latch vdd vss lp ln lckb sab sbb mismatch=1
xmt t lckb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u mm_ok={mismatch}

* Pairs are split into separate devices: the kit draws one length and width error per instance.
* Split so, the latch alone reads 1.36 mV sigma at its input at ff, 1.08 V, 105 C against 3.05 mV;
* twice every area gave no less at fast, from more kickback into the stage-2 storage.

* INPUT PAIR
xma0 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch} ; 16 a side, 32 um2
xma1 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma2 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma3 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma4 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma5 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma6 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma7 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma8 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma9 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma10 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma11 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma12 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma13 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma14 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xma15 xa lp t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb0 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb1 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb2 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb3 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb4 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb5 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb6 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb7 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb8 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb9 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb10 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb11 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb12 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb13 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb14 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}
xmb15 xb ln t vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok={mismatch}

* PMOS CROSS PAIR
* the former 8u/0.26u device, split in four
xmxa0 oa ob xa vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch} ; 4 a side
xmxa1 oa ob xa vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}
xmxa2 oa ob xa vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}
xmxa3 oa ob xa vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}
xmxb0 ob oa xb vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}
xmxb1 ob oa xb vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}
xmxb2 ob oa xb vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}
xmxb3 ob oa xb vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok={mismatch}

* NMOS CROSS PAIR
* twice the former 4u/0.5u, the largest share of the offset; 16 devices or 1u/1u gave no less
xmna0 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch} ; 8 a side
xmna1 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmna2 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmna3 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmna4 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmna5 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmna6 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmna7 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb0 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb1 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb2 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb3 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb4 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb5 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb6 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}
xmnb7 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={mismatch}

* RESET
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
.ic v(lp)={0.375*vdd} v(ln)={0.375*vdd}
.ends
