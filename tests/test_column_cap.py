import pytest

from meas import column_cap

SEGMENT = 96e-15
ROW = 1.02e-12
GLOBAL = 768e-15


def table_text(write_scale=1.0, row_scale=None, global_scale=1.0):
    row_scale = row_scale or {}
    load = 0.5e-15
    pixel = 0.5e-15
    rows = ["line state column load pixel",
            f"wire_segment dc {SEGMENT} 0 0", f"wire_row dc {ROW} 0 0", f"wire_global dc {GLOBAL} 0 0",
            f"write dc {8 * SEGMENT + pixel + 239 * load * write_scale} {load} {pixel}",
            f"sense dc {8 * SEGMENT + pixel + 239 * load} {load} {pixel}"]
    for line in ("xf", "xf_b"):
        rows.append(f"{line} dc {GLOBAL + pixel + 239 * load * global_scale} {load} {pixel}")
    rows.append(f"nsink_g dc {GLOBAL + 239 * 4e-15} 4e-15 0")
    for state in ("off", "on"):
        for line in ("wr", "wr_b", "rd", "rd_b", "nsink"):
            scale = row_scale.get((line, state), 1.0)
            rows.append(f"{line} {state} {ROW + 320 * pixel * scale} 0 {pixel}")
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


def test_row_worst_in_both_orders(tmp_path):
    first = figures(tmp_path, table_text(row_scale={("wr", "off"): 1.03, ("rd_b", "on"): 0.9}))
    second = figures(tmp_path, table_text(row_scale={("wr", "off"): 0.9, ("rd_b", "on"): 1.03}))
    assert first["cap_row_ratio"] == pytest.approx(0.9, rel=1e-6)
    assert second["cap_row_ratio"] == pytest.approx(0.9, rel=1e-6)


def test_missing_line_fails(tmp_path):
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("rd_b on")) + "\n"
    with pytest.raises(ValueError):
        figures(tmp_path, text)


def test_garbled_or_absent_file_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, table_text().replace("write dc", "write dc 1e-12"))
    with pytest.raises(ValueError):
        figures(tmp_path, table_text().replace("line state", "line"))
    with pytest.raises(OSError):
        column_cap.load(tmp_path / "absent.txt")
