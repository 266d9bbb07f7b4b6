import json

import numpy as np
import pytest

from meas.amp import loop_figures
from meas.codes import CODE_ORDER
from meas.datasheet import (configuration_rows, corner_cell, corner_titles, displayed_phase, fill_template,
                            limit_text, load_configuration, read_codes, read_mismatch, read_printed, row_source,
                            spread, split_where, written_codes)
from meas.levels import frame_targets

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
    run = folder / "spec" / "codes" / corner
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

    (tmp_path / "spec" / "codes" / "fast" / "codes.txt").unlink()
    with pytest.raises(FileNotFoundError):
        read_codes(tmp_path)


def write_sample(folder, number, text):
    run = folder / "spec" / "mismatch" / f"slow_sample_{number}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "post.log").write_text(text)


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
    template = "# title\n\n@RUN@\n\ntext\n\n@FIGURES@\n"
    filled = fill_template(template, "| a |\n", "From the run.")
    assert filled == "# title\n\nFrom the run.\n\ntext\n\n| a |\n"
    with pytest.raises(ValueError):
        fill_template("# title\n@RUN@\n", "| a |\n", "From the run.")
    with pytest.raises(ValueError):
        fill_template("@RUN@\n@FIGURES@\n@FIGURES@\n", "| a |\n", "From the run.")
