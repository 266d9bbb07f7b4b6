import numpy as np

from meas.data import read_columns, report, run_dir, sample

READBACK_DELAY = 5e-6
FINAL_BEFORE_WRITE_OFF = 0.1e-6
PROGRAM_LENGTH = 12e-6
# the lowest and highest levels are 1.9 V apart; a bench whose steps are smaller is not full scale
FULL_SCALE_V = 1.8


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    # interpolate the crossing
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def readback_errors(time, sense, rd, rd_high):
    starts = rising_edges(time, rd, rd_high / 2)
    if len(starts) < 2:
        raise ValueError(f"found {len(starts)} program phases, expected at least 2")
    settled = np.array([sample(time, sense, start + READBACK_DELAY)[0] for start in starts[1:]])
    return (settled - final_levels(time, sense, starts[1:])) * 1e3


def final_levels(time, sense, starts):
    """The sense line just before write off in every program that opens at one of starts."""
    return np.array([sample(time, sense, start + PROGRAM_LENGTH - FINAL_BEFORE_WRITE_OFF)[0] for start in starts])


def check_full_scale(finals):
    steps = np.diff(finals)
    if len(steps) < 2 or steps[0] < FULL_SCALE_V or steps[-1] > -FULL_SCALE_V:
        raise ValueError(f"the programs are not a full-scale step up then down: finals {finals} V")


def write_slope(time, write, start, stop):
    """Largest slope of the write line, V/us, between two times, over 100 ns windows."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError("no samples in the slope window")
    grid = np.arange(start, stop, 10e-9)
    values = np.interp(grid, time[window], write[window])
    rate = np.abs(values[10:] - values[:-10]) / 100e-9
    return rate.max() * 1e-6


def main():
    data = read_columns(run_dir() / "settle_wave.txt", ["sense", "write", "rd"])
    time, rd = data["time"], data["rd"]
    starts = rising_edges(time, rd, rd.max() / 2)
    check_full_scale(final_levels(time, data["sense"], starts))
    errors = readback_errors(time, data["sense"], rd, rd.max())
    worst = int(np.argmax(np.abs(errors)))
    report("error_mv", abs(errors[worst]))
    report("error_up_mv", errors[0])
    report("error_down_mv", errors[-1])
    # preset opens 5.25 us before program
    slopes = [write_slope(time, data["write"], start - 5.3e-6, start - 1.0e-6) for start in starts[1:]]
    report("write_slope_min_v_per_us", min(slopes))


if __name__ == "__main__":
    main()
