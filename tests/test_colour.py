import numpy as np
import pytest

from meas.colour import CODE_ORDER, FRAME_SETS, frame_figures
from meas.levels import SETS, level

VDDL = 1.8


def frames(offsets_mv=None, sets=FRAME_SETS):
    count = len(CODE_ORDER)
    offsets = np.zeros(count) if offsets_mv is None else np.asarray(offsets_mv) * 1e-3
    # even sub-frames are latched with pol high and shown against the low vcom, odd ones inverted
    vcom = np.array([0.9 if k % 2 == 0 else 2.9 for k in range(count)])
    written = [code if k % 2 == 0 else 15 - code for k, code in enumerate(CODE_ORDER)]
    electrode = np.array([level(code, SETS[name]) for code, name in zip(written, sets)]) + offsets
    table = {"frame": np.arange(count, dtype=float), "electrode": electrode, "vcom": vcom,
             "vref0_writeoff": np.array([SETS[name][0] for name in sets]),
             "vref4_writeoff": np.array([SETS[name][4] for name in sets])}
    for name in SETS:
        table[f"{name}_writeoff"] = np.array([VDDL if chosen == name else 0.0 for chosen in sets])
    return table


def test_ideal_channel():
    figures = frame_figures(frames(), VDDL)
    assert figures["error_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["bus_error_max_mv"] == pytest.approx(0, abs=1e-9)


def test_every_set_writes_both_ends():
    for name in SETS:
        written = {code if k % 2 == 0 else 15 - code for k, code in enumerate(CODE_ORDER) if FRAME_SETS[k] == name}
        assert {0, 15} <= written


def test_error_per_colour():
    offsets = np.zeros(len(CODE_ORDER))
    offsets[4] = -7.5
    figures = frame_figures(frames(offsets), VDDL)
    assert figures["error_max_mv"] == pytest.approx(7.5)
    assert figures["error_green_mv"] == pytest.approx(-7.5)
    assert figures["error_red_mv"] == pytest.approx(0, abs=1e-9)


def test_set_out_of_order():
    with pytest.raises(ValueError, match="sets in force"):
        frame_figures(frames(sets=("red", "blue", "green") * 3), VDDL)


def test_two_sets_at_write_off():
    table = frames()
    table["blue_writeoff"][0] = VDDL
    with pytest.raises(ValueError, match="set selects"):
        frame_figures(table, VDDL)
