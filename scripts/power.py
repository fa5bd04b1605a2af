"""Mean supply power over a window."""

import numpy as np


def mean_power_mw(time, current, vdd, t_start, t_stop):
    """Mean of vdd * |current| (mW) over [t_start, t_stop], by the trapezoidal rule.

    current is the supply source's current in A as ngspice gives it, i(vdd),
    which is negative while the source delivers power. The magnitude is
    taken, so a current of either sign counts as drawn power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if not np.isfinite(vdd):
        raise ValueError("vdd must be finite")
    if not t_stop > t_start:
        raise ValueError(f"empty window [{t_start:g}, {t_stop:g}] s")

    # Allow the window to overrun the data by a part in a million, because a
    # stop time taken from the deck can differ from the last printed point by
    # rounding.
    slack = 1e-6 * (t_stop - t_start)
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise ValueError(
            f"window [{t_start:g}, {t_stop:g}] s is outside the data "
            f"[{time[0]:g}, {time[-1]:g}] s")
    start = max(t_start, time[0])
    stop = min(t_stop, time[-1])
    if not stop > start:
        raise ValueError(f"window [{t_start:g}, {t_stop:g}] s holds no data")

    # window samples
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, current)
    window_current = np.concatenate(([ends[0]], current[inside], [ends[1]]))

    power = vdd * np.abs(window_current)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))
    return float(energy / (stop - start)) * 1e3
