import klayout.db as db
import pytest

from meas import light_shield

WINDOW = (0.0, 0.0, 10.0, 10.0)


def write_gds(path, shapes, child_shapes=None, placements=()):
    """A top cell with (layer, box) shapes, and a child cell placed at each of the placements."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tile")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("unit")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in placements:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def covered_but(hole):
    """metal4 over the window apart from a hole, metal5 and the lower metals as a strip in one corner."""
    x1, y1, x2, y2 = hole
    shapes = [(light_shield.METAL4, (0, 0, 10, y1)), (light_shield.METAL4, (0, y2, 10, 10)),
              (light_shield.METAL4, (0, y1, x1, y2)), (light_shield.METAL4, (x2, y1, 10, y2))]
    for layer in (light_shield.METAL1, light_shield.METAL2, light_shield.METAL3, light_shield.METAL5):
        shapes.append((layer, (0, 0, 1, 1)))
    return shapes


def test_open_square_gives_its_area(tmp_path):
    path = write_gds(tmp_path / "hole.gds", covered_but((2, 3, 4, 6)))
    result = light_shield.figures(path, "tile", WINDOW)
    assert result["open_area_um2"] == pytest.approx(6.0, abs=1e-6)
    assert result["open_area_m1_m5_um2"] == pytest.approx(6.0, abs=1e-6)


def test_fully_covered_tile_is_zero(tmp_path):
    shapes = covered_but((2, 3, 4, 6)) + [(light_shield.METAL5, (1.5, 2.5, 4.5, 6.5))]
    path = write_gds(tmp_path / "closed.gds", shapes)
    result = light_shield.figures(path, "tile", WINDOW)
    assert result["open_area_um2"] == 0
    assert result["open_area_m1_m5_um2"] == 0


def test_metal5_over_half_the_hole(tmp_path):
    shapes = covered_but((2, 3, 4, 6)) + [(light_shield.METAL5, (2, 3, 3, 6))]
    path = write_gds(tmp_path / "half.gds", shapes)
    assert light_shield.figures(path, "tile", WINDOW)["open_area_um2"] == pytest.approx(3.0, abs=1e-6)


def test_lower_metal_closes_only_the_second_figure(tmp_path):
    shapes = covered_but((2, 3, 4, 6)) + [(light_shield.METAL2, (2, 3, 4, 4))]
    path = write_gds(tmp_path / "metal2.gds", shapes)
    result = light_shield.figures(path, "tile", WINDOW)
    assert result["open_area_um2"] == pytest.approx(6.0, abs=1e-6)
    assert result["open_area_m1_m5_um2"] == pytest.approx(4.0, abs=1e-6)


def test_pin_purpose_is_not_metal(tmp_path):
    shapes = covered_but((2, 3, 4, 6)) + [((71, 16), (2, 3, 4, 6))]
    path = write_gds(tmp_path / "pin.gds", shapes)
    assert light_shield.figures(path, "tile", WINDOW)["open_area_um2"] == pytest.approx(6.0, abs=1e-6)


def test_openings_in_placed_cells_all_count(tmp_path):
    # four cells of 5 um, each with a 1 x 0.5 um hole in its metal4
    unit = [(light_shield.METAL4, (0, 0, 5, 2)), (light_shield.METAL4, (0, 2.5, 5, 5)),
            (light_shield.METAL4, (0, 2, 2, 2.5)), (light_shield.METAL4, (3, 2, 5, 2.5)),
            (light_shield.METAL5, (0.5, 0.5, 1.5, 1.5))]
    for layer in (light_shield.METAL1, light_shield.METAL2, light_shield.METAL3):
        unit.append((layer, (0.5, 0.5, 1.5, 1.5)))
    path = write_gds(tmp_path / "tile.gds", [], unit, [(0, 0), (5, 0), (0, 5), (5, 5)])
    assert light_shield.figures(path, "tile", WINDOW)["open_area_um2"] == pytest.approx(2.0, abs=1e-6)


def test_only_the_window_counts(tmp_path):
    path = write_gds(tmp_path / "hole.gds", covered_but((2, 3, 4, 6)))
    assert light_shield.figures(path, "tile", (0, 0, 3, 10))["open_area_um2"] == pytest.approx(3.0, abs=1e-6)
    assert light_shield.figures(path, "tile", (-1, 0, 10, 10))["open_area_um2"] == pytest.approx(16.0, abs=1e-6)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(light_shield.ShieldError, match="no GDS"):
        light_shield.figures(tmp_path / "none.gds", "tile", WINDOW)
    assert light_shield.main([str(tmp_path / "none.gds"), "--cell", "tile", "--box", "0", "0", "10", "10"]) == 1


def test_missing_layer_fails(tmp_path):
    shapes = [shape for shape in covered_but((2, 3, 4, 6)) if shape[0] != light_shield.METAL5]
    path = write_gds(tmp_path / "no_metal5.gds", shapes)
    with pytest.raises(light_shield.ShieldError, match="72/20"):
        light_shield.figures(path, "tile", WINDOW)


def test_layer_outside_the_window_fails(tmp_path):
    shapes = covered_but((2, 3, 4, 6))
    shapes = [(layer, (20, 20, 21, 21)) if layer == light_shield.METAL5 else (layer, box) for layer, box in shapes]
    path = write_gds(tmp_path / "far_metal5.gds", shapes)
    with pytest.raises(light_shield.ShieldError, match="72/20"):
        light_shield.figures(path, "tile", WINDOW)


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "hole.gds", covered_but((2, 3, 4, 6)))
    with pytest.raises(light_shield.ShieldError, match="no cell"):
        light_shield.figures(path, "pixel_tile", WINDOW)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(light_shield.ShieldError):
        light_shield.figures(path, "tile", WINDOW)


def test_command_prints_the_figures(tmp_path, capsys):
    path = write_gds(tmp_path / "hole.gds", covered_but((2, 3, 4, 6)))
    assert light_shield.main([str(path), "--cell", "tile", "--box", "0", "0", "10", "10"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["open_area_um2 = 6.0000", "open_area_m1_m5_um2 = 6.0000"]
