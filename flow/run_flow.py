#!/usr/bin/env python3
"""Run cal_ctrl through the stock OpenROAD flow on ihp-sg13g2 and print its slack and routing figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_ctrl"
CORES = 2
OUTPUTS = ("logs", "objects", "reports", "results", "timing")

# Liberty of each corner, and the scale on the flow's one extraction corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

SLACK_LINE = re.compile(r"^timing (\w+) (setup|hold)_slack_ns (\S+)\s*$", re.MULTILINE)
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


def parse_slacks(text, corner):
    """Setup and hold slack in ns of one corner, from the lines that timing.tcl prints."""
    found = {}
    for name, kind, value in SLACK_LINE.findall(text):
        if name != corner:
            continue
        if kind in found:
            raise FlowError(f"{corner}: {kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{corner}: {kind} slack is not a number: {value}") from None
        # OpenSTA gives a huge value when no path is constrained
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{corner}: no constrained {kind} path ({value})")
        found[kind] = number
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"{corner}: no {kind} slack in the timing log")
    return found


def parse_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = VIOLATIONS_LINE.findall(text)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    if "Design has unrouted nets" in text:
        raise FlowError("the detailed router left unrouted nets")
    return int(counts[-1])


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return log.read_text()


def flow(work, flow_home):
    # make lvs is left out: it fails as installed.
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    run(command, work / "flow.log", cwd=work)


def timing(work, flow_home, corner):
    liberty, factor = CORNERS[corner]
    platform = flow_home / "platforms" / PLATFORM
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    env = dict(os.environ)
    env.update(
        CONTROLLER_RESULTS=str(work / "results" / PLATFORM / DESIGN / "base"),
        CONTROLLER_REPORTS=str(reports),
        CONTROLLER_CORNER=corner,
        CONTROLLER_LIB=str(platform / "lib" / liberty),
        CONTROLLER_RC_FACTOR=str(factor),
        CONTROLLER_SDC=str(FLOW_DIR / "constraint.sdc"),
        RCX_RULES=str(platform / "rcx_patterns.rules"),
    )
    openroad = os.environ.get("OPENROAD_EXE", "openroad")
    command = [openroad, "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "timing.tcl")]
    text = run(command, reports / f"{corner}.log", env=env, cwd=work)
    return parse_slacks(text, corner)


def routing(work):
    log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"missing {log}")
    return parse_violations(log.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR", "build/flow")
    parser.add_argument("--out", default=default, help=f"work folder (default {default})")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        print("controller flow: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    work = Path(args.out).resolve()
    if work == flow_home.resolve() or flow_home.resolve() in work.parents:
        print("controller flow: the work folder must lie outside FLOW_HOME", file=sys.stderr)
        return 1
    work.mkdir(parents=True, exist_ok=True)

    # ORFS only reruns steps whose inputs changed, and a changed setting is not one of them
    for folder in OUTPUTS:
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    try:
        flow(work, flow_home)
        slacks = {corner: timing(work, flow_home, corner) for corner in CORNERS}
        violations = routing(work)
    except FlowError as error:
        print(f"controller flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"controller flow: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU, in {work}", file=sys.stderr)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
