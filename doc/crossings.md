# Crossings

The sign-off corners tie process, supply, temperature and passives together (slow: ss, 1.08 V,
-40 C, wcs; fast: ff, 1.32 V, 105 C, bcs). We ran each block's shortest bench once at the
crossings that the specification's ranges also allow, with `make crossings` on commit 53f66c8
(schematic transistors, `mk/crossings.toml` holds the corners). The floor runs are short core
runs at codes 24, 36, 48 and 60 (`tools/floor_runs.py`), read at the best code from the output
phasors. Every run finished; the rows named below are the ones it missed.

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
| ss_hot_low | 10.5 | 43 | 58.7 | -8.43 | 1.141 |
| ss_hot_low | 12.5 | 44 | 53.4 | **-11.46** | 1.117 |
| ff_cold_high | 10.5 | 47 | 51.3 | -2.71 | 1.487 |
| ff_cold_high | 12.5 | 46 | 55.7 | +0.57 | **1.548** |
| ff_hot_low | 10.5 | 42 | 52.4 | -7.68 | 1.149 |
| ff_hot_low | 12.5 | 43 | 59.3 | -3.70 | 1.199 |
| ss_passives_bcs | 10.5 | 51 | 52.7 | -7.67 | 1.156 |
| ss_passives_bcs | 12.5 | 51 | 58.4 | -4.83 | 1.185 |
| ff_passives_wcs | 10.5 | 42 | 57.9 | -4.89 | 1.428 |
| ff_passives_wcs | 12.5 | 43 | 52.9 | -7.40 | 1.380 |

## Detector, comparator, DAC and start-up

| Crossing | Detector phase (deg), 10.5 / 12.5 GHz | Detector gain (mV a step) | Settling (ns) | Comparator offset (mV), stage-1 gain, divider | DAC range (dB) | Pair current after start-up (mA) |
|---|---|---|---|---|---|---|
| ss_hot_low | 4.94 / 5.05 | 0.122 / 0.115 | 15.7 | -0.005, 8.7, 0.94 | 2.77 | 1.27 |
| ff_cold_high | 0.09 / 1.31 | 0.101 / 0.097 | 17.0 | -0.001, 11.0, 0.90 | 2.01 | 2.78 |
| ff_hot_low | 1.70 / 0.87 | 0.155 / 0.148 | 14.3 | -0.007, 3.3, 0.63 | 3.04 | 1.83 |
| ss_passives_bcs | 1.98 / 1.14 | 0.069 / 0.066 | 15.5 | -0.001, 10.8, 0.91 | 1.66 | 2.09 |
| ff_passives_wcs | 2.37 / 2.00 | 0.157 / 0.149 | 16.5 | -0.013, 7.4, 0.89 | 3.10 | 1.60 |

Every reference settled during the supply ramp, the comparator made no wrong decision at
+-0.1 mV, and no run left a trial undecided.

## Misses

- **Collector peak at ff_cold_high, 12.5 GHz: 1.548 V** against the 1.5 V row. The cold, fast
  pair gives about 3.6 dB more gain than fast at 105 C, most of it as tank swing. A PTAT buffer
  bias, smaller load coils and a lower tank resistor were tried in short core runs and did not
  bring it under 1.5 V; a pair bias that falls at cold is the likely mend.
- **Conversion gain at ss_hot_low, 12.5 GHz: -11.46 dB** against the -10 dB row. Nothing tried in
  the output path closed it.
- **Detector gain** under the 0.1 mV that the row asks at tt: 0.097 mV at ff_cold_high, 12.5 GHz,
  and 0.066 to 0.069 mV at ss_passives_bcs, where the slow pair with a low-ohm sense resistor
  moves the sense node least. The row holds at tt only; at the sign-off's slow corner the
  detector gives 0.073 to 0.077 mV a step and the sign bench still decides right.
- At ff_hot_low the comparator's stage-1 gain falls to 3.3 with a divider of 0.63 (total gain
  near 10). It still decided right at +-0.1 mV.

None of these is mended yet. They stand together in `signoff/pending` under `crossings`.
