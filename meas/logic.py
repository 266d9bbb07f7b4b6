import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/sequencer.sv", "model/channel.sv", "tests/logic_tb.sv"]
TOPS = ["logic_tb", "logic_colour_tb", "logic_reset_tb"]
FIGURES = ["checks", "failures", "unknown_outputs"]
END_LINE = "logic bench ran to the end"
# written by the colour bench into its run folder for the datasheet
TABLES = ["colour_timing.txt"]


class BenchError(Exception):
    pass


def parse_log(text):
    """The bench's figures, each a count printed once as "name = N"; the run must have reached its end."""
    lines = [line.strip() for line in text.splitlines()]
    figures = {}
    where = {}
    for name in FIGURES:
        found = [number for number, line in enumerate(lines) if re.match(rf"{name}\b", line)]
        if not found:
            raise BenchError(f"{name} is missing from the log")
        if len(found) > 1:
            raise BenchError(f"{name} is printed {len(found)} times")
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[found[0]])
        if not match:
            raise BenchError(f"unreadable line: {lines[found[0]]}")
        figures[name] = int(match.group(1))
        where[name] = found[0]
    if END_LINE not in lines:
        raise BenchError("the bench did not run to its end")
    if lines.index(END_LINE) < where["failures"]:
        raise BenchError("the failure count comes after the end of the run")
    if figures["checks"] == 0:
        raise BenchError("the bench made no checks")
    return figures


def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{command[0]} cannot run: {error}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        raise BenchError(f"{command[0]} exited {result.returncode}: {last[0]} (see {log})")
    return text


def run_bench(folder, sources=SOURCES, tops=TOPS, tables=TABLES):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = [Path(source).resolve() for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {missing[0]}")
    image = folder / "logic.vvp"
    image.unlink(missing_ok=True)
    for name in tables:
        (folder / name).unlink(missing_ok=True)
    tops = [argument for top in tops for argument in ("-s", top)]
    run(["iverilog", "-g2012", *tops, "-o", str(image), *map(str, paths)], folder, "compile.log")
    figures = parse_log(run(["vvp", "-n", str(image)], folder, "logic.log"))
    for name in tables:
        table = folder / name
        if not table.is_file() or table.stat().st_size == 0:
            raise BenchError(f"the bench wrote no {name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.logic")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--require-zero", action="store_true",
                        help="exit non-zero when a failure or an unknown output is counted")
    args = parser.parse_args(argv)
    if not args.dir:
        print("logic: no run folder (SIGNOFF_DIR is not set and --dir is not given)", file=sys.stderr)
        return 1
    try:
        figures = run_bench(args.dir)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if args.require_zero and (figures["failures"] or figures["unknown_outputs"]):
        print(f"logic: {figures['failures']} failures and {figures['unknown_outputs']} unknown outputs, "
              f"see {Path(args.dir) / 'logic.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
