import numpy as np

from meas.amp import LEVELS, check_levels, loop_figures, read_complex
from meas.data import read_table, report, run_dir

NAMES = ("low", "middle", "high")
# the preset loop's output must sit at the same level with the loop opened at ac
LEVEL_TOLERANCE_V = 0.01


def follower_gm(vgs, vgs_raised, drain, drain_raised):
    """Small-signal gm from two operating points of the follower, in siemens."""
    step = vgs_raised - vgs
    if not np.isfinite(step) or abs(step) < 1e-5:
        raise ValueError(f"vgs moved by {step * 1e3:.4f} mV, too little for a gm")
    gm = (drain_raised - drain) / step
    if not gm > 0:
        raise ValueError(f"follower gm {gm:.3g} S is not positive")
    return float(gm)


def return_ratio(open_impedance, closed_impedance):
    """Return ratio of the one loop through a node, from the node's impedance with the loop's gain
    removed and with the loop closed (Blackman, the return ratio with the node shorted taken as zero)."""
    open_impedance = np.asarray(open_impedance, dtype=complex)
    closed_impedance = np.asarray(closed_impedance, dtype=complex)
    if open_impedance.shape != closed_impedance.shape or open_impedance.size == 0:
        raise ValueError("impedances need the same frequency points")
    if not np.all(np.isfinite(open_impedance)) or not np.all(np.isfinite(closed_impedance)):
        raise ValueError("impedances need finite values")
    if np.any(np.abs(closed_impedance) == 0):
        raise ValueError("closed-loop impedance is zero")
    return open_impedance / closed_impedance - 1


def check_preset_levels(closed, opened):
    moved = np.abs(np.asarray(opened, dtype=float) - np.asarray(closed, dtype=float))
    if moved.shape != (len(LEVELS),) or np.max(moved) > LEVEL_TOLERANCE_V:
        raise ValueError(f"preset output moved by {moved} V when the loop was opened")


def main():
    folder = run_dir()
    follower = read_table(folder / "loop_follower.txt", ["vdac", "vgs", "vgs_raised", "drain", "drain_raised"])
    check_levels(follower["vdac"])
    preset = read_table(folder / "loop_preset.txt", ["vdac", "closed", "open"])
    check_levels(preset["vdac"])
    check_preset_levels(preset["closed"], preset["open"])

    margins, preset_margins = [], []
    for index, (name, level) in enumerate(zip(NAMES, LEVELS)):
        data = read_complex(folder / f"loop_gain_{level:g}", ["sense_line", "out_preset"])
        opened = read_complex(folder / f"loop_preset_open_{level:g}", ["out_preset"])
        if not np.array_equal(opened["freq"], data["freq"]):
            raise ValueError(f"preset runs at {level:g} V have different frequency points")
        crossing, margin = loop_figures(data["freq"], -data["sense_line"])
        margins.append(margin)
        preset_crossing, preset_margin = loop_figures(
            data["freq"], return_ratio(opened["out_preset"], data["out_preset"]))
        preset_margins.append(preset_margin)
        gm = follower_gm(follower["vgs"][index], follower["vgs_raised"][index],
                         follower["drain"][index], follower["drain_raised"][index])
        report(f"ugf_{name}_khz", crossing * 1e-3)
        report(f"pm_{name}_deg", margin)
        report(f"follower_gm_us_{name}", gm * 1e6)
        report(f"follower_vgs_v_{name}", follower["vgs"][index])
        report(f"preset_ugf_{name}_khz", preset_crossing * 1e-3)
        report(f"preset_pm_{name}_deg", preset_margin)
    report("pm_min_deg", min(margins))
    report("preset_pm_min_deg", min(preset_margins))


if __name__ == "__main__":
    main()
