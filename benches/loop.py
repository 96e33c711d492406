#!/usr/bin/env python3
"""Closed-loop bench at N = 24"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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
PROBE_DELAY_NS = 1.0
DIVIDER_NS = 1.0
RELEASE_NS = 0.5
EQUALISE_NS = 1.0
SETTLE_NS = 450
PROBE_NS = 20
LOCK_CYCLES = 20
SHORT_CYCLES = 10
SHORT_LAG_PS = 20
BUDGET_MIN = 30

# Whole transistor run or two runs (settling run and ten transistor cycles)
FORM = "two-run"

CONTROLS = ["b0", "b1", "b2", "b3", "b4", "b5", "m5", "m6", "pump_en", "preset",
            "ring_en", "div_rst", "dcc_en", "dcc_eq", "bias_en"]
PROBES = ["ref_buf", "fb", "clk_p", "clk_n", "xdut.ring_out", "xdut.vctrl", "xdut.vcp", "xdut.vcn"]


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def cells_text(stand_ins):
    """Transistor cells, with behavioural stand-ins in place of the named blocks."""
    text = sim.netlist([block for block in BLOCKS if block not in stand_ins] + KIT)
    text = sim.without(text, stand_ins)
    for block in stand_ins:
        text += "\n" + (BEHAVIOURAL / f"{block}.sp").read_text()
    return text


def top_text(fitted):
    """spice/recolo.sp, or with the ring and dividers replaced by the fitted stand-in."""
    text = (sim.ROOT / "spice/recolo.sp").read_text()
    if not fitted:
        return text
    lines = [line for line in text.splitlines()
             if not re.match(r"(X(ring|prescaler|counter)|Cw_prescaled)\s", line)]
    if len(lines) != len(text.splitlines()) - 4:
        raise sim.SimulationError("spice/recolo.sp has not exactly one ring, prescaler and counter")
    index = lines.index(".ends")
    lines.insert(index, "Xosc_div vctrl ring_en ring_out fb vdd vss osc_div")
    return "\n".join(lines) + "\n"


def filter_node(text):
    """The node between the filter's resistor and C1, for the preset."""
    body = sim.subcircuits(text)["lpf"]
    for line in body.splitlines():
        word = line.split()
        if word and word[0][0] in "rR" and "vctrl" in (word[1].lower(), word[2].lower()):
            return word[2] if word[1].lower() == "vctrl" else word[1]
    raise sim.SimulationError("the filter has no resistor on vctrl")


def control_sources(levels, vdd):
    """Each control from a source through a kit inverter, as the logic drives it."""
    lines = []
    for name in CONTROLS:
        level = levels[name]
        if isinstance(level, tuple):
            start, stop, at = level
            source = (f"PWL(0 {vdd * (1 - start)} {at}n {vdd * (1 - start)} "
                      f"{at + 0.02}n {vdd * (1 - stop)})")
        else:
            source = f"DC {vdd * (1 - level)}"
        lines.append(f"V{name} {name}_n 0 {source}")
        lines.append(f"X{name} 0 vdd_bench {name}_n {name} INVx2_ASAP7_75t_R")
        lines.append(f"Cw_{name} {name} 0 {{cwire}}")
    return "\n".join(lines)


def loop_deck(name, cells, top, code, vctrl, delay_ns, stop_ns, release_ns, corrector=True,
              max_step="1p"):
    """The loop at N = 24 from a preset vctrl, with the reference delayed by delay_ns."""
    vdd = sim.corner_value("vdd")
    bits = {f"b{index}": (code >> index) & 1 for index in range(6)}
    levels = dict(bits, m5=0, m6=1, preset=0, ring_en=(0, 1, 0.1), div_rst=(1, 0, DIVIDER_NS),
                  dcc_en=int(corrector), dcc_eq=(1, 0, EQUALISE_NS), bias_en=1,
                  pump_en=(0, 1, release_ns))
    node = filter_node(cells)
    probes = " ".join(f"v({probe})" for probe in PROBES)
    body = f"""
* supplies
Vip vdd_ip 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

* reference through 50 ohm
Vref ref_source 0 PULSE(0 {{vdd}} {delay_ns:.6f}n 20p 20p 1.98n 4n)
Rref ref_source ref 50
Cw_ref ref 0 {{cwire}}

* controls
{control_sources(levels, vdd)}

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

* preset filter
.ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlpf.{node})={vctrl:.6f}

.options method=trap
.save {probes} i(vip)
.tran 1p {stop_ns:.3f}n 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {probes} i(vip)
rusage all
.endc
"""
    return "\n".join([f"* Recolo loop at N = {N}", sim.header(), cells, top, body, ".end\n"])


def waves(folder, name):
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    columns = list(data.values())
    if len(columns) != len(PROBES) + 2:
        raise sim.SimulationError(f"{name}: {len(columns)} columns, {len(PROBES) + 2} expected")
    return dict(zip(["time"] + PROBES + ["i(vip)"], columns))


def edges(run, probe, vdd):
    return measure.crossings(run["time"], run[probe], vdd / 2)


def preset_point(stand_ins, folder):
    """Band code nearest 6.0 GHz at vmid, and the vctrl and gain for 6.0 GHz there."""
    vmid = 0.45 * sim.corner_value("vdd")
    if "ring" in stand_ins:
        f0, step, gain, v0 = 4.0e9, 0.0065, 3.0e9, 0.315
        code = int(np.clip(np.round(np.log((F_OUT - gain * (vmid - v0)) / f0) / step), 0, 63))
        return code, v0 + (F_OUT - f0 * np.exp(step * code)) / gain, gain
    import ring_tuning
    code = ring_tuning.band_for(F_OUT, vmid, folder)
    vctrl, gain = ring_tuning.vctrl_for(F_OUT, code, folder)
    return code, vctrl, gain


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


def settle(folder, name, cells, top, code, vctrl, delay_ns, stop_ns, out_probe, out_period,
           corrector, max_step="1p"):
    """Run the loop from the phase step and judge lock over its last cycles."""
    vdd = sim.corner_value("vdd")
    log = sim.run(loop_deck(name, cells, top, code, vctrl, delay_ns, stop_ns, RELEASE_NS,
                            corrector, max_step), folder, name)
    run = waves(folder, name)
    ref = edges(run, "ref_buf", vdd)
    fb = edges(run, "fb", vdd)
    ref = ref[ref < run["time"][-1] - 2e-9]
    result = measure.lock(ref, fb, edges(run, out_probe, vdd), out_period, cycles=LOCK_CYCLES)
    errors = measure.phase_errors(ref, fb)
    figures = {
        "locked": result["locked"],
        "phase_error_ps": abs(result["phase_error"]) * 1e12,
        "spread_ps": result["spread"] * 1e12,
        "period_error_ppm": result["period_error"] * 1e6,
        "step_ps": errors[0] * 1e12,
        "run_min": sim.cost(log)["analysis_s"] / 60,
    }
    return figures, run, ref, errors, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=["whole", "two-run"], default=FORM)
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, or all")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(sim.ROOT / "build/loop")))
    parser.add_argument("--plot", default=os.environ.get("RECOLO_PLOT"),
                        help="draw phase error and vctrl against time into this PNG")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS)
    args = parser.parse_args()

    stand_ins = BLOCKS if args.stand_in == "all" else [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        parser.error(f"no block {', '.join(sorted(unknown))}")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner_value("vdd")
    cells = cells_text(stand_ins)
    top = top_text(fitted=False)
    devices = sim.device_count(cells + top, "recolo")
    corner = os.environ.get("SIGNOFF_CORNER", os.environ.get("RECOLO_CORNER", "tt"))
    say(f"corner {corner}, {args.form} form, stand-ins: {', '.join(stand_ins) or 'none'}, "
        f"{devices} transistors in the loop")

    # find the band and the preset
    say("finding the band for 6.0 GHz")
    code, vctrl, gain = preset_point(stand_ins, folder)
    say(f"band {code}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V")

    # probe the fb phase with the pump off, and measure the cost
    say(f"probe run, {PROBE_NS} ns, pump off")
    log = sim.run(loop_deck("probe", cells, top, code, vctrl, PROBE_DELAY_NS, PROBE_NS,
                            PROBE_NS + 10), folder, "probe")
    cost = sim.cost(log)
    per_eval = cost["load_s"] / (cost["iterations"] * max(devices, 1))
    projected = cost["analysis_s"] * (PROBE_NS / 4 + args.settle_ns) / PROBE_NS / 60
    say(f"cost {per_eval * 1e6:.2f} us per device evaluation, "
        f"{cost['iterations'] / cost['points']:.2f} iterations a point, "
        f"whole run projected at {projected:.1f} min")
    probe = waves(folder, "probe")
    fb = edges(probe, "fb", vdd)
    ref = edges(probe, "ref_buf", vdd)
    fb = fb[fb > DIVIDER_NS * 1e-9]
    if fb.size < 2 or ref.size == 0:
        raise measure.MeasurementError("too few fb or reference edges in the probe run")
    refbuf_delay = ref[0] - PROBE_DELAY_NS * 1e-9

    figures = {"band_code": code, "vctrl_preset_v": vctrl, "kvco_ghz_per_v": gain / 1e9,
               "devices": devices, "cost_us_per_eval": per_eval * 1e6,
               "whole_projected_min": projected}

    if args.form == "whole":
        # place the reference so that the first fb edge lags it by the step
        delay_ns = (fb[0] - STEP_PS * 1e-12 - refbuf_delay) * 1e9
        stop_ns = fb[0] * 1e9 + args.settle_ns
        say(f"whole run, {stop_ns:.0f} ns")
        result, run, ref, errors, lock = settle(folder, "whole", cells, top, code, vctrl,
                                                delay_ns, stop_ns, "xdut.ring_out", 1 / F_OUT,
                                                corrector=True)
        figures.update(result)
        figures.update(window_figures(run, lock["start"], lock["stop"], vdd))
    else:
        figures.update(two_runs(folder, args, stand_ins, code, vctrl, gain, fb, refbuf_delay, vdd))
        run, ref, errors = figures.pop("_plot")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, run["time"], run["xdut.vctrl"], ref, errors)


def two_runs(folder, args, stand_ins, code, vctrl, gain, fb, refbuf_delay, vdd):
    """Settling run on the fitted oscillator and dividers, then ten transistor cycles."""
    figures = {}

    # settle on the oscillator and dividers fitted at this corner
    cells = sim.without(cells_text(stand_ins), ["ring", "prescaler", "counter"])
    fb_period = float(np.mean(np.diff(fb)))
    first_ref = PROBE_DELAY_NS * 1e-9 + refbuf_delay
    fitted = (f".param osc_nominal={F_OUT} osc_f0={N / fb_period:.6e} osc_gain={gain:.6e} "
              f"osc_v0={vctrl:.6f} osc_n={N} osc_offset={-(first_ref + STEP_PS * 1e-12) * F_REF:.6f} "
              f"osc_out=0")
    stand_in, count = re.subn(r"^\.param osc_.*$", fitted, (BEHAVIOURAL / "osc_div.sp").read_text(),
                              flags=re.MULTILINE)
    if count != 1:
        raise sim.SimulationError("the fitted stand-in has no single parameter line")
    cells += "\n" + stand_in
    stop_ns = PROBE_DELAY_NS + args.settle_ns
    say(f"settling run on the fitted oscillator, {stop_ns:.0f} ns")
    result, run, settle_ref, errors, lock = settle(folder, "settling", cells, top_text(fitted=True),
                                                   code, vctrl, PROBE_DELAY_NS, stop_ns, "fb",
                                                   1 / F_REF, corrector=False, max_step="5p")
    figures.update(result)
    figures["_plot"] = (run, settle_ref, errors)
    locked_vctrl = float(np.mean(run["xdut.vctrl"][(run["time"] >= lock["start"])]))

    # ten transistor cycles from lock, with fb lagging a little more
    cells = cells_text(stand_ins)
    lag = lock["phase_error"] + SHORT_LAG_PS * 1e-12
    delay_ns = (fb[0] - lag - refbuf_delay) * 1e9
    stop_ns = fb[0] * 1e9 + SHORT_CYCLES * 4 + 1
    say(f"transistor run from lock, {stop_ns:.0f} ns, fb lagging by {lag * 1e12:.1f} ps")
    sim.run(loop_deck("cycles", cells, top_text(fitted=False), code, locked_vctrl, delay_ns,
                      stop_ns, RELEASE_NS), folder, "cycles")
    short = waves(folder, "cycles")
    ref = edges(short, "ref_buf", vdd)
    fb = edges(short, "fb", vdd)
    out = edges(short, "xdut.ring_out", vdd)
    ref = ref[ref >= fb[0] - 1e-9][:SHORT_CYCLES + 1]
    if ref.size < SHORT_CYCLES + 1:
        raise measure.MeasurementError("the transistor run has too few reference cycles")
    count = int(np.sum((out > ref[0]) & (out <= ref[-1])))
    time = short["time"]
    start_vctrl = float(np.interp(ref[0], time, short["xdut.vctrl"]))
    stop_vctrl = float(np.interp(ref[-1], time, short["xdut.vctrl"]))
    figures.update({
        "cycles_per_ten": count,
        "correction_mv": (stop_vctrl - start_vctrl) * 1e3,
        "correction_sign": int(np.sign(stop_vctrl - start_vctrl)),
    })
    figures.update(window_figures(short, ref[2], ref[-1], vdd))
    return figures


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
    figure.savefig(path, dpi=100)


if __name__ == "__main__":
    main()
