#!/usr/bin/env python3
import cmath
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import core_figures  # noqa: E402
import core_runs  # noqa: E402
import spectrum  # noqa: E402
import wacod_model as model  # noqa: E402
from whole_post import PostError, input_frequency  # noqa: E402

FLIP_STOP_NS = 4.0               # the core's RF settles within 3 ns; each code is read over 3 to 4 ns
FLIP_READ_NS = 1.0
WHOLE_STOP_NS = 10.0             # the whole circuit in reset, read over 8 to 10 ns: at 4 to 6 ns it read 1.5 dB low
STEP_AT_NS = 20.0                # code 32 until here, then code 48: the detector settles in about 18 ns
STEP_STOP_NS = 44.0
STEP_CODE = model.MIDSCALE ^ 16
STEP_PROBES = ("sense", "out", "det", "lo", "ring")
PERIOD_NS = 20.0
READ_NS = 2.0
BALUN_PHASE_DEG = 2.0
TEMPERATURE_STEP_C = 60.0
TEMPERATURE_RANGE_C = (-40.0, 105.0)
MIN_PERIODS = 8


# WINDOWS

def window(waves, probe, start_ns, stop_ns):
    if probe not in waves:
        raise core_runs.RunError(f"no {probe} waveform")
    time, value = waves[probe]
    # tran's first saved point lies up to one step after its start time
    if time.size < 2 or time[0] > (start_ns + 0.01) * 1e-9 or time[-1] < (stop_ns - 0.01) * 1e-9:
        raise core_runs.RunError(f"{probe} does not cover {start_ns} to {stop_ns} ns")
    return time, value, max(start_ns * 1e-9, time[0]), min(stop_ns * 1e-9, time[-1])


def phasors(waves, probe, start_ns, stop_ns, orders=(1,), *, fin):
    time, value, start, stop = window(waves, probe, start_ns, stop_ns)
    return spectrum.harmonics(time, value, fin, list(orders), t_start=start, t_stop=stop, min_periods=MIN_PERIODS)


def mean(waves, probe, start_ns, stop_ns, *, fin):
    """Mean over whole input periods, so that no ripple is left in it."""
    return float(phasors(waves, probe, start_ns, stop_ns, (0,), fin=fin)[0].real)


# PARAMETERS FROM THE BLOCK RUNS

def bit_steps(midscale, flips):
    """Change at the sense node as each bit goes from 0 to 1, from runs with that bit flipped from
    mid-scale. flips maps the bit to the residual with it flipped."""
    steps = []
    for bit in range(model.BITS):
        if bit not in flips:
            raise core_runs.RunError(f"no run with bit {bit} flipped")
        set_at_midscale = (model.MIDSCALE >> bit) & 1
        steps.append(midscale - flips[bit] if set_at_midscale else flips[bit] - midscale)
    return tuple(steps)


def device_fundamental(forward, reversed_, phase_deg=BALUN_PHASE_DEG):
    """One device's fundamental at the sense node from the balun's phase error reversed.

    With +phase_deg one side lags by that much and with -phase_deg the other one does, so the
    residual changes by (I_p - I_n)(1 - exp(-j theta)), four times a device's fundamental times
    sin(theta / 2).
    """
    change = abs(forward - reversed_)
    if change == 0:
        raise core_runs.RunError("reversing the balun's phase error leaves the residual unchanged")
    return change / (4 * math.sin(math.radians(phase_deg) / 2))


def detector_fit(residual, ring, drive, output, axis):
    """Gain, drive lead and constant of the detector from two settled codes.

    Each argument but axis maps the two codes to the sense phasor, the ring's input phasor, the
    gate drive phasor and the mean output. The lead is that of the gate drive on the axis along
    which the ring's input falls with the code, as the detector bench measures it. The coupling
    from the sense node turns residual and axis alike, so the same lead holds on the sense axis.
    """
    low, high = sorted(residual)
    falling = ring[low] - ring[high]
    lo = drive[low] + drive[high]
    if abs(falling) == 0 or abs(lo) == 0:
        raise core_runs.RunError("the detector fit needs a residual that moves and a drive")
    lead = cmath.phase(lo) - cmath.phase(falling)
    lead = (lead + math.pi) % (2 * math.pi) - math.pi
    reference = axis * cmath.exp(1j * lead)
    along = {code: -(residual[code] * reference.conjugate()).real for code in residual}
    gain = (output[low] - output[high]) / (along[low] - along[high])
    if not gain > 0:
        raise core_runs.RunError(f"the detector output falls the wrong way with the code (gain {gain:.4g})")
    return gain, lead, output[low] - gain * along[low]


def output_fit(points):
    """out = gain * sense + constant, least squares over (sense, out) phasor pairs."""
    sense = np.array([point[0] for point in points], dtype=complex)
    out = np.array([point[1] for point in points], dtype=complex)
    if sense.size < 2 or np.ptp(np.abs(sense - sense[0])) == 0:
        raise core_runs.RunError("the output fit needs two distinct residuals")
    design = np.column_stack([sense, np.ones(sense.size)])
    (gain, constant), *_ = np.linalg.lstsq(design, out, rcond=None)
    return complex(gain), complex(constant)


def settling_left(waves, change_ns, decision_ns, before, after, *, fin):
    """Part of the code change still at the detector output when the next decision is made."""
    width_ns = MIN_PERIODS / (fin * 1e-9)
    seen = mean(waves, "det", decision_ns - width_ns, decision_ns, fin=fin)
    if before == after:
        raise core_runs.RunError("the code change did not move the detector output")
    return (seen - after) / (before - after)


def other_temperature(temperature):
    """60 C away, toward the nearer end of the range unless that leaves it."""
    low, high = TEMPERATURE_RANGE_C
    toward = -1 if temperature - low < high - temperature else 1
    for direction in (toward, -toward):
        candidate = temperature + direction * TEMPERATURE_STEP_C
        if low <= candidate <= high:
            return candidate
    raise core_runs.RunError(f"no temperature {TEMPERATURE_STEP_C} C from {temperature} C inside the range")


def header_at(header_text, temperature):
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature:g}", header_text)
    if count != 1:
        raise core_runs.RunError(f"the corner's header holds {count} .temp lines, not one")
    return text


# RUNS

def core_jobs(header, netlist, vdd, fin, prefix=""):
    flips = [model.MIDSCALE ^ (1 << bit) for bit in range(model.BITS) if model.MIDSCALE ^ (1 << bit) != STEP_CODE]
    jobs = []
    for code in flips:
        name = f"{prefix}code_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, header, netlist, FLIP_STOP_NS,
                                               probes=("sense", "out")), ("sense", "out")))
    return jobs


def midscale_whole_deck(name, header, netlist, vdd, fin, folder):
    """wacod_top held in reset, clock running, for the mid-scale comparison."""
    # ngspice lower-cases the strings of a .model card, so the compiled SAR is copied beside the deck
    # under a lower-case name and named relative to it
    logic = ROOT / "build/logic/wacod_sar.vvp"
    if not logic.is_file():
        raise core_runs.RunError(f"no compiled search logic at {logic}")
    shutil.copyfile(logic, pathlib.Path(folder) / "wacod_sar.vvp")
    top = (ROOT / "circuit/wacod_top.sp").read_text()
    if top.count("$ROOT/build/logic/wacod_sar.vvp") != 1:
        raise core_runs.RunError("circuit/wacod_top.sp does not name $ROOT/build/logic/wacod_sar.vvp once")
    top_file = pathlib.Path(folder) / "wacod_top_run.sp"
    top_file.write_text(top.replace("$ROOT/build/logic/wacod_sar.vvp", "./wacod_sar.vvp"))
    return f"""{name}
.include {header}
.include {netlist}
.include {ROOT}/circuit/wacod_core.sp
.include {top_file}
.include {ROOT}/bench/harness.sp
.param fin={fin}
vdd vdd 0 {vdd}
* the clock rises at 5 ns and stays high over the read window, as in the whole bench's mid-scale window
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 50
vrst rst_n 0 0
xtop vdd 0 rf_p rf_n tank trap bc out clk rst_n done c5 c4 c3 c2 c1 c0 wacod_top
* integrated as the whole bench does
.option method={core_runs.METHOD}
.control
set num_threads=1
save v(out)
tran 1p {WHOLE_STOP_NS}n {WHOLE_STOP_NS - READ_NS}n {core_runs.MAX_STEP_PS:g}p
wrdata {name}_out.txt v(out)
.endc
.end
"""


def main():
    env = core_runs.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise core_runs.RunError("SIGNOFF_TEMP is not set")
    vdd = float(env["SIGNOFF_VDD"])
    fin = input_frequency(os.environ)
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    stepped = other_temperature(temperature)
    step_header = pathlib.Path(folder) / "header_step.spice"
    step_header.write_text(header_at(pathlib.Path(header).read_text(), stepped))

    # CORE RUNS
    # the step run holds code 32, then 48; every other bit has a short run of its own
    jobs = [("step", core_runs.core_deck("step", model.MIDSCALE, fin, vdd, header, netlist, STEP_STOP_NS,
                                         probes=STEP_PROBES, start_ns=0.0,
                                         change=(STEP_AT_NS, STEP_CODE)), STEP_PROBES)]
    jobs += core_jobs(header, netlist, vdd, fin)
    jobs.append(("reversed", core_runs.core_deck("reversed", model.MIDSCALE, fin, vdd, header, netlist, FLIP_STOP_NS,
                                                 phase_deg=-BALUN_PHASE_DEG, probes=("sense",)), ("sense",)))
    for code in (model.MIDSCALE, STEP_CODE):
        name = f"stepped_{code}"
        jobs.append((name, core_runs.core_deck(name, code, fin, vdd, str(step_header), netlist, FLIP_STOP_NS,
                                               probes=("sense", "out")), ("sense", "out")))
    if corner == "tt":
        jobs.append(("whole_midscale", midscale_whole_deck("whole_midscale", header, netlist, vdd, fin, folder), ("out",)))

    # COMPARATOR AND NOISE
    # the comparator deck runs beside the core runs, since the step run alone sets the bench's time
    comparator = core_runs.with_corner((ROOT / "bench/comparator.sp").read_text(), header, netlist)
    with concurrent.futures.ThreadPoolExecutor(1) as side:
        comparator_run = side.submit(core_runs.simulate, comparator, "comparator", folder)
        runs = core_runs.run_many(jobs, folder)
        printed = core_runs.printed(comparator_run.result(), ("offset_mv", "valid_delay_ns"))
    noise_uv = core_figures.decision_noise_uv(header, netlist, folder)

    parameters = build_parameters(runs, printed, noise_uv, fin)
    stepped_parameters = stepped_model(parameters, runs, fin)
    figures = evaluate(parameters, stepped_parameters)
    if corner == "tt":
        whole = phasors(runs["whole_midscale"], "out", WHOLE_STOP_NS - READ_NS, WHOLE_STOP_NS, (1, 2), fin=fin)
        figures["whole_midscale_rejection_db"] = spectrum.amplitude_ratio_db(whole[1], whole[0])
        figures["agreement_db"] = abs(figures["midscale_rejection_db"] - figures["whole_midscale_rejection_db"])
    figures["stepped_temperature_c"] = stepped
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def build_parameters(runs, comparator, noise_uv, fin):
    early = (FLIP_STOP_NS - FLIP_READ_NS, FLIP_STOP_NS)
    before = (STEP_AT_NS - READ_NS, STEP_AT_NS)
    after = (STEP_STOP_NS - READ_NS, STEP_STOP_NS)
    step = runs["step"]

    midscale = phasors(step, "sense", *early, fin=fin)[0]
    flips = {}
    for bit in range(model.BITS):
        code = model.MIDSCALE ^ (1 << bit)
        if code == STEP_CODE:
            # both read late in the step run, so the bit's step is free of the warm-up drift
            flips[bit] = midscale + phasors(step, "sense", *after, fin=fin)[0] - phasors(step, "sense", *before, fin=fin)[0]
        else:
            flips[bit] = phasors(runs[f"code_{code}"], "sense", *early, fin=fin)[0]
    steps = bit_steps(midscale, flips)
    axis = sum(steps) / abs(sum(steps))

    # DETECTOR
    residual = {model.MIDSCALE: phasors(step, "sense", *before, fin=fin)[0], STEP_CODE: phasors(step, "sense", *after, fin=fin)[0]}
    ring = {model.MIDSCALE: phasors(step, "ring", *before, fin=fin)[0], STEP_CODE: phasors(step, "ring", *after, fin=fin)[0]}
    drive = {model.MIDSCALE: phasors(step, "lo", *before, fin=fin)[0], STEP_CODE: phasors(step, "lo", *after, fin=fin)[0]}
    output = {model.MIDSCALE: mean(step, "det", STEP_AT_NS - READ_NS, STEP_AT_NS, fin=fin),
              STEP_CODE: mean(step, "det", STEP_STOP_NS - READ_NS, STEP_STOP_NS, fin=fin)}
    gain, lead, constant = detector_fit(residual, ring, drive, output, axis)
    decision_ns = STEP_AT_NS + PERIOD_NS - comparator["valid_delay_ns"]
    left = settling_left(step, STEP_AT_NS, decision_ns, output[model.MIDSCALE], output[STEP_CODE], fin=fin)

    # OUTPUT PATH
    points = [(phasors(step, "sense", *early, fin=fin)[0], phasors(step, "out", *early, fin=fin)[0]),
              (residual[model.MIDSCALE], phasors(step, "out", *before, fin=fin)[0]),
              (residual[STEP_CODE], phasors(step, "out", *after, fin=fin)[0])]
    seconds = [abs(phasors(step, "out", *window_, orders=(2,), fin=fin)[0]) for window_ in (early, before, after)]
    for bit in range(model.BITS):
        code = model.MIDSCALE ^ (1 << bit)
        if code != STEP_CODE:
            out = phasors(runs[f"code_{code}"], "out", *early, orders=(1, 2), fin=fin)
            points.append((phasors(runs[f"code_{code}"], "sense", *early, fin=fin)[0], out[0]))
            seconds.append(abs(out[1]))
    output_gain, output_constant = output_fit(points)

    return model.Parameters(
        midscale=complex(midscale), steps=tuple(complex(step_) for step_ in steps),
        device_fundamental=device_fundamental(midscale, phasors(runs["reversed"], "sense", *early, fin=fin)[0]),
        detector_gain=gain, drive_lead=lead, detector_constant=constant, settling_left=left,
        comparator_offset=1e-3 * comparator["offset_mv"], noise_rms=1e-6 * noise_uv,
        output_gain=output_gain, output_constant=output_constant, output_second=float(np.mean(seconds)))


def stepped_model(parameters, runs, fin):
    """The same parameters 60 C away: mid-scale residual and output path from their own runs, and
    every bit's step scaled as bit 4's moved."""
    early = (FLIP_STOP_NS - FLIP_READ_NS, FLIP_STOP_NS)
    sense = {code: phasors(runs[f"stepped_{code}"], "sense", *early, fin=fin)[0] for code in (model.MIDSCALE, STEP_CODE)}
    out = {code: phasors(runs[f"stepped_{code}"], "out", *early, orders=(1, 2), fin=fin) for code in (model.MIDSCALE, STEP_CODE)}
    scale = (sense[STEP_CODE] - sense[model.MIDSCALE]) / parameters.steps[4]
    gain, constant = output_fit([(sense[code], out[code][0]) for code in sense])
    return dataclasses.replace(parameters, midscale=complex(sense[model.MIDSCALE]),
                               steps=tuple(complex(scale * step) for step in parameters.steps),
                               output_gain=gain, output_constant=constant,
                               output_second=float(np.mean([abs(out[code][1]) for code in out])))


def evaluate(parameters, stepped):
    """Search figures over the offset cases, and the rejection held across the temperature step."""
    best = model.best_code(parameters)
    cases, noisy = model.offset_cases(parameters)
    results = {name: model.search(parameters, extra) for name, extra in {**cases, **noisy}.items()}
    errors = {name: abs(result.code - best) for name, result in results.items()}
    worst_name = min(results, key=lambda name: model.rejection_db(parameters, results[name].code))
    worst = results[worst_name].code
    leftover_percent, leftover_steps = model.leftover(parameters, worst)
    nominal = model.search(parameters)
    held = nominal.code
    trials = {f"trial_{index}": code for index, code in enumerate(nominal.trials, start=1)}
    return {**trials,
        "best_code": best,
        "final_code": held,
        "code_error": max(errors.values()),
        "code_error_noiseless": max(errors[name] for name in cases),
        "clocks": max(result.clocks for result in results.values()),
        "worst_code": worst,
        "worst_rejection_db": model.rejection_db(parameters, worst),
        "leftover_percent": leftover_percent,
        "leftover_steps": leftover_steps,
        "midscale_rejection_db": model.rejection_db(parameters, model.MIDSCALE),
        "best_rejection_db": model.rejection_db(parameters, best),
        "step_rejection_db": model.rejection_db(stepped, held),
        "step_mv": 1e3 * model.step_volts(parameters),
        "detector_mv_per_step": 1e3 * parameters.detector_gain * model.step_volts(parameters),
        "drive_lead_deg": math.degrees(parameters.drive_lead),
        "feedthrough_steps": parameters.detector_constant / (parameters.detector_gain * model.step_volts(parameters)),
        "settling_left": parameters.settling_left,
        "noise_uv": 1e6 * parameters.noise_rms,
        "comparator_offset_mv": 1e3 * parameters.comparator_offset,
    }


if __name__ == "__main__":
    core_runs.bench_exit(main, "model_bench", (PostError,))
