import math

import numpy as np
import pytest

import spectrum

F0 = 11.5e9
PERIOD = 1 / F0

# Second harmonic twice the fundamental; third enters with a minus sign
DC = 0.3
TONES = {1: 0.1 * np.exp(0.7j), 2: 0.2 * np.exp(-1.1j), 3: -0.05 * np.exp(0.4j)}


def wave(time):
    total = np.full_like(time, DC)
    for order, phasor in TONES.items():
        total += abs(phasor) * np.cos(2 * np.pi * order * F0 * time + np.angle(phasor))
    return total


def nonuniform_time(periods, per_period=100, seed=1):
    # Steps vary by a factor of ten, as in a transient with varying step
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 2.0, int(periods * per_period))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * (periods * PERIOD / time[-1])


def test_known_tones_from_nonuniform_points():
    time = nonuniform_time(12.6)
    found = spectrum.harmonics(time, wave(time), F0, [0, 1, 2, 3])
    assert found[0].real == pytest.approx(DC, abs=1e-5)
    for index, order in enumerate([1, 2, 3], start=1):
        assert abs(found[index] - TONES[order]) < 1e-5


def test_ratio_of_two_and_swapped_sign():
    time = nonuniform_time(10)
    first, second, third = spectrum.harmonics(time, wave(time), F0, [1, 2, 3])
    assert abs(second) / abs(first) == pytest.approx(2.0, rel=1e-4)
    assert spectrum.amplitude_ratio_db(second, first) == pytest.approx(6.0206, abs=1e-3)
    assert spectrum.amplitude_ratio_db(first, second) == pytest.approx(-6.0206, abs=1e-3)
    assert third.real == pytest.approx(-0.05 * math.cos(0.4), abs=1e-5)
    assert third.imag == pytest.approx(-0.05 * math.sin(0.4), abs=1e-5)


def test_phase_refers_to_time_zero_not_window_start():
    time = nonuniform_time(30)
    early = spectrum.harmonics(time, wave(time), F0, [1, 2], t_stop=9.3 * PERIOD)
    late = spectrum.harmonics(time, wave(time), F0, [1, 2], t_start=17.45 * PERIOD)
    assert np.allclose(early, late, atol=2e-5)
    assert np.allclose(late, [TONES[1], TONES[2]], atol=2e-5)


def test_delay_turns_phase_by_order():
    time = nonuniform_time(10)
    delay = PERIOD / 8
    found = spectrum.harmonics(time, wave(time - delay), F0, [1, 2])
    assert np.angle(found[0] / TONES[1]) == pytest.approx(-np.pi / 4, abs=1e-4)
    assert np.angle(found[1] / TONES[2]) == pytest.approx(-np.pi / 2, abs=1e-4)


def test_linear_interpolation_on_dense_points():
    time = nonuniform_time(10, per_period=2000)
    found = spectrum.harmonics(time, wave(time), F0, [1, 2, 3], interpolation="linear")
    assert np.allclose(found, [TONES[1], TONES[2], TONES[3]], atol=2e-4)


def test_window_cut_to_whole_periods():
    start, stop, periods = spectrum.whole_window(0.0, 10.5 * PERIOD, F0)
    assert periods == 10
    assert start == pytest.approx(0.5 * PERIOD)
    assert stop == pytest.approx(10.5 * PERIOD)
    start, stop, periods = spectrum.whole_window(0.0, 10.5 * PERIOD, F0, align="start")
    assert (start, periods) == (0.0, 10)
    assert stop == pytest.approx(10 * PERIOD)


def test_window_just_under_whole_count_keeps_it():
    _, _, periods = spectrum.whole_window(0.0, 10 * PERIOD * (1 - 1e-13), F0)
    assert periods == 10


def test_window_not_whole_gives_no_leakage():
    time = nonuniform_time(11)
    found = spectrum.harmonics(time, wave(time), F0, [1], t_start=0.37 * PERIOD, t_stop=10.91 * PERIOD)
    assert abs(found[0] - TONES[1]) < 1e-5


def test_least_squares_fit_on_short_window():
    time = nonuniform_time(3)
    dc, phasors = spectrum.fit_harmonics(time, wave(time), F0, 3, t_start=0.4 * PERIOD, t_stop=1.7 * PERIOD)
    assert dc == pytest.approx(DC, abs=1e-5)
    assert np.allclose(phasors, [TONES[1], TONES[2], TONES[3]], atol=1e-5)


def test_power_in_dbm():
    assert spectrum.power_dbm(1.0) == pytest.approx(10.0)
    assert spectrum.power_dbm(math.sqrt(0.05)) == pytest.approx(10 * math.log10(0.5))
    assert spectrum.power_dbm(1.0, 100.0) == pytest.approx(10 * math.log10(5.0))
    assert spectrum.power_dbm(-1.0 + 0j) == pytest.approx(10.0)
    assert spectrum.amplitude_ratio_db(0.1, 0.001) == pytest.approx(40.0)
    assert spectrum.amplitude_ratio_db(0.001, 0.1) == pytest.approx(-40.0)


@pytest.mark.parametrize("amplitude, resistance", [(0.0, 50.0), (float("nan"), 50.0), (1.0, 0.0), (1.0, -50.0)])
def test_power_refuses_bad_input(amplitude, resistance):
    with pytest.raises(ValueError):
        spectrum.power_dbm(amplitude, resistance)


@pytest.mark.parametrize("top, bottom", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_ratio_refuses_bad_input(top, bottom):
    with pytest.raises(ValueError):
        spectrum.amplitude_ratio_db(top, bottom)


def garbled_cases():
    time = nonuniform_time(10)
    value = wave(time)
    with_nan = value.copy()
    with_nan[50] = np.nan
    backwards = time.copy()
    backwards[[40, 41]] = backwards[[41, 40]]
    repeated = time.copy()
    repeated[41] = repeated[40]
    return {
        "empty": ([], [], {}),
        "lengths": (time, value[:-1], {}),
        "nan": (time, with_nan, {}),
        "backwards": (backwards, value, {}),
        "repeated": (repeated, value, {}),
        "early window": (time, value, {"t_start": -PERIOD}),
        "late window": (time, value, {"t_stop": 11 * PERIOD}),
        "too few periods": (time, value, {"t_start": 7 * PERIOD}),
        "reversed window": (time, value, {"t_start": 8 * PERIOD, "t_stop": 2 * PERIOD}),
        "bad frequency": (time, value, {"f0": -F0}),
        "no orders": (time, value, {"orders": []}),
        "bad interpolation": (time, value, {"interpolation": "spline"}),
    }


@pytest.mark.parametrize("case", sorted(garbled_cases()))
def test_harmonics_refuse_garbled_input(case):
    time, value, options = garbled_cases()[case]
    arguments = {"f0": F0, "orders": [1, 2]} | options
    with pytest.raises(ValueError):
        spectrum.harmonics(time, value, **arguments)


def test_fit_refuses_garbled_input():
    time = nonuniform_time(3)
    value = wave(time)
    with pytest.raises(ValueError):
        spectrum.fit_harmonics(time, value, F0, 3, t_start=0.0, t_stop=2e-3 * PERIOD)
    with pytest.raises(ValueError):
        spectrum.fit_harmonics(time, value, F0, 3, t_stop=4 * PERIOD)
    with pytest.raises(ValueError):
        spectrum.fit_harmonics(time[::-1], value, F0, 3)
    with pytest.raises(ValueError):
        spectrum.fit_harmonics(time, value, F0, 0)
