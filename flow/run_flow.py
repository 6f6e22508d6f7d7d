#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py   pd_seq through the stock flow, with its final figures
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_SOURCE = Path(__file__).resolve().parent
STAGE       = "sky130hd/pd_seq/base"
THREADS     = max(1, min(2, len(os.sched_getaffinity(0))))
DERATES     = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
AGREEMENT   = 0.001


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path} can't be read: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} is missing from {path} or not a number")
    return float(value)


def corner_slacks(path):
    pattern = re.compile(r"^(\w+)\s+setup\s+(-?[\d.]+)\s+hold\s+(-?[\d.]+)$")
    slacks = {}
    for line in read_text(path).splitlines():
        match = pattern.match(line.strip())
        if not match:
            fail(f"unparsed line in {path}: {line!r}")
        slacks[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if sorted(slacks) != ["fast", "slow"]:
        fail(f"{path} holds corners {sorted(slacks)}, not slow and fast")
    return slacks


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW_SOURCE}/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = read_text(work / "flow.log").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow exited with {result.returncode} after {minutes:.1f} min")
    print(f"run_flow: flow finished in {minutes:.1f} min", file=sys.stderr)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow").resolve()
    run_flow(work)

    logs    = work / "logs"    / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    # derate carried to the end
    final_sdc = read_text(results / "6_final.sdc")
    for line in DERATES:
        if line not in final_sdc:
            fail(f"'{line}' is missing from the routed design's constraints")

    # timing after routing
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold  = metric(logs / "6_report.json", "finish__timing__hold__ws")
    slacks = corner_slacks(reports / "6_finish_corners.rpt")
    if abs(min(s for s, _ in slacks.values()) - setup) > AGREEMENT \
            or abs(min(h for _, h in slacks.values()) - hold) > AGREEMENT:
        fail("the final report's worst slacks differ from those of its corners")

    # detailed routing markers
    markers = len(re.findall(r"^\s*violation type:", read_text(reports / "5_route_drc.rpt"),
                             re.MULTILINE))
    drc_errors = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if markers != drc_errors:
        fail(f"{markers} markers in the DRC report against {drc_errors:.0f} in the route metrics")

    # block size
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    area  = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {markers}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"cell_count = {cells:.0f}")
    print(f"cell_area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
