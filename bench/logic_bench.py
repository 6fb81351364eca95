#!/usr/bin/env python3
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import wacod_model as model  # noqa: E402

TESTBENCH = ROOT / "bench" / "logic_tb.sv"
RTL = ROOT / "rtl" / "wacod_sar.sv"
FIGURES = ("cases", "failures", "unknown_outputs")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAIL_LINE = re.compile(r"FAIL case (\d+)")
STEP = 1e-4                      # the ideal DAC's step, volts


class BenchError(Exception):
    pass


# DECISION TABLES

def cases():
    """Named model parameters, the ideal DAC at every null code first."""
    named = [(f"ideal_{null}", model.ideal(null, STEP)) for null in range(model.CODES)]

    # comparator offset at the row's bound, and at the rails
    for null in (0, 17, 32, 46, 63):
        for sign, name in ((1, "high"), (-1, "low")):
            named.append((f"offset_{name}_{null}",
                          dataclasses.replace(model.ideal(null, STEP), comparator_offset=sign * model.OFFSET_BOUND_V)))
    named.append(("rail_high", dataclasses.replace(model.ideal(32, STEP), comparator_offset=1.0)))
    named.append(("rail_low", dataclasses.replace(model.ideal(32, STEP), comparator_offset=-1.0)))

    # feedthrough, and a drive lead against a quadrature residual
    named.append(("feedthrough_21", dataclasses.replace(model.ideal(21, STEP), detector_constant=-2.5 * STEP)))
    named.append(("lead_40", dataclasses.replace(model.ideal(40, STEP, quadrature=10 * STEP), drive_lead=0.3)))

    # Non-binary DACs. A short bit with its null at the fold makes comp fall and rise again
    # along the codes, and a long bit skips codes.
    for bit, weight, null in ((5, 30, 32), (4, 14, 14), (5, 35, 31), (3, 10, 43)):
        steps = [STEP * 2 ** k for k in range(model.BITS)]
        steps[bit] = STEP * weight
        named.append((f"bit{bit}_{weight}_{null}", dataclasses.replace(model.ideal(null, STEP), steps=tuple(steps))))
    return named


def table(p):
    """comp at every settled code as a 64-bit word (bit k for code k), the model's final code and clocks."""
    # The testbench holds comp for the code that the SAR holds, so a table is only the model's own
    # search when nothing of the previous code is left at a decision.
    if p.settling_left != 0:
        raise BenchError(f"settling_left = {p.settling_left}: a settled table is not the model's search")
    decisions = 0
    for code in range(model.CODES):
        if model.keeps_bit(p, code, code, 0.0):
            decisions |= 1 << code
    result = model.search(p)
    return decisions, result.code, result.clocks


def vector_lines(named):
    lines = [f"{len(named)}"]
    for index, (_, p) in enumerate(named):
        decisions, code, clocks = table(p)
        lines.append(f"{index} {code} {clocks} {decisions:016x}")
    return lines


def write_vectors(folder, named):
    folder = pathlib.Path(folder)
    (folder / "logic_vectors.txt").write_text("\n".join(vector_lines(named)) + "\n")
    listing = [f"{index} {name}" for index, (name, _) in enumerate(named)]
    (folder / "logic_cases.txt").write_text("\n".join(listing) + "\n")
    return folder / "logic_vectors.txt"


# ICARUS

def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran over {error.timeout} s") from error
    output = done.stdout + done.stderr
    (pathlib.Path(folder) / log).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}:\n{output[-2000:]}")
    return output


def simulate(folder, vectors, rtl=RTL):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so the logic cannot be checked")
    image = pathlib.Path(folder) / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "logic_tb", "-o", str(image), str(TESTBENCH), str(rtl)],
        folder, "iverilog.log")
    return run(["vvp", "-n", str(image), f"+vectors={vectors}"], folder, "vvp.log")


# RESULTS

def read_figures(text, written):
    """cases, failures and unknown_outputs as printed once each by the testbench."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"{match[1]} is not a count: {line!r}")
        if match[1] in found:
            raise BenchError(f"{match[1]} printed twice, as {found[match[1]]} and {match[2]}")
        found[match[1]] = int(match[2])
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    if found["cases"] != written:
        raise BenchError(f"the testbench ran {found['cases']} cases of the {written} written")
    return found


def failed_cases(text, named):
    indices = sorted({int(match[1]) for match in FAIL_LINE.finditer(text)})
    return [named[index][0] if 0 <= index < len(named) else f"case {index}" for index in indices]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")

    named = cases()
    vectors = write_vectors(folder, named)
    output = simulate(folder, vectors)
    figures = read_figures(output, len(named))

    failed = failed_cases(output, named)
    if failed:
        print(f"failed cases: {' '.join(failed)}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
