import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "flow" / "config.mk"
DESIGN_FOLDER = Path("sky130hd") / "sequencer" / "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")

# each corner's slack against the flow's own worst of all corners
SLACK_AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def load_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} = {value!r} is not a number")
    return float(value)


def count(metrics, key):
    value = metric(metrics, key)
    if value < 0 or value != int(value):
        raise FlowError(f"metric {key} = {value!r} is not a count")
    return int(value)


def figures(route, finish):
    """The flow's figures from the metrics of detailed routing (5_2_route.json) and of the finish step
    (6_report.json).

    Each corner's setup and hold slack is the finish step's, after fill and on the extracted
    parasitics, written by flow/corner_slack.tcl. Violations add the larger of the router's DRC count
    and the recheck of the filled layout (flow/final_layout.tcl), the antenna nets that remain after
    the router's repair, the unrouted nets (flow/final_layout.tcl), and the finish step's slew,
    capacitance and fanout violations.
    """
    values = {}
    for corner in CORNERS:
        values[f"setup_{corner}_ns"] = metric(finish, f"finish__timing__setup__ws__corner:{corner}")
        values[f"hold_{corner}_ns"] = metric(finish, f"finish__timing__hold__ws__corner:{corner}")

    for check in ("setup", "hold"):
        worst = min(values[f"{check}_{corner}_ns"] for corner in CORNERS)
        stock = metric(finish, f"finish__timing__{check}__ws")
        if abs(worst - stock) > SLACK_AGREEMENT_NS:
            raise FlowError(f"worst {check} slack of the corners {worst} ns differs from the flow's {stock} ns")

    drc = max(count(route, "detailedroute__route__drc_errors"), count(finish, "finish__route__drc_errors"))
    faults = {
        "drc_errors": drc,
        "antenna_nets": count(route, "detailedroute__antenna__violating__nets"),
        "unrouted_nets": count(finish, "finish__route__unrouted_nets"),
        "max_slew_violations": count(finish, "finish__timing__drv__max_slew"),
        "max_cap_violations": count(finish, "finish__timing__drv__max_cap"),
        "max_fanout_violations": count(finish, "finish__timing__drv__max_fanout"),
    }

    result = {"violations": sum(faults.values()), "slack_ns": min(values.values())}
    result.update(values)
    result.update(faults)
    result["cells"] = count(finish, "finish__design__instance__count__stdcell")
    result["core_area_um2"] = metric(finish, "finish__design__core__area")
    return result


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or holds no Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # no report of an earlier run may stand for this one
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # yosys-abc can hang under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", "finish"]
    log = folder / "flow.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {log}")


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("flow: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = folder.resolve()

    try:
        run_flow(folder)
        route = load_metrics(folder / "logs" / DESIGN_FOLDER / "5_2_route.json")
        finish = load_metrics(folder / "logs" / DESIGN_FOLDER / "6_report.json")
        values = figures(route, finish)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
