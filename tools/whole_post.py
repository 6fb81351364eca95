#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import sys

import spectrum

LOAD_OHMS = 50.0
MIN_PERIODS = 8
MIN_ROWS = 16
MID_FILE = "out_mid.txt"
CAL_FILE = "out_cal.txt"


class PostError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of a file that ngspice's wrdata wrote for one real vector.

    Only the plain layout is read (wr_vecnames and wr_singlescale unset): two numbers a line,
    no header and no blank lines. Anything else is refused rather than guessed at.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PostError(f"{path}: cannot read ({error.strerror or error})") from None
    time, value = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise PostError(f"{path}:{number}: expected 'time value', got {line.strip()!r}")
        try:
            pair = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(item) for item in pair):
            raise PostError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        time.append(pair[0])
        value.append(pair[1])
    if len(time) < MIN_ROWS:
        raise PostError(f"{path}: {len(time)} rows, fewer than {MIN_ROWS}")
    return time, value


def tones(path, fin):
    """Phasors at fin, 2 fin and 3 fin over the last whole number of input periods in the file."""
    time, value = read_wrdata(path)
    try:
        return spectrum.harmonics(time, value, fin, [1, 2, 3], min_periods=MIN_PERIODS)
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None


def figures(folder, fin, pin_dbm):
    folder = pathlib.Path(folder)
    first_mid, second_mid, _ = tones(folder / MID_FILE, fin)
    first, second, third = tones(folder / CAL_FILE, fin)
    try:
        rejection = spectrum.amplitude_ratio_db(second, first)
        midscale = spectrum.amplitude_ratio_db(second_mid, first_mid)
        hd3 = spectrum.amplitude_ratio_db(second, third)
        gain = spectrum.power_dbm(abs(second), LOAD_OHMS) - pin_dbm
    except ValueError as error:
        raise PostError(str(error)) from None
    return {
        "rejection_db": rejection,
        "midscale_rejection_db": midscale,
        "improvement_db": rejection - midscale,
        "hd3_rejection_db": hd3,
        "gain_db": gain,
    }


def input_frequency(environ):
    text = environ.get("SIGNOFF_FIN")
    if text is None:
        raise PostError("SIGNOFF_FIN is not set, so the input frequency is unknown")
    try:
        fin = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_FIN = {text!r} is not a number in hertz") from None
    if not math.isfinite(fin) or fin <= 0:
        raise PostError(f"SIGNOFF_FIN = {text!r} is not a positive frequency")
    return fin


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Rejection and gain of the whole-circuit run")
    parser.add_argument("--pin-dbm", type=float, default=-3.0, help="available input power")
    parser.add_argument("--folder", default=environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        if not options.folder:
            raise PostError("SIGNOFF_DIR is not set and no --folder was given")
        if not math.isfinite(options.pin_dbm):
            raise PostError(f"--pin-dbm {options.pin_dbm} is not finite")
        results = figures(options.folder, input_frequency(environ), options.pin_dbm)
    except PostError as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
