#!/usr/bin/env python3
"""Doubled wire loads: every transistor row at both loads"""

import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/recolo.toml"
LIMITS = ROOT / "signoff/recolo.limits.toml"
# the longest benches first, since signoff starts them in this order
BENCHES = ("model", "loop", "corrector", "ring")
CORNERS = ("tt", "ss", "ff")
NOMINAL = 0.15e-15
DOUBLED = 0.30e-15


class WireError(RuntimeError):
    pass


def say(text):
    print(f"wires: {text}", file=sys.stderr, flush=True)


FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def parse_folder(name):
    """(corner, cwire, {setting: value}) from a run folder's name, as signoff names it
    (tt_cwire_1.5e-16_temp_-40)."""
    tokens = name.split("_")
    if len(tokens) < 3 or len(tokens) % 2 == 0:
        raise WireError(f"unparsed run folder '{name}'")
    settings = {}
    for key, value in zip(tokens[1::2], tokens[2::2]):
        try:
            settings[key] = float(value)
        except ValueError:
            raise WireError(f"setting {key} = '{value}' is not a number in '{name}'") from None
    if "cwire" not in settings:
        raise WireError(f"no cwire in '{name}'")
    return tokens[0], settings.pop("cwire"), settings


def run_key(run):
    """A run's bench point: corner, load and its other settings."""
    corner, cwire, settings, _ = run
    return corner, cwire, tuple(sorted(settings.items()))


def read_runs(folders, benches=BENCHES):
    """{bench: [(corner, cwire, settings, {figure: value})]} from the run folders of signoff sim
    outputs; a run in a later output replaces the earlier run of the same bench, corner, load and
    settings, and leaves the bench's other runs."""
    found = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise WireError(f"no {spec}")
        for bench in benches:
            if not (spec / bench).is_dir():
                continue
            runs = []
            for run in sorted((spec / bench).iterdir()):
                log = run / "command.log"
                if not log.exists():
                    raise WireError(f"no {log}")
                figures = {}
                for key, value in FIGURE.findall(log.read_text(errors="replace")):
                    try:
                        figures[key] = float(value)
                    except ValueError:
                        continue
                runs.append((*parse_folder(run.name), figures))
            again = {run_key(run) for run in runs}
            found[bench] = [run for run in found.get(bench, []) if run_key(run) not in again] + runs
    missing = [bench for bench in benches if bench not in found]
    if missing:
        raise WireError(f"no runs of {', '.join(missing)}")
    return found


def settings_text(settings):
    return " ".join(f"{key}={value:g}" for key, value in sorted(settings.items()))


def values_for(specs, runs, corners=CORNERS):
    """{(row, corner, settings): {cwire: value or None}} for each row at its own points."""
    values = {}
    for spec in specs:
        bench, figure = spec["figure"].split(".", 1)
        for corner, cwire, settings, figures in runs.get(bench, []):
            if corner not in spec.get("corners", corners):
                continue
            at = spec.get("at", {})
            if any(key not in settings or not any(abs(settings[key] - float(choice)) <= 1e-9 * max(1.0, abs(choice))
                                                  for choice in (at[key] if isinstance(at[key], list) else [at[key]]))
                   for key in at):
                continue
            key = (spec["name"], corner, settings_text(settings))
            values.setdefault(key, {})[cwire] = figures.get(figure)
    return values


def rows(limits_text, benches=BENCHES):
    """The specification's rows whose figures those benches print, in order."""
    limits = tomllib.loads(limits_text)
    return [spec for spec in limits.get("spec", []) if spec["figure"].split(".")[0] in benches]


def margin(spec, value):
    """Distance inside the limit, in the row's unit; negative when the row fails."""
    if value is None:
        return None
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise WireError(f"row {spec['name']} has no limit")
    return min(sides)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def table(specs, values, corners=CORNERS, loads=(NOMINAL, DOUBLED)):
    """Markdown lines of the table, and the rows that fail or lack a value at either load."""
    lines = ["| Row | Corner | Settings | Limit | At 0.15 fF | At 0.30 fF | Margin at 0.15 fF | "
             "Margin at 0.30 fF | Move | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for spec in specs:
        keys = [key for key in values if key[0] == spec["name"] and key[1] in corners]
        if not keys:
            misses.append((spec["name"], "every corner", "no value at either load"))
            lines.append(f"| {spec['name']} | every | | {limit_text(spec)} | no value | no value | | | | no value |")
            continue
        for key in sorted(keys, key=lambda key: (corners.index(key[1]), key[2])):
            nominal, doubled = (values[key].get(load) for load in loads)
            before, after = margin(spec, nominal), margin(spec, doubled)
            move = None if before is None or after is None else after - before
            if after is None or before is None:
                verdict = "no value"
            elif after >= 0 and before >= 0:
                verdict = "met at both"
            elif before >= 0:
                verdict = "fails doubled"
            else:
                verdict = "fails at both" if after < 0 else "fails nominal"
            if spec.get("stretch"):
                verdict += " (stretch)"
            if not verdict.startswith("met"):
                misses.append((spec["name"], f"{key[1]} {key[2]}".strip(), verdict))
            lines.append(f"| {spec['name']} | {key[1]} | {key[2]} | {limit_text(spec)} {spec.get('unit', '')} | "
                         f"{number(nominal)} | {number(doubled)} | {number(before)} | {number(after)} | "
                         f"{'' if move is None else f'{move:+.3g}'} | {verdict} |")
    return lines, misses


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if result.returncode != 0:
        raise WireError("git gave no commit")
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(path, command, minutes, lines, misses):
    text = [
        "# Doubled wire loads",
        "",
        "Generated by benches/wire_loads.py (`make wires`); do not edit by hand.",
        "",
        "Nothing analog is drawn on ASAP7, so each local net of the transistor benches carries a wire "
        "capacitor `cwire`, 0.15 fF at every corner. This page gives every transistor row at that "
        "load and at 0.30 fF, at tt, ss and ff, from schematic runs (model rows are the model's "
        "figures, fitted at each load). The margin is the distance inside the limit in the row's "
        "unit, negative when the row fails, and the move is the doubled margin less the nominal one.",
        "",
        f"Run: {command}, {datetime.date.today().isoformat()}, {minutes:.0f} minutes of wall time for the first.",
        "",
        *lines,
        ""]
    if misses:
        text += ["## Rows that fail or have no value", ""]
        text += [f"- {name} at {where}: {verdict}" for name, where, verdict in misses]
        text.append("")
    else:
        text += ["Every row holds at both loads.", ""]
    Path(path).write_text("\n".join(text))


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/wires"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--doc", default=str(ROOT / "doc/wire_loads.md"))
    parser.add_argument("--read", action="store_true", help="only read an earlier run in --out")
    parser.add_argument("--rerun", nargs=2, action="append", default=[], metavar=("FOLDER", "COMMAND"),
                        help="a later signoff sim output whose benches replace the main run's, and its command")
    args = parser.parse_args(arguments)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--at", f"cwire={NOMINAL:g},{DOUBLED:g}", "--out", args.out, "-j", str(args.jobs)]
    spent = Path(args.out) / "wall_minutes.txt"
    revision = Path(args.out) / "commit.txt"
    if not args.read:
        say(" ".join(command))
        built = commit()
        started = time.monotonic()
        result = subprocess.run(command, cwd=ROOT)
        say(f"signoff sim exited with {result.returncode}")

        # signoff empties its --out folder and refuses one with files of others, so the
        # commit and the time go in only after it has run
        revision.write_text(built + "\n")
        spent.write_text(f"{(time.monotonic() - started) / 60:.2f}\n")
    for path in (spent, revision):
        if not path.exists():
            raise WireError(f"no {path}: the run did not finish")
    minutes = float(spent.read_text())
    runs = read_runs([args.out] + [folder for folder, _ in args.rerun])
    specs = rows(LIMITS.read_text())
    lines, misses = table(specs, values_for(specs, runs))
    shown = f"`{' '.join(command[:-4])}` on commit {revision.read_text().strip()}"
    for folder, rerun in args.rerun:
        benches = [bench for bench in BENCHES if (Path(folder) / "spec" / bench).is_dir()]
        shown += f", and for the {', '.join(benches)} rows {rerun}"
    write(args.doc, shown, minutes, lines, misses)
    say(f"wrote {args.doc}: {len(misses)} rows fail or have no value, {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)
