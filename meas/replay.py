"""A channel bench in two passes: the sequencer's logic alone on the bench's inputs, then the analog
channel with the logic's outputs replayed into the sequencer's buffers.

The sequencer reads no analog node, so its outputs follow from the bench's inputs alone and the logic pass
finds them exactly. The analog pass then carries no XSPICE device: the bridges add to the cost of every
time step, and d_cosim holds the step below its output delay.
"""

import re
import sys
from pathlib import Path

from meas.spice_run import compose, run_measure, run_ngspice, signoff_env

CELL_FOLDER = Path("cells")
CHANNEL = ".include benches/channel.spice"
LOGIC_CHANNEL = ".include benches/channel_logic.spice"
CORE = ".include benches/sequencer_core.spice"
CORE_PORTS = ("pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1 "
              "q_sel0 q_sel1 q_sel2 q_sel3 q_b0 q_b1 q_b2 q_rst q_fb_rep q_fb_sen q_pre q_wr q_rd q_xf q_sink q_pol "
              "q_set_red q_set_green q_set_blue q_light_red q_light_green q_light_blue vss")
# the analog outputs of sequencer_core, each with its digital node in the core
OUTPUTS = {node: "d_" + node.removeprefix("q_") for node in CORE_PORTS.split()[15:-1]}
DIGITAL_PATH = "xchan.xcore."
# d_cosim's outputs leave through a dac_bridge with 1 ns edges; the logic pass keeps the channel decks'
# 40 ns step, below d_cosim's 50 ns output delay
EDGE = 1e-9
LOGIC_STEP = "40n"
VCD_NAME = "sequencer.vcd"
TRAN_LINE = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def replace_once(text, old, new):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} lines '{old}', expected one")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def without_channel_probes(text):
    """The deck without the elements that reach inside the channel or stand for the rest of the array
    with the kit's devices, with their continuation lines, since the logic pass carries no analog block."""
    kept, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        lower = line.lower()
        dropping = not lower.lstrip().startswith((".", "*")) and ("xchan." in lower or "sky130_fd_pr__" in lower)
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def corner_lines(header_text):
    """The corner's parameters and temperature from signoff's header, without its models."""
    lines = [line for line in header_text.splitlines() if line.lower().startswith((".param", ".temp"))]
    if not any(line.lower().startswith(".temp") for line in lines):
        raise ValueError("the header gives no .temp")
    return "\n".join(lines) + "\n"


def logic_deck(text):
    """The deck with the channel's logic alone, run long enough to record every output of the sequencer."""
    found = TRAN_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} tran lines, expected one")
    step, stop = found[0]
    if len(CONTROL.findall(text)) != 1:
        raise ValueError("the deck has no single .control section")
    nodes = " ".join(DIGITAL_PATH + node for node in OUTPUTS.values())
    control = "\n".join([".control", "set num_threads=1", f"tran {step} {stop} 0 {LOGIC_STEP}",
                         f"eprvcd {nodes} > {VCD_NAME}", ".endc"])
    text = replace_once(text, CHANNEL, LOGIC_CHANNEL)
    text = CONTROL.sub(lambda _: control, without_channel_probes(text))
    # nodes that only the dropped probes loaded are held at dc
    return text.replace("\n.control\n", "\n.option rshunt=1e12\n.control\n", 1)


def read_vcd(text):
    """Each output's initial value and its changes, {digital node: (initial, [(time s, value), ...])}."""
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise ValueError("the VCD has no $enddefinitions")
    scale = re.search(r"\$timescale\s+1\s*(ps|ns|fs)\s+\$end", header)
    if not scale:
        raise ValueError("the VCD gives no timescale of 1 fs, ps or ns")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[scale.group(1)]
    names = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", header):
        names[code] = name.rsplit(".", 1)[-1]
    if sorted(names.values()) != sorted(OUTPUTS.values()):
        raise ValueError(f"the VCD records {sorted(names.values())}, not the sequencer's outputs")
    initial, changes, time = {}, {name: [] for name in names.values()}, None
    for word in body.split():
        if word.startswith("#"):
            time = int(word[1:]) * unit
        elif word in ("$dumpvars", "$end", "$enddefinitions"):
            continue
        elif word[1:] in names:
            if word[0] not in "01":
                raise ValueError(f"{names[word[1:]]} takes the value {word[0]} at {time}")
            name, value = names[word[1:]], int(word[0])
            if name not in initial:
                if time:
                    raise ValueError(f"{name} has no value before {time:.12g} s")
                initial[name] = value
            elif time is None:
                raise ValueError(f"{name} changes before the first time stamp")
            else:
                changes[name].append((time, value))
        elif word != "$end":
            raise ValueError(f"the VCD holds the word '{word}'")
    missing = sorted(set(names.values()) - set(initial))
    if missing:
        raise ValueError(f"the VCD gives no initial value of {missing}")
    return {name: (initial[name], changes[name]) for name in names.values()}


def ramp_points(initial, changes, edge=EDGE):
    """PWL points of one output at vddl, each change a linear ramp of one edge from its time."""
    level = ("0", "{vddl}")
    points = ["0", level[initial]]
    value, last = initial, 0.0
    for time, new in changes:
        if new == value:
            continue
        if time < last:
            raise ValueError(f"a change at {time:.12g} s comes before the end of the one before")
        points += [f"{time:.12g}", level[value], f"{time + edge:.12g}", level[new]]
        value, last = new, time + edge
    return points


def replay_core(events):
    lines = ["* replay of the sequencer's logic pass: each output as it left d_cosim, a 1 ns ramp at vddl",
             f".subckt sequencer_core {CORE_PORTS}"]
    for node, digital in OUTPUTS.items():
        initial, changes = events[digital]
        lines.append(f"vr_{node} {node} vss pwl({' '.join(ramp_points(initial, changes))})")
    lines.append(".ends sequencer_core")
    return "\n".join(lines) + "\n"


def run(deck, folder, includes):
    """Both passes of a channel deck in folder, the first include being signoff's header; returns the
    analog pass's log."""
    folder, deck = Path(folder), Path(deck)
    text = deck.read_text()
    logic_folder = folder / "logic"
    logic_folder.mkdir(parents=True, exist_ok=True)
    corner = logic_folder / "corner.spice"
    corner.write_text(corner_lines(Path(includes[0]).read_text()))
    run_ngspice(compose(logic_deck(text), [corner.resolve()], deck.parent, CELL_FOLDER), logic_folder, "logic")
    vcd = logic_folder / VCD_NAME
    if not vcd.is_file():
        raise RuntimeError(f"the logic pass wrote no {vcd}")
    core = folder / "sequencer_core.spice"
    core.write_text(replay_core(read_vcd(vcd.read_text())))
    analog = replace_once(text, CORE, f".include {core.resolve()}")
    return run_ngspice(compose(analog, includes, deck.parent, CELL_FOLDER), folder, deck.stem)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m meas.replay DECK MEASUREMENT")
    deck, measurement = Path(argv[0]), argv[1]
    header = Path(signoff_env("SIGNOFF_HEADER")).resolve()
    netlist = Path(signoff_env("SIGNOFF_NETLIST")).resolve()
    folder = Path(signoff_env("SIGNOFF_DIR")).resolve()
    run(deck, folder, [header, netlist])
    for name, value in run_measure(measurement, folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
