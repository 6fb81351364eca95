* BENCH HARNESS
* Every deck and command bench includes this. The deck sets vdd,
* and signoff or the deck sets fin: a deck that gives no input frequency stops on an undefined
* parameter rather than taking a default.
.include $ROOT/circuit/lumped/balun.sp
.include $ROOT/circuit/lumped/coil.sp
.param balun_amp_db=1.0 balun_phase_deg=2.0 drive_delay=0

* DRIVE
* -3 dBm available from 50 ohm: 0.447 V peak open circuit
vsrc src 0 sin(0 0.4472 {fin} {drive_delay} 0 0)
rsrc src in 50
xbalun in rf_p rf_n 0 wacod_balun f0={fin} ccouple=1p amp_db={balun_amp_db} phase_deg={balun_phase_deg}

* COILS AND ROUTES
* Magic extracts no inductance, so each coil's route is an inductor here: about 1 pH a um of
* narrow wire from the drawn core's pins to the coils
vcoil vdd coil_vdd 0               ; reads the pair's current through the tank coil
xtank coil_vdd tank_route wacod_coil l=0.23n f0=23e9
lroute_tank tank_route tank 30p
xtrap trap_route 0 wacod_coil l=0.24n f0=11.5e9
lroute_trap trap trap_route 25p
xload vdd bc_route wacod_coil l=0.54n f0=23e9
lroute_bc bc_route bc 30p

* LOAD
rload out 0 50
