import numpy as np

from meas.data import read_columns, read_table, report, run_dir, sample
from meas.levels import frame_targets

CODE_ORDER = (0, 0, 0)
WAVES = ("sink_gate", "rest_gate", "vddp_far", "c1_live", "c1_load_near", "c1_load_far", "sink", "xf", "rd")
FULL_SWING_V = 1.8
SETTLE_DELAY = 3e-6
# the program value is read just before read off, where the live row's sink still takes it
PROGRAM_BEFORE_READ_OFF = 0.2e-6
# the loads must hold the live pixel's level at every transfer, or the field is not flat
FLAT_FIELD_V = 0.05


def crossings(time, signal, threshold, rising):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def swing_errors(table, codes=CODE_ORDER):
    """Electrode error, mV, of the frame whose transfer swings the field up and of the one that swings it down."""
    targets = frame_targets(table, codes)
    errors = (table["electrode"] - targets) * 1e3
    steps = np.diff(targets)
    rising = np.nonzero(steps >= FULL_SWING_V)[0] + 1
    falling = np.nonzero(steps <= -FULL_SWING_V)[0] + 1
    if len(rising) != 1 or len(falling) != 1:
        raise ValueError(f"expected one full-swing transfer each way, the targets are {targets} V")
    return errors[rising[0]], errors[falling[0]]


def transfers(waves):
    """(program sample, sinks on, xf off) for every transfer that follows a programmed line."""
    time = waves["time"]
    high = waves["sink"].max()
    if not high > 3.0:
        raise ValueError(f"the sink phase never rises ({high:.3g} V)")
    sinks_on = crossings(time, waves["sink"], high / 2, True)
    xf_off = crossings(time, waves["xf"], high / 2, False)
    read_off = crossings(time, waves["rd"], high / 2, False)
    result = []
    for start in sinks_on:
        lines = read_off[read_off < start]
        ends = xf_off[xf_off > start]
        if len(lines) == 0:
            continue
        if len(ends) == 0:
            raise ValueError(f"the transfer from {start * 1e6:.2f} us has no xf off")
        result.append((lines[-1] - PROGRAM_BEFORE_READ_OFF, start, ends[0]))
    if len(result) < 2:
        raise ValueError(f"found {len(result)} transfers after a line, expected at least 2")
    return result


def check_flat_field(waves, windows):
    time = waves["time"]
    for _, start, _ in windows:
        live = sample(time, waves["c1_live"], start)[0]
        for name in ("c1_load_near", "c1_load_far"):
            load = sample(time, waves[name], start)[0]
            if abs(load - live) > FLAT_FIELD_V:
                raise ValueError(f"{name} holds {load:.3f} V against the live pixel's {live:.3f} V "
                                 f"at {start * 1e6:.2f} us: the field is not flat")


def nsink_errors(waves, windows):
    """Worst error, mV, of the sink gates against the program value, 3 us after sinks on and at xf off."""
    time = waves["time"]
    settle, xf_off = [], []
    for program, start, end in windows:
        target = sample(time, waves["sink_gate"], program)[0]
        for name in ("sink_gate", "rest_gate"):
            settle.append(sample(time, waves[name], start + SETTLE_DELAY)[0] - target)
            xf_off.append(sample(time, waves[name], end)[0] - target)
    settle, xf_off = np.array(settle) * 1e3, np.array(xf_off) * 1e3
    return settle[np.argmax(np.abs(settle))], xf_off[np.argmax(np.abs(xf_off))]


def headroom(waves):
    """Least margin of vddp at the column's far end over the highest C1, live or load, at the same instant,
    from the first program on; and the lowest vddp and highest C1 apart."""
    time = waves["time"]
    high = waves["rd"].max()
    starts = crossings(time, waves["rd"], high / 2, True)
    if len(starts) == 0:
        raise ValueError("no program phase")
    after = time >= starts[0]
    c1 = np.maximum(np.maximum(waves["c1_live"], waves["c1_load_near"]), waves["c1_load_far"])[after]
    vddp = waves["vddp_far"][after]
    return (vddp - c1).min(), vddp.min(), c1.max()


def main():
    folder = run_dir()
    table = read_table(folder / "array_frames.txt", ("frame", "electrode", "vcom"))
    waves = read_columns(folder / "array_wave.txt", WAVES)
    rise, fall = swing_errors(table)
    windows = transfers(waves)
    check_flat_field(waves, windows)
    settle, at_xf_off = nsink_errors(waves, windows)
    margin, vddp_low, c1_high = headroom(waves)
    report("error_rise_mv", rise)
    report("error_fall_mv", fall)
    report("error_max_mv", max(abs(rise), abs(fall)))
    report("nsink_settle_signed_mv", settle)
    report("nsink_settle_mv", abs(settle))
    report("nsink_xf_off_mv", abs(at_xf_off))
    report("nsink_program_v", sample(waves["time"], waves["sink_gate"], windows[0][0])[0])
    report("vddp_low_v", vddp_low)
    report("c1_high_v", c1_high)
    report("vddp_headroom_v", margin)


if __name__ == "__main__":
    main()
