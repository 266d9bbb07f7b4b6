"""Steps that the write TG leaves on C1 and the transfer TG on C2, from the pixel_steps bench."""

import numpy as np

from meas.data import read_columns, report, run_dir, sample

LEVELS = ("low", "middle", "high")
COLUMNS = ("wr", "xf") + tuple(f"{node}_{level}" for level in LEVELS for node in ("c1", "fs", "electrode"))
BEFORE = 0.1e-6
AFTER = 1.0e-6


def falling_edges(time, value):
    """Times where a phase falls through half of its high level."""
    half = 0.5 * np.max(value)
    if half <= 0:
        raise ValueError("phase never asserted")
    above = value > half
    found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (value[found] - half) / (value[found] - value[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found])


def rising_edges(time, value):
    return falling_edges(time, -value + np.max(value))


def edges(waves):
    """Write off, and the fall of the transfer that follows it."""
    time = waves["time"]
    write_off = falling_edges(time, waves["wr"])
    if write_off.size != 1:
        raise ValueError(f"{write_off.size} write-off edges, expected 1")
    transfer_on = rising_edges(time, waves["xf"])
    transfer_on = transfer_on[transfer_on > write_off[0]]
    transfer_off = falling_edges(time, waves["xf"])
    transfer_off = transfer_off[transfer_off > write_off[0]]
    if transfer_on.size != 1 or transfer_off.size != 1 or not transfer_on[0] < transfer_off[0]:
        raise ValueError("expected one transfer after write off")
    return write_off[0], transfer_off[0]


def step(time, value, edge):
    before, after = sample(time, value, [edge - BEFORE, edge + AFTER])
    return after - before


def figures(waves):
    """Write step on C1, transfer step on C2 and the pixel's own electrode error, in mV, per level."""
    time = waves["time"]
    write_off, transfer_off = edges(waves)
    result = {}
    for level in LEVELS:
        programmed = sample(time, waves[f"fs_{level}"], write_off - BEFORE)[0]
        held = sample(time, waves[f"electrode_{level}"], transfer_off + AFTER)[0]
        result[f"write_step_{level}_mv"] = 1e3 * step(time, waves[f"c1_{level}"], write_off)
        result[f"transfer_step_{level}_mv"] = 1e3 * step(time, waves[f"electrode_{level}"], transfer_off)
        result[f"error_{level}_mv"] = 1e3 * (held - programmed)
        result[f"level_{level}_v"] = programmed
    for name in ("write_step", "transfer_step", "error"):
        values = [result[f"{name}_{level}_mv"] for level in LEVELS]
        result[f"{name}_max_mv"] = float(np.max(np.abs(values)))
    return result


def main():
    waves = read_columns(run_dir() / "pixel_steps.txt", COLUMNS)
    for name, value in figures(waves).items():
        report(name, value)


if __name__ == "__main__":
    main()
