import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wacod_sar.sv"
BENCH = ROOT / "tests" / "sar_tb.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
SAR_VVP = ROOT / "build" / "logic" / "wacod_sar.vvp"
WORK = ROOT / "build" / "logic" / "test"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NGSPICE_TROUBLE = re.compile(
    r"unable to open|mismatched xspice/co-simulator|cannot open|^\s*error|fatal|failed|abort", re.I | re.M)


# HELPERS

def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so the SAR cannot be checked")
    return path


def run(command, cwd=ROOT):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def read_figures(text, names):
    """The figures printed as 'name = number'. A missing, unreadable or contradictory one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        value = float(match[2])
        if math.isnan(value):
            raise ValueError(f"{match[1]} is not a number: {line!r}")
        if found.setdefault(match[1], value) != value:
            raise ValueError(f"{match[1]} printed as both {found[match[1]]} and {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


@pytest.fixture(scope="session")
def sar_vvp():
    require("make")
    require("iverilog")
    code, output = run(["make", "-f", "mk/logic.mk", "logic"])
    assert code == 0, output
    assert SAR_VVP.is_file(), f"make did not write {SAR_VVP}"
    return SAR_VVP


def build_bench(name, rtl_text=None):
    require("iverilog")
    WORK.mkdir(parents=True, exist_ok=True)
    rtl = RTL
    if rtl_text is not None:
        rtl = WORK / f"{name}.sv"
        rtl.write_text(rtl_text)
    image = WORK / f"{name}.vvp"
    code, output = run(["iverilog", "-g2012", "-Wall", "-s", "sar_tb", "-o", str(image), str(BENCH), str(rtl)])
    assert code == 0, output
    return image


def run_bench(image, test):
    require("vvp")
    code, output = run(["vvp", "-n", str(image), f"+test={test}"])
    return code, output, read_figures(output, ["failures", "unknown_outputs", "wrong_codes"])


# ICARUS BENCH

TESTS = ["search", "reset", "wrong_first", "short_reset", "clock_start"]


@pytest.mark.parametrize("test", TESTS)
def test_bench_passes(test):
    code, output, figures = run_bench(build_bench("sar_tb"), test)
    assert code == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0, "wrong_codes": 0}, output
    assert "BENCH PASS" in output.splitlines() and "BENCH FAIL" not in output, output


# Each fault must be caught by the test named beside it.
FAULTS = {
    "comp_inverted": ("(comp ? code : code & ~trial)", "(comp ? code & ~trial : code)", "search", "failures"),
    "done_early": ("done  <= trial[0];", "done  <= trial[1];", "search", "failures"),
    "no_hold": ("end else if (running && !done) begin", "end else if (running) begin", "search", "failures"),
    "reset_code": ("code  <= 6'b100000;", "code  <= 6'b000000;", "reset", "failures"),
    "done_not_reset": ("            done  <= 1'b0;\n", "", "reset", "unknown_outputs"),
    # Deciding bit 5 at the first valid after the release, as the SAR did before its release
    # was synchronised, must end on a wrong code in each of the three start-up cases.
    "first_edge_decides_wrong_first": (
        "end else if (running && !done) begin", "end else if (!done) begin", "wrong_first", "wrong_codes"),
    "first_edge_decides_short_reset": (
        "end else if (running && !done) begin", "end else if (!done) begin", "short_reset", "wrong_codes"),
    "first_edge_decides_clock_start": (
        "end else if (running && !done) begin", "end else if (!done) begin", "clock_start", "wrong_codes"),
    "release_not_reset": ("running <= 1'b0;", "running <= 1'b1;", "short_reset", "wrong_codes"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bench_catches_fault(fault):
    original, planted, test, figure = FAULTS[fault]
    text = RTL.read_text()
    assert text.count(original) == 1, f"the fault {fault} no longer fits the RTL"
    code, output, figures = run_bench(build_bench(f"sar_{fault}", text.replace(original, planted)), test)
    assert code != 0, output
    assert figures[figure] > 0, output
    assert "BENCH PASS" not in output


# NGSPICE D_COSIM

EXPECTED_CODES = {
    "code_start": 32, "code_reset": 32, "code_edge0": 32,
    "code_edge1": 48, "code_edge2": 40, "code_edge3": 44, "code_edge4": 46, "code_edge5": 45, "code_edge6": 45,
    "code_hold": 45, "code_rereset": 32,
}
EXPECTED_LEVELS = {  # in units of vdd
    "done_reset": 0, "high_level": 1, "done_edge5": 0, "done_edge6": 1, "done_hold": 1, "done_rereset": 0,
}


def run_cosim(vvp, vdd):
    require("ngspice")
    folder = WORK / f"cosim_{vdd}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # ngspice lowers the case of sim_args, so the model is linked in under a lower-case name, as signoff does.
    deck = COSIM_DECK.read_text()
    for old, new in ((".param vdd=1.2\n", f".param vdd={vdd}\n"), ('"$ROOT/build/logic/wacod_sar.vvp"', '"sar.vvp"')):
        assert deck.count(old) == 1, f"{COSIM_DECK.name} no longer holds {old.strip()}"
        deck = deck.replace(old, new)
    (folder / "deck.sp").write_text(deck)
    (folder / "sar.vvp").symlink_to(vvp)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    code, output = run(["ngspice", "-b", "deck.sp"], cwd=folder)
    (folder / "ngspice.log").write_text(output)
    assert code == 0, output
    trouble = NGSPICE_TROUBLE.findall(output)
    assert not trouble, f"ngspice reported {trouble}; see {folder / 'ngspice.log'}"
    return read_figures(output, [*EXPECTED_CODES, *EXPECTED_LEVELS, "done_rise", "done_delay"])


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_cosim(sar_vvp, vdd):
    figures = run_cosim(sar_vvp, vdd)
    for name, value in EXPECTED_CODES.items():
        assert figures[name] == value, name
    for name, level in EXPECTED_LEVELS.items():
        assert figures[name] == pytest.approx(level * vdd, abs=1e-3), name

    # 10 to 90 % of a 50 ps ramp, and the bridges' 50 ps plus the model's 0.5 ns after valid
    assert 30e-12 < figures["done_rise"] < 50e-12
    assert 0.5e-9 < figures["done_delay"] < 0.7e-9


# FIGURE READER

def test_read_figures_known_answer():
    text = "code_edge1          =  4.800000e+01\nnoise\ndone_rise = 4e-11 targ= 1.5e-07 trig= 1.4e-07\n"
    assert read_figures(text, ["code_edge1", "done_rise"]) == {"code_edge1": 48.0, "done_rise": 4e-11}


@pytest.mark.parametrize("text", [
    "code_edge1 = 48\n",
    "code_edge1 = 48\ndone_rise = 4e-11\ndone_rise = 5e-11\n",
    "code_edge1 = 48\ndone_rise = 5e-11\ndone_rise = 4e-11\n",
    "code_edge1 = 48\ndone_rise = failed\n",
    "code_edge1 = 48\ndone_rise = nan\n",
    "",
])
def test_read_figures_rejects(text):
    with pytest.raises(ValueError):
        read_figures(text, ["code_edge1", "done_rise"])


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception):
        require("ngspice")
