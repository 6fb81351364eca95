#!/usr/bin/env python3
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from whole_post import PostError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
WINDOW_NS = 2.0                  # read over the last 2 ns of each run
PROBES = {
    "out": "v(out)",
    "sense": "v(xcore.xrf.sense)",
    "det": "v(xcore.det_p)-v(xcore.det_n)",
    "lo": "v(xcore.xrf.g_p)-v(xcore.xrf.g_n)",
    "ring": "v(xcore.xrf.rin_p)-v(xcore.xrf.rin_n)",
    "comp": "v(comp)",
    "valid": "v(valid)",
    "tank": "v(tank)",
    "bc": "v(bc)",
}


class RunError(Exception):
    pass


def environment():
    """Corner, supply, seed and the files that signoff hands a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in needed}


def code_sources(code, vdd, change=None):
    """Code bits through 50 ohm; change = (ns, code) steps them to a second code with 50 ps edges."""
    codes = [code] if change is None else [code, change[1]]
    for value in codes:
        if not 0 <= value <= 63:
            raise RunError(f"code {value} lies outside 0..63")
    lines = []
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0.0
        if change is None:
            lines.append(f"vc{bit} c{bit}src 0 {level}")
        else:
            after = vdd if (change[1] >> bit) & 1 else 0.0
            lines.append(f"vc{bit} c{bit}src 0 pwl(0 {level} {change[0]}n {level} {change[0] + 0.05}n {after})")
        lines.append(f"rc{bit} c{bit}src c{bit} 50")
    return "\n".join(lines)


# INTEGRATION
# The core runs use the trapezoidal rule, trtol 1 and internal steps of at most 2 ps (tran's
# fourth argument), as the whole bench does. Gear, which the corner header sets, damps what it
# integrates, the more the longer its step: with trtol 7 and steps up to 4 ps it read a whole
# run's conversion gain at tt, 11.5 GHz 4.1 dB under the same run held to 1 ps. Against gear at
# 1 ps, the trapezoidal rule at 2 ps gave that run's rejection, mid-scale rejection and gain
# within 0.1 dB and the same final code in 60 % of the CPU time, and the model bench at tt,
# 10.5 GHz every figure within 0.11 dB and the same codes in 65 %. Steps of up to 3 ps saved no
# more, and trtol 7 ended the whole run on a timestep too small at an HBT of the detector just
# after the first decision.
METHOD = "trap"
MAX_STEP_PS = 2.0
TRTOL = 1


def core_deck(name, code, fin, vdd, header, netlist, stop_ns, amp_db=1.0, phase_deg=2.0,
              clocked=False, probes=("out", "sense", "det", "lo"), start_ns=None, change=None,
              reltol=None, method=METHOD, step_ps=1.0, max_step_ps=MAX_STEP_PS, trtol=TRTOL):
    """A plain deck of wacod_core with the bench's balun, coils and load at a fixed code.

    reltol, method and trtol, when given, override the corner header's: a later .option wins.
    step_ps is tran's print step and max_step_ps its largest internal one."""
    if clocked:
        clock = f"vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)"
    else:
        clock = "vclk clksrc 0 0"
    saves = []
    for probe in probes:
        saves.append(f"wrdata {name}_{probe}.txt {PROBES[probe]}")
    # keep only the probed node voltages: storing every node of the extracted core costs time
    kept = sorted({node for probe in probes for node in re.findall(r"v\([^)]*\)", PROBES[probe])})
    start = stop_ns - WINDOW_NS if start_ns is None else start_ns
    overrides = [f"reltol={reltol:g}"] if reltol is not None else []
    overrides += [f"method={method}"] if method is not None else []
    overrides += [f"trtol={trtol:g}"] if trtol is not None else []
    tolerance = f".option {' '.join(overrides)}\n" if overrides else ""
    return f"""{name}
.include {header}
{tolerance}.include {netlist}
.include {ROOT}/circuit/wacod_core.sp
.include {ROOT}/bench/harness.sp
.param fin={fin} balun_amp_db={amp_db} balun_phase_deg={phase_deg}
vdd vdd 0 {vdd}
{clock}
rclk clksrc clk 50
{code_sources(code, vdd, change)}
xcore vdd 0 rf_p rf_n tank trap bc out clk comp valid c5 c4 c3 c2 c1 c0 wacod_core
.control
set num_threads=1
save {" ".join(kept)}
tran {step_ps:g}p {stop_ns}n {start}n {max_step_ps:g}p
{chr(10).join(saves)}
.endc
.end
"""


def simulate(deck_text, name, folder):
    """Run one deck in its folder and return its log's text; any ngspice error fails."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        # the harness names its includes by $ROOT, as the decks do
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env={**os.environ, "ROOT": str(ROOT)})
    text = log.read_text()
    # a co-simulation that did not load leaves ngspice running with undriven outputs
    cosim_lost = "Unable to open input file" in text or "mismatched XSPICE/co-simulator" in text
    if done.returncode != 0 or "\nError" in text or "Simulation interrupted" in text or cosim_lost:
        raise RunError(f"ngspice failed on {deck}; see {log}")
    return text


def with_corner(deck_text, header, netlist):
    """A bench deck with the corner's models and the cells put in after its title line."""
    title, _, body = deck_text.partition("\n")
    if not title.strip() or not body.strip():
        raise RunError("a deck needs a title line and a body")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def printed(text, names):
    """The figures NAME = NUMBER that a deck echoed, for the names asked; a missing one fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the deck printed no {', '.join(missing)}")
    return found


def run(deck_text, name, folder, probes):
    folder = pathlib.Path(folder)
    simulate(deck_text, name, folder)
    waves = {}
    for probe in probes:
        try:
            time, value = read_wrdata(folder / f"{name}_{probe}.txt")
        except PostError as error:
            raise RunError(str(error)) from None
        waves[probe] = (np.asarray(time), np.asarray(value))
    return waves


def run_many(jobs, folder, workers=2):
    """Run (name, deck, probes) jobs, a few at a time, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(run, deck, name, folder, probes) for name, deck, probes in jobs}
        return {name: future.result() for name, future in futures.items()}


def bench_exit(main, name, errors=()):
    """Run a command bench's main and exit with its status; a failed run prints why and exits 1."""
    try:
        sys.exit(main())
    except (RunError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
