import numpy as np

from meas.data import read_columns, report, run_dir, sample
from meas.levels import electrode_target

COLUMNS = ("vdda", "vddp", "vddl", "enable", "i_vdda", "i_vddp", "i_vddl", "pre", "rd", "rd_b",
           "fb_sen", "fb_sen_b", "xf", "xf_b", "wr", "wr_b", "electrode", "vcom")

# codes of part a and part b, as the deck drives them
CODES = (0, 15)

# a switch counts as on from this gate drive, below every corner's threshold of the 5 V devices
GATE_ON = 0.4
# below this the 5 V drivers do not yet hold their outputs and every p gate trails its rail; it is
# 0.5 V above the highest 5 V pfet threshold of the corners (0.98 V at slow)
RAIL_JUDGED = 1.5
AVERAGE_WINDOW = 1e-6
GRID_STEP = 10e-9
# the electrode is judged as in the codes bench, about 5 us after xf falls
JUDGE_DELAY = 4.9e-6

# each phase as (n gate, p gate, rail of its drivers and of the p half)
PHASES = {
    "pre": ("pre", None, "vdda"),
    "read": ("rd", "rd_b", "vddp"),
    "sense": ("fb_sen", "fb_sen_b", "vdda"),
    "transfer": ("xf", "xf_b", "vddp"),
    "write": ("wr", "wr_b", "vddp"),
}
PAIRS = (("pre", "read"), ("pre", "sense"), ("transfer", "write"))


def gate_drive(waves, phase):
    """The larger of the n half's gate voltage and the p half's gate drive below its rail."""
    n_gate, p_gate, rail = PHASES[phase]
    drive = waves[n_gate]
    if p_gate is not None:
        drive = np.maximum(drive, waves[rail] - waves[p_gate])
    return drive


def positive_runs(time, margin):
    """Lengths of the spans where a piecewise-linear margin is above zero, in seconds."""
    runs, length = [], 0.0
    for index in range(len(time) - 1):
        start, end = margin[index], margin[index + 1]
        step = time[index + 1] - time[index]
        if start > 0 and end > 0:
            length += step
        elif start > 0:
            length += step * start / (start - end)
        elif end > 0:
            length += step * end / (end - start)
        if end <= 0 and length > 0:
            runs.append(length)
            length = 0.0
    if length > 0:
        runs.append(length)
    return runs


def rail_up(waves, phase):
    """Where the rail of a phase's drivers holds their outputs, so that its gates are judged."""
    return waves[PHASES[phase][2]] > RAIL_JUDGED


def judged_drive(waves, phase):
    return np.where(rail_up(waves, phase), gate_drive(waves, phase) - GATE_ON, -1.0)


def longest_overlap_ns(waves, first, second):
    margin = np.minimum(judged_drive(waves, first), judged_drive(waves, second))
    return 1e9 * max(positive_runs(waves["time"], margin), default=0.0)


def enable_low(waves):
    return waves["enable"] < 0.5 * np.max(waves["vdda"])


def phase_on_ns(waves, window):
    """Total time that any phase conducts inside the window, each once the rail of its drivers is up."""
    drive = np.max([judged_drive(waves, phase) for phase in PHASES], axis=0)
    margin = np.where(window, drive, -1.0)
    return 1e9 * sum(positive_runs(waves["time"], margin))


def peak_average(time, current, window=AVERAGE_WINDOW, step=GRID_STEP, mask=None):
    """Largest average over any window of the current that a rail delivers (a positive current)."""
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    grid = np.arange(time[0] + window, time[-1], step)
    if grid.size == 0:
        raise ValueError("the record is shorter than the averaging window")
    average = (np.interp(grid, time, charge) - np.interp(grid - window, time, charge)) / window
    if mask is not None:
        level = mask.astype(float)
        inside = (np.interp(grid, time, level) > 0.5) & (np.interp(grid - window, time, level) > 0.5)
        if not np.any(inside):
            raise ValueError("the mask holds no window")
        average = average[inside]
    return float(np.max(average))


def falling_edges(time, value, level):
    above = value > level
    found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (value[found] - level) / (value[found] - value[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found])


def first_code_errors(waves, codes=CODES):
    """Electrode error after the one transfer of each part with enable high, in mV."""
    level = 0.5 * np.max(waves["vddp"])
    transfers = falling_edges(waves["time"], waves["xf"], level)
    enabled = np.interp(transfers, waves["time"], (~enable_low(waves)).astype(float)) > 0.5
    transfers = transfers[enabled]
    if transfers.size != len(codes):
        raise ValueError(f"{transfers.size} transfers, expected one a part ({len(codes)})")
    errors = []
    for code, xf_off in zip(codes, transfers):
        at = xf_off + JUDGE_DELAY
        electrode = sample(waves["time"], waves["electrode"], at)[0]
        vcom = sample(waves["time"], waves["vcom"], at)[0]
        errors.append(1e3 * (electrode - electrode_target(code, vcom)))
    return errors


def figures(waves):
    low = enable_low(waves)
    if not np.any(low) or np.all(low):
        raise ValueError("enable is never low, or never high")
    results = {}
    for first, second in PAIRS:
        results[f"overlap_{first}_{second}_ns"] = longest_overlap_ns(waves, first, second)
    results["overlap_ns"] = max(results[f"overlap_{first}_{second}_ns"] for first, second in PAIRS)
    results["phase_on_enable_low_ns"] = phase_on_ns(waves, low)
    for rail in ("vdda", "vddp", "vddl"):
        delivered = -waves[f"i_{rail}"]
        results[f"peak_{rail}_ua"] = 1e6 * peak_average(waves["time"], delivered)
        results[f"peak_{rail}_enable_low_ua"] = 1e6 * peak_average(waves["time"], delivered, mask=low)
    errors = first_code_errors(waves)
    for part, error in zip("ab", errors):
        results[f"first_code_error_{part}_mv"] = error
    results["first_code_error_mv"] = max(abs(error) for error in errors)
    return results


def main():
    waves = read_columns(run_dir() / "powerup.txt", COLUMNS)
    for name, value in figures(waves).items():
        report(name, value)


if __name__ == "__main__":
    main()
