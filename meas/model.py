"""The channel model's fit from block runs at the corner, and the model against the transistors."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import replay
from meas.amp import LEVELS, gain_db, read_complex
from meas.codes import CODE_ORDER, frame_errors
from meas.data import read_columns, read_table, report
from meas.droop import DROOP_SPAN, SETTLE, crossings
from meas.droop import load as load_droop
from meas.levels import COLOURS, SETS, VCOM_HIGH, VCOM_LOW, VREF, electrode_target, level
from meas.logic import run
from meas.spice_run import (compose, require, run_measure, run_ngspice, set_temperature,
                            signoff_env)

LEVEL_NAMES = ("low", "middle", "high")
HOLD_TEMP = 70
CELL_FOLDER = Path("cells")
BENCHES = Path("benches")
SOURCES = ("rtl/sequencer.sv", "model/channel.sv")

# model_pixel deck: old level on C2 by 9 us, new level written until 14 us, transferred until 22 us
OLD_HELD_S = 9.9e-6
PROGRAMMED_S = 13.9e-6
WRITTEN_S = 14.4e-6
TRANSFERRED_S = 23.5e-6
COLOUR_COLUMNS = ["frame", "row", "code", "colour", "lit", "vcom", "electrode_start", "electrode_end"]
PIXEL_COLUMNS = ("wr", "xf") + tuple(f"{node}_{pixel}" for pixel in ("lh", "hl", "ml", "mh")
                                     for node in ("c1", "fs", "electrode"))


# dac: vdac = vlo + (vhi - vlo) (w_half + w_lsb b1 + w_msb b2) + offset + slope (level - 1.9 V)
def fit_dac(codes, vdac):
    codes = np.asarray(codes, dtype=int)
    vdac = np.asarray(vdac, dtype=float)
    if codes.shape != (16,) or vdac.shape != (16,) or not np.array_equal(codes, np.arange(16)):
        raise ValueError("the dac fit needs all sixteen codes in order")
    segment = codes // 4
    low = np.array(VREF)[segment]
    span = np.array(VREF)[segment + 1] - low
    ideal = np.array([level(code) for code in codes])
    design = np.column_stack([span, span * (codes % 2), span * ((codes // 2) % 2),
                              np.full(16, 1e-3), 1e-3 * (ideal - LEVELS[1])])
    solution, *_ = np.linalg.lstsq(design, vdac - low, rcond=None)
    residual = vdac - low - design @ solution
    names = ("dac_weight_half", "dac_weight_lsb", "dac_weight_msb", "dac_offset_mv", "dac_offset_slope_mv_per_v")
    return dict(zip(names, solution)), float(np.max(np.abs(residual)) * 1e3)


# amplifier in the loop: vsense = (vdac + vos) / (1 + 1/A), so vos = vsense (1 + 1/A) - vdac
def fit_amp(vdac, vsense, gains_db):
    vdac = np.asarray(vdac, dtype=float)
    vsense = np.asarray(vsense, dtype=float)
    inverse_gain = np.interp(vdac, LEVELS, 10.0 ** (-np.asarray(gains_db, dtype=float) / 20))
    offset_mv = 1e3 * (vsense * (1 + inverse_gain) - vdac)
    curve = np.polyfit(vdac, offset_mv, 2)
    parameters = {}
    for name, value, gain in zip(LEVEL_NAMES, LEVELS, gains_db):
        parameters[f"amp_offset_{name}_mv"] = float(np.polyval(curve, value))
        parameters[f"amp_gain_{name}_db"] = float(gain)
    return parameters


def loop_dc_gain_db(folder):
    gains = []
    for value in LEVELS:
        data = read_complex(folder / f"amp_loop_{value:g}", ["sense_line", "out"])
        gains.append(gain_db(-data["sense_line"]))
    return gains


# pixel: electrode = held + step(held) + memory (held - old), held = programmed + write step
def fit_pixel(waves):
    time = waves["time"]

    def at(name, when):
        return float(np.interp(when, time, waves[name]))

    cases = {}
    for pixel in ("lh", "hl", "ml", "mh"):
        programmed = at(f"fs_{pixel}", PROGRAMMED_S)
        write = at(f"fs_{pixel}", WRITTEN_S) - programmed
        cases[pixel] = {"old": at(f"electrode_{pixel}", OLD_HELD_S), "held": programmed + write, "write": write,
                        "rest": at(f"electrode_{pixel}", TRANSFERRED_S) - programmed - write}
    for pixel, (new, old) in {"lh": (0, 2), "hl": (2, 0), "ml": (1, 0), "mh": (1, 2)}.items():
        if abs(cases[pixel]["held"] - LEVELS[new]) > 0.02 or abs(cases[pixel]["old"] - LEVELS[old]) > 0.02:
            raise ValueError(f"pixel {pixel} moved from {cases[pixel]['old']:.3f} to {cases[pixel]['held']:.3f} V")

    swing = {pixel: case["held"] - case["old"] for pixel, case in cases.items()}
    memory = (cases["ml"]["rest"] - cases["mh"]["rest"]) / (swing["ml"] - swing["mh"])

    def step(pixel):
        return cases[pixel]["rest"] - memory * swing[pixel]

    return {
        "write_step_low_mv": 1e3 * cases["lh"]["write"],
        "write_step_middle_mv": 1e3 * 0.5 * (cases["ml"]["write"] + cases["mh"]["write"]),
        "write_step_high_mv": 1e3 * cases["hl"]["write"],
        "transfer_step_low_mv": 1e3 * step("lh"),
        "transfer_step_middle_mv": 1e3 * 0.5 * (step("ml") + step("mh")),
        "transfer_step_high_mv": 1e3 * step("hl"),
        "transfer_memory": memory,
    }


# hold and droop at 70 C: straight-line slopes over the droop deck's windows, signed
def fit_leakage(waves):
    time = waves["time"]
    transfer_off = crossings(time, waves["xf"], 0.5 * np.max(waves["xf"]), rising=False)
    sink_level = 0.95 * np.max(waves["nsink"])
    sink_on = crossings(time, waves["nsink"], sink_level, rising=True)
    sink_off = crossings(time, waves["nsink"], sink_level, rising=False)
    if transfer_off.size != 1 or sink_on.size != 3 or sink_off.size != 2:
        raise ValueError("the droop deck's transfer and sink pulses are not as expected")

    def slope_mv_per_ms(name, start, end):
        inside = (time >= start) & (time <= end)
        if end > time[-1] or np.count_nonzero(inside) < 10:
            raise ValueError(f"too few points of {name} between {start:.3e} and {end:.3e} s")
        return float(np.polyfit(time[inside], waves[name][inside], 1)[0])

    droop_start = transfer_off[0] + SETTLE
    hold_start = sink_off[1] - 0.2e-6
    hold_end = sink_on[2] + 1e-6
    # pixel a holds the top level on C2 and the bottom one in C1, pixel b the reverse
    return {
        "droop_high_mv_per_ms": slope_mv_per_ms("electrode_a", droop_start, droop_start + DROOP_SPAN),
        "droop_low_mv_per_ms": slope_mv_per_ms("electrode_b", droop_start, droop_start + DROOP_SPAN),
        "c1_hold_low_mv_per_ms": hold_change_mv_per_ms(time, waves["c1_a"], hold_start, hold_end),
        "c1_hold_high_mv_per_ms": hold_change_mv_per_ms(time, waves["c1_b"], hold_start, hold_end),
    }


def hold_change_mv_per_ms(time, value, start, end):
    """C1's change over the hold, end points only, because the floating follower swings C1 between."""
    change = np.interp(end, time, value) - np.interp(start, time, value)
    return float(change / (end - start))


def write_parameters(path, parameters):
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_icarus(folder, top, bench, arguments, name=None, parameters=None):
    name = name or top
    image = folder / f"{name}.vvp"
    sources = [str(Path(source).resolve()) for source in (*SOURCES, bench)]
    overrides = [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    run(["iverilog", "-g2012", "-s", top, *overrides, "-o", str(image), *sources], folder, f"{name}.compile.log")
    text = run(["vvp", "-n", image.name, *arguments], folder, f"{name}.log")
    if "$finish called" not in text:
        raise RuntimeError(f"vvp {name} did not finish, see {folder / f'{name}.log'}")


def frame_figures(table):
    """Worst electrode error over both frames, and the liquid crystal's drive against its code.

    The drive of a code in a frame is electrode minus VCOM, averaged over the frame's start and end
    and over the rows that carry the code.
    """
    codes = table["code"].astype(int)
    frames = table["frame"].astype(int)
    if set(frames) != {0, 1} or set(codes) != set(range(16)):
        raise ValueError("the frame table needs two frames that hold every code")
    targets = np.array([electrode_target(code, vcom) for code, vcom in zip(codes, table["vcom"])])
    errors = np.concatenate([table["electrode_start"] - targets, table["electrode_end"] - targets]) * 1e3
    ideal = np.array([level(code) - VREF[0] for code in codes])

    dc, magnitude, drive = [], [], {}
    for code in range(16):
        drives = []
        for frame in (0, 1):
            chosen = (codes == code) & (frames == frame)
            drives.append(np.mean(0.5 * (table["electrode_start"] + table["electrode_end"])[chosen]
                                  - table["vcom"][chosen]))
            drive[f"model_drive_frame{frame}_code{code:02d}_mv"] = float(1e3 * drives[-1])
        if drives[0] * drives[1] >= 0:
            raise ValueError(f"code {code}: the drive keeps its sign between the frames")
        dc.append(0.5 * (drives[0] + drives[1]))
        magnitude.extend(abs(value) - ideal[codes == code][0] for value in drives)
    figures = {
        "model_frame_error_max_mv": float(np.max(np.abs(errors))),
        "model_frame_droop_max_mv": float(1e3 * np.max(np.abs(table["electrode_end"] - table["electrode_start"]))),
        "model_drive_dc_max_mv": float(1e3 * np.max(np.abs(dc))),
        "model_drive_error_max_mv": float(1e3 * np.max(np.abs(magnitude))),
    }
    figures.update(drive)
    return figures


def colour_figures(table):
    """The liquid crystal's dc drive for each colour and code over the six field-sequential sub-frames.

    Each colour is shown in two sub-frames of opposite polarity; its drive in each is electrode minus
    VCOM, averaged over the sub-frame's start and end and over the rows that carry the code, and the
    dc drive is the mean of the two.
    """
    codes = table["code"].astype(int)
    frames = table["frame"].astype(int)
    colours = table["colour"].astype(int)
    if set(frames) != set(range(6)):
        raise ValueError("the colour table needs six sub-frames")
    drive = 0.5 * (table["electrode_start"] + table["electrode_end"]) - table["vcom"]
    dc, error, figures = {}, [], {}
    for index, name in enumerate(COLOURS):
        shown = sorted(set(frames[colours == index]))
        if len(shown) != 2:
            raise ValueError(f"{name} is shown in sub-frames {shown}, expected two")
        worst = []
        for code in range(16):
            drives = []
            for frame in shown:
                chosen = (frames == frame) & (codes == code)
                if not np.any(chosen):
                    raise ValueError(f"sub-frame {frame} holds no row of code {code}")
                drives.append(float(np.mean(drive[chosen])))
            if drives[0] * drives[1] >= 0:
                raise ValueError(f"{name} code {code}: the drive keeps its sign between its sub-frames")
            worst.append(0.5 * (drives[0] + drives[1]))
            ideal = level(code, SETS[name]) - VCOM_LOW
            error.extend(abs(value) - ideal for value in drives)
        dc[name] = np.array(worst) * 1e3
        figures[f"colour_drive_dc_{name}_mv"] = float(dc[name][np.argmax(np.abs(dc[name]))])
    figures["colour_drive_dc_max_mv"] = float(max(np.max(np.abs(values)) for values in dc.values()))
    figures["colour_drive_error_max_mv"] = float(1e3 * np.max(np.abs(error)))
    lit = {int(frame): int(table["lit"][frames == frame][0]) for frame in set(frames)}
    figures["colour_lit_mismatch"] = float(sum(lit[frame] != frame % 3 for frame in lit))
    return figures


def agreement(model_errors, transistor_errors):
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.shape != transistor_errors.shape or model_errors.size != len(CODE_ORDER):
        raise ValueError("model and transistors need the same frames")
    return float(np.max(np.abs(model_errors - transistor_errors)))


def run_deck(deck, folder, includes):
    text = compose(deck.read_text(), includes, deck.parent, CELL_FOLDER)
    run_ngspice(text, folder, deck.stem)


def main():
    header = Path(signoff_env("SIGNOFF_HEADER")).resolve()
    netlist = Path(signoff_env("SIGNOFF_NETLIST")).resolve()
    folder = Path(signoff_env("SIGNOFF_DIR")).resolve()
    includes = [header, netlist]

    # the whole channel on transistors runs beside the block runs
    with ThreadPoolExecutor(max_workers=1) as pool:
        channel = pool.submit(replay.run, BENCHES / "codes.sp", folder / "codes", includes)

        run_deck(BENCHES / "model_dac.sp", folder / "dac", includes)
        dac = read_table(folder / "dac" / "model_dac.txt", ["code", "vdac", "sense"])
        run_deck(BENCHES / "amp.sp", folder / "amp", includes)
        run_deck(BENCHES / "model_pixel.sp", folder / "pixel", includes)
        hot_header = folder / "hold" / "header.spice"
        hot_header.parent.mkdir(parents=True, exist_ok=True)
        hot_header.write_text(set_temperature(header.read_text(), HOLD_TEMP))
        run_deck(BENCHES / "droop.sp", folder / "hold", [hot_header, netlist])

        channel.result()

    # parameters
    parameters = {f"{name}_vref{index}": value for name in COLOURS for index, value in enumerate(SETS[name])}
    parameters.update(vcom_low=VCOM_LOW, vcom_high=VCOM_HIGH)
    dac_fit, dac_residual = fit_dac(dac["code"], dac["vdac"])
    parameters.update(dac_fit)
    parameters.update(fit_amp(dac["vdac"], dac["sense"], loop_dc_gain_db(folder / "amp")))
    parameters.update(fit_pixel(read_columns(folder / "pixel" / "model_pixel.txt", PIXEL_COLUMNS)))
    parameters.update(fit_leakage(load_droop(folder / "hold" / "droop_gmin15.txt")))
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, parameters)

    # the model over the codes frames and a 240-row frame
    run_icarus(folder, "model_codes_tb", BENCHES / "model_codes_tb.sv",
               [f"+model_parameters={parameter_file}", "+table=model_codes.txt"])
    run_icarus(folder, "model_frame_tb", BENCHES / "model_frame_tb.sv",
               [f"+model_parameters={parameter_file}", "+table=model_frame.txt"])
    model_table = read_table(folder / "model_codes.txt", ["frame", "electrode", "vcom", "vdac_writeoff"])
    model_errors = frame_errors(model_table)
    frame = read_table(folder / "model_frame.txt",
                       ["frame", "row", "code", "vcom", "electrode_start", "electrode_end"])
    run_icarus(folder, "model_frame_tb", BENCHES / "model_frame_tb.sv",
               [f"+model_parameters={parameter_file}", "+table=model_colour.txt"], name="model_colour",
               parameters={"MODE": 1, "SUBFRAMES": 7, "JUDGED": 6})
    colour = read_table(folder / "model_colour.txt", COLOUR_COLUMNS)

    # the same frames on transistors
    transistor = run_measure("meas.codes", folder / "codes")
    transistor_errors = require(transistor, [f"error_frame{index:02d}_mv" for index in range(len(CODE_ORDER))])

    report("agreement_mv", agreement(model_errors, transistor_errors))
    report("model_codes_error_max_mv", float(np.max(np.abs(model_errors))))
    report("transistor_codes_error_max_mv", float(np.max(np.abs(transistor_errors))))
    for name, value in frame_figures(frame).items():
        report(name, value)
    for name, value in colour_figures(colour).items():
        report(name, value)
    report("model_dac_fit_residual_mv", dac_residual)
    for name, value in parameters.items():
        report(f"model_{name}", value, digits=6)


if __name__ == "__main__":
    main()
