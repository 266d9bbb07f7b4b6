import pytest

from meas.colour_timing import COLUMNS, draw_timing, read_timing


def write(path, rows):
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(" ".join(str(word) for word in row) for row in rows) + "\n")
    return path


def sub_frames(count=6):
    rows = [[0.0, 0, 0, 0, 0, 0, 0, 0, 0, 0]]
    for index in range(count):
        start = 5600.0 * index + 3.5
        sets = [0, 0, 0]
        sets[index % 3] = 1
        rows.append([start, 1, 0, index % 2, 0, 0, 0, 0, 0, 0])
        rows.append([start + 0.5, 1, 0, index % 2, *sets, 0, 0, 0])
        rows.append([start + 2.0, 0, 1, index % 2, *sets, 0, 0, 0])
        rows.append([start + 17.0, 0, 0, 1 - index % 2, *sets, 0, 0, 0])
    return rows


def test_reads_six_sub_frames(tmp_path):
    table = read_timing(write(tmp_path / "timing.txt", sub_frames()))
    assert len(table["time_us"]) == 25
    assert draw_timing(table, tmp_path / "timing.png", "test").is_file()


def test_too_few_vsyncs(tmp_path):
    with pytest.raises(ValueError, match="six vsyncs"):
        read_timing(write(tmp_path / "timing.txt", sub_frames(5)))


def test_level_not_logic(tmp_path):
    rows = sub_frames()
    rows[3][7] = 0.5
    with pytest.raises(ValueError, match="light_red"):
        read_timing(write(tmp_path / "timing.txt", rows))


def test_times_must_rise(tmp_path):
    rows = sub_frames()
    rows[2][0] = rows[1][0]
    with pytest.raises(ValueError, match="times"):
        read_timing(write(tmp_path / "timing.txt", rows))
