import math

import numpy as np
import pytest

import search

# Residual with a null near code 40.3 and a quadrature floor of 0.2 across the step
STEP = 0.05 * np.exp(0.6j)
OFFSET = (-40.3 * 0.05 + 0.2j) * np.exp(0.6j)


def residual(code):
    return OFFSET + STEP * code


def test_best_code_from_a_few_codes():
    codes = [0, 16, 32, 48, 63]
    found = search.best_code(codes, [residual(code) for code in codes])
    assert found.code == 40
    assert found.ideal == pytest.approx(40.3)
    assert abs(found.step - STEP) < 1e-12
    assert abs(found.offset - OFFSET) < 1e-12
    assert found.in_phase == pytest.approx(-0.3 * 0.05)
    assert found.quadrature == pytest.approx(0.2)
    assert abs(found.residual - residual(40)) < 1e-12


def test_best_code_reverses_with_step_sign():
    codes = [10, 50]
    found = search.best_code(codes, [-residual(code) for code in codes])
    assert found.code == 40
    assert found.in_phase == pytest.approx(-0.3 * 0.05)
    assert found.quadrature == pytest.approx(0.2)
    mirrored = [np.conj(residual(code)) for code in codes]
    assert search.best_code(codes, mirrored).quadrature == pytest.approx(-0.2)


def test_best_code_rounds_up_past_half():
    codes = [20, 30]
    found = search.best_code(codes, [0.01 * (code - 25.7) + 0.001j for code in codes])
    assert found.code == 26
    assert found.in_phase == pytest.approx(0.003)


def test_best_code_clamps_to_range():
    codes = [0, 5, 9]
    low = search.best_code(codes, [0.1 * (code + 12) for code in codes])
    high = search.best_code(codes, [0.1 * (code - 90) for code in codes])
    assert (low.code, high.code) == (0, 63)
    assert high.in_phase == pytest.approx(0.1 * (63 - 90))


def test_best_code_averages_noisy_repeats():
    codes = [8, 8, 56, 56]
    values = [residual(8) + 0.01, residual(8) - 0.01, residual(56) + 0.01j, residual(56) - 0.01j]
    assert search.best_code(codes, values).code == 40


@pytest.mark.parametrize("codes, values", [
    ([5, 5, 5], [1, 2, 3]),
    ([5], [1]),
    ([], []),
    ([0, 64], [1, 2]),
    ([-1, 10], [1, 2]),
    ([1.5, 10], [1, 2]),
    ([True, 10], [1, 2]),
    ([1, 10], [1, float("nan")]),
    ([1, 10], [1, complex(0, math.inf)]),
    ([1, 10, 20], [1, 2]),
    ([1, 10], [3, 3]),
])
def test_best_code_refuses(codes, values):
    with pytest.raises(ValueError):
        search.best_code(codes, values)


def test_zero_crossing_interpolates():
    assert search.zero_crossing([0, 1, 2, 3], [-3, -1, 1, 5]) == pytest.approx(1.5)
    assert search.zero_crossing([0, 1, 2, 3], [3, 1, -3, -5]) == pytest.approx(1.25)
    assert search.zero_crossing([0.0, 2.0], [-1.0, 3.0]) == pytest.approx(0.5)


def test_zero_crossing_at_a_sample_and_first_of_several():
    assert search.zero_crossing([0, 1, 2], [-1, 0, 1]) == 1
    assert search.zero_crossings([0, 1, 2, 3], [-1, 1, -1, -1]) == pytest.approx([0.5, 1.5])
    assert search.zero_crossing([0, 1, 2, 3], [-1, 1, -1, -1]) == pytest.approx(0.5)


@pytest.mark.parametrize("x, y", [
    ([0, 1, 2], [1, 2, 3]),
    ([0, 1, 2], [-1, -2, -0.5]),
    ([0, 2, 1], [-1, 1, 2]),
    ([0, 1, 1], [-1, 1, 2]),
    ([0, 1, 2], [-1, float("nan"), 1]),
    ([0, float("nan"), 2], [-1, 1, 2]),
    ([0], [0]),
    ([0, 1], [-1, 1, 2]),
])
def test_zero_crossing_refuses(x, y):
    with pytest.raises(ValueError):
        search.zero_crossing(x, y)


def test_worst_in_both_orders():
    figures = [("tt", 47.5), ("ss_cold", 45.2), ("ff_hot", 51.0)]
    assert search.worst(figures, "min") == ("ss_cold", 45.2)
    assert search.worst(figures, "max") == ("ff_hot", 51.0)
    assert search.worst(figures[::-1], "min") == ("ss_cold", 45.2)
    assert search.worst(figures[::-1], "max") == ("ff_hot", 51.0)
    assert search.worst([("a", -3.0), ("b", -1.0)], "min") == ("a", -3.0)
    assert search.worst([("b", -1.0), ("a", -3.0)], "max") == ("b", -1.0)


@pytest.mark.parametrize("figures, limit", [
    ([], "min"),
    ([("a", 1.0), ("b", float("nan"))], "min"),
    ([("a", 1.0)], "typ"),
    ([("a", "x")], "max"),
])
def test_worst_refuses(figures, limit):
    with pytest.raises(ValueError):
        search.worst(figures, limit)
