#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import pathlib
import sys

import numpy as np

import spectrum
from whole_post import PostError, input_frequency, read_wrdata

LOW_CODE = 24
HIGH_CODE = 40
MIN_PERIODS = 8
SETTLE_FRACTION = 0.1            # of a DAC step


def phasor(path, fin):
    time, value = read_wrdata(path)
    try:
        return spectrum.harmonics(time, value, fin, [1], min_periods=MIN_PERIODS)[0]
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None


def mean(path, fin):
    """Mean over the whole input periods at the end of the file, so that no ripple is left in it."""
    time, value = read_wrdata(path)
    time, value = np.asarray(time), np.asarray(value)
    periods = math.floor((time[-1] - time[0]) * fin + 1e-6) if time.size > 1 else 0
    if periods < MIN_PERIODS:
        raise PostError(f"{path}: {periods} input periods, fewer than {MIN_PERIODS}")
    keep = time >= time[-1] - periods / fin
    return float(np.mean(value[keep]))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def settling_ns(path, fin, final, volts_per_step):
    """Time from the code change (the file's first sample) until the output, averaged over one
    input period, stays within a tenth of a step of its final value."""
    time, value = read_wrdata(path)
    time, value = np.asarray(time), np.asarray(value)
    if time.size < 4:
        raise PostError(f"{path}: too few samples for a step response")
    spacing = np.diff(time)
    if np.ptp(spacing) > 1e-3 * np.mean(spacing):
        raise PostError(f"{path}: samples are not evenly spaced")
    width = int(round(1.0 / (fin * np.mean(spacing))))
    if width < 4 or width * 4 > time.size:
        raise PostError(f"{path}: an input period is {width} samples of {time.size}")
    average = np.convolve(value, np.ones(width) / width, mode="valid")
    window_end = time[width - 1:]
    outside = np.nonzero(np.abs(average - final) > SETTLE_FRACTION * abs(volts_per_step))[0]
    if outside.size == 0:
        return 0.0
    return float(window_end[outside[-1]] - time[0]) * 1e9


def drive_lead(folder, fin):
    """Ring input phasors at both codes, the summed drive, and the drive's lead on the residual's
    amplitude axis in degrees."""
    ring = {code: phasor(folder / f"rin_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    drive = {code: phasor(folder / f"lo_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    axis = ring[LOW_CODE] - ring[HIGH_CODE]
    if abs(axis) == 0:
        raise PostError("the fundamental at the ring's inputs does not move with the code")
    lo = drive[LOW_CODE] + drive[HIGH_CODE]
    if abs(lo) == 0:
        raise PostError("the ring's gates carry no drive")
    return ring, lo, wrap_degrees(math.degrees(cmath.phase(lo) - cmath.phase(axis)))


def phase(folder, fin):
    """Drive phase alone, from the two fixed-code runs of the phase deck."""
    lead = drive_lead(pathlib.Path(folder), fin)[2]
    return {"phase_error_deg": abs(lead), "drive_lead_deg": lead}


def figures(folder, fin):
    """Detector gain, drive phase, settling and offset from one run that steps the code from
    mid-8 to mid+8.

    The residual's amplitude axis is the direction in which the fundamental at the ring's inputs
    grows as the code falls, which is the direction that the detector must read as positive.
    """
    folder = pathlib.Path(folder)
    ring, lo, lead = drive_lead(folder, fin)
    sense = {code: phasor(folder / f"sense_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    output = {code: mean(folder / f"det_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    steps = HIGH_CODE - LOW_CODE

    volts_per_step = (output[LOW_CODE] - output[HIGH_CODE]) / steps
    if volts_per_step <= 0:
        raise PostError(f"detector output falls the wrong way with the code ({volts_per_step * 1e3:.4g} mV a step)")
    settle = settling_ns(folder / "step.txt", fin, output[HIGH_CODE], volts_per_step)

    # OFFSET
    # output = gain * (ring input projected on the drive) + offset; what is left at zero
    # projection is 2f and 3f feedthrough and ring offset, counted in steps
    unit = lo / abs(lo)
    projection = {code: (ring[code] * unit.conjugate()).real for code in ring}
    gain = (output[LOW_CODE] - output[HIGH_CODE]) / (projection[LOW_CODE] - projection[HIGH_CODE])
    offset = output[LOW_CODE] - gain * projection[LOW_CODE]

    sense_axis = sense[LOW_CODE] - sense[HIGH_CODE]
    rf_p = phasor(folder / f"rfp_{LOW_CODE}.txt", fin)
    rf_n = phasor(folder / f"rfn_{LOW_CODE}.txt", fin)
    return {
        "phase_error_deg": abs(lead),
        "drive_lead_deg": lead,
        "mv_per_step": volts_per_step * 1e3,
        "settle_ns": settle,
        "feedthrough_steps": offset / volts_per_step,
        "sense_mv_per_step": abs(sense_axis) / steps * 1e3,
        "ring_input_ratio": abs(ring[LOW_CODE] - ring[HIGH_CODE]) / abs(sense_axis),
        "balun_amp_db": spectrum.amplitude_ratio_db(rf_p, rf_n),
        "balun_phase_deg": wrap_degrees(math.degrees(cmath.phase(rf_p) - cmath.phase(-rf_n))),
    }


def quadrature(folder, fin):
    """Output change for the balun's quadrature error reversed (+2 deg against -2 deg, same
    amplitude error), in DAC steps, from runs at the low code and one step to the high code.

    Reversing the phase error also moves the residual along the code's axis, so the change at
    the ring's inputs is split into its parts along and across that axis, in steps. A drive on
    the axis reads the part along it; what it reads beyond that, over the part across, is the
    tangent of the drive's lead on the axis as the ring itself multiplies.
    """
    folder = pathlib.Path(folder)
    steps = HIGH_CODE - LOW_CODE
    output = {code: mean(folder / f"det_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    volts_per_step = (output[LOW_CODE] - output[HIGH_CODE]) / steps
    if volts_per_step <= 0:
        raise PostError(f"detector output falls the wrong way with the code ({volts_per_step * 1e3:.4g} mV a step)")
    reversed_output = mean(folder / f"det_{LOW_CODE}_reversed.txt", fin)
    ring = {code: phasor(folder / f"rin_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    ring_reversed = phasor(folder / f"rin_{LOW_CODE}_reversed.txt", fin)

    step = (ring[LOW_CODE] - ring[HIGH_CODE]) / steps
    if abs(step) == 0:
        raise PostError("the fundamental at the ring's inputs does not move with the code")
    change = (ring[LOW_CODE] - ring_reversed) / step
    if abs(change.imag) < 0.1:
        raise PostError(f"reversing the balun's phase error moves the ring's inputs only {change.imag:.3g} steps across the axis")
    reading = (output[LOW_CODE] - reversed_output) / volts_per_step
    return {
        "quadrature_steps": reading,
        "quadrature_along_steps": change.real,
        "quadrature_across_steps": change.imag,
        "quadrature_phase_deg": math.degrees(math.atan((reading - change.real) / change.imag)),
        "mv_per_step": volts_per_step * 1e3,
    }


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Detector gain, phase and settling from the detector benches")
    parser.add_argument("--folder", default=environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    readers = parser.add_mutually_exclusive_group()
    readers.add_argument("--quadrature", action="store_true", help="read the quadrature check instead")
    readers.add_argument("--phase", action="store_true", help="read the drive phase alone (phase deck)")
    options = parser.parse_args(argv)
    try:
        if not options.folder:
            raise PostError("SIGNOFF_DIR is not set and no --folder was given")
        reader = quadrature if options.quadrature else phase if options.phase else figures
        results = reader(options.folder, input_frequency(environ))
    except (PostError, ValueError) as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
