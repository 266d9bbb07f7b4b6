"""Figures of the bias_level_shift block bench (benches/shifters.sp) from its wrdata file."""

import os
import sys

import numpy as np

US = 1e-6

# input edges of the bench while enabled, in us
EDGES = {
    "sel0": (5.0, 8.0),
    "sel3": (5.0, 8.0),
    "b0": (5.0, 8.0),
    "b2": (5.0, 8.0),
    "rst": (5.0, 8.0),
    "fbrep": (5.0, 8.0),
    "pre": (5.0, 8.0),
    "wr": (5.0, 8.0),
    "xf": (5.0, 8.0),
    "rd": (10.0, 13.5),
    "fbsen": (10.5, 13.0),
}

# output halves of each shifter, None where the block has no complement
OUTPUTS = {
    "sel0": ("sel0", "sel0_b"),
    "sel3": ("sel3", "sel3_b"),
    "b0": ("b0", "b0_b"),
    "b2": ("b2", "b2_b"),
    "rst": ("rst", "rst_b"),
    "fbrep": ("fb_rep", "fb_rep_b"),
    "pre": ("pre", None),
    "wr": ("wr", "wr_b"),
    "xf": ("xf", "xf_b"),
    "rd": ("rd", "rd_b"),
    "fbsen": ("fb_sen", "fb_sen_b"),
}

ROW_LINES = ["wr", "wr_b", "rd", "rd_b", "xf", "xf_b"]

# the transfer line's drivers are slowed on purpose (a 20 uA limit on each half, and xf_b's PMOS
# halves some 0.2 us after xf is up, for the array's inrush), so its edges are timed in a window of
# their own and printed apart from the other lines' figures
SLOW = {"xf": 2.0}
WINDOW = 0.9


def timing(name):
    """Prefix of a line's figures and its window after each input edge, in us."""
    return (f"{name}_", SLOW[name]) if name in SLOW else ("", WINDOW)


# a tg half counts as on past this much from its off rail
THRESHOLD = 1.0


def load(path):
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 10:
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    waves = {}
    for column, name in enumerate(header):
        if name.startswith("v(") or name.startswith("i("):
            name = name[2:-1]
        waves[name] = data[:, column]
    if np.any(np.diff(waves["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return waves


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop] at which wave crosses level in the given direction."""
    window = (time >= start) & (time <= stop)
    index = np.flatnonzero(window)
    if index.size < 2:
        raise ValueError("window holds no samples")
    t = time[index]
    v = wave[index] - level
    if rising:
        hits = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        hits = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    if hits.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                         f"in {start / US:.3f}..{stop / US:.3f} us")
    k = hits[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def value_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise ValueError(f"{when / US:.3f} us outside the run")
    return float(np.interp(when, time, wave))


def mean_over(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("window holds no samples")
    return float(np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0]))


def alone_time(time, high_half, low_half, vdd, rising, start, stop):
    """Time for which one half of a tg conducts without the other on an edge (rising: turning on)."""
    t_high = crossing(time, high_half, THRESHOLD, rising, start, stop)
    t_low = crossing(time, low_half, vdd - THRESHOLD, not rising, start, stop)
    return abs(t_high - t_low)


def figures(waves):
    time = waves["time"]
    vdd = value_at(time, waves["en"], 19.5 * US)
    vddl = max(value_at(time, waves[f"{name}_l"], 6.0 * US) for name in ("sel0", "wr", "xf"))
    if not 3.0 < vdd < 6.0 or not 1.2 < vddl < 2.2:
        raise ValueError(f"supplies read {vdd:.3g} V and {vddl:.3g} V")
    result = {}

    # delays, skew between halves, time a tg half conducts alone; the slowed lines apart
    parts = [""] + [f"{name}_" for name in SLOW]
    delays, skews, alone = ({part: [] for part in parts} for _ in range(3))
    for name, (on, off) in EDGES.items():
        line = waves[f"{name}_l"]
        x, x_b = OUTPUTS[name]
        part, window = timing(name)
        for edge, rising in ((on, True), (off, False)):
            start, stop = (edge - 0.1) * US, (edge + window) * US
            t_in = crossing(time, line, vddl / 2, rising, start, stop)
            t_x = crossing(time, waves[x], vdd / 2, rising, t_in, stop)
            delays[part].append(t_x - t_in)
            if x_b is not None:
                t_xb = crossing(time, waves[x_b], vdd / 2, not rising, t_in, stop)
                delays[part].append(t_xb - t_in)
                skews[part].append(abs(t_x - t_xb))
                alone[part].append(alone_time(time, waves[x], waves[x_b], vdd, rising, t_in, stop))
    for part in parts:
        result[f"{part}delay_max_ns"] = max(delays[part]) * 1e9
        result[f"{part}skew_max_ns"] = max(skews[part]) * 1e9
        result[f"{part}half_alone_max_ns"] = max(alone[part]) * 1e9

    # row line edges, 10 to 90 %
    edges = {part: [] for part in parts}
    for name in ROW_LINES:
        rising_first = not name.endswith("_b")
        key = name.removesuffix("_b")
        on, off = EDGES[key]
        part, window = timing(key)
        for edge, rising in ((on, rising_first), (off, not rising_first)):
            start, stop = edge * US, (edge + window) * US
            low = crossing(time, waves[name], 0.1 * vdd, rising, start, stop)
            high = crossing(time, waves[name], 0.9 * vdd, rising, start, stop)
            edges[part].append(abs(high - low))
    result["row_edge_max_ns"] = max(edges[""]) * 1e9
    for part in parts[1:]:
        result[f"{part}edge_max_ns"] = max(edges[part]) * 1e9

    # idle supply current and bias, enabled and disabled
    supply = -(waves["vvdda"] + waves["vvddp"] + waves["vvddl"])
    result["idle_enabled_ua"] = mean_over(time, supply, 16.0 * US, 19.5 * US) / US
    result["idle_disabled_ua"] = mean_over(time, supply, 2.5 * US, 2.95 * US) / US
    result["ibn_ua"] = mean_over(time, waves["vmibn"], 16.0 * US, 19.5 * US) / US
    result["ibp_ua"] = mean_over(time, waves["vmibp"], 16.0 * US, 19.5 * US) / US
    result["ibn_disabled_na"] = abs(mean_over(time, waves["vmibn"], 2.5 * US, 2.95 * US)) * 1e9
    result["ibp_disabled_na"] = abs(mean_over(time, waves["vmibp"], 2.5 * US, 2.95 * US)) * 1e9
    result["vsink_v"] = value_at(time, waves["vsink"], 18.0 * US)
    result["vsink_disabled_v"] = value_at(time, waves["vsink"], 2.9 * US)

    # states: (time in us, node, expected high)
    half = vdd / 2
    states = []
    for x, x_b in OUTPUTS.values():
        states.append((1.5, x, False))
        if x_b is not None:
            states.append((1.5, x_b, True))
    states += [(1.5, "en", False), (1.5, "en_b", True), (6.0, "en", True), (6.0, "en_b", False)]
    states += [(10.9, "rd", True), (10.9, "fb_sen", True), (10.9, "pre", False),
               (11.5, "rd", False), (11.5, "rd_b", True), (11.5, "fb_sen", False),
               (11.5, "fb_sen_b", True), (11.5, "pre", False),
               (12.5, "rd", True), (12.5, "fb_sen", True), (12.5, "pre", False)]
    wrong = sum((value_at(time, waves[node], when * US) > half) != high for when, node, high in states)
    result["state_errors"] = wrong

    # sink gates against the row slice's own bias: (time in us, nsink on, nsink_g on)
    result["vsink_row_v"] = value_at(time, waves["xdut.vsink_row"], 18.0 * US)
    sink_errors = 0
    for when, live, rows in ((1.5, False, False), (6.0, True, True), (10.9, True, False), (16.0, False, False)):
        row_bias = value_at(time, waves["xdut.vsink_row"], when * US)
        for node, on in (("nsink", live), ("nsink_g", rows)):
            target = row_bias if on else 0.0
            if abs(value_at(time, waves[node], when * US) - target) > 0.05:
                sink_errors += 1
    result["sink_errors"] = sink_errors
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    result = figures(load(os.path.join(folder, "shifters.dat")))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
