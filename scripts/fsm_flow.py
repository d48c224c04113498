#!/usr/bin/env python3
"""cal_fsm through the kit's OpenROAD flow on sky130hd, printing its slack and routing violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "cal_fsm" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "cal_fsm"
CORNERS = {"slow", "fast"}
TOOLS = ("make", "yosys", "openroad", "klayout")
LIBERTY = re.compile(r"^read_liberty -corner (\S+) ", re.MULTILINE)


class FlowError(Exception):
    pass


def fail(message):
    print(f"fsm_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_metrics(text, source):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{source} holds no metrics")
    return metrics


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} has no number under {key}")
    return value


def figures(report, route, report_log):
    # the flow's slack is the worst over every corner it read, so both must be there
    corners = set(LIBERTY.findall(report_log))
    if corners != CORNERS:
        raise FlowError(f"the final report read the corners {sorted(corners)}, not {sorted(CORNERS)}")

    final = read_metrics(report, "6_report.json")
    routed = read_metrics(route, "5_2_route.json")
    violations = number(routed, "detailedroute__route__drc_errors", "5_2_route.json")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"5_2_route.json counts {violations} violations")

    return {
        "setup_slack_ns": number(final, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": number(final, "finish__timing__hold__ws", "6_report.json"),
        "route_violations": int(violations),
    }


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"the flow left no {path.name}: {error}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        fail(f"FLOW_HOME ({flow_home}) holds no Makefile")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set, so the flow finds no Liberty")

    paths = {tool: shutil.which(tool) for tool in TOOLS}
    for tool, path in paths.items():
        if path is None:
            fail(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    # Make skips a step whose outputs are newer than its inputs, and it sees neither config.mk
    # nor the post-CTS script, so every run starts from an empty tree.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    log = work / "flow.log"
    command = [
        paths["make"], f"--file={makefile}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        "NUM_CORES=1", f"YOSYS_EXE={paths['yosys']}", f"OPENROAD_EXE={paths['openroad']}", "finish",
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        fail(f"make finish exited with {result.returncode}, the end of {log}:\n{tail}")

    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow finished without {name}")

    try:
        values = figures(read(logs / "6_report.json"), read(logs / "5_2_route.json"),
                         read(logs / "6_report.log"))
    except FlowError as error:
        fail(str(error))

    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
