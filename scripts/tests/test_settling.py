import numpy as np
import pytest

from settling import drift, fit_decay, window_settling


def decay(offset, amplitude, gain, cycles):
    return offset + amplitude * (1 - gain) ** np.arange(cycles)


# drift

def test_drift_of_known_exponential():
    errors = decay(-4.0, 30.0, 0.2, 40)
    window = errors[20:36]

    expected = np.mean(window[:4]) - np.mean(window[-4:])

    assert drift(window) == pytest.approx(expected, abs=1e-12)
    # 30 * 0.8^20 * (1 - 0.8^12) * (1 + 0.8 + 0.64 + 0.512) / 4
    assert drift(window) == pytest.approx(0.2377, abs=1e-3)


@pytest.mark.parametrize("amplitude", [30.0, -30.0], ids=["falling", "rising"])
def test_drift_sign_follows_the_window(amplitude):
    window = decay(5.0, amplitude, 0.2, 16)

    forward, backward = drift(window), drift(window[::-1])

    assert np.sign(forward) == np.sign(amplitude)
    assert backward == pytest.approx(-forward, abs=1e-12)


def test_drift_reads_only_the_end_cycles():
    window = np.array([1.0, 1, 1, 1, 50, -50, 3, 3, 3, 3])

    assert drift(window) == pytest.approx(-2.0, abs=1e-12)


# fit

@pytest.mark.parametrize("gain", [0.12, 0.2, 0.26])
@pytest.mark.parametrize("amplitude", [200.0, -30.0])
def test_fit_recovers_gain_and_offset(gain, amplitude):
    fit = fit_decay(decay(3.5, amplitude, gain, 30))

    assert fit["a"] == pytest.approx(gain, abs=1e-4)
    assert fit["b"] == pytest.approx(3.5, abs=1e-3)
    assert fit["amplitude"] == pytest.approx(amplitude, rel=1e-3)


def test_fit_tells_double_gain():
    slow, fast = fit_decay(decay(0.0, 30.0, 0.12, 30)), fit_decay(decay(0.0, 30.0, 0.24, 30))

    assert slow["a"] == pytest.approx(0.12, abs=1e-3)
    assert fast["a"] == pytest.approx(0.24, abs=1e-3)


def test_fit_of_overshooting_loop():
    fit = fit_decay(decay(1.0, 20.0, 1.4, 20))

    assert fit["a"] == pytest.approx(1.4, abs=1e-3)


# window

def test_window_scatter_about_fit():
    # 0.5 ps of alternating scatter on a settled loop
    errors = decay(-4.6, 30.0, 0.2, 48) + 0.5 * (-1.0) ** np.arange(48)

    settled = window_settling(errors, 32, 48)

    assert settled["scatter"] == pytest.approx(0.5, abs=0.05)
    assert settled["a"] == pytest.approx(0.2, abs=0.01)
    assert settled["b"] == pytest.approx(-4.6, abs=0.1)
    assert abs(settled["drift"]) < 0.05


def test_window_of_unsettled_loop():
    errors = decay(32.2, -200.0, 0.12, 24)

    unsettled = window_settling(errors, 14, 24)

    assert unsettled["scatter"] == pytest.approx(0.0, abs=1e-6)
    assert unsettled["drift"] == pytest.approx(np.mean(errors[14:18]) - np.mean(errors[20:24]), abs=1e-9)
    assert unsettled["drift"] < -5


# bad input

@pytest.mark.parametrize("window", [
    pytest.param([1.0] * 7, id="too few"),
    pytest.param([1.0, 2, np.nan, 4, 5, 6, 7, 8], id="nan"),
    pytest.param([1.0, 2, np.inf, 4, 5, 6, 7, 8], id="inf"),
    pytest.param([[1.0] * 8, [2.0] * 8], id="two rows"),
    pytest.param(["1.0", "2", "x", "4", "5", "6", "7", "8"], id="garbled"),
])
def test_drift_rejects(window):
    with pytest.raises(ValueError):
        drift(window)


@pytest.mark.parametrize("segment", [
    pytest.param([1.0] * 5, id="too few"),
    pytest.param([1.0, 2, 3, np.nan, 5, 6, 7, 8], id="nan"),
    pytest.param("garbled", id="garbled"),
])
def test_fit_rejects(segment):
    with pytest.raises(ValueError):
        fit_decay(segment)


@pytest.mark.parametrize("start, stop", [(-1, 10), (10, 30), (12, 12), (2.5, 10)])
def test_window_must_lie_in_segment(start, stop):
    with pytest.raises(ValueError):
        window_settling(decay(0.0, 30.0, 0.2, 20), start, stop)
