import os

import numpy as np

from meas.data import read_table, report, run_dir
from meas.levels import frame_targets

# the code latched in each frame of the codes bench; with the inversion the written levels swing
# 0 15 0 14 1 13 .. 8 7, and each is judged against the VCOM after its transfer
CODE_ORDER = (0, 0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7)
FRAME_COLUMNS = ("frame", "electrode", "vcom", "vdac_sample", "vdac_writeoff", "follower_a",
                 "vddp_line_a", "vddp_blank_a")


def frame_errors(table, codes=CODE_ORDER):
    return (table["electrode"] - frame_targets(table, codes)) * 1e3


def drawn_ua(currents, name):
    """Largest current drawn from a supply, in uA; a source delivering current reads negative in ngspice."""
    worst = -np.min(currents) * 1e6
    if not worst > 0:
        raise ValueError(f"{name}: no current drawn ({worst:.3g} uA), the supply sign is wrong")
    return worst


def level_steps(targets, electrode):
    """Least rise from every frame of one level to every frame of the next, for each pair of levels."""
    levels = np.unique(np.round(targets, 6))
    if levels.size < 2:
        raise ValueError("fewer than two levels written")
    steps = []
    for low, high in zip(levels[:-1], levels[1:]):
        below = electrode[np.isclose(targets, low, atol=1e-6)]
        above = electrode[np.isclose(targets, high, atol=1e-6)]
        steps.append(above.min() - below.max())
    return np.array(steps)


def codes_figures(table, supply, vdd, vddl, codes=CODE_ORDER):
    # the loop writes the target itself into the pixel; vdac carries it before the follower's drop
    written = frame_targets(table, codes)
    error = (table["electrode"] - written) * 1e3
    worst = int(np.argmax(np.abs(error)))
    steps = level_steps(written, table["electrode"]) * 1e3
    power = -(supply["vdda_a"][0] * vdd + supply["vddl_a"][0] * vddl) * 1e6
    if power <= 0:
        raise ValueError(f"channel power {power:.3g} uW is not positive: the supply currents are wrong")
    return {
        "error_max_mv": abs(error[worst]),
        "error_worst_signed_mv": error[worst],
        "error_worst_frame": worst,
        "min_step_mv": steps.min(),
        "channel_uw": power,
        "follower_ua": np.max(np.abs(table["follower_a"])) * 1e6,
        "vddp_line_ua": drawn_ua(table["vddp_line_a"], "vddp in a line"),
        "vddp_blank_ua": drawn_ua(table["vddp_blank_a"], "vddp in blanking"),
        "vdac_sample_error_mv": np.max(np.abs(table["vdac_sample"] - written)) * 1e3,
        "vdac_writeoff_error_mv": np.max(np.abs(table["vdac_writeoff"] - written)) * 1e3,
    }


def supply_voltages():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set") from None


def main():
    folder = run_dir()
    table = read_table(folder / "codes.txt", FRAME_COLUMNS)
    supply = read_table(folder / "codes_supply.txt", ("vdda_a", "vddl_a"))
    vdd, vddl = supply_voltages()
    figures = codes_figures(table, supply, vdd, vddl)
    for frame, error in enumerate(frame_errors(table)):
        report(f"error_frame{frame:02d}_mv", error)
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
