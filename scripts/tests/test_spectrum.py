import math

import numpy as np
import pytest

from spectrum import spur_dbc

F_CARRIER = 1e9
F_REF = 100e6
TIME = np.arange(0, 200e-9, 5e-12)


def tones(lower, upper, offset=0.9):
    carrier = np.cos(2 * math.pi * F_CARRIER * TIME)
    below = lower * np.cos(2 * math.pi * (F_CARRIER - F_REF) * TIME + 0.3)
    above = upper * np.cos(2 * math.pi * (F_CARRIER + F_REF) * TIME - 1.1)
    return offset + carrier + below + above


@pytest.mark.parametrize("lower, upper", [(0.02, 0.05), (0.05, 0.02)])
def test_larger_sideband_is_reported(lower, upper):
    spur = spur_dbc(TIME, tones(lower, upper), F_CARRIER, F_REF, 20e-9, 180e-9)

    assert spur == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_window_trimmed_to_whole_reference_periods():
    # 16.7 reference periods from an odd start, so an untrimmed window would leak
    spur = spur_dbc(TIME, tones(0.02, 0.05), F_CARRIER, F_REF, 23.3e-9, 190.3e-9)

    assert spur == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_phase_modulated_square_clock():
    # A 0/1.8 V clock with 10 ps edges, delayed by 5 ps * sin(2 pi f_ref t).
    # Its fundamental is phase modulated with index beta = 2 pi f_carrier 5 ps,
    # so each sideband is J1(beta) / J0(beta) of the carrier.
    time = np.arange(0, 200e-9, 2e-12)
    delay = 5e-12 * np.sin(2 * math.pi * F_REF * time)
    phase = np.mod((time - delay) * F_CARRIER, 1.0)
    edge = 10e-12 * F_CARRIER
    value = 1.8 * np.clip(np.minimum(phase / edge, (0.5 + edge - phase) / edge), 0, 1)

    beta = 2 * math.pi * F_CARRIER * 5e-12
    ratio = (beta / 2 - beta ** 3 / 16) / (1 - beta ** 2 / 4 + beta ** 4 / 64)

    spur = spur_dbc(time, value, F_CARRIER, F_REF, 40e-9, 200e-9)

    assert spur == pytest.approx(20 * math.log10(ratio), abs=0.05)


def test_wrong_carrier_fails():
    value = np.cos(2 * math.pi * 1.3e9 * TIME)

    with pytest.raises(ValueError, match="no carrier"):
        spur_dbc(TIME, value, F_CARRIER, F_REF, 20e-9, 180e-9)


@pytest.mark.parametrize("t_start, t_stop", [(20e-9, 59e-9), (170e-9, 260e-9)])
def test_short_window_fails(t_start, t_stop):
    with pytest.raises(ValueError, match="reference periods"):
        spur_dbc(TIME, tones(0.02, 0.05), F_CARRIER, F_REF, t_start, t_stop)


def test_nan_fails():
    value = tones(0.02, 0.05)
    value[1000] = np.nan

    with pytest.raises(ValueError):
        spur_dbc(TIME, value, F_CARRIER, F_REF, 20e-9, 180e-9)
