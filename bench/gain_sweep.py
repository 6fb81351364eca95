#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import core_runs  # noqa: E402
import spectrum  # noqa: E402

FIN = 11.5e9
STOP_NS = 10.0
READ_NS = 2.0
POWERS_DBM = (-9.0, -6.0, -3.0, 0.0, 3.0)
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
MIN_PERIODS = 8
HARNESS = core_runs.ROOT / "bench/harness.sp"
SOURCE_LINE = re.compile(r"(?m)^(vsrc src 0 sin\(0 )(\S+)( \{fin\} \{drive_delay\} 0 0\))$")


def source_amplitude(power_dbm):
    """Open-circuit peak volts of a 50 ohm source that makes the given power available."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def harness_at(text, amplitude):
    """The harness with its drive set to another amplitude; the committed file stays as it is."""
    changed, count = SOURCE_LINE.subn(lambda match: f"{match.group(1)}{amplitude:.6g}{match.group(3)}", text)
    if count != 1:
        raise core_runs.RunError(f"the harness holds {count} drive lines of the expected form, not one")
    return changed


def with_harness(deck_text, harness_file):
    """A core deck that includes its own harness copy in place of bench/harness.sp."""
    line = f".include {HARNESS}\n"
    if deck_text.count(line) != 1:
        raise core_runs.RunError("the core deck does not include bench/harness.sp exactly once")
    return deck_text.replace(line, f".include {harness_file}\n")


def main():
    parser = argparse.ArgumentParser(description="Conversion gain against input power at a fixed code")
    parser.add_argument("--code", type=int, default=45, help="trim code held through the sweep")
    options = parser.parse_args()

    env = core_runs.environment()
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], pathlib.Path(env["SIGNOFF_DIR"])
    harness_text = HARNESS.read_text()

    # ONE DECK A POWER
    jobs = []
    for number, power in enumerate(POWERS_DBM, start=1):
        name = f"power_{number}"
        harness_file = folder / f"harness_{number}.sp"
        harness_file.write_text(harness_at(harness_text, source_amplitude(power)))
        deck = core_runs.core_deck(name, options.code, FIN, vdd, header, netlist, STOP_NS,
                                   probes=("out",), start_ns=STOP_NS - READ_NS)
        jobs.append((name, with_harness(deck, harness_file), ("out",)))
    runs = core_runs.run_many(jobs, folder)

    # GAIN AT 2 FIN
    print(f"code = {options.code}")
    for number, power in enumerate(POWERS_DBM, start=1):
        time, value = runs[f"power_{number}"]["out"]
        first, second = spectrum.harmonics(time, value, FIN, [1, 2], min_periods=MIN_PERIODS)
        output = spectrum.power_dbm(abs(second), LOAD_OHMS)
        print(f"pin_dbm_{number} = {power:.4f}")
        print(f"pout_dbm_{number} = {output:.4f}")
        print(f"gain_db_{number} = {output - power:.4f}")
        print(f"rejection_db_{number} = {spectrum.amplitude_ratio_db(second, first):.4f}")
    return 0


if __name__ == "__main__":
    core_runs.bench_exit(main, "gain_sweep")
