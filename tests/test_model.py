import cmath
import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import core_runs  # noqa: E402
import model_bench  # noqa: E402
import wacod_model as model  # noqa: E402

STEP = 1e-4


# SEARCH

def test_in_phase_error_nulled_at_its_code():
    for null in (0, 20, 45, 63):
        p = model.ideal(null, STEP)
        # the residual's zero lies half a step above the null, so both neighbours are best
        assert model.best_code(p) in (null, min(null + 1, 63))
        result = model.search(p)
        assert result.code == null
        assert result.clocks == 7
        assert result.trials[0] == 32


def test_search_follows_the_rtl_bit_order():
    # null at 45 (101101): keep 5, drop 4, keep 3, keep 2, drop 1, keep 0
    assert model.search(model.ideal(45, STEP)).trials == (32, 48, 40, 44, 46, 45)


def test_drive_lead_on_quadrature_moves_the_null():
    # a 4-step quadrature residual read 45 deg off the axis shifts the null by 4 steps
    p = dataclasses.replace(model.ideal(30, STEP, quadrature=4 * STEP), drive_lead=math.radians(45.0))
    assert model.search(p).code == 26
    p = dataclasses.replace(p, drive_lead=math.radians(-45.0))
    assert model.search(p).code == 34
    # the best code is still that of the residual itself
    assert model.best_code(p) == 30


def test_offset_moves_the_null_one_step():
    p = model.ideal(30, STEP)
    assert model.search(dataclasses.replace(p, comparator_offset=STEP)).code == 31
    assert model.search(dataclasses.replace(p, comparator_offset=-STEP)).code == 29
    assert model.search(p, extra=STEP).code == 31


def test_feedthrough_scales_with_the_detector_gain():
    p = dataclasses.replace(model.ideal(30, STEP), detector_gain=2.0, detector_constant=2 * 2 * STEP)
    assert model.search(p).code == 32


def test_settling_drags_toward_the_previous_code():
    # the first decision at 32 comes after mid-scale itself, so only later ones feel it
    p = dataclasses.replace(model.ideal(47, STEP), settling_left=0.5)
    assert model.search(p).code != 47
    assert model.search(dataclasses.replace(p, settling_left=0.0)).code == 47


# REJECTION AND LEFTOVER

def test_rejection_and_leftover_known_answer():
    p = model.ideal(30, STEP)
    # residual half a step at the null code, 2 fin output 1000 steps
    assert model.rejection_db(p, 30) == pytest.approx(20 * math.log10(1000 / 0.5))
    percent, steps = model.leftover(p, 30)
    assert steps == pytest.approx(-0.5)
    assert percent == pytest.approx(-1.0)
    assert model.leftover(p, 33)[1] == pytest.approx(2.5)


def test_unequal_bits_enter_the_residual():
    steps = tuple(STEP * 2 ** bit for bit in range(6))
    short = steps[:4] + (0.5 * steps[4],) + steps[5:]
    p = dataclasses.replace(model.ideal(30, STEP), steps=short)
    assert model.residual(p, 48) == pytest.approx(model.residual(p, 32) + 8 * STEP)
    assert model.residual(p, 16) == pytest.approx(model.residual(p, 32) - 32 * STEP + 8 * STEP)


# GARBLED PARAMETERS

@pytest.mark.parametrize("change", [
    {"steps": (STEP,) * 5},
    {"midscale": complex(float("nan"), 0.0)},
    {"detector_gain": -1.0},
    {"device_fundamental": 0.0},
    {"settling_left": 1.5},
    {"noise_rms": -1e-6},
    {"steps": (STEP, -STEP, 0.0, 0.0, 0.0, 0.0)},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        dataclasses.replace(model.ideal(30, STEP), **change)


@pytest.mark.parametrize("code", [-1, 64, 3.0, True])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        model.residual(model.ideal(30, STEP), code)


# BENCH EVALUATION

def test_evaluate_picks_the_worst_final_code_in_both_orders():
    # one step is the offset bound; the in-phase zero lies at 30.5 with a quadrature floor
    bound = model.OFFSET_BOUND_V
    base = model.ideal(30, bound, quadrature=0.2 * bound)
    for offset, worst, other in ((0.6 * bound, 32, 30), (-0.6 * bound, 28, 30)):
        p = dataclasses.replace(base, comparator_offset=offset)
        figures = model_bench.evaluate(p, p)
        assert figures["worst_code"] == worst
        assert figures["worst_rejection_db"] < model.rejection_db(p, other)
        assert figures["code_error"] == figures["code_error_noiseless"] == 2
        assert figures["clocks"] == 7


def test_evaluate_counts_noise_separately():
    bound = model.OFFSET_BOUND_V
    # 3 sigma of noise is two steps, so offset and noise add to 2.24 steps either way
    p = dataclasses.replace(model.ideal(30, bound), noise_rms=2 * bound / 3)
    figures = model_bench.evaluate(p, p)
    assert figures["code_error_noiseless"] == 1
    assert figures["code_error"] == 2
    p = dataclasses.replace(p, noise_rms=3 * bound / 3)
    assert model_bench.evaluate(p, p)["code_error"] == 3


# PARAMETERS FROM RUNS

def test_bit_steps_sign_of_the_midscale_bit():
    midscale = 1.0 + 0.5j
    flips = {bit: midscale + (2 ** bit) * 0.1 for bit in range(5)}
    flips[5] = midscale - 3.2
    steps = model_bench.bit_steps(midscale, flips)
    assert steps[5] == pytest.approx(3.2)
    assert steps[0] == pytest.approx(0.1)
    assert steps[4] == pytest.approx(1.6)
    del flips[2]
    with pytest.raises(core_runs.RunError):
        model_bench.bit_steps(midscale, flips)


def test_device_fundamental_known_answer():
    fundamental = 2e-3
    theta = math.radians(2.0)
    i_p = fundamental * cmath.exp(0.3j)
    i_n = -1.05 * fundamental * cmath.exp(0.3j)
    forward = i_p + i_n * cmath.exp(-1j * theta)
    reversed_ = i_p * cmath.exp(-1j * theta) + i_n
    # the two devices differ by 5 %, so the answer is their mean within a few per cent
    assert model_bench.device_fundamental(forward, reversed_) == pytest.approx(1.025 * fundamental, rel=1e-3)
    with pytest.raises(core_runs.RunError):
        model_bench.device_fundamental(forward, forward)


@pytest.mark.parametrize("lead_deg", [-7.0, 12.0])
def test_detector_fit_known_answer(lead_deg):
    axis = cmath.exp(0.4j)
    turn = 0.8 * cmath.exp(0.7j)                 # sense to ring
    residual = {32: axis * (-18 * STEP) + 1j * axis * 3 * STEP, 48: axis * (-2 * STEP) + 1j * axis * 3 * STEP}
    ring = {code: turn * value for code, value in residual.items()}
    lead = math.radians(lead_deg)
    drive_unit = -axis * turn / abs(turn) * cmath.exp(1j * lead)
    drive = {code: 0.4 * drive_unit for code in residual}
    gain, constant = 3.0, 0.2e-3
    output = {code: gain * abs(turn) * (ring_value * drive_unit.conjugate()).real / abs(turn) + constant
              for code, ring_value in ring.items()}
    fitted_gain, fitted_lead, fitted_constant = model_bench.detector_fit(residual, ring, drive, output, axis)
    assert math.degrees(fitted_lead) == pytest.approx(lead_deg, abs=1e-6)
    assert fitted_gain == pytest.approx(gain * abs(turn), rel=1e-6)
    assert fitted_constant == pytest.approx(constant, rel=1e-6)
    p = dataclasses.replace(model.ideal(30, STEP), steps=tuple(axis * STEP * 2 ** bit for bit in range(6)),
                            midscale=residual[32], detector_gain=fitted_gain, drive_lead=fitted_lead,
                            detector_constant=fitted_constant)
    for code in residual:
        assert model.detector_output(p, code) == pytest.approx(output[code], rel=1e-6)


def test_detector_fit_wrong_way_fails():
    axis = 1.0
    residual = {32: -18 * STEP, 48: -2 * STEP}
    drive = {32: -1.0, 48: -1.0}
    with pytest.raises(core_runs.RunError):
        model_bench.detector_fit(residual, residual, drive, {32: -1e-3, 48: 1e-3}, axis)


def test_output_fit_known_answer():
    gain, constant = 0.3 * cmath.exp(1.1j), 2e-6 + 1e-6j
    points = [(value, gain * value + constant) for value in (1e-3, 2e-3 + 1e-4j, -5e-4j)]
    fitted = model_bench.output_fit(points)
    assert fitted[0] == pytest.approx(gain)
    assert fitted[1] == pytest.approx(constant)
    with pytest.raises(core_runs.RunError):
        model_bench.output_fit(points[:1])


def test_other_temperature_toward_the_nearer_end():
    assert model_bench.other_temperature(27.0) == -33.0
    assert model_bench.other_temperature(-40.0) == 20.0
    assert model_bench.other_temperature(105.0) == 45.0
    assert model_bench.other_temperature(60.0) == 0.0


def test_header_temperature():
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
    assert ".temp -33\n" in model_bench.header_at(header, -33.0)
    assert ".temp 27" not in model_bench.header_at(header, -33.0)
    with pytest.raises(core_runs.RunError):
        model_bench.header_at("* tt\n.param vdd=1.2\n", -33.0)


def test_window_must_cover_the_read():
    fin = 10.5e9
    time = np.linspace(0, 10e-9, 10001)
    waves = {"sense": (time, np.sin(2 * np.pi * fin * time))}
    assert abs(model_bench.phasors(waves, "sense", 8.0, 10.0, fin=fin)[0]) == pytest.approx(1.0, rel=1e-3)
    # read at another frequency the same tone is no longer whole
    assert abs(model_bench.phasors(waves, "sense", 8.0, 10.0, fin=12.5e9)[0]) < 0.2
    with pytest.raises(core_runs.RunError):
        model_bench.phasors(waves, "sense", 8.0, 12.0, fin=fin)
    with pytest.raises(core_runs.RunError):
        model_bench.phasors(waves, "out", 8.0, 10.0, fin=fin)


def test_bench_without_input_frequency_fails(tmp_path):
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environ.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                   SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "model_bench.py")], env=environ,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_FIN" in done.stderr
