"""Model against transistors on the response to a reference phase step."""

import math

import numpy as np

# corrections compared after the stepped edge
CORRECTIONS = 8
# the loop gain is fitted over this many cycles after the stepped edge
FIT_CYCLES = 12


def _errors(name, values, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one sequence of per-cycle errors")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} cycles, at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def fit_loop_gain(errors):
    """Loop gain a fitted to e[k] = b + A (1 - a)^k over the cycles after the stepped edge.

    errors[0] is the stepped edge and is left out. A response with no correction gives 0.
    """
    array = _errors("errors", errors, 4)
    cycles = array[1:1 + FIT_CYCLES]
    k = np.arange(cycles.size, dtype=float)
    best = (math.inf, 0.0)
    for gain in np.linspace(-0.5, 1.5, 4001):
        decay = (1 - gain) ** k if gain != 1 else (k == 0).astype(float)
        basis = np.column_stack([np.ones_like(k), decay])
        coefficients, *_ = np.linalg.lstsq(basis, cycles, rcond=None)
        residual = float(np.sum((basis @ coefficients - cycles) ** 2))
        if residual < best[0] - 1e-30:
            best = (residual, float(gain), float(coefficients[1]))
    residual, gain, amplitude = best
    # with no correction left to fit, the loop has no gain
    spread = float(np.ptp(cycles))
    if spread <= 1e-3 * max(abs(float(array[0] - cycles[-1])), 1e-15) or abs(amplitude) < 1e-18:
        return 0.0
    return gain


def corrections(errors):
    """The cycles after the stepped edge (k from 1): with each loop's static offset taken out by the
    caller, each is what the loop has corrected of the step so far, in seconds."""
    array = np.asarray(errors, dtype=float)
    return array[1:]


def step_error_pct(transistor, model):
    """Worst disagreement (%) of the model with the transistor loop after a reference phase step.

    Each argument holds FB minus FBREF per reference cycle, starting at the stepped edge, less that
    loop's own mean over its locked cycles before the step. The stepped edge is left out: its error
    is the step whatever the loop does. The next CORRECTIONS cycles are compared one by one, and the
    largest difference is taken as a fraction of the transistor loop's largest correction in those
    cycles. The transistor's ring follows VCTRL through its bias branch, so its first correction
    is small and its largest comes a cycle or two later; normalising to that first one would turn
    a picosecond of settling into tens of percent. Both responses share the one normaliser, so a
    model with the wrong gain or no loop still fails.
    """
    least = CORRECTIONS + 1
    transistor = _errors("transistor", transistor, least)
    model = _errors("model", model, least)

    reference = corrections(transistor)[:CORRECTIONS]
    largest = float(np.max(np.abs(reference)))
    if largest <= 1e-12:
        raise ValueError(f"the transistor loop's largest correction is {largest * 1e12:.3f} ps, too small to compare")
    difference = np.abs(corrections(model)[:CORRECTIONS] - reference) / largest
    return 100 * float(np.max(difference))
