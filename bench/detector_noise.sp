WACOD detector noise at its output, .noise estimate
* ngspice devices are silent in transient, so this is a small-signal estimate at the idle
* operating point, not a noise transient, with the ring's four switches at their idle gate level.
* The filter's kT/C sets it whatever state the switches are in, since every path to the output
* capacitors is resistive. The comparator, which adds its own input capacitance and bandwidth,
* is left out.
.option sparse                             ; KLU gives wrong .noise results

vdd vdd 0 {vdd}
btk tk 0 v=temper+273.15
rtk tk 0 1k

* RF CORE AND BIAS
* The pair idles undriven, the code is mid-scale and the tank coil is a plain inductor. The
* bench's own resistors make no noise.
xbias vdd 0 rf_p rf_n b1 b2 vbuf idac idet pbias vcm wacod_bias
xrf vdd 0 rf_p rf_n b1 b2 tank idac idet vcm c5 0 0 0 0 0 det_p det_n wacod_rfcore
vc5 c5 0 dc {vdd} ac 1                      ; input of the analysis only
rrfp rf_p 0 50 noisy=0
rrfn rf_n 0 50 noisy=0
ltank vdd tank 0.3n
rbuf vbuf 0 10k noisy=0
ipbias pbias 0 0

* COMPARATOR INPUT WIRING
cwp det_p 0 5f
cwn det_n 0 5f

.control
set num_threads=1
op
noise v(det_p,det_n) vc5 dec 20 1k 100g
let tk = op1.v(tk)
let noise_uv = noise2.onoise_total*1e6
* the filter capacitors' own kT/C, both sides, for comparison
let ktc_uv = 1e6*sqrt(2*1.380649e-23*tk/2.8e-12)
echo "noise_uv = $&noise_uv"
echo "noise_ktc_uv = $&ktc_uv"
.endc
.end
