#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import core_figures  # noqa: E402
import core_runs  # noqa: E402
import search  # noqa: E402

FIN = 11.5e9                     # the sign row has no band edges, so it runs at mid-band
SEARCH_STOP_NS = 4.0              # the same best codes as 10 ns runs at tt, slow and fast
DISTANCE = 4
CLOCKED_STOP_NS = 50.0


def main():
    env = core_runs.environment()
    fin = FIN
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    # BEST CODE FROM OUTPUT PHASORS
    jobs = []
    for code in core_figures.SEARCH_CODES:
        name = f"search_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, header, netlist, SEARCH_STOP_NS, probes=("out",)), ("out",)))
    runs = core_runs.run_many(jobs, folder)
    best, _ = core_figures.output_fit({code: runs[f"search_{code}"] for code in core_figures.SEARCH_CODES}, fin)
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
        wrong += sum(decision != wanted for decision in core_figures.decisions(time, comp, vdd))
        time, det = waves[f"clocked_{code}"]["det"]
        margins.append((f"code {code}", core_figures.signed_margin_mv(time, det, wanted)))
    margin = search.worst(margins, "min")[1]
    step = core_figures.detector_step_mv(margins[0][1], -margins[1][1], DISTANCE)
    print(f"wrong_decisions = {wrong}")
    print(f"margin_mv = {margin:.4f}")
    print(f"detector_step_mv = {step:.4f}")

    # NOISE AT THE DECISION
    # ngspice devices are silent in transient: both parts are .noise estimates
    noise = core_figures.decision_noise_uv(header, netlist, folder)
    print(f"noise_uv = {noise:.4f}")
    print(f"noise_3sigma_steps = {3e-3 * noise / step:.4f}")
    print(f"margin_steps = {margin / step:.4f}")
    return 0


if __name__ == "__main__":
    core_runs.bench_exit(main, "sign_bench")
