.subckt wacod_coil a b params: l=0.3n q=8 f0=23e9 cp=2f
lcoil a loss {l}
* The series loss is fixed, so Q equals q at f0 only
rloss loss b {6.283185307179586*f0*l/q}
cwinding a b {cp}
.ends wacod_coil
