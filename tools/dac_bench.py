#!/usr/bin/env python3
import sys

import numpy as np

import core_runs
import search
import spectrum

CODES = (0, 63)
IMBALANCES_DB = (-5.0, -2.0, 2.0, 5.0)
STOP_NS = 12.0
FIN = 11.5e9                     # the balun is specified at mid-band


def null_imbalance(phasors):
    """Input amplitude error (dB) at which the in-phase residual at one code crosses zero."""
    axis = phasors[IMBALANCES_DB[-1]] - phasors[IMBALANCES_DB[0]]
    if abs(axis) == 0:
        raise core_runs.RunError("the residual does not move with the input imbalance")
    unit = axis / abs(axis)
    in_phase = [(phasors[level] * unit.conjugate()).real for level in IMBALANCES_DB]
    return search.zero_crossing(list(IMBALANCES_DB), in_phase)


def main():
    env = core_runs.environment()
    fin = FIN
    vdd = float(env["SIGNOFF_VDD"])
    jobs = []
    for code in CODES:
        for level in IMBALANCES_DB:
            name = f"dac_{code}_{'m' if level < 0 else 'p'}{abs(level):g}"
            deck = core_runs.core_deck(name, code, fin, vdd, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                       STOP_NS, amp_db=level, probes=("sense",))
            jobs.append((name, deck, ("sense",)))
    waves = core_runs.run_many(jobs, env["SIGNOFF_DIR"])

    nulls = {}
    for code in CODES:
        phasors = {}
        for level in IMBALANCES_DB:
            time, value = waves[f"dac_{code}_{'m' if level < 0 else 'p'}{abs(level):g}"]["sense"]
            phasors[level] = spectrum.harmonics(time, value, fin, [1], min_periods=8)[0]
        nulls[code] = null_imbalance(phasors)

    # code 63 pulls b1 down, so it nulls a p side that is too strong (positive dB)
    print(f"null_code0_db = {nulls[0]:.4f}")
    print(f"null_code63_db = {nulls[63]:.4f}")
    print(f"range_db = {min(nulls[63], -nulls[0]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (core_runs.RunError, ValueError) as error:
        print(f"dac_bench: {error}", file=sys.stderr)
        sys.exit(1)
