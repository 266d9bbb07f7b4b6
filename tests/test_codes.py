import numpy as np
import pytest

from meas.codes import CODE_ORDER, codes_figures, frame_errors, level_steps
from meas.levels import level

WRITTEN = (0, 15, 0, 14, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 8, 7)


def frames(offsets_mv=None, vcoms=None):
    count = len(CODE_ORDER)
    offsets = np.zeros(count) if offsets_mv is None else np.asarray(offsets_mv) * 1e-3
    # odd frames were latched with pol low, so they are shown against the high vcom
    vcom = np.array([0.9 if k % 2 == 0 else 2.9 for k in range(count)]) if vcoms is None else np.asarray(vcoms)
    electrode = np.array([level(k) for k in WRITTEN]) + offsets
    return {"frame": np.arange(count, dtype=float), "electrode": electrode, "vcom": vcom,
            "vdac_sample": electrode.copy(), "vdac_writeoff": electrode.copy(),
            "follower_a": np.full(count, -0.45e-6), "vddp_line_a": np.full(count, -2e-6),
            "vddp_blank_a": np.full(count, -80e-6)}


SUPPLY = {"vdda_a": np.array([-16e-6]), "vddl_a": np.array([-1e-6])}


def test_ideal_channel():
    figures = codes_figures(frames(), SUPPLY, 5.0, 1.8)
    assert figures["error_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_mv"] == pytest.approx(100, abs=0.5)
    assert figures["channel_uw"] == pytest.approx(81.8)
    assert figures["follower_ua"] == pytest.approx(0.45)
    assert figures["vddp_line_ua"] == pytest.approx(2)
    assert figures["vddp_blank_ua"] == pytest.approx(80)


def test_every_level_written():
    assert sorted(set(WRITTEN)) == list(range(16))
    table = frames()
    assert np.allclose(table["electrode"], [level(k) for k in WRITTEN])
    assert np.max(np.abs(frame_errors(table))) == pytest.approx(0, abs=1e-9)


def test_vddp_worst_line_in_both_orders():
    table = frames()
    table["vddp_line_a"][2], table["vddp_line_a"][9] = -97e-6, -5e-6
    assert codes_figures(table, SUPPLY, 5.0, 1.8)["vddp_line_ua"] == pytest.approx(97)
    table["vddp_line_a"][2], table["vddp_line_a"][9] = -5e-6, -97e-6
    assert codes_figures(table, SUPPLY, 5.0, 1.8)["vddp_line_ua"] == pytest.approx(97)


def test_vddp_sign():
    table = frames()
    table["vddp_blank_a"] = -table["vddp_blank_a"]
    with pytest.raises(ValueError):
        codes_figures(table, SUPPLY, 5.0, 1.8)


def test_repeated_level_judged_by_its_worst_frame():
    # level 0 is written in frames 0 and 2; the higher of the two sets the step to level 1
    table = frames()
    table["electrode"][2] += 0.120
    assert codes_figures(table, SUPPLY, 5.0, 1.8)["min_step_mv"] == pytest.approx(-20, abs=0.5)
    table = frames()
    table["electrode"][0] += 0.120
    assert codes_figures(table, SUPPLY, 5.0, 1.8)["min_step_mv"] == pytest.approx(-20, abs=0.5)


def test_one_level_has_no_step():
    with pytest.raises(ValueError):
        level_steps(np.full(4, 1.9), np.full(4, 1.9))

def test_worst_error_in_both_orders():
    offsets = np.zeros(len(CODE_ORDER))
    offsets[3], offsets[11] = 7, -12
    first = codes_figures(frames(offsets), SUPPLY, 5.0, 1.8)
    assert first["error_max_mv"] == pytest.approx(12)
    assert first["error_worst_signed_mv"] == pytest.approx(-12)
    offsets[3], offsets[11] = -12, 7
    second = codes_figures(frames(offsets), SUPPLY, 5.0, 1.8)
    assert second["error_worst_frame"] == 3


def test_negative_image_is_caught():
    # vcom one frame out of step: every frame is judged against the wrong rail
    wrong = frames(vcoms=[2.9 if k % 2 == 0 else 0.9 for k in range(len(CODE_ORDER))])
    assert codes_figures(wrong, SUPPLY, 5.0, 1.8)["error_max_mv"] > 1000


def test_swapped_levels_show_as_negative_step():
    # frames 8 and 10 write levels 3 and 4
    table = frames()
    table["electrode"][[8, 10]] = table["electrode"][[10, 8]]
    assert codes_figures(table, SUPPLY, 5.0, 1.8)["min_step_mv"] < 0


def test_missing_frame():
    table = {name: values[:-1] for name, values in frames().items()}
    with pytest.raises(ValueError):
        frame_errors(table)


def test_supply_sign():
    with pytest.raises(ValueError):
        codes_figures(frames(), {"vdda_a": np.array([16e-6]), "vddl_a": np.array([0.0])}, 5.0, 1.8)


def test_vdac_judged_against_the_written_level():
    table = frames()
    table["vdac_sample"] = table["vdac_sample"] + 0.004
    table["vdac_writeoff"][5] += -0.009
    figures = codes_figures(table, SUPPLY, 5.0, 1.8)
    assert figures["vdac_sample_error_mv"] == pytest.approx(4)
    assert figures["vdac_writeoff_error_mv"] == pytest.approx(9)
