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
.subckt wacod_comparator_preamp vdd vss inp inn vcm pbias sel seld azv azx azxd azl azld x2p x2n lp ln
xmb pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u        ; 10 uA at gm/ID near 15, low Vsg leaves the tails headroom
xmt1 s1 pbias vdd vdd sg13_lv_pmos w=156u l=0.5u ng=13 as=31.44p ad=31.44p ps=173.2u pd=173.2u ; 13x, 130 uA, set by input noise
xmt2 s2 pbias vdd vdd sg13_lv_pmos w=120u l=0.5u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u    ; 10x, 100 uA

xsip inp sel g1p vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; about 0.2 kohm, its noise adds to the detector's 1.6 kohm
xsin inn sel g1n vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xdsp g1p seld g1p vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; dummy, half width, on just after the switch opens
xdsn g1n seld g1n vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xszp vcm azv g1p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; auto-zero holds both inputs at vcm, the detector's common mode
xszn vcm azv g1n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The pairs are PMOS, not NMOS as first planned: the inputs sit at vcm near 0.45 V, where an
* NMOS pair would leave its tail no headroom at 1.08 V and -40 C.
xm1p a1n g1p s1 s1 sg13_lv_pmos w=170u l=0.26u ng=34 as=33.8p ad=32.3p ps=193.5u pd=182.9u   ; 65 uA a side at gm/ID near 22
xm1n a1p g1n s1 s1 sg13_lv_pmos w=170u l=0.26u ng=34 as=33.8p ad=32.3p ps=193.5u pd=182.9u
xr1p a1p vss vss rppd w=1u l=38u        ; 10 kohm, output common mode near 0.65 V
xr1n a1n vss vss rppd w=1u l=38u
xc1p a1p x2p cap_cmim w=14.1u l=14.1u   ; 0.3 pF, six times the input of stage 2
xc1n a1n x2n cap_cmim w=14.1u l=14.1u
xk2p x2p azx vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xk2n x2n azx vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2p x2p azxd x2p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; dummy, half width, on just after the clamp opens
xd2n x2n azxd x2n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xm2p a2n x2p s2 s2 sg13_lv_pmos w=114u l=0.26u ng=19 as=22.56p ad=22.56p ps=127.5u pd=127.5u     ; 50 uA a side at gm/ID near 22
xm2n a2p x2n s2 s2 sg13_lv_pmos w=114u l=0.26u ng=19 as=22.56p ad=22.56p ps=127.5u pd=127.5u
xn2p x2p a2p cap_cmim w=6.2u l=6.2u     ; 57 fF cancels the gate-drain overlap of the opposite device
xn2n x2n a2n cap_cmim w=6.2u l=6.2u
xr2p a2p vss vss rppd w=0.5u l=23u      ; 12 kohm, output common mode near 0.6 V
xr2n a2n vss vss rppd w=0.5u l=23u
xc2p a2p lp cap_cmim w=11.5u l=11.5u    ; 0.2 pF, about three times the latch input
xc2n a2n ln cap_cmim w=11.5u l=11.5u
xklp lp azl vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkln ln azl vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdlp lp azld lp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdln ln azld ln vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* STRONGARM LATCH
* Fires while lckb is low. sab falls when lp is above ln, sbb when ln is above lp.
.subckt wacod_comparator_latch vdd vss lp ln lckb sab sbb
xmt t lckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xma1 xa lp t vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; 8 um2 a side for 1.1 mV, two devices average the length mismatch
xma2 xa lp t vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb1 xb ln t vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 xb ln t vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmxa oa ob xa vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; its threshold mismatch comes in behind an integration gain near 2
xmxb ob oa xb vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmna oa ob vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb ob oa vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmra oa lckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrb ob lckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrxa xa lckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrxb xb lckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xia oa sab vdd vss wacod_comparator_inv
xib ob sbb vdd vss wacod_comparator_inv
.ends

.subckt wacod_comparator vdd vss inp inn vcm pbias clk comp valid
xpre vdd vss inp inn vcm pbias sel seld azv azx azxd azl azld x2p x2n lp ln wacod_comparator_preamp
xarm vdd vss lp ln lckb sab sbb wacod_comparator_latch

* SR LATCH
xsq sbb qb q vdd vss wacod_comparator_nand
xsqb sab q qb vdd vss wacod_comparator_nand
xoc1 q compb vdd vss wacod_comparator_inv
xoc2 compb comp vdd vss wacod_comparator_inv

* VALID
* Held from the decision until clk falls. Two extra inverters give comp its setup time.
xvz sab sbb vb z vdd vss wacod_comparator_nand3
xvb ck z vb vdd vss wacod_comparator_nand
xov1 vb vd1 vdd vss wacod_comparator_inv
xov2 vd1 vd2 vdd vss wacod_comparator_inv
xov3 vd2 valid vdd vss wacod_comparator_inv

* CLOCK
xck1 clk clkb vdd vss wacod_comparator_inv
xck2 clkb ck vdd vss wacod_comparator_inv wn=1u wp=2u

* PHASES
xd0 vb d0 vdd vss wacod_comparator_inv
xe1 d0 e1 vdd vss wacod_comparator_delay
xe2 e1 e2 vdd vss wacod_comparator_delay
xe3 e2 e3 vdd vss wacod_comparator_delay
xl2 d0 l2 vdd vss wacod_comparator_delay l=6u c=7u           ; clamps close once the input short has settled

xsel1 d0 e3 sel0 vdd vss wacod_comparator_nor
xsel2 sel0 selb vdd vss wacod_comparator_inv wn=1u wp=2u
xsel3 selb sel vdd vss wacod_comparator_inv wn=1u wp=2u
xsel4 sel seld vdd vss wacod_comparator_inv wn=1u wp=2u
* The input short closes right after the input switches open and opens before they close.
xazv1 d0 e2 azv0 vdd vss wacod_comparator_nor
xazv2 azv0 azv1 vdd vss wacod_comparator_inv
xazv3 azv1 seld azvb vdd vss wacod_comparator_nand
xazv4 azvb azv vdd vss wacod_comparator_inv
xazx1 d0 l2 azxb vdd vss wacod_comparator_nand
xazx2 azxb azx vdd vss wacod_comparator_inv
xazx3 azx azxd vdd vss wacod_comparator_inv
xazl1 e1 l2 azlb vdd vss wacod_comparator_nand
xazl2 azlb azl vdd vss wacod_comparator_inv
xazl3 azl azld vdd vss wacod_comparator_inv

* The latch resets as soon as the decision is held, which keeps its kickback short.
xlk ck vb lckb vdd vss wacod_comparator_nand wn=2u wp=2u
.ends
