import klayout.db as db
import pytest

from meas import drawn_size

METAL1 = (68, 20)
NWELL = (64, 20)
LABEL = (68, 5)


def write_gds(path, shapes, child_shapes=(), placement=None, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText("vdac", db.DTrans(db.DVector(x, y))))
    if child_shapes:
        child = layout.create_cell("unit")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), placement))
    layout.write(str(path))
    return path


def test_box_gives_its_width_and_height(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(METAL1, (1, 2, 31, 402))])
    result = drawn_size.figures(path, "block")
    assert result["width_um"] == pytest.approx(30.0, abs=1e-6)
    assert result["height_um"] == pytest.approx(400.0, abs=1e-6)
    assert result["area_um2"] == pytest.approx(12000.0, abs=1e-3)


def test_width_and_height_are_not_swapped(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(METAL1, (0, 0, 400, 30))])
    result = drawn_size.figures(path, "block")
    assert result["width_um"] == pytest.approx(400.0, abs=1e-6)
    assert result["height_um"] == pytest.approx(30.0, abs=1e-6)


def test_every_layer_and_placed_cell_counts(tmp_path):
    # a well wider than the metal, and a rotated child reaching past both
    placement = db.DTrans(db.DTrans.R90, db.DVector(50, 0))
    path = write_gds(tmp_path / "a.gds", [(METAL1, (0, 0, 10, 10)), (NWELL, (-2, 0, 12, 10))],
                     child_shapes=[(METAL1, (0, 0, 20, 5))], placement=placement)
    result = drawn_size.figures(path, "block")
    assert result["width_um"] == pytest.approx(52.0, abs=1e-6)
    assert result["height_um"] == pytest.approx(20.0, abs=1e-6)


def test_label_outside_drawing_does_not_widen(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(METAL1, (0, 0, 10, 10))], texts=[(LABEL, 100, 100)])
    assert drawn_size.figures(path, "block")["width_um"] == pytest.approx(10.0, abs=1e-6)


def test_missing_file_cell_or_drawing_fails(tmp_path):
    with pytest.raises(drawn_size.SizeError):
        drawn_size.figures(tmp_path / "none.gds", "block")
    path = write_gds(tmp_path / "a.gds", [(METAL1, (0, 0, 10, 10))])
    with pytest.raises(drawn_size.SizeError):
        drawn_size.figures(path, "other")
    empty = write_gds(tmp_path / "e.gds", [], texts=[(LABEL, 1, 1)])
    with pytest.raises(drawn_size.SizeError):
        drawn_size.figures(empty, "block")
    garbled = tmp_path / "g.gds"
    garbled.write_bytes(b"not a gds")
    with pytest.raises(drawn_size.SizeError):
        drawn_size.figures(garbled, "block")
    assert drawn_size.main([str(tmp_path / "none.gds"), "--cell", "block"]) == 1


def test_netlist_must_hold_the_cell(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt other a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n"
                       ".subckt block a b\nx1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
                       "c1 a 0 1f\nc2 b 0 1f\n.ends\n")
    assert drawn_size.netlist_devices(netlist, "block") == 3
    with pytest.raises(drawn_size.SizeError):
        drawn_size.netlist_devices(netlist, "missing")
    with pytest.raises(drawn_size.SizeError):
        drawn_size.netlist_devices(tmp_path / "none.spice", "block")
    empty = tmp_path / "e.spice"
    empty.write_text(".subckt block a b\n.ends\n")
    with pytest.raises(drawn_size.SizeError):
        drawn_size.netlist_devices(empty, "block")
