import cmath
import math

import numpy as np
import pytest

import core_runs
import dac_bench
import detector_post
import sign_bench
from whole_post import PostError

FIN = 11.5e9


def write_wave(path, value_of_time, periods=20, points=4000, start=20e-9):
    time = start + np.linspace(0, periods / FIN, points)
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, value_of_time(time))))


def tone(phasor, offset=0.0):
    return lambda time: offset + abs(phasor) * np.cos(2 * np.pi * FIN * time + cmath.phase(phasor))


# DETECTOR POST

def detector_folder(folder, lo_deg=-30.0, step_mv=0.125, offset_mv=0.0):
    """Sense fundamental moves along -90 deg as the code rises; the output follows its projection."""
    axis = cmath.rect(1.0, math.radians(90.0))
    quadrature = cmath.rect(0.4e-3, math.radians(0.0))
    lo = cmath.rect(0.3, math.radians(90.0 + lo_deg))
    for code, steps in ((24, 8), (40, -8)):
        sense = quadrature + axis * 0.25e-3 * steps
        write_wave(folder / f"sense_{code}.txt", tone(sense))
        write_wave(folder / f"lo_{code}.txt", tone(lo))
        unit = lo / abs(lo)
        projection = (sense * unit.conjugate()).real
        gain = step_mv * 1e-3 / (0.25e-3 * math.cos(math.radians(lo_deg)))
        write_wave(folder / f"det_{code}.txt", lambda time, value=gain * projection + offset_mv * 1e-3: value + 0 * time)
    write_wave(folder / "rfp_24.txt", tone(cmath.rect(0.2 * 10 ** (1 / 20), math.radians(1.0))))
    write_wave(folder / "rfn_24.txt", tone(cmath.rect(0.2, math.radians(179.0))))


def test_detector_known_answer(tmp_path):
    detector_folder(tmp_path, lo_deg=-30.0, step_mv=0.125, offset_mv=0.25)
    figures = detector_post.figures(tmp_path, FIN)
    assert figures["phase_error_deg"] == pytest.approx(30.0, abs=0.05)
    assert figures["mv_per_step"] == pytest.approx(0.125, rel=1e-3)
    assert figures["feedthrough_steps"] == pytest.approx(2.0, abs=0.01)
    assert figures["balun_amp_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["balun_phase_deg"] == pytest.approx(2.0, abs=0.01)


def test_detector_phase_sign_and_scale(tmp_path):
    detector_folder(tmp_path, lo_deg=15.0, step_mv=0.25, offset_mv=-0.5)
    figures = detector_post.figures(tmp_path, FIN)
    assert figures["phase_error_deg"] == pytest.approx(15.0, abs=0.05)
    assert figures["mv_per_step"] == pytest.approx(0.25, rel=1e-3)
    assert figures["feedthrough_steps"] == pytest.approx(-2.0, abs=0.01)


def test_detector_wrong_way_fails(tmp_path):
    detector_folder(tmp_path, step_mv=-0.125)
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


def test_detector_missing_file_fails(tmp_path):
    detector_folder(tmp_path)
    (tmp_path / "lo_40.txt").unlink()
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


def test_detector_garbled_file_fails(tmp_path):
    detector_folder(tmp_path)
    (tmp_path / "det_24.txt").write_text(" 1.0e-9  abc \n" * 40)
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


# DAC RANGE

def test_null_imbalance_known_answer():
    # residual grows along +x with the p side's excess; the code cancels 2.2 dB of it
    phasors = {level: complex(0.1e-3 * (level - 2.2), 0.05e-3) for level in dac_bench.IMBALANCES_DB}
    assert dac_bench.null_imbalance(phasors) == pytest.approx(2.2, abs=1e-9)
    phasors = {level: complex(-0.2e-3 * (level + 1.1), 0.05e-3) for level in dac_bench.IMBALANCES_DB}
    assert dac_bench.null_imbalance(phasors) == pytest.approx(-1.1, abs=1e-9)


def test_null_imbalance_outside_sweep_fails():
    phasors = {level: complex(0.1e-3 * (level - 7.0), 0.0) for level in dac_bench.IMBALANCES_DB}
    with pytest.raises(ValueError):
        dac_bench.null_imbalance(phasors)


def test_null_imbalance_flat_fails():
    phasors = {level: complex(0.1e-3, 0.0) for level in dac_bench.IMBALANCES_DB}
    with pytest.raises(core_runs.RunError):
        dac_bench.null_imbalance(phasors)


# SIGN DECISIONS

def comp_wave(levels, vdd=1.2):
    time = np.linspace(0, 70e-9, 7001)
    comp = np.zeros_like(time)
    for edge, level in zip(sign_bench.DECISION_EDGES_NS, levels):
        comp[time > (edge + 0.5) * 1e-9] = vdd * level
    return time, comp


def test_decisions_read_each_edge():
    time, comp = comp_wave([1, 0, 1])
    assert sign_bench.decisions(time, comp, 1.2) == [True, False, True]
    time, comp = comp_wave([0, 1, 1])
    assert sign_bench.decisions(time, comp, 1.2) == [False, True, True]


def test_decisions_between_rails_fail():
    time, comp = comp_wave([1, 0.5, 1])
    with pytest.raises(core_runs.RunError):
        sign_bench.decisions(time, comp, 1.2)


def test_signed_margin():
    time = np.linspace(0, 70e-9, 701)
    det = np.full_like(time, 0.3e-3)
    assert sign_bench.signed_margin_mv(time, det, True) == pytest.approx(0.3)
    assert sign_bench.signed_margin_mv(time, det, False) == pytest.approx(-0.3)


def test_code_sources_out_of_range_fail():
    with pytest.raises(core_runs.RunError):
        core_runs.code_sources(64, 1.2)
    assert "vc5 c5src 0 1.2" in core_runs.code_sources(32, 1.2)
    assert "vc0 c0src 0 0.0" in core_runs.code_sources(32, 1.2)
