import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

import whole_post

FIN = 11.5e9
ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "whole_post.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_tones(path, amplitudes, periods=12.3, start=40e-9, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, int(periods * 120))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = start + time * (periods / FIN / time[-1])
    value = sum(amplitude * np.cos(2 * np.pi * order * FIN * time + 0.3 * order)
                for order, amplitude in amplitudes.items())
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value)))


@pytest.fixture
def run_folder(tmp_path):
    write_tones(tmp_path / "out_mid.txt", {1: 0.01, 2: 0.1, 3: 0.004})
    write_tones(tmp_path / "out_cal.txt", {1: 0.001, 2: 0.1, 3: 0.005}, start=90e-9)
    return tmp_path


def run(folder, capsys, *arguments, fin=str(FIN)):
    environ = {"SIGNOFF_DIR": str(folder)}
    if fin is not None:
        environ["SIGNOFF_FIN"] = fin
    code = whole_post.main(list(arguments), environ)
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, printed.err


def test_figures_from_known_tones(run_folder, capsys):
    code, figures, _ = run(run_folder, capsys)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["midscale_rejection_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["improvement_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["hd3_rejection_db"] == pytest.approx(26.02, abs=0.01)
    # 100 mV peak into 50 ohm is -10 dBm
    assert figures["gain_db"] == pytest.approx(-7.0, abs=0.01)
    assert list(figures) == ["rejection_db", "midscale_rejection_db", "improvement_db",
                             "hd3_rejection_db", "gain_db"]


def test_swapped_tones_flip_sign(run_folder, capsys):
    write_tones(run_folder / "out_cal.txt", {1: 0.1, 2: 0.001, 3: 0.005})
    code, figures, _ = run(run_folder, capsys)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["improvement_db"] == pytest.approx(-60.0, abs=0.02)
    assert figures["hd3_rejection_db"] == pytest.approx(-13.979, abs=0.01)


def test_input_power_option(run_folder, capsys):
    code, figures, _ = run(run_folder, capsys, "--pin-dbm", "-5")
    assert code == 0
    assert figures["gain_db"] == pytest.approx(-5.0, abs=0.01)


def test_missing_file(run_folder, capsys):
    (run_folder / "out_mid.txt").unlink()
    code, figures, message = run(run_folder, capsys)
    assert code != 0 and not figures
    assert "out_mid.txt" in message


@pytest.mark.parametrize("line", [
    "time v(out)",
    " 1.0e-9  2.0e-3  4.0e-3",
    " 1.0e-9",
    " 1.0e-9  abc",
    " 1.0e-9  nan",
    "",
])
def test_garbled_line(run_folder, capsys, line):
    path = run_folder / "out_cal.txt"
    rows = path.read_text().splitlines()
    rows.insert(0 if line.startswith("time") else 200, line)
    path.write_text("\n".join(rows) + "\n")
    code, figures, message = run(run_folder, capsys)
    assert code != 0 and not figures
    assert "out_cal.txt" in message


def test_time_out_of_order(run_folder, capsys):
    path = run_folder / "out_mid.txt"
    rows = path.read_text().splitlines()
    rows[100], rows[101] = rows[101], rows[100]
    path.write_text("\n".join(rows) + "\n")
    code, figures, message = run(run_folder, capsys)
    assert code != 0 and not figures
    assert "increasing" in message


def test_span_too_short(run_folder, capsys):
    write_tones(run_folder / "out_cal.txt", {1: 0.001, 2: 0.1}, periods=5.5)
    code, figures, message = run(run_folder, capsys)
    assert code != 0 and not figures
    assert "periods" in message


@pytest.mark.parametrize("fin", [None, "", "11.5GHz", "-11.5e9", "nan"])
def test_bad_input_frequency(run_folder, capsys, fin):
    code, figures, message = run(run_folder, capsys, fin=fin)
    assert code != 0 and not figures
    assert "SIGNOFF_FIN" in message


def test_ngspice_wrdata_files_as_a_post_script(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "whole_tones.sp", tmp_path / "deck.sp")
    spice = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FIN=str(FIN))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environ, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(figures["midscale_rejection_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(figures["hd3_rejection_db"]) == pytest.approx(26.02, abs=0.05)
    assert float(figures["gain_db"]) == pytest.approx(-7.0, abs=0.05)
