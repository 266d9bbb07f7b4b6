import numpy as np

VREF = (0.9, 1.3, 1.9, 2.5, 2.9)
CODES = 16
MIRROR_SUM = 3.8


def level(code):
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    segment, step = divmod(code, 4)
    low, high = VREF[segment], VREF[segment + 1]
    return low + (high - low) * (step + 0.5) / 4


def electrode_target(code, vcom):
    # a frame shown against the high vcom carries the mirrored level, so the liquid crystal sees
    # the same drive as against the low vcom
    if abs(vcom - VREF[0]) < 0.5:
        return level(code)
    if abs(vcom - VREF[-1]) < 0.5:
        return MIRROR_SUM - level(code)
    raise ValueError(f"vcom {vcom:.3f} V is at neither rail")


def frame_targets(table, codes):
    """The electrode target of every frame of a bench table, from its code and its VCOM."""
    frames = table["frame"].astype(int)
    if len(frames) != len(codes) or not np.array_equal(frames, np.arange(len(codes))):
        raise ValueError("the frame table does not hold every frame in order")
    return np.array([electrode_target(code, vcom) for code, vcom in zip(codes, table["vcom"])])


def all_levels():
    return np.array([level(n) for n in range(CODES)])
