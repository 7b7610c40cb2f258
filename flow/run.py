#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "hoatileclock_ctrl"
SEED = 7
THREADS = 2
SLACK = r"(-?\d+(?:\.\d+)?)"


def fail(message):
    sys.exit(f"flow: {message}, no figures")


def read(path):
    if not path.is_file():
        fail(f"{path.name} is missing")
    return path.read_text(errors="replace")


def section(report, title):
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=====|\Z)", report, re.M | re.S)
    if not match:
        fail(f"no '{title}' section in the final report")
    return match.group(1)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # The build folder is emptied first, so that no figure can come from an older run.
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # RUN TO THE FINAL REPORT
    # The run stops before the GDS merge. The flow's LVS target fails as installed and is not called.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", f"OR_SEED={SEED}",
               str(logs / "6_report.log")]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        made = subprocess.run(command, cwd=work, env=dict(os.environ, TMPDIR="/tmp"),
                              stdout=log, stderr=subprocess.STDOUT)
    print(f"flow: {(time.monotonic() - start) / 60:.1f} min on {THREADS} threads, log in {work / 'make.log'}")
    if made.returncode != 0:
        sys.stderr.write("".join(read(work / "make.log").splitlines(True)[-30:]))
        fail(f"make exited with {made.returncode}")

    violations, setup, hold = figures(work)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # ROUTING VIOLATIONS
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(logs / "5_2_route.log"))
    if not counts:
        fail("no violation count in the detailed route log")
    violations = int(counts[-1])
    drc_report = reports / "5_route_drc.rpt"
    if drc_report.is_file():
        listed = len(re.findall(r"^\s*violation type:", drc_report.read_text(errors="replace"), re.M))
        if listed != violations:
            fail(f"the route log gives {violations} violations and its DRC report lists {listed}")
    elif violations:
        fail("violations without a DRC report")

    # SLACK
    # Worst over the slow and fast corners, on the parasitics extracted after routing.
    final = read(reports / "6_finish.rpt")
    setup = re.findall(rf"^worst slack max {SLACK}$", section(final, "report_worst_slack"), re.M)
    if len(setup) != 1:
        fail("cannot read the worst setup slack")
    setup = float(setup[0])
    hold_paths = re.findall(rf"^\s+{SLACK}\s+slack \((?:MET|VIOLATED)\)$",
                            section(final, "report_checks -path_delay min"), re.M)
    if not hold_paths:
        fail("no hold path in the final report")
    hold = min(float(slack) for slack in hold_paths)

    # The flow's metrics must agree with the report.
    metrics = json.loads(read(logs / "6_report.json"))
    for name, value in (("setup", setup), ("hold", hold)):
        recorded = metrics.get(f"finish__timing__{name}__ws")
        if not isinstance(recorded, (int, float)) or abs(recorded - value) > 0.006:
            fail(f"{name} slack is {value} in the final report and {recorded} in the metrics")
    return violations, setup, hold


if __name__ == "__main__":
    main()
