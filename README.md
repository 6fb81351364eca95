# WACOD

WACOD is a self-calibrating balanced push-push frequency doubler for the local-oscillator chain
of a radio transceiver on IHP SG13G2. It takes 10.5 to 12.5 GHz from a 50 ohm source through a
balun and delivers 21 to 25 GHz into 50 ohms, from one supply of 1.08 to 1.32 V over -40 to
105 C. Two npn13G2 devices run near class B with their collectors joined at a tank tuned to twice
the input frequency, so the fundamental cancels to the extent that the devices are driven alike.
At start-up a six-step successive-approximation search trims the base bias offset between the
two devices. A synchronous detector across the pair's emitter sense resistor tells the search
which device delivers more fundamental, and the DAC steers bias until the in-phase residual is
nulled. What is left is the quadrature residual of the balun's phase error, which a trap at fin
and the tank's selectivity keep more than 51 dB below the output at the best code.

## Block diagram

```
 50R -> balun -> rf_p/rf_n --Cc--> b1/b2 --> Q1/Q2 (wacod_pair) --> tank --coil--> vdd
                   |                 ^          | sense (Rs)          | trap (MIM + coil)
                   | limiter         | steer    v                     v
                   +-----> wacod_detector <-----+               wacod_buffer (high-pass tap) --> out (50R)
                                |  det_p/det_n (2.8 pF)         bc --coil--> vdd
                                v
       clk 50 MHz --> wacod_comparator --comp, valid--> wacod_sar --code--> wacod_dac
```

| Cell | Contents |
|---|---|
| wacod_pair | Q1, Q2 (npn13G2, Nx=2), Rs near 15 ohm (rsil), tank MIM and damping resistor |
| wacod_dac | 6 binary-weighted NMOS sinks (bit k is one device of 2^k unit fingers), steering pairs, input inverters, 5 kohm isolation |
| wacod_detector | HBT limiter at 1.5 mA, ring gate bias from a replica switch, residual delayed by two RC sections to match the limiter, MIM coupling from the sense node (the second through a low-pass), NMOS switch ring into 2.8 pF a side |
| wacod_rfcore | pair, DAC and detector wired as one core; drawn by `layout/wacod_rfcore.py` |
| wacod_bias | three references with start-up: a beta multiplier for the pair replica, a PTAT delta-Vbe cell over rppd for the DAC unit and the limiter, a flat delta-Vbe cell over rsil for the comparator and the buffer replica; base resistors, coupling capacitors, common mode |
| wacod_comparator | two auto-zeroed resistively loaded PMOS preamplifiers with output offset storage, StrongARM latch, NAND SR latch, non-overlapping phases, `valid`; its start-up state is inside the subcircuit |
| wacod_buffer | series MIM tap into a 25 ohm base resistor, common-emitter npn13G2 (Nx=8), 0.17 pF output coupling |
| wacod_core | wacod_rfcore, bias, comparator and buffer wired, with the trap MIM |
| wacod_top | wacod_core and the SAR (`rtl/wacod_sar.sv`) in ngspice d_cosim with Icarus |

The balun, the three coils (tank 0.23 nH, trap 0.24 nH, buffer load 0.54 nH, Q = 8) and the 50 ohm
load are models in `circuit/lumped/`, outside the IP. `bench/harness.sp` puts them around the core
for every bench, with the route inductance from the core's pins to each coil (30 pH to the tank and
the load coil, 25 pH to the trap), which the extraction does not see.

## Ports of wacod_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | in | balun outputs, AC-coupled inside |
| tank, trap, bc | inout | tank coil to vdd, trap coil to vss, buffer load coil to vdd |
| out | out | AC-coupled 2 fin into 50 ohms |
| clk | in | 50 MHz calibration clock |
| rst_n | in | low holds the mid-scale code 100000 and resets the search |
| done | out | high when the search has ended |
| c5 to c0 | out | trim code, for test |

## Results

Every figure below is from schematic transistors, at the corners of the specification, taken from
the table that `signoff run signoff/wacod.toml` wrote (`build/signoff/wacod/spec/table.md`) in the
`.ci/run` of commit 17a697c on a clean clone. That run ended SIGNOFF FAIL for one reason: the
pending row of the improvement row, which an earlier run (commit 97ca791, 5.97 dB at slow, 10.5 GHz)
had missed, no longer covered a failure, and signoff asks for such a row to be removed. It was
removed, and nothing else changed in the circuits or benches. Rows marked not measured are in
`signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at 11.5 GHz: rejection after start-up calibration, typical | at least 45 | 58.517 | dB | tt fin=11500000000.0 | 58.517 | 58.517 | met on the schematic |
| Whole circuit at 11.5 GHz: rejection after calibration under mismatch | at least 45 | 58.516 | dB | tt fin=11500000000.0 sample 3 | 58.516 | 59.619 | met on the schematic |
| Fundamental rejection at the output after calibration, band edges, every corner (main function) | at least 45 | 50.856 | dB | slow fin=12500000000.0 | 50.856 | 58.825 | met on the schematic |
| Rejection gained by calibration over the mid-scale code | at least 6 | 6.3573 | dB | slow fin=10500000000.0 | 6.3573 | 13.409 | met on the schematic |
| Conversion gain at -3 dBm input | at least -10 | -8.2436 | dB | slow fin=12500000000.0 | -8.2436 | -2.9827 | met on the schematic |
| Comparator offset after auto-zero, at the detector output, mean and 3 sigma | at least -0.1, at most 0.1 | 0.09952 | mV | tt, 3sigma of 30 samples | -0.08432 | 0.09952 | met on the schematic |
| Wrong sign decisions four steps either side of the best code | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Distance of the search's final code from the best code, model | at most 4 |  | LSB |  |  |  | not measured |
| Calibration clocks until the search ends, model | at most 8 |  |  |  |  |  | not measured |
| Supply current at typical | at most 12 | 11.076 | mA | tt fin=11500000000.0 | 11.076 | 11.076 | met on the schematic |
| Model against transistors, mid-scale rejection | at most 3 |  | dB |  |  |  | not measured |
| Peak voltage at the pair's collectors | at most 1.5 | 1.4495 | V | fast fin=12500000000.0 | 1.1375 | 1.4495 | met on the schematic |
| Input amplitude imbalance that the end codes null, smaller side | at least 1.5 | 1.6349 | dB | slow | 1.6349 | 3.1479 | met on the schematic |
| Detector drive against the residual's amplitude axis | at most 10 | 4.9014 | deg | slow fin=12500000000.0 | 0.6144 | 4.9014 | met on the schematic |
| Detector output per DAC step at typical | at least 0.1 | 0.1082 | mV | tt fin=12500000000.0 | 0.1082 | 0.1128 | met on the schematic |
| Mean pair current with the -3 dBm drive switched on after a 10 us supply ramp | at least 0.5 | 1.8334 | mA | tt | 1.8334 | 1.9451 | met on the schematic |
| Time from the end of the supply ramp until the bias reference stays within 5% of its final value | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Failures of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Rejection after calibration, stretch | at least 52 | 50.856 | dB | slow fin=12500000000.0 | 50.856 | 58.825 | missed on the schematic (stretch) |
| Rejection held across a 60 C step without recalibration, model | at least 45 |  | dB |  |  |  | not measured (stretch) |
| Rejection at the mid-scale code | no limit | 44.856 | dB | tt fin=10500000000.0 | 38.753 | 51.382 | measured on the schematic (stretch) |
| Third-harmonic rejection after calibration | no limit | 36.156 | dB | tt fin=10500000000.0 | 33.81 | 40.356 | measured on the schematic (stretch) |

At tt and 11.5 GHz the search ends at code 45 in 6 clocks, with 11.08 mA from the supply.
Improvement is 6.36 dB at slow, 10.5 GHz, close to its row: mid-scale already gives 51.4 dB
there and the search ends at code 50. The sign bench of the same run found the best code from the
output phasors at 44 (tt), 52 (slow) and 41 (fast), and printed the detector and preamp noise (a
.noise estimate, since ngspice devices are silent in transient) as 75.6, 72.2 and 100.6 uV rms,
which is 2.08, 3.02 and 2.06 steps at 3 sigma against a margin of 2.05, 3.25 and 2.35 steps four
codes from the best one.

Short core runs at fixed codes on the schematic (`make balun-sign` on commit 53f66c8) give at least 51.6 dB at the
best code at every corner and band edge, with the balun's +2 deg phase error, which left a larger
residual than -2 deg in all six, so the whole bench runs +2 deg. `doc/crossings.md` records each
block's shortest bench at five crossings of the ranges, with three misses that are not mended yet.

### Drawn core

`layout/wacod_rfcore.py` draws the pair with its sense resistor, the DAC in a common-centroid array
with dummies, and the detector with its four ring switches and its limiter pair symmetric, from the
kit's PCells. `signoff run signoff/wacod_rfcore.toml` checks it with the kit's DRC deck, LVS and a
capacitance extraction, and runs the detector bench on the extracted netlist. On a clean clone of
commit 17a697c it ended SIGNOFF PASS in 5 minutes: zero DRC errors, an LVS match, the planted DRC
fault caught, and detector_phase on the extracted core of 0.70 to 6.06 deg over the three corners
and both band edges (worst at fast, 12.5 GHz). The extracted detector gives 0.090 and 0.082 mV a
step at tt, 10.5 and 12.5 GHz, under the 0.1 mV that the detector_gain row asks, where the
schematic gives 0.113 and 0.108 mV, so `signoff/wacod.toml` still simulates the schematic of the
core (pending, layout_core). `make sense-ohms` extracts the core once with resistance and finds
0.604 ohm in series with the 16.2 ohm sense resistor (3.7 %).

![RF core layout](doc/wacod_rfcore.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `make signoff`
runs `signoff run signoff/wacod.toml`, which simulates the benches at the corners of
`signoff/wacod.limits.toml` (a copy of the locked specification limits) and judges each row, then
`signoff run signoff/wacod_rfcore.toml` for the drawn core. The last line of each is the verdict,
and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet,
stand in `signoff/pending` with their reasons, so the verdict is SIGNOFF OPEN.

Two planted faults are checked by the sign-off: `tests/faults/dac_bit5_steering_crossed.patch`
(the top DAC bit's steering gates crossed) must fail the dac_range row, and
`tests/faults/dac_taps_dropped.patch` (substrate taps left out of the DAC array) must fail DRC.

## Run times

Simulation runs at `reltol=1e-3` with `method=gear`. Against `reltol=1e-4`, one whole run each on
the schematic of commit ef29a3e gave the same final code at tt (11.5 GHz), slow (12.5 GHz) and fast
(10.5 GHz); rejection moved 0.13, 0.16 and 0.04 dB, conversion gain 0.10, 0.22 and 0.08 dB, and the
CPU time fell to 56 and 59 % at slow and fast. The gain at slow moved 0.02 dB more than the 0.2 dB
that we allowed, and we kept the setting for its time.

The `.ci/run` of commit 17a697c took 23 minutes on 8 cores for the sign-off of
`signoff/wacod.toml` (the run of 97ca791 took 35 minutes beside other simulations). Wall time of
each run, all started together:

| Bench | Runs | Wall time a run |
|---|---|---|
| whole | 7 corners and band edges, 3 mismatch samples | 6.5 to 11 min |
| sign | 3 | 8 to 9 min |
| dac | 3 | 5 min |
| detector | 6 | 2.3 to 3 min |
| startup | 3 | 2.5 min |
| comparator | 30 samples | 26 to 35 s |

The drawn core's configuration adds about 5 minutes (its six detector runs on the extracted
netlist). `.ci/run` prints the time of every bench run after the sign-off.

## Getting started

A machine needs ngspice 45 with XSPICE and the `ivlng` co-simulation library, Icarus Verilog,
the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Python 3 with
`venv`, and `signoff`. Two commands do the rest on a fresh clone:

```
make whole   # whole circuit at tt, 11.5 GHz: prints rejection_db, gain_db, code and more
make test    # the project's tests (pytest over tests/)
```

Both make a Python environment in `build/venv` and compile the search logic into
`build/logic/wacod_sar.vvp` first. `make signoff` runs the whole sign-off, and `.ci/run` is what CI
runs. Longer runs are make targets outside CI, with their results in `doc/`:

| Target | What it runs |
|---|---|
| `make layout`, `make layout-png` | the RF core's GDS in `build/layout`, and its picture |
| `make sense-ohms` | one extraction with resistance, the sense path's series ohms |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) |
| `make balun-sign` | floor, gain and collector peak at the best code at every corner and band edge, with the balun's phase error at +2 and -2 deg |
| `make detector-check` | the detector's output for the balun's phase error reversed |
| `make comparator-split` | comparator offset by part under mismatch |

## Repository

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a file, `circuit/lumped/` for the balun and coil models |
| rtl/ | the search logic |
| bench/ | ngspice decks of the benches and the harness they share |
| layout/ | the RF core's drawing script, its PCell variants and picture |
| tools/ | sizing table generator, measurement code (DFT, phasor fit, best-code search) and command benches |
| doc/ | design review, design failures, crossings, sizing tables (generated by `tools/gmid_tables.py`) |
| model/ | the Python model, not built yet |
| signoff/ | sign-off configurations, locked limits copies, pending list |
| mk/ | make fragments and the extra corners and benches of the targets outside CI |
| tests/ | pytest tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |

## Deviations from the plan

- The comparator's preamplifiers have PMOS input pairs. The detector ring runs at a common mode
  near 0.45 V, where an NMOS pair would leave its tail no headroom at 1.08 V.
- The balun model terminates each output in 115 ohm, because 0.2 V peak on two 50 ohm loads would
  take 0.8 mW and only 0.5 mW is available at -3 dBm.
- The sense resistor is about 15 ohm instead of 10 ohm, for the detector gain row.
- The comparator's reference is a delta-Vbe over rsil rather than a voltage over rppd, because
  rsil's temperature coefficient cancels the PTAT slope without an op-amp. I times R of the rppd
  loads then moves about 15 % over the corners.
- The detector's filter has no series resistor: the ring's switches set its resistance, so that
  the comparator's input capacitance still lets it settle between decisions.
- The limiter runs at 1.5 mA instead of 0.6 mA to carry the ring's gates past threshold.
