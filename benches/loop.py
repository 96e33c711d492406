#!/usr/bin/env python3
"""Closed-loop bench at N = 24"""

import argparse
import contextlib
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

BLOCKS = ["refbuf", "pfd", "pump", "lpf", "bias", "window", "ring", "prescaler", "counter",
          "dcc_input", "dcc_chain", "outbuf", "dcc_pump", "dcc_filter", "dcc_ota"]
KIT = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"

N = 24
F_REF = 250e6
F_OUT = N * F_REF
STEP_PS = 200

# start-up timing in ns
RAMP_NS = 0.1
RAMP_RUN_NS = 20.0
PRE_REFERENCE_NS = 2.0
PRE_PUMP_NS = 5.0
DRIFT_LIMIT = 5e-3
RING_NS = 0.3
EQUALISE_NS = 1.0
DIVIDER_NS = 3.0
FITTED_REFERENCE_NS = 1.0
# At ss the phase error still fell by 0.6 ps in the last 40 ns of a 450 ns run, with a time
# constant near 100 ns, which biased the static error by 1.2 ps.
SETTLE_NS = 600.0

# The start-up run starts the pump's sink gate where the worst seed's servo settled in its
# block run, so it only waits for the servo's amplifier to rejoin, 28 ns after pump_en at tt
# and 40 ns at ss. Started from 0 V, the gate was still 130 mV short after 150 ns at tt.
PRE_NS = 70.0

# The probe run needs only the first fb edge, N ring cycles after the dividers' release.
PROBE_NS = DIVIDER_NS + N / F_OUT * 1e9 + 1.5

# The settling run leaves out the corrector, idle with dcc_en low and the fitted oscillator's
# output held low, and the kit drivers of controls whose loads are all out of the run. The
# bias's ibd sink is then unloaded.
SETTLING_IDLE = ("dcc_input", "dcc_chain", "outbuf", "dcc_pump", "dcc_filter", "dcc_ota")
SETTLING_UNUSED = ("b0", "b1", "b2", "b3", "b4", "b5", "div_rst", "dcc_en", "dcc_eq")

# The static phase error follows the pump's charge per pulse, and a fixed step was 0.06, 0.40
# and 0.74 ps off the 1 ps run's at 2, 3 and 5 ps (tt). Between the reference edges nothing in
# the settling run moves but the filter, so the run takes steps of up to 10 ps and tight charge
# and truncation tolerances, which hold the step under 1 ps through every edge and pulse. Each
# cycle's phase error was within 0.08 ps of the 1 ps run's (0.02 ps at trtol=1), in 0.3 of the
# 2 ps run's time points. With looser tolerances, or steps of 15 ps and more, ngspice stopped
# with "timestep too small" at an fb edge, so a run that stops is taken again at trtol=1, then
# at fixed 2 ps steps.
SETTLING_SETTINGS = (("10p", "trap", "chgtol=1e-17 trtol=3"), ("10p", "trap", "chgtol=1e-17 trtol=1"),
                     ("2p", "trap", ""))

# The ten-cycle run takes 3 ps steps, 55 a ring cycle. Against 2 ps at tt it kept the count,
# power within 0.1% and duties within 0.03%, and fb's mean period moved by 80 ppm against the
# 5000 ppm tolerance. The probe takes the step of the run it places, so that both give the same
# first fb edge (a 1 ps probe put it 2 ps early) and the reference lags by the asked amount.
# In the two-run form the tuning decks read the ring's frequency at the same step, so that the
# fitted preset holds the transistor ring the loop runs. At tt the ring read 0.07% slower than
# at 1 ps, which moved the preset by 0.9 mV. At ff the tuning deck stopped at 3 ps with
# "timestep too small" in the ring's en node, so all three take 2 ps where 3 ps stops.
RING_STEPS = (3e-12, 2e-12)

# Runs with no clock edge and the ring stopped take steps of up to 20 ps with tight charge and
# truncation tolerances. At default tolerances ngspice stopped there with "timestep too small"
# as pump_en rose, at 10 and 20 ps. A run that stops is taken again at fixed 5 ps steps.
QUIET_SETTINGS = (("20p", "trap", "chgtol=1e-17 trtol=1"), ("5p", "trap", ""))

LOCK_CYCLES = 20
SHORT_CYCLES = 10
SHORT_LAG_PS = 20
BUDGET_MIN = 30

# The transistor ring at the settling run's locked vctrl ran 0.14% and 0.20% faster than the
# fitted oscillator at tt and ss, which ten cycles cannot pull in, so the ten-cycle run holds
# fb's mean period to 0.5%. A wrong count moves it by 4.2% or more.
FB_PERIOD_TOLERANCE = 5e-3

# standby: ring, pump and corrector stopped, preset and dcc_eq held, bias on
STANDBY_NS = 24.0
STANDBY_WINDOW_NS = 8.0
STANDBY_REFERENCE_NS = 1.0

# The supply ramp needs 1 ps steps while the supplies rise, since the corrector's input stage
# was too stiff for 5 ps there, so its first RAMP_FINE_NS run at 1 ps and the rest as a quiet run.
RAMP_FINE_NS = 2.0

# The whole transistor run was projected at 53 to 60 minutes at tt and 76 at ss (README,
# simulation cost), over BUDGET_MIN, so CI uses the two-run form and the whole run is a
# make target.
FORM = "two-run"

CONTROLS = ["b0", "b1", "b2", "b3", "b4", "b5", "m5", "m6", "pump_en", "preset",
            "ring_en", "div_rst", "dcc_en", "dcc_eq", "bias_en"]
PROBES = ["ref_buf", "fb", "clk_p", "clk_n", "xdut.ring_out", "xdut.vctrl", "xdut.vcp", "xdut.vcn", "ref"]
SOURCES = {"vdd_ip", "vdd_bench", "ref_source"} | {f"{name}_n" for name in CONTROLS}


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    """CPU time of this process and its finished simulations, in minutes."""
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


@contextlib.contextmanager
def timed(figures, name):
    """Add the CPU minutes of the step inside as the figure {name}_run_min."""
    before = cpu_minutes()
    yield
    spent = cpu_minutes() - before
    figures[f"{name}_run_min"] = spent
    say(f"{name}: {spent:.2f} CPU min")


def cells_text(stand_ins, fitted=False, seed=None):
    """Transistor cells, with behavioural stand-ins in place of the named blocks, and the
    seed's threshold offsets on the PFD and pump when they are on transistors."""
    replaced = set(stand_ins) | ({"ring", "prescaler", "counter"} if fitted else set())
    text = sim.netlist([block for block in BLOCKS if block not in replaced] + KIT)
    text = sim.without(text, replaced)
    if seed is not None:
        text = sim.mismatch(text, seed, sim.corner_value("vt_sigma"),
                            [name for name in blocks.MISMATCH_CELLS if name not in replaced])
    for block in stand_ins:
        if block not in replaced - set(stand_ins):
            text += "\n" + (BEHAVIOURAL / f"{block}.sp").read_text()
    return text


def top_text(fitted, idle=()):
    """spice/recolo.sp, or with the ring and dividers replaced by the fitted stand-in, less the
    idle blocks named."""
    text = (sim.ROOT / "spice/recolo.sp").read_text()
    if not fitted:
        return text
    lines = [line for line in text.splitlines()
             if not re.match(r"(X(ring|prescaler|counter)|Cw_prescaled)\s", line)]
    if len(lines) != len(text.splitlines()) - 4:
        raise sim.SimulationError("spice/recolo.sp has not exactly one ring, prescaler and counter")
    for block in idle:
        kept = [line for line in lines
                if not (line[:1] in ("x", "X") and line.split()[-1].lower() == block)]
        if len(kept) != len(lines) - 1:
            raise sim.SimulationError(f"spice/recolo.sp has not exactly one {block}")
        lines = kept
    lines.insert(lines.index(".ends"), "Xosc_div vctrl ring_en ring_out fb vdd vss osc_div")
    return "\n".join(lines) + "\n"


def without_nodes(state, instances):
    """A start state less the .ic lines of nodes inside the named instances."""
    pattern = re.compile(r"^\.ic v\((" + "|".join(re.escape(name) for name in instances) + r")\.",
                         re.IGNORECASE)
    return "\n".join(line for line in state.splitlines() if not pattern.match(line))


def fitted_oscillator(vctrl, gain, first_ref, step=STEP_PS * 1e-12):
    """The oscillator and dividers fitted at the corner, fb lagging the first reference edge."""
    line = (f".param osc_nominal={F_OUT} osc_f0={F_OUT:.6e} osc_gain={gain:.6e} "
            f"osc_v0={vctrl:.6f} osc_n={N} "
            f"osc_offset={-(first_ref + step) * F_REF:.6f} osc_out=0")
    text, count = re.subn(r"^\.param osc_.*$", line, (BEHAVIOURAL / "osc_div.sp").read_text(),
                          flags=re.MULTILINE)
    if count != 1:
        raise sim.SimulationError("the fitted stand-in has no single parameter line")
    return text


def control_sources(levels, vdd, unused=()):
    """Each control from a source through a kit inverter, as the logic drives it. An unused
    control, one whose every load is out of the run, keeps only its wire load."""
    lines = []
    for name in CONTROLS:
        if name in unused:
            lines.append(f"Cw_{name} {name} 0 {{cwire}}")
            continue
        lines += sim.control_driver(name, levels[name], vdd)
    return "\n".join(lines)


def loop_deck(name, cells, top, code, vctrl, stop_ns, reference, levels, start=None,
              max_step="1p", save_all=False, extra=(), unused=(), method="trap", tolerances=""):
    """The loop at N = 24.

    With no start state the supplies ramp from 0 and only the filter is preset, since the
    cold operating point of the kit cells can fail. Otherwise every node starts where the
    start state left it and the filter starts at vctrl.
    """
    vdd = sim.corner_value("vdd")
    controls = dict({f"b{index}": (code >> index) & 1 for index in range(6)},
                    m5=0, m6=1, preset=0, bias_en=1)
    controls.update(levels)
    node = sim.filter_node(cells)
    probes = " ".join([f"v({probe})" for probe in PROBES] + list(extra))
    if start is None:
        supply = f"PWL(0 0 {RAMP_NS}n {{vdd}})"
        initial = ""
    else:
        supply = "DC {vdd}"
        initial = start
    if reference is None:
        source = "DC {vdd}"
    else:
        delay, period = reference
        source = f"PULSE({{vdd}} 0 {delay:.6f}n 20p 20p {min(period / 2, 2.0) - 0.02:.6f}n {period}n)"
    # Print times to 15 digits, because steps of under 1 fs after a reference edge printed
    # as repeated times at the default 9.
    if save_all:
        output = f"set filetype=ascii\nwrite {name}.raw"
        saves = ""
    else:
        output = f"set wr_singlescale\nset wr_vecnames\nset numdgt=15\nwrdata {name}.txt {probes} i(vip)"
        saves = f".save {probes} i(vip)"
    body = f"""
* supplies
Vip vdd_ip 0 {supply}
Vbench vdd_bench 0 {supply}

* reference through a kit inverter, as from the clock tree
Vref ref_source 0 {source}
Xref 0 vdd_bench ref_source ref INVx2_ASAP7_75t_R
Cw_ref ref 0 {{cwire}}

* controls
{control_sources(controls, vdd, unused)}

* device under test
Xdut ref clk_p clk_n b0 b1 b2 b3 b4 b5 m5 m6 pump_en preset ring_en div_rst dcc_en dcc_eq
+ bias_en fb ref_buf hi lo vdd_ip 0 recolo

* loads: pins and the logic's inputs
Cload_p clk_p 0 20f
Cload_n clk_n 0 20f
Xload_ref 0 vdd_bench ref_buf ref_buf_logic INVx1_ASAP7_75t_R
Xload_fb 0 vdd_bench fb fb_logic INVx1_ASAP7_75t_R
Xload_hi 0 vdd_bench hi hi_logic INVx1_ASAP7_75t_R
Xload_lo 0 vdd_bench lo lo_logic INVx1_ASAP7_75t_R
Cw_clk_p clk_p 0 {{cwire}}
Cw_clk_n clk_n 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_ref_buf ref_buf 0 {{cwire}}
Cw_hi hi 0 {{cwire}}
Cw_lo lo 0 {{cwire}}

* start state
{initial}
.ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.{node})={vctrl:.6f}

.options method={method} {tolerances}
{saves}
.tran 1p {stop_ns:.3f}n {stop_ns - 1 if save_all else 0:.3f}n {max_step} uic
.control
run
{output}
rusage all
.endc
"""
    return "\n".join([f"* Recolo loop at N = {N}", sim.header(), cells, top, body, ".end\n"])


def metered_top(text):
    """The analog top with each block fed through a 0 V source of its own, and the sources' names."""
    lines, meters = [], []
    inside = False
    for line in text.splitlines():
        word = line.split()
        if word and word[0].lower() == ".subckt":
            inside = word[1].lower() == "recolo"
        elif word and word[0].lower() == ".ends":
            inside = False
        if inside and word and word[0][0] in "xX" and "vdd" in (token.lower() for token in word):
            if word[-3].lower() != "vdd":
                raise sim.SimulationError(f"{word[0]} has vdd but not third from the end")
            name = word[0][1:].lower()
            word[-3] = f"vdd_{name}"
            lines += [" ".join(word), f"Vmeter_{name} vdd vdd_{name} 0"]
            meters.append(name)
            continue
        lines.append(line)
    if not meters:
        raise sim.SimulationError("no blocks in the analog top")
    return "\n".join(lines) + "\n", meters


# Standby holds every block still, so it takes the quiet runs' settings.
STANDBY_SETTINGS = QUIET_SETTINGS


def retried(run, settings, name):
    """run(*setting) for each setting in turn until one runs through; the last one's error stands."""
    for index, setting in enumerate(settings):
        try:
            return run(*setting)
        except sim.SimulationError as error:
            if index == len(settings) - 1:
                raise
            say(f"{name}: the run stopped with {setting} ({error}), taken again with {settings[index + 1]}")


def standby(folder, cells, code, vctrl, vectors, vdd):
    """Supply power in standby, and each block's share, from the state after the supply ramp.

    The ring, pump and corrector are stopped, the dividers held in reset, preset and dcc_eq held
    and the bias on, with the reference running. vctrl starts at vmid, where the preset holds it.
    """
    top, meters = metered_top(top_text(fitted=False))
    vmid = float(vectors["v(xdut.vmid)"][-1])
    start = "\n".join(line for line in sim.state(vectors, skip=SOURCES).splitlines()
                      if not re.search(r"v\(xdut\.(vctrl|xlpf\.)", line))
    levels = dict(ring_en=0, div_rst=1, dcc_en=0, dcc_eq=1, pump_en=0, preset=1)
    currents = [f"i(v.xdut.vmeter_{name})" for name in meters]
    say(f"standby run, {STANDBY_NS:.0f} ns")
    retried(lambda step, method, tolerances: sim.run(
                loop_deck("standby", cells, top, code, vmid, STANDBY_NS, (STANDBY_REFERENCE_NS, 4.0), levels,
                          start, max_step=step, extra=currents, method=method, tolerances=tolerances),
                folder, "standby"),
            STANDBY_SETTINGS, "standby")
    data = sim.read_wrdata(folder / "standby.txt")
    columns = list(data.values())
    if len(columns) != len(PROBES) + len(currents) + 2:
        raise sim.SimulationError(f"standby: {len(columns)} columns, {len(PROBES) + len(currents) + 2} expected")
    time, supply = columns[0], columns[-1]
    stop = time[-1]
    if stop < 0.999 * STANDBY_NS * 1e-9:
        raise sim.SimulationError(f"standby: the run ended at {stop * 1e9:.3f} ns")
    window = STANDBY_WINDOW_NS * 1e-9
    total = measure.power(time, supply, vdd, stop - window, stop)
    earlier = measure.power(time, supply, vdd, stop - 2 * window, stop - window)
    if abs(earlier / total - 1) > 0.05:
        raise measure.MeasurementError(f"standby power still moving: {earlier * 1e3:.4f} mW, "
                                       f"then {total * 1e3:.4f} mW")
    shares = {name: measure.power(time, -column, vdd, stop - window, stop)
              for name, column in zip(meters, columns[len(PROBES) + 1:-1])}
    if abs(sum(shares.values()) / total - 1) > 0.01:
        raise measure.MeasurementError("the blocks' standby power does not add up to the supply's")
    say("standby power by block: " + ", ".join(f"{name} {value * 1e6:.1f} uW"
                                                for name, value in sorted(shares.items(), key=lambda item: -item[1])))
    figures = {"standby_power_mw": total * 1e3}
    figures.update({f"standby_{name}_uw": value * 1e6 for name, value in shares.items()})
    ref_buf, ref = columns[1 + PROBES.index("ref_buf")], columns[1 + PROBES.index("ref")]
    figures["reference_delay_ps"] = buffer_delay(time, ref_buf, vdd, STANDBY_REFERENCE_NS, 4.0) * 1e12
    figures["refbuf_delay_ps"] = pin_delay(time, ref, ref_buf, vdd, 4.0) * 1e12
    return figures


def buffer_delay(time, ref_buf, vdd, first_ns, period_ns):
    """Delay of ref_buf's rising edges after the start of each source edge, through the bench's
    kit inverter and the reference buffer, taken over the second half of the run, where the
    supply and bias have settled."""
    found = settled_edges(time, ref_buf, vdd)
    starts = first_ns * 1e-9 + period_ns * 1e-9 * np.floor((found - first_ns * 1e-9) / (period_ns * 1e-9))
    return steady_delay(found - starts, period_ns)


def pin_delay(time, ref, ref_buf, vdd, period_ns):
    """Delay of ref_buf's rising edges after the latest rising edge of the ref pin, the reference
    buffer's own, over the second half of the run."""
    found = settled_edges(time, ref_buf, vdd)
    pins = measure.crossings(time, ref, vdd / 2)
    index = np.searchsorted(pins, found) - 1
    if np.any(index < 0):
        raise measure.MeasurementError("a reference buffer edge with no ref edge before it")
    return steady_delay(found - pins[index], period_ns)


def settled_edges(time, ref_buf, vdd):
    found = measure.crossings(time, ref_buf, vdd / 2)
    found = found[found > time[-1] / 2]
    if found.size == 0:
        raise measure.MeasurementError("no reference buffer edge in the second half of the run")
    return found


def steady_delay(delays, period_ns):
    if np.ptp(delays) > 1e-12 or not 0 < np.median(delays) < period_ns * 1e-9 / 2:
        raise measure.MeasurementError(f"reference buffer delays {np.round(delays * 1e12, 2)} ps")
    return float(np.median(delays))


def waves(folder, name):
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    columns = list(data.values())
    if len(columns) != len(PROBES) + 2:
        raise sim.SimulationError(f"{name}: {len(columns)} columns, {len(PROBES) + 2} expected")
    return dict(zip(["time"] + PROBES + ["i(vip)"], columns))


def edges(run, probe, vdd, after=0.0):
    found = measure.crossings(run["time"], run[probe], vdd / 2)
    return found[found > after]


def preset_point(stand_ins, folder, max_step=None):
    """Band code nearest 6.0 GHz at vmid, and the vctrl and gain for 6.0 GHz there, read at
    max_step (ring_tuning's own by default)."""
    vmid = 0.45 * sim.corner_value("vdd")
    if "ring" in stand_ins:
        f0, step, gain, v0 = 4.0e9, 0.0065, 3.0e9, 0.315
        code = int(np.clip(np.round(np.log((F_OUT - gain * (vmid - v0)) / f0) / step), 0, 63))
        return code, v0 + (F_OUT - f0 * np.exp(step * code)) / gain, gain
    import ring_tuning
    probe = ring_tuning.Simulator(folder, max_step=max_step)
    code = ring_tuning.band_for(F_OUT, vmid, folder, probe=probe)
    vctrl, gain = ring_tuning.vctrl_for(F_OUT, code, folder, probe=probe)
    return code, vctrl, gain


def tuned_preset(stand_ins, folder):
    """preset_point at the first of RING_STEPS whose tuning decks run through, and that step."""
    found = []
    retried(lambda step: found.append((*preset_point(stand_ins, folder, step), f"{step * 1e12:g}p")),
            [(step,) for step in RING_STEPS], "tuning")
    return found[-1]


def running():
    """Controls of a run from the start state: ring started, dividers and corrector released."""
    return dict(ring_en=(0, 1, RING_NS), div_rst=(1, 0, DIVIDER_NS), dcc_en=1,
                dcc_eq=(1, 0, EQUALISE_NS), pump_en=1)


def window_figures(run, start, stop, vdd):
    """Power, output duties and the corrector's common mode over [start, stop]."""
    time = run["time"]
    inside = (time >= start) & (time <= stop)
    return {
        "power_mw": measure.power(time, run["i(vip)"], vdd, start, stop) * 1e3,
        "duty_p_pct": measure.duty(time, run["clk_p"], vdd / 2, start, stop) * 100,
        "duty_n_pct": measure.duty(time, run["clk_n"], vdd / 2, start, stop) * 100,
        "common_mode_mv": 1e3 * float(np.mean(0.5 * (run["xdut.vcp"] + run["xdut.vcn"])[inside])),
    }


def settle(folder, name, cells, top, code, vctrl, start, reference_ns, stop_ns, levels,
           out_probe, out_period, settings=(("1p", "trap", ""),), unused=()):
    """Run the loop from the phase step and judge lock over its last cycles.

    settings holds (maximum step, method, tolerances) to try in turn until a run goes through.
    """
    vdd = sim.corner_value("vdd")
    retried(lambda step, method, tolerances: sim.run(
                loop_deck(name, cells, top, code, vctrl, stop_ns, (reference_ns, 4.0), levels, start, step,
                          unused=unused, method=method, tolerances=tolerances), folder, name),
            settings, name)
    run = waves(folder, name)
    first = reference_ns * 1e-9
    ref = edges(run, "ref_buf", vdd, first)
    fb = edges(run, "fb", vdd, first)
    ref = ref[ref < run["time"][-1] - 2e-9]
    result = measure.lock(ref, fb, edges(run, out_probe, vdd), out_period, cycles=LOCK_CYCLES)
    errors = measure.phase_errors(ref, fb)
    figures = {
        "locked": result["locked"],
        "phase_error_ps": abs(result["phase_error"]) * 1e12,
        "spread_ps": result["spread"] * 1e12,
        "period_error_ppm": result["period_error"] * 1e6,
        "step_ps": errors[0] * 1e12,
    }
    return figures, run, ref, errors, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=["whole", "two-run"], default=os.environ.get("RECOLO_FORM", FORM))
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, or all")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(sim.ROOT / "build/loop")))
    parser.add_argument("--plot", default=os.environ.get("RECOLO_PLOT"),
                        help="draw phase error and vctrl against time into this PNG")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS)
    parser.add_argument("--step-ps", type=float, default=STEP_PS,
                        help="phase step in ps, fb lagging when positive and leading when negative")
    args = parser.parse_args()

    stand_ins = BLOCKS if args.stand_in == "all" else [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        parser.error(f"no block {', '.join(sorted(unknown))}")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner_value("vdd")
    top = top_text(fitted=False)
    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("RECOLO_CORNER", "tt"))
    say(f"corner {corner}, {args.form} form, stand-ins: {', '.join(stand_ins) or 'none'}")

    # find the band and the preset
    figures = {}
    say("finding the band for 6.0 GHz")
    with timed(figures, "tuning"):
        if args.form == "two-run":
            code, vctrl, gain, ring_step = tuned_preset(stand_ins, folder)
        else:
            (code, vctrl, gain), ring_step = preset_point(stand_ins, folder), "1p"
        args.ring_step = ring_step
    say(f"band {code}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V")
    figures.update({"band_code": code, "vctrl_preset_v": vctrl, "kvco_ghz_per_v": gain / 1e9})

    # find the PFD and pump seed with the worst zero-charge offset
    seed = None
    sink_gate = None
    if not set(blocks.MISMATCH_CELLS) & set(stand_ins):
        sigma = sim.corner_value("vt_sigma")
        say(f"PFD and pump under seeds {', '.join(map(str, blocks.SEEDS))}, "
            f"delvtrand sigma {sigma * 1e3:.0f} mV on every device")
        with timed(figures, "seeds"):
            results = blocks.pfd_pump(folder / "pump", vctrl, seeds=blocks.SEEDS, nominal=False)
        worst = blocks.worst_seed(results)
        seed = worst["seed"]
        sink_gate = worst["sink_gate"]
        say(f"worst seed {seed}, zero-charge offset {worst['offset'] * 1e12:+.2f} ps")
        for result in results:
            figures[f"seed{result['seed']}_offset_ps"] = result["offset"] * 1e12
        figures.update({"mismatch_sigma_mv": sigma * 1e3, "mismatch_seed": seed,
                        "mismatch_offset_ps": worst["offset"] * 1e12,
                        "mismatch_reset_ps": worst["reset"] * 1e12,
                        "mismatch_gain_ua": worst["gain"] * 1e6})
    cells = cells_text(stand_ins, seed=seed)
    devices = sim.device_count(cells + top, "recolo")
    say(f"{devices} transistors in the loop")

    # ramp the supplies with the ring stopped, the dividers in reset and the pump off
    say(f"supply ramp, {RAMP_RUN_NS:.0f} ns, ring stopped and pump off")
    levels = dict(ring_en=0, div_rst=1, dcc_en=1, dcc_eq=1, pump_en=0)
    with timed(figures, "ramp"):
        sim.run(loop_deck("ramp", cells, top, code, vctrl, RAMP_FINE_NS, None, levels, max_step="1p",
                          save_all=True), folder, "ramp")
        vectors = sim.read_raw(folder / "ramp.raw")
        initial = sim.state(vectors, skip=SOURCES)
        retried(lambda step, method, tolerances: sim.run(
                    loop_deck("ramp_rest", cells, top, code, vctrl, RAMP_RUN_NS - RAMP_FINE_NS, None, levels,
                              initial, max_step=step, save_all=True, method=method, tolerances=tolerances),
                    folder, "ramp_rest"),
                QUIET_SETTINGS, "ramp_rest")
        vectors = sim.read_raw(folder / "ramp_rest.raw")
    up, down = (vectors[f"v(xdut.{name})"][-1] > vdd / 2 for name in ("up", "dn"))
    if up:
        raise measure.MeasurementError("the PFD raised up with no reference edge")

    # standby supply power, block by block, and the reference's delays
    with timed(figures, "standby"):
        figures.update(standby(folder, cells, code, vctrl, vectors, vdd))
    reference_delay = figures["reference_delay_ps"] * 1e-12

    # clear the PFD if the divider's reset edge set dn, then settle with the pump on
    # Whether dn is set depends on how the counter and PFD power up, so the
    # reference gives one edge only where it is needed.
    say(f"start-up run, {PRE_NS:.0f} ns, pump on{', one reference edge to clear dn' if down else ''}")
    levels["pump_en"] = (0, 1, PRE_PUMP_NS)
    reference = (PRE_REFERENCE_NS, 1000.0) if down else None
    initial = sim.state(vectors, skip=SOURCES)
    if sink_gate is not None:
        initial, count = re.subn(r"^\.ic v\(xdut\.xpump\.sink\)=.*$",
                                 f".ic v(xdut.xpump.sink)={sink_gate:.6g}", initial, flags=re.MULTILINE)
        if count != 1:
            raise sim.SimulationError(f"{count} start values for the pump's sink gate, one expected")
        say(f"pump sink gate starts at {sink_gate * 1e3:.1f} mV, where the seed's servo settled")
    with timed(figures, "start"):
        retried(lambda step, method, tolerances: sim.run(
                    loop_deck("start", cells, top, code, vctrl, PRE_NS, reference, levels, initial,
                              max_step=step, save_all=True, method=method, tolerances=tolerances),
                    folder, "start"),
                QUIET_SETTINGS, "start")
        vectors = sim.read_raw(folder / "start.raw")
    start = sim.state(vectors, skip=SOURCES)
    drift = vectors["v(xdut.vctrl)"][-1] - vctrl
    say(f"vctrl moved {drift * 1e3:.2f} mV in the start-up run")
    if abs(drift) > DRIFT_LIMIT or any(vectors[f"v(xdut.{name})"][-1] > vdd / 2 for name in ("up", "dn")):
        raise measure.MeasurementError(f"the PFD is not idle after the start-up run "
                                       f"(vctrl moved {drift * 1e3:.1f} mV)")

    # find the first fb edge after reset, and measure the cost
    say(f"probe run, {PROBE_NS:.1f} ns")
    with timed(figures, "probe"):
        log = sim.run(loop_deck("probe", cells, top, code, vctrl, PROBE_NS, None, running(), start,
                                max_step=ring_step), folder, "probe")
    cost = sim.cost(log)
    per_eval = cost["load_s"] / (cost["iterations"] * max(devices, 1))
    # project the whole run at its 1 ps steps from the probe's time per point
    projected = cost["analysis_s"] / cost["points"] * (DIVIDER_NS + 3 + args.settle_ns) * 1e3 / 60
    say(f"cost {per_eval * 1e6:.2f} us per device evaluation, "
        f"{cost['iterations'] / cost['points']:.2f} iterations a point, "
        f"whole run projected at {projected:.1f} min")
    probe = waves(folder, "probe")
    fb = edges(probe, "fb", vdd, DIVIDER_NS * 1e-9)
    if fb.size == 0:
        raise measure.MeasurementError("no fb edge in the probe run")
    first_fb = fb[0]

    figures.update({"devices": devices, "cost_us_per_eval": per_eval * 1e6,
                    "whole_projected_min": projected})

    if args.form == "whole":
        reference_ns = (first_fb - args.step_ps * 1e-12 - reference_delay) * 1e9
        stop_ns = first_fb * 1e9 + args.settle_ns
        say(f"whole run, {stop_ns:.0f} ns")
        with timed(figures, "whole"):
            result, run, ref, errors, lock = settle(folder, "whole", cells, top, code, vctrl, start,
                                                    reference_ns, stop_ns, running(),
                                                    "xdut.ring_out", 1 / F_OUT)
        figures.update(result)
        figures.update(window_figures(run, lock["start"], lock["stop"], vdd))
        figures.update(spur_figures(run, lock, gain, "whole run"))

        # the model from the same state, against the whole transistor loop
        figures.update(blocks.model_agreement(folder, code, vctrl, gain, seed, errors, args.step_ps * 1e-12))
    else:
        result, run, ref, errors = two_runs(folder, args, stand_ins, code, vctrl, gain, start,
                                            first_fb, reference_delay, vdd, seed)
        figures.update(result)

    figures["cpu_min"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, run["time"], run["xdut.vctrl"], ref, errors)


def two_runs(folder, args, stand_ins, code, vctrl, gain, start, first_fb, reference_delay, vdd, seed):
    """Settling run on the fitted oscillator and dividers, then ten transistor cycles.

    locked is 1 only when both runs lock: the settling run by its phase error and period, and
    the transistor run by its count in every fb period, its fb period and its correction sign.
    """

    # settle on the oscillator and dividers fitted at this corner, with the idle corrector
    # and the controls of blocks out of the run left out
    cells = cells_text(stand_ins, fitted=True, seed=seed)
    cells += "\n" + fitted_oscillator(vctrl, gain, FITTED_REFERENCE_NS * 1e-9 + reference_delay, args.step_ps * 1e-12)
    fitted_start = "\n".join(line for line in start.splitlines()
                             if not re.search(r"v\(xdut\.(xring|xprescaler|xcounter)\.|"
                                              r"v\(xdut\.(ring_out|prescaled)\)|v\(fb\)", line))
    fitted_start = without_nodes(fitted_start, [f"xdut.x{block}" for block in SETTLING_IDLE]
                                 + [f"x{name}" for name in SETTLING_UNUSED])
    stop_ns = FITTED_REFERENCE_NS + args.settle_ns
    say(f"settling run on the fitted oscillator, {stop_ns:.0f} ns, without {', '.join(SETTLING_IDLE)}")
    levels = dict(ring_en=1, div_rst=0, dcc_en=0, dcc_eq=1, pump_en=1)
    spent = {}
    with timed(spent, "settling"):
        figures, run, ref, errors, lock = settle(folder, "settling", cells,
                                                 top_text(fitted=True, idle=SETTLING_IDLE),
                                                 code, vctrl, fitted_start, FITTED_REFERENCE_NS, stop_ns,
                                                 levels, "fb", 1 / F_REF, settings=SETTLING_SETTINGS,
                                                 unused=SETTLING_UNUSED)
    figures.update(spent)
    locked_vctrl = float(np.mean(run["xdut.vctrl"][run["time"] >= lock["start"]]))
    figures["settling_locked"] = figures.pop("locked")

    # the model from the same state
    figures.update(blocks.model_agreement(folder, code, vctrl, gain, seed, errors, args.step_ps * 1e-12))

    # ten transistor cycles from lock, with fb lagging a little more
    # The fitted oscillator can miss the transistor ring by more than ten cycles pull in (0.53%
    # at ss with the linear tail), and then the run does not start in lock. Such a run is taken
    # once more from the vctrl that the ring's own count asks for; every judgement is the
    # second run's.
    lag = lock["phase_error"] + SHORT_LAG_PS * 1e-12
    start_vctrl = locked_vctrl
    short, counted = ten_cycles(folder, stand_ins, seed, code, start_vctrl, start, first_fb, lag,
                                reference_delay, vdd, figures, args.ring_step)
    figures["cycles_runs"] = 1
    if (np.all(counted["counts"] == N) and abs(counted["period_error"]) > FB_PERIOD_TOLERANCE
            and counted["ring_hz"] > 0):
        trim = -(counted["ring_hz"] - F_OUT) / gain
        figures["first_fb_period_error_ppm"] = counted["period_error"] * 1e6
        figures["vctrl_retrim_mv"] = trim * 1e3
        say(f"the transistor ring ran {(counted['ring_hz'] / F_OUT - 1) * 100:+.3f}% off, "
            f"so the run is taken again with vctrl moved {trim * 1e3:+.2f} mV")
        start_vctrl += trim
        short, counted = ten_cycles(folder, stand_ins, seed, code, start_vctrl, start, first_fb, lag,
                                    reference_delay, vdd, figures, args.ring_step)
        figures["cycles_runs"] = 2
    figures.update({
        "cycles_per_ten": counted["count"],
        "fb_period_cycles_min": int(np.min(counted["counts"])),
        "fb_period_cycles_max": int(np.max(counted["counts"])),
        "fb_period_error_ppm": counted["period_error"] * 1e6,
        "correction_uv_per_ps": counted["slope"] * 1e6 * 1e-12,
        "correction_sign": int(np.sign(counted["slope"])),
        "cycles_locked": counted["locked"],
        "locked": int(figures["settling_locked"] == 1 and counted["locked"] == 1),
    })
    figures.update(window_figures(short, counted["first"], counted["last"], vdd))

    figures.update(spur_figures(run, lock, gain, "settling run"))
    return figures, run, ref, errors


def spur_figures(run, lock, gain, name):
    """The reference spur from vctrl's ripple over a run's lock window.

    The ripple goes through the oscillator's measured gain, because a sideband near -50 dBc
    moves the ring's edges by well under a femtosecond, below what the transient resolves.
    The window is the run's last cycles in lock, where the PFD, pump and filter are
    transistors; the ten-cycle run is not used, because it starts off lock and corrects.
    """
    spur, ripple = measure.sideband(run["time"], run["xdut.vctrl"], F_REF, gain, lock["start"], lock["stop"])
    cycles = (lock["stop"] - lock["start"]) * F_REF
    say(f"reference spur {spur:.1f} dBc from a {ripple * 1e6:.1f} uV vctrl ripple at 250 MHz through "
        f"{gain / 1e9:.2f} GHz/V, over the {name}'s last {cycles:.0f} reference cycles, in lock")
    return {"spur_dbc": spur, "vctrl_ripple_uv": ripple * 1e6}


def ten_cycles(folder, stand_ins, seed, code, vctrl, start, first_fb, lag, reference_delay, vdd, figures,
               ring_step):
    """Ten reference cycles on transistors from vctrl, judged by count, period and correction."""
    reference_ns = (first_fb - lag - reference_delay) * 1e9
    stop_ns = first_fb * 1e9 + SHORT_CYCLES * 4 + 1
    say(f"transistor run from lock, {stop_ns:.0f} ns, vctrl {vctrl * 1e3:.2f} mV, "
        f"fb lagging by {lag * 1e12:.1f} ps")
    spent = {}
    with timed(spent, "cycles"):
        sim.run(loop_deck("cycles", cells_text(stand_ins, seed=seed), top_text(fitted=False), code,
                          vctrl, stop_ns, (reference_ns, 4.0), running(), start, max_step=ring_step),
                folder, "cycles")
        short = waves(folder, "cycles")
    for key, value in spent.items():
        figures[key] = figures.get(key, 0.0) + value
    ref_short = edges(short, "ref_buf", vdd, reference_ns * 1e-9)[:SHORT_CYCLES + 1]
    out = edges(short, "xdut.ring_out", vdd)
    if ref_short.size < SHORT_CYCLES + 1:
        raise measure.MeasurementError("the transistor run has too few reference cycles")
    count = int(np.sum((out > ref_short[0]) & (out <= ref_short[-1])))
    fb_short = edges(short, "fb", vdd, DIVIDER_NS * 1e-9)
    errors_short = measure.phase_errors(ref_short, fb_short)

    # sample vctrl half a cycle ahead of each reference edge, between pulses
    halfway = ref_short - 0.5 / F_REF
    slope = measure.correction(errors_short, np.interp(halfway, short["time"], short["xdut.vctrl"]))

    # judge the count in every fb period, fb's period and the correction's sign
    half = 0.5 / F_REF
    fb_window = fb_short[(fb_short > ref_short[0] - half) & (fb_short < ref_short[-1] + half)]
    counted = measure.count_lock(ref_short, fb_window, out, slope, N, FB_PERIOD_TOLERANCE)
    inside = out[(out > ref_short[0]) & (out <= ref_short[-1])]
    counted["ring_hz"] = (inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 1 else 0.0
    counted.update({"count": count, "slope": slope, "first": ref_short[2], "last": ref_short[-1]})
    return short, counted


def plot(path, time, vctrl, ref, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(ref * 1e9, errors * 1e12, ".", markersize=3)
    top.set_ylabel("phase error (ps)")
    top.grid(True)
    bottom.plot(time * 1e9, vctrl * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": "generated by benches/loop.py"})


if __name__ == "__main__":
    main()
