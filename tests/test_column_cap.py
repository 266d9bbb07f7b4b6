import pytest

from meas import column_cap

PIXEL = 6.5e-15
SINK = 9e-15
SINK_LINE = 1.12e-12


def table_text(write_scale=1.0, row_scale=None, global_scale=1.0, sink_scale=1.0):
    row_scale = row_scale or {}
    rows = ["line state column load pixel", f"wire_sink_line dc {SINK_LINE} 0 0",
            f"write dc {PIXEL + 239 * PIXEL * write_scale} 5e-16 {PIXEL}",
            f"sense dc {PIXEL + 239 * PIXEL} 5e-16 {PIXEL}"]
    for line in ("xf", "xf_b"):
        rows.append(f"{line} dc {PIXEL + 239 * PIXEL * global_scale} 1e-15 {PIXEL}")
    rows.append(f"nsink_g dc {SINK_LINE + 239 * SINK * sink_scale} 4e-15 0")
    for state in ("off", "on"):
        for line in ("wr", "wr_b", "rd", "rd_b", "nsink"):
            scale = row_scale.get((line, state), 1.0)
            pixel = SINK if line == "nsink" else PIXEL
            rows.append(f"{line} {state} {320 * pixel * scale} 0 {pixel}")
    return "\n".join(rows) + "\n"


def figures(tmp_path, text):
    path = tmp_path / "caps.txt"
    path.write_text(text)
    return column_cap.ratios(column_cap.load(path))


def test_exact_scaling_reads_one(tmp_path):
    result = figures(tmp_path, table_text())
    for value in result.values():
        assert value == pytest.approx(1.0, abs=1e-6)


def test_dropped_scaling_is_seen(tmp_path):
    # a segment that loads the line like one pixel instead of thirty
    result = figures(tmp_path, table_text(write_scale=1 / 30, global_scale=0.5))
    assert result["cap_write_ratio"] == pytest.approx(1 / 30, rel=1e-6)
    assert result["cap_global_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_sink_line_wire_is_set_apart(tmp_path):
    # read with the sink line's own wire, nsink_g would be 52 % high
    result = figures(tmp_path, table_text(sink_scale=1.02))
    assert result["cap_global_ratio"] == pytest.approx(1.02, rel=1e-6)


def test_row_worst_in_both_orders(tmp_path):
    first = figures(tmp_path, table_text(row_scale={("wr", "off"): 1.03, ("rd_b", "on"): 0.9}))
    second = figures(tmp_path, table_text(row_scale={("wr", "off"): 0.9, ("rd_b", "on"): 1.03}))
    assert first["cap_row_ratio"] == pytest.approx(0.9, rel=1e-6)
    assert second["cap_row_ratio"] == pytest.approx(0.9, rel=1e-6)


def test_missing_line_fails(tmp_path):
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("rd_b on")) + "\n"
    with pytest.raises(ValueError):
        figures(tmp_path, text)
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("wire_sink")) + "\n"
    with pytest.raises(ValueError):
        figures(tmp_path, text)


def test_garbled_or_absent_file_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, table_text().replace("write dc", "write dc 1e-12"))
    with pytest.raises(ValueError):
        figures(tmp_path, table_text().replace("line state", "line"))
    with pytest.raises(OSError):
        column_cap.load(tmp_path / "absent.txt")
