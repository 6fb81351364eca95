#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import core_figures  # noqa: E402
import core_runs  # noqa: E402
from whole_post import PostError, input_frequency  # noqa: E402

MIDSCALE = 32
# TOLERANCE
# The floor sits near 58 dB under 2 fin. At tt, 11.5 GHz reltol 1e-3 moved it by up to 0.8 dB
# with the step and method, and gear at 1 ps read mid-scale 0.3 dB low; trap at 0.5 ps and
# reltol 1e-4 agreed within 0.01 dB with runs at 0.25 ps and 1e-5.
STOP_NS = 12.0
RELTOL = 1e-4
METHOD = "trap"
STEP_PS = 0.5


def main(argv=None):
    parser = argparse.ArgumentParser(description="Floor, gain and collector peak at the best code")
    parser.add_argument("--phase-deg", type=float, default=2.0, help="balun phase error (default +2 deg)")
    options = parser.parse_args(argv)
    env = core_runs.environment()
    fin = input_frequency(os.environ)
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    jobs = []
    for code in (*core_figures.SEARCH_CODES, MIDSCALE):
        name = f"floor_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, header, netlist, STOP_NS,
                                               phase_deg=options.phase_deg, probes=core_figures.FLOOR_PROBES,
                                               reltol=RELTOL, method=METHOD, step_ps=STEP_PS,
                                               max_step_ps=STEP_PS, trtol=None),
                     core_figures.FLOOR_PROBES))
    # The sign-off reaches this bench last, with most cores idle, so its five runs go at once.
    runs = core_runs.run_many(jobs, folder, workers=len(jobs))

    results = core_figures.floor_figures({code: runs[f"floor_{code}"] for code in core_figures.SEARCH_CODES}, fin)
    midscale = core_figures.midscale_rejection_db(runs[f"floor_{MIDSCALE}"], fin)
    print(f"best_code = {results['best_code']}")
    for name in ("floor_db", "gain_db", "collector_peak_v", "residual_uv"):
        print(f"{name} = {results[name]:.4f}")
    print(f"midscale_db = {midscale:.4f}")
    # what calibration gains over the mid-scale code when it ends exactly on the best code
    print(f"improvement_db = {results['floor_db'] - midscale:.4f}")
    return 0


if __name__ == "__main__":
    core_runs.bench_exit(main, "floor_bench", (PostError,))
