"""Droop on C2 and hold on C1 from the droop bench's wrdata files."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("xf", "wr", "nsink", "electrode_a", "electrode_b", "c1_a", "c1_b")
SETTLE = 0.5e-6
DROOP_SPAN = 5.6e-3
HOLD_SPAN = 5.4e-3


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    if data.shape[0] < 10:
        raise ValueError(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    waves = {"time": time}
    for index, name in enumerate(COLUMNS):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (value[found] - level) / (value[found] - value[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found])


def worst_change(time, value, start, span):
    if start < time[0] or start + span > time[-1]:
        raise ValueError(f"window {start:.3e} + {span:.3e} s is outside the data")
    reference = np.interp(start, time, value)
    inside = (time >= start) & (time <= start + span)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few points in the window")
    return float(np.max(np.abs(value[inside] - reference)))


def figures(waves):
    """Droop, C1 hold (sink on at both ends) and C1 swing (sink off), in mV."""
    time = waves["time"]
    levels = {name: 0.5 * np.max(waves[name]) for name in ("xf", "wr", "nsink")}
    if min(levels.values()) <= 0:
        raise ValueError("xf, wr or nsink never asserted")

    transfer_off = crossings(time, waves["xf"], levels["xf"], rising=False)
    if transfer_off.size != 1:
        raise ValueError(f"{transfer_off.size} transfers, expected 1")
    droop_start = transfer_off[0] + SETTLE

    # the sink gate falls slowly once its diode runs out of current, so its edges are taken near the top
    sink_level = 0.95 * np.max(waves["nsink"])
    sink_on = crossings(time, waves["nsink"], sink_level, rising=True)
    sink_off = crossings(time, waves["nsink"], sink_level, rising=False)
    write_off = crossings(time, waves["wr"], levels["wr"], rising=False)
    if sink_on.size != 3 or sink_off.size != 2 or write_off.size != 2:
        raise ValueError("expected sink pulses for transfer, rewrite and next transfer")
    if not write_off[1] < sink_off[1] < sink_on[2]:
        raise ValueError("rewrite, read off and next transfer out of order")
    if sink_on[2] - sink_off[1] < HOLD_SPAN - 1e-6:
        raise ValueError("C1 held for less than the hold span")
    hold_before = sink_off[1] - 0.2e-6
    hold_after = sink_on[2] + 1e-6
    if hold_after > time[-1]:
        raise ValueError("data ends before the sink settles again")
    swing_start = sink_off[1] + SETTLE

    droop = max(worst_change(time, waves[name], droop_start, DROOP_SPAN)
                for name in ("electrode_a", "electrode_b"))
    hold = max(abs(np.interp(hold_after, time, waves[name]) - np.interp(hold_before, time, waves[name]))
               for name in ("c1_a", "c1_b"))
    swing = max(worst_change(time, waves[name], swing_start, sink_on[2] - swing_start)
                for name in ("c1_a", "c1_b"))
    return 1e3 * droop, 1e3 * float(hold), 1e3 * swing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(sys.argv[1])
    droop, hold, swing = figures(load(folder / "droop_gmin15.txt"))
    droop16, hold16, _ = figures(load(folder / "droop_gmin16.txt"))
    print(f"droop_mv = {droop:.4f}")
    print(f"c1_hold_mv = {hold:.4f}")
    print(f"c1_swing_mv = {swing:.4f}")
    print(f"droop_mv_gmin16 = {droop16:.4f}")
    print(f"c1_hold_mv_gmin16 = {hold16:.4f}")


if __name__ == "__main__":
    main()
