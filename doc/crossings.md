# Crossings

The sign-off corners tie process, supply, temperature and passives together (slow: ss, 1.08 V,
-40 C, wcs; fast: ff, 1.32 V, 105 C, bcs). We ran each block's shortest bench once at the
crossings that the specification's ranges also allow, with `make crossings` on commit f0e8ed8
(extracted RF core with the schematic bias, comparator and buffer, as in the sign-off; 36 minutes,
three runs at a time; `mk/crossings.toml` holds the corners). The floor runs are short core runs
at codes 24, 36, 48 and 60 and at mid-scale (the floor bench, `bench/floor_bench.py`, trap at
0.5 ps and reltol 1e-4), read at the best code from the output phasors. Every run finished; the
figures that miss a row of the specification are named below.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hot_low | ss, 1.08 V, 105 C, wcs |
| ff_cold_high | ff, 1.32 V, -40 C, bcs |
| ff_hot_low | ff, 1.08 V, 105 C, bcs |
| ss_passives_bcs | ss, 1.08 V, -40 C, resistors and MIMs bcs, HBT wcs |
| ff_passives_wcs | ff, 1.32 V, 105 C, resistors and MIMs wcs, HBT bcs |

## Output path at the best code

| Crossing | fin (GHz) | Best code | Floor (dB) | Mid-scale (dB) | Improvement (dB) | Gain (dB) | Collector peak (V) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 10.5 | 46 | 58.75 | 48.05 | 10.70 | -9.59 | 1.129 |
| ss_hot_low | 12.5 | 47 | 52.19 | 38.15 | 14.04 | **-12.94** | 1.111 |
| ff_cold_high | 10.5 | 44 | 52.13 | 40.44 | 11.68 | -2.96 | 1.480 |
| ff_cold_high | 12.5 | 43 | 56.20 | 49.65 | 6.54 | -1.37 | 1.495 |
| ff_hot_low | 10.5 | 44 | 52.12 | 39.22 | 12.90 | -8.15 | 1.140 |
| ff_hot_low | 12.5 | 45 | 58.15 | 49.09 | 9.06 | -5.48 | 1.167 |
| ss_passives_bcs | 10.5 | 46 | 53.24 | 40.93 | 12.31 | -7.76 | 1.155 |
| ss_passives_bcs | 12.5 | 46 | 58.57 | 49.58 | 8.99 | -6.58 | 1.158 |
| ff_passives_wcs | 10.5 | 44 | 57.25 | 48.44 | 8.81 | -5.96 | 1.409 |
| ff_passives_wcs | 12.5 | 46 | 51.30 | 38.41 | 12.89 | -8.83 | 1.365 |

## Detector, comparator, DAC and start-up

| Crossing | Detector phase (deg), 10.5 / 12.5 GHz | Detector gain (mV a step) | Settling (ns) | Feedthrough (steps) | Comparator offset (mV), stage-1 gain, divider | DAC range (dB) | Pair current after start-up (mA) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.25 / 1.10 | 0.090 / 0.080 | 19.8 / 20.0 | -0.73 / -0.69 | -0.005, 8.7, 0.94 | 2.06 | 1.01 |
| ff_cold_high | 6.51 / 6.53 | 0.127 / 0.120 | 20.7 / 20.6 | -0.61 / -0.53 | -0.002, 11.0, 0.90 | 2.45 | 2.13 |
| ff_hot_low | 3.85 / 3.73 | 0.125 / 0.116 | 20.4 / 20.3 | -0.42 / -0.38 | -0.008, 3.3, 0.63 | 2.47 | 1.42 |
| ss_passives_bcs | 6.07 / 5.93 | 0.086 / 0.081 | 18.5 / 18.8 | -1.02 / -0.94 | -0.002, 10.8, 0.91 | 2.08 | 1.60 |
| ff_passives_wcs | 0.53 / 0.37 | 0.122 / 0.110 | 22.5 / 22.4 | -0.39 / -0.37 | -0.011, 7.4, 0.89 | 2.31 | 1.29 |

Every reference settled during the supply ramp, the comparator made no wrong decision at
+-0.1 mV, and no run left a trial undecided.

## Misses

- **Conversion gain at ss_hot_low, 12.5 GHz: -12.94 dB** against the -10 dB row (-13.16 dB in the
  run of commit d19fdc2, before the buffer's 5 ohm degeneration). At 10.5 GHz the same crossing
  gives -9.59 dB. Not mended.
- **Detector gain** under the 0.1 mV that the row asks at tt: 0.090 and 0.080 mV at ss_hot_low and
  0.086 and 0.081 mV at ss_passives_bcs (10.5 and 12.5 GHz), where the slow pair moves the sense
  node least. The row holds at tt only, and the sign bench still decides right at slow.
- Detector settling is 18.5 to 22.5 ns, over the 19 ns aimed at in all but ss_passives_bcs, as at
  the sign-off corners (`signoff/pending`, detector_settling).
- At ff_hot_low the comparator's stage-1 gain falls to 3.3 with a divider of 0.63 (total gain
  near 5), with 95 mV across the stage-1 pair. It still decided right at +-0.1 mV.

The collector peak holds at every crossing, with 5 mV to spare at ff_cold_high, 12.5 GHz
(1.513 V in the run of commit d19fdc2), and calibration gains at least 6.54 dB over mid-scale.
The misses are not rows of the project's own configuration; they stay listed in `signoff/pending`.
