Two-tone stand-in for the whole-circuit output windows
.param fin=11.5e9
vmid1 m1 0 sin(0 10m {fin} 0 0 30)
vmid2 mid m1 sin(0 100m {2*fin} 0 0 -50)
vcal1 c1 0 sin(0 1m {fin} 0 0 75)
vcal2 c2 c1 sin(0 100m {2*fin} 0 0 10)
vcal3 cal c2 sin(0 5m {3*fin} 0 0 -20)
rmid mid 0 50
rcal cal 0 50
.control
tran 1p 2.5n 1.2n
wrdata out_mid.txt v(mid)
wrdata out_cal.txt v(cal)
.endc
.end
