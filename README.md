# WACOD

WACOD is a self-calibrating balanced push-push frequency doubler for the local-oscillator chain
of a radio transceiver on IHP SG13G2. It takes 10.5 to 12.5 GHz from a 50 ohm source through a
balun and delivers 21 to 25 GHz into 50 ohms, from one supply of 1.08 to 1.32 V over -40 to
105 C. Two npn13G2 devices run near class B with their collectors joined at a tank tuned to twice
the input frequency, so the fundamental cancels to the extent that the devices are driven alike.
At start-up a six-step successive-approximation search trims the base bias offset between the
two devices. A synchronous detector across the pair's emitter sense resistor tells the search
which device delivers more fundamental, and the DAC steers bias until the in-phase residual is
nulled. What is left is the quadrature residual of the balun's phase error.

## Block diagram

```
 50R -> balun -> rf_p/rf_n --Cc--> b1/b2 --> Q1/Q2 (wacod_pair) --> tank --coil--> vdd
                   |                 ^          | sense (Rs)          | trap (MIM + coil)
                   | limiter         | steer    v                     v
                   +-----> wacod_detector <-----+               wacod_buffer (C tap) --> out (50R)
                                |  det_p/det_n (RC, 100 MHz)    bc --coil--> vdd
                                v
       clk 50 MHz --> wacod_comparator --comp, valid--> wacod_sar --code--> wacod_dac
```

| Cell | Contents |
|---|---|
| wacod_pair | Q1, Q2 (npn13G2, Nx=2), Rs near 15 ohm, tank MIM and damping resistor |
| wacod_dac | 6 binary-weighted NMOS sinks (bit k is one device of 2^k unit fingers), steering pairs, input inverters, 5 kohm isolation |
| wacod_detector | HBT limiter with phase lead, NMOS switch ring with replica gate bias, MIM coupling across Rs, 1.6 kohm / 1 pF low-pass |
| wacod_bias | beta-multiplier reference with start-up, pair and buffer replicas, base resistors and coupling capacitors, common mode |
| wacod_comparator | two auto-zeroed resistively loaded preamplifiers, StrongARM latch, NAND SR latch, non-overlapping phases, `valid` |
| wacod_buffer | capacitive tap, common-emitter npn13G2 (Nx=8), output coupling capacitor |
| wacod_core | the six cells wired, with the trap MIM |
| wacod_top | wacod_core and the SAR (`rtl/wacod_sar.sv`) in ngspice d_cosim with Icarus |

The balun, the three coils (tank, trap, buffer load, Q = 8) and the 50 ohm load are models in
`circuit/lumped/`, outside the IP.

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

Every figure below is from schematic transistors (no layout is drawn yet), at the corners of the
specification, taken from the table that `signoff run signoff/wacod.toml` wrote
(`build/signoff/wacod/spec/table.md`) in the `.ci/run` of commit 249c47a on a clean clone. That
run ended SIGNOFF FAIL, because the rows improvement and dac_range were not yet on the pending
list. Both were added to `signoff/pending` afterwards with the figures of that run, and nothing
else was changed. Rows marked missed or not measured are in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at 11.5 GHz: rejection after start-up calibration, typical | at least 45 | 59.827 | dB | tt fin=11500000000.0 | 59.827 | 59.827 | met on the schematic |
| Whole circuit at 11.5 GHz: rejection after calibration under mismatch | at least 45 | 58.151 | dB | tt fin=11500000000.0 sample 3 | 58.151 | 59.734 | met on the schematic |
| Fundamental rejection at the output after calibration, band edges, every corner (main function) | at least 45 | 27.245 | dB | fast fin=10500000000.0 | 27.245 | 56.36 | missed on the schematic |
| Rejection gained by calibration over the mid-scale code | at least 6 | -6.4299 | dB | fast fin=10500000000.0 | -6.4299 | 11.135 | missed on the schematic |
| Conversion gain at -3 dBm input | at least -10 | -9.2673 | dB | fast fin=10500000000.0 | -9.2673 | -1.9654 | met on the schematic |
| Comparator offset after auto-zero, at the detector output, mean and 3 sigma | at least -0.1, at most 0.1 | -0.18729 | mV | tt, 3sigma of 30 samples | -0.18729 | 0.18357 | missed on the schematic |
| Wrong sign decisions four steps either side of the best code | at most 0 | 3 |  | fast | 0 | 3 | missed on the schematic |
| Distance of the search's final code from the best code, model | at most 4 |  | LSB |  |  |  | not measured |
| Calibration clocks until the search ends, model | at most 8 |  |  |  |  |  | not measured |
| Supply current at typical | at most 12 | 9.7293 | mA | tt fin=11500000000.0 | 9.7293 | 9.7293 | met on the schematic |
| Model against transistors, mid-scale rejection | at most 3 |  | dB |  |  |  | not measured |
| Peak voltage at the pair's collectors | at most 1.5 | 1.4429 | V | fast fin=12500000000.0 | 1.1399 | 1.4429 | met on the schematic |
| Input amplitude imbalance that the end codes null, smaller side | at least 1.5 |  | dB |  |  |  | not measured |
| Detector drive against the residual's amplitude axis | at most 10 |  | deg |  |  |  | not measured |
| Detector output per DAC step at typical | at least 0.1 | 0.119 | mV | tt fin=12500000000.0 | 0.119 | 0.1254 | met on the schematic |
| Mean pair current with the -3 dBm drive switched on after a 10 us supply ramp | at least 0.5 | 1.7506 | mA | tt | 1.7506 | 1.8069 | met on the schematic |
| Time from the end of the supply ramp until the bias reference stays within 5% of its final value | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Failures of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Rejection after calibration, stretch | at least 52 | 27.245 | dB | fast fin=10500000000.0 | 27.245 | 56.36 | missed on the schematic (stretch) |
| Rejection held across a 60 C step without recalibration, model | at least 45 |  | dB |  |  |  | not measured (stretch) |
| Rejection at the mid-scale code | no limit | 40.146 | dB | tt fin=10500000000.0 | 33.675 | 48.705 | measured on the schematic (stretch) |
| Third-harmonic rejection after calibration | no limit | 36.631 | dB | tt fin=10500000000.0 | 36.631 | 58.331 | measured on the schematic (stretch) |

At tt and 11.5 GHz the search ends at code 43 in 6 clocks. `doc/whole_harmonics.png` (made by
`tools/plot_whole.py` from that run's tt, 11.5 GHz folder) shows the output harmonics at the
mid-scale code and after the search.

![Output harmonics at tt, 11.5 GHz](doc/whole_harmonics.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/wacod.toml` simulates every bench at the corners of `signoff/wacod.limits.toml` (a copy of
the locked specification limits) and judges each row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet, stand in
`signoff/pending` with their reasons, so the verdict is SIGNOFF OPEN.

## Run times

The first whole run at tt (`signoff sim signoff/wacod.toml whole --corner tt`, schematic) took 14
minutes of CPU for 140 ns of simulated time, about 6 s a
simulated ns, on a machine that ran other simulations beside it. The whole bench's time-out is
60 minutes, because a sign-off run starts ten whole runs at once on eight cores. The other benches
take 3 to 6 minutes a run. `.ci/run` prints the time of every bench run after `signoff run`.

## Getting started

A machine needs ngspice 45 with XSPICE and the `ivlng` co-simulation library, Icarus Verilog,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with `venv`, and `signoff`. Two commands do the rest
on a fresh clone:

```
make whole   # whole circuit at tt, 11.5 GHz: prints rejection_db, gain_db, code and more
make test    # the project's tests (pytest over tests/)
```

Both make a Python environment in `build/venv` and compile the search logic into
`build/logic/wacod_sar.vvp` first. `make signoff` runs the whole sign-off, and `.ci/run` is what CI
runs.

## Repository

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a file, `circuit/lumped/` for the balun and coil models |
| rtl/ | the search logic |
| bench/ | ngspice decks of the benches |
| tools/ | sizing table generator, measurement code (DFT, phasor fit, best-code search) and command benches |
| doc/ | design review, design failures, sizing tables (generated by `tools/gmid_tables.py`) |
| model/ | the Python model, not built yet |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | pytest tests, `tests/cases/` for inputs written here |

## Deviations from the plan

- The comparator's preamplifiers have PMOS input pairs. The detector ring runs at a common mode
  near 0.45 V, where an NMOS pair would leave its tail no headroom at 1.08 V.
- The balun model terminates each output in 115 ohm, because 0.2 V peak on two 50 ohm loads would
  take 0.8 mW and only 0.5 mW is available at -3 dBm.
- The sense resistor is about 15 ohm instead of 10 ohm, for the detector gain row.
