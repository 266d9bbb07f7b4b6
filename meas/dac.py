import numpy as np

from meas.data import read_table, report, run_dir
from meas.levels import CODES, all_levels


def dac_figures(measured):
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (CODES,):
        raise ValueError(f"expected {CODES} levels, got {measured.shape}")
    error = (measured - all_levels()) * 1e3
    worst = int(np.argmax(np.abs(error)))
    return {"dac_error_max_mv": abs(error[worst]),
            "dac_error_worst_code": worst,
            "dac_min_step_mv": float(np.min(np.diff(measured)) * 1e3)}


def main():
    table = read_table(run_dir() / "dac_levels.txt", ["code", "vdac"])
    if not np.array_equal(table["code"], np.arange(CODES)):
        raise ValueError("dac_levels.txt does not hold every code in order")
    levels = table["vdac"]
    for name, value in dac_figures(levels).items():
        report(name, value)


if __name__ == "__main__":
    main()
