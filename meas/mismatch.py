import numpy as np

from meas.data import read_table, report, run_dir
from meas.levels import frame_targets

CODE_ORDER = (15, 8, 0)
NAMES = ("error_low_mv", "error_middle_mv", "error_high_mv")


def mismatch_figures(table, codes=CODE_ORDER):
    targets = frame_targets(table, codes)
    errors = (table["electrode"] - targets) * 1e3
    order = np.argsort(targets)
    return {name: errors[index] for name, index in zip(NAMES, order)}


def main():
    table = read_table(run_dir() / "mismatch.txt", ("frame", "electrode", "vcom"))
    for name, value in mismatch_figures(table).items():
        report(name, value)


if __name__ == "__main__":
    main()
