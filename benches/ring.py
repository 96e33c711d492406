#!/usr/bin/env python3
"""Ring bench"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

RING_CELLS = ["ring", "prescaler", "dcc_input"]
WINDOW_CELLS = ["window", "bias"]
KIT = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
SEEDS = blocks.SEEDS
CODES = 64
BITS = 6
RANGE_HZ = (4.0e9, 6.0e9)
SUPPLY_HZ = 6.0e9
SUPPLY_STEP = 10e-3

# nominal ladder taps, as shares of vdd, around which the trip points are searched
LADDER = (0.30, 0.60)

# Trip-point run. The comparators are clocked at 1 GHz, four times the reference, to shorten
# the run: at tt 25 C every seed's trip points from a 250 MHz run agreed with these within the
# 3 mV ramp step.
CLOCK_PERIOD = 1e-9
BIAS_SETTLE = 12e-9
RAMP_SPAN = 36e-3
RAMP_STEP = 3e-3
JUMP_SETTLE = 8e-9
READ_AHEAD = 0.1
UNDECIDED = 6e-3
WINDOW_STEPS = ("5p", "4p")

# code steps
EDGE = 20e-12
SUPPLY_RAMP = 100e-12
EN_RISE = 300e-12
RING_START = 1.2e-9
BIT_DELAY = 60e-12
MEASURED_CYCLES = 3
ALIGNMENT = 0.7
MARGIN = 0.03

# cycles to settle after a step that changes 1, 2, 3 or 4, or more bits
SETTLE_CYCLES = (0.5, 1.0, 1.5, 2.5)

# At 45 steps a cycle the interpolated crossings move a two-cycle group by up to 0.25% in
# settled steps, so the groups must agree within 0.4%.
SETTLED = 4e-3

# The linear tail's node takes about 4 ns to settle within 0.01% after a code step
# (doc/loop_gain.md, Ring tail), so a step that has not settled is given this much more and
# is run again after the step before it, up to ATTEMPTS runs in all. With 2 ns and two runs,
# a step at tt and 125 C still moved 0.56% in its second run. The codes run gives it at once
# to the step that changes every bit (31 to 32), which had not settled at ss 125 C.
TAIL_SETTLE = 4e-9
ATTEMPTS = 3

# Ring runs take STEPS_PER_CYCLE steps in the fastest cycle, up to LONGEST_STEP. Larger steps
# stop ngspice with "timestep too small" at a kit inverter's node, and a run that stops so is
# repeated at a FINER_STEP share of its step.
STEPS_PER_CYCLE = 45
LONGEST_STEP = 3e-12
FINER_STEP = 0.8
PILOT_STEPS = (2.5e-12, 2e-12)

# The slower codes run on their own at LONGEST_STEP where that saves SPLIT_SAVING of the
# codes run's time points. The faster codes' run starts from the supply ramp and a lead-in
# step, and a split moves each code's read by up to 0.1%, as the code steps meet the ring at
# other phases, so a split that saves less is not made.
SPLIT_SAVING = 0.10

# Pilot codes, whose periods size every later step. The period is close to linear in the code
# on either side of the top bit. A step that still gets too few crossings is run again once, at
# LONGER times its length.
PILOT_CODES = (0, 31, 32, 63)
LONGER = 1.5

# Conservative first periods for the pilot alone: the slowest top band at any corner and
# a band step no wider than 6%.
SLOWEST_TOP_HZ = 4.5e9
WIDEST_STEP = 0.06

# the top band at the high trip point may run this much faster than at the low one
FASTER_AT_HIGH = 0.10

# vctrl is held through the loop filter's R and C2 values as its source impedance
HOLD_R = "{3k*rscale}"
HOLD_C = "{1.2p*cscale}"

# The logic's input gate on hi and lo, an INVx1_ASAP7_75t_R (0.62 fF at its input in the kit's
# typical Liberty), is a capacitor here: it cannot move a trip point, and the run is long.
LOGIC_LOAD = "0.6f"

# the counter's clock input, 1.0 fF from a tt run of the counter alone, stands in for it
COUNTER_LOAD = "1f"


class RingError(measure.MeasurementError):
    pass


class UnsettledError(RingError):
    pass


class ShortStepError(RingError):
    pass


def say(text):
    print(f"ring: {text}", file=sys.stderr, flush=True)


# measurement

def trip_point(time, vctrl, clock, flag, vdd, start, stop, rising, undecided=UNDECIDED):
    """vctrl at which a comparator's flag changes over a rising ramp, sampled at the falling
    clock edges between start and stop.

    rising is True for a flag that goes high as vctrl rises (hi) and False for one that goes
    low (lo). Each decision is read just before the next sample, and the trip point is the
    midpoint of the last sample of the old state and the first of the new. A flag that is
    not a logic level, never changes, or changes back over more than `undecided` volts raises.
    """
    time, vctrl = measure._check(time, vctrl)
    _, clock = measure._check(time, clock)
    _, flag = measure._check(time, flag)
    samples = measure.crossings(time, clock, vdd / 2, rising=False)
    samples = samples[(samples >= start) & (samples <= stop)]
    if samples.size < 4:
        raise RingError(f"{samples.size} clock samples between {start:.4g} and {stop:.4g} s")
    reads = samples[1:] - READ_AHEAD * np.diff(samples)
    volts = np.interp(samples[:-1], time, vctrl)
    levels = np.interp(reads, time, flag)
    if np.any(np.abs(levels - vdd / 2) < 0.25 * vdd):
        raise RingError("the flag is not at a logic level at a read")
    if np.any(np.diff(volts) <= 0):
        raise RingError("vctrl does not rise from sample to sample")
    changed = levels > vdd / 2 if rising else levels < vdd / 2
    if changed[0] or not changed[-1]:
        raise RingError(f"the flag does not change between {volts[0]:.4f} and {volts[-1]:.4f} V")
    last_old = np.nonzero(~changed)[0][-1]
    first_new = np.nonzero(changed)[0][0]
    low, high = sorted((volts[last_old], volts[first_new]))
    if first_new < last_old and high - low > undecided:
        raise RingError(f"the flag changes back and forth from {low:.4f} to {high:.4f} V")
    return float((low + high) / 2)


def narrowest(lows, highs):
    """The narrowest window over seeds: the highest low trip point and the lowest high one."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.size == 0 or lows.shape != highs.shape or not np.all(np.isfinite(lows) & np.isfinite(highs)):
        raise RingError("trip points missing or not finite")
    low, high = float(lows.max()), float(highs.min())
    if high <= low:
        raise RingError(f"the window is closed: low trip {low:.4f} V, high trip {high:.4f} V")
    return low, high


def step_frequency(rising, falling, begin, end, settle, settled=SETTLED):
    """Frequency over the last three cycles of a code step, from its output crossings.

    Crossings earlier than begin + settle are not used. Of the two polarities, the one whose
    last four crossings in the step end later is taken. Its first two cycles and its last
    two form two groups, whose periods must agree within `settled`, else UnsettledError is
    raised. Each group holds one cycle of either phase of the prescaler's load, so its
    alternation cancels in both the check and the frequency.
    """
    best = None
    for name, edges in (("rising", rising), ("falling", falling)):
        edges = measure._edges(edges, name)
        inside = edges[(edges >= begin + settle) & (edges <= end)]
        if inside.size >= 4 and (best is None or inside[-1] > best[-1]):
            best = inside[-4:]
    if best is None:
        raise ShortStepError(f"fewer than four crossings of either polarity in the step from {begin:.4g} s")
    earlier = best[2] - best[0]
    later = best[3] - best[1]
    if abs(later / earlier - 1) > settled:
        raise UnsettledError(f"step from {begin:.4g} s: period moved {100 * (later / earlier - 1):+.3f}% "
                             f"between its last two groups of two cycles")
    return float(4 / (earlier + later))


def _curves(codes, low, high):
    codes = np.asarray(codes)
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or low.shape != codes.shape or high.shape != codes.shape:
        raise RingError("codes and frequencies must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0) or np.any(high <= 0):
        raise RingError("a frequency is missing or not positive")
    if np.any(np.diff(codes) != 1):
        raise RingError("codes must run one by one")
    return codes, low, high


def pair_overlaps(codes, low, high, span=RANGE_HZ):
    """Overlap in percent of each adjacent band pair that touches the span, by lower code.

    Band k covers f_low[k] to f_high[k], its frequencies at the low and high trip points.
    The overlap of bands k and k + 1 is 100·(f_high[k] / f_low[k + 1] - 1), negative for a
    gap. A pair counts when either band reaches into the span. A pair whose frequency does
    not rise with the code at either trip point, or a band whose frequency does not rise
    with vctrl, counts as no overlap (0%) if its formula gives more.
    """
    codes, low, high = _curves(codes, low, high)
    result = {}
    for index in range(codes.size - 1):
        touches = [min(low[k], high[k]) <= span[1] and max(low[k], high[k]) >= span[0]
                   for k in (index, index + 1)]
        if not any(touches):
            continue
        value = 100 * (high[index] / low[index + 1] - 1)
        rising = (low[index + 1] > low[index] and high[index + 1] > high[index]
                  and high[index] > low[index] and high[index + 1] > low[index + 1])
        result[int(codes[index])] = value if rising else min(value, 0.0)
    return result


def least_overlap(codes, low, high, span=RANGE_HZ):
    """The least pair overlap in percent and the lower code of that pair."""
    overlaps = pair_overlaps(codes, low, high, span)
    if not overlaps:
        raise RingError(f"no band reaches into {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    code = min(overlaps, key=overlaps.get)
    return overlaps[code], code


def band_holding(codes, low, high, vlow, vhigh, target=SUPPLY_HZ):
    """The band that holds the target nearest the middle of the window, and the vctrl at which
    it does, by linear interpolation between the trip points, as (code, vctrl)."""
    codes, low, high = _curves(codes, low, high)
    best = None
    for code, slow, fast in zip(codes, low, high):
        if slow < target <= fast:
            share = (target - slow) / (fast - slow)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (int(code), share)
    if best is None:
        raise RingError(f"no band holds {target / 1e9:g} GHz inside the window")
    return best[0], float(vlow + best[1] * (vhigh - vlow))


def supply_sensitivity(plus, minus, step=SUPPLY_STEP):
    """df/dvdd in MHz per 10 mV from the frequencies at vdd + step and vdd - step."""
    if not (np.isfinite(plus) and np.isfinite(minus)) or plus <= 0 or minus <= 0 or step <= 0:
        raise RingError("supply frequencies missing or not positive")
    return float((plus - minus) / (2 * step) * 10e-3 / 1e6)


def estimate_periods(pilot_codes, pilot_hz, codes=range(CODES)):
    """Periods of every code, linear in the code between the pilot codes."""
    pilot_codes = np.asarray(pilot_codes, dtype=float)
    pilot_hz = np.asarray(pilot_hz, dtype=float)
    if pilot_codes.size < 2 or pilot_codes.shape != pilot_hz.shape or np.any(pilot_hz <= 0):
        raise RingError("the pilot needs two or more codes with positive frequencies")
    order = np.argsort(pilot_codes)
    return np.interp(np.asarray(codes, dtype=float), pilot_codes[order], 1 / pilot_hz[order])


# decks

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def levels(values, segments):
    """PWL points holding each value over its segment, with EDGE-long steps between."""
    points = []
    for index, (value, (begin, end)) in enumerate(zip(values, segments)):
        points.append((begin + (EDGE if index else 0.0), value))
        points.append((end, value))
    return points


def settle_cycles(codes):
    """Cycles left to settle after each step, longer where many bits change at once."""
    changed = [BITS] + [bin(earlier ^ later).count("1") for earlier, later in zip(codes, codes[1:])]
    return [SETTLE_CYCLES[0] if bits == 1 else SETTLE_CYCLES[1] if bits == 2
            else SETTLE_CYCLES[2] if bits <= 4 else SETTLE_CYCLES[3] for bits in changed]


def schedule(codes, periods, first=RING_START, wide=False, extra=None):
    """Begin, end and settling time of each code step: settle, wait for the first crossing of
    either polarity, then three cycles, every cycle estimated at its period and MARGIN."""
    segments = []
    time = first
    cycles_each = [SETTLE_CYCLES[-1]] * len(codes) if wide else settle_cycles(codes)
    extra = np.zeros(len(codes)) if extra is None else extra
    for cycles, period, added in zip(cycles_each, periods, extra):
        settle = BIT_DELAY + cycles * period * (1 + MARGIN) + added
        length = settle + (MEASURED_CYCLES + ALIGNMENT) * period * (1 + MARGIN)
        segments.append((time, time + length, settle))
        time += length
    return segments


def ring_steps(fastest_period):
    """Maximum steps to try for a ring run whose fastest cycle is about fastest_period."""
    step = min(LONGEST_STEP, fastest_period / STEPS_PER_CYCLE)
    return (step, step * FINER_STEP)


def split_point(codes, periods, extra):
    """The first code of the faster run, or None to run every code at once."""
    codes, periods, extra = list(codes), np.asarray(periods, dtype=float), np.asarray(extra, dtype=float)
    fastest = periods / (1 + FASTER_AT_HIGH)
    allowed = fastest / STEPS_PER_CYCLE >= LONGEST_STEP
    if allowed.all() or not allowed[0]:
        return None
    split = int(np.argmin(allowed))
    fine = ring_steps(fastest.min())[0]
    whole = schedule(codes, periods, extra=extra)[-1][1] / fine
    slow = schedule(codes[:split], periods[:split], extra=extra[:split])[-1][1] / LONGEST_STEP
    lead = np.concatenate(([extra[split - 1] + TAIL_SETTLE], extra[split:]))
    fast = schedule(codes[split - 1:], periods[split - 1:], extra=lead)[-1][1] / fine
    return split if slow + fast <= (1 - SPLIT_SAVING) * whole else None


def run_steps(build, folder, name, steps):
    """Run the deck that build(max_step) gives at each step in turn, until one does not stop
    with "timestep too small"; returns its log."""
    steps = [step if isinstance(step, str) else f"{step * 1e12:.2f}p" for step in steps]
    log = Path(folder) / f"{name}.log"
    for index, step in enumerate(steps):
        try:
            return sim.run(build(step), folder, name)
        except sim.SimulationError:
            text = log.read_text(errors="replace") if log.exists() else ""
            stopped = re.search(r"timestep too small(?:; time = ([-+0-9.eE]+))?", text, re.IGNORECASE)
            if not stopped or index == len(steps) - 1:
                raise
            at = f" at {float(stopped.group(1)) * 1e9:.2f} ns" if stopped.group(1) else ""
            say(f"{name}: timestep too small{at} at a {step} maximum step, run again at {steps[index + 1]}")


def ring_body(rings, codes, segments, supply=None, output="", max_step="2p"):
    """Rings held at their vctrl, each with its own loads, sharing the code drivers.

    rings maps a name to its vctrl. supply, if given, holds a vdd offset for each segment.
    """
    stop = segments[-1][1]
    if supply is None:
        vdd = f"PWL(0 0 {SUPPLY_RAMP:.4g} {{vdd}})"
    else:
        points = [(0.0, 0)] + [(max(time, SUPPLY_RAMP), f"{{vdd{offset:+.6g}}}")
                               for time, offset in levels(supply, [(0.0, segments[0][0])] + segments[1:])]
        vdd = pwl(points)
    lines = [
        "* supply, with the kit cells' first operating point avoided by a ramp from zero",
        f"Vdd vdd 0 {vdd}",
        "",
        "* en and the band bits through kit inverters, as from the logic, the two widest bits through INVx2",
        f"Ven en_n 0 PWL(0 {{vdd}} {EN_RISE:.4g} {{vdd}} {EN_RISE + EDGE:.4g} 0)",
        "Xen 0 vdd en_n en INVx1_ASAP7_75t_R",
        "Cw_en en 0 {cwire}",
    ]
    for bit in range(BITS):
        values = ["0" if (code >> bit) & 1 else "{vdd}" for code in codes]
        lines += [f"Vb{bit} b{bit}_n 0 {pwl(levels(values, [(0.0, segments[0][1])] + segments[1:]))}",
                  f"Xb{bit} 0 vdd b{bit}_n b{bit} {'INVx2' if bit >= BITS - 2 else 'INVx1'}_ASAP7_75t_R",
                  f"Cw_b{bit} b{bit} 0 {{cwire}}"]
    lines += ["", "* the corrector's control, from its amplifier",
              "Vcon vcon_source 0 DC {vdd/2}", "Rcon vcon_source vcon 10k", "Cw_vcon vcon 0 {cwire}"]
    start = []
    for name, vctrl in rings.items():
        lines += [
            "",
            f"* ring held at {vctrl:.4f} V, with the prescaler and the corrector's input as loads",
            f"Vhold_{name} hold_{name} 0 DC {vctrl:.6f}",
            f"Rhold_{name} hold_{name} vctrl_{name} {HOLD_R}",
            f"Chold_{name} vctrl_{name} 0 {HOLD_C}",
            f"Xring_{name} vctrl_{name} b0 b1 b2 b3 b4 b5 en out_{name} vdd 0 ring",
            f"Xprescaler_{name} out_{name} 0 prescaled_{name} vdd 0 prescaler",
            f"Ccounter_{name} prescaled_{name} 0 {COUNTER_LOAD}",
            f"Xdcc_input_{name} out_{name} vcon en pulse_{name} vdd 0 dcc_input",
        ]
        lines += [f"Cw_{net}_{name} {net}_{name} 0 {{cwire}}" for net in ("vctrl", "out", "prescaled", "pulse")]
        start.append(f"v(vctrl_{name})={vctrl:.6f}")
    lines += [
        "",
        f".ic {' '.join(start)}",
        ".options method=trap rshunt=1e12",
        f".tran 1p {stop:.6g} 0 {max_step} uic",
        ".control",
        "run",
        output,
        "rusage all",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def wrdata(name, probes):
    return "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n" + f"wrdata {name}.txt " + " ".join(probes)


def waves(folder, name, probes):
    """The run's columns by probe, less any point that repeats the time of the one before."""
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    if len(data) != len(probes) + 1:
        raise RingError(f"{name}: {len(data)} columns, {len(probes) + 1} expected")
    columns = list(data.values())
    keep = np.concatenate(([True], np.diff(columns[0]) != 0))
    return dict(zip(["time"] + probes, (column[keep] for column in columns)))


def rerun_order(indices):
    """Steps to run again, as a list of (index, measured). Each group of neighbours is led in
    by the step before it, so that its first step makes the same code change as before."""
    order = []
    for index in sorted(set(indices)):
        if index > 0 and (not order or order[-1][0] != index - 1):
            order.append((index - 1, False))
        if order and order[-1][0] == index:
            order[-1] = (index, True)
        else:
            order.append((index, True))
    return order


def every_bit(codes):
    """Settling added up front to each step: TAIL_SETTLE where a step changes every bit."""
    return np.array([0.0] + [TAIL_SETTLE if earlier ^ later == CODES - 1 else 0.0
                             for earlier, later in zip(codes, codes[1:])])


def run_codes(folder, name, rings, codes, periods, steps, supply=None, extra=None, lead_in=False):
    """Frequency of every ring at every step, as {ring: array}.

    extra holds settling added to each step from the first run. With lead_in, the first step
    only leads into the second and is left out of the result. Steps too short for their
    crossings are lengthened LONGER times, steps that had not settled get TAIL_SETTLE more,
    and those steps alone are run again, each after the step before it, up to ATTEMPTS runs
    in all.
    """
    periods = np.array(periods, dtype=float)
    extra = np.zeros(len(codes)) if extra is None else np.array(extra, dtype=float)
    result = {ring: np.full(len(codes), np.nan) for ring in rings}
    order = [(index, index > 0 or not lead_in) for index in range(len(codes))]
    probes = [f"v(out_{ring})" for ring in rings]
    vdd = sim.corner_value("vdd")
    for attempt in range(ATTEMPTS):
        last = attempt == ATTEMPTS - 1
        deck = name if attempt == 0 else f"{name}_rerun{attempt}"
        indices = [index for index, _ in order]
        # settle each lead-in for the tail too, so that the step after it starts settled
        added = [extra[index] + (0.0 if measured else TAIL_SETTLE) for index, measured in order]
        segments = schedule([codes[index] for index in indices], periods[indices],
                            wide=supply is not None, extra=added)
        bounds = [(begin, end) for begin, end, _ in segments]
        offsets = None if supply is None else [supply[index] for index in indices]

        def build(step):
            body = ring_body(rings, [codes[index] for index in indices], bounds, offsets,
                             wrdata(deck, probes), step)
            return sim.deck(f"Recolo ring bench, {deck}", body, RING_CELLS + KIT)

        say(f"{deck}: {len(indices)} steps, {segments[-1][1] * 1e9:.1f} ns")
        run_steps(build, folder, deck, steps)
        data = waves(folder, deck, probes)
        time = data["time"]
        short, unsettled = set(), set()
        for ring in rings:
            rising = measure.crossings(time, data[f"v(out_{ring})"], vdd / 2)
            falling = measure.crossings(time, data[f"v(out_{ring})"], vdd / 2, rising=False)
            for (index, measured), (begin, end, settle) in zip(order, segments):
                if not measured:
                    continue
                try:
                    result[ring][index] = step_frequency(rising, falling, begin, end, settle)
                except ShortStepError:
                    if last:
                        raise
                    short.add(index)
                except UnsettledError as error:
                    if last:
                        raise
                    say(f"{deck}: {error}")
                    unsettled.add(index)
        if not short and not unsettled:
            return {ring: values[1:] if lead_in else values for ring, values in result.items()}
        if short:
            say(f"{deck}: codes {sorted(int(codes[index]) for index in short)} had too few crossings, "
                f"run again with those steps {LONGER} times as long")
            periods[sorted(short)] *= LONGER
        if unsettled:
            say(f"{deck}: codes {sorted(int(codes[index]) for index in unsettled)} had not settled, "
                f"run again with {TAIL_SETTLE * 1e9:.0f} ns more settling on those steps")
            extra[sorted(unsettled)] += TAIL_SETTLE
        order = rerun_order(short | unsettled)


def window_body(cells, seeds, ramp, stop, output, max_step=WINDOW_STEPS[-1]):
    """The bias and one window a seed on vctrl, clocked through a kit inverter."""
    lines = [
        "* supply and enable",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.4g} {{vdd}})",
        f"Vbias bias_n 0 PWL(0 {{vdd}} {EN_RISE:.4g} {{vdd}} {EN_RISE + EDGE:.4g} 0)",
        "Xbias_en 0 vdd bias_n bias_en INVx2_ASAP7_75t_R",
        "",
        "* sampling clock, each comparator deciding after its falling edge",
        f"Vclock clock_n 0 PULSE(0 {{vdd}} {CLOCK_PERIOD / 2:.4g} {EDGE:.4g} {EDGE:.4g} "
        f"{CLOCK_PERIOD / 2 - EDGE:.4g} {CLOCK_PERIOD:.4g})",
        "Xclock 0 vdd clock_n clock INVx2_ASAP7_75t_R",
        "",
        "* vctrl ramp through the loop filter's R and C2 values",
        f"Vramp ramp 0 {pwl(ramp)}",
        f"Rhold ramp vctrl {HOLD_R}",
        f"Chold vctrl 0 {HOLD_C}",
        "",
        "* bias, its unit currents sunk from vdd as into the pumps' mirrors",
        "Xbias bias_en vdd vdd vlo vmid vhi vdd 0 bias",
    ]
    for seed in seeds:
        lines += [f"Xwindow_{seed} vctrl vlo vhi clock bias_en hi_{seed} lo_{seed} vdd 0 window_seed{seed}",
                  f"Clogic_hi_{seed} hi_{seed} 0 {LOGIC_LOAD}",
                  f"Clogic_lo_{seed} lo_{seed} 0 {LOGIC_LOAD}"]
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("bias_en", "clock", "vctrl", "vlo", "vmid", "vhi")]
    lines += [
        "",
        f".ic v(vctrl)={ramp[0][1]:.6f}",
        ".options method=trap rshunt=1e12",
        f".tran 1p {stop:.6g} 0 {max_step} uic",
        ".control",
        "run",
        output,
        "rusage all",
        ".endc",
    ]
    return cells + "\n" + "\n".join(lines) + "\n"


def seeded_windows(seeds, sigma):
    """The bench's cells less the window, and one window subcircuit per seed, renamed."""
    text = sim.netlist(WINDOW_CELLS + KIT)
    copies = []
    for seed in seeds:
        seeded = sim.subcircuits(sim.mismatch(text, seed, sigma, ["window"]))["window"]
        first, rest = seeded.split("\n", 1)
        words = first.split()
        words[1] = f"window_seed{seed}"
        copies.append(" ".join(words) + "\n" + rest)
    return sim.without(text, ["window"]) + "\n" + "\n".join(copies)


def ramp_plan(vdd):
    """vctrl points of the two ramps and the time span of each, as (points, spans)."""
    rate = RAMP_STEP / CLOCK_PERIOD
    length = 2 * RAMP_SPAN / rate
    points, spans = [], []
    time = BIAS_SETTLE
    for share in LADDER:
        centre = share * vdd
        if points:
            points.append((time + 1e-9, f"{centre - RAMP_SPAN:.6f}"))
            time += JUMP_SETTLE
        else:
            points.append((0.0, f"{centre - RAMP_SPAN:.6f}"))
        points.append((time, f"{centre - RAMP_SPAN:.6f}"))
        points.append((time + length, f"{centre + RAMP_SPAN:.6f}"))
        spans.append((time + CLOCK_PERIOD, time + length))
        time += length
    return points, spans


def trip_points(folder, sigma):
    """Low and high trip points of the window under each seed, as two arrays, and the taps."""
    vdd = sim.corner_value("vdd")
    points, spans = ramp_plan(vdd)
    stop = spans[-1][1] + CLOCK_PERIOD
    probes = ["v(clock)", "v(vctrl)", "v(vlo)", "v(vhi)"]
    probes += [f"v({flag}_{seed})" for seed in SEEDS for flag in ("lo", "hi")]
    cells = seeded_windows(SEEDS, sigma)
    ramp = [(time, float(value)) for time, value in points]

    def build(step):
        body = window_body(cells, SEEDS, ramp, stop, wrdata("window", probes), step)
        return "\n".join(["* Recolo ring bench, window trip points", sim.header(), body, ".end\n"])

    say(f"window trip points, {len(SEEDS)} seeds at {sigma * 1e3:g} mV, {stop * 1e9:.0f} ns")
    run_steps(build, folder, "window", WINDOW_STEPS)
    data = waves(folder, "window", probes)
    lows, highs = [], []
    for seed in SEEDS:
        lows.append(trip_point(data["time"], data["v(vctrl)"], data["v(clock)"], data[f"v(lo_{seed})"],
                               vdd, *spans[0], rising=False))
        highs.append(trip_point(data["time"], data["v(vctrl)"], data["v(clock)"], data[f"v(hi_{seed})"],
                                vdd, *spans[1], rising=True))
        say(f"seed {seed}: trip points {lows[-1] * 1e3:.2f} and {highs[-1] * 1e3:.2f} mV")
    taps = [float(np.interp(spans[index][1], data["time"], data[probe]))
            for index, probe in enumerate(("v(vlo)", "v(vhi)"))]
    return np.array(lows), np.array(highs), taps


# table and plot

def write_table(path, corner, vdd, temp, volts, codes, columns):
    header = (f"ring tuning, {corner}, vdd {vdd:g} V, {temp:g} C, window under {len(SEEDS)} seeds\n"
              f"code, then frequency in Hz at vctrl = {', '.join(f'{value:.4f}' for value in volts)} V\n"
              f"generated by benches/ring.py")
    np.savetxt(path, np.column_stack([codes] + list(columns)), fmt=["%d"] + ["%.6e"] * len(columns),
               header=header)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description="Recolo ring bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(sim.ROOT / "build/ring")))
    parser.add_argument("--plot", default=os.environ.get("RECOLO_TUNING_PLOT"),
                        help="also draw the tuning curves into this PNG")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("RECOLO_CORNER", "tt")
    vdd = sim.corner_value("vdd")
    temp = sim.corner_value("temp")
    sigma = sim.corner_value("vt_sigma")
    figures = {"vt_sigma_mv": sigma * 1e3}

    # trip points under the four seeds, narrowest window
    lows, highs, taps = trip_points(folder, sigma)
    low, high = narrowest(lows, highs)
    figures.update({"vlo_mv": taps[0] * 1e3, "vhi_mv": taps[1] * 1e3,
                    "trip_low_mv": low * 1e3, "trip_high_mv": high * 1e3,
                    "window_mv": (high - low) * 1e3})

    # pilot codes at the low trip point size the steps
    pilot_periods = [(1 + WIDEST_STEP * (CODES - 1 - code)) / SLOWEST_TOP_HZ for code in PILOT_CODES]
    pilot = run_codes(folder, "pilot", {"low": low}, list(PILOT_CODES), pilot_periods, PILOT_STEPS)["low"]
    periods = estimate_periods(PILOT_CODES, pilot)

    # every code at both trip points, the slower codes on their own where that pays
    codes = np.arange(CODES)
    rings = {"low": low, "high": high}
    extra = every_bit(list(codes))
    fine = ring_steps(periods.min() / (1 + FASTER_AT_HIGH))
    split = split_point(codes, periods, extra)
    if split is None:
        curves = run_codes(folder, "codes", rings, list(codes), periods, fine, extra=extra)
    else:
        say(f"codes 0 to {split - 1} at {LONGEST_STEP * 1e12:.1f} ps, {split} to {CODES - 1} "
            f"at {fine[0] * 1e12:.2f} ps after a lead-in at code {split - 1}")
        with ThreadPoolExecutor(2) as pool:
            slow = pool.submit(run_codes, folder, "codes_slow", rings, list(codes[:split]), periods[:split],
                               (LONGEST_STEP, LONGEST_STEP * FINER_STEP), extra=extra[:split])
            fast = pool.submit(run_codes, folder, "codes_fast", rings, list(codes[split - 1:]),
                               periods[split - 1:], fine, extra=extra[split - 1:], lead_in=True)
            parts = slow.result(), fast.result()
        curves = {ring: np.concatenate([part[ring] for part in parts]) for ring in rings}
    f_low, f_high = curves["low"], curves["high"]
    overlap, pair = least_overlap(codes, f_low, f_high)
    figures.update({"f_low_ghz": f_low.min() / 1e9, "f_high_ghz": f_high.max() / 1e9,
                    "overlap_pct": overlap, "overlap_code": pair, "split_code": CODES if split is None else split})

    table = folder / f"ring_tuning_{corner}_{temp:g}.txt"
    write_table(table, corner, vdd, temp, (low, high), codes, (f_low, f_high))
    say(f"wrote {table}")

    # supply sensitivity of the band holding 6.0 GHz, an extra figure with no row
    try:
        code, vctrl = band_holding(codes, f_low, f_high, low, high)
    except RingError as error:
        print(f"ring: {error}, so there is no supply figure", flush=True)
    else:
        step_period = 1 / SUPPLY_HZ * 1.1
        supply = run_codes(folder, "supply", {"supply": vctrl}, [code] * 3, [step_period] * 3,
                           ring_steps(1 / f_high.max()), supply=[0.0, SUPPLY_STEP, -SUPPLY_STEP])["supply"]
        figures.update({"supply_code": code, "supply_f_ghz": supply[0] / 1e9,
                        "supply_mhz_per_10mv": supply_sensitivity(supply[1], supply[2])})

    figures["cpu_min"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        png = folder / f"ring_tuning_{corner}_{temp:g}.png"
        subprocess.run([sys.executable, str(Path(__file__).resolve().parent / "plot_tuning.py"),
                        str(table), str(png), "--code"], check=True)
        shutil.copyfile(png, args.plot)
        say(f"drew {args.plot}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
