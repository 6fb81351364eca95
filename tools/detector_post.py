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


def phasor(path, fin):
    time, value = read_wrdata(path)
    try:
        return spectrum.harmonics(time, value, fin, [1], min_periods=MIN_PERIODS)[0]
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None


def mean(path):
    time, value = read_wrdata(path)
    return float(np.mean(value))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def figures(folder, fin):
    """Detector gain, drive phase and offset from runs at two codes either side of mid-scale.

    The residual's amplitude axis is the direction in which the sense-node fundamental grows as
    the code falls, which is the direction that the detector must read as positive.
    """
    folder = pathlib.Path(folder)
    sense = {code: phasor(folder / f"sense_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    drive = {code: phasor(folder / f"lo_{code}.txt", fin) for code in (LOW_CODE, HIGH_CODE)}
    output = {code: mean(folder / f"det_{code}.txt") for code in (LOW_CODE, HIGH_CODE)}
    steps = HIGH_CODE - LOW_CODE

    axis = sense[LOW_CODE] - sense[HIGH_CODE]
    if abs(axis) == 0:
        raise PostError("the sense-node fundamental does not move with the code")
    lo = drive[LOW_CODE] + drive[HIGH_CODE]
    phase_error = abs(wrap_degrees(math.degrees(cmath.phase(lo) - cmath.phase(axis))))

    volts_per_step = (output[LOW_CODE] - output[HIGH_CODE]) / steps
    if volts_per_step <= 0:
        raise PostError(f"detector output falls the wrong way with the code ({volts_per_step * 1e3:.4g} mV a step)")

    # OFFSET
    # output = gain * (sense projected on the drive) + offset; what is left at zero
    # projection is 2f and 3f feedthrough and ring offset, counted in steps
    unit = lo / abs(lo)
    projection = {code: (sense[code] * unit.conjugate()).real for code in sense}
    gain = (output[LOW_CODE] - output[HIGH_CODE]) / (projection[LOW_CODE] - projection[HIGH_CODE])
    offset = output[LOW_CODE] - gain * projection[LOW_CODE]

    rf_p = phasor(folder / f"rfp_{LOW_CODE}.txt", fin)
    rf_n = phasor(folder / f"rfn_{LOW_CODE}.txt", fin)
    return {
        "phase_error_deg": phase_error,
        "mv_per_step": volts_per_step * 1e3,
        "feedthrough_steps": offset / volts_per_step,
        "balun_amp_db": spectrum.amplitude_ratio_db(rf_p, rf_n),
        "balun_phase_deg": wrap_degrees(math.degrees(cmath.phase(rf_p) - cmath.phase(-rf_n))),
    }


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Detector gain and phase from the detector bench")
    parser.add_argument("--folder", default=environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        if not options.folder:
            raise PostError("SIGNOFF_DIR is not set and no --folder was given")
        results = figures(options.folder, input_frequency(environ))
    except (PostError, ValueError) as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
