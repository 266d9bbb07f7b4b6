import numpy as np

# the reference sets of the field-sequential mode; red is the specification's set and the only one
# of the monochrome mode
SETS = {
    "red": (0.9, 1.3, 1.9, 2.5, 2.9),
    "green": (1.1, 1.45, 1.9, 2.35, 2.7),
    "blue": (1.3, 1.6, 1.9, 2.2, 2.5),
}
COLOURS = tuple(SETS)
VREF = SETS["red"]
VCOM_LOW, VCOM_HIGH = 0.9, 2.9
CODES = 16
MIRROR_SUM = 3.8


def level(code, vref=VREF):
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    segment, step = divmod(code, 4)
    low, high = vref[segment], vref[segment + 1]
    return low + (high - low) * (step + 0.5) / 4


def electrode_target(code, vcom, vref=VREF):
    # a frame shown against the high vcom carries the mirrored level, so the liquid crystal sees
    # the same drive as against the low vcom
    if abs(vcom - VCOM_LOW) < 0.5:
        return level(code, vref)
    if abs(vcom - VCOM_HIGH) < 0.5:
        return MIRROR_SUM - level(code, vref)
    raise ValueError(f"vcom {vcom:.3f} V is at neither rail")


def frame_targets(table, codes, sets=None):
    """The electrode target of every frame of a bench table, from its code, its VCOM and its set."""
    frames = table["frame"].astype(int)
    if len(frames) != len(codes) or not np.array_equal(frames, np.arange(len(codes))):
        raise ValueError("the frame table does not hold every frame in order")
    sets = ["red"] * len(codes) if sets is None else list(sets)
    if len(sets) != len(codes):
        raise ValueError("every frame needs its reference set")
    return np.array([electrode_target(code, vcom, SETS[name])
                     for code, vcom, name in zip(codes, table["vcom"], sets)])


def all_levels(vref=VREF):
    return np.array([level(n, vref) for n in range(CODES)])


def mirrored(vref):
    return all(abs(vref[k] + vref[4 - k] - MIRROR_SUM) < 1e-9 for k in range(5))
