import numpy as np
import pytest

from power import mean_power_mw

NS = 1e-9


@pytest.mark.parametrize("sign", [-1, 1], ids=["ngspice delivering", "positive"])
def test_constant_current(sign):
    time = np.linspace(0, 10 * NS, 11)
    current = np.full(time.size, sign * 1e-3)

    assert mean_power_mw(time, current, 1.8, 2 * NS, 8 * NS) == pytest.approx(1.8, rel=1e-9)


def test_ramp_with_window_inside_samples():
    # i(vdd) falls linearly from 0 to -4 mA over 4 ns, so it averages -2 mA
    # over [1.5, 2.5] ns
    time = np.array([0, 1, 2, 3, 4]) * NS
    current = np.array([0, -1, -2, -3, -4]) * 1e-3

    assert mean_power_mw(time, current, 1.8, 1.5 * NS, 2.5 * NS) == pytest.approx(3.6, rel=1e-9)


def test_pulse_at_breakpoints():
    # -3 mA for the first quarter of the window, nothing after it
    time = np.array([0, 1, 1, 4]) * NS
    current = np.array([-3, -3, 0, 0]) * 1e-3

    assert mean_power_mw(time, current, 1.8, 0, 4 * NS) == pytest.approx(1.35, rel=1e-9)


@pytest.mark.parametrize("t_start, t_stop", [
    pytest.param(-1 * NS, 5 * NS, id="starts early"),
    pytest.param(2 * NS, 12 * NS, id="stops late"),
    pytest.param(5 * NS, 5 * NS, id="empty"),
    pytest.param(6 * NS, 5 * NS, id="reversed"),
])
def test_bad_window_fails(t_start, t_stop):
    time = np.linspace(0, 10 * NS, 11)

    with pytest.raises(ValueError):
        mean_power_mw(time, np.full(11, -1e-3), 1.8, t_start, t_stop)


@pytest.mark.parametrize("garble", ["nan", "decreasing", "short"])
def test_garbled_waveform_fails(garble):
    time = np.linspace(0, 10 * NS, 11)
    current = np.full(11, -1e-3)
    if garble == "nan":
        current[4] = np.nan
    elif garble == "decreasing":
        time[[4, 5]] = time[[5, 4]]
    else:
        current = current[:-1]

    with pytest.raises(ValueError):
        mean_power_mw(time, current, 1.8, 0, 10 * NS)
