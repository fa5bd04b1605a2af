import math

import numpy as np
import pytest

from step_compare import corrections, fit_loop_gain, step_error_pct

PS = 1e-12


def response(gain, step=100 * PS, offset=-10 * PS, cycles=20):
    """FB minus FBREF of a first-order injection loop from the stepped edge on: the stepped edge
    sees the step, the next cycle the loop's correction, which then decays by (1 - a) a cycle."""
    return [offset - step] + [offset + gain * step * (1 - gain) ** (k - 1) for k in range(1, cycles)]


# fit

@pytest.mark.parametrize("gain", [0.061, 0.17, 0.47])
def test_fit_finds_the_gain(gain):
    assert fit_loop_gain(response(gain)) == pytest.approx(gain, abs=1e-3)


def test_fit_ignores_the_stepped_edge():
    errors = response(0.17)
    errors[0] = 500 * PS

    assert fit_loop_gain(errors) == pytest.approx(0.17, abs=1e-3)


def test_no_correction_is_no_gain():
    assert fit_loop_gain([-110 * PS] + [-10 * PS] * 19) == 0.0


def test_corrections_leave_out_the_stepped_edge():
    errors = np.array(response(0.2, offset=0.0))

    np.testing.assert_allclose(corrections(errors)[:2], [0.2 * 100 * PS, 0.2 * 0.8 * 100 * PS])


def lagged(gain, lag_ns, step=100 * PS, cycles=20, period_ns=10.0, slices=100):
    """The same loop with the ring following VCTRL through a first-order lag: the error of a cycle
    is the lagged control averaged over it."""
    control, followed, errors = gain * step, 0.0, [-step]
    dt = period_ns / slices
    for _ in range(1, cycles):
        total = 0.0
        for _ in range(slices):
            followed += (control - followed) * (1 - math.exp(-dt / lag_ns))
            total += followed / slices
        errors.append(total)
        control -= gain * total
    return errors


# the comparison rule (each response with its own static offset taken out)

def test_equal_model_passes():
    assert step_error_pct(response(0.17, offset=0.0), response(0.17, offset=0.0)) < 1


def test_the_rule_reads_the_largest_correction():
    # a 10 % error on the largest correction of a lagged response is 10 %, not more
    transistor = lagged(0.25, 7.0)
    model = list(transistor)
    peak = int(np.argmax(np.abs(transistor[1:9]))) + 1
    model[peak] *= 1.10

    assert step_error_pct(transistor, model) == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("factor", [1.25, 0.75])
def test_gain_off_by_a_quarter_fails(factor):
    assert step_error_pct(response(0.17, offset=0.0), response(0.17 * factor, offset=0.0)) > 20


@pytest.mark.parametrize("factor", [1.25, 0.75])
def test_gain_off_by_a_quarter_fails_with_a_lag(factor):
    assert step_error_pct(lagged(0.25, 7.0), lagged(0.25 * factor, 7.0)) > 20


def test_model_without_the_lag_fails_against_a_lagged_loop():
    assert step_error_pct(lagged(0.25, 7.0), response(0.25, offset=0.0)) > 20


def test_order_of_a_gain_error_does_not_matter():
    high = step_error_pct(response(0.17, offset=0.0), response(0.17 * 1.25, offset=0.0))
    low = step_error_pct(response(0.17 * 1.25, offset=0.0), response(0.17, offset=0.0))

    assert high > 20 and low > 20


def test_model_with_no_loop_fails():
    assert step_error_pct(response(0.17, offset=0.0), response(0.0, offset=0.0)) == pytest.approx(100)


def test_small_gain_error_passes():
    assert step_error_pct(response(0.17, offset=0.0), response(0.17 * 1.05, offset=0.0)) < 20


def test_offset_left_in_the_model_counts():
    # 5 ps of offset against a 17 ps largest correction
    assert step_error_pct(response(0.17, offset=0.0), response(0.17, offset=5 * PS)) == pytest.approx(
        100 * 5 / 17, rel=1e-3)


def test_opposite_sign_fails():
    model = [-e for e in response(0.17, offset=0.0)]

    assert step_error_pct(response(0.17, offset=0.0), model) > 100


# bad inputs

@pytest.mark.parametrize("transistor, model", [
    pytest.param(response(0.17)[:6], response(0.17), id="transistor too short"),
    pytest.param(response(0.17), response(0.17)[:6], id="model too short"),
    pytest.param(response(0.17)[:3] + [math.nan] + response(0.17)[4:], response(0.17), id="nan"),
    pytest.param(response(0.17), [[1, 2]] * 10, id="not one sequence"),
    pytest.param([-100 * PS] + [0.0] * 19, response(0.17), id="transistor loop without correction"),
])
def test_bad_input_fails(transistor, model):
    with pytest.raises(ValueError):
        step_error_pct(transistor, model)


def test_text_fails():
    with pytest.raises(ValueError):
        step_error_pct(["a"] * 10, response(0.17))
