#!/usr/bin/env python3
"""Build the loop model and run one of its tests with a parameter file"""

import argparse
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL_SOURCES = [MODEL / name for name in
                 ("recolo_model_pkg.sv", "recolo_analog.sv", "recolo_model.sv", "recolo_watch.sv")]
INCLUDES = [MODEL / "recolo_model_params.svh", MODEL / "model_tasks.svh"]
TOP = MODEL / "model_tb.sv"

TESTS = {
    "lock_n16": ["lock_n16"],
    "lock_n20": ["lock_n20"],
    "lock_n24": ["lock_n24"],
    "relock": ["relock_ns"],
    "ramp": ["ramp_lol_count", "ramp_settle_ns"],
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILED = re.compile(r"^(FATAL|ERROR|%Error|%Fatal|VVP ERROR)|Assertion failed", re.MULTILINE)
VERILATOR_WARNINGS = ["-Wno-fatal", "-Wno-INITIALDLY", "-Wno-ZERODLY"]


class ModelError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def figures(text):
    """name = number lines of a run's output; a line that looks like one but is not fails."""
    found = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(("model:", "#", "-")):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ModelError(f"unreadable figure line: {line!r}")
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {value!r}") from None
        if found[name] != found[name]:
            raise ModelError(f"figure {name} is not a number: {value!r}")
    return found


def sources(top):
    return [*MODEL_SOURCES, *RTL, top]


def fingerprint(files):
    digest = hashlib.sha256()
    for path in [*files, *INCLUDES]:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ModelError(f"{name} is not on PATH")
    return path


def build(simulator, folder, top=TOP, top_name="model_tb"):
    """Compile the model with its testbench into folder; return the command that runs it."""
    folder = Path(folder) / simulator
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(Path(top))
    stamp = folder / "fingerprint"
    key = fingerprint(files)
    if simulator == "icarus":
        target = folder / f"{top_name}.vvp"
        command = [tool("vvp"), "-n", str(target)]
        if stamp.exists() and stamp.read_text() == key and target.exists():
            return command
        say(f"compiling {top_name} with Icarus")
        result = subprocess.run([tool("iverilog"), "-g2012", f"-I{MODEL}", "-s", top_name, "-o", str(target),
                                 *map(str, files)], capture_output=True, text=True)
    elif simulator == "verilator":
        target = folder / "obj" / top_name
        command = [str(target)]
        if stamp.exists() and stamp.read_text() == key and target.exists():
            return command
        say(f"compiling {top_name} with Verilator")
        result = subprocess.run([tool("verilator"), "--binary", "--timing", "--assert", *VERILATOR_WARNINGS,
                                 f"-I{MODEL}", "--top-module", top_name, "--Mdir", str(folder / "obj"),
                                 "-o", top_name, "-j", "1", *map(str, files)], capture_output=True, text=True)
    else:
        raise ModelError(f"no simulator {simulator}")
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"{simulator} build failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    stamp.write_text(key)
    return command


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def temperatures(test, temp=None, relock=None):
    """The plusargs that set a test's temperatures.

    A cold start needs temp, relock needs relock as ((from, to) warmer, (from, to) cooler), and
    the ramp needs neither, since it runs between its own ends. Nothing defaults to 25 C.
    """
    if test.startswith("lock_"):
        if temp is None or relock is not None:
            raise ModelError(f"{test} needs a starting temperature and no relock plan")
        return [f"+temp={float(temp)}"]
    if test == "relock":
        if relock is None or temp is not None:
            raise ModelError("relock needs its warmer and cooler temperatures and no starting temperature")
        (warm_from, warm_to), (cool_from, cool_to) = relock
        if not (warm_to > warm_from and cool_to < cool_from):
            raise ModelError(f"relock warms from {warm_from:g} to {warm_to:g} C and cools from {cool_from:g} "
                             f"to {cool_to:g} C")
        return [f"+warmer_from={float(warm_from)}", f"+warmer_to={float(warm_to)}",
                f"+cooler_from={float(cool_from)}", f"+cooler_to={float(cool_to)}"]
    if temp is not None or relock is not None:
        raise ModelError(f"{test} runs between its own temperatures and takes none")
    return []


def run(params, test, simulator="verilator", folder=ROOT / "build/model", trace=None, temp=None, n_sel=None,
        timeout=3600, relock=None):
    """Run one test; return its figures and its output, or raise if the run failed."""
    if test not in TESTS:
        raise ModelError(f"no test {test}; tests are {', '.join(TESTS)}")
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    settings = temperatures(test, temp, relock)
    command = build(simulator, folder)
    command += [f"+params={params}", f"+test={test}", *settings]
    if trace:
        command.append(f"+trace={Path(trace).resolve()}")
    if n_sel is not None:
        command.append(f"+n_sel={n_sel}")
    say(f"running {test} in {simulator}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{test} took {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU in {simulator}")
    text = result.stdout + result.stderr
    if result.returncode != 0 or FAILED.search(text):
        raise ModelError(f"{test} failed in {simulator}:\n{text[-3000:]}")
    found = figures(text)
    missing = [name for name in TESTS[test] if name not in found]
    if missing:
        raise ModelError(f"{test} printed no {', '.join(missing)}:\n{text[-3000:]}")
    return found, text


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file")
    parser.add_argument("test", choices=list(TESTS))
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/model")))
    parser.add_argument("--trace", help="write the compact phase-error trace here")
    parser.add_argument("--temp", type=float, help="starting temperature in C of lock_n16, lock_n20 and lock_n24")
    parser.add_argument("--warmer", type=float, nargs=2, metavar=("FROM", "TO"), help="relock's warmer case in C")
    parser.add_argument("--cooler", type=float, nargs=2, metavar=("FROM", "TO"), help="relock's cooler case in C")
    parser.add_argument("--n-sel", type=int, choices=[0, 1, 2], help="N select for relock and ramp (default 2)")
    parser.add_argument("--timeout", type=float, default=3600, help="seconds before the run is stopped and failed")
    args = parser.parse_args(arguments)
    relock = (args.warmer, args.cooler) if args.warmer or args.cooler else None
    try:
        if relock and not all(relock):
            raise ModelError("relock needs both --warmer and --cooler")
        _, text = run(args.params, args.test, args.simulator, args.folder, args.trace, args.temp, args.n_sel,
                      args.timeout, relock)
    except (ModelError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for line in text.splitlines():
        if not line.startswith(("- ", "%Warning")) and "$finish" not in line:
            print(line)
    print(f"cpu_min = {cpu_seconds() / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
