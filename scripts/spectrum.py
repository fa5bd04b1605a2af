"""Reference spur of a clock waveform."""

import math

import numpy as np

MIN_SAMPLES_PER_PERIOD = 64
MAX_SAMPLES = 1 << 22


def _line(samples, frequency, step):
    """Peak amplitude of the single line at frequency in uniformly spaced samples."""
    phase = (2 * math.pi * frequency * step) * np.arange(samples.size)
    return 2 * abs(np.dot(samples, np.exp(-1j * phase))) / samples.size


def spur_dbc(time, value, f_carrier, f_ref, t_start, t_stop):
    """Larger of the lines at f_carrier +/- f_ref relative to the carrier line, in dBc.

    The window is the largest whole number of reference periods that starts
    at t_start (or the first sample, if later) and fits in both
    [t_start, t_stop] and the data.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if not 0 < f_ref < f_carrier:
        raise ValueError("need 0 < f_ref < f_carrier")

    # window
    start = max(t_start, time[0])
    stop = min(t_stop, time[-1])
    periods = math.floor((stop - start) * f_ref + 1e-9)
    if periods < 4:
        raise ValueError(
            f"window [{start:g}, {stop:g}] s holds {max(periods, 0)} reference periods, 4 needed")
    window = periods / f_ref

    # Resample as finely as the simulator stepped near the edges (its 10th
    # percentile step), not just 64 points a period. A clock with sharp edges
    # has strong harmonics far above the carrier, and with coarse samples their
    # sidebands alias onto the lines we measure (4 dB high with 5 ps edges).
    inside = (time >= start) & (time <= start + window)
    steps = np.diff(time[inside])
    steps = steps[steps > 0]
    count = math.ceil(MIN_SAMPLES_PER_PERIOD * f_carrier * window)
    if steps.size:
        finest = min(math.ceil(window / np.percentile(steps, 10)), MAX_SAMPLES)
        count = max(count, finest)
    step = window / count
    samples = np.interp(start + step * np.arange(count), time, value)
    samples -= samples.mean()

    # lines
    carrier = _line(samples, f_carrier, step)
    rms = math.sqrt(np.mean(samples ** 2))
    if carrier == 0 or carrier / math.sqrt(2) < 0.1 * rms:
        raise ValueError(f"no carrier at {f_carrier:g} Hz (line rms under 10 % of the waveform's)")
    spur = max(_line(samples, f_carrier - f_ref, step), _line(samples, f_carrier + f_ref, step))
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(spur / carrier))
