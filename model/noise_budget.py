#!/usr/bin/env python3
"""Noise budget at 6.0 GHz"""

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
import loop_gain  # noqa: E402
import measure  # noqa: E402
import ring_tuning  # noqa: E402
import sim  # noqa: E402

N = 24
F_REF = 250e6
F_OUT = N * F_REF
BAND = (10e3, 100e6)
BOLTZMANN = 1.380649e-23

# The reference's own phase noise is not simulated: a floor is assumed at its 250 MHz.
REFERENCE_FLOOR_DBC = -150.0

# ring nodes that are kicked and held; the ring's ports come from its netlist
STAGES = ("n1", "n2", "n3")
TAIL = "tail"
HELD = STAGES + (TAIL,)

# The output buffer's nodes are frozen too, with no sense. Left free, at a bias point
# where n3 sat at the first inverter's threshold, buf and out had no DC load and the
# second inverter's noise reached n3 at 1e12 times a stage device's (ss, model bench).
FROZEN = {"buf": "xring.buf", "out": "out"}
RING_CELLS = ["ring", "prescaler", "counter", "dcc_input", "INVx2_ASAP7_75t_R"]
PUMP_CELLS = ["refbuf", "pfd", "pump", "bias", "INVx2_ASAP7_75t_R"]

# kick run, times in ring cycles unless named otherwise
KICK_CHARGE = 1e-15  # 2 fC on the 90 nm stages moved a halved kick's shift per coulomb by 10%
KICKS_PER_STAGE = 8
TAIL_PHASES = (0.25, 0.75)
HALVED = (("n1", 0.0), ("n1", 0.25), ("n1", 0.5), ("n1", 0.75))

# A kick leaves charge on the tail node, whose return went on adding lag for about ten
# cycles at ss, each cycle's about 0.7 of the last, and a five-cycle window gave the halved
# kick the previous kick's remainder. Each kick now gets twelve cycles, read over the last three.
WINDOW = 12
SETTLE = 9
PROBE_SPAN = 4e-9
PROBE_EDGES = 10
KICK_RISE = 0.5e-12
KICK_FLAT = 1.0e-12
RAMP = 100e-12
EN_RISE = 300e-12
FIRST_KICK = 2.5e-9
FIT_FROM = 1.5e-9
MAX_STEP = 1e-12
LINEARITY = 0.1

# ring noise: bias points of the cycle, and a sweep of one point a decade up to F_OUT
BIAS_POINTS = 12
SWEEP_START = F_OUT / 1e6
# A device reaches a held node when its noise there is above this share of its largest.
REACHES = 1e-4

# integration grid
POINTS_PER_DECADE = 200


class NoiseError(ValueError):
    pass


def say(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# integrate and shape

def grid(band=BAND, per_decade=POINTS_PER_DECADE):
    decades = np.log10(band[1] / band[0])
    return np.logspace(np.log10(band[0]), np.log10(band[1]), int(round(decades * per_decade)) + 1)


def jitter(f, ssb, f_out=F_OUT, band=BAND):
    """rms jitter in seconds from L(f) (linear, per Hz), both sidebands, over the band.

    The integral is taken on ln f, where the spectra of a loop are smooth.
    """
    f = np.asarray(f, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if f.ndim != 1 or f.shape != ssb.shape or f.size < 2:
        raise NoiseError("frequency and L(f) must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(ssb))) or np.any(ssb < 0):
        raise NoiseError("L(f) holds a value that is negative or not finite")
    if np.any(np.diff(f) <= 0) or f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the frequencies must rise and span the band")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    logf = np.log(f[inside])
    integrand = ssb[inside] * f[inside]
    area = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(logf))
    return float(np.sqrt(2 * area) / (2 * np.pi * f_out))


def dbc(ssb):
    return 10 * np.log10(np.maximum(ssb, 1e-300))


@dataclass
class Loop:
    icp: float
    kvco: float
    n: int
    r: float
    c1: float
    c2: float
    f_ref: float = F_REF

    def gain(self, f):
        return loop_gain.open_loop(f, self.icp, self.kvco, self.n, self.r, self.c1, self.c2, self.f_ref)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        c1, c2, r = self.c1, self.c2, self.r
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def shape(f, loop, oscillator=None, pump=None, resistor=None, reference=None):
    """L(f) at the output of each source given, shaped by the loop.

    oscillator is the free-running ring's L(f); pump is the current noise density into vctrl
    (A^2/Hz); resistor is the filter resistor's voltage noise density (V^2/Hz) in series
    with C1; reference is the L(f) of the reference at its own frequency, so it gains N^2.
    """
    f = np.asarray(f, dtype=float)
    gain = loop.gain(f)
    error = 1 / (1 + gain)
    shaped = {}
    if oscillator is not None:
        shaped["ring"] = np.asarray(oscillator) * np.abs(error) ** 2
    if pump is not None:
        shaped["pump"] = 0.5 * np.asarray(pump) * np.abs(loop.impedance(f) * loop.kvco / f * error) ** 2
    if resistor is not None:
        s = 2j * np.pi * f
        divider = (1 / (s * loop.c2)) / (1 / (s * loop.c2) + loop.r + 1 / (s * loop.c1))
        shaped["resistor"] = 0.5 * np.asarray(resistor) * np.abs(divider * loop.kvco / f * error) ** 2
    if reference is not None:
        shaped["reference"] = np.asarray(reference) * loop.n ** 2 * np.abs(gain * error) ** 2
    return shaped


def corner_loop(kvco):
    """The loop at N = 24 at the corner in use, with the filter of spice/lpf.sp."""
    vdd = sim.corner_value("vdd")
    rscale = sim.corner_value("rscale")
    cscale = sim.corner_value("cscale")
    r, c1, c2 = loop_gain.filter_values(ROOT / "spice/lpf.sp")
    # The bias sets Icp by a resistor of the filter's kind from a share of vdd.
    icp = loop_gain.ICP[N] * vdd / loop_gain.VDD / rscale
    return Loop(icp, kvco, N, r * rscale, c1 * cscale, c2 * cscale)


# kick the ring

@dataclass
class Kick:
    node: str
    time: float
    charge: float


def kick_schedule(period, first=FIRST_KICK, charge=KICK_CHARGE, per_stage=KICKS_PER_STAGE):
    """Kicks at phases spread over the cycle, one a window, and the stop time.

    The stage kicks step their phase by a third of a slot each time, so the three
    stages interleave. The tail follows, then a halved kick between two full ones at
    the same phase for each entry of HALVED, which tests that the shift is linear in the
    charge. Four entries a quarter cycle apart put one near a peak of the sensitivity
    wherever the ring's phase lies.
    """
    plan = []
    slots = per_stage * len(STAGES)
    for index in range(slots):
        plan.append((STAGES[index % len(STAGES)], index / slots, charge))
    plan += [(TAIL, phase, charge) for phase in TAIL_PHASES]
    for node, phase in HALVED:
        plan += [(node, phase, charge), (node, phase, charge / 2), (node, phase, charge)]
    kicks = [Kick(node, first + (index * WINDOW + phase) * period, amount)
             for index, (node, phase, amount) in enumerate(plan)]
    stop = first + len(plan) * WINDOW * period
    return kicks, stop


def probe_period(rises, start):
    """Mean period of the rising edges after start."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises >= start]
    if rises.size < PROBE_EDGES or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise measure.MeasurementError(f"{rises.size} rising edges after {start * 1e9:.2f} ns, "
                                       f"{PROBE_EDGES} or more in time order needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def kick_source(name, node, kicks):
    """One PWL current source into a node, a trapezoid pulse for each kick."""
    points = ["0 0"]
    for kick in sorted(kicks, key=lambda item: item.time):
        amplitude = kick.charge / (KICK_FLAT + KICK_RISE)
        start = kick.time - KICK_FLAT / 2 - KICK_RISE
        for time, value in ((start, 0), (start + KICK_RISE, amplitude),
                            (start + KICK_RISE + KICK_FLAT, amplitude),
                            (start + 2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{time:.6e} {value:.6e}")
    return f"I{name} 0 {node} pwl({' '.join(points)})"


def stretch_bounds(kicks, period, start=FIT_FROM, settle=SETTLE):
    """Begin and end times of the settled stretch before each kick and after the last."""
    times = np.array([kick.time for kick in kicks])
    if times.size == 0 or np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("kicks must be given in time order")
    begins = np.concatenate(([start], times + settle * period))
    ends = np.concatenate((times - KICK_FLAT, [np.inf]))
    if np.any(begins >= ends):
        raise measure.MeasurementError("a kick comes before the last one has settled")
    return begins, ends


def sensitivities(edges, reference, kicks, period, start=FIT_FROM):
    """Phase of each kick in the cycle and the edge advance it gave per coulomb.

    edges and reference map 'rise' and 'fall' to crossing times of the kicked run and
    of the same deck with every kick at zero charge. Edge m of the kicked run less edge
    m of the reference is the phase that the kicks so far have moved, so the ring's own
    start-up drift and the divider's load pattern cancel; each stretch between kicks
    gives that difference's mean over its settled edges. Phase 0 is a rising crossing
    of the kicked output; a positive advance means the edges came earlier after the
    kick. Returns (phases, advances, the reference's mean period, rms of the
    differences about their stretch means).
    """
    begins, ends = stretch_bounds(kicks, period, start)
    times = np.array([kick.time for kick in kicks])
    charges = np.array([kick.charge for kick in kicks])
    if np.any(charges == 0):
        raise measure.MeasurementError("a kick has no charge")
    moved, at = [], []
    for kind in ("rise", "fall"):
        kicked = np.asarray(edges[kind], dtype=float)
        still = np.asarray(reference[kind], dtype=float)
        kicked, still = kicked[kicked >= start - period / 2], still[still >= start - period / 2]
        if still.size < 2 or kicked.size < 2:
            raise measure.MeasurementError(f"fewer than two {kind} edges after the fit starts")
        for name, found in (("kicked", kicked), ("reference", still)):
            if np.any(np.abs(np.diff(found) / period - 1) > 0.2):
                raise measure.MeasurementError(f"the {name} run's {kind} edges do not follow one a cycle")
        count = min(kicked.size, still.size)
        if abs(kicked.size - still.size) > 1:
            raise measure.MeasurementError(f"the kicked run has {kicked.size} {kind} edges, the reference {still.size}")
        difference = kicked[:count] - still[:count]
        if np.any(np.abs(difference) > period / 4):
            raise measure.MeasurementError(f"the kicked run's {kind} edges moved more than a quarter cycle, "
                                           "so its edges can't be paired with the reference's")
        moved.append(difference)
        at.append(still[:count])
    moved, at = np.concatenate(moved), np.concatenate(at)
    offsets, residuals = [], []
    for index, (begin, end) in enumerate(zip(begins, ends)):
        mine = moved[(at >= begin) & (at < end)]
        if mine.size < 2:
            where = "before the first kick" if index == 0 else f"after kick {index - 1}"
            raise measure.MeasurementError(f"fewer than two settled edges {where}")
        offsets.append(mine.mean())
        residuals.append(mine - mine.mean())
    offsets = np.array(offsets)
    rms = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))

    rises = np.asarray(edges["rise"], dtype=float)
    before = np.searchsorted(rises, times) - 1
    if np.any(before < 0):
        raise measure.MeasurementError("a kick comes before the first rising edge")
    still = np.asarray(reference["rise"], dtype=float)
    cycle = np.clip(np.searchsorted(still, times) - 1, 0, still.size - 2)
    local = still[cycle + 1] - still[cycle]
    phases = np.mod((times - rises[before]) / local, 1.0)
    still = still[still >= start]
    mean_period = float((still[-1] - still[0]) / (still.size - 1))
    advances = -(offsets[1:] - offsets[:-1]) / charges
    return phases, advances, mean_period, rms


# build the ring decks

def ring_ports(text):
    """The ring's ports, in order, from its .subckt line."""
    match = re.search(r"^\.subckt\s+ring\s+(.*?)$((?:\n\+.*$)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NoiseError("no ring subcircuit in the netlist")
    words = (match.group(1) + " " + match.group(2).replace("+", " ")).split()
    return [word for word in words if "=" not in word]


def ring_devices(text):
    """Each transistor of the ring as name -> (drain, gate, source)."""
    body = sim.subcircuits(text).get("ring")
    if body is None:
        raise NoiseError("no ring subcircuit in the netlist")
    devices = {}
    for line in re.sub(r"\n\+", " ", body).splitlines()[1:]:
        word = re.split(r"\s[$;]", line)[0].split()
        if word and word[0][0] in "nN":
            if len(word) < 5:
                raise NoiseError(f"ring device line too short: {line.strip()}")
            devices[word[0].lower()] = tuple(node.lower() for node in word[1:4])
    for node in HELD:
        if not any(node in terminals for terminals in devices.values()):
            raise NoiseError(f"the ring has no node {node}, which the noise budget kicks and holds")
    return devices


def ring_instance(ports, vss="0"):
    """The ring's instance line, each port tied to the bench's net of the same name."""
    known = {"vctrl", "en", "out", "vdd"} | {f"b{bit}" for bit in range(6)}
    nets = []
    for port in ports:
        if port.lower() == "vss":
            nets.append(vss)
        elif port.lower() in known:
            nets.append(port.lower())
        else:
            raise NoiseError(f"ring port {port} has no net in the noise budget's decks")
    return f"Xring {' '.join(nets)} ring"


def controls(code, enable_ramp):
    """en and the band bits through kit inverters, as the logic drives them."""
    if enable_ramp:
        lines = [f"Ven en_in 0 pwl(0 {{vdd}} {EN_RISE:.4g} {{vdd}} {EN_RISE + 20e-12:.4g} 0)"]
    else:
        lines = ["Ven en_in 0 0"]
    lines.append("Xen 0 vdd en_in en INVx2_ASAP7_75t_R")
    for bit in range(6):
        level = "0" if (code >> bit) & 1 else "{vdd}"
        lines += [f"Vb{bit} b{bit}_in 0 {level}", f"Xb{bit} 0 vdd b{bit}_in b{bit} INVx2_ASAP7_75t_R"]
    return lines


def kick_deck(code, vctrl, kicks, stop, ports, output="kicks.txt"):
    """The ring with its loads, running at (code, vctrl), kicked by small charges; edges go to output."""
    lines = [f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})"]
    lines += controls(code, enable_ramp=True)
    lines += [f"Vctrl vctrl 0 {vctrl:.6f}", ring_instance(ports)]

    # loads as in the loop
    lines += ["Xprescaler out 0 prescaled vdd 0 prescaler",
              "Xcounter prescaled 0 0 0 fb vdd 0 counter",
              "Vcon vcon 0 {vdd/2}",
              "Xdcc_input out vcon vdd pulse vdd 0 dcc_input",
              "Cfb fb 0 {1f*cscale}", "Cpulse pulse 0 {1f*cscale}"]
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in
              ("out", "prescaled", "fb", "pulse", "en", "vctrl") + tuple(f"b{bit}" for bit in range(6))]

    # kicks
    for node in HELD:
        mine = [kick for kick in kicks if kick.node == node]
        if mine:
            lines.append(kick_source(f"kick_{node}", f"xring.{node}", mine))

    probes = "v(out) v(xring.buf) " + " ".join(f"v(xring.{node})" for node in HELD)
    lines += [f".save {probes}",
              f".tran {MAX_STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {probes}", "rusage all", ".endc"]
    return "\n".join(lines) + "\n"


def read_kicks(path, vdd):
    """Output edges and the held nodes' waveforms of the kick run."""
    data = sim.read_wrdata(path)
    wanted = ["time"] + [f"v({net})" for net in FROZEN.values()] + [f"v(xring.{node})" for node in HELD]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    time = data["time"]
    edges = {"rise": measure.crossings(time, data["v(out)"], vdd / 2, rising=True),
             "fall": measure.crossings(time, data["v(out)"], vdd / 2, rising=False)}
    waves = {node: data[f"v(xring.{node})"] for node in HELD}
    waves.update({name: data[f"v({net})"] for name, net in FROZEN.items()})
    return edges, waves, time


def bias_points(time, waves, rise, period, before, count=BIAS_POINTS):
    """Held nodes' levels at count phases of the last whole cycle that ends before a time."""
    rise = np.asarray(rise)
    starts = rise[rise + period < before]
    if starts.size == 0:
        raise measure.MeasurementError("no whole cycle before the first kick")
    phases = (np.arange(count) + 0.5) / count
    points = starts[-1] + phases * period
    return phases, {node: np.interp(points, time, wave) for node, wave in waves.items()}


def ring_noise_deck(code, vctrl, levels, ports):
    """The ring frozen at each bias point, each held node's current noise in turn.

    Every held node is tied to a source at its level, so a device's noise current flows
    into the sources on its own terminals, and the sense of one held node at a time is
    the noise output. Each analysis is written to noise_POINT_NODE.raw.
    """
    lines = ["Vdd vdd 0 {vdd}"]
    lines += controls(code, enable_ramp=False)
    lines += [f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1", ring_instance(ports), "Cwout out 0 {cwire}"]
    for node in HELD:
        lines += [f"Vhold_{node} hold_{node} 0 {levels[node][0]:.6f}",
                  f"Vsense_{node} hold_{node} xring.{node} 0",
                  f"Hsense_{node} sense_{node} 0 Vsense_{node} 1"]
    lines += [f"Vfreeze_{name} {net} 0 {levels[name][0]:.6f}" for name, net in FROZEN.items()]
    lines += [".control", "set filetype=ascii"]
    for point in range(len(levels[HELD[0]])):
        lines += [f"alter Vhold_{node} dc = {levels[node][point]:.6f}" for node in HELD]
        lines += [f"alter Vfreeze_{name} dc = {levels[name][point]:.6f}" for name in FROZEN]
        for node in HELD:
            lines += [f"noise v(sense_{node}) Vctrl dec 1 {SWEEP_START:.6g} {F_OUT:.6g} 1",
                      "setplot noise1", f"write noise_{point}_{node}.raw", "destroy all"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


COMPONENTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")


def read_noise(path):
    """Frequencies and each device's noise densities at the output, in power (unit^2/Hz).

    Returns (frequency, {device: (flicker, white)}), where device is the flattened name
    (n.xring.nn1). A device total that its components do not add up to raises, since it
    would mean a noise source with a name not read here.
    """
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"no noise file {path}")
    header, found, values = path.read_text().partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
    if not (found and count and points) or "Noise Spectral Density" not in header:
        raise NoiseError(f"{path} is not an ASCII noise spectrum")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+.*$", header.split("\nVariables:\n", 1)[-1], re.MULTILINE)
    tokens = values.split()
    if len(names) != count or len(tokens) != points * (count + 1) or names[:1] != ["frequency"]:
        raise NoiseError(f"{path}: {len(names)} names and {len(tokens)} values for "
                         f"{count} variables at {points} points")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a density is not finite")

    # ngspice gives densities in unit/sqrt(Hz); components add in power
    power = table ** 2
    parts, totals = {}, {}
    pattern = re.compile(rf"^onoise_(.+)_({'|'.join(COMPONENTS)})$")
    for index, name in enumerate(names[1:], start=1):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        match = pattern.match(name)
        if match:
            device, component = match.groups()
            flicker, white = parts.setdefault(device, (np.zeros(points), np.zeros(points)))
            (flicker if component == "1overf" else white)[:] += power[:, index]
        else:
            totals[name[len("onoise_"):]] = power[:, index]
    for device, total in totals.items():
        flicker, white = parts.get(device, (np.zeros(points), np.zeros(points)))
        if not np.allclose(flicker + white, total, rtol=1e-3, atol=1e-40):
            raise NoiseError(f"{path}: the noise of {device} is not the sum of the components read")
    if "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no onoise_spectrum")
    spectrum = power[:, names.index("onoise_spectrum")]
    added = sum(flicker + white for flicker, white in parts.values())
    if not np.allclose(added, spectrum, rtol=1e-3, atol=1e-40):
        raise NoiseError(f"{path}: the devices' noise does not add up to the output spectrum")
    return table[:, 0], parts


# combine into the ring's phase noise

def periodic(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at its ends."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size == 0:
        raise NoiseError("no samples to interpolate")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wide = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    return np.interp(np.mod(at, 1.0), wide, np.concatenate((values[-1:], values, values[:1])))


@dataclass
class Spectra:
    """Noise densities into each held node: node -> point -> (frequency, {device: (flicker, white)})."""
    frequency: np.ndarray
    densities: dict = field(default_factory=dict)


def read_ring_noise(folder, count):
    frequency = None
    densities = {}
    for node in HELD:
        for point in range(count):
            found, parts = read_noise(Path(folder) / f"noise_{point}_{node}.raw")
            if frequency is None:
                frequency = found
            elif not np.allclose(found, frequency):
                raise NoiseError(f"noise_{point}_{node}.raw has other frequencies")
            densities.setdefault(node, []).append(parts)
    return Spectra(frequency, densities)


def device_signs(spectra, devices, subcircuit="xring"):
    """The held nodes that each device's noise reaches, with the sign of its charge there.

    A device between two held nodes takes its current from its drain and gives it to its
    source. Any other device reaches held nodes through a node of its own (a bank plate,
    a control line), and its current spreads from there into each with the same sign.
    """
    names = set()
    for points in spectra.densities.values():
        for parts in points:
            names |= set(parts)
    signs = {}
    for name in sorted(names):
        reach = {}
        for node, points in spectra.densities.items():
            reach[node] = max(float(np.max(parts[name][0] + parts[name][1])) if name in parts else 0.0
                              for parts in points)
        top = max(reach.values())
        if top == 0:
            continue
        nodes = [node for node, value in reach.items() if value > REACHES * top]
        terminals = devices.get(name.split(".")[-1]) if name.split(".")[-2:-1] == [subcircuit] else None
        if terminals and terminals[0] in HELD and terminals[2] in HELD and terminals[0] != terminals[2]:
            if set(nodes) - {terminals[0], terminals[2]}:
                raise NoiseError(f"{name} sits between {terminals[0]} and {terminals[2]} "
                                 f"but reaches {', '.join(nodes)}")
            signs[name] = {terminals[0]: -1.0, terminals[2]: 1.0}
        else:
            signs[name] = {node: 1.0 for node in nodes}
    return signs


def ring_phase_noise(spectra, signs, sensitivity, phases, f, f_out=F_OUT):
    """Free-running L(f) of the ring as (flicker, thermal), and each device's share.

    sensitivity maps a held node to (kick phases, advance per coulomb); phases are the
    bias points. The white part uses each device's white density at the top of the sweep,
    which is the carrier, because a device behind a capacitor reaches its node there only.
    """
    frequency = spectra.frequency
    low = frequency <= BAND[1]
    if np.count_nonzero(low) < 2:
        raise NoiseError("the noise sweep has fewer than two points in the band")
    isf = {node: periodic(*sensitivity[node], phases) for node in HELD}
    white_total, flicker_points = 0.0, np.zeros(np.count_nonzero(low))
    shares = {}
    for name, reach in signs.items():
        white = np.zeros(len(phases))
        flicker = np.zeros((len(phases), np.count_nonzero(low)))
        for node, sign in reach.items():
            for point, parts in enumerate(spectra.densities[node]):
                if name not in parts:
                    continue
                slow, fast = parts[name]
                white[point] += sign * np.sqrt(fast[-1]) * isf[node][point]
                flicker[point] += sign * np.sqrt(slow[low]) * isf[node][point]
        # white noise folds from every harmonic; flicker only through the mean
        device_white = float(np.mean(white ** 2))
        device_flicker = np.mean(flicker, axis=0) ** 2
        white_total += device_white
        flicker_points += device_flicker
        shares[name] = (device_white, device_flicker)

    # flicker as a power law through the sweep points in the band
    slope, intercept = np.polyfit(np.log(frequency[low]), np.log(np.maximum(flicker_points, 1e-300)), 1)
    flicker_rate = np.exp(intercept) * f ** slope
    thermal = 0.5 * (f_out / f) ** 2 * white_total
    flicker = 0.5 * (f_out / f) ** 2 * flicker_rate
    return flicker, thermal, shares, float(slope)


# take the pump, bias and PFD

def pump_controls(levels):
    """Static pump and bias controls through kit inverters; levels maps a net to 0 or 1."""
    lines = []
    for net, level in levels.items():
        lines += [f"V{net} {net}_in 0 {'0' if level else '{vdd}'}",
                  f"X{net} 0 vdd {net}_in {net} INVx2_ASAP7_75t_R",
                  f"Cw{net} {net} 0 {{cwire}}"]
    return lines


PUMP_AT_N24 = dict(m5=0, m6=1, pump_en=1, preset=0, bias_en=1)


def pump_block():
    return ["Xbias bias_en ibn ibd vlo vmid vhi vdd 0 bias",
            "Xpump up upb dn dnb m5 m6 pump_en preset vmid ibn vctrl vdd 0 pump",
            "Cwibn ibn 0 {cwire}", "Cwibd ibd 0 {cwire}", "Cwvmid vmid 0 {cwire}",
            "Cwvlo vlo 0 {cwire}", "Cwvhi vhi 0 {cwire}"]


def idle_deck(vctrl):
    """The pump idle, both currents in its replica, to find where the servo holds the sink."""
    lines = ["Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.6f}"]
    lines += pump_controls(dict(PUMP_AT_N24, up=0, upb=1, dn=0, dnb=1))
    lines += pump_block()
    lines += [".control", "op", "let sink_gate = v(xpump.sink)", "let replica = v(xpump.replica)",
              "print sink_gate replica", ".endc"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(vctrl, sink):
    """The pump with up and dn both on, as in the PFD's reset pulse, into a held vctrl.

    The sink gate is held where the servo left it while idle, because with both currents
    steered out the replica node has no DC path and the servo has nothing to hold. The
    floating replica node then failed the operating point at ff -40 C, so it is held at
    vctrl, where the park switches leave it. It drives only the amplifier, whose output is
    held, and the output noise at tt moved by less than 1e-5 against a 10 GOhm shunt on
    every node.
    """
    lines = ["Vdd vdd 0 {vdd}",
             f"Vreplica xpump.replica 0 {vctrl:.6f}",
             f"Vhold hold 0 dc {vctrl:.6f} ac 1",
             "Vsense hold vctrl 0",
             "Hsense sense 0 Vsense 1",
             f"Vsink xpump.sink 0 {sink:.6f}"]
    lines += pump_controls(dict(PUMP_AT_N24, up=1, upb=0, dn=1, dnb=0))
    lines += pump_block()
    lines += [".control", "set filetype=ascii",
              f"noise v(sense) Vhold dec 5 {BAND[0] / 10:.6g} {BAND[1] * 10:.6g} 1",
              "setplot noise1", "write pump_noise.raw", "rusage all", ".endc"]
    return "\n".join(lines) + "\n"


EDGE_NETS = ("ref", "ref_buf", "fb", "up", "upb", "dn", "dnb")
EDGE_CHAINS = (("ref", "xrefbuf.mid", "ref_buf", "xpfd.up_latch", "xpfd.up_drive", "upb"),
               ("fb", "xpfd.dn_latch", "xpfd.dn_drive", "dn"))
ALIGNED = (1e-9, 5e-9)


def internal_nodes(text, cells=("refbuf", "pfd")):
    """Flattened names of the nodes inside the named subcircuits, ports and rails left out."""
    bodies = sim.subcircuits(text)
    found = []
    for cell in cells:
        if cell not in bodies:
            raise NoiseError(f"no {cell} subcircuit in the netlist")
        lines = re.sub(r"\n\+", " ", bodies[cell]).splitlines()
        ports = set(lines[0].lower().split()[2:])
        for line in lines[1:]:
            word = re.split(r"\s[$;]", line)[0].split()
            if not word or word[0][0] not in "nNcCrR":
                continue
            terminals = word[1:5] if word[0][0] in "nN" else word[1:3]
            for node in terminals:
                node = node.lower()
                name = f"x{cell}.{node}"
                if node not in ports and node not in ("0", "vss", "vdd") and name not in found:
                    found.append(name)
    return found


def reset_deck(vctrl, nodes, stop=6e-9):
    """refbuf, PFD and pump through two aligned reference and fb edges, every node saved."""
    period = ALIGNED[1] - ALIGNED[0]
    lines = [f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
             f"Vref ref_source 0 pulse(0 {{vdd}} {ALIGNED[0]:.4g} 20p 20p {period / 2:.4g} {period:.4g})",
             "Rref ref_source ref 50",
             f"Vfb fb_in 0 pulse({{vdd}} 0 {ALIGNED[0]:.4g} 20p 20p {period / 2:.4g} {period:.4g})",
             "Xfb 0 vdd fb_in fb INVx2_ASAP7_75t_R",
             "Xrefbuf ref ref_buf vdd 0 refbuf",
             "Xpfd ref_buf fb up upb dn dnb vdd 0 pfd",
             f"Vctrl vctrl 0 {vctrl:.6f}"]
    lines += pump_controls(PUMP_AT_N24)
    lines += pump_block()
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in EDGE_NETS]
    probes = " ".join(f"v({node})" for node in EDGE_NETS + tuple(nodes))
    lines += [".options method=trap", f".save {probes}",
              f".tran 1p {stop:.4g} 0 1p uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata reset.txt {probes}", ".endc"]
    return "\n".join(lines) + "\n"


def edge_times(data, vdd, chains=EDGE_CHAINS, after=ALIGNED[1] - 0.1e-9):
    """Each chain node's first crossing after the one before it, from the aligned edge on."""
    found = {}
    for chain in chains:
        previous = after
        for node in chain:
            name = f"v({node})"
            if name not in data:
                raise NoiseError(f"the reset run saved no {name}")
            both = np.concatenate([measure.crossings(data["time"], data[name], vdd / 2, rising=edge)
                                   for edge in (True, False)])
            both = np.sort(both[both > previous])
            if both.size == 0:
                raise measure.MeasurementError(f"{node} does not switch after {previous * 1e9:.4f} ns")
            found[node] = previous = float(both[0])
    return found


def edge_noise_deck(nodes, levels, switching, vctrl, sink=None):
    """refbuf, PFD and pump frozen at the moment each switching node crosses vdd/2.

    Every node of refbuf and the PFD is held at its level at that moment, so the noise
    current into the switching node comes only from the devices on it. The pump's sink gate,
    if given, is held where the idle servo leaves it.
    """
    held = list(EDGE_NETS) + list(nodes)
    lines = ["Vdd vdd 0 dc {vdd} ac 1", f"Vctrl vctrl 0 {vctrl:.6f}"]
    if sink is not None:
        # With dn held half on, the servo's own loop had no operating point at tt (the op
        # failed with every stepping method), so the sink gate is held as in the pump deck.
        lines.append(f"Vsink xpump.sink 0 {sink:.6f}")
    lines += pump_controls(PUMP_AT_N24)
    lines += ["Xrefbuf ref ref_buf vdd 0 refbuf", "Xpfd ref_buf fb up upb dn dnb vdd 0 pfd"]
    lines += pump_block()
    for index, node in enumerate(held):
        lines += [f"Vhold{index} hold{index} 0 {levels[switching[0]][node]:.6f}",
                  f"Vsense{index} hold{index} {node} 0",
                  f"Hsense{index} sense{index} 0 Vsense{index} 1"]
    lines += [".control", "set filetype=ascii"]
    for number, node in enumerate(switching):
        lines += [f"alter Vhold{index} dc = {levels[node][other]:.6f}" for index, other in enumerate(held)]
        index = held.index(node)
        lines += ["op", f"let edge_current_{number} = i(Vsense{index})", f"print edge_current_{number}",
                  f"noise v(sense{index}) Vdd dec 5 {BAND[0] / 10:.6g} {BAND[1] * 10:.6g} 1",
                  "setplot noise1", f"write edge_{number}.raw", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def edge_timing(f, flicker, white, window, current, f_ref=F_REF):
    """Timing noise density of one edge (s^2/Hz), sampled once a reference period.

    Noise charge gathered while the node slews for the window moves the crossing by
    charge over current. White noise gives a variance of white window / (2 current^2)
    an edge, spread over f_ref/2; slow flicker moves every edge alike.
    """
    if current == 0 or window <= 0:
        raise NoiseError("an edge needs a slewing current and a positive window")
    return (window / current) ** 2 * np.asarray(flicker) + np.asarray(white) * window / (current ** 2 * f_ref)


def pulse_width(time, signal, level, after):
    """Width of the first high pulse that starts after a time."""
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    rises = rises[rises > after]
    if rises.size == 0:
        raise measure.MeasurementError("no pulse after the reference edge")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasurementError("a pulse that does not end")
    return float(falls[0] - rises[0])


def reset_width(data, vdd, after):
    """The PFD's reset pulse: the shorter of the up and dn pulses on the aligned edges."""
    for name in ("time", "v(up)", "v(dn)"):
        if name not in data:
            raise NoiseError(f"the reset run saved no {name}")
    return min(pulse_width(data["time"], data[name], vdd / 2, after) for name in ("v(up)", "v(dn)"))


def pump_density(path, share, f):
    """Pump and bias current noise into vctrl in lock, in A^2/Hz on the grid f.

    The pump's currents reach vctrl only for the reset pulse, a share of each reference
    period. White noise in that window averages to share times its density; flicker is
    nearly constant over a pulse, so the charge it gives scales with the share itself and
    its density with the share squared.
    """
    frequency, parts = read_noise(path)
    flicker = sum(slow for slow, _ in parts.values())
    white = sum(fast for _, fast in parts.values())
    total = share * white + share ** 2 * flicker
    if np.any(total <= 0):
        raise NoiseError(f"{path}: the pump shows no noise")
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(total)))


# assemble the budget

@dataclass
class Budget:
    corner: str
    code: int
    vctrl: float
    kvco: float
    frequency: np.ndarray
    free_running: dict
    shaped: dict
    jitter_ps: dict
    figures: dict


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("RECOLO_CORNER", "tt")


def by_node(kicks, phases, advances):
    found = {}
    for node in HELD:
        mine = np.array([kick.node == node for kick in kicks])
        if not mine.any():
            raise NoiseError(f"no kick on {node}")
        found[node] = (phases[mine], advances[mine])
    return found


def linearity(kicks, advances):
    """Relative change in advance per coulomb of each halved kick against the full kicks around it.

    Only halved kicks at a phase where the full shift is at least half the largest stage
    shift are judged, since a small shift says little about linearity. The full kicks on
    either side move the phase in between, and their mean cancels that to first order.
    """
    stage = [abs(advance * kick.charge) for kick, advance in zip(kicks, advances) if kick.node in STAGES]
    largest = max(stage) if stage else 0.0
    changes = []
    for index in range(1, len(kicks) - 1):
        before, half, after = kicks[index - 1:index + 2]
        if not (before.node == half.node == after.node and before.charge == after.charge
                and np.isclose(half.charge, before.charge / 2)):
            continue
        full = 0.5 * (advances[index - 1] + advances[index + 1])
        if abs(full * before.charge) >= 0.5 * largest:
            changes.append(abs(advances[index] / full - 1))
    if not changes:
        raise NoiseError("no halved kick fell where the ring is sensitive, so linearity is untested")
    return float(max(changes))


def budget(folder, code=None, vctrl=None, kvco=None):
    """Phase noise by source and the integrated jitter at 6.0 GHz at the corner in use.

    code, vctrl and kvco may come from a bench that has already found them; otherwise
    the band nearest 6.0 GHz at vmid is found, then the vctrl and gain for 6.0 GHz.
    """
    started = cpu_minutes()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_name()
    vdd = sim.corner_value("vdd")
    kelvin = sim.corner_value("temp") + 273.15

    # find the band and vctrl for 6.0 GHz
    if code is None:
        say(f"{corner}: finding the band for {F_OUT / 1e9:.1f} GHz at vmid")
        code = ring_tuning.band_for(F_OUT, 0.45 * vdd, folder / "tuning")
    if vctrl is None or kvco is None:
        vctrl, kvco = ring_tuning.vctrl_for(F_OUT, code, folder / "tuning")
    say(f"{corner}: band {code}, vctrl {vctrl:.4f} V, gain {kvco / 1e9:.3f} GHz/V")

    # Time the kicks by the ring's own period, so that the three kicks of a halved triplet
    # fall at one phase. At ss the ring ran 0.39% fast, so twelve-cycle windows at the nominal
    # period slipped 0.05 cycle apiece, where the shift per coulomb moved from 414 to 991 fs.
    netlist = sim.netlist(RING_CELLS)
    ports = ring_ports(netlist)
    devices = ring_devices(netlist)
    sim.run(sim.deck("ring probe", kick_deck(code, vctrl, [], FIRST_KICK + PROBE_SPAN, ports, "probe.txt"),
                     RING_CELLS), folder, "probe")
    period = probe_period(read_kicks(folder / "probe.txt", vdd)[0]["rise"], FIRST_KICK)
    if abs(period * F_OUT - 1) > 0.01:
        raise NoiseError(f"the ring ran at {1 / period / 1e9:.4f} GHz, not {F_OUT / 1e9:.1f}")
    say(f"{corner}: the ring's own period {period * 1e12:.3f} ps")

    # kick the ring
    kicks, stop = kick_schedule(period)
    say(f"{corner}: {len(kicks)} kicks of {KICK_CHARGE * 1e15:g} fC in one {stop * 1e9:.1f} ns run")
    # run beside it the same deck with every kick at zero charge, in its own folder, whose
    # edges the kicked run is read against
    still = [Kick(kick.node, kick.time, 0.0) for kick in kicks]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sim.run, sim.deck("ring kicks", kick_deck(code, vctrl, kicks, stop, ports), RING_CELLS),
                            folder, "kicks"),
                pool.submit(sim.run, sim.deck("ring unkicked", kick_deck(code, vctrl, still, stop, ports, "unkicked.txt"),
                                              RING_CELLS), folder / "unkicked", "unkicked")]
        for run in runs:
            run.result()
    edges, waves, time = read_kicks(folder / "kicks.txt", vdd)
    reference, _, _ = read_kicks(folder / "unkicked" / "unkicked.txt", vdd)
    phases, advances, fitted, rms = sensitivities(edges, reference, kicks, period)
    if abs(fitted * F_OUT - 1) > 0.01:
        raise NoiseError(f"the kicked ring ran at {1 / fitted / 1e9:.4f} GHz, not {F_OUT / 1e9:.1f}")
    change = linearity(kicks, advances)
    say(f"{corner}: edge shifts within {rms * 1e15:.1f} fs rms of their stretch means, "
        f"halved kicks within {change * 100:.1f}%")
    if change > LINEARITY:
        raise NoiseError(f"halving a kick changed its shift per coulomb by {change * 100:.1f}%, "
                         "so the kicks are not small-signal")
    sensitivity = by_node(kicks, phases, advances)

    # freeze the ring at bias points of its cycle and take each device's noise
    points, levels = bias_points(time, waves, edges["rise"], fitted, kicks[0].time)
    say(f"{corner}: ring noise at {len(points)} bias points, {len(HELD)} held nodes each")
    sim.run(sim.deck("ring noise", ring_noise_deck(code, vctrl, levels, ports), ["ring", "INVx2_ASAP7_75t_R"]),
            folder, "ring_noise")
    spectra = read_ring_noise(folder, len(points))
    signs = device_signs(spectra, devices)
    f = grid()
    ring_flicker, ring_thermal, shares, slope = ring_phase_noise(spectra, signs, sensitivity, points, f)

    # pump and bias noise in the reset pulse
    say(f"{corner}: PFD reset pulse, pump and bias noise")
    log = sim.run(sim.deck("pump idle", idle_deck(vctrl), PUMP_CELLS), folder, "idle")
    found = sim.measures(log)
    if "sink_gate" not in found:
        raise NoiseError("the idle pump run printed no sink gate level")
    sink = found["sink_gate"]
    sim.run(sim.deck("pump noise", pump_noise_deck(vctrl, sink), PUMP_CELLS), folder, "pump_noise")
    nodes = internal_nodes(sim.netlist(PUMP_CELLS))
    sim.run(sim.deck("PFD reset pulse", reset_deck(vctrl, nodes), PUMP_CELLS), folder, "reset")
    data = sim.read_wrdata(folder / "reset.txt")
    reset = reset_width(data, vdd, ALIGNED[1] - 0.1e-9)
    pump = pump_density(folder / "pump_noise.raw", reset * F_REF, f)

    # freeze refbuf and the PFD at each edge of the reference and fb paths
    crossing = edge_times(data, vdd)
    switching = [node for chain in EDGE_CHAINS for node in chain[1:]]
    levels = {node: {other: float(np.interp(crossing[node], data["time"], data[f"v({other})"]))
                     for other in EDGE_NETS + tuple(nodes)} for node in switching}
    say(f"{corner}: edge noise at {len(switching)} switching nodes of refbuf and the PFD")
    log = sim.run(sim.deck("edge noise", edge_noise_deck(nodes, levels, switching, vctrl, sink), PUMP_CELLS),
                  folder, "edge_noise")
    found = sim.measures(log)
    edges_x = np.zeros(f.shape)
    for chain in EDGE_CHAINS:
        for before, node in zip(chain, chain[1:]):
            number = switching.index(node)
            current = found.get(f"edge_current_{number}")
            if current is None:
                raise NoiseError(f"the edge noise run printed no current for {node}")
            frequency, parts = read_noise(folder / f"edge_{number}.raw")
            flicker = sum(slow for slow, _ in parts.values())
            white = sum(fast for _, fast in parts.values())
            edges_x += edge_timing(f, np.interp(np.log(f), np.log(frequency), flicker),
                                   white[-1], crossing[node] - crossing[before], current)
    edges = 0.5 * (2 * np.pi * F_REF) ** 2 * edges_x

    # shape each source by the loop at this corner
    loop = corner_loop(kvco)
    resistor = np.full(f.shape, 4 * BOLTZMANN * kelvin * loop.r)
    reference = np.full(f.shape, 10 ** (REFERENCE_FLOOR_DBC / 10))
    shaped = shape(f, loop, pump=pump, resistor=resistor, reference=reference)
    shaped["edges"] = shape(f, loop, reference=edges)["reference"]
    shaped["ring flicker"] = shape(f, loop, oscillator=ring_flicker)["ring"]
    shaped["ring thermal"] = shape(f, loop, oscillator=ring_thermal)["ring"]
    total = sum(shaped.values())
    jitters = {name: jitter(f, value) * 1e12 for name, value in shaped.items()}
    jitters["total"] = jitter(f, total) * 1e12

    response = loop_gain.response(loop.icp, loop.kvco, loop.n, loop.r, loop.c1, loop.c2)
    at = np.argmin(np.abs(f - 1e6))
    figures = {
        "jitter_ps": jitters["total"],
        "jitter_ring_ps": float(np.hypot(jitters["ring flicker"], jitters["ring thermal"])),
        "jitter_ring_flicker_ps": jitters["ring flicker"],
        "jitter_ring_thermal_ps": jitters["ring thermal"],
        "jitter_resistor_ps": jitters["resistor"],
        "jitter_pump_ps": jitters["pump"],
        "jitter_edges_ps": jitters["edges"],
        "jitter_reference_ps": jitters["reference"],
        "noise_ring_free_1mhz_dbc": float(dbc(ring_flicker[at] + ring_thermal[at])),
        "noise_ring_flicker_corner_khz": float(_corner(f, ring_flicker, ring_thermal) / 1e3),
        "noise_output_1mhz_dbc": float(dbc(total[at])),
        "noise_band_code": code,
        "noise_vctrl_v": vctrl,
        "noise_kvco_ghz_per_v": kvco / 1e9,
        "noise_bandwidth_mhz": response.bandwidth_hz / 1e6,
        "noise_reset_ps": reset * 1e12,
        "noise_kick_linearity_pct": change * 100,
        "noise_edge_fit_fs": rms * 1e15,
        "noise_flicker_slope": slope,
        "noise_cpu_min": cpu_minutes() - started,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return Budget(corner, code, vctrl, kvco, f,
                  {"ring flicker": ring_flicker, "ring thermal": ring_thermal},
                  shaped, jitters, figures)


def _corner(f, flicker, thermal):
    """Offset at which the ring's flicker part meets its thermal part; their ratio goes as 1/f."""
    return float(f[0] * flicker[0] / thermal[0])


# report and draw

ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, "
            "so this jitter comes from .noise at bias points of the cycle and kicked sensitivities")
LEFT_OUT = ("left out: the dividers' edge noise, the PFD's reset path (it ends up and dn together), "
            "the ring's output buffer, the duty corrector and outbuf, and the part of each kick's "
            "shift that comes more than nine cycles after it, from the tail node's slow return")
SOURCES = ("ring flicker", "ring thermal", "resistor", "pump", "edges", "reference")
LABELS = {"resistor": "filter resistor", "pump": "pump and bias", "edges": "refbuf and PFD edges",
          "reference": "reference floor (assumed)"}


def report(result):
    """Print the notes that go with the figures, then the figures as 'name = number'."""
    print(f"noise: {ESTIMATE}")
    print(f"noise: {LEFT_OUT}")
    print(f"noise: reference floor assumed at {REFERENCE_FLOOR_DBC:g} dBc/Hz at {F_REF / 1e6:g} MHz")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = result.frequency
    total = sum(result.shaped.values())
    free = result.free_running["ring flicker"] + result.free_running["ring thermal"]
    figure, axes = plt.subplots(figsize=(8, 5.5))
    for name in SOURCES:
        axes.semilogx(f, dbc(result.shaped[name]),
                      label=f"{LABELS.get(name, name)}, {result.jitter_ps[name]:.3f} ps")
    axes.semilogx(f, dbc(total), "k", linewidth=2, label=f"total, {result.jitter_ps['total']:.3f} ps rms")
    axes.semilogx(f, dbc(free), "k:", label="ring free-running")
    for limit in BAND:
        axes.axvline(limit, color="grey", linestyle="--")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Estimated phase noise at {F_OUT / 1e9:.1f} GHz, {result.corner}, by source\n"
                   f"(schematic: .noise at bias points and kicked sensitivities, not a noise simulation)")
    axes.set_ylim(max(dbc(total).min() - 50, -200), dbc(free).max() + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={
        "Title": f"Estimated phase noise at 6.0 GHz, {result.corner}",
        "Software": "model/noise_budget.py",
        "Description": f"generated by model/noise_budget.py at {result.corner}, band {result.code}; "
                       f"{ESTIMATE}; {LEFT_OUT}"})
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="estimated phase noise and jitter at 6.0 GHz")
    parser.add_argument("--folder", help="run folder (default build/noise/CORNER)")
    parser.add_argument("--plot", help="PNG to draw (default doc/phase_noise_CORNER.png outside signoff)")
    parser.add_argument("--no-plot", action="store_true")
    options = parser.parse_args(arguments)

    corner = corner_name()
    inside = bool(os.environ.get("SIGNOFF_DIR"))
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "noise" / corner)
    result = budget(folder)
    report(result)
    print(f"cpu_min = {cpu_minutes():.3f}")
    path = options.plot or (None if inside else ROOT / "doc" / f"phase_noise_{corner}.png")
    if path and not options.no_plot:
        plot(result, path)
        say(f"drew {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
