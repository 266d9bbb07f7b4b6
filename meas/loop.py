import numpy as np

from meas.amp import LEVELS, check_levels, loop_figures, read_complex
from meas.data import read_table, report, run_dir

NAMES = ("low", "middle", "high")


def follower_gm(vgs, vgs_raised, drain, drain_raised):
    """Small-signal gm from two operating points of the follower, in siemens."""
    step = vgs_raised - vgs
    if not np.isfinite(step) or abs(step) < 1e-5:
        raise ValueError(f"vgs moved by {step * 1e3:.4f} mV, too little for a gm")
    gm = (drain_raised - drain) / step
    if not gm > 0:
        raise ValueError(f"follower gm {gm:.3g} S is not positive")
    return float(gm)


def main():
    folder = run_dir()
    follower = read_table(folder / "loop_follower.txt", ["vdac", "vgs", "vgs_raised", "drain", "drain_raised"])
    check_levels(follower["vdac"])

    margins = []
    for index, (name, level) in enumerate(zip(NAMES, LEVELS)):
        data = read_complex(folder / f"loop_gain_{level:g}", ["sense_line"])
        crossing, margin = loop_figures(data["freq"], -data["sense_line"])
        margins.append(margin)
        gm = follower_gm(follower["vgs"][index], follower["vgs_raised"][index],
                         follower["drain"][index], follower["drain_raised"][index])
        report(f"ugf_{name}_khz", crossing * 1e-3)
        report(f"pm_{name}_deg", margin)
        report(f"follower_gm_us_{name}", gm * 1e6)
        report(f"follower_vgs_v_{name}", follower["vgs"][index])
    report("pm_min_deg", min(margins))


if __name__ == "__main__":
    main()
