#!/usr/bin/env python3
"""Output path and divider edge noise"""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import corrector  # noqa: E402
import measure  # noqa: E402
import ring_tuning  # noqa: E402
import sim  # noqa: E402
from noise_budget import (F_OUT, F_REF, N, NoiseError, corner_loop, edge_timing, grid, jitter,  # noqa: E402
                          read_noise, shape)

KIT = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
SETTLE_CELLS = ["ring", "prescaler", "counter", "pfd", "dcc_input", "dcc_chain", "outbuf", "dcc_pump",
                "dcc_filter", "dcc_ota", "bias"]
PATH_CELLS = ["ring", "dcc_input", "dcc_chain", "outbuf"]
DIVIDER_CELLS = ["prescaler", "counter"]
INSTANCES = ("xbias", "xring", "xprescaler", "xcounter", "xpfd", "xdcc_input", "xdcc_chain", "xoutbuf",
             "xdcc_pump", "xdcc_filter", "xdcc_ota")
CONTROLS = ("ring_en", "div_rst", "dcc_en", "dcc_eq", "bias_en", "m5", "m6", "ref_buf") + tuple(
    f"b{bit}" for bit in range(6))

# output path, ring buffer to the pins
PARTS = {"ring buffer": ("xring.buf", "ring_out"),
         "dcc_input": ("pulse",),
         "dcc_chain": ("xdcc_chain.square", "chain_p", "chain_n"),
         "outbuf": ("xoutbuf.pre_p", "xoutbuf.pre_n", "clk_p", "clk_n")}
PINS = {"clk_p": ("xring.buf", "ring_out", "pulse", "xdcc_chain.square", "chain_p", "xoutbuf.pre_p", "clk_p"),
        "clk_n": ("xring.buf", "ring_out", "pulse", "xdcc_chain.square", "chain_n", "xoutbuf.pre_n", "clk_n")}
RING_HELD = ("xring.n1", "xring.n2", "xring.n3", "xring.tail")

# feedback path, ring buffer to the PFD's fb input
DIVIDER_CHAIN = ("xring.buf", "ring_out", "xprescaler.y1", "xprescaler.q1", "xprescaler.y2", "prescaled",
                 "xcounter.ya", "xcounter.qa", "xcounter.qab", "fb")
DIVIDER_PARTS = {"ring buffer": ("xring.buf", "ring_out"),
                 "prescaler": ("xprescaler.y1", "xprescaler.q1", "xprescaler.y2", "prescaled"),
                 "counter": ("xcounter.ya", "xcounter.qa", "xcounter.qab", "fb")}

# settling of the closed corrector, times in ns
DIVIDER_NS = 1.0
FIRST_NS = 10.0
MORE_NS = 6.0
SETTLE_RUNS = 10
# The settling runs only bring the corrector to its held duty, which the capture then reads
# at fine steps, so they take 3 ps steps, and a run that stops is taken again at 2 ps.
SETTLE_STEP = "3p"
SETTLE_RETRY_STEP = "2p"
FINAL_NS = 2.0
SETTLED_PCT = 0.1
DUTY_BAND_PCT = 2.0

# A fine step for the run whose levels the noise decks are frozen at; it spans one fb period
# and a little more, so that one whole divider chain lies inside it.
CAPTURE_NS = 1e9 / F_REF + 0.6
CAPTURE_STEP = "0.5p"

# vcon sensitivity: the settled circuit with the input stage's vcon forced either side
SENSITIVITY_NS = 2.0
SENSITIVITY_FROM_NS = 0.8
NUDGE_V = 3e-3

# Each crossing is frozen at points from where its node has left its plateau by this share of
# its swing to where it crosses vdd/2; noise before the node moves is restored by the device
# that holds it.
START_SHARE = 0.1
POINTS_PER_EDGE = 4
FINE = 64
NUDGE_NODE_V = 1e-3
FROZEN_SHUNT = 1e9
# The output path's 80 points take about ten times the dividers' 32 in one deck (150 against
# 15 s at tt in the CI run of bfc164e), so they are split into decks that run side by side.
PATH_DECKS = 4

# noise sweeps, four points a decade up to F_OUT exactly
SWEEP_START = F_OUT / 1e7
PER_DECADE = 4

# The amplifier deck holds vcp and vcn through these, and leaves their noise out.
HOLD_OHMS = 1e9
FIXTURES = ("rdc_p", "rdc_n")


def say(text):
    print(f"output path: {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("RECOLO_CORNER", "tt")


# edge noise

@dataclass
class Crossing:
    node: str
    rising: bool
    time: float
    start: float
    slope: float

    def points(self, count=POINTS_PER_EDGE):
        return np.linspace(self.start, self.time, count)


@dataclass
class EdgeNoise:
    """One crossing's noise: its window, charging current, white density and flicker by frequency."""
    node: str
    rising: bool
    window: float
    current: float
    white: float
    frequency: np.ndarray
    flicker: np.ndarray

    def density(self, f, rate, kind=None):
        """Timing noise density of this crossing (s^2/Hz), sampled rate times a second; kind
        picks the white or flicker part alone."""
        f = np.asarray(f, dtype=float)
        slow = spread(f, self.frequency, self.flicker) if kind != "white" else np.zeros(f.shape)
        white = self.white if kind != "flicker" else 0.0
        return edge_timing(f, slow, white, self.window, self.current, f_ref=rate)

    def variance(self):
        """White timing variance of one crossing (s^2)."""
        return self.white * self.window / (2 * self.current ** 2)


def edge_noise(node, rising, times, spectra, current, rates=None):
    """Noise of one crossing from .noise at its frozen points.

    spectra holds (frequency, {device: (flicker, white)}) at each time in times, and
    current is the current into the node at the crossing. White noise adds in power over
    the window and a device's flicker is one slow current through it, so each device's
    amplitude adds over the window and the devices add in power. White is read at the
    top of the sweep.

    rates, if given, is the node's own conductance over its capacitance at each point:
    charge put on the node at t is left with exp(-integral of the rate from t to the
    crossing). Without it, a pass gate between two held nodes has its channel noise summed
    over the whole window, though it restores their difference within a few ps. chain_n's
    rising edge read 432 fs so at tt, and 115 fs with the decay.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2 or times.size != len(spectra) or np.any(np.diff(times) <= 0):
        raise NoiseError(f"{node}: the points of an edge must rise in time, one spectrum each")
    window = float(times[-1] - times[0])
    if not np.isfinite(current) or current == 0:
        raise NoiseError(f"{node}: no charging current at the crossing")
    if (current > 0) != rising:
        raise NoiseError(f"{node}: a {'rising' if rising else 'falling'} edge with "
                         f"{current * 1e6:.3g} uA into the node")
    frequency = spectra[0][0]
    for found, _ in spectra[1:]:
        if found.shape != frequency.shape or not np.allclose(found, frequency):
            raise NoiseError(f"{node}: the points were swept over other frequencies")

    # weight each moment by what is left of its charge at the crossing
    fine = np.concatenate([np.linspace(begin, end, FINE, endpoint=False)
                           for begin, end in zip(times[:-1], times[1:])] + [times[-1:]])
    if rates is None:
        weight = np.ones(fine.size)
    else:
        rates = np.asarray(rates, dtype=float)
        if rates.shape != times.shape or not np.all(np.isfinite(rates)):
            raise NoiseError(f"{node}: one finite rate is needed at each point")
        rate = np.interp(fine, times, rates)
        steps = 0.5 * (rate[1:] + rate[:-1]) * np.diff(fine)
        weight = np.exp(-np.concatenate((np.cumsum(steps[::-1])[::-1], [0.0])))

    # sum the devices
    names = sorted({name for _, parts in spectra for name in parts})
    white = np.zeros(times.size)
    flicker = np.zeros(frequency.shape)
    for name in names:
        amplitude = np.zeros((times.size, frequency.size))
        for index, (_, parts) in enumerate(spectra):
            if name in parts:
                slow, fast = parts[name]
                white[index] += fast[-1]
                amplitude[index] = np.sqrt(slow)
        flicker += _average(fine, _along(times, amplitude, fine) * weight[:, None]) ** 2
    white = _average(fine, np.interp(fine, times, white) * weight ** 2)
    return EdgeNoise(node, rising, window, float(current), float(white), frequency, flicker)


def _along(times, values, at):
    """Rows of values, one a time, interpolated linearly to other times."""
    index = np.clip(np.searchsorted(times, at, side="right") - 1, 0, times.size - 2)
    share = ((at - times[index]) / (times[index + 1] - times[index]))[:, None]
    return values[index] * (1 - share) + values[index + 1] * share


def _average(times, values):
    """Mean over the window by the trapezoid rule, along the first axis."""
    values = np.asarray(values, dtype=float)
    steps = np.diff(times).reshape((-1,) + (1,) * (values.ndim - 1))
    return np.sum(0.5 * (values[1:] + values[:-1]) * steps, axis=0) / (times[-1] - times[0])


def node_rates(currents, nudged, nudge, slope):
    """The node's own conductance over its capacitance at each point (1/s).

    currents are the currents into the node at each point and nudged the same with the
    node held nudge higher; the capacitance is the crossing's current over its slope.
    """
    currents, nudged = np.asarray(currents, dtype=float), np.asarray(nudged, dtype=float)
    capacitance = currents[-1] / slope
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise NoiseError(f"a current of {currents[-1] * 1e6:.3g} uA into a node slewing at "
                         f"{slope * 1e-9:.3g} V/ns")
    return -(nudged - currents) / nudge / capacitance


def spread(f, frequency, density):
    """A density onto other frequencies, log-log where it is positive."""
    density = np.asarray(density, dtype=float)
    if np.all(density > 0):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))
    return np.interp(np.log(f), np.log(frequency), density)


def pin_density(edges, nodes, f, rate=F_OUT, kind=None):
    """Timing noise density at a pin from the crossings of its path's nodes.

    Both crossings of a node come once a cycle and together sample the pin's phase
    at 2 rate; the rising and falling edge timings of the pin average into that
    phase, so each crossing's own density, sampled at rate, enters at a quarter.
    """
    total = np.zeros(np.shape(f))
    for node in nodes:
        found = {edge.rising: edge for edge in edges if edge.node == node}
        if set(found) != {True, False}:
            raise NoiseError(f"{node} lacks its {'rising' if False in found else 'falling'} crossing")
        total = total + 0.25 * (found[True].density(f, rate, kind) + found[False].density(f, rate, kind))
    return total


def phase_noise(timing, carrier):
    """L(f) (linear, per Hz) of a timing noise density at a carrier."""
    return 0.5 * (2 * np.pi * carrier) ** 2 * np.asarray(timing)


def output_noise(edges, f=None, kind=None):
    """L(f) at the 6.0 GHz output for each pin and part of the output path; kind picks the
    white or flicker part alone."""
    f = grid() if f is None else f
    found = {}
    for pin, path in PINS.items():
        found[pin] = {part: phase_noise(pin_density(edges, [node for node in nodes if node in path], f, F_OUT, kind),
                                        F_OUT)
                      for part, nodes in PARTS.items()}
    return found


def divider_noise(chain, f=None, kind=None):
    """L(f) at the reference frequency, as the PFD sees fb, for each part of the feedback path.

    chain holds one crossing of each node from the ring buffer to fb, the ones that make
    the fb edge the PFD acts on, so each is sampled once a reference period. kind picks
    the white or flicker part alone.
    """
    f = grid() if f is None else f
    found = {}
    for part, nodes in DIVIDER_PARTS.items():
        total = np.zeros(np.shape(f))
        for node in nodes:
            mine = [edge for edge in chain if edge.node == node]
            if len(mine) != 1:
                raise NoiseError(f"the feedback chain has {len(mine)} crossings of {node}")
            total = total + mine[0].density(f, F_REF, kind)
        found[part] = phase_noise(total, F_REF)
    return found


# crossings in the captured waveforms

def plateau_start(time, wave, cross, rising, period, share=START_SHARE):
    """Where a node left its plateau before a crossing: the last time it was within share of
    its swing from the level it came from."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    before = (time >= cross - period / 2) & (time <= cross)
    after = (time >= cross) & (time <= cross + period / 2)
    if time[0] > cross - period / 2 or time[-1] < cross + period / 2:
        raise measure.MeasurementError(f"the crossing at {cross * 1e9:.4f} ns lies within half a cycle "
                                       "of the run's ends")
    if rising:
        low, high = wave[before].min(), wave[after].max()
        level = low + share * (high - low)
    else:
        high, low = wave[before].max(), wave[after].min()
        level = high - share * (high - low)
    found = measure.crossings(time[before], wave[before], level, rising=rising)
    found = found[found < cross]
    if found.size == 0:
        raise measure.MeasurementError(f"no start of the edge before {cross * 1e9:.4f} ns")
    return float(found[-1])


def pin_crossings(time, waves, nodes, level, period):
    """The last rising and falling crossing of each node that leaves half a cycle after it."""
    end = time[-1] - period / 2
    found = []
    for node in nodes:
        for rising in (True, False):
            times = measure.crossings(time, waves[node], level, rising=rising)
            times = times[(times < end) & (times > time[0] + period / 2)]
            if times.size == 0:
                raise measure.MeasurementError(f"{node} has no {'rising' if rising else 'falling'} crossing")
            found.append(crossing(time, waves[node], node, rising, float(times[-1]), period))
    return found


def chain_crossings(time, waves, chain, level, period):
    """One crossing of each node of a chain: the last rising crossing of its last node, and
    before it each node's last crossing before the next one's, within half a cycle."""
    last = chain[-1]
    rises = measure.crossings(time, waves[last], level, rising=True)
    rises = rises[(rises < time[-1] - period / 2) & (rises > time[0] + 2 * period)]
    if rises.size == 0:
        raise measure.MeasurementError(f"{last} has no rising crossing")
    found = [(last, True, float(rises[-1]))]
    for node in reversed(chain[:-1]):
        later = found[0][2]
        best = None
        for rising in (True, False):
            times = measure.crossings(time, waves[node], level, rising=rising)
            times = times[times < later]
            if times.size and (best is None or times[-1] > best[1]):
                best = (rising, float(times[-1]))
        if best is None or later - best[1] > period / 2:
            raise measure.MeasurementError(f"{node} does not switch within half a cycle before "
                                           f"{found[0][0]} at {later * 1e9:.4f} ns")
        found.insert(0, (node, *best))
    return [crossing(time, waves[node], node, rising, at, period) for node, rising, at in found]


def crossing(time, wave, node, rising, at, period):
    """A crossing with the start of its edge and its slope there."""
    slope = float(np.interp(at, time, np.gradient(wave, time)))
    if (slope > 0) != rising:
        raise measure.MeasurementError(f"{node} slopes the wrong way at its crossing")
    return Crossing(node, rising, at, plateau_start(time, wave, at, rising, period), slope)


# decks

def top_lines(names=INSTANCES):
    """The named instance lines of the analog top, with vss as ground."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice/recolo.sp").read_text())
    found = {}
    for line in text.splitlines():
        word = line.split()
        if word and word[0].lower() in names:
            found[word[0].lower()] = " ".join("0" if token == "vss" else token for token in word)
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"spice/recolo.sp has no {', '.join(missing)}")
    return [found[name] for name in names]


def gate_nodes(text, instances):
    """Flattened names of every net that drives a gate inside the given instance lines.

    A gate on a port takes the instance's net; rails and controls are left out.
    """
    bodies = sim.subcircuits(text)
    found = []
    for line in instances:
        word = line.split()
        instance, cell, nets = word[0].lower(), word[-1].lower(), word[1:-1]
        if cell not in bodies:
            raise NoiseError(f"no {cell} subcircuit in the netlist")
        lines = re.sub(r"\n\+", " ", bodies[cell]).splitlines()
        ports = [token.lower() for token in lines[0].split()[2:] if "=" not in token]
        if len(ports) != len(nets):
            raise NoiseError(f"{instance} has {len(nets)} nets for {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nets))
        for device in lines[1:]:
            token = re.split(r"\s[$;]", device)[0].split()
            if not token or token[0][0] not in "nN":
                continue
            gate = token[2].lower()
            net = mapping.get(gate, f"{instance}.{gate}")
            if net in ("0", "vdd", "vss") or net in CONTROLS or net in found:
                continue
            found.append(net)
    return found


def drivers(levels, vdd):
    lines = []
    for name, level in levels.items():
        lines += sim.control_driver(name, level, vdd)
    return lines


def control_levels(code, first):
    """Every control of the settled run: ring, dividers at N = 24, corrector closed."""
    m5, m6 = blocks.MODES[N]
    levels = {f"b{bit}": (code >> bit) & 1 for bit in range(6)}
    levels.update(ring_en=(0, 1, blocks.RING_ON_NS) if first else 1,
                  div_rst=(1, 0, DIVIDER_NS) if first else 0,
                  dcc_en=1, dcc_eq=0, bias_en=1, m5=m5, m6=m6, ref_buf=0)
    return levels


WIRED = ("ring_out", "prescaled", "fb", "pulse", "chain_p", "chain_n", "clk_p", "clk_n", "vcp", "vcn", "vcon",
         "ibd", "ibn", "up", "upb", "dn", "dnb", "vlo", "vmid", "vhi")


def settle_body(code, vctrl, vdd, stop_ns, start, first, step, probes, output, force=None):
    """Ring, dividers, PFD and the closed corrector with the bias and their loads.

    force, if given, ties the input stage's vcon to a source at that level instead of the
    amplifier, which keeps its own output and load.
    """
    supply = f"PWL(0 0 {blocks.RAMP_NS}n {{vdd}})" if first else "DC {vdd}"
    instances = top_lines()
    if force is not None:
        instances = [re.sub(r"^(Xdcc_input\s+\S+)\s+vcon\s", r"\1 vcon_forced ", line) for line in instances]
        if not any("vcon_forced" in line for line in instances):
            raise NoiseError("the input stage's vcon is not its second port")
    lines = ["* supplies", f"Vdd vdd 0 {supply}", f"Vbench vdd_bench 0 {supply}", "",
             "* controls through kit inverters", *drivers(control_levels(code, first), vdd), "",
             "* vctrl stands for the filter node", f"Vctrl vctrl 0 DC {vctrl:.6f}", ""]
    if force is not None:
        lines += [f"Vforce vcon_forced 0 DC {force:.6f}", ""]
    lines += ["* blocks, as in the analog top", *instances, "",
              "* loads: the pins, the logic on fb, the main pump's diode on ibn",
              "Cload_p clk_p 0 20f", "Cload_n clk_n 0 20f",
              "Xload_fb 0 vdd_bench fb fb_logic INVx1_ASAP7_75t_R",
              "Nibn ibn ibn vdd vdd pmos_rvt l=60n nfin=16",
              *[f"Cw_{net} {net} 0 {{cwire}}" for net in WIRED], "",
              start, "",
              ".options method=trap rshunt=1e12",
              f".tran {stop_ns / 4:.6f}n {stop_ns:.6f}n 0 {step} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output}.txt {' '.join(f'v({probe})' for probe in probes)}"]
    if output.startswith("settle"):
        lines += ["linearize", "set filetype=ascii", f"write {output}_state.raw"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


SOURCE_NODES = {"vdd", "vdd_bench", "vctrl", "vcon_forced"} | {f"{name}_n" for name in CONTROLS}


def end_state(folder, name, stop_ns):
    vectors = sim.read_raw(Path(folder) / f"{name}_state.raw")
    time = vectors.get("time")
    if time is None or abs(time[-1] * 1e9 - stop_ns) > 1e-6 * stop_ns:
        raise sim.SimulationError(f"{name}: the saved state is not at {stop_ns} ns")
    return sim.state(vectors, skip={f"v({node})" for node in SOURCE_NODES} | SOURCE_NODES)


def final_duties(data, vdd, skip):
    found = {}
    for pin in ("clk_p", "clk_n"):
        starts, shares = corrector.cycle_duties(data["time"], data[f"v({pin})"], vdd / 2,
                                                regular_from=data["time"][0] + skip)
        found[pin] = 100 * corrector.final_duty(starts, shares, FINAL_NS * 1e-9)
    return found


def settle_run(folder, name, deck):
    """Run one settling deck at SETTLE_STEP, or at SETTLE_RETRY_STEP if that run stops.

    deck gives the deck's text for a maximum step."""
    return sim.run_steps(deck, folder, name, (SETTLE_STEP, SETTLE_RETRY_STEP), say)


def settle(folder, code, vctrl, vdd):
    """The corrector closed from vcp = vcn at the pump's balance until both duties hold.

    Returns the state at the end and the final duties.
    """
    balance = corrector.pump_balance(folder, corrector.cells_text(), vdd, "pump_balance")
    say(f"start at vcp = vcn = {balance * 1e3:.1f} mV, the pump's balance")
    state = "\n".join(f".ic v({node})={balance:.6f}" for node in ("vcp", "vcn", "xdcc_filter.miller"))
    cells = sim.netlist(SETTLE_CELLS + KIT)
    probes = ("clk_p", "clk_n", "vcp", "vcn", "vcon")
    previous = None
    for index in range(SETTLE_RUNS):
        first = index == 0
        stop = FIRST_NS if first else MORE_NS
        name = f"settle_{index}"
        settle_run(folder, name, lambda step: "\n".join([
            f"* Corrector settling {index}", sim.header(), cells,
            settle_body(code, vctrl, vdd, stop, state, first, step, probes, name), ".end\n"]))
        data = sim.read_wrdata(Path(folder) / f"{name}.txt")
        # The outputs of the first run start late and may glitch on the way; at ff clk_p first
        # toggled 2.7 ns in, so only its last cycles are judged.
        duties = final_duties(data, vdd, (stop - 2 * FINAL_NS) * 1e-9 if first else 0.0)
        state = end_state(folder, name, stop)
        say(f"{name}: clk_p {duties['clk_p']:.3f}%, clk_n {duties['clk_n']:.3f}%, "
            f"vcon {data['v(vcon)'][-1] * 1e3:.1f} mV")
        if previous and all(abs(duties[pin] - previous[pin]) <= SETTLED_PCT for pin in duties):
            break
        previous = duties
    else:
        raise NoiseError(f"the duty still moved by more than {SETTLED_PCT}% after {SETTLE_RUNS} runs")
    if any(abs(value - 50) > DUTY_BAND_PCT for value in duties.values()):
        raise NoiseError(f"the corrector settled at {duties['clk_p']:.2f} and {duties['clk_n']:.2f}%")
    return state, duties


def frozen_deck(title, circuit, held, points, levels, prefix):
    """A circuit with every held node tied to a source, one sensed node's noise at each point.

    points lists (label, sensed node); levels maps every held node to its value at each
    point. The current the devices drive into the sensed node is printed as current_LABEL,
    and as nudged_LABEL with the node held NUDGE_NODE_V higher; each analysis is written
    to PREFIX_LABEL.raw.
    """
    # Every node carries a shunt to ground. With their neighbours held, the dividers' stack
    # nodes between two off devices float, and at ff -40 C the operating point failed at most
    # of the dividers' points with 1 Tohm and at none with 1 Gohm. The shunt adds no noise
    # source, and 1 nS is far below any device that conducts.
    lines = [f"* {title}", *circuit, f".options rshunt={FROZEN_SHUNT:g}"]
    for index, node in enumerate(held):
        lines += [f"Vhold{index} hold{index} 0 {levels[node][0]:.6f}",
                  f"Vsense{index} hold{index} {node} 0",
                  f"Hsense{index} sense{index} 0 Vsense{index} 1"]
    lines += [".control", "set filetype=ascii"]
    for number, (label, node) in enumerate(points):
        lines += [f"alter Vhold{index} dc = {levels[other][number]:.6f}" for index, other in enumerate(held)]
        index = held.index(node)
        level = levels[node][number]
        lines += [f"alter Vhold{index} dc = {level + NUDGE_NODE_V:.6f}", "op",
                  f"let nudged_{label} = -i(Vsense{index})", f"print nudged_{label}",
                  f"alter Vhold{index} dc = {level:.6f}",
                  "op", f"let current_{label} = -i(Vsense{index})", f"print current_{label}",
                  f"noise v(sense{index}) Vdd dec {PER_DECADE} {SWEEP_START:.6g} {F_OUT:.6g} 1",
                  "setplot previous", f"write {prefix}_{label}.raw", "destroy all"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


def path_circuit(code, vctrl, vdd):
    levels = control_levels(code, first=False)
    lines = ["Vdd vdd 0 dc {vdd} ac 1", "Vbench vdd_bench 0 {vdd}",
             *drivers({name: levels[name] for name in levels if name in ("ring_en", "dcc_en") or name[0] == "b"},
                      vdd),
             f"Vctrl vctrl 0 DC {vctrl:.6f}"]
    return lines + top_lines(("xring", "xdcc_input", "xdcc_chain", "xoutbuf"))


def divider_circuit(vdd):
    levels = control_levels(0, first=False)
    lines = ["Vdd vdd 0 dc {vdd} ac 1", "Vbench vdd_bench 0 {vdd}",
             *drivers({name: levels[name] for name in ("div_rst", "m5", "m6")}, vdd)]
    return lines + top_lines(("xprescaler", "xcounter"))


def frozen_points(crossings):
    """(label, node, time) for every point of every crossing."""
    found = []
    for number, crossing in enumerate(crossings):
        for point, time in enumerate(crossing.points()):
            found.append((f"{number}_{point}", crossing.node, float(time)))
    return found


def read_edges(folder, prefix, log, crossings):
    """Each crossing's EdgeNoise from its points' noise files and printed currents."""
    currents = sim.measures(log)
    found = []
    for number, crossing in enumerate(crossings):
        times = crossing.points()
        spectra = [read_noise(Path(folder) / f"{prefix}_{number}_{point}.raw") for point in range(times.size)]
        keys = [f"{kind}_{number}_{point}" for kind in ("current", "nudged") for point in range(times.size)]
        missing = [key for key in keys if key not in currents]
        if missing:
            raise NoiseError(f"the {prefix} run printed no {', '.join(missing)}")
        values = np.array([currents[key] for key in keys]).reshape(2, times.size)
        rates = node_rates(values[0], values[1], NUDGE_NODE_V, crossing.slope)
        found.append(edge_noise(crossing.node, crossing.rising, times, spectra, values[0][-1], rates))
    return found


def run_frozen(folder, name, title, circuit, cells, held, crossings, time, waves, decks=1):
    """Every point of every crossing frozen, in `decks` decks run side by side in one folder;
    each point writes its own noise file, and the decks' logs are read as one."""
    points = frozen_points(crossings)
    levels = {node: np.interp([at for _, _, at in points], time, waves[node]) for node in held}
    parts = [part for part in np.array_split(np.arange(len(points)), decks) if part.size]

    def run_part(number, part):
        text = frozen_deck(f"{title}, part {number + 1} of {len(parts)}", circuit, held,
                           [points[index][:2] for index in part],
                           {node: levels[node][part] for node in held}, name)
        return sim.run(sim.deck(title, text, cells), folder, f"{name}_{number}")

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        logs = list(pool.map(run_part, range(len(parts)), parts))
    return read_edges(folder, name, "\n".join(logs), crossings)


# vcon: its sensitivity and the corrector loop's noise

def edge_shift(lower, higher, level, start):
    """Mean shift of the rising and of the falling crossings from one run's (time, wave) to
    another's, each crossing after start paired with the nearest of the other run."""
    shifts = {}
    for rising in (True, False):
        first = measure.crossings(*lower, level, rising=rising)
        second = measure.crossings(*higher, level, rising=rising)
        first = first[first > start]
        if first.size < 2 or second.size < 2:
            raise measure.MeasurementError(f"{first.size} and {second.size} "
                                           f"{'rising' if rising else 'falling'} crossings to pair")
        index = np.clip(np.searchsorted(second, first), 1, second.size - 1)
        before, after = second[index - 1], second[index]
        moved = np.where(np.abs(before - first) < np.abs(after - first), before, after) - first
        if np.any(np.abs(moved) > 0.1 * np.median(np.diff(first))):
            raise measure.MeasurementError("a crossing moved by more than a tenth of a cycle")
        shifts[rising] = float(np.mean(moved))
    return shifts[True], shifts[False]


def sensitivity(folder, code, vctrl, state, vcon, vdd):
    """Shift of each pin's rising and falling crossings per volt of the input stage's vcon."""
    cells = sim.netlist(SETTLE_CELLS + KIT)
    names = ("vcon_low", "vcon_high")
    jobs = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, level in zip(names, (vcon - NUDGE_V, vcon + NUDGE_V)):
            body = settle_body(code, vctrl, vdd, SENSITIVITY_NS, state, False, CAPTURE_STEP, ("clk_p", "clk_n"),
                               name, force=level)
            text = "\n".join([f"* vcon forced to {level:.4f} V", sim.header(), cells, body, ".end\n"])
            jobs.append(pool.submit(sim.run, text, Path(folder) / name, name))
        for job in jobs:
            job.result()
    runs = [sim.read_wrdata(Path(folder) / name / f"{name}.txt") for name in names]
    found = {}
    for pin in ("clk_p", "clk_n"):
        rise, fall = edge_shift((runs[0]["time"], runs[0][f"v({pin})"]), (runs[1]["time"], runs[1][f"v({pin})"]),
                                vdd / 2, SENSITIVITY_FROM_NS * 1e-9)
        found[pin] = (rise / (2 * NUDGE_V), fall / (2 * NUDGE_V))
    return found


def amplifier_deck(vcp, vcn, vcon_level, vdd):
    """Filter and amplifier with vcp and vcn held through 1 Gohm: vcon's open-loop noise and its
    transfer from a differential current into vcp and vcn."""
    return "\n".join([
        "Vdd vdd 0 dc {vdd} ac 1", "Vbench vdd_bench 0 {vdd}",
        *drivers(dict(dcc_en=1, dcc_eq=0), vdd),
        "Xdcc_filter vcp vcn dcc_eq dcc_en vdd 0 dcc_filter",
        "Xdcc_ota vcp vcn dcc_en vcon vdd 0 dcc_ota",
        "Xdcc_input ring_out vcon dcc_en pulse vdd 0 dcc_input",
        "Vring ring_out 0 0",
        *[f"Cw_{net} {net} 0 {{cwire}}" for net in ("vcp", "vcn", "vcon", "pulse")],
        f"Rdc_p vcp hold_p {HOLD_OHMS:g}", f"Vhold_p hold_p 0 {vcp:.6f}",
        f"Rdc_n vcn hold_n {HOLD_OHMS:g}", f"Vhold_n hold_n 0 {vcn:.6f}",
        "Iinject_p 0 vcp dc 0 ac 1", "Iinject_n vcn 0 dc 0 ac 1",
        f".nodeset v(vcon)={vcon_level:.6f}", ".options rshunt=1e12",
        ".control", "op", "let vcon_level = v(vcon)", "print vcon_level",
        f"ac dec {PER_DECADE} {SWEEP_START:.6g} {F_OUT:.6g}",
        "let transfer_real = real(v(vcon))", "let transfer_imag = imag(v(vcon))",
        "set wr_singlescale", "set wr_vecnames", "wrdata vcon_transfer.txt transfer_real transfer_imag",
        "destroy all", "set filetype=ascii",
        f"noise v(vcon) Vdd dec {PER_DECADE} {SWEEP_START:.6g} {F_OUT:.6g} 1",
        "setplot previous", "write vcon_noise.raw", "rusage all", ".endc"]) + "\n"




def pump_deck(vcp, vcn, vdd):
    """The duty pump steering each way with vcp and vcn held: its currents and their noise."""
    lines = ["Vdd vdd 0 dc {vdd} ac 1", "Vbench vdd_bench 0 {vdd}",
             *drivers(dict(dcc_en=1, bias_en=1, ckp=1, ckn=0), vdd),
             "Xbias bias_en ibn ibd vlo vmid vhi vdd 0 bias",
             "Nibn ibn ibn vdd vdd pmos_rvt l=60n nfin=16",
             "Xdcc_pump ckp ckn dcc_en ibd vcp vcn vdd 0 dcc_pump", ".options rshunt=1e12",
             *[f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibd", "ibn", "vlo", "vmid", "vhi")]]
    for name, level in (("p", vcp), ("n", vcn)):
        lines += [f"Vhold_{name} hold_{name} 0 {level:.6f}", f"Vsense_{name} hold_{name} vc{name} 0",
                  f"Hsense_{name} sense_{name} 0 Vsense_{name} 1"]
    lines += [".control", "set filetype=ascii"]
    for state, (ckp, ckn) in PUMP_STATES.items():
        # the kit drivers invert
        lines += [f"alter Vckp dc = {vdd * (1 - ckp):.6f}", f"alter Vckn dc = {vdd * (1 - ckn):.6f}", "op"]
        lines += [f"let pump_{state}_{name} = -i(Vsense_{name})" for name in ("p", "n")]
        lines += [f"print pump_{state}_p pump_{state}_n"]
        for name in ("p", "n"):
            lines += [f"noise v(sense_{name}) Vdd dec {PER_DECADE} {SWEEP_START:.6g} {F_OUT:.6g} 1",
                      "setplot previous", f"write pump_{state}_{name}.raw", "destroy all"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


# state a steers the source to vcp and the sink from vcn, b the reverse
PUMP_STATES = {"a": (1, 0), "b": (0, 1)}


@dataclass
class DutyLoop:
    """The corrector's loop, linearised: vcon's transfer from a differential current into vcp and
    vcn (V/A), vcon's open-loop white and flicker noise (V^2/Hz) and the pump's differential
    white noise (A^2/Hz) on the same frequencies, the pump's differential current per unit of
    duty (A) and the duty per volt of vcon."""
    frequency: np.ndarray
    transfer: np.ndarray
    open_white: np.ndarray
    open_flicker: np.ndarray
    pump_noise: np.ndarray
    pump_gain: float
    duty_gain: float

    def gain(self):
        return -self.duty_gain * self.pump_gain * self.transfer

    def vcon_noise(self, kind=None):
        """vcon's noise density with the loop closed; kind picks the white or flicker part alone."""
        gain = self.gain()
        if not -100 < np.degrees(np.angle(gain[0])) < 0:
            raise NoiseError("the duty loop's measured gains do not close it as an integrator with "
                             "negative feedback")
        closed = np.abs(1 / (1 + gain)) ** 2
        white = closed * self.open_white + closed * np.abs(self.transfer) ** 2 * self.pump_noise
        flicker = closed * self.open_flicker
        return {"white": white, "flicker": flicker}.get(kind, white + flicker)

    def crossover(self):
        magnitude = np.abs(self.gain())
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise NoiseError("the duty loop's gain does not fall through 1 inside the sweep")
        index = below[0]
        share = np.log(magnitude[index - 1]) / np.log(magnitude[index - 1] / magnitude[index])
        return float(np.exp(np.log(self.frequency[index - 1])
                            + share * np.log(self.frequency[index] / self.frequency[index - 1])))


def duty_gain(shifts, period=1 / F_OUT):
    """Duty per volt of vcon as the pump senses it: the share of each cycle with clk_p high and
    clk_n low, from each pin's rising and falling shifts per volt."""
    (rise_p, fall_p), (rise_n, fall_n) = shifts["clk_p"], shifts["clk_n"]
    return ((fall_p - rise_p) - (fall_n - rise_n)) / (2 * period)


def pump_figures(currents, spectra):
    """The pump's differential current per unit of duty and its differential white noise.

    currents maps pump_STATE_p and pump_STATE_n to the current into vcp and vcn, spectra
    (STATE, p or n) to a read noise file. The differential current is half of vcp's less
    vcn's. The steered current's flicker is chopped at the clock, so it leaves the band,
    and only the white part is kept.
    """
    gains, noise = {}, []
    for state in PUMP_STATES:
        for name in ("p", "n"):
            if f"pump_{state}_{name}" not in currents:
                raise NoiseError(f"the pump run printed no pump_{state}_{name}")
        gains[state] = 0.5 * (currents[f"pump_{state}_p"] - currents[f"pump_{state}_n"])
        white = [sum(fast for _, fast in spectra[state, name][1].values()) for name in ("p", "n")]
        noise.append(0.25 * (white[0] + white[1]))
    return gains["a"] - gains["b"], 0.5 * (noise[0] + noise[1])


def read_transfer(path):
    data = sim.read_wrdata(path)
    names = list(data)
    if len(names) != 3 or "transfer_real" not in names or "transfer_imag" not in names:
        raise NoiseError(f"{path}: frequency and the transfer's real and imaginary parts expected")
    return data[names[0]], data["transfer_real"] + 1j * data["transfer_imag"]


def duty_loop(folder, vcp, vcn, vcon, vdd, shifts):
    """The corrector's loop at its settled levels, from the amplifier and pump decks."""
    folder = Path(folder)
    offset = corrector.ota_offset(folder / "offset", corrector.cells_text(), vcn, vcon, vdd, "ota")
    say(f"amplifier gives vcon {vcon * 1e3:.1f} mV at vcp - vcn {offset * 1e3:.2f} mV")
    cells = sim.netlist(["dcc_input", "dcc_filter", "dcc_ota", "dcc_pump", "bias"] + KIT)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(sim.run, "\n".join(["* amplifier noise", sim.header(), cells,
                                                amplifier_deck(vcn + offset, vcn, vcon, vdd), ".end\n"]),
                            folder / "amplifier", "amplifier"),
                pool.submit(sim.run, "\n".join(["* pump noise", sim.header(), cells, pump_deck(vcp, vcn, vdd),
                                                ".end\n"]), folder / "pump", "pump")]
        logs = [job.result() for job in jobs]
    level = sim.measures(logs[0]).get("vcon_level")
    frequency, transfer = read_transfer(folder / "amplifier" / "vcon_transfer.txt")
    found, parts = read_noise(folder / "amplifier" / "vcon_noise.raw")
    if not np.allclose(found, frequency, rtol=1e-6):
        raise NoiseError("the amplifier's transfer and noise were swept over other frequencies")
    missing = [name for name in FIXTURES if name not in parts]
    if missing:
        raise NoiseError(f"the amplifier deck's noise has no {', '.join(missing)}, which it leaves out")
    kept = [value for name, value in parts.items() if name not in FIXTURES]
    spectra = {(state, name): read_noise(folder / "pump" / f"pump_{state}_{name}.raw")
               for state in PUMP_STATES for name in ("p", "n")}
    gain, pump_noise = pump_figures(sim.measures(logs[1]), spectra)
    return DutyLoop(frequency, transfer, sum(fast for _, fast in kept), sum(slow for slow, _ in kept),
                    pump_noise, gain, duty_gain(shifts)), level


def corrector_noise(loop, shifts, f=None, kind=None):
    """L(f) at each pin from vcon's noise in the closed corrector loop.

    A slow vcon moves a pin's rising and falling edges by its shifts; the pin's phase moves
    by their mean, and their difference is a duty change that leaves the band.
    """
    f = grid() if f is None else f
    density = loop.vcon_noise(kind)
    if np.any(density < 0) or not np.any(density > 0):
        raise NoiseError("vcon shows no noise")
    vcon = spread(f, loop.frequency, density)
    return {pin: phase_noise((0.5 * (rise + fall)) ** 2 * vcon, F_OUT) for pin, (rise, fall) in shifts.items()}


# assemble

@dataclass
class Estimate:
    corner: str
    code: int
    vctrl: float
    kvco: float
    duties: dict
    edges: list
    chain: list
    shifts: dict
    loop: DutyLoop
    figures: dict = field(default_factory=dict)


def estimate(folder, code=None, vctrl=None, kvco=None):
    """Edge noise of the output path and the feedback path at 6.0 GHz at the corner in use."""
    started = cpu_minutes()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_name()
    vdd = sim.corner_value("vdd")

    # find the band and vctrl for 6.0 GHz
    if code is None:
        say(f"{corner}: finding the band for {F_OUT / 1e9:.1f} GHz at vmid")
        code = ring_tuning.band_for(F_OUT, 0.45 * vdd, folder / "tuning")
    if vctrl is None or kvco is None:
        vctrl, kvco = ring_tuning.vctrl_for(F_OUT, code, folder / "tuning")
    say(f"{corner}: band {code}, vctrl {vctrl:.4f} V, gain {kvco / 1e9:.3f} GHz/V")

    # settle the corrector, then capture a little over one fb period
    state, duties = settle(folder / "settle", code, vctrl, vdd)
    netlist = sim.netlist(SETTLE_CELLS + KIT)
    dividers = [line for line in top_lines() if line.split()[0].lower() in ("xprescaler", "xcounter")]
    divider_held = list(dict.fromkeys(gate_nodes(netlist, dividers) + list(DIVIDER_CHAIN[2:])))
    path_nodes = [node for nodes in PARTS.values() for node in nodes]
    path_held = list(RING_HELD) + path_nodes + ["vcon"]
    probes = list(dict.fromkeys(path_held + divider_held + ["vcp", "vcn"]))
    body = settle_body(code, vctrl, vdd, CAPTURE_NS, state, False, CAPTURE_STEP, probes, "capture")
    say(f"{corner}: capture of {CAPTURE_NS:.1f} ns at {CAPTURE_STEP} steps")
    sim.run("\n".join(["* Corrector settled", sim.header(), netlist, body, ".end\n"]), folder / "capture", "capture")
    data = sim.read_wrdata(folder / "capture" / "capture.txt")
    missing = [node for node in probes if f"v({node})" not in data]
    if missing:
        raise NoiseError(f"the capture saved no {', '.join(missing)}")
    time = data["time"]
    waves = {node: data[f"v({node})"] for node in probes}
    rises = measure.crossings(time, waves["ring_out"], vdd / 2, rising=True)
    period = float(np.mean(np.diff(rises)))
    if abs(period * F_OUT - 1) > 0.01:
        raise NoiseError(f"the ring ran at {1 / period / 1e9:.4f} GHz, not {F_OUT / 1e9:.1f}")
    levels = {name: float(np.mean(waves[name])) for name in ("vcp", "vcn", "vcon")}
    crossings = pin_crossings(time, waves, path_nodes, vdd / 2, period)
    chain = chain_crossings(time, waves, DIVIDER_CHAIN, vdd / 2, period)
    say(f"{corner}: fb edge {(chain[-1].time - chain[1].time) * 1e12:.1f} ps after the ring's, "
        f"vcon {levels['vcon'] * 1e3:.1f} mV")

    # freeze both paths at their crossings
    say(f"{corner}: .noise at {len(crossings) * POINTS_PER_EDGE} output path and "
        f"{(len(chain) - 2) * POINTS_PER_EDGE} divider points")
    with ThreadPoolExecutor(max_workers=2) as pool:
        path_job = pool.submit(run_frozen, folder / "path", "path", "output path frozen",
                               path_circuit(code, vctrl, vdd), PATH_CELLS + KIT, path_held, crossings, time, waves,
                               PATH_DECKS)
        divider_job = pool.submit(run_frozen, folder / "divider", "divider", "dividers frozen",
                                  divider_circuit(vdd), DIVIDER_CELLS + KIT, divider_held, chain[2:], time, waves)
        edges, divided = path_job.result(), divider_job.result()
    # the ring buffer's crossings that clock the prescaler come from the output path's decks
    buffered = [edge for item in chain[:2] for edge in edges if (edge.node, edge.rising) == (item.node, item.rising)]
    if len(buffered) != 2:
        raise NoiseError("the output path lacks a ring buffer crossing of the feedback chain")
    chain_edges = buffered + divided
    for edge in edges + divided:
        say(f"{edge.node} {'rise' if edge.rising else 'fall'}: window {edge.window * 1e12:.2f} ps, "
            f"{edge.current * 1e6:.1f} uA, white {np.sqrt(edge.variance()) * 1e15:.2f} fs")

    # vcon's effect on the edges and its noise in the closed corrector loop
    say(f"{corner}: vcon forced {NUDGE_V * 1e3:g} mV either side")
    shifts = sensitivity(folder, code, vctrl, state, levels["vcon"], vdd)
    loop, level = duty_loop(folder / "loop", levels["vcp"], levels["vcn"], levels["vcon"], vdd, shifts)
    if level is None or abs(level - levels["vcon"]) > 0.02:
        raise NoiseError(f"the amplifier deck sat at vcon {level} V, not {levels['vcon']:.4f} V")

    result = Estimate(corner, code, vctrl, kvco, duties, edges, chain_edges, shifts, loop)
    result.figures = figures(result)
    say(f"{corner}: {cpu_minutes() - started:.2f} CPU minutes")
    return result


def pin_noise(result, f=None, kind=None):
    """L(f) at the 6.0 GHz output by pin and part, the corrector loop's vcon noise with them;
    kind picks the white or flicker part alone."""
    f = grid() if f is None else f
    found = output_noise(result.edges, f, kind)
    loop_noise = corrector_noise(result.loop, result.shifts, f, kind)
    for pin, parts in found.items():
        parts["corrector loop"] = loop_noise[pin]
    return found


def figures(result, f=None):
    """Jitter over the band by pin, part and kind, the dividers' after the loop, and the run's levels."""
    f = grid() if f is None else f
    kinds = {"": None, "_white": "white", "_flicker": "flicker"}
    noise = {suffix: pin_noise(result, f, kind) for suffix, kind in kinds.items()}
    found = {}
    for pin in PINS:
        for part in noise[""][pin]:
            for suffix in kinds:
                found[f"jitter_{pin}_{part.replace(' ', '_')}{suffix}_ps"] = jitter(f, noise[suffix][pin][part]) * 1e12
        for suffix in kinds:
            found[f"jitter_{pin}{suffix}_ps"] = jitter(f, sum(noise[suffix][pin].values())) * 1e12
        share = found[f"jitter_{pin}_corrector_loop_ps"] / found[f"jitter_{pin}_ps"]
        found[f"corrector_loop_share_{pin}_pct"] = 100 * share ** 2
        variances = [edge.variance() for edge in result.edges if edge.node in PINS[pin]]
        found[f"edge_rms_{pin}_fs"] = float(np.sqrt(0.5 * sum(variances))) * 1e15

    # the feedback path, shaped by the loop like the reference
    loop = corner_loop(result.kvco)
    feedback = {suffix: divider_noise(result.chain, f, kind) for suffix, kind in kinds.items()}
    for part in feedback[""]:
        for suffix in kinds:
            shaped = shape(f, loop, reference=feedback[suffix][part])["reference"]
            found[f"jitter_fb_{part.replace(' ', '_')}{suffix}_ps"] = jitter(f, shaped) * 1e12
    for suffix in kinds:
        shaped = shape(f, loop, reference=sum(feedback[suffix].values()))["reference"]
        found[f"jitter_fb{suffix}_ps"] = jitter(f, shaped) * 1e12

    # levels of the run
    for pin, (rise, fall) in result.shifts.items():
        found[f"vcon_{pin}_rise_ps_per_mv"] = rise * 1e9
        found[f"vcon_{pin}_fall_ps_per_mv"] = fall * 1e9
    found["duty_loop_crossover_mhz"] = result.loop.crossover() / 1e6
    found.update({f"duty_{pin}_pct": value for pin, value in result.duties.items()})
    found.update({"noise_band_code": result.code, "noise_vctrl_v": result.vctrl,
                  "noise_kvco_ghz_per_v": result.kvco / 1e9})
    for name, value in found.items():
        if not np.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return found


# report

ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, "
            "so this jitter comes from .noise at frozen points of each edge over its charging current")
SCOPE = ("the pins' jitter adds after the loop, and the fb parts are shaped by the loop at N = 24 like the "
         "reference. edge_rms is the white part of one edge at every offset")


def report(result):
    print(f"output path: {ESTIMATE}")
    print(f"output path: {SCOPE}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    parser = argparse.ArgumentParser(description="estimated edge jitter of the output path and dividers")
    parser.add_argument("--folder", help="run folder (default build/output_path/CORNER)")
    parser.add_argument("--code", type=int, help="band code, found at 6.0 GHz when not given")
    parser.add_argument("--vctrl", type=float, help="vctrl for 6.0 GHz at the code, with --kvco")
    parser.add_argument("--kvco", type=float, help="oscillator gain there in Hz/V, with --vctrl")
    options = parser.parse_args(arguments)

    corner = corner_name()
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "output_path" / corner)
    result = estimate(folder, options.code, options.vctrl, options.kvco)
    report(result)
    print(f"cpu_min = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
