import math

import numpy as np

MIN_POINTS_PER_HARMONIC = 64


def power_dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of the given peak amplitude (volts) into a resistance."""
    amplitude, resistance = abs(amplitude), float(resistance)
    if not math.isfinite(amplitude) or not math.isfinite(resistance) or resistance <= 0:
        raise ValueError(f"bad amplitude {amplitude!r} or resistance {resistance!r}")
    if amplitude == 0:
        raise ValueError("zero amplitude has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def amplitude_ratio_db(numerator, denominator):
    """20 log10 of the ratio of two amplitudes (complex values count by magnitude)."""
    top, bottom = abs(numerator), abs(denominator)
    if not (math.isfinite(top) and math.isfinite(bottom)) or top == 0 or bottom == 0:
        raise ValueError(f"amplitude ratio of {numerator!r} over {denominator!r} has no value in dB")
    return 20 * math.log10(top / bottom)


def check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise ValueError(f"time and value must be 1-D of equal length, got {time.shape} and {value.shape}")
    if time.size < 4:
        raise ValueError(f"a waveform needs at least 4 points, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def check_frequency(f0):
    f0 = float(f0)
    if not math.isfinite(f0) or f0 <= 0:
        raise ValueError(f"fundamental must be a positive frequency, got {f0!r}")
    return f0


def whole_window(t_start, t_stop, f0, min_periods=4, align="end"):
    """Cut [t_start, t_stop] to a whole number of periods of f0; return (start, stop, periods)."""
    f0 = check_frequency(f0)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"empty window [{t_start!r}, {t_stop!r}]")
    period = 1 / f0

    # Rounding of t_stop - t_start can land just under a whole count
    periods = math.floor((t_stop - t_start) / period + 1e-9)
    if periods < max(1, min_periods):
        raise ValueError(f"window of {(t_stop - t_start) / period:.3f} periods is shorter than {min_periods}")
    if align == "end":
        return t_stop - periods * period, t_stop, periods
    if align == "start":
        return t_start, t_start + periods * period, periods
    raise ValueError(f"align must be 'start' or 'end', got {align!r}")


def resample(time, value, grid, interpolation="cubic"):
    """Values of a nonuniform waveform at the grid times (which must lie inside the data)."""
    grid = np.asarray(grid, dtype=float)
    span = time[-1] - time[0]
    if grid.size and (grid.min() < time[0] - 1e-12 * span or grid.max() > time[-1] + 1e-12 * span):
        raise ValueError("resampling grid reaches outside the data")
    if interpolation == "linear":
        return np.interp(grid, time, value)
    if interpolation != "cubic":
        raise ValueError(f"interpolation must be 'cubic' or 'linear', got {interpolation!r}")

    # Lagrange cubic through the two points either side of each grid time
    interval = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    first = np.clip(interval - 1, 0, time.size - 4)
    nodes = first[:, None] + np.arange(4)[None, :]
    t_nodes, v_nodes = time[nodes], value[nodes]
    result = np.zeros(grid.size)
    for j in range(4):
        weight = np.ones(grid.size)
        for m in range(4):
            if m != j:
                weight *= (grid - t_nodes[:, m]) / (t_nodes[:, j] - t_nodes[:, m])
        result += weight * v_nodes[:, j]
    return result


def check_window(time, t_start, t_stop):
    t_start = time[0] if t_start is None else float(t_start)
    t_stop = time[-1] if t_stop is None else float(t_stop)
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window [{t_start:.6g}, {t_stop:.6g}] lies outside the data [{time[0]:.6g}, {time[-1]:.6g}]")
    return t_start, t_stop


def check_orders(orders):
    orders = [int(order) for order in orders]
    if not orders or min(orders) < 0:
        raise ValueError(f"harmonic orders must be a non-empty list of integers >= 0, got {orders!r}")
    return orders


def cycle_phase(time, f0):
    """f0 * time reduced to one cycle, to keep phase exact at late times."""
    return np.mod(np.asarray(time, dtype=float) * f0, 1.0)


def harmonics(time, value, f0, orders, t_start=None, t_stop=None, min_periods=4,
              points_per_period=None, align="end", interpolation="cubic"):
    """Phasors at k * f0 for each k in orders, by a DFT over a whole number of periods.

    The phasor X_k of order k >= 1 means the component |X_k| cos(2 pi k f0 t + angle(X_k)),
    peak volts and radians, with t the simulation's own time (t = 0 at its start, not at the
    window). Order 0 gives the mean.
    """
    time, value = check_wave(time, value)
    f0 = check_frequency(f0)
    orders = check_orders(orders)
    t_start, t_stop = check_window(time, t_start, t_stop)
    start, _, periods = whole_window(t_start, t_stop, f0, min_periods, align)

    # Uniform grid
    per_period = MIN_POINTS_PER_HARMONIC * max(1, max(orders))
    if points_per_period is not None:
        per_period = max(per_period, int(math.ceil(points_per_period)))
    count = periods * per_period
    grid = start + np.arange(count) * (1 / f0 / per_period)
    samples = resample(time, value, grid, interpolation)

    # DFT at each order
    start_phase = float(cycle_phase(start, f0))
    steps = np.arange(count) / per_period
    phasors = []
    for order in orders:
        turn = np.exp(-2j * np.pi * order * (start_phase + steps))
        total = np.sum(samples * turn) / count
        phasors.append(total.real if order == 0 else 2 * total)
    return np.array(phasors, dtype=complex)


def fit_harmonics(time, value, f0, count, t_start=None, t_stop=None, points_per_period=None,
                  interpolation="cubic"):
    """Least-squares fit of DC plus harmonics 1..count of a known f0; return (dc, phasors).

    The window need not hold whole periods. Phasors follow the convention of harmonics().
    """
    time, value = check_wave(time, value)
    f0 = check_frequency(f0)
    count = int(count)
    if count < 1:
        raise ValueError(f"harmonic count must be at least 1, got {count}")
    t_start, t_stop = check_window(time, t_start, t_stop)
    if t_stop <= t_start:
        raise ValueError(f"empty window [{t_start!r}, {t_stop!r}]")
    unknowns = 2 * count + 1
    inside = np.count_nonzero((time >= t_start) & (time <= t_stop))
    if inside < unknowns:
        raise ValueError(f"window holds {inside} samples, fewer than the {unknowns} unknowns")

    # Midpoint grid over the window
    per_period = MIN_POINTS_PER_HARMONIC * count
    if points_per_period is not None:
        per_period = max(per_period, int(math.ceil(points_per_period)))
    points = max(4 * unknowns, int(math.ceil((t_stop - t_start) * f0 * per_period)))
    step = (t_stop - t_start) / points
    grid = t_start + (np.arange(points) + 0.5) * step
    samples = resample(time, value, grid, interpolation)

    # Columns: 1, then cos and -sin of each order, so the pair of weights is (Re, Im)
    angle = 2 * np.pi * cycle_phase(grid, f0)
    columns = [np.ones(points)]
    for order in range(1, count + 1):
        columns += [np.cos(order * angle), -np.sin(order * angle)]
    design = np.column_stack(columns)
    weights, _, rank, singular = np.linalg.lstsq(design, samples, rcond=None)
    if rank < unknowns or singular[0] > 1e8 * singular[-1]:
        raise ValueError("window too short to separate the harmonics")
    phasors = weights[1::2] + 1j * weights[2::2]
    return float(weights[0]), phasors
