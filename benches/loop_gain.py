#!/usr/bin/env python3
"""Linear loop and its gain spread over the ring tables"""

import argparse
import itertools
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_tables  # noqa: E402

F_REF = 250e6
VDD = 0.70
ICP = {16: 100e-6, 20: 100e-6, 24: 100e-6}
ICP_MISMATCH = (0.85, 1.15)
RC_SCALES = (0.8, 1.2)
HALF_POWER = 1 / np.sqrt(2)
SETTLE_BAND = 10e-12
SETTLE_LIMIT = 1e-6
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LoopError(ValueError):
    pass


@dataclass
class Response:
    crossover_hz: float
    phase_margin_deg: float
    bandwidth_hz: float
    peaking_db: float


@dataclass
class Hold:
    code: int
    vctrl: float
    kvco: float
    step: float = float("nan")


def open_loop(f, icp, kvco, n, r, c1, c2, f_ref=F_REF):
    """Open-loop gain of the third-order pump loop, with the PFD's lag of half a reference period.

    kvco is in Hz/V, so Icp/(2 pi) and 2 pi Kvco cancel.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (n * s) * np.exp(-s / (2 * f_ref))


def response(icp, kvco, n, r, c1, c2, f_ref=F_REF):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking of one loop."""
    values = (icp, kvco, n, r, c1, c2, f_ref)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise LoopError(f"loop values must be positive and finite: {values}")

    def loop(f):
        return open_loop(f, icp, kvco, n, r, c1, c2, f_ref)

    def closed(f):
        gain = loop(f)
        return abs(gain / (1 + gain))

    # The magnitude falls monotonically, so the crossover is unique.
    low, high = 1.0, 100 * f_ref
    if abs(loop(low)) < 1 or abs(loop(high)) > 1:
        raise LoopError("no crossover between 1 Hz and a hundred reference frequencies")
    crossover = brentq(lambda f: np.log(abs(loop(f))), low, high, xtol=1e-3, rtol=1e-10)

    # The phase is summed from its terms, which avoids wrapping at the sampling lag.
    w = 2 * np.pi * crossover
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    margin = np.degrees(np.arctan(w * tau_zero) - np.arctan(w * tau_pole) - w / (2 * f_ref))

    # peak and the first -3 dB point above it, on a grid then refined
    grid = np.logspace(np.log10(crossover) - 3, np.log10(crossover) + 2, 5001)
    magnitude = closed(grid)
    top = int(np.argmax(magnitude))
    bounds = (grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)])
    best = minimize_scalar(lambda f: -closed(f), bounds=bounds, method="bounded",
                           options={"xatol": bounds[0] * 1e-9})
    peak = max(magnitude[top], -best.fun)
    below = np.nonzero(magnitude[top:] < HALF_POWER)[0]
    if below.size == 0:
        raise LoopError("the closed loop does not fall 3 dB within a hundred times the crossover")
    index = top + int(below[0])
    bandwidth = brentq(lambda f: closed(f) - HALF_POWER, grid[index - 1], grid[index], xtol=1e-3)
    return Response(crossover, float(margin), bandwidth, float(20 * np.log10(peak)))


def settle_time(icp, kvco, n, r, c1, c2, step, f_ref=F_REF, band=SETTLE_BAND):
    """Time after a relative frequency step of the ring until the phase error stays within band.

    The error at the PFD in seconds is step/(s^2 (1 + L(s))), since the ring's output runs at
    N times the reference. The reference lag enters as a first-order Pade term.
    """
    values = (icp, kvco, n, r, c1, c2, f_ref, band)
    if not all(np.isfinite(value) and value > 0 for value in values) or not np.isfinite(step):
        raise LoopError(f"loop values must be positive and finite: {values}, step {step}")
    gain = icp * kvco / n
    total = c1 + c2
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / total
    lag = 1 / (4 * f_ref)
    numerator = abs(step) * total * np.polymul([tau_pole, 1], [lag, 1])
    denominator = np.polyadd(total * np.polymul([1, 0, 0], np.polymul([tau_pole, 1], [lag, 1])),
                             gain * np.polymul([tau_zero, 1], [-lag, 1]))
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    if (poles.real >= 0).any():
        raise LoopError("the closed loop is unstable")

    # the envelope bounds the error and falls monotonically, so it ends the search
    def envelope(time):
        return float(np.sum(np.abs(residues) * np.exp(poles.real * time))) - band

    def error(time):
        return abs(float(np.real(np.sum(residues * np.exp(poles * time))))) - band

    if envelope(0.0) <= 0:
        return 0.0
    end = 1 / np.min(np.abs(poles.real))
    while envelope(end) > 0:
        end *= 2
    end = brentq(envelope, 0.0, end, xtol=1e-12)
    grid = np.linspace(0.0, end, 4001)
    # clip the decayed terms
    decay = np.exp(np.maximum(np.outer(grid, poles.real), -60.0))
    turn = np.outer(grid, poles.imag)
    values = np.abs((decay * (np.cos(turn) * residues.real - np.sin(turn) * residues.imag)).sum(axis=1)) - band
    outside = np.nonzero(values >= 0)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == grid.size - 1:
        return float(end)
    return float(brentq(error, grid[last], grid[last + 1], xtol=1e-13))


def extremes(icp, kvco, n, r, c1, c2, f_ref=F_REF, scales=RC_SCALES):
    """Responses with R and C each at every scale.

    icp and r are the values at rscale = 1. Icp moves against R, because the bias sets it
    by a resistor of the filter's kind, so R*Icp holds.
    """
    return [response(icp / r_scale, kvco, n, r * r_scale, c1 * c_scale, c2 * c_scale, f_ref)
            for r_scale, c_scale in itertools.product(scales, scales)]


def place(gain, crossover_hz, ratio, f_ref=F_REF):
    """R, C1 and C2 that put the crossover of a loop of gain Icp*Kvco/N at crossover_hz.

    ratio is (C1 + C2)/C2, and the zero and pole sit a factor sqrt(ratio) either side of the
    crossover, where the phase of the filter peaks. The reference lag is left out of the placing.
    """
    if not (gain > 0 and crossover_hz > 0 and ratio > 1):
        raise LoopError(f"cannot place a filter for gain {gain}, crossover {crossover_hz}, ratio {ratio}")
    w = 2 * np.pi * crossover_hz
    tau_zero = np.sqrt(ratio) / w
    tau_pole = 1 / (np.sqrt(ratio) * w)
    s = 1j * w
    total = gain * abs((1 + s * tau_zero) / (s * (1 + s * tau_pole))) / w
    c1 = total * (ratio - 1) / ratio
    c2 = total / ratio
    return tau_zero / c1, c1, c2


def derive(gain_low, gain_high, icp, n, bandwidth=(5e6, 25e6), margin_deg=50.0, scales=RC_SCALES,
           f_ref=F_REF, step=None, settle_limit=SETTLE_LIMIT):
    """The filter that best holds the bandwidth and margin rows over a loop gain range.

    gain_low and gain_high are Icp*Kvco/N at their extremes, Icp mismatch included. R and C each
    take every scale, as in extremes(), so the products run from 0.64 to 1.44. A band step, if
    given, also holds the settling after that relative frequency step under settle_limit at the
    low gain. Returns the filter at the geometric centre of the gain and its worst figures.
    """
    gain_low, gain_high = sorted((gain_low, gain_high))
    centre = np.sqrt(gain_low * gain_high)
    kvco = centre * n / icp
    best = None
    for crossover in np.geomspace(3e6, 15e6, 41):
        for ratio in np.geomspace(8, 80, 31):
            r, c1, c2 = place(centre, crossover, ratio, f_ref)
            found = [item for gain in (gain_low, gain_high)
                     for item in extremes(icp, kvco * gain / centre, n, r, c1, c2, f_ref, scales)]
            low = min(item.bandwidth_hz for item in found)
            high = max(item.bandwidth_hz for item in found)
            worst = min(item.phase_margin_deg for item in found)
            slack = min(np.log(low / bandwidth[0]), np.log(bandwidth[1] / high), np.radians(worst - margin_deg))
            settle = float("nan")
            if step is not None:
                settle = max(settle_time(icp / r_scale, kvco * gain_low / centre, n, r * r_scale, c1 * c_scale,
                                         c2 * c_scale, step, f_ref)
                             for r_scale, c_scale in itertools.product(scales, scales))
                slack = min(slack, np.log(settle_limit / settle))
            if best is None or slack > best[0]:
                best = (slack, (r, c1, c2), low, high, worst, settle)
    slack, filter_, low, high, worst, settle = best
    return {"filter": filter_, "bw_min_hz": low, "bw_max_hz": high, "pm_min_deg": worst, "slack": slack,
            "settle_s": settle}


def value(text):
    """A SPICE number with its suffix, as in 2.65k or 37p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise LoopError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def filter_values(path):
    """R1, C1 and C2 of the lpf subcircuit, at rscale = cscale = 1."""
    text = Path(path).read_text()
    found = {}
    for name in ("R1", "C1", "C2"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{\s*([^*}}\s]+)\s*\*\s*[rc]scale\s*\}}", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise LoopError(f"{path}: no {name} with a scaled value")
        found[name] = value(match.group(1))
    return found["R1"], found["C1"], found["C2"]


def holds(table, target, shares=None):
    """Every band that holds the target inside the window, with the vctrl and the local gain there.

    Each code's frequency is a cubic spline through its points. A band whose spline does not
    rise across the window raises, since its gain there would mean nothing. shares, if given,
    places the window's ends as shares of vdd in place of the plan's.
    """
    vlo, vhi = table.window() if shares is None else (shares[0] * table.vdd, shares[1] * table.vdd)
    if vlo < table.volts[0] or vhi > table.volts[-1]:
        raise LoopError(f"{table.corner}: the table does not span the window")
    dense = np.linspace(vlo, vhi, 201)
    found = []
    for code, row in zip(table.codes, table.hz):
        curve = CubicSpline(table.volts, row)
        if (np.diff(curve(dense)) <= 0).any():
            raise LoopError(f"{table.corner}: code {code} does not rise across the window")
        if not curve(vlo) <= target <= curve(vhi):
            continue
        vctrl = brentq(lambda v: curve(v) - target, vlo, vhi, xtol=1e-7)
        found.append(Hold(int(code), float(vctrl), float(curve(vctrl, 1)), band_step(table, code, vctrl)))
    return found


def band_step(table, code, vctrl):
    """The larger relative frequency step to a neighbouring code at vctrl, or nan with neither in the table."""
    centre = float(CubicSpline(table.volts, table.hz[list(table.codes).index(code)])(vctrl))
    steps = [abs(float(CubicSpline(table.volts, row)(vctrl)) / centre - 1)
             for other, row in zip(table.codes, table.hz) if abs(int(other) - int(code)) == 1]
    return max(steps) if steps else float("nan")


def spread(tables, icp=ICP, filter_=None, mismatch=ICP_MISMATCH, scales=RC_SCALES, f_ref=F_REF,
           shares=None):
    """Rows of gain, bandwidth and margin for each table and N, over bands, Icp mismatch and R, C.

    icp holds the currents at the nominal supply. At a table's own supply they scale with vdd,
    because the bias sets the unit current at 0.55 vdd over its resistor.
    """
    r, c1, c2 = filter_
    rows = []
    for table in tables:
        for n, nominal in sorted(icp.items()):
            current = nominal * table.vdd / VDD
            found = holds(table, n * f_ref, shares)
            if not found:
                raise LoopError(f"{table.corner}: no band holds {n * f_ref / 1e9:g} GHz")
            responses = [item for hold in found for share in mismatch
                         for item in extremes(current * share, hold.kvco, n, r, c1, c2, f_ref, scales)]
            settles = [settle_time(current * share / r_scale, hold.kvco, n, r * r_scale, c1 * c_scale,
                                   c2 * c_scale, hold.step, f_ref)
                       for hold in found if np.isfinite(hold.step) for share in mismatch
                       for r_scale, c_scale in itertools.product(scales, scales)]
            gains = [current * hold.kvco / n for hold in found]
            rows.append({
                "corner": table.corner, "n": n, "codes": [hold.code for hold in found],
                "vctrl": (min(hold.vctrl for hold in found), max(hold.vctrl for hold in found)),
                "kvco": (min(hold.kvco for hold in found), max(hold.kvco for hold in found)),
                "relative": (min(hold.kvco for hold in found) / (n * f_ref),
                             max(hold.kvco for hold in found) / (n * f_ref)),
                "gain": (min(gains), max(gains)),
                "bandwidth": (min(item.bandwidth_hz for item in responses),
                              max(item.bandwidth_hz for item in responses)),
                "margin": min(item.phase_margin_deg for item in responses),
                "peaking": max(item.peaking_db for item in responses),
                "step": max((hold.step for hold in found if np.isfinite(hold.step)), default=float("nan")),
                "settle": max(settles, default=float("nan")),
            })
    return rows


def summary(rows, mismatch=ICP_MISMATCH):
    """Overall figures: nominal gain spread, spread with Icp mismatch, bandwidth and margin."""
    low = min(row["gain"][0] for row in rows)
    high = max(row["gain"][1] for row in rows)
    return {
        "gain_min": low, "gain_max": high, "gain_spread": high / low,
        "gain_spread_mismatch": high * max(mismatch) / (low * min(mismatch)),
        "bw_min_mhz": min(row["bandwidth"][0] for row in rows) / 1e6,
        "bw_max_mhz": max(row["bandwidth"][1] for row in rows) / 1e6,
        "pm_min_deg": min(row["margin"] for row in rows),
        "peaking_max_db": max(row["peaking"] for row in rows),
        "step_max_pct": 100 * max((row["step"] for row in rows if np.isfinite(row["step"])), default=float("nan")),
        "settle_max_ns": 1e9 * max((row["settle"] for row in rows if np.isfinite(row["settle"])),
                                   default=float("nan")),
    }


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(arguments):
    parser = argparse.ArgumentParser(description="loop gain spread over ring tables")
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--lpf", default=str(ring_tables.sim.ROOT / "spice/lpf.sp"))
    parser.add_argument("--icp", default="100,100,100", help="Icp in uA for N = 16, 20, 24")
    parser.add_argument("--window", help="vlo,vhi as shares of vdd, in place of 0.30,0.60")
    parser.add_argument("--derive", action="store_true", help="also place a filter for the measured spread")
    parser.add_argument("--output", help="also write the report to this file, headed by the command")
    options = parser.parse_args(arguments)
    report = []

    def say(text):
        print(text, flush=True)
        report.append(text)

    currents = [float(item) * 1e-6 for item in options.icp.split(",")]
    if len(currents) != 3:
        raise LoopError("--icp needs three currents")
    icp = dict(zip(sorted(ICP), currents))
    filter_ = filter_values(options.lpf)
    tables = [ring_tables.read(path) for path in options.tables]
    say(f"filter R1 {filter_[0]:.4g} ohm, C1 {filter_[1]:.4g} F, C2 {filter_[2]:.4g} F; "
          f"Icp {', '.join(f'{n}: {value * 1e6:g} uA' for n, value in icp.items())}")
    for table in tables:
        say(f"table {table.corner}: {table.ring}, {table.temp:g} C, {table.codes.size} codes, "
              f"{table.volts.size} vctrl points")

    # each corner and N over its bands
    shares = [float(share) for share in options.window.split(",")] if options.window else None
    if shares is not None and (len(shares) != 2 or not 0 < shares[0] < shares[1] < 1):
        raise LoopError(f"--window needs two rising shares of vdd: {options.window}")
    rows = spread(tables, icp, filter_, shares=shares)
    say(f"{'corner':6} {'N':>3} {'codes':>9} {'vctrl mV':>11} {'Kvco GHz/V':>11} {'Kvco/f 1/V':>11} "
          f"{'gain uA.GHz/V':>14} {'bw MHz':>12} {'pm deg':>7} {'peak dB':>8} {'step %':>7} {'settle ns':>9}")
    for row in rows:
        say(f"{row['corner']:6} {row['n']:3d} {min(row['codes']):4d}-{max(row['codes']):<4d} "
              f"{row['vctrl'][0] * 1e3:5.0f}-{row['vctrl'][1] * 1e3:<5.0f} "
              f"{row['kvco'][0] / 1e9:5.2f}-{row['kvco'][1] / 1e9:<5.2f} "
              f"{row['relative'][0]:5.3f}-{row['relative'][1]:<5.3f} "
              f"{row['gain'][0] * 1e-3:6.2f}-{row['gain'][1] * 1e-3:<7.2f} "
              f"{row['bandwidth'][0] / 1e6:5.2f}-{row['bandwidth'][1] / 1e6:<6.2f} "
              f"{row['margin']:7.2f} {row['peaking']:8.2f} {100 * row['step']:7.2f} {1e9 * row['settle']:9.0f}")

    figures = summary(rows)
    for name in ("gain_spread", "gain_spread_mismatch", "bw_min_mhz", "bw_max_mhz", "pm_min_deg",
                 "peaking_max_db", "step_max_pct", "settle_max_ns"):
        say(f"{name} = {figures[name]:.4g}")

    # filter for the measured spread, Icp mismatch and R*C products at their extremes
    if options.derive:
        low = figures["gain_min"] * min(ICP_MISMATCH)
        high = figures["gain_max"] * max(ICP_MISMATCH)
        step = figures["step_max_pct"] / 100
        placed = derive(low, high, icp[20], 20, step=step if np.isfinite(step) else None)
        r, c1, c2 = placed["filter"]
        say(f"derived filter R1 {r:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F")
        for name in ("bw_min_hz", "bw_max_hz"):
            say(f"derived_{name[:-3]}_mhz = {placed[name] / 1e6:.4g}")
        say(f"derived_pm_min_deg = {placed['pm_min_deg']:.4g}")
        say(f"derived_settle_ns = {placed['settle_s'] * 1e9:.4g}")
    say(f"cpu_min = {cpu_minutes():.3f}")
    if options.output:
        command = " ".join(["python3 benches/loop_gain.py"] + list(arguments))
        Path(options.output).write_text(f"# generated by {command}\n" + "\n".join(report) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
