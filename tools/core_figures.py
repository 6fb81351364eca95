import math

import numpy as np

import search
import spectrum
import core_runs
from core_runs import RunError

SEARCH_CODES = (24, 36, 48, 60)
DECISION_EDGES_NS = (25.0, 45.0)   # the first edge, at 5 ns, comes before any auto-zero
READ_AFTER_EDGE_NS = 4.0              # comp crosses 1.7 ns after the edge at slow
# Code 0 nulls a weak p side and code 63 a strong one, so each sweep leaves out the far end
DAC_LEVELS_DB = {0: (-5.0, -2.0, 2.0), 63: (-2.0, 2.0, 5.0)}
FLOOR_PROBES = ("out", "tank", "bc")
LOAD_OHMS = 50.0
PIN_DBM = -3.0


# BEST CODE FROM OUTPUT PHASORS

def output_fit(waves, fin):
    """Fit of the output fundamental over the codes run, and the mean 2 fin amplitude."""
    codes, residuals, seconds = [], [], []
    for code in sorted(waves):
        if "out" not in waves[code]:
            raise ValueError(f"code {code} has no out waveform")
        time, value = waves[code]["out"]
        first, second = spectrum.harmonics(time, value, fin, [1, 2], min_periods=8)
        codes.append(code)
        residuals.append(first)
        seconds.append(abs(second))
    return search.best_code(codes, residuals), float(np.mean(seconds))


def floor_figures(waves, fin, pin_dbm=PIN_DBM):
    """Floor and gain at the best code from the output phasors, and the highest collector voltage."""
    peaks = []
    for code in sorted(waves):
        missing = [probe for probe in FLOOR_PROBES if probe not in waves[code]]
        if missing:
            raise ValueError(f"code {code} has no {', '.join(missing)} waveform")
        for node in ("tank", "bc"):
            peaks.append((f"{node} at code {code}", float(np.max(waves[code][node][1]))))
    best, second = output_fit(waves, fin)

    # the fitted residual at the best code is what no code removes, plus rounding
    if abs(best.residual) == 0:
        raise ValueError("the fitted residual vanishes at the best code, so the floor is unbounded")
    return {
        "floor_db": spectrum.amplitude_ratio_db(second, best.residual),
        "gain_db": spectrum.power_dbm(second, LOAD_OHMS) - pin_dbm,
        "collector_peak_v": search.worst(peaks, "max")[1],
        "best_code": best.code,
        "residual_uv": 1e6 * abs(best.residual),
    }


def midscale_rejection_db(waves, fin):
    """Rejection at the output of a run held at the mid-scale code."""
    if "out" not in waves:
        raise ValueError("the mid-scale run has no out waveform")
    time, value = waves["out"]
    first, second = spectrum.harmonics(time, value, fin, [1, 2], min_periods=8)
    return spectrum.amplitude_ratio_db(second, first)


# CLOCKED DECISIONS

def decisions(time, comp, vdd):
    """comp read 4 ns after each rising clock edge, once the SR latch holds the decision."""
    levels = np.interp([edge + READ_AFTER_EDGE_NS for edge in DECISION_EDGES_NS], time * 1e9, comp)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise RunError(f"comp sits between the rails at a decision: {levels}")
    return [bool(level > vdd / 2) for level in levels]


def signed_margin_mv(time, det, wanted):
    """Mean detector output once the first decision is near, positive when it points the right way."""
    settled = det[time > (DECISION_EDGES_NS[0] - 5.0) * 1e-9]
    if settled.size == 0:
        raise RunError("no detector output before the first decision")
    return 1e3 * float(np.mean(settled)) * (1 if wanted else -1)


def detector_step_mv(low_mv, high_mv, distance):
    """Detector output per code from the mean outputs `distance` steps below and above the best code."""
    step = (low_mv - high_mv) / (2 * distance)
    if step <= 0:
        raise RunError(f"detector output does not fall with the code ({step:.4g} mV a step)")
    return step


def decision_noise_uv(header, netlist, folder):
    """Detector and preamp noise at the decision from their .noise decks at the run's corner."""
    figures = {}
    for block in ("detector", "comparator"):
        deck = core_runs.with_corner((core_runs.ROOT / f"bench/{block}_noise.sp").read_text(), header, netlist)
        text = core_runs.simulate(deck, f"noise_{block}", folder)
        names = ("noise_uv", "noise_source_uv") if block == "comparator" else ("noise_uv",)
        figures[block] = core_runs.printed(text, names)
    return noise_uv(figures["detector"], figures["comparator"])


def noise_uv(detector, comparator):
    """Detector and preamp noise at the decision, rms.

    The comparator deck models the detector as a plain RC source; its share is taken out and the
    detector deck's own figure put in its place.
    """
    own = comparator["noise_uv"] ** 2 - comparator["noise_source_uv"] ** 2
    if own < 0:
        raise RunError("the comparator's source noise exceeds its total")
    return math.sqrt(detector["noise_uv"] ** 2 + own)


# DAC RANGE

def null_imbalance(phasors):
    """Input amplitude error (dB) at which the in-phase residual at one code crosses zero."""
    levels = sorted(phasors)
    axis = phasors[levels[-1]] - phasors[levels[0]]
    if abs(axis) == 0:
        raise RunError("the residual does not move with the input imbalance")
    unit = axis / abs(axis)
    in_phase = [(phasors[level] * unit.conjugate()).real for level in levels]
    return search.zero_crossing(levels, in_phase)
