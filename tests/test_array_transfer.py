import numpy as np
import pytest

from meas.array_transfer import check_flat_field, headroom, main, nsink_errors, swing_errors, transfers
from meas.levels import level

VDD = 5.0
US = 1e-6


def table(vcoms, offsets_mv):
    targets = [level(0) if vcom < 1.9 else 3.8 - level(0) for vcom in vcoms]
    return {"frame": np.arange(float(len(vcoms))), "electrode": np.array(targets) + np.asarray(offsets_mv) * 1e-3,
            "vcom": np.array(vcoms, dtype=float)}


def test_swing_errors_rise_then_fall():
    rise, fall = swing_errors(table([0.9, 2.9, 0.9], [9.0, 4.0, -6.0]))
    assert rise == pytest.approx(4.0)
    assert fall == pytest.approx(-6.0)


def test_swing_errors_fall_then_rise():
    rise, fall = swing_errors(table([2.9, 0.9, 2.9], [9.0, 4.0, -6.0]))
    assert rise == pytest.approx(-6.0)
    assert fall == pytest.approx(4.0)


def test_no_full_swing_fails():
    with pytest.raises(ValueError):
        swing_errors(table([0.9, 0.9, 0.9], [0, 0, 0]))


def pulses(time, spans):
    return np.where(np.any([(time >= a * US) & (time < b * US) for a, b in spans], axis=0), VDD, 0.0)


def waves(live_mv=0.0, rest_mv=0.0, load_offset_v=0.0):
    """Two lines, each followed by a transfer; the gates sit at 1.08 V in program, offset at transfer."""
    time = np.arange(0, 100e-6, 10e-9)
    rd = pulses(time, [(5, 18), (50, 63)])
    sink = pulses(time, [(20, 37), (65, 82)])
    xf = pulses(time, [(21, 36), (66, 81)])
    transfer = sink > 0
    live = np.where(transfer, 1.08 + live_mv * 1e-3, np.where(rd > 0, 1.08, 0.0))
    rest = np.where(transfer, 1.08 + rest_mv * 1e-3, 0.0)
    c1 = np.where(time < 40e-6, 1.9, 3.8)
    return {"time": time, "sink_gate": live, "rest_gate": rest, "vddp_far": np.full_like(time, 4.9),
            "c1_live": c1, "c1_load_near": c1 + load_offset_v, "c1_load_far": c1, "sink": sink, "xf": xf, "rd": rd}


def test_transfers_found_after_each_line():
    windows = transfers(waves())
    assert len(windows) == 2
    program, start, end = windows[1]
    assert program == pytest.approx(62.8 * US, abs=0.02 * US)
    assert start == pytest.approx(65 * US, abs=0.02 * US)
    assert end == pytest.approx(81 * US, abs=0.02 * US)


def test_nsink_worst_of_live_and_rest_both_orders():
    data = waves(live_mv=2.0, rest_mv=-3.0)
    settle, at_xf_off = nsink_errors(data, transfers(data))
    assert settle == pytest.approx(-3.0, abs=0.01)
    assert at_xf_off == pytest.approx(-3.0, abs=0.01)
    data = waves(live_mv=-3.0, rest_mv=2.0)
    settle, _ = nsink_errors(data, transfers(data))
    assert settle == pytest.approx(-3.0, abs=0.01)


def test_nsink_still_charging_at_3us():
    data = waves()
    time = data["time"]
    for start in (20 * US, 65 * US):
        ramp = (time >= start) & (time < start + 4 * US)
        data["rest_gate"][ramp] = 1.08 * (time[ramp] - start) / (4 * US)
    settle, at_xf_off = nsink_errors(data, transfers(data))
    assert settle == pytest.approx(-270.0, rel=0.01)
    assert at_xf_off == pytest.approx(0.0, abs=0.01)


def test_headroom_at_the_same_instant():
    data = waves()
    data["vddp_far"][3000] = 4.3
    data["c1_load_far"][7000] = 3.9
    margin, low, high = headroom(data)
    assert low == pytest.approx(4.3)
    assert high == pytest.approx(3.9)
    # vddp dips at 30 us, where c1 is 1.9 V; the least margin is at 70 us, 4.9 V over 3.9 V
    assert margin == pytest.approx(1.0)
    data["vddp_far"][7000] = 4.2
    assert headroom(data)[0] == pytest.approx(0.3)


def test_field_not_flat_fails():
    data = waves(load_offset_v=0.3)
    with pytest.raises(ValueError):
        check_flat_field(data, transfers(data))


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        main()
    (tmp_path / "array_frames.txt").write_text("frame electrode vcom\n0 0.95 0.9\n1 2.85 2.9\n2 0.95 0.9\n")
    (tmp_path / "array_wave.txt").write_text("0 1 0 2\n1e-9 nan 1e-9 2\n")
    with pytest.raises(ValueError):
        main()
