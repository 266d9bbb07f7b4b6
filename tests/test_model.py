import numpy as np
import pytest

from meas.levels import SETS, VREF, level
from meas.model import (LEVELS, agreement, colour_figures, fit_amp, fit_dac, fit_pixel, frame_figures,
                        hold_change_mv_per_ms, write_parameters)


def ladder(half, lsb, msb, offset_mv=0.0, slope=0.0):
    codes = np.arange(16)
    low = np.array(VREF)[codes // 4]
    span = np.array(VREF)[codes // 4 + 1] - low
    share = half + lsb * (codes % 2) + msb * ((codes // 2) % 2)
    ideal = np.array([level(code) for code in codes])
    return codes, low + span * share + 1e-3 * (offset_mv + slope * (ideal - 1.9))


def test_dac_fit_recovers_weights_and_offset():
    codes, vdac = ladder(0.124, 0.249, 0.497, offset_mv=-1.5, slope=0.8)
    fit, residual = fit_dac(codes, vdac)
    assert fit["dac_weight_half"] == pytest.approx(0.124, abs=1e-6)
    assert fit["dac_weight_lsb"] == pytest.approx(0.249, abs=1e-6)
    assert fit["dac_weight_msb"] == pytest.approx(0.497, abs=1e-6)
    assert fit["dac_offset_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert fit["dac_offset_slope_mv_per_v"] == pytest.approx(0.8, abs=1e-3)
    assert residual < 1e-6


def test_dac_fit_shows_a_level_that_the_ladder_cannot_make():
    codes, vdac = ladder(0.125, 0.25, 0.5)
    vdac[9] += 3e-3
    _, residual = fit_dac(codes, vdac)
    assert 1.0 < residual < 3.0


def test_dac_fit_needs_every_code():
    codes, vdac = ladder(0.125, 0.25, 0.5)
    with pytest.raises(ValueError):
        fit_dac(codes[:15], vdac[:15])
    with pytest.raises(ValueError):
        fit_dac(codes[::-1], vdac[::-1])


def test_amp_fit_offset_and_gain():
    vdac = np.linspace(0.95, 2.85, 16)
    gain_db = np.array([80.0, 80.0, 80.0])
    offset = 1e-3 * (0.5 + 0.2 * (vdac - 1.9))
    vsense = (vdac + offset) / (1 + 1e-4)
    fit = fit_amp(vdac, vsense, gain_db)
    assert fit["amp_offset_low_mv"] == pytest.approx(0.5 - 0.19, abs=1e-6)
    assert fit["amp_offset_high_mv"] == pytest.approx(0.5 + 0.19, abs=1e-6)
    assert fit["amp_gain_middle_db"] == 80.0


def pixel_waves(write_mv, step_mv, memory):
    time = np.linspace(0, 24e-6, 2401)
    levels = {"lh": (2.85, 0.95), "hl": (0.95, 2.85), "ml": (0.95, 1.9), "mh": (2.85, 1.9)}
    waves = {"time": time, "wr": np.zeros_like(time), "xf": np.zeros_like(time)}
    for pixel, (old, new) in levels.items():
        write = 1e-3 * write_mv[pixel]
        held = new + write
        final = held + 1e-3 * step_mv[pixel] + memory * (held - old)
        waves[f"c1_{pixel}"] = np.zeros_like(time)
        waves[f"fs_{pixel}"] = np.where(time < 14e-6, new, held)
        waves[f"electrode_{pixel}"] = np.where(time < 10e-6, old, np.where(time < 22e-6, old, final))
    return waves


def test_pixel_fit_separates_memory_from_steps():
    write = {"lh": -1.7, "hl": 0.5, "ml": -1.0, "mh": -1.2}
    step = {"lh": -0.4, "hl": 0.1, "ml": 0.0, "mh": 0.0}
    fit = fit_pixel(pixel_waves(write, step, 4e-4))
    assert fit["transfer_memory"] == pytest.approx(4e-4, rel=1e-3)
    assert fit["write_step_low_mv"] == pytest.approx(-1.7, abs=1e-6)
    assert fit["write_step_middle_mv"] == pytest.approx(-1.1, abs=1e-6)
    assert fit["transfer_step_low_mv"] == pytest.approx(-0.4, abs=1e-4)
    assert fit["transfer_step_high_mv"] == pytest.approx(0.1, abs=1e-4)


def test_pixel_fit_refuses_a_pixel_off_its_level():
    waves = pixel_waves({p: 0.0 for p in ("lh", "hl", "ml", "mh")}, {p: 0.0 for p in ("lh", "hl", "ml", "mh")}, 0)
    waves["fs_hl"] = waves["fs_hl"] - 0.1
    with pytest.raises(ValueError):
        fit_pixel(waves)


def test_hold_change_is_signed_in_mv_per_ms():
    time = np.linspace(0, 6e-3, 601)
    assert hold_change_mv_per_ms(time, 1.0 - 0.2 * time, 1e-3, 5e-3) == pytest.approx(-0.2)


def test_agreement_takes_the_worst_difference_either_way():
    transistor = np.zeros(17)
    model = np.zeros(17)
    model[3], model[9] = 1.5, -2.5
    assert agreement(model, transistor) == pytest.approx(2.5)
    assert agreement(transistor, model) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        agreement(model[:16], transistor[:16])


def frame_table(shift_mv=0.0, droop_mv=0.0):
    rows = []
    for frame, vcom in ((0, 0.9), (1, 2.9)):
        for code in range(16):
            target = level(code) if vcom < 1.9 else 3.8 - level(code)
            start = target + 1e-3 * shift_mv
            rows.append((frame, code, code, vcom, start, start + 1e-3 * droop_mv))
    names = ("frame", "row", "code", "vcom", "electrode_start", "electrode_end")
    return {name: np.array([row[index] for row in rows], dtype=float) for index, name in enumerate(names)}


def test_frame_figures_of_an_ideal_frame():
    figures = frame_figures(frame_table())
    assert figures["model_frame_error_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["model_drive_dc_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["model_drive_frame0_code15_mv"] == pytest.approx(1950)
    assert figures["model_drive_frame1_code00_mv"] == pytest.approx(-50)


def test_frame_figures_of_a_shifted_frame():
    figures = frame_figures(frame_table(shift_mv=-3.0, droop_mv=2.0))
    assert figures["model_frame_error_max_mv"] == pytest.approx(3.0)
    assert figures["model_frame_droop_max_mv"] == pytest.approx(2.0)
    # the same shift in both frames is a dc drive of the liquid crystal
    assert figures["model_drive_dc_max_mv"] == pytest.approx(2.0)


def test_frame_figures_refuse_a_drive_without_inversion():
    table = frame_table()
    table["vcom"] = np.full_like(table["vcom"], 0.9)
    table["electrode_start"][16:] = np.array([level(code) for code in range(16)])
    table["electrode_end"][16:] = table["electrode_start"][16:]
    with pytest.raises(ValueError):
        frame_figures(table)


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, {"dac_offset_mv": -1.25, "transfer_memory": 4e-4})
    assert path.read_text().split("\n")[:2] == ["dac_offset_mv -1.25", "transfer_memory 0.0004"]


def test_levels_are_the_fit_points():
    assert LEVELS == pytest.approx((level(0), 1.9, level(15)))


def colour_table(offset_mv=0.0, lit=(0, 1, 2, 0, 1, 2)):
    """Six sub-frames R+ G- B+ R- G+ B- of 16 rows, one a code, with a common offset on every electrode."""
    names = ("red", "green", "blue")
    columns = {name: [] for name in ("frame", "row", "code", "colour", "lit", "vcom", "electrode_start",
                                      "electrode_end")}
    for frame in range(6):
        vcom = 0.9 if frame % 2 == 0 else 2.9
        for code in range(16):
            vref = SETS[names[frame % 3]]
            electrode = level(code, vref) if vcom < 1 else 3.8 - level(code, vref)
            for name, value in (("frame", frame), ("row", code), ("code", code), ("colour", frame % 3),
                                ("lit", lit[frame]), ("vcom", vcom), ("electrode_start", electrode + 1e-3 * offset_mv),
                                ("electrode_end", electrode + 1e-3 * offset_mv)):
                columns[name].append(value)
    return {name: np.array(values, dtype=float) for name, values in columns.items()}


def test_colour_drive_balanced():
    figures = colour_figures(colour_table())
    assert figures["colour_drive_dc_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["colour_drive_error_max_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["colour_lit_mismatch"] == 0


def test_colour_offset_is_dc():
    figures = colour_figures(colour_table(offset_mv=2.5))
    assert figures["colour_drive_dc_max_mv"] == pytest.approx(2.5)
    assert figures["colour_drive_dc_blue_mv"] == pytest.approx(2.5)


def test_colour_lit_under_another_set():
    assert colour_figures(colour_table(lit=(2, 0, 1, 2, 0, 1)))["colour_lit_mismatch"] == 6


def test_colour_needs_six_sub_frames():
    table = colour_table()
    keep = table["frame"] < 5
    with pytest.raises(ValueError, match="six sub-frames"):
        colour_figures({name: values[keep] for name, values in table.items()})
