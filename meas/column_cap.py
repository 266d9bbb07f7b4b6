"""Column line capacitance against the pixels it stands for, each as drawn and extracted."""

import os
import sys
from pathlib import Path

LOADS = 239
ROW_PIXELS = 320
COLUMN_LINES = ("write", "sense")
GLOBAL_LINES = ("xf", "xf_b")
ROW_LINES = ("wr", "wr_b", "rd", "rd_b", "nsink")
ROW_STATES = ("off", "on")


def load(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["line", "state", "column", "load", "pixel"]:
        raise ValueError(f"{path}: missing header")
    table = {}
    for text in lines[1:]:
        fields = text.split()
        if len(fields) != 5:
            raise ValueError(f"{path}: garbled row {text!r}")
        values = tuple(float(field) for field in fields[2:])
        if any(value != value or value < 0 for value in values):
            raise ValueError(f"{path}: bad value in {text!r}")
        table[(fields[0], fields[1])] = values
    return table


def entry(table, line, state="dc"):
    if (line, state) not in table:
        raise ValueError(f"no capacitance for {line} ({state})")
    return table[(line, state)]


def worst(ratios):
    """The ratio farthest from 1."""
    if not ratios:
        raise ValueError("no ratios")
    return max(ratios, key=lambda ratio: abs(ratio - 1.0))


def ratios(table):
    """Each line of the column, wire and devices, against the pixels it stands for.

    The column's live pixel, with its switches off, is one unselected pixel. nsink_g gathers the other
    rows' nsink lines, each a pixel's nsink, and its own wire, which no pixel port reaches.
    """
    sink_line = entry(table, "wire_sink_line")[0]
    if sink_line <= 0:
        raise ValueError("wire capacitance of the sink line missing")

    result = {}
    for line in COLUMN_LINES:
        column, _, pixel = entry(table, line)
        result[f"cap_{line}_ratio"] = (column - pixel) / (LOADS * pixel)

    global_ratios = []
    for line in GLOBAL_LINES:
        column, _, pixel = entry(table, line)
        global_ratios.append((column - pixel) / (LOADS * pixel))
    column = entry(table, "nsink_g")[0]
    pixel = entry(table, "nsink", "off")[2]
    global_ratios.append((column - sink_line) / (LOADS * pixel))
    result["cap_global_ratio"] = worst(global_ratios)

    row_ratios = []
    for line in ROW_LINES:
        for state in ROW_STATES:
            column, _, pixel = entry(table, line, state)
            row_ratios.append(column / (ROW_PIXELS * pixel))
    result["cap_row_ratio"] = worst(row_ratios)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(sys.argv[1])
    for name, value in ratios(load(folder / "caps.txt")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
