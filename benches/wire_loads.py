#!/usr/bin/env python3
"""Doubled wire loads: every transistor row at both loads"""

import argparse
import datetime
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


def parse_where(where):
    """(corner, cwire, the other settings as text) from a values.csv 'where' field."""
    tokens = where.split()
    if not tokens or "=" in tokens[0]:
        raise WireError(f"no corner in '{where}'")
    settings, cwire = [], None
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise WireError(f"unparsed setting '{token}' in '{where}'")
        if key == "cwire":
            try:
                cwire = float(value)
            except ValueError:
                raise WireError(f"cwire '{value}' is not a number in '{where}'") from None
        else:
            settings.append(token)
    if cwire is None:
        raise WireError(f"no cwire in '{where}'")
    return tokens[0], cwire, " ".join(settings)


def read_values(path):
    """{(row, corner, settings): {cwire: value or None}} from signoff's values.csv."""
    path = Path(path)
    if not path.exists():
        raise WireError(f"no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise WireError(f"{path} does not start with signoff's header")
    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) < 3:
            raise WireError(f"unparsed line '{line}' in {path}")
        row, where, value = fields[:3]
        corner, cwire, settings = parse_where(where)
        try:
            number = float(value) if value.strip() else None
        except ValueError:
            raise WireError(f"value '{value}' is not a number in '{line}'") from None
        found.setdefault((row, corner, settings), {})[cwire] = number
    if not found:
        raise WireError(f"{path} holds no values")
    return found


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


def write(path, command, revision, minutes, lines, misses):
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
        f"Run: `{command}` on commit {revision}, {datetime.date.today().isoformat()}, "
        f"{minutes:.0f} minutes of wall time.",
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
    args = parser.parse_args(arguments)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--at", f"cwire={NOMINAL:g},{DOUBLED:g}", "--out", args.out, "-j", str(args.jobs)]
    spent = Path(args.out) / "wall_minutes.txt"
    if not args.read:
        say(" ".join(command))
        started = time.monotonic()
        result = subprocess.run(command, cwd=ROOT)
        say(f"signoff sim exited with {result.returncode}")
        spent.write_text(f"{(time.monotonic() - started) / 60:.2f}\n")
    if not spent.exists():
        raise WireError(f"no {spent}: the run did not finish")
    minutes = float(spent.read_text())
    values = read_values(Path(args.out) / "spec/values.csv")
    lines, misses = table(rows(LIMITS.read_text()), values)
    write(args.doc, " ".join(command[:-4]), commit(), minutes, lines, misses)
    say(f"wrote {args.doc}: {len(misses)} rows fail or have no value, {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)
