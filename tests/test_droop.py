import numpy as np
import pytest

from meas import droop

VDD = 5.0
GATE = 1.08


def pulse(time, start, stop, high):
    return np.where((time >= start) & (time < stop), high, 0.0)


def bench(electrode_a_loss=0.0, electrode_b_loss=0.0, c1_a_loss=0.0, c1_b_loss=0.0, transfer_step=0.0):
    time = np.unique(np.round(np.concatenate([np.arange(0, 50e-6, 0.05e-6), np.arange(50e-6, 5.4e-3, 2e-6),
                                              np.arange(5.4e-3, 5.64e-3, 0.05e-6)]), 12))
    waves = {"time": time}
    waves["xf"] = pulse(time, 11e-6, 26e-6, VDD)
    waves["wr"] = pulse(time, 1e-6, 9e-6, VDD) + pulse(time, 29e-6, 37e-6, VDD)
    waves["nsink"] = (pulse(time, 10e-6, 27e-6, GATE) + pulse(time, 28.5e-6, 37.5e-6, GATE)
                      + pulse(time, 5.4375e-3, 1.0, GATE))

    # electrodes lose their charge linearly after xf falls; a step inside the transfer is not droop
    after_transfer = np.clip((time - 26e-6) / 5.6e-3, 0.0, None)
    waves["electrode_a"] = 2.83 - electrode_a_loss * after_transfer + np.where(time < 20e-6, transfer_step, 0.0)
    waves["electrode_b"] = 0.93 + electrode_b_loss * after_transfer

    # c1 swings by up to 20 mV while the sink is off and keeps only the loss once it is on again
    sink_off = (time >= 37.5e-6) & (time < 5.4375e-3)
    swing = np.where(sink_off, np.clip((time - 37.5e-6) / 100e-6, 0.0, 1.0), 0.0)
    held = time >= 37.5e-6
    waves["c1_a"] = 1.47 + 0.02 * swing - np.where(held, c1_a_loss, 0.0)
    waves["c1_b"] = 3.40 + 0.015 * swing + np.where(held, c1_b_loss, 0.0)
    return waves


def write(path, waves):
    columns = []
    for name in droop.COLUMNS:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_known_droop_and_hold(tmp_path):
    write(tmp_path / "a.txt", bench(electrode_a_loss=0.010, electrode_b_loss=0.003,
                                    c1_a_loss=0.0007, c1_b_loss=0.0002))
    droop_mv, hold_mv, swing_mv = droop.figures(droop.load(tmp_path / "a.txt"))
    assert droop_mv == pytest.approx(10.0, abs=0.1)
    assert hold_mv == pytest.approx(0.7, abs=0.01)
    assert swing_mv == pytest.approx(19.9, abs=0.1)


def test_worst_taken_in_both_orders(tmp_path):
    write(tmp_path / "b.txt", bench(electrode_a_loss=0.003, electrode_b_loss=0.010,
                                    c1_a_loss=0.0002, c1_b_loss=0.0007))
    droop_mv, hold_mv, _ = droop.figures(droop.load(tmp_path / "b.txt"))
    assert droop_mv == pytest.approx(10.0, abs=0.1)
    assert hold_mv == pytest.approx(0.7, abs=0.01)


def test_step_before_transfer_ends_is_not_droop(tmp_path):
    write(tmp_path / "c.txt", bench(electrode_a_loss=0.002, transfer_step=0.5))
    droop_mv, _, _ = droop.figures(droop.load(tmp_path / "c.txt"))
    assert droop_mv == pytest.approx(2.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        droop.load(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    waves = bench()
    np.savetxt(tmp_path / "short.txt", np.column_stack([waves["time"], waves["xf"]]))
    with pytest.raises(ValueError):
        droop.load(tmp_path / "short.txt")
    write(tmp_path / "nan.txt", bench())
    text = (tmp_path / "nan.txt").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[7], "nan", 1)
    (tmp_path / "nan.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        droop.load(tmp_path / "nan.txt")


def test_run_without_rewrite_fails(tmp_path):
    waves = bench()
    waves["wr"] = pulse(waves["time"], 1e-6, 9e-6, VDD)
    write(tmp_path / "d.txt", waves)
    with pytest.raises(ValueError):
        droop.figures(droop.load(tmp_path / "d.txt"))
