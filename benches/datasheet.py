#!/usr/bin/env python3
"""Datasheet tables from a signoff run"""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from wire_loads import WireError, margin

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/recolo.limits.toml"
PENDING = ROOT / "signoff/pending"
DOC = ROOT / "doc/datasheet.md"
PLOT = ROOT / "doc/duty_transfer.png"
PAGES = (("wire_loads", "Doubled wire loads"), ("crossings", "Crossings"))
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
STRAPS = ROOT / "spice/sg13g2/dcc_top_straps.sp"
TOP_NETS = ("ibd", "vcp", "vcn", "vcon", "pulse", "chain_p", "chain_n", "clk_p", "clk_n", "in", "en", "eq")
AREA = re.compile(r"^\* area (\S+) um2, (\S+) x (\S+) um$")
STRAP = re.compile(r"^\.param strap_(\w+)\s*=\s*([^\s;]+)\s*(?:;\s*(.*))?$")
LENGTH = re.compile(r"^(\S+) um of ([A-Za-z]\w*)$")

SOURCES = {
    "model": "model fitted at each corner",
    "ring": "schematic",
    "corrector": "schematic",
    "loop": "schematic",
    "flow": "routed logic",
    "logic": "logic simulation around the model",
}

# figures whose run is not the bench's usual kind
FIGURE_SOURCES = {
    "loop.spur_dbc": "settling run: transistor pump, PFD and filter, fitted oscillator",
}


def source_of(figure):
    return FIGURE_SOURCES.get(figure) or SOURCES[figure.split(".")[0]]


@dataclass(frozen=True)
class Extra:
    name: str
    bench: str
    figures: tuple
    about: str
    unit: str
    per_volt: bool = False


EXTRAS = (
    Extra("Standby supply power", "loop", ("standby_power_mw",),
          "STBY = 1, reference running, ring, pump and corrector stopped, bias on", "mW"),
    Extra("Standby supply current", "loop", ("standby_power_mw",),
          "standby supply power divided by the corner's vdd", "uA", per_volt=True),
    Extra("Start-up to lock, N = 16", "model", ("lock_n16_us",),
          "reset at power-up to the lock flag, C1 starting at 0 V, band search included", "us"),
    Extra("Start-up to lock, N = 20", "model", ("lock_n20_us",),
          "reset at power-up to the lock flag, C1 starting at 0 V, band search included", "us"),
    Extra("Start-up to lock, N = 24", "model", ("lock_n24_us",),
          "reset at power-up to the lock flag, C1 starting at 0 V, band search included", "us"),
    Extra("Wake to relock", "model", ("relock_ns",),
          "STBY = 0 write to phase error under 10 ps and both duties within 50 +-2%, worst of four "
          "wakes after a 25 C change in standby, N = 24", "ns"),
    Extra("Output rise and fall time", "corrector", ("edge_min_ps", "edge_max_ps"),
          "20 to 80%, clk_p and clk_n into 20 fF each, at every input duty and frequency of the duty rows",
          "ps"),
)


# the PLL figure of merit takes the model bench's jitter and the loop bench's power at each corner
MERIT = {"model": "jitter_ps", "loop": "power_mw"}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Point:
    corner: str
    settings: dict
    seed: int = None
    value: float = None
    netlist: str = None


@dataclass
class Log:
    bench: str
    corner: str
    folder: str
    figures: dict = field(default_factory=dict)


def say(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: '{text}' is not finite")
    return value


def read_limits(text):
    """The corners by name and the specification's rows, in order."""
    limits = tomllib.loads(text)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if TYPICAL not in corners:
        raise DatasheetError(f"the limits have no {TYPICAL} corner")
    specs = limits.get("spec", [])
    if not specs:
        raise DatasheetError("the limits hold no rows")
    for spec in specs:
        if spec.get("figure", "").split(".")[0] not in SOURCES:
            raise DatasheetError(f"row {spec.get('name')}: no source kind for figure '{spec.get('figure')}'")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']} has no limit")
    return corners, specs


def parse_where(where, corners):
    """(corner, settings, seed) from a values.csv 'where' field."""
    tokens = where.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"no known corner in '{where}'")
    settings, seed, index = {}, None, 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            seed = int(tokens[index + 1])
            index += 2
            continue
        key, equals, value = token.partition("=")
        if not equals or not key or not value or key in settings:
            raise DatasheetError(f"unparsed setting '{token}' in '{where}'")
        settings[key] = number(value, f"'{where}'")
        index += 1
    return tokens[0], settings, seed


def read_values(path, specs, corners):
    """{row: [Point]} from signoff's values.csv, every field checked."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not start with signoff's header")
    by_name = {spec["name"]: spec for spec in specs}
    found, seen = {}, set()
    for fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise DatasheetError(f"unparsed line '{','.join(fields)}' in {path}")
        row, where, value, unit, netlist = fields
        if row not in by_name:
            raise DatasheetError(f"{path} names a row '{row}' that the limits lack")
        if unit != by_name[row].get("unit", ""):
            raise DatasheetError(f"row {row} in {path} has unit '{unit}', the limits '{by_name[row].get('unit', '')}'")
        if (row, where) in seen:
            raise DatasheetError(f"row {row} at '{where}' is given twice in {path}")
        seen.add((row, where))
        corner, settings, seed = parse_where(where, corners)
        figure = number(value, f"row {row} at '{where}'") if value.strip() else None
        found.setdefault(row, []).append(Point(corner, settings, seed, figure, netlist))
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def read_log(path, bench, corner, wanted):
    """The wanted figures of one command.log; a wanted line that does not parse stops the run."""
    log = Log(bench, corner, path.parent.name)
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in wanted:
            log.figures.setdefault(match[1], []).append(number(match[2].strip(), f"{path}: '{line.strip()}'"))
    return log


def read_logs(run, corners, extras=EXTRAS):
    """Every bench log under spec/BENCH/POINT/command.log, with the figures that the extras use."""
    wanted = {name for extra in extras for name in extra.figures} | set(MERIT.values())
    paths = sorted(Path(run).glob("spec/*/*/command.log"))
    if not paths:
        raise DatasheetError(f"no spec/*/*/command.log in {run}")
    logs = []
    for path in paths:
        folder = path.parent.name
        matches = [name for name in corners if folder == name or folder.startswith(name + "_")]
        if not matches:
            raise DatasheetError(f"{path}: the folder names no known corner")
        logs.append(read_log(path, path.parent.parent.name, max(matches, key=len), wanted))
    return logs


def read_pending(text):
    """[(key, reason)] from the pending list."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"pending line '{line}' has no reason")
        found.append((parts[0], parts[1].strip()))
    return found




def typical(points, corners):
    """The tt values at the corner's own temperature and supply where the row sets them."""
    own = corners[TYPICAL]
    at_tt = [point for point in points if point.corner == TYPICAL and point.value is not None]
    nominal = [point for point in at_tt
               if all(abs(point.settings[key] - own[key]) < 1e-9 for key in ("temp", "vdd") if key in point.settings)]
    chosen = nominal or at_tt
    return [point.value for point in chosen]


def summarise(spec, points, corners):
    """min, typical values, max, worst margin and its point; None where the row has no value."""
    present = [point for point in points if point.value is not None]
    if not present:
        return None
    worst = min(present, key=lambda point: margin(spec, point.value))
    values = [point.value for point in present]
    return {
        "min": min(values),
        "max": max(values),
        "typical": typical(present, corners),
        "margin": margin(spec, worst.value),
        "worst": worst,
        "missing": [point for point in points if point.value is None],
        "corners": [name for name in corners if any(point.corner == name for point in present)],
    }


def value_text(value):
    return f"{value:.4g}"


def span_text(values):
    if not values:
        return "no tt value"
    low, high = min(values), max(values)
    return value_text(low) if value_text(low) == value_text(high) else f"{value_text(low)} to {value_text(high)}"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def setting_text(key, value):
    if key == "temp":
        return f"{value:g} C"
    if key == "vdd":
        return f"{value:g} V"
    if key == "fin":
        return f"{value / 1e9:.1f} GHz"
    if key == "din":
        return f"{value * 100:g}% in"
    return f"{key} {value:g}"


def point_text(point):
    parts = [point.corner] + [setting_text(key, value) for key, value in sorted(point.settings.items())]
    if point.seed is not None:
        parts.append(f"seed {point.seed}")
    return ", ".join(parts)


def at_text(key, values):
    values = values if isinstance(values, list) else [values]
    if key == "temp":
        return f"{listing(f'{value:g}' for value in values)} C"
    if key == "vdd":
        return f"{listing(f'{value:g}' for value in values)} V"
    if key == "fin":
        return f"{listing(f'{value / 1e9:.1f}' for value in values)} GHz"
    if key == "din":
        return f"{listing(f'{value * 100:g}' for value in values)}% input"
    return f"{key} {listing(f'{value:g}' for value in values)}"


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + ("" if not unit else unit if unit == "%" else f" {unit}")


def conditions(spec, corners, found=None):
    text = spec.get("about", spec["name"])
    extra = [f"at {at_text(key, values)}" for key, values in spec.get("at", {}).items()]
    expected = spec.get("corners") or list(corners)
    if spec.get("corners"):
        extra.append(f"{listing(expected)} only")
    if found is not None and set(found) < set(expected):
        extra.append(f"{listing(found)} alone in this run")
    return text + (f" ({', '.join(extra)})" if extra else "")


def cell(text):
    return str(text).replace("|", r"\|")


def electrical(specs, values, corners, pending, name):
    """Markdown lines of the electrical characteristics."""
    listed = {key for key, _ in pending}
    lines = [f"Run: {name}.", "",
             "| Row | Conditions | Min | Typ (tt) | Max | Unit | Limit | Worst margin | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        summary = summarise(spec, values.get(spec["name"], []), corners)
        title = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        source = source_of(spec["figure"])
        unit = spec.get("unit", "")
        if summary is None:
            waiting = spec["name"] in listed or f"recolo:spec:{spec['name']}" in listed
            lines.append(f"| {cell(title)} | {cell(conditions(spec, corners))} | no value | no value | no value | "
                         f"{unit} | {limit_text(spec)} | {'pending' if waiting else ''} | {source} |")
            continue
        worst = f"{summary['margin']:+.4g} at {point_text(summary['worst'])}"
        if summary["margin"] < 0:
            worst += " (missed)"
        if summary["missing"]:
            worst += f"; no value at {len(summary['missing'])} points"
        lines.append(f"| {cell(title)} | {cell(conditions(spec, corners, summary['corners']))} | "
                     f"{value_text(summary['min'])} | {span_text(summary['typical'])} | "
                     f"{value_text(summary['max'])} | {unit} | {limit_text(spec)} | {cell(worst)} | {source} |")
    return lines


def extra_values(extra, logs, corners):
    """{corner: [values]} of one extra figure over every log of its bench."""
    found = {}
    for log in logs:
        if log.bench != extra.bench:
            continue
        for figure in extra.figures:
            for value in log.figures.get(figure, []):
                if extra.per_volt:
                    value = value / corners[log.corner]["vdd"] * 1e3
                found.setdefault(log.corner, []).append(value)
    return found


def integration(logs, corners, name, extras=EXTRAS):
    """Markdown lines of the figures that the bench logs hold beside the rows."""
    lines = [f"Run: {name}.", "",
             "| Figure | Conditions | Min | Typ (tt) | Max | Unit | Bench | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for extra in extras:
        found = extra_values(extra, logs, corners)
        source = SOURCES[extra.bench]
        figures = listing(f"`{figure}`" for figure in extra.figures)
        if not found:
            lines.append(f"| {extra.name} | {cell(extra.about)} | not in this run | not in this run | "
                         f"not in this run | {extra.unit} | {extra.bench}, {figures} | {source} |")
            continue
        every = [value for values in found.values() for value in values]
        about = extra.about
        if len(found) < len(corners):
            about += f" ({listing(corner for corner in corners if corner in found)} alone in this run)"
        lines.append(f"| {extra.name} | {cell(about)} | {value_text(min(every))} | "
                     f"{span_text(found.get(TYPICAL, []))} | {value_text(max(every))} | {extra.unit} | "
                     f"{extra.bench}, {figures} | {source} |")
    return lines


def figure_of_merit(jitter_ps, power_mw):
    """10 log10((sigma / 1 s)^2 (P / 1 mW)) in dB."""
    if not (jitter_ps > 0 and power_mw > 0) or not math.isfinite(jitter_ps * power_mw):
        raise DatasheetError(f"a figure of merit needs a positive jitter and power, not {jitter_ps} ps "
                             f"and {power_mw} mW")
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


def merit_lines(logs, corners, name):
    """Markdown lines of the figure of merit at each corner, from the logs of one run."""
    lines = [f"Run: {name}.", "",
             "| Corner | Jitter (ps, model bench, estimate) | Power (mW, loop bench) | Figure of merit (dB) |",
             "|---|---|---|---|"]
    for corner in corners:
        found = {bench: [value for log in logs if log.bench == bench and log.corner == corner
                         for value in log.figures.get(figure, [])] for bench, figure in MERIT.items()}
        if any(len(values) > 1 for values in found.values()):
            raise DatasheetError(f"more than one {listing(MERIT.values())} at {corner} in the run")
        if not all(found.values()):
            lines.append(f"| {corner} | {value_text(found['model'][0]) if found['model'] else 'not in this run'} | "
                         f"{value_text(found['loop'][0]) if found['loop'] else 'not in this run'} | not in this run |")
            continue
        jitter, power = found["model"][0], found["loop"][0]
        lines.append(f"| {corner} | {value_text(jitter)} | {value_text(power)} | "
                     f"{figure_of_merit(jitter, power):.1f} |")
    return lines


def duty_series(specs, values):
    """{(fin, corner): {din: [values]}} of the duty rows, lows and highs together."""
    series = {}
    for spec in specs:
        if not spec["figure"].startswith("corrector.duty_"):
            continue
        for point in values.get(spec["name"], []):
            if point.value is None:
                continue
            if "fin" not in point.settings or "din" not in point.settings:
                raise DatasheetError(f"row {spec['name']} at {point_text(point)} has no fin or din")
            key = (point.settings["fin"], point.corner)
            series.setdefault(key, {}).setdefault(point.settings["din"], []).append(point.value)
    return series


def draw(path, series, corners, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, sharey=True)
    for pane, fin in zip(panes, (4.0e9, 6.0e9)):
        for index, corner in enumerate(corners):
            points = series.get((fin, corner))
            if not points:
                continue
            inputs = sorted(points)
            lows = [min(points[din]) for din in inputs]
            highs = [max(points[din]) for din in inputs]
            percent = [din * 100 for din in inputs]
            colour = f"C{index}"
            pane.plot(percent, highs, color=colour, marker="^", markersize=4, linewidth=1, label=f"{corner} max")
            pane.plot(percent, lows, color=colour, marker="v", markersize=4, linewidth=1, linestyle="--",
                      label=f"{corner} min")
        for bar in (48, 52):
            pane.axhline(bar, color="k", linestyle=":", linewidth=0.8)
        pane.set_title(f"{fin / 1e9:.1f} GHz", fontsize=9)
        pane.set_xlabel("input duty (%)")
        pane.set_xlim(20, 80)
        pane.grid(alpha=0.3)
        if not any(key[0] == fin for key in series):
            pane.text(50, 50, "no duty values in this run", ha="center", va="center", fontsize=8)
    every = [value for points in series.values() for values in points.values() for value in values]
    panes[0].set_ylabel("output duty (%)")
    panes[0].set_ylim(min([46.0] + [value - 1 for value in every]), max([54.0] + [value + 1 for value in every]))
    labels = {}
    for pane in panes:
        for handle, label in zip(*pane.get_legend_handles_labels()):
            labels.setdefault(label, handle)
    if labels:
        figure.legend(labels.values(), labels.keys(), fontsize=7, loc="lower center", ncol=6, frameon=False)
    figure.suptitle(f"Output duty against input duty, corrector bench, schematic\n{textwrap.fill(name, 110)}",
                    fontsize=8)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, metadata={
        "Title": "Output duty against input duty",
        "Software": "benches/datasheet.py",
        "Description": f"generated by benches/datasheet.py from {name}: least and greatest output duty "
                       "over seeds, presets and both outputs, corrector bench, schematic"})
    plt.close(figure)


def duty_lines(series, name, plot_name):
    if series:
        text = ("The plot gives the least and greatest output duty of clk_p and clk_n over the four seeds and "
                "both presets against the corrector's input duty, from the duty rows of the corrector bench "
                "(schematic). The dotted lines are the 48 and 52% limits.")
    else:
        text = ("This run holds no duty row, so the plot is empty. It is drawn from the duty rows of the "
                "corrector bench (schematic) when a run holds them.")
    return [f"Run: {name}.", "", text, "", f"![Output duty against input duty]({plot_name})"]


def page_lines(folder, pages=PAGES):
    """Links to the generated pages with their run line and summary, or a note that a page is absent."""
    lines = []
    for stem, title in pages:
        path = Path(folder) / f"{stem}.md"
        if not path.exists():
            say(f"{path.name} is not in this tree yet")
            lines += [f"- [{title}]({stem}.md) has not been generated in this tree yet.", ""]
            continue
        text = path.read_text().splitlines()
        runs = [line for line in text if line.startswith("Run")]
        tables = [index for index, line in enumerate(text) if line.startswith("|")]
        if len(runs) != 1 or not tables:
            raise DatasheetError(f"{path} has no single run line and table")
        summary = []
        for line in text[tables[-1] + 1:]:
            if line.startswith("#"):
                summary.append(line.lstrip("# ").strip() + ":")
            elif line.strip():
                summary.append(line.strip())
        if not summary:
            raise DatasheetError(f"{path} has no summary after its table")
        lines.append(f"- [{title}]({stem}.md). {runs[0]}")
        lines += [f"  {line}" for line in summary]
        lines.append("")
    return lines


# the corrector on both kits: (figure, words, reduce, selection of points, unit)
CORRECTOR_FIGURES = (
    ("duty", "Output duty at clk_p and clk_n, 35 to 65% input, four seeds", "span",
     lambda point: point.get("din") in (0.35, 0.5, 0.65), "%"),
    ("duty", "Output duty, 25 and 75% input (stretch)", "span",
     lambda point: point.get("din") in (0.25, 0.75), "%"),
    ("input_shift", "Input pin's worst seed, distance from the asked duty", "max",
     lambda point: "din" in point, "%"),
    ("wake_settle_ns", "Wake from filter nodes leaked to the rails, to 50 +-2%", "max",
     lambda point: "fin" in point, "ns"),
    ("power_mw", "Supply power with 20 fF loads, highest frequency, 50% input", "max", None, "mW"),
    ("standby_ua", "Standby current", "max", lambda point: True, "uA"),
    ("edges", "Output rise and fall, 20 to 80% into 20 fF", "span", lambda point: "din" in point, "ps"),
    ("cpu_min", "Bench CPU minutes, largest point", "max", lambda point: True, "min"),
)


def corrector_points(run, corners):
    """{(corner, settings): figures} of every corrector bench log of a run; a figure line that
    does not parse stops the run."""
    paths = sorted(Path(run).glob("spec/corrector/*/command.log"))
    if not paths:
        raise DatasheetError(f"no spec/corrector/*/command.log in {run}")
    found = {}
    for path in paths:
        words = path.parent.name.split("_")
        if words[0] not in corners or len(words) % 2 != 1:
            raise DatasheetError(f"{path}: the folder names no known corner and settings")
        settings = {key: number(value, str(path)) for key, value in zip(words[1::2], words[2::2])}
        figures = {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = number(match[2].strip(), f"{path}: '{line.strip()}'")
        found[(words[0], tuple(sorted(settings.items())))] = figures
    return found


def corrector_cell(points, corner, figure, reduce, chosen):
    """One kit's figure at one corner over the chosen points, as text."""
    values = []
    fastest = max((dict(settings).get("fin", 0) for name, settings in points if name == corner), default=0)
    for (name, settings), figures in points.items():
        point = dict(settings)
        if name != corner:
            continue
        if chosen is None and not (point.get("fin") == fastest and point.get("din") == 0.5):
            continue
        if chosen is not None and not chosen(point):
            continue
        if figure == "duty":
            values += [figures[key] for key in ("duty_min_pct", "duty_max_pct") if key in figures]
        elif figure == "edges":
            values += [figures[key] for key in ("edge_min_ps", "edge_max_ps") if key in figures]
        elif figure == "input_shift":
            if "input_duty_worst_pct" in figures:
                values.append(abs(figures["input_duty_worst_pct"] - 100 * point["din"]))
        elif figure in figures:
            values.append(figures[figure])
    if not values:
        return "not in this run"
    if reduce == "max":
        return value_text(max(values))
    return span_text(values).replace("no tt value", "")


def corrector_lines(kits):
    """The corrector's figures on each kit side by side; kits is [(label, run, corners, name)]."""
    lines = [f"{label}: {name}." for label, _, _, name in kits] + [""]
    head = ["Figure", "Unit"] + [f"{label} {corner}" for label, _, corners, _ in kits for corner in corners]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    points = [corrector_points(run, corners) for _, run, corners, _ in kits]
    for figure, words, reduce, chosen, unit in CORRECTOR_FIGURES:
        cells = [corrector_cell(found, corner, figure, reduce, chosen)
                 for found, (_, _, corners, _) in zip(points, kits) for corner in corners]
        lines.append("| " + " | ".join([words, unit] + cells) + " |")
    return lines


def sg13g2_values(folder, specs, corners, netlist):
    """The values of one SG13G2 run, every one simulated on the expected netlist."""
    path = Path(folder) / "spec/values.csv"
    values = read_values(path, specs, corners)
    for row, points in values.items():
        others = sorted({point.netlist for point in points} - {netlist})
        if others:
            raise DatasheetError(f"row {row} in {path} is on the {listing(others)} netlist, not the {netlist}")
    return values


def worst_at(spec, points, corner):
    """The point nearest the row's limit at one corner (None without a value) and how many lack a value."""
    here = [point for point in points if point.corner == corner]
    present = [point for point in here if point.value is not None]
    worst = min(present, key=lambda point: margin(spec, point.value), default=None)
    return worst, len(here) - len(present)


def signed(value):
    return f"{value:+.4g}"


def worst_cells(spec, worst):
    if worst is None:
        return ["not run", "not run"]
    left = margin(spec, worst.value)
    return [value_text(worst.value), signed(left) + (" (missed)" if left < 0 else "")]


def move_text(spec, schematic, extracted):
    if schematic is None and extracted is None:
        return "no value in either run"
    if schematic is None:
        return "no schematic value"
    if extracted is None:
        return "no extracted value"
    return signed(margin(spec, extracted.value) - margin(spec, schematic.value))


def extraction_lines(specs, corners, schematic, extracted, names):
    """Each row's worst point at each corner on the schematics and on the extracted netlists."""
    lines = [f"Schematic: {names[0]}.", f"Extracted: {names[1]}.", "",
             "| Row | Corner | Unit | Limit | Schematic worst | Schematic margin | Extracted worst | "
             "Extracted margin | Move |",
             "|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for spec in specs:
        title = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        for corner in [name for name in corners if name in (spec.get("corners") or corners)]:
            pair = []
            for label, values in (("schematic", schematic), ("extracted", extracted)):
                worst, lacking = worst_at(spec, values.get(spec["name"], []), corner)
                if lacking:
                    notes.append(f"{spec['name']} at {corner}: no {label} value at {lacking} "
                                 f"point{'s' if lacking > 1 else ''}.")
                pair.append(worst)
            cells = [title, corner, spec.get("unit", ""), limit_text(spec), *worst_cells(spec, pair[0]),
                     *worst_cells(spec, pair[1]), move_text(spec, *pair)]
            lines.append("| " + " | ".join(cell(text) for text in cells) + " |")
    return lines + ([""] + notes if notes else [])


def strap_lengths(text, where):
    """{layer: um} from '42.10 um of Metal3, 10.00 um of Metal4'."""
    lengths = {}
    for part in text.split(","):
        match = LENGTH.match(part.strip())
        if not match or match[2] in lengths:
            raise DatasheetError(f"{where}: unparsed or repeated length '{part.strip()}'")
        lengths[match[2]] = number(match[1], where)
        if lengths[match[2]] <= 0:
            raise DatasheetError(f"{where}: a strap length must be positive")
    return lengths


def read_straps(path):
    """dcc_top's (area, width, height) and {net: (farads, {layer: um})} from its straps file."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("* dcc_top's straps"):
        raise DatasheetError(f"{path} does not start with the straps' title line")
    size, nets = None, {}
    for line in lines[1:]:
        text = line.strip()
        area, strap = AREA.match(text), STRAP.match(text)
        where = f"{path}: '{text}'"
        if not text:
            continue
        if area:
            if size:
                raise DatasheetError(f"{path} gives the area twice")
            size = tuple(number(field, where) for field in area.groups())
        elif strap:
            net, farads, lengths = strap.groups()
            if net in nets:
                raise DatasheetError(f"{path} gives net {net} twice")
            if not lengths:
                raise DatasheetError(f"{where}: net {net} has no strap lengths")
            nets[net] = (number(farads, where), strap_lengths(lengths, where))
            if nets[net][0] <= 0:
                raise DatasheetError(f"{where}: a strap capacitance must be positive")
        else:
            raise DatasheetError(f"unparsed line {where}")
    if size is None or min(size) <= 0:
        raise DatasheetError(f"{path} has no area line with a positive area and size")
    if set(nets) != set(TOP_NETS):
        raise DatasheetError(f"{path} must give exactly the top nets {listing(TOP_NETS)}, not {listing(sorted(nets))}")
    return size, nets


def top_lines(size, nets):
    """dcc_top's area and a table of its straps."""
    area, width, height = size
    lines = [f"Drawn dcc_top: {width:.2f} by {height:.2f} um, {area:.2f} um2.", "",
             "| Net | Drawn length | Capacitance in the deck (fF) |", "|---|---|---|"]
    for net in TOP_NETS:
        farads, lengths = nets[net]
        drawn = ", ".join(f"{length:.2f} um of {layer}" for layer, length in lengths.items())
        lines.append(f"| {net} | {drawn} | {farads * 1e15:.2f} |")
    return lines


def pending_lines(pending):
    if not pending:
        return ["The pending list is empty."]
    lines = ["| Item | Reason |", "|---|---|"]
    lines += [f"| `{key}` | {cell(reason)} |" for key, reason in pending]
    return lines


def fill(text, name, lines):
    """text with the block between the named markers replaced, the rest untouched."""
    start = f"<!-- {name}: generated by benches/datasheet.py, do not edit -->"
    end = f"<!-- end {name} -->"
    if text.count(start) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet needs exactly one '{start}' and one '{end}'")
    head, rest = text.split(start)
    if end not in rest:
        raise DatasheetError(f"'{end}' comes before its start marker")
    _, tail = rest.split(end)
    return head + start + "\n" + "\n".join(lines).rstrip("\n") + "\n" + end + tail


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff output folder holding spec/values.csv")
    parser.add_argument("--name", required=True, help="the run as the datasheet names it")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--sg13g2-run", help="signoff output folder of signoff/dcc_sg13g2.toml")
    parser.add_argument("--sg13g2-name", help="that run as the datasheet names it")
    parser.add_argument("--sg13g2-limits", default=str(ROOT / "signoff/dcc_sg13g2.limits.toml"))
    parser.add_argument("--sg13g2-schematic-run", help="signoff output folder of signoff/dcc_sg13g2.toml on the schematics")
    parser.add_argument("--sg13g2-schematic-name", help="that run as the datasheet names it")
    parser.add_argument("--sg13g2-straps", default=str(STRAPS), help="dcc_top's straps as its layout script wrote them")
    args = parser.parse_args(arguments)
    if bool(args.sg13g2_run) != bool(args.sg13g2_name):
        raise DatasheetError("the SG13G2 run needs both --sg13g2-run and --sg13g2-name")
    if bool(args.sg13g2_schematic_run) != bool(args.sg13g2_schematic_name):
        raise DatasheetError("the SG13G2 schematic run needs both --sg13g2-schematic-run and --sg13g2-schematic-name")
    if not args.name.strip():
        raise DatasheetError("the run needs a name")

    # read every input before writing anything
    corners, specs = read_limits(Path(args.limits).read_text())
    values = read_values(Path(args.run) / "spec/values.csv", specs, corners)
    say(f"{sum(len(points) for points in values.values())} values of {len(values)} rows in {args.run}")
    logs = read_logs(args.run, corners)
    say(f"{len(logs)} bench logs: {listing(sorted({log.bench for log in logs}))}")
    pending = read_pending(Path(args.pending).read_text())
    doc = Path(args.doc)
    if not doc.is_file():
        raise DatasheetError(f"no {doc}")
    plot = Path(args.plot)

    # fill the blocks
    series = duty_series(specs, values)
    text = doc.read_text()
    text = fill(text, "electrical", electrical(specs, values, corners, pending, args.name))
    text = fill(text, "integration", integration(logs, corners, args.name))
    text = fill(text, "merit", merit_lines(logs, corners, args.name))
    text = fill(text, "duty", duty_lines(series, args.name, plot.name))
    text = fill(text, "pages", page_lines(doc.parent))
    text = fill(text, "pending", pending_lines(pending))
    if args.sg13g2_run:
        kits = [("ASAP7", args.run, list(corners), args.name),
                ("SG13G2", args.sg13g2_run, list(read_limits(Path(args.sg13g2_limits).read_text())[0]),
                 args.sg13g2_name)]
        text = fill(text, "corrector", corrector_lines(kits))
    else:
        say("no SG13G2 run given: the corrector's table of both kits is left as it was")
    if args.sg13g2_run and args.sg13g2_schematic_run:
        kit_corners, kit_specs = read_limits(Path(args.sg13g2_limits).read_text())
        schematic = sg13g2_values(args.sg13g2_schematic_run, kit_specs, kit_corners, "schematic")
        extracted = sg13g2_values(args.sg13g2_run, kit_specs, kit_corners, "layout")
        names = (args.sg13g2_schematic_name, args.sg13g2_name)
        text = fill(text, "sg13g2_extraction",
                    extraction_lines(kit_specs, list(kit_corners), schematic, extracted, names))
    else:
        lacking = [words for given, words in ((args.sg13g2_schematic_run, "schematic"), (args.sg13g2_run, "extracted"))
                   if not given]
        say(f"no SG13G2 {listing(lacking)} run given: the table of schematic to extraction is left as it was")
    straps = Path(args.sg13g2_straps)
    if straps.exists():
        text = fill(text, "sg13g2_top", top_lines(*read_straps(straps)))
    else:
        say(f"no {straps}: dcc_top's area and straps are left as they were")

    # write the page and its plot
    draw(plot, series, list(corners), args.name)
    doc.write_text(text)
    missing = [spec["name"] for spec in specs if summarise(spec, values.get(spec["name"], []), corners) is None]
    say(f"wrote {doc} and {plot}: {len(specs) - len(missing)} rows with values, {len(missing)} without")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DatasheetError, WireError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
