#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PLATFORM = "sky130hd"
DESIGN = "amistep_loop"
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def metric(metrics, key):
    if key not in metrics:
        fail(f"the route metrics have no {key}")
    return int(metrics[key])


def corner_slacks(text):
    """Worst slack over the path groups of each corner and check in 6_corner_slack.rpt."""
    slacks = {}
    section = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "Group" or set(line.strip()) == {"-"}:
            continue
        if len(fields) == 3 and fields[0] == "corner":
            section = (fields[1], fields[2])
            slacks[section] = []
        elif section and len(fields) >= 2 and re.fullmatch(r"-?\d+(\.\d+)?", fields[1]):
            slacks[section].append(float(fields[1]))
        else:
            fail(f"the corner slack report has a line that was not understood: {line.strip()}")
    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = slacks.get((corner, check))
            if not values:
                fail(f"no {check} slack at the {corner} corner in the corner slack report")
            worst[corner, check] = min(values)
    return worst


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")

    # WORK FOLDER
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")), "orfs"))
    subprocess.run(["rm", "-rf", work], check=True)
    os.makedirs(work)

    # FLOW
    start = time.monotonic()
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
               f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}", "finish"]
    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        print("".join(read(log_path).splitlines(keepends=True)[-40:]), file=sys.stderr)
        fail(f"the flow stopped with status {status} after {minutes:.1f} min (log: {log_path})")
    print(f"flow: finished in {minutes:.1f} min, log in {log_path}")

    # REPORTS
    part = os.path.join(PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", part)
    logs = os.path.join(work, "logs", part)
    gds = os.path.join(work, "results", part, "6_final.gds")
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        fail(f"{gds} is missing")

    # The DRC report is empty when routing is clean, so the count comes from the route metrics and
    # must agree with the report.
    route = json.loads(read(os.path.join(logs, "5_2_route.json")))
    route_violations = metric(route, "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type", read(os.path.join(reports, "5_route_drc.rpt")), re.M))
    if listed != route_violations:
        fail(f"the route metrics give {route_violations} violations and 5_route_drc.rpt lists {listed}")

    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", read(os.path.join(logs, "5_2_route.log")))
    if not antenna:
        fail("the route log has no antenna check")
    antenna_violations = int(antenna[-1])
    if antenna_violations != metric(route, "detailedroute__antenna__violating__nets"):
        fail("the antenna check and the route metrics disagree")

    slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))

    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {antenna_violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'hold']:.3f}")


if __name__ == "__main__":
    main()
