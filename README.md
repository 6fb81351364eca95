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
| wacod_bias | three references with start-up: a beta multiplier for the pair replica, a PTAT delta-Vbe cell over rppd for the limiter, a flat delta-Vbe cell over rsil for the DAC unit, the comparator and the buffer replica; base resistors, coupling capacitors, common mode |
| wacod_comparator | two auto-zeroed resistively loaded PMOS preamplifiers with output offset storage, StrongARM latch, NAND SR latch, non-overlapping phases, `valid` delayed so that `comp` leads it by at least 0.5 ns; its start-up state is inside the subcircuit |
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
| rst_n | in | low holds the mid-scale code 100000 and resets the search; the first `valid` after the release only auto-zeroes the comparator on that code, and bits 5 to 0 are decided at the second to seventh. It must stay low until vdd has been within its range for at least 1 us with the drive on, because a release while the bias settles can end the search far from the best code |
| done | out | high when the search has ended |
| c5 to c0 | out | trim code, for test |

## Results

Every figure below comes from the `.ci/run` of commit e8e3cfd on a clean clone, on 26 December
2026 (80 min 14 s on 8 cores that take 2.4 times the CPU time of those of the earlier runs). `signoff/wacod.toml` simulates the
extracted netlist of `wacod_rfcore` (pair, DAC and detector, capacitance extraction) with the
schematics of the bias, comparator and buffer beside it, at the corners of the specification. The
table is the one that signoff wrote (`build/signoff/wacod/spec/table.md`). signoff's own status
words say "on the schematic" for every mixed netlist, so they are replaced here by what was
simulated. `signoff/wacod_rfcore.toml` ended SIGNOFF PASS. `signoff/wacod.toml` ended SIGNOFF OPEN:
its one failed row, the comparator offset at fast, stands in `signoff/pending`. 288 tests passed
and the five planted faults were caught. The comparator bench holds only the bias and the comparator, behind a fixed 560 ohm
and 2.8 pF that stand for the detector, so its offset and lead rows stay schematic figures. The
model rows come from `model/wacod_model.py` with parameters from short runs of the extracted core
at each corner. `doc/datasheet.md` gives the same figures by parameter, with the curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at 11.5 GHz: rejection after start-up calibration, typical | at least 45 | 58.835 | dB | tt fin=11500000000.0 | 58.835 | 58.835 | met, extracted core |
| Whole circuit at 11.5 GHz: rejection after calibration under mismatch | at least 45 | 58.638 | dB | tt fin=11500000000.0 sample 3 | 58.638 | 59.89 | met, extracted core |
| Fundamental rejection at the output after calibration, band edges, every corner (main function) | at least 45 | 49.815 | dB | slow fin=12500000000.0 | 49.815 | 58.488 | met, extracted core |
| Rejection gained by calibration over the mid-scale code, band edges and centre | at least 6 | 7.5259 | dB | slow fin=10500000000.0 | 7.5259 | 12.737 | met, extracted core |
| Conversion gain at -3 dBm input | at least -10 | -9.6651 | dB | slow fin=12500000000.0 | -9.6651 | -4.8629 | met, extracted core |
| Comparator offset after auto-zero, at the detector output, mean and 3 sigma | at least -0.1, at most 0.1 | -0.13104 | mV | fast, 3sigma of 30 samples | -0.13104 | 0.12541 | missed on the schematic (bias and comparator alone) |
| Wrong sign decisions four steps either side of the best code | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Distance of the search's final code from the best code, worst over offset signs, noise and the null's place within a step, band edges, model | at most 4 | 4 | LSB | tt fin=12500000000.0 | 3 | 4 | met, model with parameters from the extracted core |
| Calibration clocks until the search ends, band edges, model | at most 8 | 7 |  | tt fin=10500000000.0 | 7 | 7 | met, model with parameters from the extracted core |
| Supply current at typical | at most 12 | 10.456 | mA | tt fin=11500000000.0 | 10.456 | 10.456 | met, extracted core |
| Model against transistors, mid-scale rejection predicted from block parameters, band edges | at most 3 | 0.5867 | dB | tt fin=10500000000.0 | 0.5618 | 0.5867 | met, model with parameters from the extracted core |
| Peak voltage at the pair's collectors | at most 1.5 | 1.4093 | V | fast fin=12500000000.0 | 1.1236 | 1.4093 | met, extracted core |
| Input amplitude imbalance that the end codes null, smaller side | at least 1.5 | 1.8749 | dB | slow | 1.8749 | 2.5587 | met, extracted core |
| Detector drive against the residual's amplitude axis | at most 10 | 4.4935 | deg | fast fin=10500000000.0 | 1.1292 | 4.4935 | met, extracted core |
| Detector output per DAC step at typical | at least 0.1 | 0.1019 | mV | tt fin=12500000000.0 | 0.1019 | 0.1102 | met, extracted core |
| Mean pair current with the -3 dBm drive switched on after a 10 us supply ramp | at least 0.5 | 1.4321 | mA | tt | 1.4321 | 1.5596 | met, extracted core |
| Time from the end of the supply ramp until the bias reference stays within 5% of its final value | at most 1000 | 0 | ns | tt | 0 | 0 | met, extracted core |
| Failures of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met in Icarus |
| Worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 | 0.2001 | ns | tt | 0.2001 | 0.2001 | met, routed by OpenROAD |
| Worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 | 0.1796 | ns | tt | 0.1796 | 0.1796 | met, routed by OpenROAD |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met, routed by OpenROAD |
| Rejection after calibration, stretch | at least 52 | 49.815 | dB | slow fin=12500000000.0 | 49.815 | 58.488 | missed, extracted core (stretch) |
| Rejection held across a 60 C step without recalibration, band edges, model | at least 45 | 49.937 | dB | slow fin=12500000000.0 | 49.937 | 58.782 | met, model with parameters from the extracted core (stretch) |
| Rejection at the mid-scale code | no limit | 45.099 | dB | tt fin=10500000000.0 | 38.043 | 50.962 | measured, extracted core (stretch) |
| Third-harmonic rejection after calibration | no limit | 36.209 | dB | tt fin=10500000000.0 | 33.223 | 38.184 | measured, extracted core (stretch) |
| Lead of comp over valid at the comparator, worse decision direction | at least 0.5 | 0.69583 | ns | fast | 0.69583 | 1.3938 | met on the schematic (bias and comparator alone) |
| Wrong comparator decisions at +-0.1 mV on the detector output, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic (bias and comparator alone) |
| Rejection gained over the mid-scale code at the best code, 11.5 GHz, fixed-code runs at reltol 1e-4 | at least 6 | 7.1042 | dB | tt fin=11500000000.0 | 7.1042 | 7.1042 | met, extracted core |
| Rejection at the search's worst final code over offset signs and noise, model | at least 45 | 47.061 | dB | slow fin=12500000000.0 | 47.061 | 57.157 | met, model with parameters from the extracted core |


The whole bench releases reset at 2 ns, before its first clock edge, so the edge at 5 ns only
auto-zeroes the comparator on mid-scale, the edges at 25 to 125 ns decide bits 5 to 0, and the run
still ends at 140 ns with the mid-scale window (10 to 14 ns) on code 32 throughout. At tt and
11.5 GHz the search ends at code 45 after 7 clocks (one auto-zero and six decisions) with 58.8 dB of
rejection, from 51.2 dB at mid-scale, and 10.46 mA from the supply. `comp` leads `valid` by 0.70 ns
at fast, 0.91 ns at tt and 1.39 ns at slow. The start-up bench finds every reference within 5 % of
its final value by the end of a 10 us supply ramp at every corner. Improvement is at least 7.53 dB,
at slow, 10.5 GHz, and 7.60 dB at tt, 11.5 GHz, where the trap leaves the least in-phase residual
at mid-scale; the floor bench's fixed-code runs at reltol 1e-4 give 7.10 dB there. The sign bench of the same run found the best
code from the output phasors at 44 (tt), 48 (slow) and 43 (fast), and printed the detector and
preamp noise (a .noise estimate, since ngspice devices are silent in transient) as 73.4, 70.4 and
87.7 uV rms, which is 2.09, 2.51 and 2.18 steps at 3 sigma against a margin of 2.93, 3.00 and
3.23 steps four codes from the best one. The detector bench gives 0.102 to 0.110 mV a step at tt,
0.083 to 0.090 at slow and 0.115 to 0.126 at fast, with a feedthrough offset of -0.62 to -0.66,
-1.22 to -1.25 and -0.27 to -0.31 steps, and reads the balun at the core's pins as 0.98 to 1.00 dB
and 2.36 to 2.50 deg. The DAC unit comes from the flat reference, so the residual per step at the
sense node is 0.174 to 0.177, 0.226 to 0.229 and 0.273 to 0.278 mV at slow, tt and fast.

The model bench takes the sense node's fundamental at mid-scale and with each bit flipped, one
device's fundamental (from the balun's phase error reversed), the detector's gain, lead and
feedthrough (from a step from code 32 to 48), the comparator's systematic offset and the .noise
estimate of the decision noise, and runs the search clock by clock as `rtl/wacod_sar.sv` does, at
both band edges. Its nominal search ends on codes 44 and 45 at tt, 46 at slow and 43 at fast
(10.5 and 12.5 GHz). Over both offset signs and 3 sigma of noise it ends at most 4, 4 and 3 codes
from its best code (45 and 46, 48, 44), and 2, 3 and 2 codes without the noise, so the search row
is met with no code to spare at slow and at tt, 12.5 GHz. The rejection at the worst final code is
at least 47.06 dB, at slow, 12.5 GHz. At tt the model's mid-scale rejection is 45.39 and 43.02 dB
against 44.80 and 42.46 dB for the whole circuit held at mid-scale. The logic bench found no
failure over the 64 null codes, the reset test no unknown output, and the SAR routed by the PDK's
stock OpenROAD flow has 0.200 ns of setup and 0.180 ns of hold slack over the slow and fast corners
with a 5 % derate, with no routing or DRC violation. The constraints let `comp` arrive as late as
0.70 ns before the `valid` edge that clocks the SAR, the comparator bench's lead at fast.

On the schematic core (sign-off run of commit 17a697c, before the drawing and the halved idle
current of the pair) every binding row that has a bench was met: rejection 50.9 to 58.8 dB,
improvement at least 6.36 dB, gain at least -8.24 dB, dac_range at least 1.63 dB. Short core runs
at fixed codes on the schematic (`make balun-sign` on commit 53f66c8) gave at least 51.6 dB at the
best code at every corner and band edge, with the balun's +2 deg phase error, which left a larger
residual than -2 deg in all six, so the whole bench runs +2 deg. On the extracted core of commit
bcfee20 the floor bench gives 50.6 dB at slow, 12.5 GHz and 51.7 to 58.1 dB elsewhere.
`doc/crossings.md` records each block's shortest bench at five crossings of the ranges on the
extracted core (`make crossings` on commit f0e8ed8), with two misses that are not mended yet:
-12.94 dB of gain at ss, 105 C, 1.08 V, 12.5 GHz, and the detector's gain under 0.1 mV a step at
two crossings. Calibration gains at least 6.54 dB there, and the collector peak stays at or under
1.495 V.

### Drawn core

`layout/wacod_rfcore.py` draws the pair with its sense resistor, the DAC in a common-centroid array
with dummies, and the detector with its four ring switches and its limiter pair symmetric, from the
kit's PCells. The DAC's isolation resistors sit beside the pair as mirror images, so that b1 and b2
carry short, equal wiring, and the limiter's bases share one track span. `signoff run
signoff/wacod_rfcore.toml` checks the drawing with the kit's DRC deck, LVS and a capacitance
extraction, and runs the detector's phase deck (`bench/detector_phase.sp`) on the extracted
netlist. In the clean-clone `.ci/run` of commit be9b9d9 it ended SIGNOFF PASS: zero DRC errors,
an LVS match, the planted DRC fault caught, and detector_phase on the extracted core of 1.28 to
4.24 deg over the three corners and both band edges (worst at fast, 10.5 GHz). The kit's deck
reads LU.b shape by shape: it flags an N+ shape only where no widened substrate tie touches it at
all. A reading of the rule part by part (a KLayout probe outside the tree, on the drawing that
be9b9d9 builds) finds every part of every N+ shape within its 20 um of a tie. In the same run the
50 ns detector bench of `signoff/wacod.toml` read 1.13 to 4.50 deg on the extracted core. The
first drawing gave only 0.090 and 0.082 mV a step at tt; 6u ring switches and lower-ohm delay
sections brought it above 0.1 mV (`doc/failures.md`), and it is 0.102 to 0.110 mV on the extracted
core in that run. `make sense-ohms` (run on commit 53f66c8) extracts the core once
with resistance and finds 0.604 ohm in series with the 16.2 ohm sense resistor (3.7 %); it was not
rerun on the present drawing, whose pair and sense resistor are unchanged.

![RF core layout](doc/wacod_rfcore.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `make signoff`
runs `signoff run signoff/wacod.toml`, which simulates the benches at the corners of
`signoff/wacod.limits.toml` (a copy of the locked specification limits) and judges each row, and
beside it `signoff run signoff/wacod_rfcore.toml` for the drawn core, whose log is printed after
the first one ends. The last line of each is the verdict,
and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts that are not built yet,
stand in `signoff/pending` with their reasons, so the verdict is SIGNOFF OPEN.

Five planted faults are checked by the sign-off:

| Patch | Slip | Must fail |
|---|---|---|
| `tests/faults/dac_bit5_steering_crossed.patch` | the drawn steering pair of the top DAC bit with its drains crossed | dac_range |
| `tests/faults/flat_startup_missing.patch` | the flat reference without its start-up device | startup_time |
| `tests/faults/dac_taps_dropped.patch` | substrate taps left out of the DAC array | DRC of the drawn core |
| `tests/faults/sar_bit_cleared_late.patch` | the SAR clears a rejected bit one clock late | logic_bench |
| `tests/faults/top_code_bus_reversed.patch` | the code bus wired to the DAC in reverse bit order in `wacod_top` | model_agreement |

The project adds rows of its own to the locked ones:

| Row | Limit | Why |
|---|---|---|
| comp_lead | at least 0.5 ns at every corner | lead of `comp` over `valid` in both decision directions, so that the SAR's flip-flops have their next-state logic and setup time |
| comparator_decisions | no wrong decision, 30 samples at tt, slow and fast | the comparator's decision at +-0.1 mV on the detector output, which a sample with collapsed preamp gain gets wrong |
| improvement_centre | at least 6 dB at tt, 11.5 GHz | the floor bench's fixed-code runs at reltol 1e-4, which resolve the calibrated floor at mid-band |
| search_rejection | at least 45 dB at both band edges | rejection at the model search's worst final code over offset signs and noise |

## Run times

Simulation runs at `reltol=1e-3` with `method=gear`. Against `reltol=1e-4`, one whole run each on
the schematic of commit ef29a3e gave the same final code at tt (11.5 GHz), slow (12.5 GHz) and fast
(10.5 GHz); rejection moved 0.13, 0.16 and 0.04 dB, conversion gain 0.10, 0.22 and 0.08 dB, and the
CPU time fell to 56 and 59 % at slow and fast. The gain at slow moved 0.02 dB more than the 0.2 dB
that we allowed, and we kept the setting for its time.

The RF decks (whole, detector, the drawn core's phase deck and every core run of the command
benches but the floor's) override the method with the trapezoidal rule, trtol 1 and internal steps
of at most 2 ps; gear held to tran's 1 ps damped 2 fin. On the extracted core, against the decks of
commit bd4f9ca, in the runs below this moved each figure that a row judges by at most 0.11 dB,
0.003 deg of drive phase and 1 % of the detector's step, with the same final and search codes; the
sign bench's quadrature residual at the output, which no row judges, moved 2.6 %. Over all twelve
whole runs of the sign-offs of commits bd4f9ca and e8e3cfd the codes were the same and the largest
moves were 0.16 dB of rejection and of improvement (tt, 11.5 GHz, mismatch sample 1), 0.15 dB of
mid-scale rejection (tt, 12.5 GHz) and 0.10 dB of gain (fast, 12.5 GHz):

| Run (extracted core) | Figures, gear at 1 ps | Trapezoidal rule at 2 ps | CPU time |
|---|---|---|---|
| whole, tt, 11.5 GHz | rejection 58.79, mid-scale 51.26, gain -4.66 dB, code 45 | 58.83, 51.24, -4.57 dB, code 45 | 60 % |
| whole, slow, 12.5 GHz | 49.75, 37.98, -9.73 dB, code 47 | 49.81, 38.04, -9.67 dB, code 47 | |
| whole, fast, 10.5 GHz | 51.96, 39.32, -7.26 dB, code 44 | 52.05, 39.32, -7.21 dB, code 44 | |
| model, tt, 10.5 GHz | worst rejection 54.24, agreement 0.58 dB, final code 44 | 54.28, 0.59 dB, the same trial and final codes | 65 % |
| sign, tt | margin 0.310 mV, detector step 0.1053 mV, best code 44 | 0.308 mV, 0.1053 mV, 44 | 69 % |
| detector, tt, 10.5 GHz | phase 3.466 deg, 0.1101 mV a step, settling 19.41 ns | 3.463 deg, 0.1102 mV, 19.41 ns | 67 % |
| dac, tt | range 2.2363 dB | 2.2361 dB | |
| drawn core's phase deck, tt, 10.5 GHz | 3.341 deg | 3.345 deg | |

The trapezoidal rule held to 1 ps read that tt whole run at 58.80, 51.49 and -4.47 dB, so gear at
1 ps had read the gain 0.19 dB low and the rule at 2 ps 0.10 dB. Gear with steps up to 4 ps read
it 4.1 dB low; trtol 7 with 2 ps ended the whole run on a timestep too small. The comparator's
offset search lets its step grow to 100 ps (`bench/comparator.sp`): in the run named under Results
71 of its 90 mismatch samples and its three corners kept the offsets of the run of commit bd4f9ca,
18 moved by one step of the search (3.1 uV) and one by two, and the 3 sigma figures at fast went
from -0.129 and +0.122 mV to -0.131 and +0.125 mV. Runs: `signoff sim` on the
working tree after commit bd4f9ca, but for the tt whole runs, which are the sign-off's deck of
commit bd4f9ca run by hand in ngspice as it was and with the new integration and windows, and the
detector's gear run, its deck run by hand (it had passed its 10 minutes in `signoff sim`); the
other gear figures of the whole, dac and phase decks are those of the sign-off of commit bd4f9ca.

The `.ci/run` named under Results took 80 min 14 s on 8 cores and 602 CPU-minutes, of which 18 s
went to the tests and the rest mostly to the two `signoff run` commands, which run side by side. In
the whole-circuit configuration its spec rows took 4293 s and the reruns of its four faults 472 s.
Wall time of each bench run, with every core busy (two or three core decks a command bench, so
more than 16 simulations shared the 8 cores while the model and sign benches ran):

| Bench | Runs | Wall time a run |
|---|---|---|
| whole | 9 corners and frequencies, 3 mismatch samples | 16 to 22 min |
| sign (two core decks at a time) | 3 | 16 to 18 min |
| model (two core decks at a time, and its comparator deck) | 6 (band edges) | 10 to 15 min |
| floor (its five core decks at once) | 1 | 6 min |
| dac (two core decks at a time) | 3 | 3 to 4 min |
| detector | 6 | 7 to 10 min |
| startup (20 ns of drive) | 3 | 4.5 to 5 min |
| comparator | 30 samples and 3 corners | 46 s to 2.2 min |
| flow | 1 | 5 min |
| logic | 1 | under 1 s |
| planted faults (four) | at their rows' corners | 472 s together |
| drawn core's phase deck | 6 | 3.5 to 4 min, beside the whole runs |

These cores take 2.4 times the CPU time of those below for a whole run (1837 s at tt, 11.5 GHz
with gear at 1 ps, against 770 s). On them the clean-clone `.ci/run` of commit bd4f9ca, with gear
at 1 ps, took 134 min 5 s and 902 CPU-minutes and failed on time-outs (`doc/failures.md`, 'Sign-off
run past CI's 120 minutes on slower cores'). The run named under Results is still over its 45
minutes and over the 220 CPU-minutes aimed at (`signoff/pending`, ci_time).

On the earlier cores a whole run took 12.9 CPU-minutes alone (770 s at tt and at fast, 12.5 GHz)
against 11 to 14 minutes with every core busy. The clean-clone `.ci/run` of commit d69a224 took
43 min 54 s and 325 CPU-minutes, and that of commit 574ab08, with the whole bench's 11.5 GHz runs
at slow and fast, the comparator's 30 samples at slow and fast and the floor bench, 50 min 33 s and
358 CPU-minutes.
The model bench first took 26 CPU-minutes a corner and then about 9 (527 CPU-seconds at tt in a run alone on the working tree of d69a224; `doc/failures.md`,
'Model bench over its CPU share'). Letting all ten whole runs start at once (two slots over the
cores, with four core decks a command bench) made the run slower: the `.ci/run` of commit 26fee30
took 52 min 19 s and 388 CPU-minutes, and its detector runs passed their 10 minute limit
(`doc/failures.md`, 'Sign-off run over its 45 minutes'). The configuration keeps signoff's own
eight slots and two core decks a command bench, but for the floor bench, which comes last.

On the schematic core the `.ci/run` of commit 17a697c took 23 minutes for the same configuration,
with whole runs of 6.5 to 11 minutes. `.ci/run` prints the time of every bench run after the
sign-off.

## Getting started

A machine needs ngspice 45 with XSPICE and the `ivlng` co-simulation library, Icarus Verilog,
the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, Python 3 with
`venv`, and `signoff`. Two commands do the rest on a fresh clone:

```
make whole   # whole circuit at tt, 11.5 GHz: prints rejection_db, gain_db, code and more
make test    # the project's tests (pytest over tests/)
```

Both make a Python environment in `build/venv` and compile the search logic into
`build/logic/wacod_sar.vvp` first, and `make whole` draws the RF core into `build/layout`, since
the bench simulates its extraction. `tests/test_readme_commands.py` checks, by a dry run from a
tree with no build folder, that each command here makes every file that it simulates. `make signoff` runs the whole sign-off, and `.ci/run` is what CI
runs. Longer runs are make targets outside CI, with their results in `doc/`:

| Target | What it runs |
|---|---|
| `make layout`, `make layout-png` | the RF core's GDS in `build/layout`, and its picture |
| `make sense-ohms` | one extraction with resistance, the sense path's series ohms |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) |
| `make balun-sign` | floor, gain and collector peak at the best code at every corner and band edge, with the balun's phase error at +2 and -2 deg |
| `make detector-check` | the detector's output for the balun's phase error reversed |
| `make comparator-split` | comparator offset by part under mismatch |
| `make logic-bench`, `make flow` | the self-checking SAR testbench with its reset test in Icarus, and the SAR through the kit's OpenROAD flow, as the sign-off runs them |
| `make gain-sweep` | conversion gain and rejection against input power at tt, 11.5 GHz, code 45, on the extracted core (`doc/datasheet.md`) |
| `make datasheet-plots` | the datasheet's curves from a sign-off report (`DATASHEET_REPORT`, `DATASHEET_RUN`) and the gain sweep |
| `make reset-runs` | the whole circuit with the clock starting at the reset release from split comparator storage, and with a short reset pulse in mid-search (`doc/reset_runs.md`) |

## Repository

| Path | Contents |
|---|---|
| circuit/ | one subcircuit a file, `circuit/lumped/` for the balun and coil models |
| rtl/ | the search logic |
| bench/ | ngspice decks of the benches, the command benches (`sign`, `dac`, `floor`, `model`, `logic`, `flow`), the logic testbench, the flow's constraints and scripts, and the harness they share |
| layout/ | the RF core's drawing script, its PCell variants and picture |
| tools/ | sizing table generator and measurement code (DFT, phasor fit, best-code search, core-run figures) |
| doc/ | datasheet and its curves (generated by `tools/datasheet_plots.py`), design review, design failures, crossings, sizing tables (generated by `tools/gmid_tables.py`) |
| model/ | the Python model of the search and the temperature step |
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
- The start-up bench reads the pair's mean current over 20 ns of drive (230 input periods) rather
  than 50 ns, because the drive's part of the run took nearly all of its time.
- The drawn core's configuration reads the detector phase from its own phase deck, two fixed-code
  runs of 6 ns read over 4 to 6 ns, rather than from the 50 ns detector bench, which
  `signoff/wacod.toml` still runs at every corner and band edge on the same extraction.
