import numpy as np
import pytest

from meas import pixel_steps

VDD = 5.0
LEVELS = {"low": 0.95, "middle": 1.9, "high": 2.85}


def phase(time, windows):
    value = np.zeros_like(time)
    for start, stop in windows:
        value += VDD * np.clip((time - start) / 20e-9, 0, 1) * np.clip((stop + 20e-9 - time) / 20e-9, 0, 1)
    return value


def bench(write_steps, transfer_steps, write_off=2e-6, transfer=(4e-6, 10e-6)):
    time = np.linspace(0, 12e-6, 12001)
    waves = {"time": time, "wr": phase(time, [(-1.0, write_off)]),
             "xf": phase(time, [(-1.0, 0.5e-6), transfer])}
    for level, target in LEVELS.items():
        write_step = write_steps[level] * 1e-3
        c1 = target + 0.6 + np.where(time > write_off + 20e-9, write_step, 0.0)
        fs = c1 - 0.6
        electrode = np.where(time > transfer[1] + 20e-9, target + write_step + transfer_steps[level] * 1e-3, fs)
        waves[f"c1_{level}"] = c1
        waves[f"fs_{level}"] = fs
        waves[f"electrode_{level}"] = electrode
    return waves


def test_known_steps():
    result = pixel_steps.figures(bench({"low": -2.0, "middle": -1.0, "high": 1.0},
                                       {"low": -6.0, "middle": -3.0, "high": 0.5}))
    assert result["write_step_low_mv"] == pytest.approx(-2.0, abs=0.01)
    assert result["write_step_high_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["transfer_step_low_mv"] == pytest.approx(-6.0, abs=0.01)
    assert result["transfer_step_middle_mv"] == pytest.approx(-3.0, abs=0.01)
    assert result["error_low_mv"] == pytest.approx(-8.0, abs=0.01)
    assert result["error_high_mv"] == pytest.approx(1.5, abs=0.01)
    assert result["level_middle_v"] == pytest.approx(1.9, abs=1e-6)
    assert result["transfer_step_max_mv"] == pytest.approx(6.0, abs=0.01)


def test_worst_in_both_orders():
    first = pixel_steps.figures(bench({"low": 3.0, "middle": 0.0, "high": -1.0},
                                      {"low": 0.2, "middle": 0.0, "high": -4.0}))
    second = pixel_steps.figures(bench({"low": -1.0, "middle": 0.0, "high": 3.0},
                                       {"low": -4.0, "middle": 0.0, "high": 0.2}))
    for result in (first, second):
        assert result["write_step_max_mv"] == pytest.approx(3.0, abs=0.01)
        assert result["transfer_step_max_mv"] == pytest.approx(4.0, abs=0.01)
        assert result["error_max_mv"] == pytest.approx(5.0, abs=0.01)


def test_transfer_before_write_off_fails():
    waves = bench({"low": 0, "middle": 0, "high": 0}, {"low": 0, "middle": 0, "high": 0}, write_off=11e-6)
    with pytest.raises(ValueError):
        pixel_steps.figures(waves)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        pixel_steps.main()
    (tmp_path / "pixel_steps.txt").write_text("0 1 0 2\n1e-6 1 1e-6 2\n")
    with pytest.raises(ValueError):
        pixel_steps.main()
