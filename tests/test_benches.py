import cmath
import math
import os

import numpy as np
import pytest

import core_runs
import core_figures
import detector_post
from whole_post import PostError

FIN = 11.5e9


def write_wave(path, value_of_time, periods=20, points=4000, start=20e-9):
    time = start + np.linspace(0, periods / FIN, points)
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, value_of_time(time))))


def tone(phasor, offset=0.0):
    return lambda time: offset + abs(phasor) * np.cos(2 * np.pi * FIN * time + cmath.phase(phasor))


# DETECTOR POST

CHANGE = 24e-9
PERIOD = 1 / FIN


def step_trace(path, start, final, tau=2e-9, bumps=(), length=26e-9, spacing=1e-12):
    """Output from the code change: an exponential from start to final, plus square bumps given
    as (time after the change, width, height)."""
    time = np.arange(0, length, spacing)
    value = final + (start - final) * np.exp(-time / tau)
    for at, width, height in bumps:
        value[(time >= at) & (time < at + width)] += height
    path.write_text("".join(f" {CHANGE + t:.12e}  {v:.12e} \n" for t, v in zip(time, value)))


def detector_folder(folder, lo_deg=-30.0, step_mv=0.125, offset_mv=0.0, tau=2e-9, bumps=()):
    """Ring input fundamental moves along -90 deg as the code rises; the output follows its projection.

    The sense node carries the same change 1.25 times larger and 40 deg ahead, as before a delay.
    """
    axis = cmath.rect(1.0, math.radians(90.0))
    quadrature = cmath.rect(0.4e-3, math.radians(0.0))
    lo = cmath.rect(0.3, math.radians(90.0 + lo_deg))
    unit = lo / abs(lo)
    gain = step_mv * 1e-3 / (0.25e-3 * math.cos(math.radians(lo_deg)))
    output = {}
    for code, steps in ((24, 8), (40, -8)):
        ring = quadrature + axis * 0.25e-3 * steps
        write_wave(folder / f"rin_{code}.txt", tone(ring))
        write_wave(folder / f"sense_{code}.txt", tone(ring * 1.25 * cmath.rect(1.0, math.radians(40.0))))
        write_wave(folder / f"lo_{code}.txt", tone(lo))
        output[code] = gain * (ring * unit.conjugate()).real + offset_mv * 1e-3
        # 2f ripple on the output must not move its mean
        ripple = cmath.rect(0.2e-3, 0.3)
        write_wave(folder / f"det_{code}.txt",
                   lambda time, value=output[code]: value + abs(ripple) * np.cos(4 * np.pi * FIN * time + cmath.phase(ripple)))
    step_trace(folder / "step.txt", output[24], output[40], tau=tau, bumps=bumps)
    write_wave(folder / "rfp_24.txt", tone(cmath.rect(0.2 * 10 ** (1 / 20), math.radians(1.0))))
    write_wave(folder / "rfn_24.txt", tone(cmath.rect(0.2, math.radians(179.0))))
    return output


def exponential_settling_ns(tau, steps=16):
    """When the one-period average of a settling exponential comes within a tenth of a step."""
    return 1e9 * tau * math.log(10 * steps * tau / PERIOD * (math.exp(PERIOD / tau) - 1))


def test_detector_known_answer(tmp_path):
    detector_folder(tmp_path, lo_deg=-30.0, step_mv=0.125, offset_mv=0.25)
    figures = detector_post.figures(tmp_path, FIN)
    assert figures["phase_error_deg"] == pytest.approx(30.0, abs=0.05)
    assert figures["drive_lead_deg"] == pytest.approx(-30.0, abs=0.05)
    assert figures["mv_per_step"] == pytest.approx(0.125, rel=1e-3)
    assert figures["feedthrough_steps"] == pytest.approx(2.0, abs=0.01)
    assert figures["sense_mv_per_step"] == pytest.approx(0.3125, rel=1e-3)
    assert figures["ring_input_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert figures["balun_amp_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["balun_phase_deg"] == pytest.approx(2.0, abs=0.01)


def test_detector_phase_sign_and_scale(tmp_path):
    detector_folder(tmp_path, lo_deg=15.0, step_mv=0.25, offset_mv=-0.5)
    figures = detector_post.figures(tmp_path, FIN)
    assert figures["phase_error_deg"] == pytest.approx(15.0, abs=0.05)
    assert figures["drive_lead_deg"] == pytest.approx(15.0, abs=0.05)
    assert figures["mv_per_step"] == pytest.approx(0.25, rel=1e-3)
    assert figures["feedthrough_steps"] == pytest.approx(-2.0, abs=0.01)


def test_detector_phase_is_read_at_the_ring_not_the_sense_node(tmp_path):
    # the sense node leads the ring's inputs by 40 deg; a drive on the ring's axis reads zero
    detector_folder(tmp_path, lo_deg=0.0)
    assert detector_post.figures(tmp_path, FIN)["phase_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_detector_settling_known_answer(tmp_path):
    for tau in (1e-9, 2e-9, 4e-9):
        detector_folder(tmp_path, tau=tau)
        expected = exponential_settling_ns(tau)
        assert detector_post.figures(tmp_path, FIN)["settle_ns"] == pytest.approx(expected, abs=0.01)
    assert exponential_settling_ns(2e-9) == pytest.approx(10.2, abs=0.05)


def test_detector_settling_takes_the_last_excursion(tmp_path):
    step = 0.125e-3
    late, early = 15e-9, 8e-9
    width = 0.5e-9
    # large then small, and small then large: the later one counts, whatever its size
    for bumps in (((early, width, 3 * step), (late, width, 0.2 * step)),
                  ((early, width, 0.2 * step), (late, width, 3 * step)),
                  ((early, width, -3 * step), (late, width, -0.2 * step))):
        detector_folder(tmp_path, tau=1e-9, bumps=bumps)
        settle = detector_post.figures(tmp_path, FIN)["settle_ns"]
        # the one-period average leaves the band once the bump fills less than 0.1 step of it
        height = abs(bumps[1][2]) / step
        assert settle == pytest.approx((late + width + PERIOD * (1 - 0.1 / height)) * 1e9, abs=0.01)
    # an excursion inside a tenth of a step is not counted
    detector_folder(tmp_path, tau=1e-9, bumps=((late, width, 0.05 * step),))
    assert detector_post.figures(tmp_path, FIN)["settle_ns"] == pytest.approx(exponential_settling_ns(1e-9), abs=0.01)


def test_detector_wrong_way_fails(tmp_path):
    detector_folder(tmp_path, step_mv=-0.125)
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


@pytest.mark.parametrize("name", ["lo_40.txt", "rin_24.txt", "step.txt"])
def test_detector_missing_file_fails(tmp_path, name):
    detector_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


@pytest.mark.parametrize("name", ["det_24.txt", "rin_40.txt", "step.txt"])
def test_detector_garbled_file_fails(tmp_path, name):
    detector_folder(tmp_path)
    (tmp_path / name).write_text(" 1.0e-9  abc \n" * 40)
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


def test_detector_short_or_uneven_step_fails(tmp_path):
    detector_folder(tmp_path)
    step_trace(tmp_path / "step.txt", 1e-3, 0.0, length=2 * PERIOD)
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)
    step_trace(tmp_path / "step.txt", 1e-3, 0.0)
    lines = (tmp_path / "step.txt").read_text().splitlines()
    del lines[100]
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


def test_detector_no_drive_fails(tmp_path):
    detector_folder(tmp_path)
    for code in (24, 40):
        write_wave(tmp_path / f"lo_{code}.txt", lambda time: 0 * time)
    with pytest.raises(PostError):
        detector_post.figures(tmp_path, FIN)


# DETECTOR PHASE DECK

def phase_folder(folder, lo_deg):
    """What the phase deck writes: ring inputs and drive at both codes, nothing else."""
    detector_folder(folder, lo_deg=lo_deg)
    for path in folder.iterdir():
        if not path.name.startswith(("rin_", "lo_")):
            path.unlink()


@pytest.mark.parametrize("lo_deg", [-30.0, 15.0, 0.0])
def test_phase_deck_known_answer_and_sign(tmp_path, lo_deg):
    phase_folder(tmp_path, lo_deg)
    figures = detector_post.phase(tmp_path, FIN)
    assert figures["drive_lead_deg"] == pytest.approx(lo_deg, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(abs(lo_deg), abs=0.05)


@pytest.mark.parametrize("name", ["rin_24.txt", "lo_40.txt"])
def test_phase_deck_missing_or_garbled_file_fails(tmp_path, name):
    phase_folder(tmp_path, 10.0)
    (tmp_path / name).write_text(" 2.0e-08  nan \n")
    with pytest.raises(PostError):
        detector_post.phase(tmp_path, FIN)
    (tmp_path / name).unlink()
    with pytest.raises(PostError):
        detector_post.phase(tmp_path, FIN)


def test_phase_deck_no_drive_or_no_code_step_fails(tmp_path):
    phase_folder(tmp_path, 10.0)
    for code in (24, 40):
        write_wave(tmp_path / f"lo_{code}.txt", lambda time: 0 * time)
    with pytest.raises(PostError):
        detector_post.phase(tmp_path, FIN)
    phase_folder(tmp_path, 10.0)
    (tmp_path / "rin_40.txt").write_text((tmp_path / "rin_24.txt").read_text())
    with pytest.raises(PostError):
        detector_post.phase(tmp_path, FIN)


def test_phase_deck_main_prints_only_the_phase(tmp_path, capsys):
    phase_folder(tmp_path, -20.0)
    assert detector_post.main(["--phase", "--folder", str(tmp_path)], {"SIGNOFF_FIN": str(FIN)}) == 0
    printed = capsys.readouterr().out
    assert "phase_error_deg = 20.0000" in printed
    assert "mv_per_step" not in printed
    # the full reader needs the step response, which the phase deck does not write
    assert detector_post.main(["--folder", str(tmp_path)], {"SIGNOFF_FIN": str(FIN)}) == 1


# DETECTOR QUADRATURE CHECK

def quadrature_folder(folder, lo_deg, across=4.7, along=2.1, step_mv=0.125):
    """Reversing the balun's phase error moves the ring's inputs across the code's axis and,
    less, along it."""
    step = 0.25e-3
    axis = cmath.rect(step, math.radians(-80.0))
    change = axis * complex(along, across)
    unit = axis / abs(axis) * cmath.rect(1.0, math.radians(lo_deg))
    gain = step_mv * 1e-3 / (step * math.cos(math.radians(lo_deg)))
    residual = complex(0.3e-3, -0.1e-3)
    rings = {
        "24": residual + 8 * axis + change / 2,
        "40": residual - 8 * axis + change / 2,
        "24_reversed": residual + 8 * axis - change / 2,
    }
    for name, ring in rings.items():
        write_wave(folder / f"rin_{name}.txt", tone(ring))
        value = gain * (ring * unit.conjugate()).real + 0.1e-3
        write_wave(folder / f"det_{name}.txt", lambda time, value=value: value + 0 * time)


def test_quadrature_known_answer_and_sign(tmp_path):
    for lo_deg in (5.0, -5.0, 2.0, 0.0):
        quadrature_folder(tmp_path, lo_deg)
        figures = detector_post.quadrature(tmp_path, FIN)
        assert figures["quadrature_steps"] == pytest.approx(2.1 + 4.7 * math.tan(math.radians(lo_deg)), abs=1e-3)
        assert figures["quadrature_along_steps"] == pytest.approx(2.1, abs=1e-3)
        assert figures["quadrature_across_steps"] == pytest.approx(4.7, abs=1e-3)
        assert figures["quadrature_phase_deg"] == pytest.approx(lo_deg, abs=0.01)
        assert figures["mv_per_step"] == pytest.approx(0.125, rel=1e-3)
    # the reversed change the other way across the axis
    quadrature_folder(tmp_path, 4.0, across=-3.0, along=-1.0)
    figures = detector_post.quadrature(tmp_path, FIN)
    assert figures["quadrature_phase_deg"] == pytest.approx(4.0, abs=0.01)


def test_quadrature_missing_flat_or_wrong_way_fails(tmp_path):
    quadrature_folder(tmp_path, 3.0)
    (tmp_path / "det_24_reversed.txt").unlink()
    with pytest.raises(PostError):
        detector_post.quadrature(tmp_path, FIN)
    quadrature_folder(tmp_path, 3.0, step_mv=-0.125)
    with pytest.raises(PostError):
        detector_post.quadrature(tmp_path, FIN)
    quadrature_folder(tmp_path, 3.0, across=0.0)
    with pytest.raises(PostError):
        detector_post.quadrature(tmp_path, FIN)


def test_detector_main_prints_figures(tmp_path, capsys):
    detector_folder(tmp_path)
    assert detector_post.main(["--folder", str(tmp_path)], {"SIGNOFF_FIN": str(FIN)}) == 0
    printed = capsys.readouterr().out
    for name in ("phase_error_deg", "mv_per_step", "settle_ns"):
        assert f"{name} = " in printed
    assert detector_post.main(["--folder", str(tmp_path)], {}) == 1


# DAC RANGE

LEVELS_DB = core_figures.DAC_LEVELS_DB[63]

def test_null_imbalance_known_answer():
    # residual grows along +x with the p side's excess; the code cancels 2.2 dB of it
    phasors = {level: complex(0.1e-3 * (level - 2.2), 0.05e-3) for level in LEVELS_DB}
    assert core_figures.null_imbalance(phasors) == pytest.approx(2.2, abs=1e-9)
    phasors = {level: complex(-0.2e-3 * (level + 1.1), 0.05e-3) for level in LEVELS_DB}
    assert core_figures.null_imbalance(phasors) == pytest.approx(-1.1, abs=1e-9)


def test_null_imbalance_outside_sweep_fails():
    phasors = {level: complex(0.1e-3 * (level - 7.0), 0.0) for level in LEVELS_DB}
    with pytest.raises(ValueError):
        core_figures.null_imbalance(phasors)


def test_null_imbalance_flat_fails():
    phasors = {level: complex(0.1e-3, 0.0) for level in LEVELS_DB}
    with pytest.raises(core_runs.RunError):
        core_figures.null_imbalance(phasors)


# SIGN DECISIONS

def comp_wave(levels, vdd=1.2):
    time = np.linspace(0, 70e-9, 7001)
    comp = np.zeros_like(time)
    for edge, level in zip(core_figures.DECISION_EDGES_NS, levels):
        comp[time > (edge + 0.5) * 1e-9] = vdd * level
    return time, comp


def test_decisions_read_each_edge():
    time, comp = comp_wave([1, 0])
    assert core_figures.decisions(time, comp, 1.2) == [True, False]
    time, comp = comp_wave([0, 1])
    assert core_figures.decisions(time, comp, 1.2) == [False, True]


def test_decisions_between_rails_fail():
    time, comp = comp_wave([1, 0.5])
    with pytest.raises(core_runs.RunError):
        core_figures.decisions(time, comp, 1.2)


def test_signed_margin():
    time = np.linspace(0, 70e-9, 701)
    det = np.full_like(time, 0.3e-3)
    assert core_figures.signed_margin_mv(time, det, True) == pytest.approx(0.3)
    assert core_figures.signed_margin_mv(time, det, False) == pytest.approx(-0.3)


def test_code_sources_out_of_range_fail():
    with pytest.raises(core_runs.RunError):
        core_runs.code_sources(64, 1.2)
    assert "vc5 c5src 0 1.2" in core_runs.code_sources(32, 1.2)
    assert "vc0 c0src 0 0.0" in core_runs.code_sources(32, 1.2)


@pytest.mark.parametrize("message", ["/tmp/run/wacod_sar.vvp: Unable to open input file.",
                                     "Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."])
def test_simulate_fails_when_the_cosimulation_is_lost(tmp_path, monkeypatch, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{message}'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(core_runs.RunError):
        core_runs.simulate("title\n.end\n", "deck", tmp_path)


def test_simulate_passes_a_clean_log(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'tran done'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    assert "tran done" in core_runs.simulate("title\n.end\n", "deck", tmp_path)
