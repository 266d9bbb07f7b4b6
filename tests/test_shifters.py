import numpy as np
import pytest

from meas import shifters

VDD = 5.0
VDDL = 1.8
STEP = 0.1e-9
EDGE = 0.5e-9


def pulse(time, spans, level, delay=0.0, invert=False):
    """Ramped pulses of the given height, each span in us, shifted by delay (s)."""
    wave = np.zeros_like(time)
    for start, stop in spans:
        rise = start * 1e-6 + delay
        fall = stop * 1e-6 + delay
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        wave += up - down
    wave = np.clip(wave, 0, 1)
    return level * (1 - wave if invert else wave)


def bench(delays=None, wrong=None):
    """Waves of a clean run, outputs delayed per node (s) as given."""
    delays = delays or {}
    time = np.arange(0, 20e-6, STEP)
    waves = {"time": time}
    inputs = {name: [(1.0, 2.0), edges] for name, edges in shifters.EDGES.items()}
    inputs["pre"].append((11.0, 12.0))
    for name in ("sel0", "sel3", "wr", "xf"):
        inputs[name] = inputs.get(name, [(1.0, 2.0), (5.0, 8.0)])
    for name, spans in inputs.items():
        waves[f"{name}_l"] = pulse(time, spans, VDDL)
    enabled = [(3.0, 30.0)]
    for name, (x, x_b) in shifters.OUTPUTS.items():
        spans = [shifters.EDGES[name]]
        if name in ("rd", "fbsen"):
            spans = [(shifters.EDGES[name][0], 11.0), (12.0, shifters.EDGES[name][1])]
        waves[x] = pulse(time, spans, VDD, delays.get(x, 2e-9))
        if x_b is not None:
            waves[x_b] = pulse(time, spans, VDD, delays.get(x_b, 2e-9), invert=True)
    waves["en"] = pulse(time, enabled, VDD)
    waves["en_b"] = pulse(time, enabled, VDD, invert=True)
    waves["vsink"] = np.where(time > 3e-6, 1.1, 0.0)
    waves["xdut.vsink_row"] = np.where(time > 3e-6, 1.0, 0.0)
    live = pulse(time, [(5.0, 8.0), (10.0, 11.0), (12.0, 13.5)], 1.0)
    rows = pulse(time, [(5.0, 8.0)], 1.0)
    waves["nsink"] = live * waves["xdut.vsink_row"]
    waves["nsink_g"] = rows * waves["xdut.vsink_row"]
    quiet = np.where(time > 3e-6, -2.5e-6, -1e-9)
    waves["vvdda"] = quiet
    waves["vvddp"] = np.zeros_like(time)
    waves["vvddl"] = np.zeros_like(time)
    waves["vmibn"] = np.where(time > 3e-6, 1.0e-6, 0.0)
    waves["vmibp"] = np.where(time > 3e-6, 1.2e-6, 0.0)
    if wrong:
        node, start, stop = wrong
        span = (time > start * 1e-6) & (time < stop * 1e-6)
        waves[node] = np.where(span, VDD - waves[node], waves[node])
    return waves


def test_crossing_finds_rising_and_falling():
    time = np.linspace(0, 10, 11)
    wave = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert shifters.crossing(time, wave, 2.5, True, 0, 10) == pytest.approx(2.5)
    assert shifters.crossing(time, wave, 2.5, False, 0, 10) == pytest.approx(7.5)


def test_crossing_without_an_edge_raises():
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        shifters.crossing(time, np.zeros(11), 0.5, True, 0, 10)


def test_clean_bench_figures():
    result = shifters.figures(bench())
    assert result["delay_max_ns"] == pytest.approx(2.0, abs=0.05)
    assert result["skew_max_ns"] == pytest.approx(0.0, abs=0.05)
    assert result["ibn_ua"] == pytest.approx(1.0, rel=0.01)
    assert result["ibp_ua"] == pytest.approx(1.2, rel=0.01)
    assert result["idle_enabled_ua"] == pytest.approx(2.5, rel=0.01)
    assert result["idle_disabled_ua"] == pytest.approx(0.001, rel=0.01)
    assert result["state_errors"] == 0
    assert result["sink_errors"] == 0
    assert result["vsink_row_v"] == pytest.approx(1.0)


def test_sink_gate_judged_against_the_row_bias():
    # the live and global sink gates copied from the amplifier's vsink instead of the row bias
    waves = bench()
    waves["nsink"] = np.where(waves["nsink"] > 0.5, waves["vsink"], 0.0)
    waves["nsink_g"] = np.where(waves["nsink_g"] > 0.5, waves["vsink"], 0.0)
    assert shifters.figures(waves)["sink_errors"] == 3


@pytest.mark.parametrize("late, early", [("wr", "wr_b"), ("wr_b", "wr")])
def test_worst_delay_and_skew_in_either_half(late, early):
    result = shifters.figures(bench({late: 9e-9, early: 3e-9}))
    assert result["delay_max_ns"] == pytest.approx(9.0, abs=0.05)
    assert result["skew_max_ns"] == pytest.approx(6.0, abs=0.05)


def test_slowed_transfer_line_timed_apart():
    # xf_b a microsecond behind xf, as the transfer drivers make it: its own figures, the others' kept
    result = shifters.figures(bench({"xf_b": 1.1e-6}))
    assert result["xf_delay_max_ns"] == pytest.approx(1100.0, abs=0.1)
    assert result["xf_skew_max_ns"] == pytest.approx(1098.0, abs=0.1)
    assert result["delay_max_ns"] == pytest.approx(2.0, abs=0.05)


def test_transfer_line_past_its_window_raises():
    with pytest.raises(ValueError):
        shifters.figures(bench({"xf_b": 2.5e-6}))


@pytest.mark.parametrize("wrong", [("rd", 11.2, 11.8), ("en_b", 5.8, 6.2), ("xf_b", 1.4, 1.6)])
def test_wrong_state_is_counted(wrong):
    assert shifters.figures(bench(wrong=wrong))["state_errors"] == 1


def test_missing_node_raises():
    waves = bench()
    del waves["xf_b"]
    with pytest.raises(KeyError):
        shifters.figures(waves)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "shifters.dat"
    path.write_text("time v(wr)\n0 1 2\n1 2\n")
    with pytest.raises(ValueError):
        shifters.load(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        shifters.load(tmp_path / "shifters.dat")
