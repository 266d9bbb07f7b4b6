import numpy as np

from meas.data import read_table, report, run_dir, worst_signed

SEGMENTS = 4
SETTLED_COLUMNS = ["time", "segment", "error_lo", "error_hi"]
STEP_COLUMNS = ["time", "segment", "charge_lo", "charge_hi"]


def segments(table):
    chosen = table["segment"]
    if not np.array_equal(chosen, np.round(chosen)) or chosen.min() < 0 or chosen.max() >= SEGMENTS:
        raise ValueError(f"segments {chosen} are not whole numbers from 0 to {SEGMENTS - 1}")
    if not np.all(np.diff(table["time"]) > 0):
        raise ValueError("the table's times do not rise")
    return chosen.astype(int)


def settled_figures(table):
    """Errors of vlo and vhi against their references in mV, over a walk up and down the segments."""
    steps = np.diff(segments(table))
    if not (np.any(steps > 0) and np.any(steps < 0)):
        raise ValueError("the selects do not step both up and down")
    if set(table["segment"].astype(int)) != set(range(SEGMENTS)):
        raise ValueError("the selects do not visit every segment")
    error_lo = table["error_lo"] * 1e3
    error_hi = table["error_hi"] * 1e3
    return {"settled_error_mv": float(np.max(np.abs(np.concatenate([error_lo, error_hi])))),
            "settled_error_lo_mv": worst_signed(error_lo),
            "settled_error_hi_mv": worst_signed(error_hi)}


def step_figures(table):
    """Charge that each segment's turn-off leaves on vlo and vhi, in fC, and the difference."""
    chosen = segments(table)
    if sorted(chosen) != list(range(SEGMENTS)):
        raise ValueError(f"expected one turn-off of each segment, got {chosen}")
    charge_lo = table["charge_lo"] * 1e15
    charge_hi = table["charge_hi"] * 1e15
    order = np.argsort(chosen)
    charge_lo, charge_hi = charge_lo[order], charge_hi[order]
    # vlo of segment m+1 and vhi of segment m pass the same reference through twin switches
    return {"step_lo_fc": worst_signed(charge_lo),
            "step_hi_fc": worst_signed(charge_hi),
            "step_difference_fc": worst_signed(charge_lo - charge_hi),
            "step_twin_difference_fc": worst_signed(charge_lo[1:] - charge_hi[:-1])}


def main():
    settled = read_table(run_dir() / "selector_settled.txt", SETTLED_COLUMNS)
    steps = read_table(run_dir() / "selector_steps.txt", STEP_COLUMNS)
    for name, value in {**settled_figures(settled), **step_figures(steps)}.items():
        report(name, value)


if __name__ == "__main__":
    main()
