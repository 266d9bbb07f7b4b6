import numpy as np
import pytest

from meas import selector
from meas.data import read_table

WALK = [1, 2, 3, 2, 1, 0, 1, 2, 3]


def settled(error_lo=None, error_hi=None):
    rows = len(WALK)
    return {"time": 1e-6 + 2e-6 * np.arange(rows),
            "segment": np.array(WALK, dtype=float),
            "error_lo": np.zeros(rows) if error_lo is None else np.asarray(error_lo, dtype=float),
            "error_hi": np.zeros(rows) if error_hi is None else np.asarray(error_hi, dtype=float)}


def steps(charge_lo, charge_hi, order=(0, 1, 2, 3)):
    return {"time": 14e-6 + 3e-6 * np.arange(4),
            "segment": np.array(order, dtype=float),
            "charge_lo": np.asarray(charge_lo, dtype=float) * 1e-15,
            "charge_hi": np.asarray(charge_hi, dtype=float) * 1e-15}


def test_known_settled_error():
    error_lo = np.zeros(len(WALK))
    error_hi = np.zeros(len(WALK))
    error_lo[2] = 0.6e-3
    error_hi[5] = -0.9e-3
    figures = selector.settled_figures(settled(error_lo, error_hi))
    assert figures["settled_error_mv"] == pytest.approx(0.9, rel=1e-6)
    assert figures["settled_error_lo_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["settled_error_hi_mv"] == pytest.approx(-0.9, rel=1e-6)


def test_worst_output_in_both_orders():
    small, large = np.full(len(WALK), 0.4e-3), np.full(len(WALK), -0.7e-3)
    assert selector.settled_figures(settled(small, large))["settled_error_mv"] == pytest.approx(0.7)
    assert selector.settled_figures(settled(large, small))["settled_error_mv"] == pytest.approx(0.7)
    assert selector.settled_figures(settled(large, small))["settled_error_lo_mv"] == pytest.approx(-0.7)


def test_known_charge_steps():
    figures = selector.step_figures(steps([-0.9, -0.7, -0.15, 0.9], [-0.6, -0.2, 0.9, 1.6]))
    assert figures["step_lo_fc"] == pytest.approx(-0.9)
    assert figures["step_hi_fc"] == pytest.approx(1.6)
    assert figures["step_difference_fc"] == pytest.approx(-1.05)
    # vlo of segment m+1 against vhi of segment m: -0.1, 0.05, 0.0
    assert figures["step_twin_difference_fc"] == pytest.approx(-0.1)


def test_charge_steps_follow_segments_in_any_order():
    ordered = selector.step_figures(steps([-0.9, -0.7, -0.1, 0.9], [-0.6, -0.2, 0.9, 1.6]))
    shuffled = selector.step_figures(steps([0.9, -0.1, -0.7, -0.9], [1.6, 0.9, -0.2, -0.6], order=(3, 2, 1, 0)))
    assert shuffled == pytest.approx(ordered)


def test_walk_one_way_fails():
    table = settled()
    table["segment"] = np.array([0, 1, 2, 3, 3, 3, 3, 3, 3], dtype=float)
    with pytest.raises(ValueError):
        selector.settled_figures(table)


def test_missing_segment_fails():
    with pytest.raises(ValueError):
        selector.step_figures(steps([0, 0, 0, 0], [0, 0, 0, 0], order=(0, 1, 1, 3)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "selector_settled.txt", selector.SETTLED_COLUMNS)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "selector_steps.txt"
    path.write_text("time segment charge_lo charge_hi\n1.4e-05 0 -8.8e-16 nan\n")
    with pytest.raises(ValueError):
        read_table(path, selector.STEP_COLUMNS)
    path.write_text("time segment charge_lo charge_hi\n1.4e-05 0 -8.8e-16 x\n")
    with pytest.raises(ValueError):
        read_table(path, selector.STEP_COLUMNS)


def test_main_without_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        selector.main()
