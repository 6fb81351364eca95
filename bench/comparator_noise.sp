comparator noise at the decision, referred to the detector output (.noise estimate)
* Devices are silent in a transient run, so this figure comes from a .noise analysis in the amplify
* phase and is an estimate. clk is held low, so the phase logic starts in the amplify state.
.param srcnoise=1
.option sparse

vdd vdd 0 {vdd}
vss vss 0 0
btk tk 0 v=temper+273.15
rtk tk 0 1k

* BIAS CELL
xbias vdd vss rfp rfn b1 b2 vbuf idac idet pbias vcm wacod_bias
rrfp rfp 0 50
rrfn rfn 0 50
cb1 b1 0 1p
cb2 b2 0 1p
ridac idac 0 20k
ridet idet 0 10k

* DETECTOR OUTPUTS
edp dpc 0 vcm 0 1
vdp dp dpc dc 0 ac 0.5
edn dnc 0 vcm 0 1
vdn dn dnc dc 0 ac 0.5 180
rdp dp inp 560 noisy={srcnoise}
cdp inp 0 2.8p
rdn dn inn 560 noisy={srcnoise}
cdn inn 0 2.8p

* CLOCK HELD LOW
vclk clks 0 0
rclk clks clk 50

xdut vdd vss inp inn vcm pbias clk comp valid wacod_comparator
ccomp comp 0 5f
cvalid valid 0 5f

* STORAGE NODES
* They float in the amplify phase, where gate leakage would move them far from their level in a
* real cycle. These resistors hold them at the auto-zero level and act only below 20 kHz.
rhx2p xdut.x2p vcm 10meg
rhx2n xdut.x2n vcm 10meg
rhlp xdut.lp vcm 10meg
rhln xdut.ln vcm 10meg

.control
op
ac lin 1 2meg 2meg
noise v(xdut.lp, xdut.ln) vdp lin 4000 0.1meg 2g
alterparam srcnoise=0
reset
noise v(xdut.lp, xdut.ln) vdp lin 4000 0.1meg 2g

* OPERATING POINT AND MID-BAND GAIN
let tk = op1.v(tk)
let x2_mv = 1e3 * (op1.v(xdut.x2p) - op1.v(vcm))
let l_mv = 1e3 * (op1.v(xdut.lp) - op1.v(vcm))
let sel = op1.v(xdut.sel)
let gain1 = abs(ac1.v(xdut.x2p) - ac1.v(xdut.x2n))
let gain = abs(ac1.v(xdut.lp) - ac1.v(xdut.ln))

* DENSITIES AT THE LATCH INPUT
* The preamps' own noise is sampled at the end of auto-zero and again at the decision about
* 10 ns later, so it is weighted by 4 sin^2(pi f T). The detector is off the inputs during
* auto-zero and counts once.
let f = noise1.frequency
let own = noise3.onoise_spectrum^2
let source = noise1.onoise_spectrum^2 - own
let cds = 4 * sin(pi * f * 10n)^2
let density = source + own * cds
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let total_v2 = mean(df * (density[1,n-1] + density[0,n-2]) / 2) * (n - 1) / gain^2
let source_v2 = mean(df * (source[1,n-1] + source[0,n-2]) / 2) * (n - 1) / gain^2

* kT/C OF THE CLAMPS
* Each clamp leaves kT/C on its storage node and the next input, both sides.
let cstore1 = 0.79e-12
let cstore2 = 0.73e-12
let ktc_v2 = 2 * 1.380649e-23 * tk * (1 / cstore1 / gain1^2 + 1 / cstore2 / gain^2)

let noise_uv = 1e6 * sqrt(total_v2 + ktc_v2)
let source_uv = 1e6 * sqrt(source_v2)
let ktc_uv = 1e6 * sqrt(ktc_v2)
echo "noise_uv = $&noise_uv"
echo "noise_source_uv = $&source_uv"
echo "noise_ktc_uv = $&ktc_uv"
echo "gain_stage1 = $&gain1"
echo "gain_total = $&gain"
echo "x2_offset_mv = $&x2_mv"
echo "l_offset_mv = $&l_mv"
echo "sel = $&sel"
.endc
.end
