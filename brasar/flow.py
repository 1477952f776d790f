"""The controller through the stock OpenROAD flow for sky130hd, and the figures of its reports.

Run by signoff as a command bench in $SIGNOFF_DIR, or with --out into any folder.
"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CORNERS = ("slow", "fast")
STAGE_FOLDER = "sky130hd/sar_ctrl/base"
TARGETS = ("finish", "drc")     # make lvs fails as installed, on the platform's CDL

_SLACK = re.compile(r"^(\w+) (setup|hold)_slack_ns = (\S+)$")


class FlowError(RuntimeError):
    """The flow failed, or a report does not hold what it should."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    return path.read_text(errors="replace")


# WORST SLACK
def corner_slack(path, corners=CORNERS):
    """{'setup': ns, 'hold': ns}, each the worst over the corners, from the report of flow/corner_slack.tcl."""
    found = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = _SLACK.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line {line.strip()[:80]!r}")
        corner, check, value = match.groups()
        if corner not in corners:
            raise FlowError(f"{path}:{number}: unknown corner {corner}")
        if (corner, check) in found:
            raise FlowError(f"{path}:{number}: {check} slack of {corner} given twice")
        found[corner, check] = _number(value, f"{path}:{number}")

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise FlowError(f"{path}: no {check} slack for {', '.join(missing)}")
        worst[check] = min(found[corner, check] for corner in corners)
    return worst


# ROUTING VIOLATIONS
def route_violations(path):
    """Violations in the detailed router's report (-output_drc); a clean route leaves it empty."""
    count = 0
    has_box = True
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise FlowError(f"{path}:{number}: the violation above has no bbox")
            count += 1
            has_box = False
        elif line[0].isspace() and count:
            has_box = has_box or line.strip().startswith("bbox =")
        else:
            raise FlowError(f"{path}:{number}: unreadable line {line.strip()[:80]!r}")
    if not has_box:
        raise FlowError(f"{path}: the last violation has no bbox")
    return count


def drc_violations(path):
    """Markers in KLayout's report database of the platform's DRC deck."""
    try:
        root = ElementTree.fromstring(_read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no items section")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity")
        count += 1 if multiplicity is None else int(_number(multiplicity, str(path)))
    return count


# METRICS
def metrics(path, keys):
    """The named values of one of the flow's metrics files (logs/.../*.json)."""
    try:
        values = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {key: _number(str(values[key]), f"{path} {key}") for key in keys}


def figures(work):
    """Every printed figure of a finished run under WORK_HOME."""
    work = Path(work)
    reports = work / "reports" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER

    slack = corner_slack(reports / "6_corner_slack.rpt")
    routed = route_violations(reports / "5_route_drc.rpt")
    router = metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    if router["detailedroute__route__drc_errors"] != routed:
        raise FlowError(f"the router's report lists {routed} violations and its metrics "
                        f"{router['detailedroute__route__drc_errors']:g}")
    drc = drc_violations(reports / "6_drc.lyrdb")

    stage = "finish__design__"
    design = metrics(logs / "6_report.json", [
        stage + "instance__count__stdcell", stage + "instance__area__stdcell",
        stage + "instance__count__class:tap_cell", stage + "instance__area__class:tap_cell",
        stage + "core__area", stage + "die__area"])
    return {
        "setup_slack_ns": slack["setup"],
        "hold_slack_ns": slack["hold"],
        "route_violations": routed + drc,
        "detailed_route_violations": routed,
        "drc_violations": drc,
        # fill cells are left out by the flow's count, tap cells here
        "cell_count": design[stage + "instance__count__stdcell"] - design[stage + "instance__count__class:tap_cell"],
        "cell_area_um2": design[stage + "instance__area__stdcell"] - design[stage + "instance__area__class:tap_cell"],
        "core_area_um2": design[stage + "core__area"],
        "die_area_um2": design[stage + "die__area"],
    }


# RUN
def run(work, cores=2):
    """Runs the flow from RTL to the KLayout DRC into the folder work, logged in work/flow.log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")

    # Stale reports of an earlier run must never be read.
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    command = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", *TARGETS]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make exited with {done.returncode}; the end of {work / 'flow.log'}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args(argv)
    if arguments.out is None:
        sys.exit("give --out, or run under signoff, which sets SIGNOFF_DIR")

    start = time.monotonic()
    try:
        if not arguments.read_only:
            run(arguments.out)
        values = figures(arguments.out)
    except FlowError as error:
        sys.exit(f"flow failed: {error}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith(("_ns", "_um2")) else f"{name} = {value:g}")
    if not arguments.read_only:
        print(f"wall_seconds = {time.monotonic() - start:.1f}")
        print(f"cpu_seconds = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
