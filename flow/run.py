"""The calibration logic through the stock OpenROAD flow, then slack at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ihp-sg13g2/cal/base"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_TIMEOUT = 1800
STA_TIMEOUT = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"worst slack (max|min) ({NUMBER})")


class FlowError(Exception):
    """A flow result that cannot be read."""


def route_violations(path):
    """Detailed-routing violations left after the last iteration."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    value = report.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"{path} has no count of routing violations")
    return value


def worst_slacks(text):
    """Setup and hold slack from one OpenSTA run; a warning or a missing figure fails."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"(Warning|Error)\b", line):
            raise FlowError(f"OpenSTA: {line}")
        match = WORST.fullmatch(line)
        if match:
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in slacks:
                raise FlowError(f"two {kind} slacks in one run")
            slacks[kind] = float(match.group(2))
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"OpenSTA printed no {kind} slack")
    return slacks


def worst_over_corners(per_corner):
    """Least setup and least hold slack over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return (min(slacks["setup"] for slacks in per_corner.values()),
            min(slacks["hold"] for slacks in per_corner.values()))


def run(command, timeout, **options):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} timed out after {timeout} s") from error
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-40:])
        raise FlowError(f"{' '.join(command)} exited with {done.returncode}:\n{tail}")
    return done.stdout + done.stderr


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    log = run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"], FLOW_TIMEOUT)
    (work / "flow.log").write_text(log)

    violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")

    # Slack comes from OpenSTA with one corner a session, as sign-off times it, and not from the
    # flow's 6_report.json, whose one session holds both corners.
    results = work / "results" / DESIGN
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    per_corner = {}
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, CORNER_LIB=str(platform / liberty), RESULTS=str(results))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")],
                   STA_TIMEOUT, env=environment)
        (work / f"slack_{corner}.log").write_text(text)
        per_corner[corner] = worst_slacks(text)
    setup, hold = worst_over_corners(per_corner)

    print(f"route_violations = {violations}")
    for corner, slacks in per_corner.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        sys.exit(1)
