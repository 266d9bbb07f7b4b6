import os

import numpy as np

from meas.data import read_table, report, run_dir
from meas.flow import FlowError, read_committed_power
from meas.levels import frame_targets

# the code latched in each frame of the codes bench; with the inversion the written levels swing
# 0 15 0 14 1 13 .. 8 7, and each is judged against the VCOM after its transfer
CODE_ORDER = (0, 0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7)
FRAME_COLUMNS = ("frame", "electrode", "vcom", "vdac_sample", "vdac_writeoff", "follower_a",
                 "vddp_line_a", "vddp_blank_a")

# block currents of codes_power.txt, in A, each drawn current positive; vdda, vddp and vddl are the
# bench's supplies, whose drawn current reads negative
BLOCKS = ("selector", "dac", "amplifier", "code", "shared", "bias_leg", "reference", "row", "column",
          "shifters", "sequencer")
POWER_COLUMNS = ("frame", "window", "from", "to") + BLOCKS + ("vdda", "vddp", "vddl")
SUPPLY_BLOCKS = {"vdda": ("selector", "dac", "amplifier", "code", "shared", "reference"),
                 "vddp": ("row", "column"),
                 "vddl": ("shifters", "sequencer")}

# windows of the deck and their lengths in s
ENABLE_OFF, LINE, BLANKING, IDLE = 0, 1, 2, 3
WINDOW_LENGTHS = {ENABLE_OFF: 0.35e-6, LINE: 22.4e-6, BLANKING: 22.4e-6, IDLE: 3e-6}

# the array: a sub-frame of 240 written lines and 10 blanking lines, one of them with the transfer
COLUMNS = 320
ROWS = 240
BLANKING_LINES = 10
SUBFRAME_LINES = ROWS + BLANKING_LINES

# tolerances: a current within 1 nA of zero reads as zero, the blocks on a supply add up to it
# within 0.1 %, and a window may fall 1 % below the standing current that it is measured against
CURRENT_FLOOR = 1e-9
CLOSURE = 1e-3
STANDING_MARGIN = 1e-2
# a block whose vdda reaches only its n-wells (the drawn selector and dac) hands back a few nA in a
# window, the charge that its extracted coupling takes from the phase edges, so its sign is judged
# beyond that
RETURN_FLOOR = 1e-8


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


def power_windows(table, frames=len(CODE_ORDER)):
    """Each block's current in each window, as {window: {block: A}}, averaged over the frames.

    Every row must close: the blocks on a supply add up to what the supply delivers, so a probe
    with its sign swapped or a block without one fails here.
    """
    windows = table["window"].astype(int)
    frame_numbers = table["frame"].astype(int)
    off = np.flatnonzero(windows == ENABLE_OFF)
    if off.size != 1:
        raise ValueError(f"{off.size} enable-off windows, expected 1")
    for window in (LINE, BLANKING, IDLE):
        if not np.array_equal(np.sort(frame_numbers[windows == window]), np.arange(frames)):
            raise ValueError(f"window {window} is not measured once in each of {frames} frames")
    if windows.size != 3 * frames + 1:
        raise ValueError(f"{windows.size} windows, expected {3 * frames + 1}")
    lengths = table["to"] - table["from"]
    for window, length in WINDOW_LENGTHS.items():
        if not np.allclose(lengths[windows == window], length, rtol=0, atol=1e-9):
            raise ValueError(f"window {window} is not {length * 1e6:.3g} us long")

    for row in range(windows.size):
        for supply, blocks in SUPPLY_BLOCKS.items():
            delivered = -table[supply][row]
            drawn = sum(table[block][row] for block in blocks)
            if abs(drawn - delivered) > CLOSURE * abs(delivered) + CURRENT_FLOOR:
                raise ValueError(f"window {windows[row]} of frame {frame_numbers[row]}: the blocks on {supply} "
                                 f"draw {drawn * 1e6:.4g} uA and the supply delivers {delivered * 1e6:.4g} uA")
        for block in BLOCKS:
            if table[block][row] < -RETURN_FLOOR:
                raise ValueError(f"{block} delivers {-table[block][row] * 1e6:.4g} uA in window {windows[row]} "
                                 f"of frame {frame_numbers[row]}: its probe sign is wrong")
        if table["bias_leg"][row] > table["shared"][row] + CURRENT_FLOOR:
            raise ValueError("the ibn leg carries more than the shared vdda pin that feeds it")

    means = {window: {block: float(np.mean(table[block][windows == window])) for block in BLOCKS}
             for window in (LINE, BLANKING, IDLE)}
    means[ENABLE_OFF] = {block: float(table[block][off[0]]) for block in BLOCKS}
    return means


def subframe(line, blanking, idle):
    """Mean over a sub-frame of the array: 240 lines, one blanking line with the transfer and 9 idle."""
    return (ROWS * line + blanking + (BLANKING_LINES - 1) * idle) / SUBFRAME_LINES


def excess(value, standing, name):
    """A window's current above the standing current; one clearly below it means wrong windows."""
    if value < standing - (STANDING_MARGIN * abs(standing) + CURRENT_FLOOR):
        raise ValueError(f"{name}: {value * 1e6:.4g} uA is below its standing {standing * 1e6:.4g} uA")
    return value - standing


def power_figures(means, vdd, vddl, sequencer_uw):
    """The channel's power by the array's partition, and the lone channel's, in uW.

    Strip, one a column, counted whole: segment_selector, c2c_dac, column_amp, the code-bit gates
    (vdda_code) and the ibn leg that the bias cell sources into the amplifier.
    Shared, one an array: the rest of the bias cell's vdda (common-phase shifters and gates, the
    mirror reference, the vsink diode, whose gate voltage every strip can mirror), the bench's bias
    reference and the shifters' vddl. Standing current (the idle window) counts a 320th. Switching
    above it counts whole, because each common-phase driver charges one strip's share of a line
    whose charge in the array grows with the strips it crosses.
    Sink-bias generator, one an array, shared: the row slice's vddp current when idle, less its
    current with enable low, a 320th.
    Row drivers, 240 an array: their static current is the slice's vddp current with enable low,
    counted 240/320. Switching in a line charges one row's lines, which the bench loads as the
    whole row, so it counts a 320th in each of the 240 lines. Switching at transfer charges the
    column's share of the global lines and counts whole, once a sub-frame.
    Sequencer, one an array: the flow's typical power a 320th, and its output buffers' vddl by the
    shared rule.
    The pixels' vddp (the column) is left out. Every current is taken over the array's sub-frame.
    """
    line, blanking, idle, off = means[LINE], means[BLANKING], means[IDLE], means[ENABLE_OFF]

    def weighted(block):
        return subframe(line[block], blanking[block], idle[block])

    def shared_share(currents, name):
        """A shared pin's share in an array column, and its current in a lone channel."""
        lone = subframe(currents[LINE], currents[BLANKING], currents[IDLE])
        return currents[IDLE] / COLUMNS + excess(lone, currents[IDLE], name), lone

    strip_a = sum(weighted(block) for block in ("selector", "dac", "amplifier", "code", "bias_leg"))

    # the shared vdda pin feeds the ibn leg, which belongs to the strip
    common = {window: means[window]["shared"] - means[window]["bias_leg"] + means[window]["reference"]
              for window in (LINE, BLANKING, IDLE)}
    common_share, common_lone = shared_share(common, "shared vdda")
    shifters_share, shifters_lone = shared_share({window: means[window]["shifters"] for window in common}, "shifters")
    buffers_share, buffers_lone = shared_share({window: means[window]["sequencer"] for window in common}, "sequencer")

    row_static = off["row"]
    generator = excess(idle["row"], row_static, "row slice idle")
    row_line = excess(line["row"], idle["row"], "row slice in a line")
    row_transfer = excess(blanking["row"], idle["row"], "row slice at transfer")

    strip = strip_a * vdd
    shared = (common_share + generator / COLUMNS) * vdd + shifters_share * vddl
    row = (row_static * ROWS / COLUMNS + ROWS * row_line / SUBFRAME_LINES / COLUMNS
           + row_transfer / SUBFRAME_LINES) * vdd
    sequencer = sequencer_uw * 1e-6 / COLUMNS + buffers_share * vddl

    lone_shared = (common_lone + generator) * vdd + shifters_lone * vddl
    lone_row = (row_static + (ROWS * row_line + row_transfer) / SUBFRAME_LINES) * vdd
    lone_sequencer = sequencer_uw * 1e-6 + buffers_lone * vddl

    figures = {
        "channel_uw": strip + shared + row + sequencer,
        "channel_lone_uw": strip + lone_shared + lone_row + lone_sequencer,
        "power_strip_uw": strip,
        "power_shared_uw": shared,
        "power_row_uw": row,
        "power_sequencer_uw": sequencer,
        "lone_shared_uw": lone_shared,
        "lone_row_uw": lone_row,
        "lone_sequencer_uw": lone_sequencer,
    }
    figures = {name: value * 1e6 for name, value in figures.items()}
    figures["sink_bias_ua"] = generator * 1e6
    figures["row_static_na"] = row_static * 1e9
    figures["sequencer_flow_uw"] = sequencer_uw
    return figures


def codes_figures(table, codes=CODE_ORDER):
    # the loop writes the target itself into the pixel; vdac carries it before the follower's drop
    written = frame_targets(table, codes)
    error = (table["electrode"] - written) * 1e3
    worst = int(np.argmax(np.abs(error)))
    steps = level_steps(written, table["electrode"]) * 1e3
    return {
        "error_max_mv": abs(error[worst]),
        "error_worst_signed_mv": error[worst],
        "error_worst_frame": worst,
        "min_step_mv": steps.min(),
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
    power = read_table(folder / "codes_power.txt", POWER_COLUMNS)
    vdd, vddl = supply_voltages()
    try:
        sequencer_uw = read_committed_power()
    except FlowError as error:
        raise RuntimeError(f"the sequencer's share: {error}") from None
    figures = codes_figures(table)
    figures.update(power_figures(power_windows(power), vdd, vddl, sequencer_uw))
    for frame, error in enumerate(frame_errors(table)):
        report(f"error_frame{frame:02d}_mv", error)
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    main()
