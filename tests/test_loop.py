import numpy as np
import pytest

from meas.amp import loop_figures
from meas.loop import check_preset_levels, follower_gm, return_ratio


def test_follower_gm_known_slope():
    # 50 nA more drain current for 5 mV more vgs is 10 uS
    assert follower_gm(0.600, 0.605, 0.50e-6, 0.55e-6) == pytest.approx(10e-6)


def test_follower_gm_rejects_wrong_sign_and_flat():
    with pytest.raises(ValueError):
        follower_gm(0.605, 0.600, 0.50e-6, 0.55e-6)
    with pytest.raises(ValueError):
        follower_gm(0.6, 0.6, 0.50e-6, 0.55e-6)
    with pytest.raises(ValueError):
        follower_gm(0.6, np.nan, 0.50e-6, 0.55e-6)


def two_pole_loop(freq, gain=1e4, first_pole=10.0, second_pole=1e6):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def node_impedances(freq, loop):
    s = 2j * np.pi * freq
    open_impedance = 1e6 / (1 + s * 1e6 * 2e-12)
    return open_impedance, open_impedance / (1 + loop)


def test_return_ratio_recovers_a_known_loop():
    freq = np.logspace(0, 8, 801)
    loop = two_pole_loop(freq)
    opened, closed = node_impedances(freq, loop)
    assert np.allclose(return_ratio(opened, closed), loop, rtol=1e-9)

    # unity crossing near 99.5 kHz, and 90 degrees less the second pole's 5.7
    crossing, margin = loop_figures(freq, return_ratio(opened, closed))
    assert crossing == pytest.approx(99.5e3, rel=0.01)
    assert margin == pytest.approx(84.3, abs=0.3)


def test_return_ratio_in_the_wrong_order_fails():
    freq = np.logspace(0, 8, 801)
    opened, closed = node_impedances(freq, two_pole_loop(freq))
    with pytest.raises(ValueError):
        loop_figures(freq, return_ratio(closed, opened))


def test_return_ratio_rejects_garbled_impedances():
    freq = np.logspace(0, 8, 801)
    opened, closed = node_impedances(freq, two_pole_loop(freq))
    with pytest.raises(ValueError):
        return_ratio(opened[:-1], closed)
    closed[3] = np.nan
    with pytest.raises(ValueError):
        return_ratio(opened, closed)
    with pytest.raises(ValueError):
        return_ratio(opened, np.zeros_like(opened))


def test_preset_levels_must_hold_when_the_loop_opens():
    check_preset_levels([1.6, 2.6, 3.6], [1.601, 2.598, 3.6])
    with pytest.raises(ValueError):
        check_preset_levels([1.6, 2.6, 3.6], [1.6, 2.65, 3.6])
    with pytest.raises(ValueError):
        check_preset_levels([1.6, 2.65, 3.6], [1.6, 2.6, 3.6])
    with pytest.raises(ValueError):
        check_preset_levels([1.6, 2.6], [1.6, 2.6])
