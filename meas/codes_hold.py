"""The codes bench: the codes deck at the corner, and the droop deck's C1 hold at 70 C beside it.

One bench runs both, so that electrode_error_with_hold judges their sum without a second run of the
codes deck, the longest deck of the channel.
"""

from pathlib import Path

from meas import replay
from meas.spice_run import (compose, require, run_measure, run_ngspice, set_temperature,
                            signoff_env)

CODES_DECK = Path("benches/codes.sp")
HOLD_DECK = Path("benches/droop.sp")
CELL_FOLDER = Path("cells")
HOLD_TEMP = 70


def error_with_hold(codes_error_mv, hold_mv, hold_lower_gmin_mv):
    """Worst electrode error after transfer plus the C1 hold of a whole frame, in mV.

    The hold is taken at both gmin values, so that a hold that grows when gmin is lowered counts.
    """
    values = (codes_error_mv, hold_mv, hold_lower_gmin_mv)
    if any(value < 0 for value in values):
        raise ValueError(f"negative magnitude among {values}")
    return codes_error_mv + max(hold_mv, hold_lower_gmin_mv)


def main():
    header = Path(signoff_env("SIGNOFF_HEADER"))
    netlist = Path(signoff_env("SIGNOFF_NETLIST"))
    folder = Path(signoff_env("SIGNOFF_DIR"))

    # codes deck at the corner, measured by its own script
    codes_folder = folder / "codes"
    replay.run(CODES_DECK, codes_folder, [header.resolve(), netlist.resolve()])
    figures = run_measure("meas.codes", codes_folder)
    (codes_error,) = require(figures, ["error_max_mv"])

    # hold deck at 70 C with the corner's process and supply
    hold_folder = folder / "hold"
    hold_folder.mkdir(parents=True, exist_ok=True)
    hot_header = hold_folder / "header.spice"
    hot_header.write_text(set_temperature(header.read_text(), HOLD_TEMP))
    deck = compose(HOLD_DECK.read_text(), [hot_header.resolve(), netlist.resolve()], HOLD_DECK.parent, CELL_FOLDER)
    run_ngspice(deck, hold_folder, "hold")
    hold, hold_lower_gmin = require(run_measure("meas.droop", hold_folder), ["c1_hold_mv", "c1_hold_mv_gmin16"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"c1_hold_mv = {hold:.4f}")
    print(f"c1_hold_gmin16_mv = {hold_lower_gmin:.4f}")
    print(f"error_with_hold_mv = {error_with_hold(codes_error, hold, hold_lower_gmin):.4f}")


if __name__ == "__main__":
    main()
