#!/usr/bin/env python3
"""Crossings: each block's shortest bench where the specification's ranges cross"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
import wire_loads  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/recolo.toml"

# name, corner, settings, words
CROSSINGS = [
    ("slow_cold", "ss", {"temp": -40}, "slow process at -40 C"),
    ("fast_hot_low", "ff", {"temp": 125, "vdd": 0.665}, "fast process at 125 C and 0.665 V"),
    ("slow_rc_low", "ss", {"temp": 125, "rscale": 0.8, "cscale": 0.8}, "slow transistors with R and C at x0.8"),
    ("fast_rc_high", "ff", {"temp": -40, "rscale": 1.2, "cscale": 1.2}, "fast transistors with R and C at x1.2"),
]

# the corrector at both ends of the duty rows' input range, at the fast output
CORRECTOR_AT = {"din": "0.35,0.65", "fin": "6e9"}

# The corrector on IHP SG13G2 at the crossings that its corners leave out, every point of its rows.
SG13G2_CONFIG = "signoff/dcc_sg13g2.toml"
SG13G2_CROSSINGS = [
    ("slow_hot_fast_passives", "ss", {"res": "bcs", "cap": "bcs", "hbt": "bcs"},
     "slow transistors at 125 C with best-case passives"),
    ("fast_cold_slow_passives", "ff", {"res": "wcs", "cap": "wcs", "hbt": "wcs"},
     "fast transistors at -40 C with worst-case passives"),
    ("fast_hot_low", "ff", {"temp": 125, "vdd": 1.14}, "fast process at 125 C and 1.14 V"),
]

# block characterisations of benches/blocks.py, with the blocks each one exercises
CHARACTERISATIONS = {
    "pfd": "refbuf, pfd, pump, lpf, bias",
    "divider": "ring, prescaler, counter, dcc_input",
    "window": "window, bias ladder",
}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


def say(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def header(corner, settings):
    """signoff's header for the corner, with the crossing's settings in place."""
    text = sim.corner_header(corner)
    for key, value in settings.items():
        if key == "temp":
            text, count = re.subn(r"^\.temp .*$", f".temp {value}", text, flags=re.MULTILINE)
        else:
            text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise CrossingError(f"the {corner} header has no single {key} to set")
    return text


def figures(text):
    """Every 'name = number' line of a command's output."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise CrossingError(f"'{name} = {value}' is not a number") from None
    return found


def verdict(run, found):
    """Whether a characterisation did its work, from its own figures."""
    if run == "divider":
        for n in (16, 20, 24):
            counts = [found.get(f"n{n}_{key}") for key in ("first_cycles", "later_cycles_min", "later_cycles_max")]
            if counts != [n, n, n]:
                return f"fails: N = {n} counted {counts}"
        return "works"
    if run == "window":
        keys = ("vlo_trip_mv", "vmid_mv", "vhi_trip_mv")
        if any(key not in found for key in keys):
            raise CrossingError("the window run printed no trip points")
        low, middle, high = (found[key] for key in keys)
        return "works" if low < middle < high else f"fails: trips {low:.1f} and {high:.1f} mV around {middle:.1f}"
    if run == "pfd":
        if not any(key.endswith("_gain_ua") for key in found):
            raise CrossingError("the pfd run printed no gain")
        gains = [value for key, value in found.items() if key.endswith("_gain_ua")]
        return "works" if min(gains) > 0 else "fails: a seed gave no pump gain"
    raise CrossingError(f"no verdict for {run}")


def characterise(folder, name, corner, settings, run):
    """One blocks.py run at a crossing, under its own header; (figures, verdict, command)."""
    folder = Path(folder) / name / run
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.sp"
    path.write_text(header(corner, settings))
    command = [sys.executable, "benches/blocks.py", run, "--folder", str(folder)]
    environment = {**os.environ, "SIGNOFF_HEADER": str(path)}
    environment.pop("SIGNOFF_NETLIST", None)
    say(f"{name}: blocks.py {run}")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "output.log").write_text(result.stdout + result.stderr)
    shown = f"SIGNOFF_HEADER=<{corner} with {settings_text(settings)}> python3 benches/blocks.py {run}"
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no output"])[-1]
        return {}, f"stops: {last}", shown
    found = figures(result.stdout)
    return found, verdict(run, found), shown


def settings_text(settings):
    return " ".join(f"{key}={value}" for key, value in settings.items())


def bench_run(folder, name, corner, settings, bench, jobs, config=CONFIG, at=None):
    """One of the ring and corrector benches at a crossing through signoff sim; (rows, command)."""
    out = Path(folder) / name / bench
    command = ["signoff", "sim", config, bench, "--corner", corner]
    if at is None:
        at = CORRECTOR_AT if bench == "corrector" else {}
    for key, value in {**settings, **at}.items():
        command += ["--at", f"{key}={value}"]
    say(f"{name}: {' '.join(command)}")
    result = subprocess.run(command + ["--out", str(out), "-j", str(jobs)], cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / name / f"{bench}.log").write_text(result.stdout + result.stderr)
    values = out / "spec/values.csv"
    if not values.exists():
        raise CrossingError(f"{name}: signoff sim wrote no {values} (exit {result.returncode})")
    return read_rows(values), " ".join(command)


def read_rows(path):
    """[(row, where, value or None)] from signoff's values.csv."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise CrossingError(f"{path} does not start with signoff's header")
    found = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) < 3:
            raise CrossingError(f"unparsed line '{line}' in {path}")
        try:
            found.append((fields[0], fields[1], float(fields[2]) if fields[2].strip() else None))
        except ValueError:
            raise CrossingError(f"unparsed value in '{line}'") from None
    return found


def row_lines(specs, rows, words, command, bench=None):
    """Table lines for the rows of a bench run, and the misses; a row of the bench that the
    run left without any value gets a line of its own."""
    by_name = {spec["name"]: spec for spec in specs}
    lines, misses = [], []
    named = {row for row, _, _ in rows}
    for spec in specs:
        if bench and spec["figure"].split(".")[0] == bench and spec["name"] not in named:
            rows = [*rows, (spec["name"], "every point", None)]
    for row, where, value in rows:
        spec = by_name.get(row)
        if spec is None:
            raise CrossingError(f"values.csv names a row {row} that the limits lack")
        margin = wire_loads.margin(spec, value)
        result = "no value" if margin is None else ("met" if margin >= 0 else "fails")
        if spec.get("stretch"):
            result += " (stretch)"
        if not result.startswith("met"):
            misses.append(f"{row} at {words} ({where}): {result}")
        block = spec["figure"].split(".")[0]
        lines.append(f"| {block} bench | {words} | {row} ({where}) | {wire_loads.number(value)} "
                     f"{spec.get('unit', '')} | {wire_loads.limit_text(spec)} | {result} | `{command}` |")
    return lines, misses


PASSIVES = ("res", "cap", "hbt")


def crossing_corner(limits_text, name, corner, settings):
    """The TOML of a corner named for the crossing: the kit corner's entry with the crossing's
    passive models in place."""
    entries = {entry["name"]: entry for entry in tomllib.loads(limits_text)["corner"]}
    if corner not in entries:
        raise CrossingError(f"{name}: no corner {corner} in the limits")
    unknown = sorted(set(settings) - set(PASSIVES))
    if unknown:
        raise CrossingError(f"{name}: a corner of its own takes only passive models, not {', '.join(unknown)}")
    entry = {**entries[corner], **settings, "name": name}
    lines = ["[[corner]]"]
    for key, value in entry.items():
        if isinstance(value, dict):
            value = "{" + ", ".join(f"{inner} = {number!r}" for inner, number in value.items()) + "}"
        elif isinstance(value, str):
            value = f'"{value}"'
        lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def crossing_config(folder, name, corner, settings):
    """(configuration, corner, --at settings) for one crossing; a crossing of the passive models
    gets a configuration of its own that includes the project's and adds the crossing's corner."""
    passive = {key: value for key, value in settings.items() if key in PASSIVES}
    if not passive:
        return SG13G2_CONFIG, corner, settings
    path = Path(folder) / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff/dcc_sg13g2.limits.toml").read_text()
    path.write_text(f'include = "{SG13G2_CONFIG}"\n\n' + crossing_corner(limits, name, corner, passive))
    rest = {key: value for key, value in settings.items() if key not in PASSIVES}
    return str(path.resolve()), name, rest


def sg13g2(args):
    """The SG13G2 corrector bench at each of its crossings, every point of its rows."""
    started = datetime.datetime.now()
    specs = wire_loads.rows((ROOT / "signoff/dcc_sg13g2.limits.toml").read_text(), ("corrector",))
    lines = ["| Crossing | Row (points) | Value | Limit | Verdict | Command |", "|---|---|---|---|---|---|"]
    misses = []
    # signoff sim's --at adds res, cap and hbt as parameters and keeps the corner's passive models,
    # so a crossing of the passives runs as a corner of its own in a configuration that adds it
    runs = [crossing_config(args.out, name, corner, settings) for name, corner, settings, _ in SG13G2_CROSSINGS]

    # the crossings side by side, sharing the machine's ngspice slots
    with ThreadPoolExecutor(max_workers=len(SG13G2_CROSSINGS)) as pool:
        runs = [pool.submit(bench_run, args.out, name, corner, settings, "corrector", args.jobs, config, {})
                for (name, _, _, _), (config, corner, settings) in zip(SG13G2_CROSSINGS, runs)]
        runs = [run.result() for run in runs]
    for (name, corner, settings, words), (rows, command) in zip(SG13G2_CROSSINGS, runs):
        found, missed = row_lines(specs, rows, f"{words} ({corner})", command, "corrector")
        lines += ["| " + line.split(" | ", 1)[1] for line in found]
        misses += missed
    minutes = (datetime.datetime.now() - started).total_seconds() / 60
    text = ["# Crossings of the corrector on IHP SG13G2", "",
            "Generated by benches/crossings.py (`make crossings_sg13g2`); do not edit by hand.", "",
            "The corrector bench was run once, on the netlists that signoff gives it (each drawn leaf's "
            "extracted netlist, dcc_top with its straps), at each crossing that the kit's corners "
            "leave out, at every point of the corrector's rows: duty at 1.0 and 1.5 GHz for every input "
            "duty under the four seeds, the wake, and standby (at the crossing's own temperature where it "
            "sets one).", "",
            "A crossing of the passive models runs as a corner of its own, in a configuration that "
            "includes signoff/dcc_sg13g2.toml and adds that corner, because `signoff sim --at res=bcs` "
            "sets a parameter and keeps the corner's passive models.", "",
            f"Run on commit {wire_loads.commit()}, {datetime.date.today().isoformat()}, {minutes:.0f} minutes "
            "of wall time.", "", *lines, ""]
    text += (["## Misses", "", *[f"- {miss}" for miss in misses], ""] if misses else
             ["Every row is met at every crossing.", ""])
    Path(args.doc).write_text("\n".join(text))
    say(f"wrote {args.doc}: {len(misses)} misses, {minutes:.1f} minutes")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", choices=["asap7", "sg13g2"], default="asap7")
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", default=None)
    args = parser.parse_args(arguments)
    suffix = "" if args.kit == "asap7" else f"_{args.kit}"
    args.out = args.out or str(ROOT / f"build/crossings{suffix}")
    args.doc = args.doc or str(ROOT / f"doc/crossings{suffix}.md")
    if args.kit == "sg13g2":
        return sg13g2(args)
    started = datetime.datetime.now()
    specs = wire_loads.rows(wire_loads.LIMITS.read_text(), ("ring", "corrector"))

    # characterisations side by side, then the benches one crossing at a time
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        blocks = {(name, run): pool.submit(characterise, args.out, name, corner, settings, run)
                  for name, corner, settings, _ in CROSSINGS for run in CHARACTERISATIONS}
        benches = [(words, corner, bench_run(args.out, name, corner, settings, bench, args.jobs))
                   for name, corner, settings, words in CROSSINGS for bench in ("ring", "corrector")]
        blocks = {key: future.result() for key, future in blocks.items()}

    lines = ["| Block | Crossing | Figure | Value | Limit | Verdict | Command |", "|---|---|---|---|---|---|---|"]
    misses = []
    for words, corner, (rows, command) in benches:
        found, missed = row_lines(specs, rows, f"{words} ({corner})", command, command.split()[3])
        lines += found
        misses += missed
    for name, corner, settings, words in CROSSINGS:
        for run, cells in CHARACTERISATIONS.items():
            found, result, command = blocks[(name, run)]
            shown = ", ".join(f"{key} {value:.4g}" for key, value in found.items() if key != "cpu_min")
            lines.append(f"| {cells} | {words} ({corner}) | blocks.py {run} | {shown or 'none'} | the run's own "
                         f"checks | {result} | `{command}` |")
            if result != "works":
                misses.append(f"{cells} ({run}) at {words}: {result}")
    minutes = (datetime.datetime.now() - started).total_seconds() / 60

    text = ["# Crossings", "",
            "Generated by benches/crossings.py (`make crossings`); do not edit by hand.", "",
            "Each block's shortest bench was run once at the crossings that the specification's ranges "
            "allow, from schematic runs. The ring and corrector benches give their own rows. The blocks "
            "without a bench of their own are run through the model bench's short characterisations "
            "in benches/blocks.py, which stop when a block does not work (a divider that miscounts, a "
            "pump servo that does not settle, window trips out of order).", "",
            "A crossing of the passive models runs as a corner of its own, in a configuration that "
            "includes signoff/dcc_sg13g2.toml and adds that corner, because `signoff sim --at res=bcs` "
            "sets a parameter and keeps the corner's passive models.", "",
            f"Run on commit {wire_loads.commit()}, {datetime.date.today().isoformat()}, {minutes:.0f} minutes "
            "of wall time.", "", *lines, ""]
    text += (["## Misses", "", *[f"- {miss}" for miss in misses], ""] if misses else
             ["Every block works at every crossing, and every row is met.", ""])
    Path(args.doc).write_text("\n".join(text))
    say(f"wrote {args.doc}: {len(misses)} misses, {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CrossingError, wire_loads.WireError, sim.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
