#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import core_figures  # noqa: E402
import core_runs  # noqa: E402
from whole_post import PostError, input_frequency  # noqa: E402

STOP_NS = 10.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Floor, gain and collector peak at the best code")
    parser.add_argument("--phase-deg", type=float, default=2.0, help="balun phase error (default +2 deg)")
    options = parser.parse_args(argv)
    env = core_runs.environment()
    fin = input_frequency(os.environ)
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    jobs = []
    for code in core_figures.SEARCH_CODES:
        name = f"floor_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, header, netlist, STOP_NS,
                                               phase_deg=options.phase_deg, probes=core_figures.FLOOR_PROBES),
                     core_figures.FLOOR_PROBES))
    runs = core_runs.run_many(jobs, folder)

    results = core_figures.floor_figures({code: runs[f"floor_{code}"] for code in core_figures.SEARCH_CODES}, fin)
    print(f"best_code = {results['best_code']}")
    for name in ("floor_db", "gain_db", "collector_peak_v", "residual_uv"):
        print(f"{name} = {results[name]:.4f}")
    return 0


if __name__ == "__main__":
    core_runs.bench_exit(main, "floor_bench", (PostError,))
