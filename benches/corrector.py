#!/usr/bin/env python3
"""Duty corrector bench"""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

BLOCKS = ["dcc_input", "dcc_chain", "outbuf", "dcc_pump", "dcc_filter", "dcc_ota", "bias"]
KIT = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
PORTS = ["ring_out", "clk_p", "clk_n", "dcc_en", "dcc_eq", "bias_en", "ibn", "vdd", "vss"]
CONTROLS = ["dcc_en", "dcc_eq", "bias_en"]
PROBES = ["clk_p", "clk_n", "ring_out", "xdut.vcp", "xdut.vcn", "xdut.vcon"]
CURRENTS = ["i(vip)", "i(v.xdut.vmeter_bias)"]

FIN = 6.0e9
DIN = 0.5
EDGE_PS = 20.0

# bench lines around the corrector
DRIVER = ["drive_1 0 vdd_bench clock_source clock_mid INVx2_ASAP7_75t_R",
          "drive_2 0 vdd_bench clock_mid ring_out INVx2_ASAP7_75t_R"]
DUT = "Xdut ring_out clk_p clk_n dcc_en dcc_eq bias_en ibn vdd_ip 0 corrector"
# the pins, the logic's clock input and the main pump's diode on ibn
LOADS = """Cload_p clk_p 0 20f
Cload_n clk_n 0 20f
Xload_clk 0 vdd_bench clk_p clk_logic INVx1_ASAP7_75t_R
Nibn ibn ibn vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Cw_clk_p clk_p 0 {cwire}
Cw_clk_n clk_n 0 {cwire}"""
# the sink of the pump's unit current in the balance sweep
BIAS = """Xbias en ibn ibd vlo vmid vhi vdd 0 bias
Nibn ibn ibn vdd vdd pmos_lvt l=20n nfin=8"""
FILTER_NODES = ["xdut.xdcc_filter.miller"]
# A run starts from its .ic values as they stand (see the pending row corrector_restart_kick).
START = " uic"

# The supplies rise over 1 ns, because the kit inverters stopped a 100 ps ramp at ff with
# "timestep too small".
RAMP_NS = 1.0

# run lengths and steps
# A 2 ps step kept the final duty within 0.01% of a 0.5 ps run (tt, 6 GHz, 35% input, seed 1),
# and 3 ps within 0.04%. A run continued from one state at ss, 6 GHz, 50% input stayed within
# 0.03% of a 1 ps run over 8 ns at 3 ps, but erred by 0.08% at 2.5 ps, 0.3% at 4 ps and 0.5% at
# 8 ps, because the error depends on where the steps fall on the edges; 5 ps also stopped a wake
# run at ff with "timestep too small". At ff the output edges are about 7 ps, and 3 ps moved
# duty_min at 6.0 GHz and 75% input from 49.52 to 49.34% and duty_max at 35% from 50.37 to
# 50.51%, so ff keeps 2 ps. The trim runs keep 2 ps, as their pin duty sets the source.
STEPS = {"ff": "2p"}
DEFAULT_STEP = "3p"
TRIM_STEP = "2p"
QUIET_STEP = "20p"


def max_step():
    """The preset and wake runs' step at the corner in use, or CORRECTOR_MAX_STEP."""
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("RECOLO_CORNER", "tt")
    return os.environ.get("CORRECTOR_MAX_STEP") or STEPS.get(corner, DEFAULT_STEP)
STANDBY_NS = 30.0
STANDBY_WINDOW_NS = 5.0

# At ss -40 C the standby current still moved by 4% between the last two windows of the
# first run, so an unsettled run goes on from its end state, at most twice more.
STANDBY_RUNS = 3

# presets and the agreement rule
# The presets lie 1 mV apart in vcp - vcn and 6 mV apart in common mode, about twice the
# error of the estimated balance in each, so that both modes are seen to converge.
PRESET_V = 1.0e-3
PRESET_CM_V = 3.0e-3
OTA_SPAN = 0.12
# The pump's balance sweep spans 0.15 to 0.7 vdd: on IHP SG13G2 at ff, -40 C with worst-case
# passives seed 3 balances under 0.3 vdd (the nominal common mode is 0.307 vdd there).
CM_LOW = 0.15
CM_HIGH = 0.7
RUN_NS = 8.0
EXTENSIONS = 6
AGREE_PCT = 0.2
SETTLE_BAND_PCT = 0.5
SETTLE_SKIP_NS = 3.0
FINAL_NS = 2.0

# input duty at the pin
# The two driver inverters move the duty by about 0.4% at 6 GHz (35.4% at the pin for a 35%
# source), so a short run first sets the source until the pin sees the asked duty.
TRIM_BAND = 0.002
TRIM_RUNS = 3
TRIM_NS = 3.0
TRIM_WINDOW_NS = 1.0

# wake from leaked nodes
# The logic holds dcc_eq for EQ_CYCLES + 1 = 3 reference cycles after dcc_en rises.
WAKE_AT_NS = 1.0
WAKE_EQ_NS = 12.0
WAKE_RUN_NS = 20.0
WAKE_EXTENSIONS = 3
WAKE_BAND_PCT = 2.0


class CorrectorError(measure.MeasurementError):
    pass


def say(text):
    print(f"corrector: {text}", file=sys.stderr, flush=True)


# measurements


def cycle_duties(time, signal, level, regular_from=0.0):
    """Start time and high share of every whole cycle, rising edge to rising edge.

    A glitch splits a cycle in two, so a cycle that starts at or after regular_from and lies far
    from the median period fails. A run's first cycles follow its preset and may be anything.
    """
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    if rises.size < 2:
        raise CorrectorError("fewer than two rising edges")
    starts, shares = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise CorrectorError(f"the cycle from {first * 1e9:.4f} ns has {inside.size} falling edges")
        starts.append(first)
        shares.append((inside[0] - first) / (second - first))
    lengths = np.diff(rises)
    judged = rises[:-1] >= regular_from
    if np.any(np.abs(lengths / np.median(lengths) - 1)[judged] > 0.2):
        raise CorrectorError("a cycle is more than 20% off the median period")
    return np.array(starts), np.array(shares)


def final_duty(starts, shares, window):
    """Mean duty of the whole cycles that start in the last window of the run."""
    starts, shares = np.asarray(starts, dtype=float), np.asarray(shares, dtype=float)
    if starts.size == 0 or starts.shape != shares.shape:
        raise CorrectorError("no cycles to average")
    last = starts[-1]
    inside = starts >= last - window
    if np.count_nonzero(inside) < 2:
        raise CorrectorError("fewer than two cycles in the final window")
    return float(np.mean(shares[inside]))


def settling_time(starts, shares, target, band, origin=0.0):
    """Time from origin after which every cycle's duty stays within band of target.

    NaN when the last cycle is still outside the band.
    """
    starts, shares = np.asarray(starts, dtype=float), np.asarray(shares, dtype=float)
    if starts.size == 0 or starts.shape != shares.shape:
        raise CorrectorError("no cycles to judge")
    outside = np.nonzero(np.abs(shares - target) > band)[0]
    if outside.size == 0:
        return max(float(starts[0]) - origin, 0.0)
    if outside[-1] == starts.size - 1:
        return float("nan")
    return float(starts[outside[-1] + 1]) - origin


def agreement(first, second):
    """Largest difference between the final duties of two presets, output by output."""
    if set(first) != set(second) or not first:
        raise CorrectorError("the presets do not measure the same outputs")
    values = [abs(first[name] - second[name]) for name in first]
    if not np.all(np.isfinite(values)):
        raise CorrectorError("a final duty is not finite")
    return float(max(values))


def common_mode(time, vcp, vcn, start, stop):
    """Mean of (vcp + vcn)/2 over [start, stop]."""
    time, vcp, vcn = (np.asarray(value, dtype=float) for value in (time, vcp, vcn))
    if time.shape != vcp.shape or time.shape != vcn.shape or not np.all(np.isfinite(vcp + vcn)):
        raise CorrectorError("the filter nodes do not match the time axis")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise CorrectorError("no points in the common-mode window")
    return float(np.mean(0.5 * (vcp + vcn)[inside]))


# decks


def top_text():
    """The corrector and bias lines of the analog top as a subcircuit, the bias fed through a
    meter of its own."""
    text = (sim.ROOT / "spice/recolo.sp").read_text()
    lines = [line for line in re.sub(r"\n\+", " ", text).splitlines()
             if re.match(r"X(dcc_\w+|outbuf|bias)\s", line)]
    if len(lines) != len(BLOCKS):
        raise sim.SimulationError(f"spice/recolo.sp has {len(lines)} corrector and bias lines, "
                                  f"{len(BLOCKS)} expected")
    nets = {token for line in lines for token in line.split()[1:-1]}
    outside = {"vdd", "vss", "clk_p", "clk_n"} | set(CONTROLS)
    wires = [f"Cw_{net} {net} vss {{cwire}}" for net in sorted(nets - outside)]
    for index, line in enumerate(lines):
        word = line.split()
        if word[-1] == "bias":
            if word[-3] != "vdd":
                raise sim.SimulationError("the bias line has vdd but not third from the end")
            word[-3] = "vdd_bias"
            lines[index] = " ".join(word)
    return "\n".join([f".subckt corrector {' '.join(PORTS)}", *lines, "Vmeter_bias vdd vdd_bias 0",
                      *wires, ".ends"]) + "\n"


TOP = top_text


def cells_text(seed=None, sigma=None):
    text = sim.netlist(BLOCKS + KIT)
    if seed is not None:
        text = sim.area_mismatch(text, seed, BLOCKS) if sigma is None else sim.mismatch(text, seed, sigma, BLOCKS)
    return text


def sg13g2_top():
    """The corrector's top on IHP SG13G2, which joins its leaves, with its drawn straps' loads;
    not a listed cell."""
    folder = sim.ROOT / "spice/sg13g2"
    return (folder / "dcc_top_straps.sp").read_text() + (folder / "dcc_top.sp").read_text()


# The kit's settings replace the module's above. On IHP SG13G2 the corrector runs at 1.0 to
# 1.5 GHz and has its own bias, and the kit's area coefficients set each device's mismatch.
SETTINGS = {
    "asap7": {},
    "sg13g2": dict(
        BLOCKS=["dcc_input", "dcc_chain", "outbuf", "dcc_pump", "dcc_filter", "dcc_ota", "dcc_bias"],
        KIT=["sg13g2_inv_1"],
        CONTROLS=["dcc_en", "dcc_eq"],
        CURRENTS=["i(vip)"],
        FIN=1.5e9,
        EDGE_PS=30.0,
        DRIVER=["drive_1 clock_mid clock_source vdd_bench 0 sg13g2_inv_1",
                "drive_2 ring_out clock_mid vdd_bench 0 sg13g2_inv_1"],
        DUT="Xdut ring_out clk_p clk_n dcc_en dcc_eq vdd_ip 0 dcc_top",
        LOADS="""Cload_p clk_p 0 20f
Cload_n clk_n 0 20f
Cw_clk_p clk_p 0 {cwire}
Cw_clk_n clk_n 0 {cwire}""",
        BIAS="Xbias en ibd vdd 0 dcc_bias",
        FILTER_NODES=["xdut.xdcc_filter.miller"],
        TOP=sg13g2_top,
        STEPS={},
        # 10 ps, about 67 steps a cycle at 1.5 GHz: on the extracted netlists at ss, 1.0 GHz and
        # 50% input every seed's duty read within 0.02% of 5 ps, at half the cost
        DEFAULT_STEP="10p",
        TRIM_STEP="5p",
        QUIET_STEP="50p",
        STANDBY_NS=100.0,
        STANDBY_WINDOW_NS=20.0,
        RUN_NS=40.0,
        SETTLE_SKIP_NS=15.0,
        FINAL_NS=10.0,
        TRIM_NS=10.0,
        TRIM_WINDOW_NS=4.0,
        WAKE_AT_NS=4.0,
        WAKE_RUN_NS=150.0,
        OTA_SPAN=0.3,
        # The kit's devices have inner nodes that .ic can't reach and uic starts at 0 V, which
        # pulled vcp from 0.42 to 0.26 V in the first picosecond through the gates' charge, so
        # each run starts from an operating point with the .ic nodes held.
        START="",
    ),
}


SETTINGS["asap7"] = {key: globals()[key] for key in SETTINGS["sg13g2"]}


def use_kit(name):
    """Take the named kit's settings for every later run of this process."""
    sim.use_kit(name)
    globals().update(SETTINGS[name])


def controls(**levels):
    """Control levels, with the bias enabled where the kit's bench has its own control for it."""
    if "bias_en" in CONTROLS:
        levels["bias_en"] = 1
    return levels


def control_sources(levels, vdd):
    """Each control from a source through a kit inverter, as the logic drives it."""
    lines = []
    for name in CONTROLS:
        lines += sim.control_driver(name, levels[name], vdd)
    return "\n".join(lines)


def clock_source(fin, din, delay_ns=0.0, stopped=False):
    """Pulse of duty din at fin, 50% points, inverted for the two driver stages."""
    if stopped:
        return "DC 0"
    period = 1e9 / fin
    edge = EDGE_PS * 1e-3
    width = din * period - edge
    if width <= edge:
        raise CorrectorError(f"duty {din} leaves no pulse at {fin / 1e9:.2f} GHz")
    return f"PULSE(0 {{vdd}} {delay_ns:.6f}n {edge}n {edge}n {width:.6f}n {period:.6f}n)"


def deck(name, cells, fin, din, stop_ns, levels, initial, max_step, ramp=False, clock_at_ns=0.0,
         stopped=False):
    """The corrector and bias under test, its input clock, controls and loads.

    Every node carries a 1 Tohm shunt (rshunt), without which the kit inverters' internal
    nodes stopped ff runs with "timestep too small". The run writes its probes and, interpolated at a quarter of the run, every node, so that a
    later run can start from its last point.
    """
    vdd = sim.corner_value("vdd")
    supply = f"PWL(0 0 {RAMP_NS}n {{vdd}})" if ramp else "DC {vdd}"
    probes = " ".join([f"v({probe})" for probe in PROBES] + CURRENTS)
    body = f"""
* supplies
Vip vdd_ip 0 {supply}
Vbench vdd_bench 0 {supply}

* input clock through two kit inverters
Vclock clock_source 0 {clock_source(fin, din, clock_at_ns, stopped)}
X{DRIVER[0]}
X{DRIVER[1]}
Cw_clock_mid clock_mid 0 {{cwire}}

* controls
{control_sources(levels, vdd)}

* device under test
{DUT}

* loads
{LOADS}

* start state
{initial}

.options method=trap rshunt=1e12
.tran {stop_ns / 4:.6f}n {stop_ns:.6f}n 0 {max_step}{START}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {probes}
linearize
set filetype=ascii
write {name}_state.raw
rusage all
.endc
"""
    return "\n".join([f"* Duty corrector at {fin / 1e9:.2f} GHz, {din * 100:.0f}% input",
                      sim.header(), cells, TOP(), body, ".end\n"])


SOURCES = {"vdd_ip", "vdd_bench", "clock_source"} | {f"{name}_n" for name in CONTROLS}


def end_state(folder, name, stop_ns):
    """.ic lines for every node at the end of a run, and the node values themselves."""
    vectors = sim.read_raw(Path(folder) / f"{name}_state.raw")
    time = vectors.get("time")
    if time is None or abs(time[-1] * 1e9 - stop_ns) > 1e-6 * stop_ns:
        raise sim.SimulationError(f"{name}: the saved state is not at {stop_ns} ns")
    values = {key.lower(): float(value[-1]) for key, value in vectors.items()}
    return sim.state(vectors, skip=SOURCES), values


# inner nodes that follow a preset node, filled from the netlist by main
FOLLOWERS = {}


def capacitor_followers(text, top="dcc_top", instance="xdut"):
    """Each node of the top's leaves that is a kit capacitor's plus terminal, with the
    capacitor's inner node behind its series resistor.

    A preset that moves only the outer node leaves the capacitor's charge where it was, so the
    inner node must move with it.
    """
    bodies = sim.subcircuits(text)
    if top not in bodies:
        raise sim.SimulationError(f"no subcircuit {top} in the netlist")
    found = {}
    for line in re.sub(r"\n\+", " ", bodies[top]).splitlines()[1:]:
        word = line.split()
        if not word or word[0][0] not in "xX":
            continue
        nets, cell = word[1:-1], word[-1].lower()
        body = bodies.get(cell)
        if body is None:
            continue
        ports = re.sub(r"\n\+", " ", body).splitlines()[0].split()[2:]
        outer = dict(zip([port.lower() for port in ports], nets))
        path = f"{instance}.{word[0].lower()}"
        for inner in re.sub(r"\n\+", " ", body).splitlines()[1:]:
            part = inner.split()
            if len(part) > 3 and part[0][0] in "xX" and part[3].lower() in ("cap_cmim", "cap_rfcmim"):
                plus = part[1].lower()
                node = f"{instance}.{outer[plus].lower()}" if plus in outer else f"{path}.{plus}"
                found.setdefault(node, []).append(f"{path}.{part[0].lower()}.1")
    return found


def preset(nodes):
    """.ic lines for the named nodes and the inner nodes that follow them."""
    lines = []
    for node, value in nodes.items():
        lines += [f".ic v({name})={value:.6f}" for name in [node] + FOLLOWERS.get(node, [])]
    return lines


def override(state, nodes):
    """A start state with the named nodes, and the inner nodes that follow them, set to new values."""
    moved = {name for node in nodes for name in [node] + FOLLOWERS.get(node, [])}
    lines = [line for line in state.splitlines()
             if not any(line.lower().startswith(f".ic v({node})=") for node in moved)]
    lines += preset(nodes)
    return "\n".join(lines)


def waves(folder, name):
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    columns = list(data.values())
    if len(columns) != len(PROBES) + len(CURRENTS) + 1:
        raise sim.SimulationError(f"{name}: {len(columns)} columns, "
                                  f"{len(PROBES) + len(CURRENTS) + 1} expected")
    return dict(zip(["time"] + PROBES + CURRENTS, columns))


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
def periods(fin, stop_ns):
    """stop_ns rounded up to whole input periods, so that a later run starts in phase."""
    period = 1e9 / fin
    return period * np.ceil(stop_ns / period - 1e-6)


def run(folder, name, text):
    log = sim.run(text, folder, name)
    figures = sim.cost(log)
    say(f"{name}: {figures['points']:.0f} points, {figures['analysis_s']:.1f} s")
    return log


def standby(folder, cells, fin, din, vdd):
    """Supply current of the corrector and bias in standby, and the state it leaves."""
    levels = controls(dcc_en=0, dcc_eq=1)
    mid = 0.5 * vdd
    state = "\n".join(preset(dict.fromkeys(["xdut.vcp", "xdut.vcn"] + FILTER_NODES, mid)))
    window = STANDBY_WINDOW_NS * 1e-9
    for attempt in range(STANDBY_RUNS):
        name = "standby" if attempt == 0 else f"standby_{attempt + 1}"
        run(folder, name, deck(name, cells, fin, din, STANDBY_NS, levels, state, QUIET_STEP,
                               ramp=attempt == 0, stopped=True))
        data = waves(folder, name)
        time, supply = data["time"], data["i(vip)"]
        stop = time[-1]
        if stop < 0.999 * STANDBY_NS * 1e-9:
            raise sim.SimulationError(f"{name}: the run ended at {stop * 1e9:.3f} ns")
        total = measure.power(time, supply, 1.0, stop - window, stop)
        earlier = measure.power(time, supply, 1.0, stop - 2 * window, stop - window)
        state, _ = end_state(folder, name, STANDBY_NS)
        if abs(earlier - total) <= max(0.02 * abs(total), 0.05e-6):
            break
        say(f"{name}: standby current still moving ({earlier * 1e6:.3f} uA, then {total * 1e6:.3f} uA)")
    else:
        raise CorrectorError(f"standby current still moving after {STANDBY_RUNS} runs: "
                             f"{earlier * 1e6:.3f} uA, then {total * 1e6:.3f} uA")
    figures = {"standby_ua": total * 1e6}
    if "i(v.xdut.vmeter_bias)" in data:
        figures["standby_bias_ua"] = measure.power(time, -data["i(v.xdut.vmeter_bias)"], 1.0, stop - window, stop) * 1e6
    figures["standby_runs"] = attempt + 1
    return figures, state


def trim_source(din, measure_pin, runs=TRIM_RUNS, band=TRIM_BAND):
    """The source duty that gives din at the input pin, and the pin's duty with it.

    measure_pin(source) runs the driver and returns the pin's duty. Each run moves the source
    by the pin's error, and a pin still outside din +-band after the last run fails.
    """
    source = din
    for _ in range(runs):
        pin = measure_pin(source)
        if not np.isfinite(pin):
            raise CorrectorError(f"the input pin's duty is {pin} with a {source * 100:.2f}% source")
        if abs(pin - din) <= band:
            return source, pin
        source += din - pin
    raise CorrectorError(f"the input pin sees {pin * 100:.3f}% after {runs} runs, "
                         f"outside {din * 100:.1f} +-{band * 100:.1f}%")


def input_duty(folder, cells, fin, din, vdd):
    """Source duty for din at ring_out, from short runs of the driver into the enabled corrector."""
    levels = controls(dcc_en=1, dcc_eq=1)
    stop_ns = periods(fin, TRIM_NS)
    count = [0]

    def measure_pin(source):
        name = f"input_{count[0]}"
        count[0] += 1
        run(folder, name, deck(name, cells, fin, source, stop_ns, levels, "", TRIM_STEP, ramp=True))
        data = waves(folder, name)
        stop = data["time"][-1]
        pin = measure.duty(data["time"], data["ring_out"], vdd / 2, stop - TRIM_WINDOW_NS * 1e-9, stop)
        say(f"{name}: {source * 100:.3f}% source gives {pin * 100:.3f}% at the input pin")
        return pin

    source, pin = trim_source(din, measure_pin)
    return source, {"input_duty_pct": pin * 100, "source_duty_pct": source * 100, "input_runs": count[0]}


def wake(folder, cells, fin, din, vdd, state):
    """From vcp at vdd and vcn at 0 with the corrector stopped, through the eq pulse.

    The run is extended from its own end until both outputs hold 50 +-2% to the end. The
    supply power is read over the final window of the settled run.
    """
    wake_at = periods(fin, WAKE_AT_NS)
    stop_ns = periods(fin, wake_at + WAKE_EQ_NS + WAKE_RUN_NS)
    levels = controls(dcc_en=(0, 1, wake_at), dcc_eq=(1, 0, wake_at + WAKE_EQ_NS))
    initial = override(state, {"xdut.vcp": vdd, "xdut.vcn": 0.0, **dict.fromkeys(FILTER_NODES, vdd)})
    parts = []
    for extension in range(WAKE_EXTENSIONS + 1):
        name = f"wake_{extension}"
        if extension:
            stop_ns = periods(fin, WAKE_RUN_NS)
            levels = controls(dcc_en=1, dcc_eq=0)
        run(folder, name, deck(name, cells, fin, din, stop_ns, levels, initial, max_step(),
                               clock_at_ns=0.0 if extension else wake_at))
        parts.append(waves(folder, name))
        initial, values = end_state(folder, name, stop_ns)
        settle = wake_settling(parts, vdd, wake_at)
        if np.isfinite(settle):
            last = parts[-1]
            stop = last["time"][-1]
            power = measure.power(last["time"], last["i(vip)"], vdd, stop - FINAL_NS * 1e-9, stop)
            return ({"wake_settle_ns": settle * 1e9, "wake_extensions": extension, "power_mw": power * 1e3},
                    initial, values)
    raise CorrectorError(f"wake: the duty is still outside 50 +-{WAKE_BAND_PCT}% after "
                         f"{WAKE_EXTENSIONS} extensions")


def wake_settling(parts, vdd, wake_at):
    """Time from dcc_en rising until both outputs hold 50 +-2% in every cycle.

    Each part continues from the last point of the one before, with its own time from zero.
    """
    offsets = np.concatenate([[0.0], np.cumsum([part["time"][-1] for part in parts])])
    time = np.concatenate([part["time"][1:] + offset if index else part["time"]
                           for index, (part, offset) in enumerate(zip(parts, offsets))])
    settle = []
    for pin in ("clk_p", "clk_n"):
        wave = np.concatenate([part[pin][1:] if index else part[pin] for index, part in enumerate(parts)])
        starts, shares = cycle_duties(time, wave, vdd / 2, regular_from=np.inf)
        settle.append(settling_time(starts, shares, 0.5, WAKE_BAND_PCT / 100, wake_at * 1e-9))
    return max(settle)


def ota_offset(folder, cells, vcn, vcon, vdd, name):
    """vcp - vcn at which the amplifier gives vcon with both inputs near vcn.

    A DC sweep of the amplifier alone with ideal inputs, used only to place the presets of
    each seed near its balance. The sweep runs outward from vcp = vcn in two halves, because
    one started at the low end converged to a meaningless point for seed 1 at ss.
    vcon starts from a nodeset at mid-supply, because without it the first point of seed 1
    at tt, 4 GHz and 35% input converged to vcon at 1.7e16 V. Every node carries 1 Tohm to
    ground, because with the nodeset alone seed 1 at ff, 6.0 GHz and 75% input with the wire
    loads doubled converged to vcon at -3.8 kV over the whole upper half; 1 pS moves the
    nominal sweep there by at most 27 uV.
    """
    step = OTA_SPAN / 400
    body = f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vvcn vcn 0 {vcn:.6f}
Vvcp vcp 0 {vcn:.6f}
Xota vcp vcn en vcon vdd 0 dcc_ota
.nodeset v(vcon)={vdd / 2:.4f}
.options rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
dc Vvcp {vcn:.6f} {vcn - OTA_SPAN:.6f} {-step:.6g}
wrdata {name}_down.txt v(vcon)
dc Vvcp {vcn:.6f} {vcn + OTA_SPAN:.6f} {step:.6g}
wrdata {name}_up.txt v(vcon)
.endc
"""
    sim.run("\n".join(["* Amplifier offset", sim.header(), cells, body, ".end\n"]), folder, name)
    halves = []
    for half in ("down", "up"):
        data = sim.read_wrdata(Path(folder) / f"{name}_{half}.txt")
        halves.append(list(data.values()))
    sweep = np.concatenate([halves[0][0][::-1], halves[1][0][1:]])
    out = np.concatenate([halves[0][1][::-1], halves[1][1][1:]])
    if np.any(np.diff(sweep) <= 0) or np.any(out < -0.1 * vdd) or np.any(out > 1.1 * vdd):
        raise CorrectorError(f"{name}: the amplifier's sweep is not a rising input with outputs "
                             f"between the rails")
    # At ss -40 C seed 2's output wiggled near the low rail, far from vcon, so only a single
    # crossing of vcon is asked for, and it is interpolated between its two points.
    above = out > vcon
    crossing = np.nonzero(above[1:] != above[:-1])[0]
    if crossing.size != 1 or above[0] or not above[-1]:
        raise CorrectorError(f"{name}: the amplifier does not cross {vcon:.3f} V exactly once, rising, "
                             f"within {OTA_SPAN * 1e3:.0f} mV")
    index = int(crossing[0])
    share = (vcon - out[index]) / (out[index + 1] - out[index])
    return float(sweep[index] + share * (sweep[index + 1] - sweep[index])) - vcn


def pump_balance(folder, cells, vdd, name):
    """Common mode at which the pump's sink matches its source, from a DC sweep of the pump
    and bias alone with vcp and vcn tied to an ideal source, used only to place the presets."""
    body = f"""
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vckp ckp 0 {{vdd}}
Vckn ckn 0 0
Vcm vcp 0 {vdd / 2:.6f}
Rtie vcp vcn 1
{BIAS}
Xpump ckp ckn en ibd vcp vcn vdd 0 dcc_pump
.dc Vcm {CM_LOW * vdd:.6f} {CM_HIGH * vdd:.6f} {vdd / 1000:.6g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vcm)
.endc
"""
    sim.run("\n".join(["* Pump balance", sim.header(), cells, body, ".end\n"]), folder, name)
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    sweep, current = list(data.values())
    crossing = measure.crossings(sweep, current, 0.0, rising=True)
    crossing = np.concatenate([crossing, measure.crossings(sweep, current, 0.0, rising=False)])
    if crossing.size != 1:
        raise CorrectorError(f"{name}: the pump's net current crosses zero {crossing.size} times")
    return float(crossing[0])


def summary(results, din):
    """Worst figures over seeds, presets and both outputs.

    results maps each seed to its presets' figures, the presets' agreement and the extensions.
    The worst input is the seeded run whose input pin is farthest from din, with its seed.
    """
    if not results:
        raise CorrectorError("no seeds to sum up")
    duties, modes, settles, apart, ripples, edges, inputs, seeds = [], [], [], [], [], [], [], []
    for seed, (presets, differ, _) in results.items():
        if set(presets) != {"low", "high"}:
            raise CorrectorError("a seed lacks one of its presets")
        apart.append(differ)
        for result in presets.values():
            duties += [result["clk_p"], result["clk_n"]]
            inputs.append(result["input"])
            seeds.append(seed)
            ripples += [result["clk_p_ripple"], result["clk_n_ripple"]]
            modes.append(result["common_mode"])
            settles.append(result["elapsed"] + max(result["clk_p_settle"], result["clk_n_settle"]))
            edges += [result[f"{pin}_{kind}"] for pin in ("clk_p", "clk_n") for kind in ("rise", "fall")]
    if not np.all(np.isfinite(duties + modes + settles + apart + ripples + edges + inputs + [din])):
        raise CorrectorError("a figure is not finite")
    worst = max(range(len(inputs)), key=lambda index: abs(inputs[index] - 100 * din))
    return {
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "preset_apart_pct": max(apart),
        "cycle_spread_pct": max(ripples),
        "common_mode_min_mv": min(modes) * 1e3,
        "common_mode_max_mv": max(modes) * 1e3,
        "settle_ns": max(settles) * 1e9,
        "edge_min_ps": min(edges) * 1e12,
        "edge_max_ps": max(edges) * 1e12,
        "extensions": max(extension for _, _, extension in results.values()),
        "input_duty_min_pct": min(inputs),
        "input_duty_max_pct": max(inputs),
        "input_duty_worst_pct": inputs[worst],
        "input_duty_worst_seed": seeds[worst],
    }


def final_figures(data, vdd, window_ns):
    time = data["time"]
    stop = time[-1]
    figures = {}
    figures["input"] = 100 * measure.duty(time, data["ring_out"], vdd / 2, stop - window_ns * 1e-9, stop)
    for pin in ("clk_p", "clk_n"):
        starts, shares = cycle_duties(time, data[pin], vdd / 2,
                                      regular_from=time[0] + SETTLE_SKIP_NS * 1e-9)
        final = final_duty(starts, shares, window_ns * 1e-9)
        figures[pin] = final * 100
        inside = starts >= starts[-1] - window_ns * 1e-9
        figures[f"{pin}_ripple"] = float(np.ptp(shares[inside])) * 100
        figures[f"{pin}_settle"] = settling_time(starts, shares, final, SETTLE_BAND_PCT / 100)
        figures[f"{pin}_rise"], figures[f"{pin}_fall"] = measure.transitions(
            time, data[pin], 0.2 * vdd, 0.8 * vdd, stop - window_ns * 1e-9, stop)
    figures["common_mode"] = common_mode(time, data["xdut.vcp"], data["xdut.vcn"],
                                         stop - window_ns * 1e-9, stop)
    return figures


def seed_runs(folder, seed, sigma, fin, din, vdd, balance, state):
    """Both presets of one seed, extended until their final duties agree.

    The presets sit a little to each side of the seed's balance, estimated from the nominal
    balance shifted by the seed's pump and amplifier offsets.
    """
    cells = cells_text(seed, sigma)
    middle = balance["common_mode"] + pump_balance(folder, cells, vdd, f"pump_{seed}") - balance["pump"]
    offset = ota_offset(folder, cells, middle, balance["vcon"], vdd, f"ota_{seed}")
    difference = balance["vcp"] - balance["vcn"] + offset - balance["ota"]
    say(f"seed {seed}: presets about {middle * 1e3:.2f} mV common, {difference * 1e3:.2f} mV apart")
    levels = controls(dcc_en=1, dcc_eq=0)
    starts = {}
    for side, sign in (("low", -1), ("high", 1)):
        vcp = middle + sign * PRESET_CM_V + (difference + sign * PRESET_V) / 2
        vcn = middle + sign * PRESET_CM_V - (difference + sign * PRESET_V) / 2
        starts[side] = override(state, {"xdut.vcp": vcp, "xdut.vcn": vcn, **dict.fromkeys(FILTER_NODES, vcp)})
    stop_ns = periods(fin, RUN_NS)
    results = dict.fromkeys(starts)

    def advance(side, extension):
        name = f"seed{seed}_{side}_{extension}"
        run(folder, name, deck(name, cells, fin, din, stop_ns, levels, starts[side], max_step()))
        results[side] = final_figures(waves(folder, name), vdd, FINAL_NS)
        results[side]["elapsed"] = extension * stop_ns * 1e-9
        starts[side], _ = end_state(folder, name, stop_ns)

    # run both presets side by side, each in its own ngspice slot
    with ThreadPoolExecutor(len(starts)) as pool:
        for extension in range(EXTENSIONS + 1):
            list(pool.map(advance, starts, [extension] * len(starts)))
            differ = agreement({pin: results["low"][pin] for pin in ("clk_p", "clk_n")},
                               {pin: results["high"][pin] for pin in ("clk_p", "clk_n")})
            say(f"seed {seed}: " + ", ".join(f"{side} {result['clk_p']:.3f}/{result['clk_n']:.3f}%"
                                             for side, result in results.items())
                + f", apart by {differ:.3f}%")
            # Presets that agree while both still drift on the same slow tail are taken on too.
            settled = all(np.isfinite(result[f"{pin}_settle"]) for result in results.values()
                          for pin in ("clk_p", "clk_n"))
            if differ <= AGREE_PCT and settled:
                break
    return results, differ, extension

def point():
    """What the point asks for: duty with fin and din, wake with fin alone, standby with neither.

    A run outside signoff measures duty at the kit's default point.
    """
    fin, din = os.environ.get("SIGNOFF_FIN"), os.environ.get("SIGNOFF_DIN")
    if fin is None and din is None and "SIGNOFF_CORNER" not in os.environ:
        return "duty", FIN, DIN
    kind = "duty" if din is not None else "wake" if fin is not None else "standby"
    return kind, float(fin) if fin is not None else FIN, float(din) if din is not None else DIN


def print_figures(figures):
    """Every figure as 'name = value', the worst seed's input pin beside the nominal one."""
    names = list(figures)
    if "input_duty_worst_pct" in names:
        for name in ("input_duty_worst_seed", "input_duty_worst_pct"):
            names.remove(name)
            names.insert(names.index("input_duty_pct") + 1, name)
    for name in names:
        print(f"{name} = {figures[name]:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", choices=list(SETTINGS), default="asap7")
    parser.add_argument("--seeds", type=int, nargs="*", default=list(blocks.SEEDS))
    args = parser.parse_args()
    use_kit(args.kit)
    folder = Path(os.environ.get("SIGNOFF_DIR", sim.ROOT / "build/corrector"))
    kind, fin, din = point()
    vdd = sim.corner_value("vdd")
    sigma = sim.corner_value("vt_sigma") if args.kit == "asap7" else None
    spread = f"{sigma * 1e3:.1f} mV" if sigma is not None else "the kit's area coefficients"
    say(f"{kind}: {fin / 1e9:.2f} GHz, {din * 100:.0f}% input, seeds {args.seeds} at {spread}")

    # standby alone
    nominal = cells_text()
    if args.kit != "asap7":
        FOLLOWERS.update(capacitor_followers(nominal + TOP()))
    if kind == "standby":
        figures, _ = standby(folder, nominal, fin, din, vdd)
        figures["cpu_min"] = cpu_minutes()
        print_figures(figures)
        return

    # set the source for din at the input pin, then standby and wake, nominal devices
    source, trimmed = input_duty(folder, nominal, fin, din, vdd)
    figures, state = standby(folder, nominal, fin, source, vdd)
    figures.update(trimmed)
    found, state, values = wake(folder, nominal, fin, source, vdd, state)
    figures.update(found)
    if kind == "wake":
        figures["cpu_min"] = cpu_minutes()
        print_figures(figures)
        return
    balance = {"vcp": values["v(xdut.vcp)"], "vcn": values["v(xdut.vcn)"], "vcon": values["v(xdut.vcon)"]}
    balance["common_mode"] = 0.5 * (balance["vcp"] + balance["vcn"])
    balance["pump"] = pump_balance(folder, nominal, vdd, "pump_nominal")
    balance["ota"] = ota_offset(folder, nominal, balance["common_mode"], balance["vcon"], vdd, "ota_nominal")
    say("nominal balance: " + ", ".join(f"{key} {value * 1e3:.2f} mV" for key, value in balance.items()))

    # both presets of every seed, the seeds side by side
    # A point takes up to eight of the machine's slots, so that under a full machine its wall
    # time follows its own work rather than its queue behind longer benches.
    with ThreadPoolExecutor(len(args.seeds)) as pool:
        runs = {seed: pool.submit(seed_runs, folder, seed, sigma, fin, source, vdd, balance, state)
                for seed in args.seeds}
        results = {seed: run.result() for seed, run in runs.items()}
    figures.update(summary(results, din))
    say(f"input pin: {figures['input_duty_pct']:.3f}% on nominal devices, {figures['input_duty_worst_pct']:.3f}% "
        f"under seed {figures['input_duty_worst_seed']:g}, the farthest from {din * 100:.1f}%")
    if sigma is not None:
        figures["vt_sigma_mv"] = sigma * 1e3
    figures.update({"seeds": len(args.seeds), "cpu_min": cpu_minutes()})
    print_figures(figures)

    # presets that never agreed fail the bench
    apart = [seed for seed, (_, differ, _) in results.items() if differ > AGREE_PCT]
    if apart:
        raise CorrectorError(f"seeds {apart}: the presets still differ by more than {AGREE_PCT}% "
                             f"after {EXTENSIONS} extensions")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"corrector: {error}", file=sys.stderr)
        sys.exit(1)
