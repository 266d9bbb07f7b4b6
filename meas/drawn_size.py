"""Drawn width and height of a block, from its GDS: the top cell's extent over every layer."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from meas import gds


class SizeError(Exception):
    pass


def figures(path, cell_name):
    layout, cell = gds.read_cell(path, cell_name, SizeError)

    # labels are points and never widen a block
    box = db.DBox()
    for layer in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(layer)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box += shape.dbbox().transformed(iterator.dtrans())
            iterator.next()
    if box.empty():
        raise SizeError(f"{path}: cell {cell_name} draws nothing")
    return {"width_um": box.width(), "height_um": box.height(), "area_um2": box.width() * box.height()}


def netlist_devices(path, cell_name):
    """Device count of the cell's subcircuit in the netlist that the sign-off simulates."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"no netlist at {path}")
    inside = False
    found = False
    count = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside = found = True
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "xmcr":
            count += 1
    if not found:
        raise SizeError(f"{path}: no subcircuit {cell_name}")
    if count == 0:
        raise SizeError(f"{path}: subcircuit {cell_name} holds no device")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.drawn_size")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="the extracted netlist, which must hold the same cell")
    args = parser.parse_args(argv)
    try:
        result = figures(args.gds, args.cell)
        if args.netlist:
            result["devices"] = netlist_devices(args.netlist, args.cell)
    except SizeError as error:
        print(f"drawn_size: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
