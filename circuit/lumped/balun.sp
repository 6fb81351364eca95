* Errors at f0 are amp_db = 20 log10(|V(p)| / |V(n)|) and phase_deg = angle(V(p)) - angle(-V(n)),
* so a positive phase_deg means that p leads. Either sign is allowed.
*
* The two primaries are in series, so one current drives both secondaries and each output
* depends only on its own secondary, leg and load. Unequal primary halves set the amplitude
* error, and extra leg inductance on the lagging side sets the phase error. Both are exact
* when each output sees rterm in parallel with the chip input given by ccouple, rbase and cbase.
*
* The terminations are 115 ohm rather than 50 ohm because two 50 ohm loads at 0.2 V peak would
* take 0.8 mW, more than the 0.5 mW available at -3 dBm.
.subckt wacod_balun in p n gnd params: amp_db=1.0 phase_deg=2.0 f0=11.5e9
+ lprim=0.7n lsec=1.0n k=0.85 q=10 ctune=0.166p lleg=20p rterm=115
+ ccouple=0.5p rbase=2k cbase=30f

* LOAD AT EACH OUTPUT AT F0
.param omega = {6.283185307179586*f0}
.param gbase = {1/rbase} bbase = {omega*cbase}
.param zchipr = {gbase/(gbase*gbase + bbase*bbase)}
.param zchipi = {-bbase/(gbase*gbase + bbase*bbase) - 1/(omega*ccouple)}
.param yloadr = {1/rterm + zchipr/(zchipr*zchipr + zchipi*zchipi)}
.param yloadi = {-zchipi/(zchipr*zchipr + zchipi*zchipi)}
.param zloadr = {yloadr/(yloadr*yloadr + yloadi*yloadi)}
.param zloadi = {-yloadi/(yloadr*yloadr + yloadi*yloadi)}

* SECONDARY LOOP AND ERROR SPLIT
.param loopr = {omega*lsec/q + zloadr}
.param loopi = {omega*(lsec + lleg) + zloadi}
.param theta = {atan(loopi/loopr)}
.param lead = {max(phase_deg, 0)*0.017453292519943295}
.param lag = {max(-phase_deg, 0)*0.017453292519943295}
.param lextp = {(loopr*tan(theta + lag) - loopi)/omega}
.param lextn = {(loopr*tan(theta + lead) - loopi)/omega}
.param turns = {pow(10, amp_db/20)*cos(theta + lead)/cos(theta + lag)}
.param lhalfp = {lprim*turns}
.param lhalfn = {lprim/turns}

* PRIMARY
ctune in t1 {ctune}
lprimp t1 t2 {lhalfp}
rprimp t2 mid {omega*lhalfp/q}
lprimn mid t3 {lhalfn}
rprimn t3 gnd {omega*lhalfn/q}

* SECONDARIES
lsecp sp gnd {lsec}
rsecp sp lp {omega*lsec/q}
llegp lp p {lleg + lextp}
rtermp p gnd {rterm}
lsecn gnd sn {lsec}
rsecn sn ln {omega*lsec/q}
llegn ln n {lleg + lextn}
rtermn n gnd {rterm}
kp lprimp lsecp {k}
kn lprimn lsecn {k}
.ends wacod_balun
