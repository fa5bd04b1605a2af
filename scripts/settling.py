"""Settling of the loop's per-cycle errors: a first-order fit, and the drift and scatter of a window."""

import numpy as np

# cycles averaged at each end of a window for its drift
END_CYCLES = 4
# fewest cycles a fit of b, A and a can stand on
FIT_LEAST = 6


def _errors(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a sequence of numbers") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one sequence of per-cycle errors")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def drift(errors):
    """Mean of a window's first END_CYCLES errors less the mean of its last END_CYCLES."""
    array = _errors("window", errors)
    if array.size < 2 * END_CYCLES:
        raise ValueError(f"the window has {array.size} cycles, at least {2 * END_CYCLES} are needed")
    return float(np.mean(array[:END_CYCLES]) - np.mean(array[-END_CYCLES:]))


def _residual(ratio, k, errors):
    basis = np.column_stack([np.ones_like(k), ratio ** k])
    coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return float(np.sum((basis @ coefficients - errors) ** 2)), coefficients


def fit_decay(errors):
    """Least-squares fit of e[k] = b + A (1 - a)^k to a segment's errors, k counted from 0.

    Returns a, b, A and the fitted values. The ratio 1 - a is searched from -0.5 to 1.5 on a grid
    and then refined, so a loop that overshoots or grows still gets its own a.
    """
    array = _errors("segment", errors)
    if array.size < FIT_LEAST:
        raise ValueError(f"the segment has {array.size} cycles, at least {FIT_LEAST} are needed")
    k = np.arange(array.size, dtype=float)

    grid = np.linspace(-0.5, 1.5, 2001)
    residuals = [_residual(ratio, k, array)[0] for ratio in grid]
    best = int(np.argmin(residuals))

    # golden-section refinement between the grid's neighbours
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _residual(left, k, array)[0] <= _residual(right, k, array)[0]:
            high = right
        else:
            low = left
    ratio = (low + high) / 2
    _, (offset, amplitude) = _residual(ratio, k, array)
    fitted = offset + amplitude * ratio ** k
    return {"a": float(1 - ratio), "b": float(offset), "amplitude": float(amplitude), "fitted": fitted}


def window_settling(segment, start, stop):
    """Drift of segment[start:stop], its rms scatter about the fit to the whole segment, and the fit's a."""
    array = _errors("segment", segment)
    if not (0 <= start < stop <= array.size) or int(start) != start or int(stop) != stop:
        raise ValueError(f"window {start} to {stop} does not lie in a segment of {array.size} cycles")
    fit = fit_decay(array)
    window = slice(int(start), int(stop))
    scatter = float(np.sqrt(np.mean((array[window] - fit["fitted"][window]) ** 2)))
    return {"drift": drift(array[window]), "scatter": scatter, "a": fit["a"], "b": fit["b"]}
