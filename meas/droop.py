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


def last_falling_crossing(time, value, level):
    above = value > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError(f"no falling crossing of {level} V")
    i = falls[-1]
    fraction = (value[i] - level) / (value[i] - value[i + 1])
    return time[i] + fraction * (time[i + 1] - time[i])


def worst_change(time, value, start, span):
    if start < time[0] or start + span > time[-1]:
        raise ValueError(f"window {start:.3e} + {span:.3e} s is outside the data")
    reference = np.interp(start, time, value)
    inside = (time >= start) & (time <= start + span)
    if np.count_nonzero(inside) < 2:
        raise ValueError("too few points in the window")
    return float(np.max(np.abs(value[inside] - reference)))


def figures(waves):
    time = waves["time"]
    levels = {name: 0.5 * np.max(waves[name]) for name in ("xf", "wr", "nsink")}
    if min(levels.values()) <= 0:
        raise ValueError("xf, wr or nsink never asserted")
    transfer_end = last_falling_crossing(time, waves["xf"], levels["xf"]) + SETTLE
    write_end = SETTLE + max(last_falling_crossing(time, waves[name], levels[name])
                             for name in ("wr", "nsink"))
    if write_end < transfer_end:
        raise ValueError("C1 was not rewritten after the transfer")
    droop = max(worst_change(time, waves[name], transfer_end, DROOP_SPAN)
                for name in ("electrode_a", "electrode_b"))
    hold = max(worst_change(time, waves[name], write_end, HOLD_SPAN)
               for name in ("c1_a", "c1_b"))
    return 1e3 * droop, 1e3 * hold


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path(sys.argv[1])
    droop, hold = figures(load(folder / "droop_gmin15.txt"))
    droop16, hold16 = figures(load(folder / "droop_gmin16.txt"))
    print(f"droop_mv = {droop:.4f}")
    print(f"c1_hold_mv = {hold:.4f}")
    print(f"droop_mv_gmin16 = {droop16:.4f}")
    print(f"c1_hold_mv_gmin16 = {hold16:.4f}")


if __name__ == "__main__":
    main()
