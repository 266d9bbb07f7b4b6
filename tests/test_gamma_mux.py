import numpy as np
import pytest

from meas import gamma_mux
from meas.data import read_table

VDD = 5.0
VDDL = 1.8
STEP = 1e-9
GAP = 250e-9
LEVELS = np.array([[0.9, 1.3, 1.9, 2.5, 2.9],
                   [1.1, 1.45, 1.9, 2.35, 2.7],
                   [1.3, 1.6, 1.9, 2.2, 2.5]])
# red from reset, then green, blue, red, blue, green, red, one set every 2.5 us
ORDER = ("red", "green", "blue", "red", "blue", "green", "red")


def levels_table():
    sets, lines = np.meshgrid(np.arange(3), np.arange(5), indexing="ij")
    return {"set": sets.ravel().astype(float), "line": lines.ravel().astype(float), "level": LEVELS.ravel()}


def on_table(resistance=30.0, start=0.9, stop=2.9, step=0.01):
    line = np.arange(start, stop + step / 2, step)
    table = {"time": line, "line": line, "source": line - 5e-3}
    for name in gamma_mux.ON_COLUMNS[2:]:
        table[name] = np.full_like(line, 5e-3 / resistance)
    return table


def waves(order=ORDER, late_off=0.0, settle_error=0.0, delay=3e-9):
    """Selects stepped through the order, each gate line an ideal copy of its select after a delay."""
    time = np.arange(0, 2.5e-6 * len(order) + 2e-6, STEP)
    data = {"time": time}
    periods = [(0.5e-6 if index == 0 else 2.5e-6 * index + GAP, 2.5e-6 * (index + 1))
               for index in range(len(order))]
    periods[-1] = (periods[-1][0], time[-1] + 1.0)
    selects = {name: np.zeros_like(time) for name in gamma_mux.SETS}
    gates = {name: np.zeros_like(time) for name in gamma_mux.SETS}
    for name, (start, stop) in zip(order, periods):
        selects[name][(time >= start) & (time < stop)] = VDDL
        gates[name][(time >= start + delay) & (time < stop + delay + late_off)] = VDD
    far = np.zeros((5, len(time)))
    for name, (start, _) in zip(order, periods):
        far[:, time >= start] = LEVELS[gamma_mux.SETS.index(name)][:, None] + settle_error
    for name in gamma_mux.SETS:
        data[f"set_{name}"] = selects[name]
        data[f"on_{name}"] = gates[name]
        data[f"on_{name}_b"] = VDD - gates[name]
    for line in range(5):
        data[f"vref{line}"] = far[line]
        data[f"far{line}"] = far[line]
    return data


def leak_table(currents=None, all_three=True):
    cases = [(1, 0, 0), (0, 1, 0), (0, 0, 1)] + ([(1, 1, 1)] if all_three else [])
    rows = [(*case, index, line) for case in cases for index in range(3) for line in range(5)]
    rows = np.array(rows, dtype=float)
    current = np.full(len(rows), -5e-12) if currents is None else np.asarray(currents, dtype=float)
    return {"red": rows[:, 0], "green": rows[:, 1], "blue": rows[:, 2], "set": rows[:, 3],
            "line": rows[:, 4], "current": current}


def test_levels_in_order_of_sets_and_lines():
    levels = gamma_mux.levels_by_set(levels_table())
    assert levels[1, 3] == pytest.approx(2.35)
    assert levels[2, 0] == pytest.approx(1.3)


def test_levels_missing_a_line_fail():
    table = levels_table()
    table = {name: values[:-1] for name, values in table.items()}
    with pytest.raises(ValueError):
        gamma_mux.levels_by_set(table)


def test_known_on_resistance():
    table = on_table()
    table["blue3"] = 5e-3 / np.linspace(30.0, 45.0, len(table["line"]))
    assert gamma_mux.on_figures(table)["on_resistance_max_ohm"] == pytest.approx(45.0)


def test_on_resistance_outside_the_range_is_not_judged():
    table = on_table(start=0.5, stop=3.3)
    table["red0"][table["line"] < 0.85] = 5e-3 / 500.0
    assert gamma_mux.on_figures(table)["on_resistance_max_ohm"] == pytest.approx(30.0)


def test_coarse_or_short_sweep_fails():
    with pytest.raises(ValueError):
        gamma_mux.on_figures(on_table(step=0.1))
    with pytest.raises(ValueError):
        gamma_mux.on_figures(on_table(stop=2.5))


def test_switch_without_current_fails():
    table = on_table()
    table["green2"][40] = 0.0
    with pytest.raises(ValueError):
        gamma_mux.on_figures(table)


def test_set_changes_name_the_old_set():
    changes = gamma_mux.set_changes(waves())
    assert [(gamma_mux.SETS[new], old if old is None else gamma_mux.SETS[old]) for _, new, old in changes] == [
        ("red", None), ("green", "red"), ("blue", "green"), ("red", "blue"),
        ("blue", "red"), ("green", "blue"), ("red", "green")]


def test_break_before_make_has_no_overlap():
    assert gamma_mux.overlap_figures(waves(), LEVELS)["overlap_ns"] == 0.0


def test_late_turn_off_counts_as_overlap():
    # each old set's gates fall 300 ns late, 50 ns into the new set's, at each of the six changes
    figures = gamma_mux.overlap_figures(waves(late_off=300e-9), LEVELS)
    assert figures["overlap_ns"] == pytest.approx(6 * 50.0, abs=2.0)


def test_gate_near_the_line_counts_as_conducting():
    data = waves()
    # the red nmos gate rests 0.1 V above the lowest line instead of at vss, under its threshold
    data["on_red"] = np.maximum(data["on_red"], 1.0)
    figures = gamma_mux.overlap_figures(data, LEVELS)
    assert figures["overlap_ns"] > 1e3


def test_set_that_never_turns_on_fails():
    data = waves()
    data["on_green"][:] = 0.0
    data["on_green_b"][:] = VDD
    with pytest.raises(ValueError):
        gamma_mux.overlap_figures(data, LEVELS)


def test_known_settling_error():
    assert gamma_mux.settle_figures(waves(settle_error=0.4e-3), LEVELS)["settle_mv"] == pytest.approx(0.4)


def test_settling_against_the_new_set():
    data = waves()
    # after the change to blue the line stays at green's level
    blue_start = 5e-6 + GAP
    stay = (data["time"] >= blue_start) & (data["time"] < 7.5e-6)
    data["far0"][stay] = LEVELS[1, 0]
    assert gamma_mux.settle_figures(data, LEVELS)["settle_mv"] == pytest.approx(200.0)


def test_run_without_every_forward_change_fails():
    with pytest.raises(ValueError):
        gamma_mux.settle_figures(waves(order=("red", "green", "red", "green")), LEVELS)


def test_run_without_a_change_back_fails():
    with pytest.raises(ValueError):
        gamma_mux.settle_figures(waves(order=("red", "green", "blue", "red", "green")), LEVELS)


def test_known_leak():
    currents = np.full(60, -5e-12)
    currents[37] = 3e-9
    assert gamma_mux.leak_figures(leak_table(currents))["enable_low_leak_ua"] == pytest.approx(3e-3)


def test_leak_takes_the_magnitude():
    currents = np.full(60, 1e-12)
    currents[5] = -4e-9
    assert gamma_mux.leak_figures(leak_table(currents))["enable_low_leak_ua"] == pytest.approx(4e-3)


def test_leak_without_a_set_alone_fails():
    table = leak_table()
    table["green"][15:30] = 0.0
    with pytest.raises(ValueError):
        gamma_mux.leak_figures(table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "gamma_mux_leak.txt", gamma_mux.LEAK_COLUMNS)


@pytest.mark.parametrize("deck", ["switching", "dc", "on"])
def test_main_without_run_folder_fails(monkeypatch, tmp_path, deck):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        gamma_mux.main([deck])


def test_main_needs_its_deck():
    with pytest.raises(SystemExit):
        gamma_mux.main(["both"])


def interlock_table(cases=((1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 1, 1)), current=-5e-12):
    rows = np.array([(*case, index, line) for case in cases for index in range(3) for line in range(5)], dtype=float)
    return {"red": rows[:, 0], "green": rows[:, 1], "blue": rows[:, 2], "set": rows[:, 3],
            "line": rows[:, 4], "current": np.full(len(rows), current)}


def test_known_interlock_leak():
    table = interlock_table()
    table["current"][7] = 2e-9
    assert gamma_mux.interlock_figures(table)["interlock_leak_ua"] == pytest.approx(2e-3)


def test_interlock_without_every_pair_fails():
    with pytest.raises(ValueError, match="pair"):
        gamma_mux.interlock_figures(interlock_table(cases=((1, 1, 0), (1, 1, 1))))


def test_interlock_with_a_set_alone_fails():
    with pytest.raises(ValueError, match="pair"):
        gamma_mux.interlock_figures(interlock_table(cases=((1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 0, 0))))
