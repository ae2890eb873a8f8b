#!/usr/bin/env python3
# ==============================================================================
# sequencer_flow.py  stock OpenROAD flow of wake_sequencer
# ==============================================================================
import json
import math
import os
import pathlib
import shutil
import sys

import tools

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
DESIGN = "wake_sequencer"
PLATFORM = "ihp-sg13g2"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The per-corner runs read the same SPEF as the flow's own report, so their
# worst values must agree with its combined ones.
AGREE_NS = 0.02
FLOW_MINUTES = 20
STA_MINUTES = 2

ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
]
FINISH_COUNTS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
]


class FlowFailure(tools.ToolError):
    pass


def read_json(path):
    if not path.is_file():
        raise FlowFailure(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError as failure:
        raise FlowFailure(f"{path} cannot be read ({failure})")


def field(report, name, source):
    value = report.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowFailure(f"{source} has no number for {name} (found {value!r})")
    return value


def flow_environment():
    # A make above this script (make flow) would hand its own flags to the flow's make.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["FLOW_HOME"] = str(FLOW_HOME)
    return env


def run_flow(work):
    # Only the flow's own folders are cleared: the run folder may hold signoff's files.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish", "metadata-generate"]
    tools.run(command, work / "flow.log", FLOW_MINUTES, env=flow_environment())


def corner_slack(work, results, corner):
    result = work / f"sta_{corner}.txt"
    result.unlink(missing_ok=True)
    env = dict(os.environ,
               FINAL_ODB=str(results / "6_final.odb"),
               FINAL_SDC=str(results / "6_final.sdc"),
               FINAL_SPEF=str(results / "6_final.spef"),
               CORNER_LIB=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
               CORNER_RESULT=str(result))
    for name in ("FINAL_ODB", "FINAL_SDC", "FINAL_SPEF", "CORNER_LIB"):
        if not pathlib.Path(env[name]).is_file():
            raise FlowFailure(f"{env[name]} is missing")
    command = ["openroad", "-exit", "-no_init", "-no_splash", str(CORNER_SCRIPT)]
    tools.run(command, work / f"sta_{corner}.log", STA_MINUTES, env=env)

    if not result.is_file():
        raise FlowFailure(f"{result} was not written")
    values = {}
    for line in result.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise FlowFailure(f"{result}: unparsed line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise FlowFailure(f"{result}: unparsed line {line!r}")
    slacks = []
    for name in ("setup_ns", "hold_ns"):
        value = values.get(name)
        # OpenSTA gives a huge slack when no path is timed at all
        if value is None or not math.isfinite(value) or abs(value) > 1e6:
            raise FlowFailure(f"{result}: no timed {name} ({value!r})")
        slacks.append(value)
    return slacks


def main():
    if len(sys.argv) > 2:
        raise FlowFailure("usage: sequencer_flow.py [run folder]")
    if "SIGNOFF_DIR" in os.environ:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) == 2:
        work = pathlib.Path(sys.argv[1])
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowFailure(f"{tool} is not on PATH")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowFailure(f"no OpenROAD flow at {FLOW_HOME}")

    # ---- flow ----------------------------------------------------------------
    run_flow(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    finish = read_json(logs / "6_report.json")
    route = read_json(logs / "5_2_route.json")

    # ---- timing at each corner --------------------------------------------------
    slow_setup, slow_hold = corner_slack(work, results, "slow")
    fast_setup, fast_hold = corner_slack(work, results, "fast")

    flow_setup = field(finish, "finish__timing__setup__ws", "6_report.json")
    flow_hold = field(finish, "finish__timing__hold__ws", "6_report.json")
    if abs(min(slow_setup, fast_setup) - flow_setup) > AGREE_NS:
        raise FlowFailure(f"setup slack of the corners ({slow_setup}, {fast_setup}) "
                          f"disagrees with the flow's {flow_setup}")
    if abs(min(slow_hold, fast_hold) - flow_hold) > AGREE_NS:
        raise FlowFailure(f"hold slack of the corners ({slow_hold}, {fast_hold}) "
                          f"disagrees with the flow's {flow_hold}")

    # ---- violation counts ---------------------------------------------------------
    counts = [(name, field(route, name, "5_2_route.json")) for name in ROUTE_COUNTS]
    counts += [(name, field(finish, name, "6_report.json")) for name in FINISH_COUNTS]
    flow_errors = field(finish, "finish__flow__errors__count", "6_report.json")
    if flow_errors != 0:
        raise FlowFailure(f"the flow logged {flow_errors} errors, see {logs}")

    # ---- figures -----------------------------------------------------------------
    slacks = [("slow setup", slow_setup), ("slow hold", slow_hold),
              ("fast setup", fast_setup), ("fast hold", fast_hold)]
    with open(work / "figures.txt", "w") as summary:
        for label, value in slacks:
            summary.write(f"{label:12s} {value:10.4f} ns\n")
        for name, value in counts:
            summary.write(f"{name:45s} {value:g}\n")

    for _, value in slacks:
        print(f"slack_ns = {value:.4f}")
    for _, value in counts:
        print(f"violations = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except tools.ToolError as failure:
        print(f"sequencer_flow: {failure}", file=sys.stderr)
        sys.exit(1)
