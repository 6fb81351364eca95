#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import core_figures  # noqa: E402
import core_runs  # noqa: E402
import spectrum  # noqa: E402

STOP_NS = 4.0                    # read over 2 to 4 ns: range moved 0.012 dB at most against 10 ns runs
FIN = 11.5e9                     # the balun is specified at mid-band


def run_name(code, level):
    return f"dac_{code}_{'m' if level < 0 else 'p'}{abs(level):g}"


def main():
    env = core_runs.environment()
    fin = FIN
    vdd = float(env["SIGNOFF_VDD"])
    jobs = []
    for code, levels in core_figures.DAC_LEVELS_DB.items():
        for level in levels:
            name = run_name(code, level)
            deck = core_runs.core_deck(name, code, fin, vdd, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       STOP_NS, amp_db=level, probes=("sense",))
            jobs.append((name, deck, ("sense",)))
    waves = core_runs.run_many(jobs, env["SIGNOFF_DIR"])

    nulls = {}
    for code, levels in core_figures.DAC_LEVELS_DB.items():
        phasors = {}
        for level in levels:
            time, value = waves[run_name(code, level)]["sense"]
            phasors[level] = spectrum.harmonics(time, value, fin, [1], min_periods=8)[0]
        nulls[code] = core_figures.null_imbalance(phasors)

    # code 63 pulls b1 down, so it nulls a p side that is too strong (positive dB)
    print(f"null_code0_db = {nulls[0]:.4f}")
    print(f"null_code63_db = {nulls[63]:.4f}")
    print(f"range_db = {min(nulls[63], -nulls[0]):.4f}")
    return 0


if __name__ == "__main__":
    core_runs.bench_exit(main, "dac_bench")
