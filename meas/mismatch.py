import numpy as np

from meas.data import read_table, report, run_dir
from meas.levels import electrode_target

CODE_ORDER = (15, 8, 0)
NAMES = ("error_low_mv", "error_middle_mv", "error_high_mv")


def mismatch_figures(table, codes=CODE_ORDER):
    frames = table["frame"].astype(int)
    if not np.array_equal(frames, np.arange(len(codes))):
        raise ValueError("the frame table does not hold every frame in order")
    targets = np.array([electrode_target(code, vcom) for code, vcom in zip(codes, table["vcom"])])
    errors = (table["electrode"] - targets) * 1e3
    order = np.argsort(targets)
    return {name: errors[index] for name, index in zip(NAMES, order)}


def main():
    table = read_table(run_dir() / "mismatch.txt", ("frame", "electrode", "vcom"))
    for name, value in mismatch_figures(table).items():
        report(name, value)


if __name__ == "__main__":
    main()
