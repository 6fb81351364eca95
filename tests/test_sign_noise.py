import math

import pytest

import core_runs
import core_figures


# DETECTOR STEP

def test_detector_step_known_answer():
    assert core_figures.detector_step_mv(0.5, -0.3, 4) == pytest.approx(0.1)
    assert core_figures.detector_step_mv(0.9, 0.1, 4) == pytest.approx(0.1)


def test_detector_step_wrong_way_fails():
    with pytest.raises(core_runs.RunError):
        core_figures.detector_step_mv(-0.3, 0.5, 4)


# NOISE SUM

def test_noise_replaces_the_source_share():
    detector = {"noise_uv": 40.0}
    comparator = {"noise_uv": 50.0, "noise_source_uv": 30.0}
    assert core_figures.noise_uv(detector, comparator) == pytest.approx(math.sqrt(40.0 ** 2 + 40.0 ** 2))
    # the two decks are not interchangeable
    assert core_figures.noise_uv({"noise_uv": 50.0}, {"noise_uv": 40.0, "noise_source_uv": 30.0}) == pytest.approx(
        math.sqrt(50.0 ** 2 + 40.0 ** 2 - 30.0 ** 2))


def test_noise_source_over_total_fails():
    with pytest.raises(core_runs.RunError):
        core_figures.noise_uv({"noise_uv": 40.0}, {"noise_uv": 30.0, "noise_source_uv": 50.0})


# PRINTED FIGURES

LOG = """Note: No compatibility mode selected!
noise_uv = 59.6
noise_source_uv = 32.4
gain_total = 81.6
"""


def test_printed_reads_the_names_asked():
    assert core_runs.printed(LOG, ("noise_uv", "noise_source_uv")) == {"noise_uv": 59.6, "noise_source_uv": 32.4}


def test_printed_missing_name_fails():
    with pytest.raises(core_runs.RunError, match="noise_ktc_uv"):
        core_runs.printed(LOG, ("noise_uv", "noise_ktc_uv"))


@pytest.mark.parametrize("value", ["5.9e-5x", "nan", "inf"])
def test_printed_garbled_value_fails(value):
    with pytest.raises(core_runs.RunError):
        core_runs.printed(f"noise_uv = {value}\n", ("noise_uv",))


# DECK AT A CORNER

def test_with_corner_puts_models_after_the_title():
    deck = core_runs.with_corner("title line\nv1 a 0 1\n.end\n", "/h.spice", "/n.spice")
    assert deck.splitlines()[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert deck.endswith("v1 a 0 1\n.end\n")


def test_with_corner_empty_deck_fails():
    with pytest.raises(core_runs.RunError):
        core_runs.with_corner("title only", "/h.spice", "/n.spice")
