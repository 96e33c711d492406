#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow at the slow and fast corners"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import sim

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run_flow.sh"
DESIGN = "asap7/recolo_logic/base"
CORNERS = ("slow", "fast")

# the whole flow took 4.7 to 7.5 minutes on two cores
FLOW_TIMEOUT = 45 * 60
FLOW_CORES = 2  # NUM_CORES in flow/run_flow.sh

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
DRC_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
CORNER_LINE = re.compile(r"^recolo corner (\w+) (max|min) slack (-?\d+\.\d+) ps$")
FINISH_SETUP = re.compile(r"^worst slack max (-?\d+\.\d+)$", re.MULTILINE)

# a slack this large means no constrained path reached the corner
UNCONSTRAINED_PS = 1e6


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise BenchError("the detailed route log holds no violation count")
    if "Elapsed time:" not in route_log:
        raise BenchError("the detailed route log stops before its end")
    count = int(counts[-1])
    markers = len(DRC_MARKER.findall(drc_report))
    if (count == 0) != (markers == 0):
        raise BenchError(f"the router counts {count} violations but its DRC report lists {markers}")
    return count


def corner_slacks(report_log):
    """{(corner, 'max' or 'min'): slack in ps} from the final report's corner lines."""
    slacks = {}
    for line in report_log.splitlines():
        if not line.startswith("recolo corner"):
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed corner line: {line!r}")
        corner, path, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner} in the final report")
        if (corner, path) in slacks:
            raise BenchError(f"the final report gives {corner} {path} slack twice")
        if abs(value) >= UNCONSTRAINED_PS:
            raise BenchError(f"{corner} {path} slack of {value} ps: no path is constrained")
        slacks[(corner, path)] = value
    missing = [f"{corner} {path}" for corner in CORNERS for path in ("max", "min") if (corner, path) not in slacks]
    if missing:
        raise BenchError(f"the final report has no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks, finish_report):
    """(setup, hold) worst slack over both corners in ns, with setup checked against the finish report."""
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold = min(slacks[(corner, "min")] for corner in CORNERS)
    merged = FINISH_SETUP.findall(finish_report)
    if len(merged) != 1:
        raise BenchError(f"the finish report gives {len(merged)} worst setup slacks, not one")
    if abs(float(merged[0]) - setup) > 0.011:
        raise BenchError(f"the finish report's worst setup slack {merged[0]} ps differs from the corners' {setup} ps")
    return setup / 1000, hold / 1000


def read(path):
    if not path.is_file():
        raise BenchError(f"no {path.name} in {path.parent}")
    return path.read_text(errors="replace")


def measure(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    slacks = corner_slacks(read(logs / "6_report.log"))
    setup, hold = worst_slacks(slacks, read(reports / "6_finish.rpt"))
    for corner in CORNERS:
        say(f"{corner} corner: setup slack {slacks[(corner, 'max')] / 1000:.4f} ns, "
            f"hold slack {slacks[(corner, 'min')] / 1000:.4f} ns")
    return violations, setup, hold


def run_flow(work):
    if not SCRIPT.is_file():
        raise BenchError(f"no flow script {SCRIPT}")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")

    # start clean, so that no report of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    say(f"running the flow in {work}")
    # hold a slot for each of the flow's cores, so that the ngspice runs beside it leave them free
    start = time.monotonic()
    with sim.slot(FLOW_CORES), open(work / "flow.log", "w") as log:
        say(f"took {FLOW_CORES} slots after {(time.monotonic() - start) / 60:.1f} min")
        start = time.monotonic()
        try:
            result = subprocess.run(["bash", str(SCRIPT), "finish"], stdout=log, stderr=subprocess.STDOUT,
                                    env={**os.environ, "RECOLO_FLOW_WORK": str(work)}, timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow timed out after {FLOW_TIMEOUT} s") from None
    say(f"the flow ended with exit code {result.returncode} after {(time.monotonic() - start) / 60:.1f} min")
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace")[-3000:]
        raise BenchError(f"the flow failed (see {work / 'flow.log'}):\n{tail}")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    parser.add_argument("--folder", default=str(default), help="the flow's work folder")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(arguments)
    work = Path(args.folder).resolve()

    try:
        if not args.reports_only:
            run_flow(work)
        violations, setup, hold = measure(work)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_minutes():.3f}")
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_min = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
