import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE)


def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def compose(deck_text, includes, deck_folder, dropped_folder):
    """The deck's title line, an .include of each file, then the rest of the deck.

    Includes that resolve into dropped_folder (the cells' schematics) are left out, because the
    netlist that signoff hands over already holds those cells, as signoff does for a plain deck.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("the deck has no title line")
    dropped = Path(dropped_folder).resolve()
    body = []
    for line in lines[1:]:
        match = INCLUDE_LINE.match(line)
        if match and (Path(deck_folder) / match.group(1)).resolve().parent == dropped:
            continue
        body.append(line)
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"


def set_temperature(header_text, temp):
    lines = header_text.splitlines()
    found = [index for index, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} .temp lines, expected 1")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def log_faults(log_text):
    """Lines by which ngspice reports an error or a failed measure."""
    return [line.strip() for line in log_text.splitlines()
            if line.strip().lower().startswith("error") or line.rstrip().endswith("failed!")]


def run_ngspice(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    faults = log_faults(log.read_text(errors="replace"))
    if result.returncode != 0 or faults:
        shown = "; ".join(faults[:3]) or f"exit {result.returncode}"
        raise RuntimeError(f"{deck} failed: {shown}")
    return log


def parse_figures(text):
    """The "name = number" lines of a measurement's output; any other line is ignored."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {word} is not finite")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = value
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {' '.join(missing)}")
    return [figures[name] for name in names]


def run_measure(module, folder):
    """Run a measurement module on a run folder, as signoff runs a plain deck's post script."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], env=env, capture_output=True, text=True)
    (Path(folder) / f"{module.rsplit('.', 1)[-1]}.post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{module} failed on {folder}: {result.stderr.strip().splitlines()[-1:]}")
    return parse_figures(result.stdout)
