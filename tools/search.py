import dataclasses
import math

import numpy as np

CODES = 64


@dataclasses.dataclass(frozen=True)
class BestCode:
    code: int             # integer code in 0..63 with the least fitted residual
    ideal: float          # code where the fitted residual crosses b's direction, not rounded
    offset: complex       # a, the fitted residual at code 0
    step: complex         # b, the fitted change of residual per code
    residual: complex     # a + b * code at the best code
    in_phase: float       # residual along b's direction
    quadrature: float     # residual across b's direction, which no code removes


def best_code(codes, residuals):
    """Fit residual(code) = a + b * code and pick the integer code that minimises its magnitude."""
    codes = list(codes)
    residuals = np.asarray(residuals, dtype=complex)
    if residuals.ndim != 1 or len(codes) != residuals.size:
        raise ValueError(f"{len(codes)} codes but {residuals.size} residuals")
    for code in codes:
        whole = isinstance(code, (int, np.integer)) or isinstance(code, (float, np.floating)) and float(code).is_integer()
        if isinstance(code, bool) or not whole or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not an integer in 0..{CODES - 1}")
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(residuals)):
        raise ValueError("residuals hold NaN or infinite values")
    if np.unique(codes).size < 2:
        raise ValueError("a linear fit needs residuals at two distinct codes at least")

    # Least squares over the measured codes
    design = np.column_stack([np.ones(codes.size), codes]).astype(complex)
    (offset, step), *_ = np.linalg.lstsq(design, residuals, rcond=None)
    # A step lost in rounding has no direction
    if abs(step) * (CODES - 1) <= 1e-9 * np.max(np.abs(residuals)):
        raise ValueError("fitted step is zero, so no code moves the residual")

    # Every code, then the split along and across b
    every = np.arange(CODES)
    code = int(np.argmin(np.abs(offset + step * every)))
    residual = offset + step * code
    direction = step / abs(step)
    projected = residual * direction.conjugate()
    ideal = -(offset * step.conjugate()).real / abs(step) ** 2
    return BestCode(code, float(ideal), complex(offset), complex(step), complex(residual),
                    float(projected.real), float(projected.imag))


def check_samples(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise ValueError(f"x and y must be 1-D of equal length, got {x.shape} and {y.shape}")
    if x.size < 2:
        raise ValueError(f"a crossing needs two samples at least, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("samples hold NaN or infinite values")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing (unsorted or duplicated)")
    return x, y


def zero_crossings(x, y):
    """Every x where y reaches zero, by linear interpolation between bracketing samples."""
    x, y = check_samples(x, y)
    found = []
    for index in range(x.size):
        if y[index] == 0:
            found.append(float(x[index]))
        elif index + 1 < x.size and y[index] * y[index + 1] < 0:
            fraction = y[index] / (y[index] - y[index + 1])
            found.append(float(x[index] + fraction * (x[index + 1] - x[index])))
    return found


def zero_crossing(x, y):
    """The first x where y reaches zero; raise when y never changes sign."""
    found = zero_crossings(x, y)
    if not found:
        raise ValueError("y does not change sign")
    return found[0]


def worst(figures, limit):
    """The (name, value) that sits closest to failing: the least under a 'min' limit, the greatest under 'max'."""
    figures = [(str(name), float(value)) for name, value in figures]
    if not figures:
        raise ValueError("no figures to compare")
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
    if limit == "min":
        return min(figures, key=lambda item: item[1])
    if limit == "max":
        return max(figures, key=lambda item: item[1])
    raise ValueError(f"limit must be 'min' or 'max', got {limit!r}")
