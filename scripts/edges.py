"""Edge times and the loop's timing errors."""

import numpy as np


def _waveform(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _edge_times(name, values):
    array = _waveform(name, values)
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} edge times are not in order")
    return array


def crossings(time, value, level, direction):
    """Times (s) at which value crosses level, going "rise" or "fall".

    Crossings are interpolated linearly between samples. A rising crossing
    is a step from below the level to at or above it, so a sample lying
    exactly on the level gives one crossing and a plateau on it gives one.
    """
    time = _waveform("time", time)
    value = _waveform("value", value)
    if time.shape != value.shape:
        raise ValueError(f"time has {time.size} samples and value has {value.size}")
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    before, after = value[:-1], value[1:]
    if direction == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    elif direction == "fall":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _nearest(edges, times):
    """Index into edges (sorted, not empty) of the edge nearest each of times."""
    if edges.size == 1:
        return np.zeros(times.size, dtype=int)
    upper = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    lower = upper - 1
    closer_below = np.abs(times - edges[lower]) <= np.abs(edges[upper] - times)
    return np.where(closer_below, lower, upper)


def lock_error_ps(fb, fbref, t_end, t_ref=10e-9, cycles=16):
    """Worst |FB - FBREF| (ps) of the armed injections in the last cycles reference periods.

    fb and fbref are the rising-edge times (s) at the PFD's inputs. Each FB
    edge is paired with the nearest FBREF edge, and a pair counts when its
    FBREF edge lies in (t_end - cycles * t_ref, t_end].
    """
    fb = _edge_times("fb", fb)
    fbref = _edge_times("fbref", fbref)
    if not np.isfinite(t_end) or not t_ref > 0 or cycles < 1:
        raise ValueError("t_end must be finite, and t_ref and cycles positive")
    if fb.size == 0 or fbref.size == 0:
        raise ValueError("no FB or FBREF edges")

    paired = fbref[_nearest(fbref, fb)]
    error = fb - paired

    # Shift both bounds by a millionth of a period so that an FBREF edge lying
    # on a bound stays on the same side whatever the rounding of t_end.
    margin = 1e-6 * t_ref
    start = t_end - cycles * t_ref
    inside = (paired > start + margin) & (paired <= t_end + margin)
    if np.count_nonzero(inside) < cycles:
        raise ValueError(
            f"{np.count_nonzero(inside)} armed injections in the last {cycles} "
            f"reference periods before {t_end:g} s, {cycles} needed")

    error = error[inside]
    far = np.abs(error) > t_ref / 2
    if np.any(far):
        index = int(np.argmax(far))
        raise ValueError(
            f"FB edge at {fb[inside][index]:g} s is {error[index] * 1e12:.0f} ps "
            "from the nearest FBREF edge, more than half a reference period")
    return float(np.max(np.abs(error))) * 1e12


def injected_error_ps(mux, injections, n):
    """Error (ps) of each injected MUX cycle against the n - 1 cycles before it.

    mux and injections are edge times (s). The injected MUX edge is the one nearest the injection. The error is its
    period less the mean of the n - 1 periods before it, so a long injected
    cycle gives a positive error.
    """
    mux = _edge_times("mux", mux)
    injections = _edge_times("injections", injections)
    if int(n) != n or n < 2:
        raise ValueError(f"n must be an integer of at least 2, not {n!r}")
    n = int(n)
    if injections.size == 0:
        raise ValueError("no injections")
    if mux.size == 0:
        raise ValueError("no MUX edges")

    errors = np.empty(injections.size)
    for number, (injection, edge) in enumerate(zip(injections, _nearest(mux, injections))):
        if edge < n:
            raise ValueError(
                f"{edge} MUX edges before the injection at {injection:g} s, {n} needed")
        injected = mux[edge] - mux[edge - 1]
        ring_period = (mux[edge - 1] - mux[edge - n]) / (n - 1)
        if abs(mux[edge] - injection) > ring_period / 4:
            raise ValueError(
                f"no MUX edge within a quarter ring period of the injection at {injection:g} s")
        errors[number] = injected - ring_period
    return errors * 1e12


def worst_abs(values):
    """Largest absolute value of values."""
    array = _waveform("values", values)
    if array.size == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(array)))
