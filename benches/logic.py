#!/usr/bin/env python3
"""Self-checking logic bench around the loop model, in Icarus"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMS = ROOT / "tests/cases/model_tt.txt"
SOURCES = [MODEL / "recolo_model_pkg.sv", MODEL / "recolo_analog.sv", MODEL / "recolo_model.sv",
           MODEL / "recolo_watch.sv", *sorted((ROOT / "rtl").glob("*.sv")), ROOT / "tb/logic_tb.sv"]

CASES = ["reset", "lock_n16", "lock_n20", "lock_n24", "between_bands", "cal_fail", "standby_wake",
         "drift_up", "drift_down", "at_limit_top", "at_limit_bottom", "restart_search", "standby_search",
         "reference_stop", "reference_outage", "registers", "override", "fallback"]

# each case simulates at most about 120 us, a few seconds in Icarus
CASE_TIMEOUT = 600

FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)
BROKEN = re.compile(r"^(FATAL|ERROR|VVP ERROR)|Assertion failed|\$fatal", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def case_result(name, text, returncode):
    """(checks, failures, unknown outputs or None) from one case's output; a broken run raises."""
    if returncode != 0 or BROKEN.search(text):
        raise BenchError(f"case {name} did not run to its end:\n{text[-2000:]}")
    found = {}
    for key, value in FIGURE.findall(text):
        if key in found:
            raise BenchError(f"case {name} printed {key} twice")
        found[key] = int(value)
    if "case_checks" not in found or "case_failures" not in found:
        raise BenchError(f"case {name} printed no result:\n{text[-2000:]}")
    if found["case_checks"] < 1:
        raise BenchError(f"case {name} made no checks")
    if name == "reset" and "unknown_outputs" not in found:
        raise BenchError("the reset case printed no unknown_outputs")
    return found["case_checks"], found["case_failures"], found.get("unknown_outputs")


def compile_bench(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    target = folder / "logic_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", f"-I{MODEL}", "-s", "logic_tb", "-o", str(target),
                             *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"Icarus compile failed:\n{result.stdout}{result.stderr}")
    return target


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    args = parser.parse_args(arguments)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()

    try:
        if not params.is_file():
            raise BenchError(f"no parameter file {params}")
        say(f"compiling the logic, the model and the testbench; model parameters {params.name}")
        target = compile_bench(folder)
        total_failures = 0
        unknown = None
        cases = args.case or CASES
        for name in cases:
            say(f"case {name}")
            try:
                result = subprocess.run(["vvp", "-n", str(target), f"+params={params}", f"+case={name}"],
                                        capture_output=True, text=True, timeout=CASE_TIMEOUT, cwd=folder)
            except subprocess.TimeoutExpired:
                raise BenchError(f"case {name} timed out after {CASE_TIMEOUT} s") from None
            text = result.stdout + result.stderr
            (folder / f"{name}.log").write_text(text)
            checks, failures, case_unknown = case_result(name, text, result.returncode)
            for line in text.splitlines():
                if line.startswith("check failed") or (line.startswith("logic: ") and ": case " not in line):
                    print(line)
            print(f"logic: case {name}: {checks} checks, {failures} failed")
            total_failures += failures
            if case_unknown is not None:
                unknown = case_unknown
        if unknown is None:
            raise BenchError("the reset case was not run, so no unknown outputs were counted")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_minutes():.3f}")
        return 1

    print(f"failures = {total_failures}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_min = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
