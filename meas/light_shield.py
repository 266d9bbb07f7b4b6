"""Open area of a drawn tile: where light from above reaches the silicon through the metal stack."""

import argparse
import sys

import klayout.db as db

from meas import gds

# sky130 drawing layers (GDS layer, datatype); pin and label purposes are not metal
METAL1 = (68, 20)
METAL2 = (69, 20)
METAL3 = (70, 20)
METAL4 = (71, 20)
METAL5 = (72, 20)

# the shield is metal4 and metal5 alone: an opening that passes both is open, whatever lies lower.
# The second figure counts every metal from metal1 up, which is the narrower reading.
SHIELD = (METAL4, METAL5)
STACK = (METAL1, METAL2, METAL3, METAL4, METAL5)


class ShieldError(Exception):
    pass


def read_cell(path, cell_name):
    return gds.read_cell(path, cell_name, ShieldError)


def metal(layout, cell, window, layer):
    """The merged shapes of one drawing layer within the window, from the whole hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        raise ShieldError(f"no layer {layer[0]}/{layer[1]} in the GDS")
    region = db.Region(cell.begin_shapes_rec(index)).merged() & window
    if region.is_empty():
        raise ShieldError(f"layer {layer[0]}/{layer[1]} has no shape inside the window")
    return region


def open_area(layout, cell, box, layers):
    """Area (um2) of the window that no shape of the given layers covers."""
    x1, y1, x2, y2 = box
    if x2 <= x1 or y2 <= y1:
        raise ShieldError(f"empty window {box}")
    window = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    covered = db.Region()
    for layer in layers:
        covered += metal(layout, cell, window, layer)
    return (window - covered).area() * layout.dbu ** 2


def figures(path, cell_name, box):
    layout, cell = read_cell(path, cell_name)
    return {
        "open_area_um2": open_area(layout, cell, box, SHIELD),
        "open_area_m1_m5_um2": open_area(layout, cell, box, STACK),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.light_shield")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--box", required=True, nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="window in um, the tile at its pitch")
    args = parser.parse_args(argv)
    try:
        result = figures(args.gds, args.cell, args.box)
    except ShieldError as error:
        print(f"light_shield: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
