import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import core_figures

FIN = 11.5e9
CODES = (24, 36, 48, 60)
ROOT = pathlib.Path(__file__).resolve().parents[1]

# Output fundamental with its null at code 40.3 and a quadrature part that no code removes
STEP = 20e-6 * np.exp(0.9j)
QUADRATURE = 150e-6
OFFSET = (-40.3 * 20e-6 + 1j * QUADRATURE) * np.exp(0.9j)
SECOND = 0.1


def grid(periods=40.0, seed=5):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(periods * 100))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return 8e-9 + time * (periods / FIN / time[-1])


def tone(time, phasor, order):
    return abs(phasor) * np.cos(2 * np.pi * order * FIN * time + np.angle(phasor))


def waves(tank_swing=0.09, bc_swing=0.2):
    time = grid()
    runs = {}
    for code in CODES:
        out = tone(time, OFFSET + STEP * code, 1) + tone(time, SECOND * np.exp(0.4j), 2)
        runs[code] = {
            "out": (time, out),
            "tank": (time, 1.31 + tone(time, tank_swing, 2)),
            "bc": (time, 1.21 + tone(time, bc_swing, 2)),
        }
    return runs


def test_known_floor_gain_and_code():
    found = core_figures.floor_figures(waves(), FIN)
    assert found["best_code"] == 40
    residual = abs(-0.3 * 20e-6 + 1j * QUADRATURE)
    assert found["floor_db"] == pytest.approx(20 * math.log10(SECOND / residual), abs=0.02)
    # 0.1 V peak into 50 ohm is 0.1 mW, 7 dB under the -3 dBm drive
    assert found["gain_db"] == pytest.approx(-7.0, abs=0.01)
    assert found["collector_peak_v"] == pytest.approx(1.41, abs=1e-3)


def test_peak_is_the_highest_of_either_node():
    assert core_figures.floor_figures(waves(tank_swing=0.2, bc_swing=0.05), FIN)["collector_peak_v"] == pytest.approx(1.51, abs=1e-3)
    assert core_figures.floor_figures(waves(tank_swing=0.05, bc_swing=0.3), FIN)["collector_peak_v"] == pytest.approx(1.51, abs=1e-3)
    runs = waves()
    time, value = runs[60]["tank"]
    runs[60]["tank"] = (time, value + 0.1)
    assert core_figures.floor_figures(runs, FIN)["collector_peak_v"] == pytest.approx(1.50, abs=1e-3)


def test_floor_follows_the_residual_not_its_sign():
    runs = waves()
    for code in CODES:
        time, value = runs[code]["out"]
        runs[code]["out"] = (time, value - 2 * tone(time, OFFSET + STEP * code, 1))
    found = core_figures.floor_figures(runs, FIN)
    assert found["best_code"] == 40
    assert found["floor_db"] == pytest.approx(core_figures.floor_figures(waves(), FIN)["floor_db"], abs=0.02)


def test_missing_probe_fails():
    runs = waves()
    del runs[36]["bc"]
    with pytest.raises(ValueError, match="bc"):
        core_figures.floor_figures(runs, FIN)


@pytest.mark.parametrize("garble", ["nan", "short", "one code"])
def test_garbled_runs_fail(garble):
    runs = waves()
    if garble == "nan":
        time, value = runs[48]["tank"]
        value = value.copy()
        value[10] = math.nan
        runs[48]["tank"] = (time, value)
    elif garble == "short":
        time, value = runs[24]["out"]
        runs[24]["out"] = (time[:150], value[:150])
    else:
        runs = {24: runs[24]}
    with pytest.raises(ValueError):
        core_figures.floor_figures(runs, FIN)


def test_bench_without_input_frequency_fails(tmp_path):
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environ.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                   SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "floor_bench.py")], env=environ,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_FIN" in done.stderr


def test_known_midscale_rejection():
    time = grid()
    residual = OFFSET + STEP * 32
    run = {"out": (time, tone(time, residual, 1) + tone(time, SECOND * np.exp(0.4j), 2))}
    midscale = core_figures.midscale_rejection_db(run, FIN)
    assert midscale == pytest.approx(20 * math.log10(SECOND / abs(residual)), abs=0.02)
    # 8.3 steps of in-phase residual over the 0.3 step and quadrature left at the best code
    floor = core_figures.floor_figures(waves(), FIN)["floor_db"]
    improvement = floor - midscale
    assert improvement == pytest.approx(20 * math.log10(abs(-8.3 * 20e-6 + 1j * QUADRATURE)
                                                        / abs(-0.3 * 20e-6 + 1j * QUADRATURE)), abs=0.03)
    assert 2.5 < improvement < 3.5


def test_midscale_run_without_output_fails():
    time = grid()
    with pytest.raises(ValueError, match="out"):
        core_figures.midscale_rejection_db({"tank": (time, tone(time, 0.09, 2))}, FIN)
    with pytest.raises(ValueError):
        core_figures.midscale_rejection_db({"out": (time[:100], tone(time[:100], 1e-4, 1))}, FIN)
