import os

import numpy as np

from meas.data import read_table, report, run_dir, worst_signed
from meas.levels import COLOURS, SETS, frame_targets

# the colour deck's sub-frames: the set of each and the code latched in it
FRAME_SETS = ("red", "green", "blue") * 3
CODE_ORDER = (0, 0, 0, 0, 0, 0, 3, 3, 8)
COLUMNS = ("frame", "electrode", "vcom", "vref0_writeoff", "vref4_writeoff", "red_writeoff", "green_writeoff",
           "blue_writeoff")

# a set select reads as on above 90 % of vddl and off below 10 %; the bus carries its set within 1 mV
SELECT_ON, SELECT_OFF = 0.9, 0.1
BUS_TOLERANCE = 1e-3


def sets_in_force(table, vddl):
    """The one set selected at each frame's write off; none or two is an error of the run."""
    chosen = []
    for row in range(len(table["frame"])):
        levels = np.array([table[f"{name}_writeoff"][row] for name in COLOURS]) / vddl
        on = levels > SELECT_ON
        if np.count_nonzero(on) != 1 or np.count_nonzero(levels < SELECT_OFF) != len(COLOURS) - 1:
            raise ValueError(f"frame {row}: set selects {np.round(levels * vddl, 3)} V at write off")
        chosen.append(COLOURS[int(np.flatnonzero(on)[0])])
    return chosen


def frame_figures(table, vddl):
    chosen = sets_in_force(table, vddl)
    if chosen != list(FRAME_SETS):
        raise ValueError(f"sets in force {chosen}, expected {list(FRAME_SETS)}")
    bus = [(table["vref0_writeoff"][k] - SETS[name][0], table["vref4_writeoff"][k] - SETS[name][4])
           for k, name in enumerate(chosen)]
    errors = (table["electrode"] - frame_targets(table, CODE_ORDER, chosen)) * 1e3
    figures = {"error_max_mv": float(np.max(np.abs(errors))),
               "error_worst_mv": worst_signed(errors),
               "bus_error_max_mv": float(1e3 * np.max(np.abs(bus)))}
    for name in COLOURS:
        picked = np.array([set_name == name for set_name in chosen])
        figures[f"error_{name}_mv"] = worst_signed(errors[picked])
    for index, error in enumerate(errors):
        figures[f"error_frame{index}_mv"] = float(error)
    return figures


def main():
    if "SIGNOFF_VDDL" not in os.environ:
        raise RuntimeError("SIGNOFF_VDDL is not set")
    table = read_table(run_dir() / "colour.txt", COLUMNS)
    for name, value in frame_figures(table, float(os.environ["SIGNOFF_VDDL"])).items():
        report(name, value)


if __name__ == "__main__":
    main()
