#!/usr/bin/env python3
"""Route sh_seq through the stock OpenROAD flow and print its violations and worst slacks."""

import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "sh_seq" / "base"
ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
CHECK_SETUP = re.compile(r"^Warning: There (?:is|are) \d+ ")
SLACK = re.compile(r"^(setup|hold)_slack_ns (\S+)$")


class FlowError(Exception):
    pass


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path} has no count {key}")
        total += value
    return total


def drc_violations(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError(f"{path} is not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path} has no item list")
    return len(items.findall("item"))


def slacks(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    found = {}
    for line in lines:
        if CHECK_SETUP.match(line):
            raise FlowError(f"{path}: {line}")
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: unreadable slack '{text}'")
        if kind in found or value != value or abs(value) > 1e6:
            raise FlowError(f"{path}: bad or repeated {kind} slack '{text}'")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{path} has no {kind} slack")
    return found["setup"], found["hold"]


def flow_variable(work, name):
    command = ["make", "-C", os.environ["FLOW_HOME"], "--no-print-directory",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line.split(": ", 1)[1].split()
            if result.returncode == 0 and value:
                return value
    raise FlowError(f"the flow does not define {name}")


def run(command, log, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command))} failed, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        work = Path(args.work or os.environ.get("SIGNOFF_DIR") or "")
        if not str(work) or str(work) == ".":
            raise FlowError("no run folder: set SIGNOFF_DIR or give --work")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        work = work.resolve() / "flow"
        work.mkdir(parents=True, exist_ok=True)

        run([ROOT / "flow" / "run.sh", work], work / "run.log")
        results = work / "results" / DESIGN
        violations = (route_violations(work / "logs" / DESIGN / "5_2_route.json")
                      + drc_violations(work / "reports" / DESIGN / "6_drc.lyrdb"))

        # each corner in a session of its own, so that no latency mixes them
        setup, hold = [], []
        for corner in flow_variable(work, "CORNERS"):
            libraries = flow_variable(work, f"{corner.upper()}_LIB_FILES")
            if len(libraries) != 1:
                raise FlowError(f"corner {corner} needs exactly one Liberty file")
            env = dict(os.environ, SH_SEQ_RESULTS=str(results), SH_SEQ_LIBERTY=libraries[0],
                       SH_SEQ_SDC=str(ROOT / "flow" / "constraint.sdc"))
            log = work / f"sta_{corner}.log"
            run(["openroad", "-exit", "-no_init", ROOT / "flow" / "sta.tcl"], log, env)
            corner_setup, corner_hold = slacks(log)
            setup.append(corner_setup)
            hold.append(corner_hold)
        if len(setup) < 2:
            raise FlowError("the flow names fewer than two timing corners")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
