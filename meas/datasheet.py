import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from meas.amp import LEVELS, loop_figures, read_complex
from meas.codes import CODE_ORDER, FRAME_COLUMNS, drawn_ua, frame_errors
from meas.colour_timing import draw_timing, read_timing
from meas.data import read_columns, read_table
from meas.levels import COLOURS, VREF, all_levels, electrode_target, frame_targets
from meas.mismatch import NAMES as MISMATCH_NAMES
from meas.settle import (FINAL_BEFORE_WRITE_OFF, PROGRAM_LENGTH, READBACK_DELAY, check_full_scale, final_levels,
                         rising_edges)
from meas.spice_run import FIGURE_LINE, parse_figures

CORNERS = ("slow", "tt", "fast")
# benches whose figures come from no netlist of the blocks
SOURCE_BY_BENCH = {"model": "model", "logic": "logic", "flow": "flow"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURES_MARKER = "@FIGURES@"
RUN_MARKER = "@RUN@"
POWER_MARKER = "@POWER@"
MODEL_MARKER = "@MODEL@"
LAYOUT_MARKER = "@LAYOUT@"
PENDING_MARKER = "@PENDING@"
PENDING_LIST = Path("signoff/pending")
TEMPLATE = "datasheet.md.in"
PLOT_FOLDER = "datasheet"
MISMATCH_CORNER = "slow"
LOOP_CORNER = "tt"
MODEL_CORNER = "tt"
CODE_NAMES = {"error_low_mv": "lowest code", "error_middle_mv": "middle code", "error_high_mv": "highest code"}


# configurations

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return tomllib.loads(path.read_text())


def load_configuration(root, name):
    """Rows, library cells and drawn cells of signoff/NAME.toml with its includes."""
    path = Path(root) / "signoff" / f"{name}.toml"
    merged = {"name": name, "kind": None, "specs": {}, "cells": [], "drawn": set(), "corners": {}}
    pending = [path]
    while pending:
        config = read_toml(pending.pop())
        includes = config.get("include", [])
        pending += [Path(root) / include for include in ([includes] if isinstance(includes, str) else includes)]
        merged["kind"] = merged["kind"] or config.get("kind")
        for spec in config.get("spec", []):
            if spec["name"] in merged["specs"]:
                raise ValueError(f"{path}: row {spec['name']} is given twice")
            merged["specs"][spec["name"]] = spec
        libraries = config.get("library", [])
        for library in [libraries] if isinstance(libraries, dict) else libraries:
            merged["cells"] += library.get("cells", [])
            if library.get("layout"):
                merged["drawn"] |= set(library.get("cells", []))
        merged["drawn"] |= {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
        for corner in config.get("corner", []):
            merged["corners"].setdefault(corner["name"], corner)
    return merged


def bench_of(spec):
    bench, dot, _ = spec.get("figure", "").partition(".")
    if not dot:
        raise ValueError(f"row {spec['name']} has no figure of the form BENCH.NAME")
    return bench


# netlist of each row

def read_bench_blocks(path, cells):
    """The library cells that a run's cells.spice holds, each with whether it was extracted."""
    blocks = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("*"):
            continue
        name, _, remark = line[1:].strip().partition(",")
        if name.strip() in cells:
            blocks[name.strip()] = "extracted" in remark
    if not blocks:
        raise ValueError(f"{path} names none of the blocks {', '.join(cells)}")
    return blocks


def bench_blocks(folder, bench, cells):
    paths = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not paths:
        raise FileNotFoundError(f"{Path(folder) / 'spec' / bench} holds no run with a cells.spice")
    found = [read_bench_blocks(path, cells) for path in paths]
    if any(blocks != found[0] for blocks in found):
        raise ValueError(f"the runs of bench {bench} under {folder} simulated different netlists")
    return found[0]


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def describe_netlist(blocks, cells, drawn):
    extracted = [cell for cell in cells if cell in blocks and cell in drawn]
    schematic = [cell for cell in cells if cell in blocks and cell not in drawn]
    whole = set(blocks) == set(cells)
    if not schematic:
        return "extracted" if whole else f"extracted {join_words(extracted)}"
    if not extracted:
        return "schematic" if whole else f"schematic {join_words(schematic)}"
    others = "other blocks" if whole else join_words(schematic)
    return f"extracted {join_words(extracted)}, {others} schematic"


def row_source(config, folder, bench):
    """Model, logic, flow, or the netlist that the bench's runs simulated."""
    if bench in SOURCE_BY_BENCH:
        return SOURCE_BY_BENCH[bench]
    return simulated_netlist(config, folder, bench)


def simulated_netlist(config, folder, bench):
    blocks = bench_blocks(folder, bench, config["cells"])
    for block, extracted in blocks.items():
        if extracted != (block in config["drawn"]):
            simulated = "its extraction" if extracted else "its schematic"
            raise ValueError(f"bench {bench} of {config['name']} simulated {block} from {simulated}, "
                             f"which the configuration's cells do not match")
    return describe_netlist(blocks, config["cells"], config["drawn"])


# values, statuses and the table

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise ValueError(f"{path} does not start with the header {','.join(VALUE_COLUMNS)}")
        rows = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUE_COLUMNS):
                raise ValueError(f"{path} line {number} has {len(line)} fields")
            entry = dict(zip(VALUE_COLUMNS, line))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise ValueError(f"{path} line {number}: {entry['value']!r} is not a number") from None
            if not np.isfinite(entry["value"]):
                raise ValueError(f"{path} line {number} holds a value that is not finite")
            rows.append(entry)
    return rows


def read_statuses(path):
    """Status column of signoff's table.md, keyed by the row's words (its about, or its name)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise ValueError(f"{path} has no Row and Status columns")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path} has a line of {len(cells)} cells: {line}")
        row = cells[header.index("Row")]
        if row in statuses:
            raise ValueError(f"{path} holds the row {row!r} twice")
        statuses[row] = cells[header.index("Status")]
    return statuses


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    report = json.loads(path.read_text())
    if "verdict" not in report or "checks" not in report:
        raise ValueError(f"{path} has no verdict or checks")
    return report


def row_status(spec, statuses, report):
    key = spec.get("about") or spec["name"]
    if key not in statuses:
        raise ValueError(f"table.md of {report['name']} has no row {key!r}")
    # the source column names the netlist, so signoff's own remark on it is left out
    status = statuses[key].replace(" on the schematic", "").replace(" (stretch)", "")
    items = report["checks"].get("spec", {}).get("items", [])
    pending = [item["pending"] for item in items if item.get("name") == spec["name"] and item.get("pending")]
    if pending:
        status += f", pending: {pending[0]}"
    return status


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(spec.get("stretch"))


def split_where(where):
    """Corner and condition of a values.csv place, as in 'tt temp=70' or 'slow, 3sigma of 30 samples'."""
    corner, condition = re.match(r"\s*([^\s,]+)[\s,]*(.*)", where).groups()
    if corner not in CORNERS:
        raise ValueError(f"place {where!r} is at none of the corners {', '.join(CORNERS)}")
    condition = re.sub(r"\btemp=(-?[\d.]+)", r"\1 C", condition)
    condition = re.sub(r"\bvdd=([\d.]+)", r"\1 V", condition)
    return corner, condition.strip()


def corner_cell(entries):
    """One table cell from the (value, condition) pairs of a row at one corner."""
    by_condition = {}
    for value, condition in entries:
        by_condition.setdefault(condition, []).append(value)
    parts = []
    for condition, values in by_condition.items():
        if "sigma" in condition and len(values) == 2:
            text = f"{min(values):+.5g} to {max(values):+.5g}"
        else:
            text = ", ".join(f"{value:.5g}" for value in values)
        parts.append(text + f" ({condition})" * bool(condition))
    return "; ".join(parts)


def configuration_rows(config, folder):
    """Table lines of one configuration: every row of its values.csv, then its rows left unmeasured."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    statuses = read_statuses(folder / "spec" / "table.md")
    report = read_report(folder / "report.json")
    report.setdefault("name", config["name"])

    order = list(dict.fromkeys(entry["row"] for entry in values))
    items = report["checks"].get("spec", {}).get("items", [])
    order += [item["name"] for item in items if item.get("name") in config["specs"] and item["name"] not in order]

    lines = []
    for name in order:
        if name not in config["specs"]:
            raise ValueError(f"values.csv of {config['name']} has the row {name}, which its configuration lacks")
        spec = config["specs"][name]
        entries = [entry for entry in values if entry["row"] == name]
        cells = {corner: [] for corner in CORNERS}
        for entry in entries:
            corner, condition = split_where(entry["where"])
            cells[corner].append((entry["value"], condition))
        units = {entry["unit"] for entry in entries} or {spec.get("unit", "")}
        if len(units) != 1:
            raise ValueError(f"row {name} is printed in the units {', '.join(sorted(units))}")
        lines.append({
            "row": name,
            "about": spec.get("about", ""),
            "limit": limit_text(spec),
            "unit": units.pop(),
            "source": row_source(config, folder, bench_of(spec)),
            **{corner: corner_cell(cells[corner]) for corner in CORNERS},
            "status": row_status(spec, statuses, report),
        })
    return lines


def corner_titles(configs):
    """Column titles of the corners, such as 'slow (4.5 V, 0 C)', which every configuration must share."""
    titles = {}
    for config in configs:
        for name in CORNERS:
            corner = config["corners"].get(name)
            if corner is None or "vdd" not in corner or "temp" not in corner:
                raise ValueError(f"{config['name']} gives no supply and temperature of the corner {name}")
            title = f"{name} ({corner['vdd']} V, {corner['temp']} C)"
            if titles.setdefault(name, title) != title:
                raise ValueError(f"the corner {name} of {config['name']} differs from that of another configuration")
    return titles


def markdown_table(lines, titles):
    columns = [("row", "row"), ("about", "description"), ("limit", "limit"), ("unit", "unit"), ("source", "netlist")]
    columns += [(corner, titles[corner]) for corner in CORNERS] + [("status", "status")]
    text = ["| " + " | ".join(title for _, title in columns) + " |",
            "|" + "---|" * len(columns)]
    for line in lines:
        text.append("| " + " | ".join(line[key].replace("|", "\\|") for key, _ in columns) + " |")
    return "\n".join(text) + "\n"


# the run

def configuration_folders(run):
    folders = sorted(path.parent for path in Path(run).glob("*/report.json"))
    if not folders:
        raise FileNotFoundError(f"{run} holds no configuration folder with a report.json")
    return folders


def git(root, *words):
    return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True).stdout.strip()


def run_commit(root, commit=None):
    if commit:
        return commit
    try:
        top = Path(git(root, "rev-parse", "--show-toplevel")).resolve()
        head = git(root, "rev-parse", "--short", "HEAD")
        changed = git(root, "status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        top = None
    if top != Path(root).resolve():
        raise RuntimeError(f"{root} is not the top of a git clone, so the run's commit must be given (COMMIT=)")
    if changed:
        raise RuntimeError(f"the clone {root} has local changes, so the run is of no commit (give COMMIT=)")
    return head


def run_date(folders):
    latest = max((folder / "report.json").stat().st_mtime for folder in folders)
    return datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).date().isoformat()


def run_sentence(commit, date, verdicts):
    by_verdict = {}
    for name, verdict in verdicts.items():
        by_verdict.setdefault(verdict, []).append(name)
    verdict_words = join_words(f"SIGNOFF {verdict} for {join_words(names)}" for verdict, names in by_verdict.items())
    return (f"The figures of the table below and the plots of doc/datasheet/ come from the sign-off run of "
            f"commit {commit} dated {date}, whose verdicts are {verdict_words}.")


# plot inputs

def written_codes(targets):
    """The code of the level that each target is, 0 to 15."""
    levels = all_levels()
    codes = np.array([int(np.argmin(np.abs(levels - target))) for target in targets])
    if not np.allclose(levels[codes], targets, atol=1e-9):
        raise ValueError("a frame's target is none of the sixteen levels")
    return codes


def read_codes(folder):
    codes = {}
    for corner in CORNERS:
        table = read_table(Path(folder) / "spec" / "codes" / corner / "codes" / "codes.txt", FRAME_COLUMNS)
        targets = frame_targets(table, CODE_ORDER)
        codes[corner] = {"code": written_codes(targets), "electrode": table["electrode"],
                         "error_mv": (table["electrode"] - targets) * 1e3}
    return codes


def read_printed(path):
    """The 'name = number' lines of a measurement's log; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    text = path.read_text()
    unread = [line.strip() for line in text.splitlines() if line.strip() and not FIGURE_LINE.match(line)]
    if unread:
        raise ValueError(f"{path}: unread line {unread[0]!r}")
    try:
        return parse_figures(text)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def read_mismatch(folder, samples, corner=MISMATCH_CORNER):
    values = {name: [] for name in MISMATCH_NAMES}
    for number in range(1, samples + 1):
        path = Path(folder) / "spec" / "mismatch" / f"{corner}_sample_{number}" / "mismatch.post.log"
        printed = read_printed(path)
        for name in MISMATCH_NAMES:
            if name not in printed:
                raise ValueError(f"{path} does not print {name}")
            values[name].append(printed[name])
    extra = Path(folder) / "spec" / "mismatch" / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise ValueError(f"{extra} exists, but the rows ask for {samples} samples")
    return {name: np.array(numbers) for name, numbers in values.items()}


def spread(values):
    """Sample count, mean and the 3-sigma edges about the mean, with the sample sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs two samples or more")
    mean, sigma = values.mean(), values.std(ddof=1)
    return values.size, mean, mean - 3 * sigma, mean + 3 * sigma


def read_loop(folder, corner=LOOP_CORNER):
    loops = {}
    for level in LEVELS:
        path = Path(folder) / "spec" / "loop" / corner / f"loop_gain_{level:g}"
        data = read_complex(path, ["sense_line", "out_preset"])
        gain = -data["sense_line"]
        crossing, margin = loop_figures(data["freq"], gain)
        loops[level] = {"freq": data["freq"], "gain": gain, "crossing": crossing, "margin": margin}
    return loops


def displayed_phase(freq, gain, crossing, margin):
    """Unwrapped phase in degrees, shifted by whole turns to agree with the margin at the crossing."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossing = np.interp(np.log(crossing), np.log(freq), phase)
    return phase + 360 * np.round((margin - 180 - at_crossing) / 360)


def read_settle(folder):
    settle = {}
    for corner in CORNERS:
        data = read_columns(Path(folder) / "spec" / "settle" / corner / "settle_wave.txt", ["sense", "write", "rd"])
        time, sense, rd = data["time"], data["sense"], data["rd"]
        starts = rising_edges(time, rd, rd.max() / 2)
        finals = final_levels(time, sense, starts)
        check_full_scale(finals)
        if len(starts) != 3:
            raise ValueError(f"settle at {corner} opens {len(starts)} programs, where the plot expects 3")
        steps = []
        for start, previous, final in zip(starts[1:], finals[:-1], finals[1:]):
            window = (time >= start - 1e-6) & (time <= start + PROGRAM_LENGTH - FINAL_BEFORE_WRITE_OFF)
            steps.append({"time_us": (time[window] - start) * 1e6, "sense": sense[window], "final": final,
                          "previous": previous})
        settle[corner] = steps
    return settle


# supply currents

POWER_ROWS = (
    ("vdda_ua", "vdda current", "uA"),
    ("vddl_ua", "vddl current", "uA"),
    ("vddp_line_ua", "vddp current over a line", "uA"),
    ("vddp_blank_ua", "vddp current over the transfer's blanking line", "uA"),
    ("power_strip_uw", "strip's own power", "uW"),
    ("power_shared_uw", "shared blocks, the channel's share", "uW"),
    ("power_row_uw", "row drivers, the channel's share", "uW"),
    ("power_sequencer_uw", "sequencer, the channel's share", "uW"),
    ("channel_uw", "channel power, by the array's partition", "uW"),
    ("channel_lone_uw", "lone channel, every shared block whole", "uW"),
)
# figures of the partition that the codes bench prints
PARTITION = ("power_strip_uw", "power_shared_uw", "power_row_uw", "power_sequencer_uw", "channel_uw",
             "channel_lone_uw")


def corner_supplies(config):
    """vdda and vddl of each corner, from the configuration's corners, with the power table's column titles."""
    supplies, titles = {}, {}
    for name in CORNERS:
        corner = config["corners"].get(name, {})
        vddl = corner.get("params", {}).get("vddl")
        if "vdd" not in corner or vddl is None or "temp" not in corner:
            raise ValueError(f"{config['name']} gives no vdd, params.vddl and temp of the corner {name}")
        supplies[name] = (float(corner["vdd"]), float(vddl))
        titles[name] = f"{name} (vdda {corner['vdd']} V, vddl {vddl} V, {corner['temp']} C)"
    return supplies, titles


def read_power(folder):
    power = {}
    for corner in CORNERS:
        run = Path(folder) / "spec" / "codes" / corner / "codes"
        supply = read_table(run / "codes_supply.txt", ("vdda_a", "vddl_a"))
        if supply["vdda_a"].size != 1:
            raise ValueError(f"{run / 'codes_supply.txt'} holds {supply['vdda_a'].size} rows, expected one")
        table = read_table(run / "codes.txt", FRAME_COLUMNS)
        figures = {"vdda_ua": drawn_ua(supply["vdda_a"], f"vdda at {corner}"),
                   "vddl_ua": drawn_ua(supply["vddl_a"], f"vddl at {corner}")}
        printed = read_printed(run / "codes.post.log")
        missing = [name for name in PARTITION if name not in printed]
        if missing:
            raise ValueError(f"{run / 'codes.post.log'} lacks {', '.join(missing)}")
        figures.update({name: printed[name] for name in PARTITION})
        # the worst frame, since every frame is one line and one blanking line
        figures["vddp_line_ua"] = drawn_ua(table["vddp_line_a"], f"vddp in a line at {corner}")
        figures["vddp_blank_ua"] = drawn_ua(table["vddp_blank_a"], f"vddp in blanking at {corner}")
        power[corner] = figures
    return power


def power_table(power, titles, source):
    lines = ["| supply | unit | " + " | ".join(titles[corner] for corner in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for key, name, unit in POWER_ROWS:
        lines.append(f"| {name} | {unit} | " + " | ".join(f"{power[corner][key]:.4g}" for corner in CORNERS) + " |")
    lines += ["",
              "The currents are those drawn from each supply in the codes bench, on the netlist "
              f"{source}. The vdda and vddl currents are averages over the whole run, and each vddp current "
              "is the average over a line or over the blanking line that holds the transfer, in the frame "
              "that draws the most. The power figures are the codes bench's own: the strip counted whole, "
              "one 320th of the shared blocks' standing current and of the sink-bias generator, the row "
              "drivers' static current for 240 rows over 320 columns, and the sequencer's typical power "
              "from the flow's report, each over the array's sub-frame of 240 lines, one transfer and 9 "
              "idle lines, with vdda, vddl and vddp's non-pixel current counted (note on channel power). "
              "The lone channel counts every shared block whole."]
    return "\n".join(lines) + "\n"


# the model

PARAMETER_UNITS = (("_mv_per_ms", "mV/ms"), ("_mv_per_v", "mV/V"), ("_mv", "mV"), ("_db", "dB"))
PARAMETER_DESCRIPTIONS = {
    **{f"{name}_vref{index}": f"{name} set's gamma reference {index}" for name in COLOURS for index in range(5)},
    "vcom_low": "VCOM of the sub-frames shown with pol low",
    "vcom_high": "VCOM of the sub-frames shown with pol high",
    "dac_weight_half": "share of vhi - vlo given by the half-LSB capacitor, switched in every row",
    "dac_weight_lsb": "share of vhi - vlo given by code bit 0",
    "dac_weight_msb": "share of vhi - vlo given by code bit 1",
    "dac_offset_mv": "vdac offset at 1.9 V, from the charge that the amplifier's input leaves on it",
    "dac_offset_slope_mv_per_v": "change of the vdac offset with the ideal DAC level",
    "amp_offset_low_mv": "column amplifier offset in the pixel loop at 0.95 V",
    "amp_offset_middle_mv": "column amplifier offset in the pixel loop at 1.9 V",
    "amp_offset_high_mv": "column amplifier offset in the pixel loop at 2.85 V",
    "amp_gain_low_db": "column loop gain at dc at 0.95 V",
    "amp_gain_middle_db": "column loop gain at dc at 1.9 V",
    "amp_gain_high_db": "column loop gain at dc at 2.85 V",
    "write_step_low_mv": "step at the follower's source when write closes on 0.95 V",
    "write_step_middle_mv": "step at the follower's source when write closes on 1.9 V",
    "write_step_high_mv": "step at the follower's source when write closes on 2.85 V",
    "transfer_step_low_mv": "step on the electrode when the transfer closes on 0.95 V",
    "transfer_step_middle_mv": "step on the electrode when the transfer closes on 1.9 V",
    "transfer_step_high_mv": "step on the electrode when the transfer closes on 2.85 V",
    "transfer_memory": "share of the swing from the old electrode level that stays after the transfer",
    "c1_hold_low_mv_per_ms": "drift of C1 holding 0.95 V at 70 C",
    "c1_hold_high_mv_per_ms": "drift of C1 holding 2.85 V at 70 C",
    "droop_low_mv_per_ms": "droop of the electrode holding 0.95 V at 70 C",
    "droop_high_mv_per_ms": "droop of the electrode holding 2.85 V at 70 C",
    "preset_margin_mv": "preset level below the target, through the replica follower",
}
MODEL_FRAME_COLUMNS = ("frame", "row", "code", "vcom", "electrode_start", "electrode_end")


def parameter_unit(name):
    if re.fullmatch(r"\w+_vref\d|vcom_\w+", name):
        return "V"
    for suffix, unit in PARAMETER_UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def read_parameters(path):
    """The 'name value' lines of model_parameters.txt, in their order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    parameters = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: unread line {line.strip()!r}")
        name, word = words
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: {name} {word} is not a number") from None
        if name in parameters or not np.isfinite(value):
            raise ValueError(f"{path}: {name} is given twice or is not finite")
        if name not in PARAMETER_DESCRIPTIONS:
            raise ValueError(f"{path}: the parameter {name} has no description")
        parameters[name] = value
    if not parameters:
        raise ValueError(f"{path} holds no parameter")
    return parameters


def model_frames(model_table, transistor_table):
    """Written code and level of each codes frame, with the electrode error of the model and the transistors."""
    targets = frame_targets(model_table, CODE_ORDER)
    if not np.allclose(targets, frame_targets(transistor_table, CODE_ORDER), atol=1e-6):
        raise ValueError("the model and the transistors write different levels in the codes frames")
    model_mv = frame_errors(model_table)
    transistor_mv = frame_errors(transistor_table)
    return {"code": written_codes(targets), "level": targets, "model_mv": model_mv,
            "transistor_mv": transistor_mv, "difference_mv": model_mv - transistor_mv}


def drive_frames(table):
    """Electrode less VCOM at the start and end of frames 0 and 1, with the ideal drive of each row."""
    codes = table["code"].astype(int)
    frames = table["frame"].astype(int)
    if not np.array_equal(codes, table["code"]) or not np.array_equal(frames, table["frame"]):
        raise ValueError("the frame table's codes and frames are not whole numbers")
    if set(frames) != {0, 1}:
        raise ValueError(f"the frame table holds the frames {sorted(set(frames))}, expected 0 and 1")
    drives = {}
    for frame in (0, 1):
        chosen = frames == frame
        if set(codes[chosen]) != set(range(16)):
            raise ValueError(f"frame {frame} of the frame table does not hold every code")
        vcom = table["vcom"][chosen]
        ideal = np.array([electrode_target(code, v) - v for code, v in zip(codes[chosen], vcom)])
        drives[frame] = {"code": codes[chosen], "ideal": ideal,
                         "start": table["electrode_start"][chosen] - vcom,
                         "end": table["electrode_end"][chosen] - vcom}
    if np.sign(drives[0]["ideal"][0]) == np.sign(drives[1]["ideal"][0]):
        raise ValueError("frames 0 and 1 of the frame table drive the liquid crystal with one sign")
    return drives


def read_model(folder, corner=MODEL_CORNER):
    run = Path(folder) / "spec" / "model" / corner
    model_table = read_table(run / "model_codes.txt", ("frame", "electrode", "vcom", "vdac_writeoff"))
    transistor_table = read_table(run / "codes" / "codes.txt", FRAME_COLUMNS)
    return {
        "parameters": read_parameters(run / "model_parameters.txt"),
        "frames": model_frames(model_table, transistor_table),
        "drive": drive_frames(read_table(run / "model_frame.txt", MODEL_FRAME_COLUMNS)),
    }


def model_tables(model, source, corner=MODEL_CORNER):
    lines = ["| parameter | value | unit | description |", "|---|---|---|---|"]
    for name, value in model["parameters"].items():
        lines.append(f"| {name} | {value:.6g} | {parameter_unit(name)} | {PARAMETER_DESCRIPTIONS[name]} |")
    frames = model["frames"]
    lines += ["",
              f"The model bench fitted these parameters at {corner} from block runs, then played the codes "
              f"bench's frames on the model and on the netlist {source}. The electrode error of each frame "
              "follows.",
              "",
              "| frame | written code | written level (V) | model error (mV) | transistor error (mV) "
              "| model less transistors (mV) |",
              "|---|---|---|---|---|---|"]
    for frame in range(len(frames["code"])):
        lines.append(f"| {frame} | {frames['code'][frame]} | {frames['level'][frame]:.3f} "
                     f"| {frames['model_mv'][frame]:+.2f} | {frames['transistor_mv'][frame]:+.2f} "
                     f"| {frames['difference_mv'][frame]:+.2f} |")
    return "\n".join(lines) + "\n"


# plots

# drawn blocks and the sequencer's flow

def drawn_size(folder):
    """Width x height of a block in um, where its configuration's drawn bench prints them, else ''."""
    runs = sorted((Path(folder) / "spec" / "drawn").glob("*/command.log"))
    if not runs:
        return ""
    printed = read_printed(runs[0])
    if "width_um" not in printed and "height_um" not in printed:
        return ""
    if "width_um" not in printed or "height_um" not in printed:
        raise ValueError(f"{runs[0]} prints only one of width_um and height_um")
    return f"{printed['width_um']:.4g} x {printed['height_um']:.4g}"


def layout_table(configs, folders, flow):
    """Size and area of each drawn block from its configuration's run, and the sequencer's from the flow."""
    lines = ["| block | width x height (um) | area (um2) | source |", "|---|---|---|---|"]
    for folder in folders:
        if configs[folder.name]["kind"] != "analog":
            continue
        figures = read_report(folder / "report.json").get("figures", {})
        found = [name for name in figures if name.endswith(".area_um2")]
        if len(found) != 1:
            raise ValueError(f"{folder.name}: {len(found)} area figures in its report, expected 1")
        block = found[0].split(".")[0]
        lines.append(f"| {block} | {drawn_size(folder)} | {float(figures[found[0]]):.6g} | "
                     f"drawn and extracted, {folder.name} configuration |")
    for name in ("core_area_um2", "cells"):
        if name not in flow:
            raise ValueError(f"the flow bench printed no {name}")
    lines.append(f"| sequencer | | {flow['core_area_um2']:.6g} | core of the OpenROAD flow, "
                 f"{int(flow['cells'])} sky130_fd_sc_hd cells with taps |")
    return "\n".join(lines)


def read_flow(folder):
    runs = sorted((Path(folder) / "spec" / "flow").glob("*/command.log"))
    if len(runs) != 1:
        raise FileNotFoundError(f"expected one run of the flow bench under {folder}/spec/flow, found {len(runs)}")
    return read_printed(runs[0])


def pending_text(path):
    """The pending list as a table; an empty list is said in a sentence."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise ValueError(f"{path}: the line {line.strip()!r} has no reason")
        rows.append(f"| {words[0]} | {words[1].strip()} |")
    if not rows:
        return "signoff/pending was empty at this run: every row of the specification was met."
    return "\n".join(["| item | reason |", "|---|---|"] + rows)


def rule(spec, key):
    if key not in spec:
        raise ValueError(f"row {spec['name']} has no {key}")
    return float(spec[key])


def draw_plots(data, limits, out):
    # imported here so that the tests of the table run without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.titlesize": 9, "figure.dpi": 100, "axes.grid": True,
                            "grid.alpha": 0.3, "legend.fontsize": 8})
    colours = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
    written = []

    def save(figure, name):
        path = Path(out) / name
        figure.tight_layout()
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)

    codes, source = data["codes"], data["source"]
    figure, axes = pyplot.subplots(figsize=(8, 5))
    axes.plot(np.arange(16), all_levels(), color="grey", linewidth=1, label="target")
    for corner in CORNERS:
        axes.plot(codes[corner]["code"], codes[corner]["electrode"], "o", markersize=4,
                  markerfacecolor="none", color=colours[corner], label=corner)
    axes.set_xlabel("code of the written level")
    axes.set_ylabel("electrode after transfer (V)")
    axes.set_xticks(range(16))
    axes.set_title(f"Electrode level against code, slow, tt and fast; {source['codes']}")
    axes.legend()
    save(figure, "codes_level.png")

    figure, axes = pyplot.subplots(figsize=(8, 5))
    limit = rule(limits["electrode_error"], "max")
    for corner in CORNERS:
        axes.plot(codes[corner]["code"], codes[corner]["error_mv"], "o", markersize=4, color=colours[corner],
                  label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit, {limit:g} mV")
    axes.axhline(-limit, color="black", linestyle="--", linewidth=1)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("code of the written level")
    axes.set_ylabel("electrode error after transfer (mV)")
    axes.set_xticks(range(16))
    axes.set_ylim(-1.2 * limit, 1.2 * limit)
    axes.set_title(f"Electrode error against code, slow, tt and fast; {source['codes']}")
    axes.legend(loc="lower right", ncol=4)
    save(figure, "codes_error.png")

    figure, panels = pyplot.subplots(1, 3, figsize=(8, 5), sharey=True)
    low = rule(limits["mismatch"], "min")
    high = rule(limits["mismatch"], "max")
    bins = np.linspace(low, high, 31)
    for axes, name in zip(panels, MISMATCH_NAMES):
        values = data["mismatch"][name]
        count, mean, lower, upper = spread(values)
        axes.hist(values, bins=bins, color="tab:blue", alpha=0.7,
                  label=f"{count} samples, mean {mean:+.2f} mV")
        axes.axvline(lower, color="tab:orange", linewidth=1.2,
                     label=f"3 sigma, {lower:+.2f} to {upper:+.2f} mV")
        axes.axvline(upper, color="tab:orange", linewidth=1.2)
        axes.axvline(low, color="black", linestyle="--", linewidth=1, label=f"limits, {low:g} and {high:+g} mV")
        axes.axvline(high, color="black", linestyle="--", linewidth=1)
        axes.set_xlim(1.1 * low, 1.1 * high)
        axes.set_xlabel(f"electrode error, {CODE_NAMES[name]} (mV)")
        axes.legend(loc="upper left", fontsize=7)
    panels[0].set_ylabel("samples")
    figure.suptitle(f"Electrode error under mismatch at {MISMATCH_CORNER}; {source['mismatch']}", fontsize=9)
    save(figure, "mismatch.png")

    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)
    margin_limit = rule(limits["loop"], "min")
    for (level, loop), colour in zip(data["loop"].items(), ("tab:blue", "tab:green", "tab:red")):
        phase = displayed_phase(loop["freq"], loop["gain"], loop["crossing"], loop["margin"])
        label = f"{level:g} V, crossing {loop['crossing'] * 1e-3:.0f} kHz, margin {loop['margin']:.1f} deg"
        gain_axes.semilogx(loop["freq"], 20 * np.log10(np.abs(loop["gain"])), color=colour, label=label)
        gain_axes.plot(loop["crossing"], 0, "o", color=colour)
        phase_axes.semilogx(loop["freq"], phase, color=colour)
        phase_axes.plot(loop["crossing"], loop["margin"] - 180, "o", color=colour)
        phase_axes.vlines(loop["crossing"], -180, loop["margin"] - 180, color=colour, linewidth=1)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    phase_axes.axhline(margin_limit - 180, color="black", linestyle="--", linewidth=1,
                       label=f"{margin_limit:g} deg margin, limit")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-270, 0)
    gain_axes.legend(loc="lower left")
    phase_axes.legend(loc="lower left")
    gain_axes.set_title(f"Column loop gain at {LOOP_CORNER}, lowest, middle and highest codes; {source['loop']}")
    save(figure, "loop.png")

    figure, (level_axes, error_axes) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)
    limit = rule(limits["settle"], "max")
    styles = ("-", "--")
    for corner in CORNERS:
        for step, style in zip(data["settle"][corner], styles):
            level_axes.plot(step["time_us"], step["sense"], style, color=colours[corner], linewidth=1)
            error_axes.plot(step["time_us"], (step["sense"] - step["final"]) * 1e3, style,
                            color=colours[corner], linewidth=1)
    for corner in CORNERS:
        level_axes.plot([], [], color=colours[corner], label=corner)
    for step, style in zip(data["settle"][CORNERS[0]], styles):
        level_axes.plot([], [], style, color="grey", label=f"{step['previous']:.2f} V to {step['final']:.2f} V")
    delay = READBACK_DELAY * 1e6
    for axes in (level_axes, error_axes):
        axes.axvline(delay, color="black", linewidth=0.8)
    error_axes.axhspan(-limit, limit, color="tab:green", alpha=0.15, label=f"limit, {limit:g} mV at {delay:g} us")
    level_axes.set_ylabel("sense line (V)")
    error_axes.set_ylabel("sense line less final (mV)")
    error_axes.set_xlabel("time from program opening (us)")
    error_axes.set_ylim(-4 * limit, 4 * limit)
    level_axes.legend(loc="center right", ncol=2)
    error_axes.legend(loc="lower right")
    level_axes.set_title(f"Readback after full-scale steps, slow, tt and fast; {source['settle']}")
    save(figure, "settle.png")

    frames = data["model"]["frames"]
    figure, (error_axes, difference_axes) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)
    limit = rule(limits["agreement"], "max")
    error_axes.plot(frames["level"], frames["transistor_mv"], "o", markersize=5, markerfacecolor="none",
                    color="tab:blue", label="transistors")
    error_axes.plot(frames["level"], frames["model_mv"], "x", markersize=5, color="tab:orange", label="model")
    error_axes.axhline(0, color="grey", linewidth=0.8)
    difference_axes.plot(frames["level"], frames["difference_mv"], "o", markersize=4, color="tab:green",
                         label="model less transistors")
    difference_axes.axhspan(-limit, limit, color="tab:green", alpha=0.15, label=f"limit, {limit:g} mV")
    difference_axes.axhline(0, color="grey", linewidth=0.8)
    error_axes.set_ylabel("electrode error (mV)")
    difference_axes.set_ylabel("difference (mV)")
    difference_axes.set_xlabel("written level (V)")
    reach = max(2 * limit, 1.2 * np.max(np.abs(frames["difference_mv"])))
    difference_axes.set_ylim(-reach, reach)
    error_axes.legend(loc="lower right")
    difference_axes.legend(loc="lower right")
    error_axes.set_title(f"Electrode error of the codes frames, model and transistors at {MODEL_CORNER}\n"
                         f"{source['model_agreement']}")
    save(figure, "model_agreement.png")

    drive = data["model"]["drive"]
    figure, (drive_axes, deviation_axes) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True)
    codes = np.arange(16)
    ideal = all_levels() - VREF[0]
    drive_axes.plot(codes, ideal, color="grey", linewidth=1, label="ideal, plus or minus (level less 0.9 V)")
    drive_axes.plot(codes, -ideal, color="grey", linewidth=1)
    for frame, colour in zip((0, 1), ("tab:blue", "tab:red")):
        for moment, shift, marker in (("start", -0.15, "o"), ("end", 0.15, "x")):
            rows = drive[frame]
            label = f"frame {frame}, {moment}"
            drive_axes.plot(rows["code"] + shift, rows[moment], marker, markersize=4, markerfacecolor="none",
                            color=colour, label=label)
            deviation_axes.plot(rows["code"] + shift, (rows[moment] - rows["ideal"]) * 1e3, marker,
                                markersize=4, markerfacecolor="none", color=colour, label=label)
    deviation_axes.axhline(0, color="grey", linewidth=0.8)
    drive_axes.set_ylabel("electrode less VCOM (V)")
    deviation_axes.set_ylabel("drive less ideal (mV)")
    deviation_axes.set_xlabel("code")
    deviation_axes.set_xticks(range(16))
    drive_axes.legend(loc="lower left", ncol=2, fontsize=7)
    drive_axes.set_title(f"Liquid crystal drive of a 240-row frame, model at {MODEL_CORNER}, "
                         f"frames 0 and 1 at their start and end")
    save(figure, "model_drive.png")
    return written


# the datasheet

PLOTS = (
    ("codes_level.png", "electrode level after transfer against code at slow, tt and fast", "codes",
     "spec/codes/CORNER/codes.txt"),
    ("codes_error.png", "electrode error after transfer against code at slow, tt and fast", "codes",
     "spec/codes/CORNER/codes.txt"),
    ("mismatch.png", "histograms of the electrode error under mismatch at the lowest, middle and highest codes",
     "mismatch", "spec/mismatch/slow_sample_N/mismatch.post.log"),
    ("loop.png", "column loop gain and phase at the lowest, middle and highest codes, at tt", "loop",
     "spec/loop/tt/loop_gain_LEVEL"),
    ("settle.png", "sense line after the full-scale step up and down at slow, tt and fast", "settle",
     "spec/settle/CORNER/settle_wave.txt"),
    ("model_agreement.png", f"electrode error of the codes frames against the written level, model and "
     f"transistors at {MODEL_CORNER}", "model_agreement",
     f"spec/model/{MODEL_CORNER}/model_codes.txt and spec/model/{MODEL_CORNER}/codes/codes.txt"),
    ("model_drive.png", f"electrode less VCOM against code in frames 0 and 1 of a 240-row frame, model at "
     f"{MODEL_CORNER}", "model", f"spec/model/{MODEL_CORNER}/model_frame.txt"),
    ("colour_timing.png", "set selects and light enables over six field-sequential sub-frames", "logic",
     "spec/logic/tt/colour_timing.txt"),
)


def fill_template(template, texts):
    """The template with each marker line replaced by its text; every marker stands alone exactly once."""
    lines = template.splitlines()
    for marker in texts:
        if sum(line.strip() == marker for line in lines) != 1:
            raise ValueError(f"the template must hold the line {marker} exactly once")
    return "\n".join(texts[line.strip()].rstrip("\n") if line.strip() in texts else line for line in lines) + "\n"


def plot_readme(run_name, channel, sources):
    lines = [f"<!-- generated by make datasheet from {run_name}; the plots are rewritten by each run of it -->",
             "# Datasheet plots", "",
             f"`make datasheet` drew these plots from {run_name}. Each input is a file of that run, "
             f"under the folder of the {channel} configuration.", "",
             "| plot | contents | netlist | input |", "|---|---|---|---|"]
    lines += [f"| {name} | {contents} | {sources[bench]} | {path} |" for name, contents, bench, path in PLOTS]
    return "\n".join(lines) + "\n"


def channel_configuration(configs):
    holders = [name for name, config in configs.items()
               if any(bench_of(spec) == "codes" for spec in config["specs"].values())]
    if len(holders) != 1:
        raise ValueError(f"the codes bench's rows are in {len(holders)} configurations, expected one")
    return holders[0]


def named_row(config, name):
    if name not in config["specs"]:
        raise ValueError(f"{config['name']} has no row {name}")
    return config["specs"][name]


def build(run, out, commit=None):
    run = Path(run).absolute()
    out = Path(out)
    root = run.parent.parent
    folders = configuration_folders(run)
    configs = {folder.name: load_configuration(root, folder.name) for folder in folders}
    order = sorted(folders, key=lambda folder: (configs[folder.name]["kind"] != "models", folder.name))

    lines = []
    for folder in order:
        lines += configuration_rows(configs[folder.name], folder)
    verdicts = {folder.name: read_report(folder / "report.json")["verdict"] for folder in order}
    commit = run_commit(root, commit)
    date = run_date(folders)
    sentence = run_sentence(commit, date, verdicts)
    run_name = f"the sign-off run of commit {commit} dated {date}"

    channel = channel_configuration(configs)
    config, folder = configs[channel], run / channel
    mismatch_row = named_row(config, "electrode_error_mismatch_low")
    data = {
        "codes": read_codes(folder),
        "mismatch": read_mismatch(folder, int(mismatch_row["samples"])),
        "loop": read_loop(folder),
        "settle": read_settle(folder),
        "source": {bench: row_source(config, folder, bench) for bench in ("codes", "mismatch", "loop", "settle")},
        "model": read_model(folder),
    }
    data["source"]["model"] = "model"
    data["source"]["logic"] = "sequencer RTL and channel model"
    data["source"]["model_agreement"] = f"model and {simulated_netlist(config, folder, 'model')}"
    limits = {
        "electrode_error": named_row(config, "electrode_error"),
        "mismatch": mismatch_row,
        "loop": named_row(config, "loop_phase_margin"),
        "settle": named_row(config, "readback_settling"),
        "agreement": named_row(config, "model_agreement"),
    }
    supply_titles = corner_supplies(config)[1]
    template = out / TEMPLATE
    if not template.is_file():
        raise FileNotFoundError(f"{template} is missing")
    text = fill_template(template.read_text(), {
        RUN_MARKER: sentence,
        FIGURES_MARKER: markdown_table(lines, corner_titles(configs.values())),
        POWER_MARKER: power_table(read_power(folder), supply_titles, data["source"]["codes"]),
        MODEL_MARKER: model_tables(data["model"], simulated_netlist(config, folder, "model")),
        LAYOUT_MARKER: layout_table(configs, order, read_flow(folder)),
        PENDING_MARKER: pending_text(root / PENDING_LIST),
    })

    plots = out / PLOT_FOLDER
    plots.mkdir(parents=True, exist_ok=True)
    written = draw_plots(data, limits, plots)
    written.append(draw_timing(read_timing(folder / "spec" / "logic" / "tt" / "colour_timing.txt"),
                               plots / "colour_timing.png", "Six field-sequential sub-frames, logic bench"))
    readme = plots / "README.md"
    readme.write_text(plot_readme(run_name, channel, data["source"]))
    written.append(readme)
    datasheet = out / "datasheet.md"
    datasheet.write_text(f"<!-- generated by make datasheet from {out / TEMPLATE} and {run_name}; "
                         f"edit the template, not this file -->\n" + text)
    written.append(datasheet)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.datasheet")
    parser.add_argument("run", help="a run's build/signoff folder")
    parser.add_argument("--out", default="doc", help="folder of the template, the datasheet and its plots")
    parser.add_argument("--commit", help="the run's commit, where its clone cannot tell")
    args = parser.parse_args(argv)
    try:
        written = build(args.run, args.out, args.commit)
    except KeyError as error:
        print(f"datasheet: no entry {error} where one was expected", file=sys.stderr)
        return 1
    except (ImportError, OSError, ValueError, RuntimeError) as error:
        print("datasheet: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
