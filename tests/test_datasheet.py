import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas.amp import loop_figures
from meas.codes import CODE_ORDER
from meas.datasheet import (PARAMETER_DESCRIPTIONS, configuration_rows, corner_cell, corner_supplies, corner_titles,
                            displayed_phase, drive_frames, fill_template, limit_text, load_configuration,
                            layout_table, model_frames, model_tables, parameter_unit, pending_text, power_table,
                            read_codes, read_mismatch,
                            read_model, read_parameters, read_power, read_printed, row_source, spread, split_where,
                            written_codes)
from meas.levels import frame_targets, level

# codes runs of the whole channel at the three corners, and a model bench's run at tt; model_frame.txt
# keeps the first 16 rows of each frame, which hold every code
CASES = Path(__file__).parent / "cases" / "datasheet"
CHANNEL_SV = Path(__file__).parents[1] / "model" / "channel.sv"

CHANNEL_CELLS = ["segment_selector", "c2c_dac", "column_amp", "pixel", "bias_level_shift"]

CHANNEL_TOML = """
[library]
cells = ["segment_selector", "c2c_dac", "column_amp", "pixel", "bias_level_shift"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "pixel"
layout = "build/gds/pixel.gds"

[[cell]]
name = "column_amp"
layout = "build/gds/column_amp.gds"

[[spec]]
name = "electrode_error"
figure = "codes.error_max_mv"
max = 20
unit = "mV"
about = "electrode error after transfer, every code"

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 5
unit = "mV"
"""

BLOCK_TOML = """
kind = "analog"
[library]
cells = ["column_amp"]
layout = "build/gds/{cell}.gds"
"""


def cells_spice(bench, blocks, extracted):
    lines = [f"* The cells of bench {bench}"]
    for block in blocks:
        lines.append(f"* {block}, extracted by Magic" if block in extracted else f"* {block}")
        lines.append(f".subckt {block} a b")
    return "\n".join(lines) + "\n"


def project(tmp_path, name, toml, benches):
    """A project root with signoff/NAME.toml and one run folder a bench under build/signoff/NAME."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / f"{name}.toml").write_text(toml)
    folder = tmp_path / "build" / "signoff" / name
    for bench, (corner, blocks, extracted) in benches.items():
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(cells_spice(bench, blocks, extracted))
    return load_configuration(tmp_path, name), folder


def test_channel_row_names_its_extracted_blocks(tmp_path):
    config, folder = project(tmp_path, "chan", CHANNEL_TOML, {
        "codes": ("tt", CHANNEL_CELLS + ["sky130_fd_sc_hd__buf_2"], {"column_amp", "pixel"}),
        "loop": ("tt", ["column_amp", "pixel"], {"column_amp", "pixel"}),
        "droop": ("tt", ["pixel"], {"pixel"}),
    })
    assert row_source(config, folder, "codes") == "extracted column_amp and pixel, other blocks schematic"
    assert row_source(config, folder, "loop") == "extracted column_amp and pixel"
    assert row_source(config, folder, "droop") == "extracted pixel"


def test_block_configuration_row_is_extracted(tmp_path):
    config, folder = project(tmp_path, "column_amp", BLOCK_TOML, {"amp": ("fast", ["column_amp"], {"column_amp"})})
    assert row_source(config, folder, "amp") == "extracted"


def test_model_row_needs_no_run(tmp_path):
    config, folder = project(tmp_path, "chan", CHANNEL_TOML, {})
    assert row_source(config, folder, "model") == "model"
    assert row_source(config, folder, "logic") == "logic"
    assert row_source(config, folder, "flow") == "flow"


def test_row_with_no_place_fails(tmp_path):
    config, folder = project(tmp_path, "chan", CHANNEL_TOML, {
        "stray": ("tt", ["other_block"], set()),
        "schematic_run": ("tt", ["column_amp", "pixel"], {"pixel"}),
    })
    with pytest.raises(FileNotFoundError):
        row_source(config, folder, "unknown")
    with pytest.raises(ValueError):
        row_source(config, folder, "stray")
    # a drawn block that the run took from its schematic
    with pytest.raises(ValueError):
        row_source(config, folder, "schematic_run")


def test_configuration_rows(tmp_path):
    config, folder = project(tmp_path, "chan", CHANNEL_TOML, {
        "codes": ("tt", CHANNEL_CELLS, {"column_amp", "pixel"}),
    })
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "electrode_error,tt,7.36,mV,schematic\n"
        "electrode_error,slow,5.18,mV,schematic\n"
        "electrode_error,fast,21.5,mV,schematic\n")
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| electrode error after transfer, every code | at most 20 | 21.5 | mV | fast | 5.18 | 21.5 "
        "| missed on the schematic |\n"
        "| model_agreement | at most 5 |  | mV |  |  |  | not measured |\n")
    (folder / "report.json").write_text(json.dumps({"name": "chan", "verdict": "OPEN", "checks": {"spec": {"items": [
        {"name": "electrode_error", "status": "fail"},
        {"name": "model_agreement", "status": "fail", "pending": "no model yet"}]}}}))
    first, second = configuration_rows(config, folder)
    assert (first["slow"], first["tt"], first["fast"]) == ("5.18", "7.36", "21.5")
    assert first["limit"] == "at most 20" and first["unit"] == "mV"
    assert first["status"] == "missed"
    assert second["row"] == "model_agreement" and second["source"] == "model"
    assert second["status"] == "not measured, pending: no model yet"

    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nunknown_row,tt,1,mV,schematic\n")
    with pytest.raises(ValueError):
        configuration_rows(config, folder)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nelectrode_error,tt,n/a,mV,schematic\n")
    with pytest.raises(ValueError):
        configuration_rows(config, folder)


def test_corner_cells():
    assert split_where("tt temp=70") == ("tt", "70 C")
    assert split_where("slow, 3sigma of 30 samples") == ("slow", "3sigma of 30 samples")
    with pytest.raises(ValueError):
        split_where("slow_hot")
    # the edges in either order
    condition = "3sigma of 30 samples"
    assert corner_cell([(-10.44, condition), (1.96, condition)]) == "-10.44 to +1.96 (3sigma of 30 samples)"
    assert corner_cell([(1.96, condition), (-10.44, condition)]) == "-10.44 to +1.96 (3sigma of 30 samples)"


def test_limit_text():
    assert limit_text({"min": 0.95, "max": 1.05}) == "0.95 to 1.05"
    assert limit_text({"min": 55}) == "at least 55"
    assert limit_text({"max": 10, "stretch": True}) == "at most 10 (stretch)"


def test_corner_titles_agree():
    corners = {"slow": {"vdd": 4.5, "temp": 0}, "tt": {"vdd": 5.0, "temp": 27}, "fast": {"vdd": 5.5, "temp": 70}}
    configs = [{"name": "chan", "corners": corners}, {"name": "block", "corners": dict(corners)}]
    assert corner_titles(configs)["tt"] == "tt (5.0 V, 27 C)"
    configs[1]["corners"]["fast"] = {"vdd": 5.5, "temp": 85}
    with pytest.raises(ValueError):
        corner_titles(configs)
    del configs[0]["corners"]["slow"]
    with pytest.raises(ValueError):
        corner_titles(configs[:1])


def codes_table(offsets_mv):
    vcom = np.array([0.9 if frame % 2 == 0 else 2.9 for frame in range(len(CODE_ORDER))])
    table = {"frame": np.arange(float(len(CODE_ORDER))), "vcom": vcom, "electrode": np.zeros(len(CODE_ORDER))}
    table["electrode"] = frame_targets(table, CODE_ORDER) + np.asarray(offsets_mv) * 1e-3
    return table


def test_written_codes_swing_between_the_extremes():
    targets = frame_targets(codes_table(np.zeros(17)), CODE_ORDER)
    assert list(written_codes(targets)) == [0, 15, 0, 14, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 8, 7]
    with pytest.raises(ValueError):
        written_codes(targets + 0.01)


def write_codes(folder, corner, offsets_mv):
    table = codes_table(offsets_mv)
    run = folder / "spec" / "codes" / corner / "codes"
    run.mkdir(parents=True)
    lines = ["frame electrode vcom vdac_sample vdac_writeoff follower_a vddp_line_a vddp_blank_a"]
    for frame in range(17):
        electrode, vcom = table["electrode"][frame], table["vcom"][frame]
        lines.append(f"{frame} {electrode:.6f} {vcom} {electrode} {electrode} 4e-7 -7e-6 -7e-5")
    (run / "codes.txt").write_text("\n".join(lines) + "\n")


def test_codes_error_sign_and_missing_corner(tmp_path):
    offsets = np.linspace(-8, 8, 17)
    for corner in ("slow", "tt", "fast"):
        write_codes(tmp_path, corner, offsets)
    codes = read_codes(tmp_path)
    assert codes["tt"]["error_mv"] == pytest.approx(offsets, abs=1e-3)
    assert codes["fast"]["code"][1] == 15 and codes["fast"]["error_mv"][1] == pytest.approx(-7, abs=1e-3)

    (tmp_path / "spec" / "codes" / "fast" / "codes" / "codes.txt").unlink()
    with pytest.raises(FileNotFoundError):
        read_codes(tmp_path)


def write_sample(folder, number, text):
    run = folder / "spec" / "mismatch" / f"slow_sample_{number}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "mismatch.post.log").write_text(text)


def test_mismatch_samples(tmp_path):
    for number, low in enumerate((1.0, 2.0, 3.0, 4.0), start=1):
        write_sample(tmp_path, number, f"error_low_mv = {low}\nerror_middle_mv = -{low}\nerror_high_mv = 0.5\n")
    values = read_mismatch(tmp_path, 4)
    assert list(values["error_low_mv"]) == [1, 2, 3, 4]
    assert list(values["error_middle_mv"]) == [-1, -2, -3, -4]

    # sample sigma of 1 2 3 4 is 1.291
    count, mean, lower, upper = spread(values["error_low_mv"])
    assert count == 4 and mean == pytest.approx(2.5)
    assert (lower, upper) == pytest.approx((2.5 - 3 * 1.29099, 2.5 + 3 * 1.29099), abs=1e-4)

    with pytest.raises(ValueError):
        read_mismatch(tmp_path, 3)
    with pytest.raises(FileNotFoundError):
        read_mismatch(tmp_path, 5)
    write_sample(tmp_path, 2, "error_low_mv = 2\nerror_high_mv = 0.5\n")
    with pytest.raises(ValueError):
        read_mismatch(tmp_path, 4)


def test_printed_lines_are_strict(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("error_low_mv = -6.958\n")
    assert read_printed(path) == {"error_low_mv": -6.958}
    for garbled in ("error_low_mv = nan\n", "error_low_mv -6.958\n", "a = 1\na = 2\n", "Traceback\n"):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            read_printed(path)


def test_displayed_phase_meets_the_margin():
    freq = np.logspace(1, 8, 701)
    s = 2j * np.pi * freq
    # three poles at 1 Hz and two zeros at 100 Hz: the phase starts near -241 deg, which np.angle
    # gives as +119, and crosses unity at 100 kHz with 84.3 deg of margin
    loop = 1e9 * (1 + s / (2 * np.pi * 100)) ** 2 / ((1 + s / (2 * np.pi)) ** 3 * (1 + s / (2 * np.pi * 1e6)))
    crossing, margin = loop_figures(freq, loop)
    assert crossing == pytest.approx(1e5, rel=0.02) and margin == pytest.approx(84.3, abs=0.5)
    phase = displayed_phase(freq, loop, crossing, margin)
    assert np.interp(np.log(crossing), np.log(freq), phase) == pytest.approx(margin - 180, abs=0.5)
    assert phase[0] == pytest.approx(-241, abs=2)


def test_template_markers():
    template = "# title\n\n@RUN@\n\ntext\n\n@FIGURES@\n\n@POWER@\n@MODEL@\n"
    texts = {"@RUN@": "From the run.", "@FIGURES@": "| a |\n", "@POWER@": "| p |\n", "@MODEL@": "| m |\n"}
    filled = fill_template(template, texts)
    assert filled == "# title\n\nFrom the run.\n\ntext\n\n| a |\n\n| p |\n| m |\n"
    with pytest.raises(ValueError):
        fill_template("# title\n@RUN@\n@FIGURES@\n@MODEL@\n", texts)
    with pytest.raises(ValueError):
        fill_template("@RUN@\n@FIGURES@\n@FIGURES@\n@POWER@\n@MODEL@\n", texts)
    # a marker inside a sentence is not a marker line
    with pytest.raises(ValueError):
        fill_template("@RUN@\n@FIGURES@\nsee @POWER@\n@MODEL@\n", texts)


# supply currents

CORNERS_TOML = {
    "slow": {"name": "slow", "vdd": 4.5, "temp": 0, "params": {"vddl": 1.62}},
    "tt": {"name": "tt", "vdd": 5.0, "temp": 27, "params": {"vddl": 1.8}},
    "fast": {"name": "fast", "vdd": 5.5, "temp": 70, "params": {"vddl": 1.98}},
}


def test_corner_supplies():
    supplies, titles = corner_supplies({"name": "chan", "corners": CORNERS_TOML})
    assert supplies == {"slow": (4.5, 1.62), "tt": (5.0, 1.8), "fast": (5.5, 1.98)}
    assert titles["tt"] == "tt (vdda 5.0 V, vddl 1.8 V, 27 C)"
    corners = {name: dict(corner) for name, corner in CORNERS_TOML.items()}
    corners["fast"]["params"] = {}
    with pytest.raises(ValueError):
        corner_supplies({"name": "chan", "corners": corners})
    del corners["slow"]
    with pytest.raises(ValueError):
        corner_supplies({"name": "chan", "corners": corners})


def write_supply(folder, corner, vdda_a, vddl_a, vddp_line_a, vddp_blank_a, channel_uw=60.0):
    run = folder / "spec" / "codes" / corner / "codes"
    run.mkdir(parents=True, exist_ok=True)
    printed = {"power_strip_uw": channel_uw - 2, "power_shared_uw": 1.2, "power_row_uw": 0.3,
               "power_sequencer_uw": 0.5, "channel_uw": channel_uw, "channel_lone_uw": 4 * channel_uw}
    (run / "codes.post.log").write_text("".join(f"{name} = {value:g}\n" for name, value in printed.items()))
    (run / "codes_supply.txt").write_text(f"vdda_a vddl_a\n{vdda_a} {vddl_a}\n")
    lines = ["frame electrode vcom vdac_sample vdac_writeoff follower_a vddp_line_a vddp_blank_a"]
    for frame, (line, blank) in enumerate(zip(vddp_line_a, vddp_blank_a)):
        lines.append(f"{frame} 0.95 0.9 0.95 0.95 4e-7 {line} {blank}")
    (run / "codes.txt").write_text("\n".join(lines) + "\n")


def test_power_of_the_codes_runs():
    power = read_power(CASES)
    tt = power["tt"]
    assert tt["vdda_ua"] == pytest.approx(14.9321) and tt["vddl_ua"] == pytest.approx(0.0118602)
    assert tt["channel_uw"] == pytest.approx(63.59) and tt["channel_lone_uw"] == pytest.approx(250.2)
    assert power["slow"]["power_strip_uw"] == pytest.approx(61.89)
    # the frame that draws the most: frame 1 in a line, frame 3 in blanking
    assert tt["vddp_line_ua"] == pytest.approx(7.19633)
    assert tt["vddp_blank_ua"] == pytest.approx(71.5668)
    assert power["fast"]["vddp_line_ua"] == pytest.approx(9.08034)


def test_power_known_answer(tmp_path):
    supplies = {"slow": (4.5, 1.62), "tt": (5.0, 1.8), "fast": (5.5, 1.98)}
    # the worst frame in either order
    write_supply(tmp_path, "slow", -10e-6, -1e-6, [-2e-6, -9e-6, -3e-6], [-80e-6, -70e-6, -60e-6], 40)
    write_supply(tmp_path, "tt", -10e-6, -1e-6, [-3e-6, -9e-6, -2e-6], [-60e-6, -70e-6, -80e-6], 50)
    write_supply(tmp_path, "fast", -20e-6, -2e-6, [-2e-6, -2e-6, -2e-6], [-50e-6, -50e-6, -50e-6], 70)
    power = read_power(tmp_path)
    assert power["slow"]["channel_uw"] == pytest.approx(40)
    assert power["tt"]["channel_uw"] == pytest.approx(50)
    assert power["fast"]["channel_lone_uw"] == pytest.approx(280)
    for corner in ("slow", "tt"):
        assert power[corner]["vddp_line_ua"] == pytest.approx(9)
        assert power[corner]["vddp_blank_ua"] == pytest.approx(80)
    assert power["tt"]["vdda_ua"] == pytest.approx(10) and power["tt"]["vddl_ua"] == pytest.approx(1)

    table = power_table(power, {corner: corner for corner in supplies}, "schematic")
    assert "| channel power, by the array's partition | uW | 40 | 50 | 70 |" in table
    assert "| vddp current over the transfer's blanking line | uA | 80 | 80 | 50 |" in table
    assert "the strip counted whole" in table

    # a codes run without the partition's figures, or with a garbled line, fails
    printed = tmp_path / "spec" / "codes" / "tt" / "codes" / "codes.post.log"
    printed.write_text("channel_uw = 50\n")
    with pytest.raises(ValueError):
        read_power(tmp_path)
    printed.write_text("channel_uw = fifty\n")
    with pytest.raises(ValueError):
        read_power(tmp_path)


def test_power_sign_and_missing_input(tmp_path):
    for corner in ("slow", "tt", "fast"):
        write_supply(tmp_path, corner, -10e-6, -1e-6, [-2e-6], [-80e-6])
    read_power(tmp_path)

    # a supply that takes current in is a wrong sign
    write_supply(tmp_path, "fast", 10e-6, -1e-6, [-2e-6], [-80e-6])
    with pytest.raises(ValueError):
        read_power(tmp_path)
    write_supply(tmp_path, "fast", -10e-6, -1e-6, [2e-6], [-80e-6])
    with pytest.raises(ValueError):
        read_power(tmp_path)

    run = tmp_path / "spec" / "codes" / "fast" / "codes"
    (run / "codes_supply.txt").write_text("vdda_a vddl_a\n-1e-5 -1e-6\n-1e-5 -1e-6\n")
    with pytest.raises(ValueError):
        read_power(tmp_path)
    (run / "codes_supply.txt").write_text("vdda_a vddl_a\n-1e-5\n")
    with pytest.raises(ValueError):
        read_power(tmp_path)
    (run / "codes_supply.txt").unlink()
    with pytest.raises(FileNotFoundError):
        read_power(tmp_path)


# the model

def test_parameter_units():
    assert parameter_unit("green_vref3") == "V"
    assert parameter_unit("vcom_high") == "V"
    assert parameter_unit("dac_offset_mv") == "mV"
    assert parameter_unit("dac_offset_slope_mv_per_v") == "mV/V"
    assert parameter_unit("droop_low_mv_per_ms") == "mV/ms"
    assert parameter_unit("amp_gain_high_db") == "dB"
    assert parameter_unit("dac_weight_msb") == ""
    assert parameter_unit("transfer_memory") == ""


def test_every_model_parameter_has_a_description():
    names = re.findall(r'name == "(\w+)"', CHANNEL_SV.read_text())
    assert len(names) > 20
    assert set(names) == set(PARAMETER_DESCRIPTIONS)


def test_read_parameters(tmp_path):
    parameters = read_parameters(CASES / "spec" / "model" / "tt" / "model_parameters.txt")
    assert len(parameters) == 39
    assert list(parameters)[:2] == ["red_vref0", "red_vref1"]
    assert parameters["dac_weight_msb"] == pytest.approx(0.497353454)
    assert parameters["write_step_low_mv"] == pytest.approx(-1.63998609)

    path = tmp_path / "model_parameters.txt"
    with pytest.raises(FileNotFoundError):
        read_parameters(path)
    for garbled in ("", "dac_weight_msb\n", "dac_weight_msb 0.5 0.25\n", "dac_weight_msb half\n",
                    "dac_weight_msb nan\n", "dac_weight_msb 0.5\ndac_weight_msb 0.5\n", "dac_weight_quarter 0.25\n"):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            read_parameters(path)


def model_codes_table(offsets_mv):
    table = codes_table(offsets_mv)
    table["vdac_writeoff"] = table["electrode"].copy()
    return table


def test_model_frames_difference_sign():
    model = model_codes_table(np.full(17, 3.0))
    transistors = codes_table(np.linspace(-4, 4, 17))
    frames = model_frames(model, transistors)
    assert list(frames["code"][:4]) == [0, 15, 0, 14]
    assert frames["level"][1] == pytest.approx(2.85) and frames["level"][3] == pytest.approx(2.75)
    assert frames["model_mv"] == pytest.approx(np.full(17, 3.0), abs=1e-6)
    assert frames["difference_mv"][0] == pytest.approx(7.0, abs=1e-6)
    assert frames["difference_mv"][16] == pytest.approx(-1.0, abs=1e-6)

    # the transistors shown against the other vcom
    transistors["vcom"] = 3.8 - transistors["vcom"]
    with pytest.raises(ValueError):
        model_frames(model, transistors)


def test_model_of_the_case_run():
    model = read_model(CASES)
    frames = model["frames"]
    assert frames["model_mv"][0] == pytest.approx((0.9463187 - 0.95) * 1e3)
    assert frames["transistor_mv"][0] == pytest.approx((0.944354 - 0.95) * 1e3)
    assert frames["difference_mv"][0] == pytest.approx((0.9463187 - 0.944354) * 1e3)
    assert np.max(np.abs(frames["difference_mv"])) < 5

    drive = model["drive"]
    # frame 0 row 9 holds code 15 against the low vcom, frame 1 row 6 against the high one
    assert drive[0]["start"][9] == pytest.approx(2.8500539 - 0.9)
    assert drive[0]["ideal"][9] == pytest.approx(1.95)
    assert drive[1]["end"][6] == pytest.approx(0.9435347 - 2.9)
    assert drive[1]["ideal"][6] == pytest.approx(-1.95)

    text = model_tables(model, "schematic")
    assert "| dac_weight_msb | 0.497353 |  | share of vhi - vlo given by code bit 1 |" in text
    assert "| droop_high_mv_per_ms | -0.348859 | mV/ms |" in text
    assert "| 1 | 15 | 2.850 | +0.55 | +1.17 | -0.62 |" in text
    assert len([line for line in text.splitlines() if re.match(r"\| \d+ \| \d+ \|", line)]) == 17


def test_model_inputs_must_be_there(tmp_path):
    for name in ("model_parameters.txt", "model_codes.txt", "model_frame.txt", "codes/codes.txt"):
        folder = tmp_path / name.replace("/", "_")
        shutil.copytree(CASES, folder)
        (folder / "spec" / "model" / "tt" / name).unlink()
        with pytest.raises(FileNotFoundError):
            read_model(folder)


def frame_rows(frames, vcoms, codes=range(16), offset_mv=0.0):
    rows = {"frame": [], "row": [], "code": [], "vcom": [], "electrode_start": [], "electrode_end": []}
    for frame, vcom in zip(frames, vcoms):
        for row, code in enumerate(codes):
            target = level(code) if vcom < 1.5 else 3.8 - level(code)
            for key, value in (("frame", frame), ("row", row), ("code", code), ("vcom", vcom),
                               ("electrode_start", target + offset_mv * 1e-3),
                               ("electrode_end", target + offset_mv * 1e-3 - 0.002)):
                rows[key].append(value)
    return {key: np.array(values, dtype=float) for key, values in rows.items()}


def test_drive_of_two_frames():
    drive = drive_frames(frame_rows((0, 1), (0.9, 2.9), offset_mv=1.0))
    assert drive[0]["start"][15] == pytest.approx(1.951)
    assert drive[0]["end"][15] == pytest.approx(1.949)
    assert drive[1]["start"][15] == pytest.approx(-1.949)
    assert drive[1]["ideal"][0] == pytest.approx(-0.05)
    assert drive[0]["ideal"][3] == pytest.approx(level(3) - 0.9)

    with pytest.raises(ValueError):
        drive_frames(frame_rows((0,), (0.9,)))
    with pytest.raises(ValueError):
        drive_frames(frame_rows((0, 2), (0.9, 2.9)))
    with pytest.raises(ValueError):
        drive_frames(frame_rows((0, 1), (0.9, 2.9), codes=range(15)))
    with pytest.raises(ValueError):
        drive_frames(frame_rows((0, 1), (0.9, 0.9)))


# drawn blocks and the pending list

def test_layout_table_reads_each_drawn_block_and_the_flow(tmp_path):
    for name, area in (("column_amp", 60619.1), ("pixel", 432.64)):
        (tmp_path / name).mkdir()
        report = {"verdict": "SIGNOFF PASS", "checks": [], "figures": {f"{name}.area_um2": area, f"{name}.wiring_fF": 3}}
        (tmp_path / name / "report.json").write_text(json.dumps(report))
    configs = {"column_amp": {"kind": "analog"}, "pixel": {"kind": "analog"}, "chan": {"kind": "models"}}
    folders = [tmp_path / "chan", tmp_path / "column_amp", tmp_path / "pixel"]
    drawn = tmp_path / "column_amp" / "spec" / "drawn" / "tt"
    drawn.mkdir(parents=True)
    (drawn / "command.log").write_text("width_um = 39.6600\nheight_um = 611.6600\narea_um2 = 24258.4356\n")
    table = layout_table(configs, folders, {"core_area_um2": 8381.79, "cells": 489})
    assert "| column_amp | 39.66 x 611.7 | 60619.1 |" in table and "| pixel |  | 432.64 |" in table
    assert "| sequencer | | 8381.79 |" in table and "489 sky130_fd_sc_hd cells" in table
    (drawn / "command.log").write_text("width_um = 39.6600\n")
    with pytest.raises(ValueError):
        layout_table(configs, folders, {"core_area_um2": 8381.79, "cells": 489})
    with pytest.raises(ValueError):
        layout_table(configs, folders, {"cells": 489})


def test_layout_table_needs_one_area_a_block(tmp_path):
    (tmp_path / "pixel").mkdir()
    (tmp_path / "pixel" / "report.json").write_text(json.dumps({"verdict": "x", "checks": [], "figures": {}}))
    with pytest.raises(ValueError):
        layout_table({"pixel": {"kind": "analog"}}, [tmp_path / "pixel"], {"core_area_um2": 1, "cells": 1})


def test_pending_text(tmp_path):
    path = tmp_path / "pending"
    path.write_text("iseline:spec:droop        the droop is 25 mV\nfault_x    not built yet\n")
    assert pending_text(path).splitlines()[2:] == ["| iseline:spec:droop | the droop is 25 mV |",
                                                   "| fault_x | not built yet |"]
    path.write_text("")
    assert "was empty" in pending_text(path)
    path.write_text("lonely\n")
    with pytest.raises(ValueError):
        pending_text(path)
    with pytest.raises(FileNotFoundError):
        pending_text(tmp_path / "missing")
