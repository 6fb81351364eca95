# Reset and late clock runs

The SAR takes the release of `rst_n` at a `valid` edge. The first `valid` after the release only
auto-zeroes the comparator's preamps on the mid-scale code, bits 5 to 0 are decided at the second
to seventh `valid`, and `done` rises with the seventh. A decision is therefore never made on the
preamps' start-up state, and the detector always gets one whole clock period on mid-scale before
bit 5, however long the reset was and whenever it ended, once the bias has settled.

We checked this on the whole circuit at tt, 11.5 GHz, with `make reset-runs` (two runs at a time
by default, about 16 minutes a run) on the SAR, whole bench and make target of commit a36840e.
The sign-off row below is one `signoff sim` run of the whole bench at the same point, as `make
whole` makes it. Every figure comes from the extracted RF core (capacitance only) with the
schematic bias, comparator and buffer. The runs are noiseless transients at a 1 ps step, and the
rejection is read over the last 4 ns of each run, after `done`.

## Runs

- Sign-off: the whole bench as CI runs it. Reset is released at 2 ns, before the first clock edge
  at 5 ns, and the run ends at 140 ns.
- Late clock, both signs: reset is released at 14 ns and the clock's first edge comes at 25 ns.
  The comparator's storage nodes (x2p and x2n, lp and ln) start 0.15 V apart about their common
  mode, positive or negative, in place of the common mode that the comparator's own `.ic` sets.
  The run ends at 180 ns.
- Short reset: a second reset pulse, 0.5 ns long at half supply, is released at 44.45 ns, 0.55 ns
  before the clock edge at 45 ns. Bit 5 was decided at 25 ns, so the detector still shows the
  code that edge set. The run ends at 200 ns.

The split is set by `.ic` lines in a copy of the whole bench that the make target writes. ngspice
applies the last `.ic` that names a node, and a subcircuit's own `.ic` is placed at its instance
line, so the bench's lines must follow the `xtop` instance. On a two-node test deck a top-level
`.ic` placed before the instance lost to the subcircuit's. The copy prints the split that it sees
at t=0 (storage_x2_v and storage_l_v), and both late clock runs read exactly +-0.15 V there.

## Results

| Run | Storage split at t=0 (V) | Code | Clocks | Rejection (dB) | Mid-scale (dB) | Improvement (dB) | Comparator |
|---|---|---|---|---|---|---|---|
| Sign-off | none | 45 | 7 | 58.474 | 52.151 | 6.324 | valid undelayed (67d4128) |
| Late clock, positive | +0.15 | 45 | 7 | 58.455 | 52.161 | 6.294 | valid undelayed (67d4128) |
| Late clock, positive | +0.15 | 45 | 7 | 58.455 | 52.161 | 6.294 | an interim delay, not committed |
| Late clock, negative | -0.15 | 45 | 7 | 58.455 | 52.161 | 6.294 | as committed in fc21ab8 |
| Short reset | none | 45 | 7 | 58.455 | 52.151 | 6.304 | as committed in fc21ab8 |

Clocks are counted from the last release of `rst_n` to `done`, so seven is one auto-zero and six
decisions. After the short reset `done` rose at 167.8 ns, two periods later than in the sign-off
run (127.1 ns), so the search did restart from mid-scale and still ended on code 45. Every run held
code 32 through the mid-scale window (10 to 14 ns).

The comparator's `valid` was delayed while these runs were made, so each row names the comparator
netlist that it read, told apart by its md5 sum in the run's log. The positive late clock run was
repeated on a later netlist and read the same figures to 0.001 dB. The negative late clock and the
short reset runs read the comparator of commit fc21ab8. None of these runs has been repeated on the
comparator of commit 574ab08, whose stage-2 storage nodes start from the operating point through
bleeders at the x2cm level instead of an `.ic` at 0.375 of the supply.

The positive late clock run was made once more with `make reset-runs` on commit 26fee30, whose whole
bench keeps only the nodes that it measures, and read the same code, clocks and figures.
