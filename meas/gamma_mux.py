import sys

import numpy as np

from meas.data import read_columns, read_table, report, run_dir, sample

SETS = ("red", "green", "blue")
LINES = 5

LEVEL_COLUMNS = ["set", "line", "level"]
LEAK_COLUMNS = ["red", "green", "blue", "set", "line", "current"]
ON_COLUMNS = ["line", "source"] + [f"{name}{line}" for name in SETS for line in range(LINES)]
WAVE_COLUMNS = (["set_red", "set_green", "set_blue"]
                + [f"on_{name}{side}" for name in SETS for side in ("", "_b")]
                + [f"vref{line}" for line in range(LINES)]
                + [f"far{line}" for line in range(LINES)])

LINE_RANGE = (0.9, 2.9)
MAX_SWEEP_STEP = 0.05
SETTLE_DELAY = 1e-6
# changes in the colour order, each of which the run must hold
FORWARD = (("red", "green"), ("green", "blue"), ("blue", "red"))


def levels_by_set(table):
    """Each set's five levels from the deck's table, as an array of sets by lines."""
    levels = np.full((len(SETS), LINES), np.nan)
    for index, line, level in zip(table["set"], table["line"], table["level"]):
        levels[int(index), int(line)] = level
    if np.any(np.isnan(levels)) or len(table["set"]) != len(SETS) * LINES:
        raise ValueError("the levels table does not hold every set and line once")
    return levels


def on_resistance(table):
    """Each switch's on-resistance in ohm against the line voltage, from the 5 mV drop across it."""
    line = table["line"]
    steps = np.diff(line)
    if not np.all(steps > 0) or steps.max() > MAX_SWEEP_STEP + 1e-9:
        raise ValueError(f"the line sweep does not rise in steps of at most {MAX_SWEEP_STEP * 1e3:g} mV")
    if line[0] > LINE_RANGE[0] + 1e-9 or line[-1] < LINE_RANGE[1] - 1e-9:
        raise ValueError(f"the line sweep {line[0]:.3g} .. {line[-1]:.3g} V misses {LINE_RANGE}")
    drop = line - table["source"]
    if np.any(drop <= 0):
        raise ValueError("the sources do not stand below the line")
    inside = (line >= LINE_RANGE[0] - 1e-9) & (line <= LINE_RANGE[1] + 1e-9)
    resistance = {}
    for name in ON_COLUMNS[2:]:
        current = table[name][inside]
        if np.any(current <= 0):
            raise ValueError(f"switch {name} passes no current from the line to its source")
        resistance[name] = drop[inside] / current
    return resistance


def on_figures(table):
    resistance = on_resistance(table)
    return {"on_resistance_max_ohm": max(float(np.max(values)) for values in resistance.values())}


def edges(time, wave, level, rising=True):
    """Times at which a wave crosses a level in one direction, by linear interpolation."""
    above = wave > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def set_changes(waves):
    """Each rise of a select as (time, new set, old set), the old set None for the first."""
    rises = []
    falls = []
    for index, name in enumerate(SETS):
        select = waves[f"set_{name}"]
        half = 0.5 * np.max(select)
        rises += [(at, index) for at in edges(waves["time"], select, half, rising=True)]
        falls += [(at, index) for at in edges(waves["time"], select, half, rising=False)]
    changes = []
    for at, index in sorted(rises):
        before = [fall for fall in falls if fall[0] < at]
        changes.append((at, index, max(before)[1] if before else None))
    return changes


def drives(waves, levels):
    """Each switch's gate drive in V, sets by lines by time, positive while it counts as conducting.

    A switch conducts while its nmos gate stands above the lower of its two terminals or its pmos
    gate below the higher, that is from zero gate drive, before either half reaches its threshold.
    """
    result = np.empty((len(SETS), LINES, len(waves["time"])))
    for index, name in enumerate(SETS):
        for line in range(LINES):
            vref = waves[f"vref{line}"]
            source = levels[index, line]
            n_drive = waves[f"on_{name}"] - np.minimum(vref, source)
            p_drive = np.maximum(vref, source) - waves[f"on_{name}_b"]
            result[index, line] = np.maximum(n_drive, p_drive)
    return result


def conducting_time(time, on):
    """Total time in s for which a boolean record is true, with its edges placed by the step."""
    step = np.diff(time)
    both = on[:-1] & on[1:]
    either = on[:-1] ^ on[1:]
    return float(np.sum(step[both]) + 0.5 * np.sum(step[either]))


def overlap_figures(waves, levels):
    """Time in ns for which switches of two sets conduct together on any line."""
    time = waves["time"]
    drive = drives(waves, levels)
    conducting = drive > 0
    together = np.zeros(len(time), dtype=bool)
    for line in range(LINES):
        together |= np.sum(conducting[:, line, :], axis=0) >= 2
    changes = set_changes(waves)
    for at, new, _ in changes:
        judged = np.searchsorted(time, at + SETTLE_DELAY)
        if judged >= len(time):
            raise ValueError("the record ends within 1 us of a select's rise")
        if np.any(drive[new, :, judged] <= 0):
            raise ValueError(f"{SETS[new]} does not conduct on every line 1 us after its select rises")
    return {"overlap_ns": 1e9 * conducting_time(time, together)}


def settle_figures(waves, levels):
    """Far-end error against the new set's level 1 us after each change, in mV."""
    changes = [change for change in set_changes(waves) if change[2] is not None]
    seen = {(SETS[old], SETS[new]) for _, new, old in changes}
    missing = [pair for pair in FORWARD if pair not in seen]
    if missing:
        raise ValueError(f"the run holds no change {missing}")
    if not any((second, first) in seen for first, second in FORWARD):
        raise ValueError("the run holds no change back against the colour order")
    errors = []
    for at, new, _ in changes:
        for line in range(LINES):
            far = sample(waves["time"], waves[f"far{line}"], at + SETTLE_DELAY)[0]
            errors.append(1e3 * (far - levels[new, line]))
    errors = np.abs(errors)
    return {"settle_mv": float(np.max(errors))}


def leak_figures(table):
    """Largest current in uA in any source of the three sets while enable is low."""
    cases = set(zip(table["red"], table["green"], table["blue"]))
    alone = {tuple(row) for row in np.eye(len(SETS))}
    if not alone <= cases:
        raise ValueError("the enable-low cases do not select each set alone")
    per_case = len(SETS) * LINES
    if len(table["current"]) != per_case * len(cases):
        raise ValueError(f"each enable-low case must list all {per_case} sources")
    return {"enable_low_leak_ua": 1e6 * float(np.max(np.abs(table["current"])))}


def interlock_figures(table):
    """Largest current in uA in any source of the three sets with enable high and two or three latches high."""
    cases = set(zip(table["red"], table["green"], table["blue"]))
    pairs = {(1.0, 1.0, 0.0), (0.0, 1.0, 1.0), (1.0, 0.0, 1.0)}
    if not pairs <= cases or any(sum(case) < 2 for case in cases):
        raise ValueError(f"the interlock cases hold the latch states {sorted(cases)}, not every pair of sets")
    per_case = len(SETS) * LINES
    if len(table["current"]) != per_case * len(cases):
        raise ValueError(f"each interlock case must list all {per_case} sources")
    return {"interlock_leak_ua": 1e6 * float(np.max(np.abs(table["current"])))}


def switching_figures(folder):
    levels = levels_by_set(read_table(folder / "gamma_mux_levels.txt", LEVEL_COLUMNS))
    waves = read_columns(folder / "gamma_mux_waves.txt", WAVE_COLUMNS)
    return {**overlap_figures(waves, levels), **settle_figures(waves, levels)}


def leakage_figures(folder):
    figures = leak_figures(read_table(folder / "gamma_mux_leak.txt", LEAK_COLUMNS))
    figures.update(interlock_figures(read_table(folder / "gamma_mux_interlock.txt", LEAK_COLUMNS)))
    return figures


def sweep_figures(folder):
    return on_figures(read_columns(folder / "gamma_mux_on.txt", ON_COLUMNS))


# the set changes deck, the deck of the switches' leakage cases and the on-resistance sweep
DECKS = {"switching": switching_figures, "dc": leakage_figures, "on": sweep_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in DECKS:
        raise SystemExit(f"usage: python3 -m meas.gamma_mux {{{','.join(DECKS)}}}")
    for name, value in DECKS[argv[0]](run_dir()).items():
        report(name, value)


if __name__ == "__main__":
    main()
