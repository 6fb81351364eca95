# Crossings

The sign-off corners tie process, supply, temperature and passives together (slow: ss, 1.08 V,
-40 C, wcs; fast: ff, 1.32 V, 105 C, bcs). We ran each block's shortest bench once at the
crossings that the specification's ranges also allow, with `make crossings` on commit d19fdc2
(extracted RF core with the schematic bias, comparator and buffer, as in the sign-off; 31 minutes,
three runs at a time; `mk/crossings.toml` holds the corners). The floor runs are short core runs at
codes 24, 36, 48 and 60 (the floor bench, `bench/floor_bench.py`), read at the best code from the output phasors.
Every run finished; the figures that miss a row of the specification are named below.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hot_low | ss, 1.08 V, 105 C, wcs |
| ff_cold_high | ff, 1.32 V, -40 C, bcs |
| ff_hot_low | ff, 1.08 V, 105 C, bcs |
| ss_passives_bcs | ss, 1.08 V, -40 C, resistors and MIMs bcs, HBT wcs |
| ff_passives_wcs | ff, 1.32 V, 105 C, resistors and MIMs wcs, HBT bcs |

## Output path at the best code

| Crossing | fin (GHz) | Best code | Floor (dB) | Gain (dB) | Collector peak (V) |
|---|---|---|---|---|---|
| ss_hot_low | 10.5 | 43 | 59.0 | -9.39 | 1.130 |
| ss_hot_low | 12.5 | 44 | 52.4 | **-13.16** | 1.110 |
| ff_cold_high | 10.5 | 47 | 51.5 | -2.73 | 1.484 |
| ff_cold_high | 12.5 | 46 | 55.6 | -0.62 | **1.513** |
| ff_hot_low | 10.5 | 43 | 52.2 | -8.38 | 1.136 |
| ff_hot_low | 12.5 | 43 | 58.2 | -5.33 | 1.169 |
| ss_passives_bcs | 10.5 | 51 | 52.9 | -7.73 | 1.154 |
| ss_passives_bcs | 12.5 | 51 | 58.3 | -6.01 | 1.165 |
| ff_passives_wcs | 10.5 | 42 | 57.3 | -5.58 | 1.414 |
| ff_passives_wcs | 12.5 | 43 | 51.4 | -8.88 | 1.364 |

## Detector, comparator, DAC and start-up

| Crossing | Detector phase (deg), 10.5 / 12.5 GHz | Detector gain (mV a step) | Settling (ns) | Feedthrough (steps) | Comparator offset (mV), stage-1 gain, divider | DAC range (dB) | Pair current after start-up (mA) |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.43 / 1.24 | 0.108 / 0.097 | 19.9 / 20.1 | -0.54 / -0.51 | -0.005, 8.7, 0.94 | 2.63 | 0.93 |
| ff_cold_high | 6.62 / 6.64 | 0.102 / 0.097 | 20.7 / 20.6 | -0.83 / -0.72 | -0.001, 11.0, 0.90 | 1.89 | 2.31 |
| ff_hot_low | 3.75 / 3.58 | 0.141 / 0.131 | 20.3 / 20.3 | -0.35 / -0.31 | -0.007, 3.3, 0.63 | 2.88 | 1.34 |
| ss_passives_bcs | 6.15 / 6.03 | 0.067 / 0.064 | 18.6 / 18.9 | -1.42 / -1.29 | -0.001, 10.8, 0.91 | 1.58 | 1.73 |
| ff_passives_wcs | 0.37 / 0.51 | 0.147 / 0.133 | 22.4 / 22.4 | -0.28 / -0.26 | -0.013, 7.4, 0.89 | 2.92 | 1.19 |

Every reference settled during the supply ramp, the comparator made no wrong decision at
+-0.1 mV, and no run left a trial undecided.

## Misses

- **Conversion gain at ss_hot_low, 12.5 GHz: -13.16 dB** against the -10 dB row (-11.46 dB on the
  schematic core of commit 53f66c8, before the pair's idle current was halved, which cost 0.8 to
  1.7 dB at the sign-off corners). At 10.5 GHz the same crossing gives -9.39 dB. Not mended.
- **Collector peak at ff_cold_high, 12.5 GHz: 1.513 V** against the 1.5 V row (1.548 V on the
  schematic core of commit 53f66c8). Not mended; a pair bias that falls at cold is the likely mend.
- **Detector gain** under the 0.1 mV that the row asks at tt: 0.097 mV at ss_hot_low and
  ff_cold_high, 12.5 GHz, and 0.064 to 0.067 mV at ss_passives_bcs, where the slow pair with a
  low-ohm sense resistor moves the sense node least. The row holds at tt only; at the sign-off's
  slow corner the detector gives 0.071 to 0.076 mV a step and the sign bench still decides right.
- Detector settling is 18.6 to 22.4 ns, over the 19 ns aimed at in all but ss_passives_bcs, as at
  the sign-off corners (`signoff/pending`, detector_settling).
- At ff_hot_low the comparator's stage-1 gain falls to 3.3 with a divider of 0.63 (total gain
  near 5), with 95 mV across the stage-1 pair. It still decided right at +-0.1 mV.

None of these cases is a row of the project's own configuration yet; they stay listed in
`signoff/pending`.
