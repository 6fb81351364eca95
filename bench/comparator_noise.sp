comparator input noise in the amplify phase, estimated from .noise
* ngspice devices are silent in transient, so this number is an estimate from a .noise analysis,
* not a simulated decision. The preamps and the latch input sit at their amplify-phase operating
* point behind the detector's 1.6 kohm and 1 pF.
.param srcnoise=1
.option sparse                             ; KLU gives wrong .noise results

vdd vdd 0 {vdd}
vss vss 0 0
btk tk 0 v=temper+273.15
rtk tk 0 1k

* BIAS BLOCK
vcmsrc cms 0 0.45
rcm cms vcm 10k
ccm vcm 0 10p
ibias pbias 0 10u

* DETECTOR OUTPUTS
vdp dp 0 dc 0.45 ac 0.5
vdn dn 0 dc 0.45 ac 0.5 180
rdp dp inp 1.6k noisy={srcnoise}
cdp inp 0 1p
rdn dn inn 1.6k noisy={srcnoise}
cdn inn 0 1p

* AMPLIFY PHASE
vsel sel 0 {vdd}
vseld seld 0 0
vazv azv 0 0
vazx azx 0 0
vazxd azxd 0 {vdd}
vazl azl 0 0
vazld azld 0 {vdd}
vlckb lckb 0 {vdd}
xpre vdd vss inp inn vcm pbias sel seld azv azx azxd azl azld x2p x2n lp ln wacod_comparator_preamp
xarm vdd vss lp ln lckb sab sbb wacod_comparator_latch

* The storage nodes float in the amplify phase. These resistors give them their auto-zero level
* in the operating point and act only below 100 kHz.
rbx2p x2p vcm 10meg
rbx2n x2n vcm 10meg
rblp lp vcm 10meg
rbln ln vcm 10meg

.control
* GAIN AT MID BAND
ac lin 1 2meg 2meg
op
noise v(lp,ln) vdp lin 4000 0.1meg 2g
alterparam srcnoise=0
reset
noise v(lp,ln) vdp lin 4000 0.1meg 2g

let gain1 = abs(ac1.v(x2p) - ac1.v(x2n))
let gain = abs(ac1.v(lp) - ac1.v(ln))
let tk = op1.v(tk)
let f = noise1.frequency
let own = noise3.onoise_spectrum^2
let source = noise1.onoise_spectrum^2 - own

* Auto-zero samples the preamps' own noise about 10 ns before the decision, so their part is
* weighted by 4 sin^2(pi f T). The detector's resistors are switched off during auto-zero.
let cds = 4 * sin(pi * f * 10n)^2
let density = source + own * cds
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let area = df * (density[1,n-1] + density[0,n-2]) / 2
let amplify_v2 = mean(area) * (n - 1) / gain^2
let source_v2 = mean(df * (source[1,n-1] + source[0,n-2]) / 2) * (n - 1) / gain^2

* kT/C OF THE STORAGE CAPACITORS (0.3 AND 0.2 PF), BOTH SIDES
let cstore1 = 0.3e-12
let cstore2 = 0.2e-12
let ktc_v2 = 2 * 1.380649e-23 * tk * (1 / cstore1 / gain1^2 + 1 / cstore2 / gain^2)

let noise_uv = 1e6 * sqrt(amplify_v2 + ktc_v2)
let source_uv = 1e6 * sqrt(source_v2)
let ktc_uv = 1e6 * sqrt(ktc_v2)
echo "noise_uv = $&noise_uv"
echo "noise_source_uv = $&source_uv"
echo "noise_ktc_uv = $&ktc_uv"
echo "gain_stage1 = $&gain1"
echo "gain_total = $&gain"
.endc
.end
