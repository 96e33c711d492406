"""Noise budget runs and their reading"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import sim  # noqa: E402

N = 24
F_REF = 250e6
F_OUT = N * F_REF
BAND = (10e3, 100e6)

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

# ring noise: bias points of the cycle, a sweep through the band and one at each
# harmonic that the bias points resolve
BIAS_POINTS = 12
BAND_POINTS_PER_DECADE = 3
HARMONICS = BIAS_POINTS // 2
# A device reaches a held node when its noise there is above this share of its largest.
REACHES = 1e-4


class NoiseError(ValueError):
    pass


def say(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def sweep(band=BAND, per_decade=BAND_POINTS_PER_DECADE, harmonics=HARMONICS, f_out=F_OUT):
    """The frequencies of the ring's noise sweep, as ngspice steps them."""
    decades = int(round(np.log10(band[1] / band[0]) * per_decade))
    inside = band[0] * 10 ** (np.arange(decades + 1) / per_decade)
    return np.concatenate((inside, f_out * np.arange(1, harmonics + 1)))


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


def ring_groups(text):
    """Each transistor and resistor of the ring as 'stages' or 'tail mirror'.

    The stages are every element on a stage node or on a node that a capacitor ties to
    one (the bank's plates): the inverters, the bank and the park device. The rest feeds
    the tail through its mirror.
    """
    body = sim.subcircuits(text).get("ring")
    if body is None:
        raise NoiseError("no ring subcircuit in the netlist")
    elements = {}
    for line in re.sub(r"\n\+", " ", body).splitlines()[1:]:
        word = re.split(r"\s[$;]", line)[0].split()
        if word and word[0][0] in "nNrRcC":
            terminals = word[1:4] if word[0][0] in "nN" else word[1:3]
            elements[word[0].lower()] = {node.lower() for node in terminals}
    stage_side = set(STAGES)
    for name, nodes in elements.items():
        if name[0] == "c" and nodes & set(STAGES):
            stage_side |= nodes - {"vdd", "vss", "0"}
    groups = {name: "stages" if nodes & stage_side else "tail mirror"
              for name, nodes in elements.items() if name[0] != "c"}
    if "tail mirror" not in groups.values():
        raise NoiseError("the ring has no device apart from its stages")
    return groups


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
    # vctrl and vcon reach their gates through a resistance onto a capacitor, as in the tuning
    # deck: at ss, band 58, 300.75 mV, a source straight on the gates stopped the run with
    # "timestep too small" at vcon. 20 ohms onto the filter's C2 is a pole near 6 GHz.
    lines += [f"Vctrl vctrl_in 0 {vctrl:.6f}", "Rctrl vctrl_in vctrl 20", "Cctrl vctrl 0 {1.36p*cscale}",
              ring_instance(ports)]

    # loads as in the loop
    lines += ["Xprescaler out 0 prescaled vdd 0 prescaler",
              "Xcounter prescaled 0 0 0 fb vdd 0 counter",
              "Vcon vcon_in 0 {vdd/2}", "Rcon vcon_in vcon 1k", "Ccon vcon 0 {100f*cscale}",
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
    the noise output. Each point and node gives two files, noise_POINT_NODE_band.raw
    through the band and noise_POINT_NODE_harmonics.raw at the carrier's harmonics.
    """
    lines = ["Vdd vdd 0 {vdd}"]
    lines += controls(code, enable_ramp=False)
    lines += [f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1", ring_instance(ports), "Cwout out 0 {cwire}"]
    for node in HELD:
        lines += [f"Vhold_{node} hold_{node} 0 {levels[node][0]:.6f}",
                  f"Vsense_{node} hold_{node} xring.{node} 0",
                  f"Hsense_{node} sense_{node} 0 Vsense_{node} 1"]
    lines += [f"Vfreeze_{name} {net} 0 {levels[name][0]:.6f}" for name, net in FROZEN.items()]
    sweeps = {"band": f"dec {BAND_POINTS_PER_DECADE} {BAND[0]:.6g} {BAND[1]:.6g}",
              "harmonics": f"lin {HARMONICS} {F_OUT:.6g} {HARMONICS * F_OUT:.6g}"}
    lines += [".control", "set filetype=ascii"]
    for point in range(len(levels[HELD[0]])):
        lines += [f"alter Vhold_{node} dc = {levels[node][point]:.6f}" for node in HELD]
        lines += [f"alter Vfreeze_{name} dc = {levels[name][point]:.6f}" for name in FROZEN]
        for node in HELD:
            for part, steps in sweeps.items():
                lines += [f"noise v(sense_{node}) Vctrl {steps} 1",
                          "setplot noise1", f"write noise_{point}_{node}_{part}.raw", "destroy all"]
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


@dataclass
class Spectra:
    """Noise densities into each held node: node -> point -> {device: (flicker, white)} at each frequency."""
    frequency: np.ndarray
    densities: dict = field(default_factory=dict)


def read_ring_noise(folder, count):
    """Each held node's spectra at count bias points, the band's file joined to the harmonics'."""
    frequency = None
    densities = {}
    for node in HELD:
        for point in range(count):
            (low, band), (high, harmonics) = (read_noise(Path(folder) / f"noise_{point}_{node}_{part}.raw")
                                              for part in ("band", "harmonics"))
            found = np.concatenate((low, high))
            if np.any(np.diff(found) <= 0):
                raise NoiseError(f"noise_{point}_{node}: the band's frequencies run into the harmonics'")
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or not np.allclose(found, frequency):
                raise NoiseError(f"noise_{point}_{node} has other frequencies")
            silent = {"band": (np.zeros(low.size),) * 2, "harmonics": (np.zeros(high.size),) * 2}
            densities.setdefault(node, []).append({
                name: tuple(np.concatenate(pair) for pair in zip(band.get(name, silent["band"]),
                                                                 harmonics.get(name, silent["harmonics"])))
                for name in band.keys() | harmonics.keys()})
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
    # Shunt every node, because at ff -40 C, once the pump was resized, the third edge's
    # operating point was singular at PFD nodes under every stepping method.
    lines += [".options rshunt=1e12", ".control", "set filetype=ascii"]
    for number, node in enumerate(switching):
        lines += [f"alter Vhold{index} dc = {levels[node][other]:.6f}" for index, other in enumerate(held)]
        index = held.index(node)
        lines += ["op", f"let edge_current_{number} = i(Vsense{index})", f"print edge_current_{number}",
                  f"noise v(sense{index}) Vdd dec 5 {BAND[0] / 10:.6g} {BAND[1] * 10:.6g} 1",
                  "setplot noise1", f"write edge_{number}.raw", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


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


# run the decks

@dataclass
class Kicked:
    """What the kick runs give: the ring's own period, each held node's sensitivity
    as (kick phases, advance per coulomb), the bias points and the held nodes' levels there."""
    period: float
    sensitivity: dict
    points: np.ndarray
    levels: dict
    fit_rms: float
    linearity: float


def kick_ring(folder, code, vctrl, vdd, ports, corner):
    """Probe the ring's period, then kick it and read the sensitivity and the bias points."""
    # Time the kicks by the ring's own period, so that the three kicks of a halved triplet
    # fall at one phase. At ss the ring ran 0.39% fast, so twelve-cycle windows at the nominal
    # period slipped 0.05 cycle apiece, where the shift per coulomb moved from 414 to 991 fs.
    sim.run(sim.deck("ring probe", kick_deck(code, vctrl, [], FIRST_KICK + PROBE_SPAN, ports, "probe.txt"),
                     RING_CELLS), folder, "probe")
    period = probe_period(read_kicks(folder / "probe.txt", vdd)[0]["rise"], FIRST_KICK)
    if abs(period * F_OUT - 1) > 0.01:
        raise NoiseError(f"the ring ran at {1 / period / 1e9:.4f} GHz, not {F_OUT / 1e9:.1f}")
    say(f"{corner}: the ring's own period {period * 1e12:.3f} ps")

    # kick, and beside it run the same deck with every kick at zero charge, in its own
    # folder, whose edges the kicked run is read against
    kicks, stop = kick_schedule(period)
    say(f"{corner}: {len(kicks)} kicks of {KICK_CHARGE * 1e15:g} fC in one {stop * 1e9:.1f} ns run")
    still = [Kick(kick.node, kick.time, 0.0) for kick in kicks]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sim.run, sim.deck("ring kicks", kick_deck(code, vctrl, kicks, stop, ports), RING_CELLS),
                            folder, "kicks"),
                pool.submit(sim.run, sim.deck("ring unkicked", kick_deck(code, vctrl, still, stop, ports, "unkicked.txt"),
                                              RING_CELLS), folder / "unkicked", "unkicked")]
        for run in runs:
            run.result()

    # read each kick's shift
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
    points, levels = bias_points(time, waves, edges["rise"], fitted, kicks[0].time)
    return Kicked(period, by_node(kicks, phases, advances), points, levels, rms, change)


def ring_noise(folder, code, vctrl, levels, ports):
    """Freeze the ring at each bias point and read each device's noise into the held nodes."""
    sim.run(sim.deck("ring noise", ring_noise_deck(code, vctrl, levels, ports), ["ring", "INVx2_ASAP7_75t_R"]),
            folder, "ring_noise")
    spectra = read_ring_noise(folder, len(levels[HELD[0]]))
    if spectra.frequency.shape != sweep().shape or not np.allclose(spectra.frequency, sweep(), rtol=1e-6):
        raise NoiseError("the ring's noise files do not hold the sweep that the deck asked for")
    return spectra


@dataclass
class PumpRuns:
    """The pump's noise file, the PFD's reset pulse, and each refbuf and PFD edge as
    (frequency, flicker, white, window, slewing current)."""
    noise: Path
    reset: float
    edges: list


def pump_and_edges(folder, vctrl, vdd, corner):
    """Run the pump's noise in the reset pulse, the pulse itself, and the noise at each edge."""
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

    # freeze refbuf and the PFD at each edge of the reference and fb paths
    crossing = edge_times(data, vdd)
    switching = [node for chain in EDGE_CHAINS for node in chain[1:]]
    levels = {node: {other: float(np.interp(crossing[node], data["time"], data[f"v({other})"]))
                     for other in EDGE_NETS + tuple(nodes)} for node in switching}
    say(f"{corner}: edge noise at {len(switching)} switching nodes of refbuf and the PFD")
    log = sim.run(sim.deck("edge noise", edge_noise_deck(nodes, levels, switching, vctrl, sink), PUMP_CELLS),
                  folder, "edge_noise")
    found = sim.measures(log)
    edges = []
    for chain in EDGE_CHAINS:
        for before, node in zip(chain, chain[1:]):
            number = switching.index(node)
            current = found.get(f"edge_current_{number}")
            if current is None:
                raise NoiseError(f"the edge noise run printed no current for {node}")
            frequency, parts = read_noise(folder / f"edge_{number}.raw")
            flicker = sum(slow for slow, _ in parts.values())
            white = sum(fast for _, fast in parts.values())
            edges.append((frequency, flicker, white, crossing[node] - crossing[before], current))
    return PumpRuns(folder / "pump_noise.raw", reset, edges)
