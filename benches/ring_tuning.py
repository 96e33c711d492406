"""Ring tuning measurement"""

import sys
from pathlib import Path

import numpy as np

import sim

CELLS = ["ring", "prescaler", "counter", "dcc_input", "INVx2_ASAP7_75t_R"]
CODES = 64
WINDOW = (0.30, 0.45, 0.60)

# timing of each deck
CYCLES = 4
RAMP = 100e-12
EN_RISE = 300e-12
EDGE = 20e-12
# The ring's tail node and its capacitor settle within 0.01% about 4 ns after the enable or a
# step of vctrl or code (doc/loop_gain.md, Ring tail). Read 1.4 ns after the enable, a deck at
# ss, code 58, read 0.26% low against the same deck read at 12 and 24 ns, so every point is
# read 4 ns or more after the enable and after its own step.
TAIL_SETTLE = 4e-9
START = EN_RISE + EDGE + TAIL_SETTLE
SETTLE = TAIL_SETTLE
# The two halves of a point's cycles agree within this, or the point is still settling. Read
# 4 ns after their steps, settled halves still differed by 0.39% (ss 125 C, code 61, 6.5 GHz,
# 2 ps steps) and 0.52% (ff -40 C, code 26, 4.3 GHz), from the interpolated crossings and
# the counter's load, which changes from one prescaled cycle to the next. The settling
# itself comes from TAIL_SETTLE; this check catches a read far from settled.
SETTLED = 0.01
MAX_STEP = 1e-12
SOURCE_OHMS = 20  # vctrl settles in about 30 ps, well inside SETTLE

# window length, from the slowest top band and widest top step at any corner
SLOWEST_TOP = 4.5e9
WIDEST_STEP = 0.06


class TuningError(ValueError):
    pass


def window_volts():
    """vlo, vmid and vhi at the corner in use."""
    vdd = sim.corner_value("vdd")
    return tuple(share * vdd for share in WINDOW)


def slowest(code):
    """A frequency below any that the code gives at any corner and vctrl."""
    return SLOWEST_TOP / (1 + WIDEST_STEP * (CODES - 1 - code))


def schedule(points, floors=None, cycles=CYCLES, settle=SETTLE, settle_cycles=0.0):
    """Start, measurement start and end of each point's segment.

    floors, if given, holds a frequency known to lie below each point's own, which
    shortens the segments that slowest() would size for the slowest corner. settle_cycles
    adds that many cycles of the floor to each point's settling.
    """
    floors = floors or [None] * len(points)
    if len(floors) != len(points):
        raise TuningError(f"{len(floors)} floors for {len(points)} points")
    segments = []
    time = 0.0
    for index, ((code, _), floor) in enumerate(zip(points, floors)):
        begin = time
        measure_from = begin + settle + settle_cycles / (floor or slowest(code))
        if index == 0:
            measure_from = max(measure_from, begin + START)
        end = measure_from + 1.2 * cycles / (floor or slowest(code))
        segments.append((begin, measure_from, end))
        time = end
    return segments


def pwl(levels, segments):
    values = []
    for index, (level, (begin, _, end)) in enumerate(zip(levels, segments)):
        values.append(f"{begin + (EDGE if index else 0.0):.6g} {level}")
        values.append(f"{end:.6g} {level}")
    return "pwl(" + " ".join(values) + ")"


def build(points, floors=None, cycles=CYCLES, settle=SETTLE, max_step=MAX_STEP, settle_cycles=0.0):
    """Deck body for one transient through every (code, vctrl) point."""
    for code, _ in points:
        if not 0 <= code < CODES:
            raise TuningError(f"no band code {code}")
    segments = schedule(points, floors, cycles, settle, settle_cycles)
    stop = segments[-1][2]
    # The supply ramps up from zero with no operating point, because the
    # operating point of this deck fails to converge with the ff cards at -40 C.
    lines = [f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})"]

    # drive en and the band bits through kit inverters, as the logic will
    lines.append(f"Ven en_in 0 pwl(0 {{vdd}} {EN_RISE:.4g} {{vdd}} {EN_RISE + EDGE:.4g} 0)")
    lines.append("Xen 0 vdd en_in en INVx2_ASAP7_75t_R")
    for bit in range(6):
        levels = ["0" if (code >> bit) & 1 else "{vdd}" for code, _ in points]
        lines.append(f"Vb{bit} b{bit}_in 0 {pwl(levels, segments)}")
        lines.append(f"Xb{bit} 0 vdd b{bit}_in b{bit} INVx2_ASAP7_75t_R")

    # vctrl stands for the filter node
    # Drive vctrl and vcon through a resistance onto a capacitor. A source straight
    # on a gate aborted the ss run at 125 C with "timestep too small" at a band step.
    volts = [f"{value:.6g}" for _, value in points]
    if len(set(volts)) == 1:
        lines.append(f"Vctrl vctrl_in 0 {volts[0]}")
    else:
        lines.append(f"Vctrl vctrl_in 0 {pwl(volts, segments)}")
    lines += [f"Rctrl vctrl_in vctrl {SOURCE_OHMS:g}", "Cctrl vctrl 0 {1.36p*cscale}"]

    # ring and its two loads
    lines += [
        "Xring vctrl b0 b1 b2 b3 b4 b5 en out vdd 0 ring",
        "Xprescaler out 0 prescaled vdd 0 prescaler",
        "Xcounter prescaled 0 0 0 fb vdd 0 counter",
        "Vcon vcon_in 0 {vdd/2}",
        "Rcon vcon_in vcon 1k",
        "Ccon vcon 0 {100f*cscale}",
        "Xdcc_input out vcon vdd pulse vdd 0 dcc_input",
    ]
    lines += ["Cfb fb 0 {1f*cscale}", "Cpulse pulse 0 {1f*cscale}"]
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in
              ("out", "prescaled", "fb", "pulse", "en", "vctrl") + tuple(f"b{bit}" for bit in range(6))]

    # one rising crossing at each end and one in the middle of each window
    lines += [f".tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g} uic", ".control", "run"]
    for index, (_, measure_from, _) in enumerate(segments):
        for name, rise in (("ta", 1), ("tc", cycles // 2 + 1), ("tb", cycles + 1)):
            lines.append(f"meas tran {name}{index} when v(out)={{vdd/2}} rise={rise} td={measure_from:.6g}")
    lines.append(f"meas tran tend find time at={stop - 2 * max_step:.6g}")
    lines.append(".endc")
    return "\n".join(lines) + "\n", segments


def parse(log, segments, cycles=CYCLES, max_step=MAX_STEP):
    """Frequency of each point from the deck's measures; anything missing or out of place raises."""
    found = sim.measures(log)
    stop = segments[-1][2]
    if "tend" not in found or abs(found["tend"] - stop) > 3 * max_step:
        raise sim.SimulationError("the run ended before its stop time")
    frequencies = []
    for index, (_, measure_from, end) in enumerate(segments):
        names = [f"ta{index}", f"tc{index}", f"tb{index}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise sim.SimulationError(f"no crossing for {', '.join(missing)}")
        first, middle, last = (found[name] for name in names)
        # ngspice interpolates a crossing from the step before td, which at ff with 2 ps steps
        # put it 2.1 ps early, so allow two steps
        if not (np.isfinite([first, middle, last]).all() and measure_from - 2 * max_step <= first < middle < last):
            raise sim.SimulationError(f"point {index}: crossings out of order")
        if last > end:
            raise sim.SimulationError(f"point {index}: {cycles} cycles did not fit its window")
        early = (middle - first) / (cycles // 2)
        late = (last - middle) / (cycles - cycles // 2)
        if abs(late / early - 1) > SETTLED:
            raise sim.SimulationError(f"point {index}: period still moving ({early:.4g} s, then {late:.4g} s)")
        frequencies.append(cycles / (last - first))
    return frequencies


def with_ring(text, ring):
    """The deck with its ring subcircuit replaced by the one in another netlist file."""
    old = sim.subcircuits(text).get("ring")
    new = sim.subcircuits(Path(ring).read_text()).get("ring")
    if old is None or new is None:
        raise TuningError(f"no ring subcircuit to swap ({ring})")
    return text.replace(old, new)


class Simulator:
    """Measures (code, vctrl) points in one transient per call.

    Give each process a folder of its own, because every run rewrites the
    folder's .spiceinit. A ring file, if given, stands in for spice/ring.sp.
    """

    def __init__(self, folder, temp=None, ring=None, cycles=CYCLES, settle=None, max_step=None, settle_cycles=0.0):
        self.folder = Path(folder)
        self.temp = temp
        self.ring = ring
        self.cycles = cycles
        self.settle = SETTLE if settle is None else settle
        self.max_step = MAX_STEP if max_step is None else max_step
        self.settle_cycles = settle_cycles
        self.runs = 0

    def __call__(self, points, floors=None):
        body, segments = build(points, floors, self.cycles, self.settle, self.max_step, self.settle_cycles)
        text = sim.deck("ring tuning", body, CELLS, self.temp)
        if self.ring:
            text = with_ring(text, self.ring)
        self.runs += 1
        name = f"ring_tuning_{self.runs}"
        log = sim.run(text, self.folder, name)
        frequencies = parse(log, segments, self.cycles, self.max_step)
        for (code, vctrl), value in zip(points, frequencies):
            print(f"{name}: code {code:2d} at {vctrl:.4f} V: {value / 1e9:.4f} GHz", file=sys.stderr, flush=True)
        return frequencies


def frequency(codes, vctrl, folder, temp=None, probe=None):
    """The ring's frequency in Hz at each code, all at one vctrl, with the ring loaded as in the loop.

    A frequency that does not rise with the code raises.
    """
    probe = probe or Simulator(folder, temp)
    values = probe([(code, vctrl) for code in codes])
    ordered = sorted(zip(codes, values))
    for (low, slower), (high, faster) in zip(ordered, ordered[1:]):
        if high > low and faster <= slower:
            raise TuningError(f"code {high} runs at {faster / 1e9:.4f} GHz, "
                              f"no faster than code {low} at {slower / 1e9:.4f} GHz")
    return values


def band_for(target_hz, vctrl, folder, temp=None, probe=None):
    """The code whose frequency at vctrl is nearest the target.

    A target beyond every band gives the end code nearer to it, 0 or 63.
    """
    probe = probe or Simulator(folder, temp)
    known = {}

    def measured(code):
        if code not in known:
            known[code] = probe([(code, vctrl)])[0]
        return known[code]

    # bisect for the first code at or above the target
    below, above = -1, CODES
    while above - below > 1:
        middle = (below + above) // 2
        if measured(middle) >= target_hz:
            above = middle
        else:
            below = middle

    codes = sorted(known)
    values = [known[code] for code in codes]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TuningError(f"frequency does not rise with the code: {dict(zip(codes, values))}")
    if below < 0:
        return 0
    if above >= CODES:
        return CODES - 1
    return below if target_hz - known[below] < known[above] - target_hz else above


def vctrl_for(target_hz, code, folder, temp=None, probe=None, step=0.01):
    """The vctrl that gives the target at the code, and the gain there in Hz/V, as (vctrl, gain).

    A target outside the window at that code raises.
    """
    probe = probe or Simulator(folder, temp)

    # bracket the target across the window
    volts = window_volts()
    values = probe([(code, value) for value in volts])
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TuningError(f"code {code}: frequency does not rise with vctrl: {values}")
    if not values[0] <= target_hz <= values[-1]:
        raise TuningError(f"code {code} spans {values[0] / 1e9:.4f} to {values[-1] / 1e9:.4f} GHz "
                          f"over the window, not {target_hz / 1e9:.4f} GHz")
    guess = float(np.interp(target_hz, values, volts))

    # refine on three close points, through which a parabola is exact
    centre = min(max(guess, volts[0] + step), volts[-1] - step)
    near = [centre - step, centre, centre + step]
    close = probe([(code, value) for value in near])
    if close[1] <= close[0] or close[2] <= close[1]:
        raise TuningError(f"code {code}: frequency does not rise with vctrl near {guess:.4f} V")
    curve = np.polyfit(np.array(near) - centre, close, 2)
    roots = np.roots(curve - np.array([0, 0, target_hz]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise TuningError(f"code {code}: no vctrl near {guess:.4f} V gives the target")
    offset = roots[np.argmin(np.abs(roots))]
    gain = np.polyval(np.polyder(curve), offset)
    if gain <= 0 or abs(offset) > 2 * step:
        raise TuningError(f"code {code}: the refinement left its points ({centre + offset:.4f} V)")
    return float(centre + offset), float(gain)


def curves(path, folder, step=1, temp=None):
    """Every step-th code (and 63) at vlo, vmid and vhi, written as plain text columns."""
    codes = sorted(set(range(0, CODES, step)) | {CODES - 1})
    probe = Simulator(folder, temp)
    columns = []
    for value in window_volts():
        print(f"curve at {value:.4f} V, {len(codes)} codes", flush=True)
        columns.append(frequency(codes, value, folder, probe=probe))
    volts = ", ".join(f"{value:.4f}" for value in window_volts())
    celsius = sim.corner_value("temp") if temp is None else temp
    header = (f"ring tuning, vdd {sim.corner_value('vdd')} V, {celsius} C\n"
              f"code, then frequency in Hz at vctrl = {volts} V\n"
              f"generated by benches/ring_tuning.py curves")
    table = np.column_stack([codes] + columns)
    np.savetxt(path, table, fmt=["%d"] + ["%.6e"] * len(columns), header=header)
    print(f"wrote {path}", flush=True)


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[0] != "curves":
        print("usage: ring_tuning.py curves OUTFILE [STEP]", file=sys.stderr)
        return 2
    path = Path(arguments[1])
    step = int(arguments[2]) if len(arguments) == 3 else 1
    curves(path, sim.ROOT / "build" / "ring_tuning_runs", step)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
