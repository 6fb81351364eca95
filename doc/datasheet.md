# WACOD datasheet

WACOD is a balanced push-push frequency doubler for IHP SG13G2 that trims itself at start-up. It
takes a 10.5 to 12.5 GHz differential drive from a balun and delivers 21 to 25 GHz into 50 ohms.
Two npn13G2 devices share a tank tuned to 2 fin, so their fundamentals cancel to the extent that
they are driven alike. A synchronous detector across the pair's emitter sense resistor measures
the in-phase fundamental that is left, and a six-bit successive-approximation search steers base
bias between the two devices until it is nulled. The search needs 7 cycles of the 50 MHz
calibration clock after reset (one auto-zero of the comparator on mid-scale and six decisions),
then holds its code.

## Block diagram

```
              +------------------ wacod_top -----------------------------------+
 rf_p/rf_n -->| coupling  --> Q1/Q2 pair --> tank (2 fin) --> buffer --> out    |--> 50 ohm
              |   ^ steer       | sense Rs                                     |
              | wacod_dac       v                                              |
              |   ^        detector (ring mixer, LO from a limiter on rf)      |
              |   |             v det_p/det_n                                  |
              |   +-- code -- wacod_sar <-- comp, valid -- comparator <-- clk  |
              +----------------------------------------------------------------+
```

The balun, the tank, trap and buffer coils and the 50 ohm load are outside the IP. The benches
model them as lumped parts (balun 1 dB and 2 deg of imbalance, coils with a Q of 8).

## Pins

| Pin | Type | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | balun outputs, AC-coupled inside |
| tank | inout | tank coil to vdd |
| trap | inout | trap coil to vss, series resonance at fin |
| bc | inout | buffer load coil to vdd |
| out | output | 2 fin, AC-coupled, into 50 ohms |
| clk | input | 50 MHz calibration clock |
| rst_n | input | low holds mid-scale (100000) and resets the search; must stay low until vdd has been within its range for at least 1 us with the drive on, because a release while the bias settles can end the search far from the best code |
| done | output | high once the search has ended |
| c5 to c0 | output | trim code, for test |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Input frequency | 10.5 | 11.5 | 12.5 | GHz |
| Input power at the balun | | -3 | | dBm |
| Calibration clock | | 50 | | MHz |
| Load | | 50 | | ohm |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff,
1.32 V, 105 C, best-case passives).

## Electrical characteristics

Every figure in this table comes from the clean-clone .ci/run of commit 574ab08 (25 December 2026). Its spec check ended with an error on the search_rejection row, which ran the model with no input frequency (mended in commit 9d0fc8a), so that row gives the worst_rejection_db that the same run's band-edge model runs printed. Minimum and maximum are taken over the three
corners, and over both band edges (10.5 and 12.5 GHz) where the row has them. Typical is tt.
Transistor figures marked "extracted" simulate the drawn and extracted RF core (pair, DAC and
detector) with the schematics of the bias, comparator and buffer beside it. "Schematic" figures
hold no drawn cell, and "model" figures come from `model/wacod_model.py` with its parameters taken
from block runs on the extracted core at the same corner.

| Parameter | Min | Typ | Max | Unit | Source | Limit |
|---|---|---|---|---|---|---|
| Fundamental rejection after calibration, band edges | 49.75 (slow, 12.5 GHz) | 53.94 to 56.05 | 58.44 | dB | extracted | at least 45 |
| Fundamental rejection after calibration, 11.5 GHz | | 58.79 | | dB | extracted | at least 45 |
| Same, three mismatch samples at tt | 58.67 | | 60.00 | dB | extracted | at least 45 |
| Fundamental rejection at the mid-scale code | 37.98 (slow, 12.5 GHz) | 42.59 to 45.04 | 50.86 | dB | extracted | none |
| Improvement by calibration, band edges | 7.57 (slow, 10.5 GHz) | 11.00 to 11.35 | 12.64 | dB | extracted | at least 6 |
| Improvement by calibration, band centre (11.5 GHz) | 7.54 (tt) | 7.54 | 9.21 (fast) | dB | extracted | at least 6 |
| Same, fixed-code floor runs at reltol 1e-4, 11.5 GHz | | 7.10 | | dB | extracted | at least 6 |
| Third-harmonic rejection after calibration | 33.24 (fast, 10.5 GHz) | 36.21 to 36.51 | 38.17 | dB | extracted | none |
| Conversion gain at -3 dBm | -9.73 (slow, 12.5 GHz) | -7.69 to -5.58 | -4.94 | dB | extracted | at least -10 |
| Supply current | | 10.45 | | mA | extracted | at most 12 |
| Collector peak voltage | 1.123 | 1.258 to 1.299 | 1.408 (fast, 12.5 GHz) | V | extracted | at most 1.5 |
| Imbalance that the end codes null, smaller side | 1.875 (slow) | 2.236 | 2.560 | dB | extracted | at least 1.5 |
| Detector drive against the residual's axis | 1.16 | 2.94 to 3.47 | 4.48 (fast, 10.5 GHz) | deg | extracted | at most 10 |
| Detector output per DAC step | | 0.1019 to 0.1101 | | mV | extracted | at least 0.1 |
| Wrong decisions four steps either side of the best code | 0 | 0 | 0 | | extracted | 0 |
| Pair current after a 10 us supply ramp | 1.432 (tt) | 1.432 | 1.560 | mA | extracted | at least 0.5 |
| Reference settling after a 10 us supply ramp | 0 | 0 | 0 | ns | extracted | at most 1000 |
| Comparator offset after auto-zero, 3 sigma about the mean, 30 samples | -0.129 (fast) | -0.054 to 0.053 at tt, -0.088 to 0.082 at slow, -0.129 to 0.122 at fast | 0.122 (fast) | mV | schematic | within 0.1 (fast over it, pending) |
| Lead of comp over valid | 0.696 (fast) | 0.912 | 1.394 | ns | schematic | at least 0.5 |
| Search's final code from the best code, band edges | 3 | 3 to 4 | 4 (tt at 12.5 GHz, slow) | codes | model | at most 4 |
| Calibration clocks | 7 | 7 | 7 | | model | at most 8 |
| Rejection at the worst final code, band edges | 46.94 (slow, 12.5 GHz) | 51.07 to 54.24 | 57.12 | dB | model | at least 45 |
| Mid-scale rejection, model against transistors | | 0.57 to 0.58 | | dB | model and extracted | at most 3 |
| Logic bench failures, unknown outputs after reset | | 0, 0 | | | Icarus | 0 |
| Setup and hold slack of the routed SAR, 5 % derate | | 0.200, 0.180 | | ns | OpenROAD, slow and fast | at least 0 |
| Routing and DRC violations of the routed SAR | | 0 | | | OpenROAD | 0 |

The search row is met with no code to spare at slow, where the detector gives 0.086 mV a step and
the comparator offset bound, the detector's 2 fin feedthrough and 3 sigma of the decision noise (a
.noise estimate, 72 uV rms) leave the worst final code 4.0 steps from the best one. The DAC unit
comes from the flat reference; with the former PTAT unit the search ended 5 codes off there.

### Stretch rows

| Row | Min | Typ | Max | Unit | Source | Aim |
|---|---|---|---|---|---|---|
| Rejection after calibration | 49.75 (slow, 12.5 GHz) | 53.94 to 56.05 | 58.44 | dB | extracted | 52, missed at slow 12.5 GHz and fast 10.5 GHz |
| Rejection held across a 60 C step without recalibration, band edges | 49.78 (slow, 12.5 GHz) | 53.23 to 56.41 | 58.72 | dB | model | 45, met |

For the temperature step the model calibrates at the corner's temperature and then holds the code
while the parameters are taken 60 C away (-33 C from tt, 20 C from slow, 45 C from fast).

## Curves

The curves are drawn by `tools/datasheet_plots.py` (`make datasheet-plots`) from the sign-off
report of the clean-clone .ci/run of commit 574ab08 (25 December 2026), with its three model runs that
had no input frequency left out, except the curve against input power, which comes from `make gain-sweep`.
The input frequencies are those of the sign-off rows (10.5, 11.5 and 12.5 GHz), so each curve has
three points a corner. A finer frequency sweep has not been run.

![Rejection against input frequency, calibrated and at mid-scale](datasheet/rejection.png)

![Conversion gain against input frequency](datasheet/gain_frequency.png)

![Output spectrum at tt, 11.5 GHz](datasheet/spectrum.png)

![Trim code against calibration clock](datasheet/search_codes.png)

![Comparator offset over its mismatch samples](datasheet/comparator_offset.png)

### Gain against input power

`make gain-sweep` runs the core with its harness at tt, 11.5 GHz, on code 45 (the whole circuit's
final code there), for 10 ns at each input power, and reads the last 2 ns. These are short core
runs on the extracted core, not whole-circuit runs, so their -3 dBm gain differs slightly from the
whole bench's. It was run on commit af121dd, with the former PTAT DAC unit and the buffer's former 3 ohm degeneration, and has not been rerun since; the whole bench's gain at tt, 11.5 GHz has since fallen from -3.8 to -4.66 dB.

| Input power (dBm) | -9 | -6 | -3 | 0 | 3 |
|---|---|---|---|---|---|
| Conversion gain (dB) | -9.30 | -6.23 | -3.80 | -2.16 | -1.43 |
| Fundamental rejection (dB) | 51.67 | 57.69 | 58.53 | 56.30 | 55.65 |

The pair runs near class B, so its 2 fin output rises faster than the drive at low power, and
the gain falls by close to 1 dB for every dB below -3 dBm.

![Conversion gain against input power](datasheet/gain_power.png)

## Drawn core

The RF core (pair with its sense resistor, DAC array and detector) is drawn from the PDK's
PCells by `layout/wacod_rfcore.py`. In the clean-clone .ci/run of commit 574ab08 (25 December 2026) it had zero DRC errors and an LVS match.

![RF core layout](wacod_rfcore.png)
