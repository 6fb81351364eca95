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
| ss_hot_low | 10.5 | 46 | 58.75 | 48.05 | -0.011, 8.4, 0.89, 48 | -9.59 | 1.01 |
| ss_hot_low | 12.5 | 47 | 52.19 | 38.15 | -0.011, 8.4, 0.89, 48 | **-12.94** | 1.01 |
| ff_cold_high | 10.5 | 44 | 52.13 | 40.44 | -0.002, 10.8, 0.94, 87 | -2.96 | 2.13 |
| ff_cold_high | 12.5 | 43 | 56.20 | 49.65 | -0.002, 10.8, 0.94, 87 | -1.37 | 2.13 |
| ff_hot_low | 10.5 | 44 | 52.12 | 39.22 | -0.008, 6.4, 0.86, 37 | -8.15 | 1.42 |
| ff_hot_low | 12.5 | 45 | 58.15 | 49.09 | -0.008, 6.4, 0.86, 37 | -5.48 | 1.42 |
| ss_passives_bcs | 10.5 | 46 | 53.24 | 40.93 | -0.005, 10.3, 0.85, 73 | -7.76 | 1.60 |
| ss_passives_bcs | 12.5 | 46 | 58.57 | 49.58 | -0.005, 10.3, 0.85, 73 | -6.58 | 1.60 |
| ff_passives_wcs | 10.5 | 44 | 57.25 | 48.44 | -0.008, 5.9, 1.11, 48 | -5.96 | 1.29 |
| ff_passives_wcs | 12.5 | 46 | 51.30 | 38.41 | -0.008, 5.9, 1.11, 48 | -8.83 | 1.29 |

## Detector, comparator, DAC and start-up

| Crossing | Detector phase (deg), 10.5 / 12.5 GHz | Detector gain (mV a step) | Settling (ns) | Feedthrough (steps) | Comparator offset (mV), stage-1 gain, divider, total gain | DAC range (dB) | Pair current after start-up (mA) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.25 / 1.10 | 0.090 / 0.080 | 19.8 / 20.0 | -0.73 / -0.69 | -0.011, 8.4, 0.89, 48 | 2.06 | 1.01 |
| ff_cold_high | 6.51 / 6.53 | 0.127 / 0.120 | 20.7 / 20.6 | -0.61 / -0.53 | -0.002, 10.8, 0.94, 87 | 2.45 | 2.13 |
| ff_hot_low | 3.85 / 3.73 | 0.125 / 0.116 | 20.4 / 20.3 | -0.42 / -0.38 | -0.008, 6.4, 0.86, 37 | 2.47 | 1.42 |
| ss_passives_bcs | 6.07 / 5.93 | 0.086 / 0.081 | 18.5 / 18.8 | -1.02 / -0.94 | -0.005, 10.3, 0.85, 73 | 2.08 | 1.60 |
| ff_passives_wcs | 0.53 / 0.37 | 0.122 / 0.110 | 22.5 / 22.4 | -0.39 / -0.37 | -0.008, 5.9, 1.11, 48 | 2.31 | 1.29 |

The comparator and start-up columns come from the same benches at the crossings on commit 574ab08,
after the comparator's mend. Every reference settled during the supply ramp, the comparator made
no wrong decision at +-0.1 mV, and no run left a trial undecided.

## Misses

- **Conversion gain at ss_hot_low, 12.5 GHz: -12.94 dB** against the -10 dB row (-13.16 dB in the
  run of commit d19fdc2, before the buffer's 5 ohm degeneration). At 10.5 GHz the same crossing
  gives -9.59 dB. Not mended.
- **Detector gain** under the 0.1 mV that the row asks at tt: 0.090 and 0.080 mV at ss_hot_low and
  0.086 and 0.081 mV at ss_passives_bcs (10.5 and 12.5 GHz), where the slow pair moves the sense
  node least. The row holds at tt only, and the sign bench still decides right at slow.
- Detector settling is 18.5 to 22.5 ns, over the 19 ns aimed at in all but ss_passives_bcs, as at
  the sign-off corners (`signoff/pending`, detector_settling).
- The comparator's offset under mismatch at ff_hot_low is -0.158 and +0.146 mV at 3 sigma of 30
  samples, with one wrong decision at +-0.1 mV (comparator bench with the sign-off's 30 seeds at that
  crossing, comparator of commit 574ab08; `signoff/pending`, comparator_offset). Nominal,
  its total gain there is 37 with 238 mV across the stage-1 pair.
- At ff_passives_wcs the stage-1 rhigh loads at wcs leave the pair 129 mV nominal, the least of
  any corner, with a total gain of 48. The comparator offset row fails there under mismatch too.

The collector peak holds at every crossing, with 5 mV to spare at ff_cold_high, 12.5 GHz
(1.513 V in the run of commit d19fdc2), and calibration gains at least 6.54 dB over mid-scale.
The misses are not rows of the project's own configuration; they stay listed in `signoff/pending`.
