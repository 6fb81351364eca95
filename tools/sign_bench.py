#!/usr/bin/env python3
import math
import sys

import numpy as np

import core_runs
import search
import spectrum

FIN = 11.5e9                     # the sign row has no band edges, so it runs at mid-band
SEARCH_CODES = (24, 36, 48, 60)
SEARCH_STOP_NS = 12.0
DISTANCE = 4
DECISION_EDGES_NS = (25.0, 45.0, 65.0)   # the first edge, at 5 ns, comes before any auto-zero
CLOCKED_STOP_NS = 70.0
READ_AFTER_EDGE_NS = 2.0
NOISE_DECKS = {"detector": core_runs.ROOT / "bench/detector_noise.sp",
               "comparator": core_runs.ROOT / "bench/comparator_noise.sp"}


def best_code_from_output(waves, fin):
    codes, residuals = [], []
    for code in SEARCH_CODES:
        time, value = waves[f"search_{code}"]["out"]
        codes.append(code)
        residuals.append(spectrum.harmonics(time, value, fin, [1], min_periods=8)[0])
    return search.best_code(codes, residuals)


def decisions(time, comp, vdd):
    """comp read 2 ns after each rising clock edge, when valid has risen and the SR latch holds."""
    levels = np.interp([edge + READ_AFTER_EDGE_NS for edge in DECISION_EDGES_NS], time * 1e9, comp)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise core_runs.RunError(f"comp sits between the rails at a decision: {levels}")
    return [bool(level > vdd / 2) for level in levels]


def signed_margin_mv(time, det, wanted):
    """Mean detector output once the first decision is near, positive when it points the right way."""
    settled = det[time > (DECISION_EDGES_NS[0] - 5.0) * 1e-9]
    if settled.size == 0:
        raise core_runs.RunError("no detector output before the first decision")
    return 1e3 * float(np.mean(settled)) * (1 if wanted else -1)


def detector_step_mv(low_mv, high_mv):
    """Detector output per code from the mean outputs DISTANCE steps below and above the best code."""
    step = (low_mv - high_mv) / (2 * DISTANCE)
    if step <= 0:
        raise core_runs.RunError(f"detector output does not fall with the code ({step:.4g} mV a step)")
    return step


def noise_uv(detector, comparator):
    """Detector and preamp noise at the decision, rms.

    The comparator deck models the detector as a plain RC source; its share is taken out and the
    detector deck's own figure put in its place.
    """
    own = comparator["noise_uv"] ** 2 - comparator["noise_source_uv"] ** 2
    if own < 0:
        raise core_runs.RunError("the comparator's source noise exceeds its total")
    return math.sqrt(detector["noise_uv"] ** 2 + own)


def main():
    env = core_runs.environment()
    fin = FIN
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    # BEST CODE FROM OUTPUT PHASORS
    jobs = []
    for code in SEARCH_CODES:
        name = f"search_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, header, netlist, SEARCH_STOP_NS, probes=("out",)), ("out",)))
    best = best_code_from_output(core_runs.run_many(jobs, folder), fin)
    low, high = best.code - DISTANCE, best.code + DISTANCE
    print(f"best_code = {best.code}")
    # output fundamental per code and the quadrature residual that no code removes
    print(f"out_step_uv = {1e6 * abs(best.step):.4f}")
    print(f"out_quadrature_uv = {1e6 * abs(best.quadrature):.4f}")
    if low < 0 or high > 63:
        raise core_runs.RunError(f"best code {best.code} leaves no room for {DISTANCE} steps either side in 0..63")

    # CLOCKED DECISIONS
    # below the best code the residual must read high (raise the code), above it low
    jobs = []
    for code in (low, high):
        name = f"clocked_{code}"
        deck = core_runs.core_deck(name, code, fin, vdd, header, netlist, CLOCKED_STOP_NS, clocked=True,
                                   probes=("comp", "det"), start_ns=0.0)
        jobs.append((name, deck, ("comp", "det")))
    waves = core_runs.run_many(jobs, folder)
    wrong, margins = 0, []
    for code, wanted in ((low, True), (high, False)):
        time, comp = waves[f"clocked_{code}"]["comp"]
        wrong += sum(decision != wanted for decision in decisions(time, comp, vdd))
        time, det = waves[f"clocked_{code}"]["det"]
        margins.append((f"code {code}", signed_margin_mv(time, det, wanted)))
    margin = search.worst(margins, "min")[1]
    step = detector_step_mv(margins[0][1], -margins[1][1])
    print(f"wrong_decisions = {wrong}")
    print(f"margin_mv = {margin:.4f}")
    print(f"detector_step_mv = {step:.4f}")

    # NOISE AT THE DECISION
    # ngspice devices are silent in transient: both figures are .noise estimates
    figures = {}
    for block, path in NOISE_DECKS.items():
        deck = core_runs.with_corner(path.read_text(), header, netlist)
        text = core_runs.simulate(deck, f"noise_{block}", folder)
        names = ("noise_uv", "noise_source_uv") if block == "comparator" else ("noise_uv",)
        figures[block] = core_runs.printed(text, names)
    noise = noise_uv(figures["detector"], figures["comparator"])
    print(f"noise_uv = {noise:.4f}")
    print(f"noise_3sigma_steps = {3e-3 * noise / step:.4f}")
    print(f"margin_steps = {margin / step:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (core_runs.RunError, ValueError) as error:
        print(f"sign_bench: {error}", file=sys.stderr)
        sys.exit(1)
