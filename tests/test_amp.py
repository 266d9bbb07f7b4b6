import numpy as np
import pytest

from meas.amp import edge_slew, gain_db, loop_figures, mean_between, read_complex


def two_pole_loop(freq, dc_gain, dominant_hz, second_hz):
    s = 1j * freq
    return dc_gain / ((1 + s / dominant_hz) * (1 + s / second_hz))


def test_loop_figures_known_two_pole():
    freq = np.logspace(0, 8, 801)
    loop = two_pole_loop(freq, 1e5, 2.0, 1e6)
    crossing, margin = loop_figures(freq, loop)

    # unity near 200 kHz, where the second pole costs atan(0.2)
    assert crossing == pytest.approx(196e3, rel=0.02)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(crossing / 1e6)), abs=0.5)


def test_loop_figures_second_pole_at_crossing():
    freq = np.logspace(0, 8, 801)
    loop = two_pole_loop(freq, 1e5, 10.0, 1e6)
    _, margin = loop_figures(freq, loop)
    assert 45 < margin < 60


def test_loop_figures_wrong_sign_reads_low():
    freq = np.logspace(0, 8, 801)
    loop = two_pole_loop(freq, 1e5, 2.0, 1e6)
    _, margin = loop_figures(freq, -loop)
    assert margin < -60


def test_loop_figures_rejects_bad_input():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(ValueError):
        loop_figures(freq, np.full(freq.size, 10.0 + 0j))
    with pytest.raises(ValueError):
        loop_figures(freq, np.full(freq.size, 0.5 + 0j))
    with pytest.raises(ValueError):
        loop_figures(freq[::-1], two_pole_loop(freq, 1e5, 2.0, 1e6))


def test_gain_db():
    assert gain_db([1e5 + 0j, 10]) == pytest.approx(100)
    with pytest.raises(ValueError):
        gain_db([])


def ramp_record(start, stop, slope_v_per_us, edge_at, end):
    time = np.linspace(0, end, 20001)
    ramp = start + np.sign(stop - start) * slope_v_per_us * 1e6 * (time - edge_at)
    ramp = np.where(time < edge_at, start, ramp)
    low, high = sorted((start, stop))
    return time, np.clip(ramp, low, high)


def test_edge_slew_rise_and_fall():
    time, voltage = ramp_record(1.4, 3.3, 1.5, 2e-6, 10e-6)
    assert edge_slew(time, voltage, 2e-6, 9e-6) == pytest.approx(1.5, rel=0.01)

    time, voltage = ramp_record(3.3, 1.4, 0.6, 2e-6, 10e-6)
    assert edge_slew(time, voltage, 2e-6, 9e-6) == pytest.approx(0.6, rel=0.01)


def test_edge_slew_rejects_flat_or_outside():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        edge_slew(time, np.full(time.size, 2.0), 1e-6, 9e-6)
    with pytest.raises(ValueError):
        edge_slew(time, np.linspace(0, 2, time.size), 1e-6, 12e-6)


def test_mean_between():
    time = np.linspace(0, 1e-5, 101)
    current = np.where(time < 5e-6, 10e-6, 20e-6)
    assert mean_between(time, current, 1e-6, 4e-6) == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        mean_between(time, current, 9e-6, 2e-5)



def test_read_complex(tmp_path):
    path = tmp_path / "loop"
    rows = [[1.0, 2.0, 3.0, 1.0, 4.0, 5.0], [10.0, 6.0, 7.0, 10.0, 8.0, 9.0]]
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows))
    data = read_complex(path, ["a", "b"])
    assert data["a"][1] == 6 + 7j
    assert data["b"][0] == 4 + 5j

    with pytest.raises(ValueError):
        read_complex(path, ["a"])
    path.write_text("1 2 x\n")
    with pytest.raises(ValueError):
        read_complex(path, ["a"])
    with pytest.raises(FileNotFoundError):
        read_complex(tmp_path / "missing", ["a"])
