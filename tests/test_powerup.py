import numpy as np
import pytest

from meas import powerup
from meas.levels import level

VDD = 5.0
STEP = 5e-9


def pulse(time, start, stop, high=VDD):
    return np.where((time >= start) & (time < stop), high, 0.0)


def bench(pre=(), read=(), read_b=(), transfer=(), write=(), errors_mv=(0.0, 0.0), extra_transfer=False):
    """Two parts of 100 us: rails up, enable from 40 us, one transfer ending at 80 us."""
    time = np.arange(0, 200e-6 + STEP / 2, STEP)
    waves = {"time": time}
    rails = pulse(time, 5e-6, 95e-6) + pulse(time, 105e-6, 1.0)
    waves["vdda"] = rails
    waves["vddp"] = rails.copy()
    waves["vddl"] = rails * 1.8 / VDD
    waves["enable"] = pulse(time, 40e-6, 90e-6) + pulse(time, 140e-6, 1.0)
    for rail in ("vdda", "vddp", "vddl"):
        waves[f"i_{rail}"] = np.full_like(time, -2e-6)
    for name in ("pre", "rd", "fb_sen", "xf", "wr"):
        waves[name] = np.zeros_like(time)
    for name in ("rd_b", "fb_sen_b", "xf_b", "wr_b"):
        waves[name] = rails.copy()
    for start, stop in pre:
        waves["pre"] += pulse(time, start, stop)
    for start, stop in read:
        waves["rd"] += pulse(time, start, stop)
    for start, stop in read_b:
        waves["rd_b"] -= pulse(time, start, stop)
    for start, stop in write:
        waves["wr"] += pulse(time, start, stop)
    xf_pulses = [(65e-6, 80e-6), (165e-6, 180e-6)] + ([(20e-6, 22e-6)] if extra_transfer else [])
    for start, stop in list(transfer) + xf_pulses:
        waves["xf"] += pulse(time, start, stop)
    # part a shows code 0 against the low vcom, part b code 15 against the high one
    waves["vcom"] = np.where(time < 100e-6, 0.9, 2.9)
    waves["electrode"] = np.where(time < 100e-6, level(0) + errors_mv[0] * 1e-3,
                                  3.8 - level(15) + errors_mv[1] * 1e-3)
    return waves


def test_positive_runs_of_a_known_margin():
    time = np.linspace(0, 10, 1001)
    margin = np.maximum(1 - np.abs(time - 3), 1.5 - np.abs(time - 7)) - 0.5
    runs = powerup.positive_runs(time, margin)
    assert runs == pytest.approx([1.0, 2.0], abs=1e-6)
    assert powerup.positive_runs(time, margin[::-1]) == pytest.approx([2.0, 1.0], abs=1e-6)
    assert powerup.positive_runs(time, -np.ones_like(time)) == []


def test_clean_power_up():
    figures = powerup.figures(bench(pre=[(50e-6, 54e-6)], read=[(55e-6, 60e-6)], write=[(50e-6, 60e-6)]))
    assert figures["overlap_pre_read_ns"] == 0
    assert figures["overlap_transfer_write_ns"] == 0
    assert figures["phase_on_enable_low_ns"] == 0
    assert figures["peak_vdda_ua"] == pytest.approx(2.0)
    assert figures["first_code_error_mv"] == pytest.approx(0, abs=1e-9)


def test_overlap_in_both_orders():
    early = powerup.figures(bench(pre=[(50e-6, 53e-6)], read=[(52e-6, 60e-6)]))
    assert early["overlap_pre_read_ns"] == pytest.approx(1000, abs=2 * STEP * 1e9)
    late = powerup.figures(bench(pre=[(52e-6, 60e-6)], read=[(50e-6, 53e-6)]))
    assert late["overlap_pre_read_ns"] == pytest.approx(1000, abs=2 * STEP * 1e9)
    assert late["overlap_pre_sense_ns"] == 0


def test_p_half_counts_by_its_drive_below_the_rail():
    figures = powerup.figures(bench(pre=[(50e-6, 54e-6)], read_b=[(53.5e-6, 60e-6)]))
    assert figures["overlap_pre_read_ns"] == pytest.approx(500, abs=2 * STEP * 1e9)


def test_phase_while_enable_low_and_the_longest_overlap():
    figures = powerup.figures(bench(transfer=[(10e-6, 12e-6)], write=[(11e-6, 11.2e-6), (120e-6, 125e-6)],
                                    pre=[(120e-6, 122e-6)]))
    assert figures["overlap_transfer_write_ns"] == pytest.approx(200, abs=2 * STEP * 1e9)
    assert figures["phase_on_enable_low_ns"] == pytest.approx(2000 + 5000, abs=4 * STEP * 1e9)


def test_peak_is_the_largest_window_average():
    time = np.arange(0, 20e-6, STEP)
    current = np.full_like(time, 10e-6) + pulse(time, 5e-6, 5.5e-6, 1e-3)
    assert powerup.peak_average(time, current) == pytest.approx(510e-6, rel=0.02)
    current = current + pulse(time, 12e-6, 13.5e-6, 0.6e-3)
    assert powerup.peak_average(time, current) == pytest.approx(610e-6, rel=0.02)
    low = time < 8e-6
    assert powerup.peak_average(time, current, mask=low) == pytest.approx(510e-6, rel=0.02)


def test_rail_current_sign():
    waves = bench()
    waves["i_vddp"] = np.where(waves["time"] > 150e-6, -120e-6, 0.0)
    assert powerup.figures(waves)["peak_vddp_ua"] == pytest.approx(120, rel=0.01)


def test_first_code_errors_in_both_orders():
    assert powerup.first_code_errors(bench(errors_mv=(6.0, -13.0))) == pytest.approx([6.0, -13.0], abs=1e-6)
    assert powerup.figures(bench(errors_mv=(-13.0, 6.0)))["first_code_error_mv"] == pytest.approx(13.0)


def test_transfer_while_enable_low_is_no_first_code():
    assert powerup.first_code_errors(bench(extra_transfer=True)) == pytest.approx([0, 0], abs=1e-6)


def test_missing_transfer_fails():
    waves = bench()
    waves["xf"] = np.where(waves["time"] > 100e-6, 0.0, waves["xf"])
    with pytest.raises(ValueError):
        powerup.first_code_errors(waves)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        powerup.main()
    (tmp_path / "powerup.txt").write_text("0 1 2\n1 x 3\n")
    with pytest.raises(ValueError):
        powerup.main()


def test_p_gates_trailing_a_low_rail_are_not_judged():
    waves = bench()
    time = waves["time"]
    # the rails ramp from 5 us; every p gate stays at 0 until the rail reaches 1 V, and xf_b until 2 V
    ramp = np.clip((time - 5e-6) / 20e-6, 0.0, 1.0) * VDD * (time < 95e-6) + waves["vdda"] * (time >= 95e-6)
    waves["vdda"], waves["vddp"] = ramp, ramp.copy()
    for name in ("rd_b", "fb_sen_b", "wr_b"):
        waves[name] = np.where(ramp < 1.0, 0.0, ramp)
    assert powerup.figures(waves)["phase_on_enable_low_ns"] == 0
    waves["xf_b"] = np.where(ramp < 2.0, 0.0, ramp)
    waves["wr_b"] = np.where(ramp < 2.0, 0.0, ramp)
    figures = powerup.figures(waves)
    # judged from 1.5 V (11 us) until the gates follow at 2 V (13 us)
    assert figures["overlap_transfer_write_ns"] == pytest.approx(2000, abs=2 * STEP * 1e9)


def test_row_phase_counts_with_vddp_up_and_vdda_down():
    waves = bench()
    time = waves["time"]
    # part b: vddp up 10 us ahead of vdda, the transfer and write lines driven high meanwhile
    waves["vdda"] = np.where((time >= 100e-6) & (time < 115e-6), 0.0, waves["vdda"])
    waves["xf"] += pulse(time, 108e-6, 111e-6)
    waves["wr"] += pulse(time, 109e-6, 110e-6)
    figures = powerup.figures(waves)
    assert figures["phase_on_enable_low_ns"] == pytest.approx(3000, abs=2 * STEP * 1e9)
    assert figures["overlap_transfer_write_ns"] == pytest.approx(1000, abs=2 * STEP * 1e9)
    # the pre-discharge runs on vdda, so it is not judged while vdda is down
    waves = bench()
    waves["vdda"] = np.where((time >= 100e-6) & (time < 115e-6), 0.0, waves["vdda"])
    waves["pre"] += pulse(time, 108e-6, 111e-6)
    assert powerup.figures(waves)["phase_on_enable_low_ns"] == 0
