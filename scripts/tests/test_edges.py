import numpy as np
import pytest

from edges import crossings, injected_error_ps, lock_error_ps, worst_abs

PS = 1e-12
NS = 1e-9


# crossings

def test_crossings_interpolate():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    value = np.array([0, 1, 0, 0.5, 1, 0]) * 1.8

    np.testing.assert_allclose(crossings(time, value, 0.9, "rise"), [0.5 * NS, 3 * NS])
    np.testing.assert_allclose(crossings(time, value, 0.9, "fall"), [1.5 * NS, 4.5 * NS])
    np.testing.assert_allclose(crossings(time, value, 0.45, "rise"), [0.25 * NS, 2.5 * NS])


def test_sample_on_level_counts_once():
    time = np.arange(7) * NS
    value = np.array([0, 0.9, 0.9, 1.8, 0.9, 0, 0])

    np.testing.assert_allclose(crossings(time, value, 0.9, "rise"), [1 * NS])
    np.testing.assert_allclose(crossings(time, value, 0.9, "fall"), [4 * NS])


def test_crossing_at_breakpoint():
    time = np.array([0, 1, 1, 2]) * NS
    value = np.array([0, 0, 1.8, 1.8])

    np.testing.assert_allclose(crossings(time, value, 0.9, "rise"), [1 * NS])


@pytest.mark.parametrize("time, value, direction", [
    pytest.param([0, 1, 2], [0, 1, 0], "up", id="direction"),
    pytest.param([0, 1, 2], [0, 1], "rise", id="lengths"),
    pytest.param([0, 1, 2], [0, np.nan, 0], "rise", id="nan"),
])
def test_crossings_reject(time, value, direction):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, direction)


# lock error

T_REF = 10 * NS
FBREF = 3 * NS + T_REF * np.arange(20)
T_END = 200 * NS


def fb_edges(errors_ps):
    return FBREF + np.asarray(errors_ps) * PS


def settled_errors(worst_at):
    # 80 ps before the window, small errors of both signs inside it
    errors = [80.0] * 4 + [4, -6, 9, 12, -3, 30, 2, -11, 5, 7, -8, 1, 6, -2, 3, -4]
    errors[worst_at] = -37.0
    return errors


@pytest.mark.parametrize("worst_at", [4, 19], ids=["worst first", "worst last"])
def test_lock_error_is_worst_magnitude(worst_at):
    fb = fb_edges(settled_errors(worst_at))

    assert lock_error_ps(fb, FBREF, T_END) == pytest.approx(37.0, abs=1e-6)


def test_lock_error_window_is_last_cycles():
    fb = fb_edges(settled_errors(4))

    assert lock_error_ps(fb, FBREF, T_END, cycles=4) == pytest.approx(6.0, abs=1e-6)


def test_lock_error_pairs_nearest_fbref():
    fb = fb_edges(settled_errors(19))

    # a spare FBREF edge with no FB edge is not an armed injection
    fbref = np.sort(np.append(FBREF, FBREF[10] + 4 * NS))

    assert lock_error_ps(fb, fbref, T_END) == pytest.approx(37.0, abs=1e-6)


def test_lock_error_needs_enough_injections():
    fb = np.delete(fb_edges(settled_errors(4)), 10)

    with pytest.raises(ValueError, match="armed injections"):
        lock_error_ps(fb, FBREF, T_END)


def test_lock_error_rejects_distant_pair():
    fb = fb_edges(settled_errors(4))
    fbref = np.delete(FBREF, 12)

    with pytest.raises(ValueError, match="half a reference period"):
        lock_error_ps(fb, fbref, T_END)


def test_lock_error_rejects_nan():
    fb = fb_edges(settled_errors(4))
    fb[15] = np.nan

    with pytest.raises(ValueError):
        lock_error_ps(fb, FBREF, T_END)


# injected cycle error

def mux_from_periods(periods_ps):
    return np.concatenate(([0.0], np.cumsum(periods_ps))) * PS


def test_injected_error_against_previous_cycles():
    # Edge 5 ends a 1040 ps cycle after 1000, 1010 and 1020 ps (mean 1010),
    # and edge 9 a 970 ps cycle after 990, 1000 and 1010 ps. The 1200 ps
    # first cycle must stay out of the mean.
    mux = mux_from_periods([1200, 1000, 1010, 1020, 1040, 990, 1000, 1010, 970])
    injections = [mux[5] + 3 * PS, mux[9] - 5 * PS]

    errors = injected_error_ps(mux, injections, 4)

    np.testing.assert_allclose(errors, [30.0, -30.0], atol=1e-6)


def test_injected_error_from_square_wave():
    # ring of 1 ns cycles with 20 ps edges, every eighth cycle 30 ps long
    n = 8
    periods = np.full(6 * n, 1000.0)
    periods[n - 1::n] += 30
    rising = mux_from_periods(periods)
    corners = np.sort(np.concatenate((rising, rising + 20 * PS, rising + 500 * PS,
                                      rising + 520 * PS)))
    level = np.tile([0.0, 1.8, 1.8, 0.0], rising.size)
    time = np.concatenate(([-100 * PS], corners))
    value = np.concatenate(([0.0], level))

    mux = crossings(time, value, 0.9, "rise")
    injections = rising[n::n] + 2 * PS

    errors = injected_error_ps(mux, injections, n)

    assert errors.size == 6
    np.testing.assert_allclose(errors, 30.0, atol=1e-3)


@pytest.mark.parametrize("injections, n", [
    pytest.param([], 4, id="no injections"),
    pytest.param("early", 4, id="too few edges before"),
    pytest.param("midway", 4, id="no edge near"),
    pytest.param("late", 1, id="n below 2"),
])
def test_injected_error_rejects(injections, n):
    mux = mux_from_periods([1000] * 12)
    chosen = {"early": [mux[3]], "midway": [mux[8] + 500 * PS], "late": [mux[8]]}
    if isinstance(injections, str):
        injections = chosen[injections]

    with pytest.raises(ValueError):
        injected_error_ps(mux, injections, n)


def test_injected_error_rejects_nan():
    mux = mux_from_periods([1000] * 12)
    mux[4] = np.nan

    with pytest.raises(ValueError):
        injected_error_ps(mux, [mux[8]], 4)


# worst

@pytest.mark.parametrize("values", [[-7, 3, 5], [3, 5, -7], [7.0], [2, -6.5, 7]])
def test_worst_abs(values):
    assert worst_abs(values) == 7.0


def test_worst_abs_rejects_empty():
    with pytest.raises(ValueError):
        worst_abs([])
