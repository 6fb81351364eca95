import dataclasses
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "sar_bit_cleared_late.patch"


def offset(null, volts):
    return dataclasses.replace(model.ideal(null, logic_bench.STEP), comparator_offset=volts)


# DECISION TABLES

@pytest.mark.parametrize("null, decisions", [
    (0, 0x1),
    (45, 0x00003fffffffffff),
    (63, 0xffffffffffffffff),
])
def test_ideal_table_keeps_up_to_the_null(null, decisions):
    assert logic_bench.table(model.ideal(null, logic_bench.STEP)) == (decisions, null, 7)


def test_offset_moves_the_code_by_one_each_way():
    # one step of offset moves the threshold to 1.5 steps above or below the null's half step
    assert logic_bench.table(offset(20, model.OFFSET_BOUND_V)) == (0x3fffff, 21, 7)
    assert logic_bench.table(offset(20, -model.OFFSET_BOUND_V)) == (0x0fffff, 19, 7)


def test_short_bit_folds_the_decisions():
    steps = [logic_bench.STEP * 2 ** bit for bit in range(model.BITS)]
    steps[5] = 30 * logic_bench.STEP
    p = dataclasses.replace(model.ideal(32, logic_bench.STEP), steps=tuple(steps))
    decisions, code, clocks = logic_bench.table(p)
    # codes 0 to 30 and 32 keep, 31 and 33 upward reject
    assert decisions == 0x17fffffff
    assert (code, clocks) == (32, 7)


def test_unsettled_table_is_refused():
    p = dataclasses.replace(model.ideal(45, logic_bench.STEP), settling_left=0.3)
    with pytest.raises(BenchError):
        logic_bench.table(p)


def test_vector_lines_known_answer():
    named = [("a", model.ideal(45, logic_bench.STEP)), ("b", offset(3, -model.OFFSET_BOUND_V))]
    assert logic_bench.vector_lines(named) == ["2", "0 45 7 00003fffffffffff", "1 2 7 0000000000000007"]


def test_cases_cover_every_null_and_some_folds():
    named = logic_bench.cases()
    names = [name for name, _ in named]
    assert names[:64] == [f"ideal_{null}" for null in range(64)]
    assert len(set(names)) == len(names)
    words = [logic_bench.table(p)[0] for _, p in named]
    assert any(word & (word + 1) for word in words), "every table is a plain threshold"
    assert 0 in words and 2 ** 64 - 1 in words


def test_write_vectors(tmp_path):
    named = [("a", model.ideal(45, logic_bench.STEP)), ("b", model.ideal(3, logic_bench.STEP))]
    path = logic_bench.write_vectors(tmp_path, named)
    assert path.read_text() == "2\n0 45 7 00003fffffffffff\n1 3 7 000000000000000f\n"
    assert (tmp_path / "logic_cases.txt").read_text() == "0 a\n1 b\n"


# RESULTS

def test_read_figures_pass():
    text = (CASES / "logic_vvp_pass.log").read_text()
    assert logic_bench.read_figures(text, 82) == {"cases": 82, "failures": 0, "unknown_outputs": 0}


def test_read_figures_fail_and_names():
    text = (CASES / "logic_vvp_fail.log").read_text()
    assert logic_bench.read_figures(text, 82) == {"cases": 82, "failures": 3, "unknown_outputs": 1}
    named = [(f"n{index}", None) for index in range(82)]
    assert logic_bench.failed_cases(text, named) == ["n0", "n2", "n81"]


GOOD = "cases = 82\nfailures = 0\nunknown_outputs = 0\n"


@pytest.mark.parametrize("text", [
    "",
    "cases = 82\nfailures = 0\n",
    "cases = 82\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\n",
    "cases = 81\nfailures = 0\nunknown_outputs = 0\n",
    "cases = 83\nfailures = 0\nunknown_outputs = 0\n",
    "cases = 82\nfailures = x\nunknown_outputs = 0\n",
    "cases = 82\nfailures = -1\nunknown_outputs = 0\n",
    "cases = 82\nfailures = 1.5\nunknown_outputs = 0\n",
    "cases = 82\nfailures = 0 of 82\nunknown_outputs = 0\n",
    GOOD + "failures = 2\n",
    "failures = 2\n" + GOOD,
    GOOD + "unknown_outputs = 0\n",
])
def test_read_figures_rejects(text):
    with pytest.raises(BenchError):
        logic_bench.read_figures(text, 82)


# ICARUS

def run_bench(env=None):
    environment = dict(os.environ, **(env or {}))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "logic_bench.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_clean_rtl_passes(tmp_path):
    done = run_bench({"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    written = len(logic_bench.cases())
    assert done.stdout.splitlines() == [f"cases = {written}", "failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "vvp.log").is_file() and (tmp_path / "logic_vectors.txt").is_file()


def test_planted_fault_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted fault cannot be applied")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "wacod_sar.sv", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    named = logic_bench.cases()
    vectors = logic_bench.write_vectors(tmp_path, named)
    output = logic_bench.simulate(tmp_path, vectors, tmp_path / "rtl" / "wacod_sar.sv")
    assert logic_bench.read_figures(output, len(named))["failures"] > 0


def test_missing_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic_bench.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(BenchError):
        logic_bench.simulate(tmp_path, tmp_path / "logic_vectors.txt")


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "broken.sv"
    rtl.write_text((ROOT / "rtl" / "wacod_sar.sv").read_text().replace("endmodule", "", 1))
    vectors = logic_bench.write_vectors(tmp_path, [("a", model.ideal(45, logic_bench.STEP))])
    with pytest.raises(BenchError):
        logic_bench.simulate(tmp_path, vectors, rtl)


def test_garbled_vectors_fail(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.simulate(tmp_path, CASES / "logic_vectors_garbled.txt")
