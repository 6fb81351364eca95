#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import core_runs
import search
import spectrum
from whole_post import PostError, input_frequency

SEARCH_CODES = (24, 36, 48, 60)
STOP_NS = 12.0
PIN_DBM = -3.0
LOAD_OHMS = 50.0
PROBES = ("out", "tank", "bc")


def figures(waves, fin, pin_dbm=PIN_DBM):
    """Floor and gain at the best code from the output phasors, and the highest collector voltage."""
    codes, residuals, seconds, peaks = [], [], [], []
    for code in sorted(waves):
        run = waves[code]
        missing = [probe for probe in PROBES if probe not in run]
        if missing:
            raise ValueError(f"code {code} has no {', '.join(missing)} waveform")
        time, value = run["out"]
        first, second = spectrum.harmonics(time, value, fin, [1, 2], min_periods=8)
        codes.append(code)
        residuals.append(first)
        seconds.append(abs(second))
        for node in ("tank", "bc"):
            peaks.append((f"{node} at code {code}", float(np.max(run[node][1]))))
    best = search.best_code(codes, residuals)

    # the fitted residual at the best code is what no code removes, plus rounding
    second = float(np.mean(seconds))
    if abs(best.residual) == 0:
        raise ValueError("the fitted residual vanishes at the best code, so the floor is unbounded")
    return {
        "floor_db": spectrum.amplitude_ratio_db(second, best.residual),
        "gain_db": spectrum.power_dbm(second, LOAD_OHMS) - pin_dbm,
        "collector_peak_v": search.worst(peaks, "max")[1],
        "best_code": best.code,
        "residual_uv": 1e6 * abs(best.residual),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Floor, gain and collector peak at the best code")
    parser.add_argument("--phase-deg", type=float, default=2.0, help="balun phase error (default +2 deg)")
    options = parser.parse_args(argv)
    env = core_runs.environment()
    fin = input_frequency(os.environ)
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    jobs = []
    for code in SEARCH_CODES:
        name = f"floor_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, header, netlist, STOP_NS,
                                                   phase_deg=options.phase_deg, probes=PROBES), PROBES))
    runs = core_runs.run_many(jobs, folder)

    results = figures({code: runs[f"floor_{code}"] for code in SEARCH_CODES}, fin)
    print(f"best_code = {results['best_code']}")
    for name in ("floor_db", "gain_db", "collector_peak_v", "residual_uv"):
        print(f"{name} = {results[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (core_runs.RunError, PostError, ValueError) as error:
        print(f"floor_runs: {error}", file=sys.stderr)
        sys.exit(1)
