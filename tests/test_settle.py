import numpy as np
import pytest

from meas.settle import check_full_scale, readback_errors, rising_edges, write_slope


def waveform(settle_error_mv):
    time = np.arange(0, 60e-6, 10e-9)
    rd = np.where(((time > 5e-6) & (time < 20e-6)) | ((time > 30e-6) & (time < 45e-6)), 5.0, 0.0)
    final = 2.0
    # exponential approach after the second program opens at 30 us, error chosen at 5 us
    tau = 5e-6 / np.log(1.0 / (settle_error_mv * 1e-3))
    sense = np.where(time > 30e-6, final - np.exp(-(time - 30e-6) / tau), final - 1.0)
    return time, sense, rd


def test_edges_found_in_order():
    time, _, rd = waveform(5)
    edges = rising_edges(time, rd, 2.5)
    assert edges == pytest.approx([5e-6, 30e-6], abs=20e-9)


def test_readback_error_sign_and_size():
    time, sense, rd = waveform(8)
    errors = readback_errors(time, sense, rd, 5.0)
    assert errors[0] == pytest.approx(-8, rel=0.05)


def test_single_program_fails():
    time, sense, rd = waveform(5)
    rd = np.where(time < 25e-6, rd, 0.0)
    with pytest.raises(ValueError):
        readback_errors(time, sense, rd, 5.0)


def test_slope():
    time = np.arange(0, 10e-6, 10e-9)
    write = np.clip((time - 2e-6) * 1.5e6, 0, 2.0)
    assert write_slope(time, write, 0, 9e-6) == pytest.approx(1.5, rel=0.02)


def test_full_scale_steps_both_ways():
    check_full_scale(np.array([0.95, 2.85, 0.95]))
    # the same level twice, or the steps in the wrong order, is not the full-scale bench
    with pytest.raises(ValueError):
        check_full_scale(np.array([2.85, 0.95, 0.95]))
    with pytest.raises(ValueError):
        check_full_scale(np.array([2.85, 0.95, 2.85]))
