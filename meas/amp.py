import numpy as np

from meas.data import read_columns, read_numeric, read_table, report, run_dir, worst_signed

LEVELS = (0.95, 1.9, 2.85)
IBN_UA = 1.0

# slew run: steps of the dac stand-in
STEP_UP_S = 15e-6
STEP_DOWN_S = 25e-6
RUN_END_S = 35e-6
IDLE_WINDOW_S = (4e-6, 4.9e-6)


def read_complex(path, names):
    """Read an ngspice wrdata file of complex vectors: (scale, real, imaginary) for each."""
    table = read_numeric(path, 3 * len(names), min_rows=2)
    data = {"freq": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return data


def loop_figures(freq, loop_gain):
    """Unity-gain frequency and phase margin at the first downward crossing of unity."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("loop gain needs a rising frequency axis of the same length")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below unity at the first frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below unity")
    upper = below[0]
    lower = upper - 1

    phase = np.unwrap(np.angle(loop_gain))
    fraction = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    log_freq = np.log(freq[lower]) + fraction * (np.log(freq[upper]) - np.log(freq[lower]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    # count the crossing phase in (-360, 0] deg, whatever the phase did below it
    crossing_degrees = np.degrees(crossing_phase)
    crossing_degrees -= 360 * np.ceil(crossing_degrees / 360)
    return float(np.exp(log_freq)), float(180 + crossing_degrees)


def gain_db(values):
    values = np.asarray(values, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("gain needs finite values")
    return float(20 * np.log10(np.abs(values[0])))


def edge_slew(time, voltage, start, end, low=0.2, high=0.8):
    """Slope between the 20 and 80 percent points of one edge, in V/us, positive either way."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise ValueError("edge needs time and voltage of the same length")
    if start < time[0] or end > time[-1] or end <= start:
        raise ValueError("edge window lies outside the record")
    window = (time >= start) & (time <= end)
    initial = np.interp(start, time, voltage)
    final = np.interp(end, time, voltage)
    swing = final - initial
    if abs(swing) < 0.1:
        raise ValueError(f"edge swings only {swing * 1e3:.1f} mV")
    moved = (voltage[window] - initial) / swing
    edge_time = time[window]
    crossings = []
    for share in (low, high):
        past = np.nonzero(moved >= share)[0]
        if past.size == 0 or past[0] == 0:
            raise ValueError(f"edge never crosses {share:.0%}")
        k = past[0]
        crossings.append(np.interp(share, moved[k - 1:k + 1], edge_time[k - 1:k + 1]))
    return float(abs(swing) * (high - low) / (crossings[1] - crossings[0]) * 1e-6)


def mean_between(time, values, start, end):
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= end)
    if start < time[0] or end > time[-1] or np.count_nonzero(window) < 2:
        raise ValueError("window lies outside the record")
    return float(np.mean(np.asarray(values, dtype=float)[window]))


def check_levels(measured):
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (len(LEVELS),) or np.max(np.abs(measured - LEVELS)) > 0.05:
        raise ValueError(f"levels {measured} are not {LEVELS}")


def main():
    folder = run_dir()

    closed = read_table(folder / "amp_op.txt", ["vdac", "sense", "out"])
    preset = read_table(folder / "amp_preset.txt", ["vdac", "out"])
    check_levels(closed["vdac"])
    check_levels(preset["vdac"])
    offset = (closed["sense"] - closed["vdac"]) * 1e3
    margin = (closed["out"] - preset["out"]) * 1e3

    gains, crossings, margins = [], [], []
    for level in LEVELS:
        data = read_complex(folder / f"amp_loop_{level:g}", ["sense_line", "out"])
        crossing, phase_margin = loop_figures(data["freq"], -data["sense_line"])
        gains.append(gain_db(data["out"]))
        crossings.append(crossing)
        margins.append(phase_margin)

    slew = read_columns(folder / "amp_slew.txt", ["out", "inp", "current"])
    time = slew["time"]
    slew_up = edge_slew(time, slew["out"], STEP_UP_S, STEP_DOWN_S - 0.5e-6)
    slew_down = edge_slew(time, slew["out"], STEP_DOWN_S, RUN_END_S - 0.5e-6)
    idle = mean_between(time, slew["current"], *IDLE_WINDOW_S) * 1e6 + IBN_UA

    report("gain_min_db", min(gains))
    for name, index in (("low", 0), ("middle", 1), ("high", 2)):
        report(f"ugf_{name}_khz", crossings[index] * 1e-3)
        report(f"pm_{name}_deg", margins[index])
    report("pm_min_deg", min(margins))
    report("slew_up_v_per_us", slew_up)
    report("slew_down_v_per_us", slew_down)
    report("iq_ua", idle)
    report("offset_middle_mv", offset[1])
    report("offset_worst_mv", worst_signed(offset))
    report("replica_margin_min_mv", min(margin))
    report("replica_margin_max_mv", max(margin))


if __name__ == "__main__":
    main()
