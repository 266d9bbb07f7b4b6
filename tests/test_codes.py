import numpy as np
import pytest

from meas.codes import (CODE_ORDER, POWER_COLUMNS, SUPPLY_BLOCKS, codes_figures, frame_errors, level_steps,
                        power_figures, power_windows)
from meas.data import read_table
from meas.flow import FlowError, read_committed_power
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


def test_ideal_channel():
    figures = codes_figures(frames())
    assert figures["error_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_mv"] == pytest.approx(100, abs=0.5)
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
    assert codes_figures(table)["vddp_line_ua"] == pytest.approx(97)
    table["vddp_line_a"][2], table["vddp_line_a"][9] = -5e-6, -97e-6
    assert codes_figures(table)["vddp_line_ua"] == pytest.approx(97)


def test_vddp_sign():
    table = frames()
    table["vddp_blank_a"] = -table["vddp_blank_a"]
    with pytest.raises(ValueError):
        codes_figures(table)


def test_repeated_level_judged_by_its_worst_frame():
    # level 0 is written in frames 0 and 2; the higher of the two sets the step to level 1
    table = frames()
    table["electrode"][2] += 0.120
    assert codes_figures(table)["min_step_mv"] == pytest.approx(-20, abs=0.5)
    table = frames()
    table["electrode"][0] += 0.120
    assert codes_figures(table)["min_step_mv"] == pytest.approx(-20, abs=0.5)


def test_one_level_has_no_step():
    with pytest.raises(ValueError):
        level_steps(np.full(4, 1.9), np.full(4, 1.9))

def test_worst_error_in_both_orders():
    offsets = np.zeros(len(CODE_ORDER))
    offsets[3], offsets[11] = 7, -12
    first = codes_figures(frames(offsets))
    assert first["error_max_mv"] == pytest.approx(12)
    assert first["error_worst_signed_mv"] == pytest.approx(-12)
    offsets[3], offsets[11] = -12, 7
    second = codes_figures(frames(offsets))
    assert second["error_worst_frame"] == 3


def test_negative_image_is_caught():
    # vcom one frame out of step: every frame is judged against the wrong rail
    wrong = frames(vcoms=[2.9 if k % 2 == 0 else 0.9 for k in range(len(CODE_ORDER))])
    assert codes_figures(wrong)["error_max_mv"] > 1000


def test_swapped_levels_show_as_negative_step():
    # frames 8 and 10 write levels 3 and 4
    table = frames()
    table["electrode"][[8, 10]] = table["electrode"][[10, 8]]
    assert codes_figures(table)["min_step_mv"] < 0


def test_missing_frame():
    table = {name: values[:-1] for name, values in frames().items()}
    with pytest.raises(ValueError):
        frame_errors(table)


def test_vdac_judged_against_the_written_level():
    table = frames()
    table["vdac_sample"] = table["vdac_sample"] + 0.004
    table["vdac_writeoff"][5] += -0.009
    figures = codes_figures(table)
    assert figures["vdac_sample_error_mv"] == pytest.approx(4)
    assert figures["vdac_writeoff_error_mv"] == pytest.approx(9)


# block currents in uA for the enable-off, line, blanking and idle windows
CURRENTS_UA = {
    "selector": (0, 0, 0, 0),
    "dac": (0, 0, 0, 0),
    "amplifier": (0, 11, 11, 11),
    "code": (0, 0.05, 0, 0),
    "shared": (0, 2.8, 2.7, 2.6),
    "bias_leg": (0, 1, 1, 1),
    "reference": (1, 1, 1, 1),
    "row": (0.001, 6, 5, 4),
    "column": (0.7, 1, 66, 0.8),
    "shifters": (0, 0, 0, 0),
    "sequencer": (0, 0.02, 0, 0),
}
WINDOWS = {0: (0.1e-6, 0.45e-6), 1: (0, 22.4e-6), 2: (22.4e-6, 44.8e-6), 3: (41.4e-6, 44.4e-6)}


def power_table(currents=CURRENTS_UA, frame_count=len(CODE_ORDER)):
    rows = []
    for frame, window in [(-1, 0)] + [(k, w) for k in range(frame_count) for w in (1, 2, 3)]:
        start = 20e-6 + max(frame, 0) * 44.8e-6 if window else 0
        row = {"frame": frame, "window": window, "from": start + WINDOWS[window][0], "to": start + WINDOWS[window][1]}
        row.update({block: values[window] * 1e-6 for block, values in currents.items()})
        for supply, blocks in SUPPLY_BLOCKS.items():
            row[supply] = -sum(row[block] for block in blocks)
        rows.append(row)
    return {name: np.array([row[name] for row in rows], dtype=float) for name in POWER_COLUMNS}


def partition(table, sequencer_uw=160.0):
    return power_figures(power_windows(table), 5.0, 1.8, sequencer_uw)


def test_power_partition_known_answer():
    figures = partition(power_table())
    # strip: amplifier, ibn leg and the code gates' 240 lines of a 250-line sub-frame
    assert figures["power_strip_uw"] == pytest.approx((11 + 1 + 0.05 * 240 / 250) * 5)
    # shared: 2.6 uA standing a 320th, its switching whole, and the 3.999 uA sink bias a 320th
    assert figures["power_shared_uw"] == pytest.approx(1.065109375)
    # row: static 240/320, line switching 2 uA a 320th, transfer 1 uA once a sub-frame
    assert figures["power_row_uw"] == pytest.approx(0.05375)
    assert figures["power_sequencer_uw"] == pytest.approx(0.5 + 0.03456)
    assert figures["channel_uw"] == pytest.approx(61.893419375)
    assert figures["sink_bias_ua"] == pytest.approx(3.999)
    assert figures["row_static_na"] == pytest.approx(1)


def test_lone_channel_counts_every_shared_block_whole():
    figures = partition(power_table())
    assert figures["lone_shared_uw"] == pytest.approx((2.7924 + 3.999) * 5)
    assert figures["lone_row_uw"] == pytest.approx(9.625)
    assert figures["lone_sequencer_uw"] == pytest.approx(160.03456)
    assert figures["channel_lone_uw"] == pytest.approx(263.85656)


def test_parts_add_up():
    figures = partition(power_table())
    parts = ("power_strip_uw", "power_shared_uw", "power_row_uw", "power_sequencer_uw")
    assert sum(figures[name] for name in parts) == pytest.approx(figures["channel_uw"])
    lone = ("power_strip_uw", "lone_shared_uw", "lone_row_uw", "lone_sequencer_uw")
    assert sum(figures[name] for name in lone) == pytest.approx(figures["channel_lone_uw"])


def test_pixels_excluded():
    currents = dict(CURRENTS_UA, column=(0.7, 30, 120, 3))
    assert partition(power_table(currents))["channel_uw"] == pytest.approx(partition(power_table())["channel_uw"])


def test_sequencer_share_follows_the_flow():
    low, high = partition(power_table(), 100.0), partition(power_table(), 420.0)
    assert high["channel_uw"] - low["channel_uw"] == pytest.approx(1.0)
    assert high["channel_lone_uw"] - low["channel_lone_uw"] == pytest.approx(320.0)


def test_swapped_probe_fails():
    table = power_table()
    table["row"][5] = -table["row"][5]
    with pytest.raises(ValueError, match="vddp"):
        power_windows(table)


def test_probe_sign_swapped_with_its_supply_fails():
    table = power_table()
    table["amplifier"][4] = -table["amplifier"][4]
    table["vdda"][4] += 2 * 11e-6
    with pytest.raises(ValueError, match="probe sign"):
        power_windows(table)


def test_well_only_block_may_return_coupled_charge():
    table = power_table()
    for returned, fails in ((3e-9, False), (20e-9, True)):
        trial = {name: np.array(values, dtype=float) for name, values in table.items()}
        trial["selector"][4] = -returned
        trial["vdda"][4] += returned
        if fails:
            with pytest.raises(ValueError, match="probe sign"):
                power_windows(trial)
        else:
            power_windows(trial)


def test_supply_sign_fails():
    table = power_table()
    table["vdda"] = -table["vdda"]
    with pytest.raises(ValueError, match="vdda"):
        power_windows(table)


def test_block_without_probe_fails():
    table = power_table()
    table["vddp"][7] -= 2e-6
    with pytest.raises(ValueError, match="vddp"):
        power_windows(table)


def test_missing_window_fails():
    table = {name: np.delete(values, 6) for name, values in power_table().items()}
    with pytest.raises(ValueError, match="window"):
        power_windows(table)


def test_missing_frame_fails():
    with pytest.raises(ValueError):
        power_windows(power_table(frame_count=len(CODE_ORDER) - 1))


def test_short_window_fails():
    table = power_table()
    table["to"][3] -= 1e-6
    with pytest.raises(ValueError, match="long"):
        power_windows(table)


def test_line_below_idle_fails():
    currents = dict(CURRENTS_UA, row=(0.001, 3, 5, 4))
    with pytest.raises(ValueError, match="row slice in a line"):
        partition(power_table(currents))


def test_missing_power_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "codes_power.txt", POWER_COLUMNS)


def test_missing_sequencer_power(tmp_path):
    with pytest.raises(FlowError):
        read_committed_power(tmp_path / "sequencer_power.txt")


def test_committed_sequencer_power_is_read():
    assert read_committed_power() > 0
