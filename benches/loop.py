#!/usr/bin/env python3
"""Closed-loop bench"""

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
SETTLE_NS = 450
PROBE_NS = 20
LOCK_CYCLES = 20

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


def loop_deck(cells, code, vctrl, delay_ns, stop_ns, release_ns, vdd, folder_name, step="1p"):
    bits = {f"b{index}": (code >> index) & 1 for index in range(6)}
    levels = dict(bits, m5=0, m6=1, preset=0, ring_en=(0, 1, 0.1), div_rst=(1, 0, DIVIDER_NS),
                  dcc_en=1, dcc_eq=(1, 0, 1.0), bias_en=1, pump_en=(0, 1, release_ns))
    node = filter_node(cells)
    probes = " ".join(f"v({name})" for name in PROBES)
    body = f"""
* supplies
Vip vdd_ip 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

* reference through 50 ohm
Vref ref_source 0 PULSE(0 {{vdd}} {delay_ns}n 20p 20p 1.98n 4n)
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
.ic v(xdut.vctrl)={vctrl} v(xdut.xlpf.{node})={vctrl}

.options method=trap
.save {probes} i(vip)
.tran {step} {stop_ns}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder_name}.txt {probes} i(vip)
rusage all
.endc
"""
    return assemble(body, cells)


def assemble(body, cells):
    return "\n".join([f"* Recolo loop at N = {N}", sim.header(), cells,
                      (sim.ROOT / "spice/recolo.sp").read_text(), body, ".end\n"])


def waves(folder, name):
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    columns = list(data.values())
    if len(columns) != len(PROBES) + 2:
        raise sim.SimulationError(f"{name}: {len(columns)} columns, {len(PROBES) + 2} expected")
    named = dict(zip(["time"] + PROBES + ["i(vip)"], columns))
    return named


def preset_point(stand_ins, folder):
    """Band code nearest 6.0 GHz at vmid, and the vctrl that gives 6.0 GHz there."""
    vdd = sim.corner_value("vdd")
    vmid = 0.45 * vdd
    if "ring" in stand_ins:
        f0, step, gain, v0 = 4.0e9, 0.0065, 3.0e9, 0.315
        code = int(np.clip(np.round(np.log((F_OUT - gain * (vmid - v0)) / f0) / step), 0, 63))
        vctrl = v0 + (F_OUT - f0 * np.exp(step * code)) / gain
        return code, vctrl, gain
    import ring_tuning
    code = ring_tuning.band_for(F_OUT, vmid, folder)
    vctrl, gain = ring_tuning.vctrl_for(F_OUT, code, folder)
    return code, vctrl, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="blocks to replace by behavioural stand-ins")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(sim.ROOT / "build/loop")))
    parser.add_argument("--plot", default=os.environ.get("RECOLO_PLOT"),
                        help="draw phase error and vctrl against time into this PNG")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS)
    args = parser.parse_args()

    stand_ins = [name for name in args.stand_in.split(",") if name]
    if args.stand_in == "all":
        stand_ins = BLOCKS
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        parser.error(f"no block {', '.join(sorted(unknown))}")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner_value("vdd")
    cells = cells_text(stand_ins)
    devices = sim.device_count(cells + (sim.ROOT / "spice/recolo.sp").read_text(), "recolo")
    say(f"corner {os.environ.get('SIGNOFF_CORNER', os.environ.get('RECOLO_CORNER', 'tt'))}, "
        f"stand-ins: {', '.join(stand_ins) or 'none'}, {devices} transistors")

    # find the band and the preset
    say("finding the band for 6.0 GHz")
    code, vctrl, gain = preset_point(stand_ins, folder)
    say(f"band {code}, vctrl {vctrl:.4f} V, gain {gain / 1e9:.2f} GHz/V")

    # probe the fb phase with the pump off, and measure the cost
    say(f"probe run, {PROBE_NS} ns")
    log = sim.run(loop_deck(cells, code, vctrl, PROBE_DELAY_NS, PROBE_NS, PROBE_NS + 10, vdd, "probe"),
                  folder, "probe")
    cost = sim.cost(log)
    per_eval = cost["load_s"] / (cost["iterations"] * max(devices, 1))
    projected = cost["analysis_s"] * (PROBE_NS / 4 + args.settle_ns) / PROBE_NS
    say(f"cost {per_eval * 1e6:.2f} us per device evaluation, "
        f"{cost['iterations'] / cost['points']:.2f} iterations a point, "
        f"whole run projected at {projected / 60:.1f} min")
    # place the reference so that the first fb edge lags it by the step
    probe = waves(folder, "probe")
    fb = measure.crossings(probe["time"], probe["fb"], vdd / 2)
    ref = measure.crossings(probe["time"], probe["ref_buf"], vdd / 2)
    fb = fb[fb > DIVIDER_NS * 1e-9]
    if fb.size == 0 or ref.size == 0:
        raise measure.MeasurementError("no fb or reference edge in the probe run")
    delay_ns = PROBE_DELAY_NS + (fb[0] - STEP_PS * 1e-12 - ref[0]) * 1e9
    if delay_ns < 0.1:
        raise measure.MeasurementError(f"the first fb edge at {fb[0] * 1e9:.3f} ns is too early")

    # run the loop from the phase step
    stop_ns = fb[0] * 1e9 + args.settle_ns
    say(f"loop run, {stop_ns:.0f} ns, reference delay {delay_ns:.4f} ns")
    log = sim.run(loop_deck(cells, code, vctrl, delay_ns, stop_ns, RELEASE_NS, vdd, "loop"),
                  folder, "loop")
    run = waves(folder, "loop")
    time = run["time"]
    ref = measure.crossings(time, run["ref_buf"], vdd / 2)
    fb = measure.crossings(time, run["fb"], vdd / 2)
    out = measure.crossings(time, run["xdut.ring_out"], vdd / 2)
    ref = ref[ref < time[-1] - 2e-9]
    result = measure.lock(ref, fb, out, 1 / F_OUT, cycles=LOCK_CYCLES)
    errors = measure.phase_errors(ref, fb)
    start, stop = result["start"], result["stop"]
    figures = {
        "locked": result["locked"],
        "phase_error_ps": abs(result["phase_error"]) * 1e12,
        "power_mw": measure.power(time, run["i(vip)"], vdd, start, stop) * 1e3,
        "duty_p_pct": measure.duty(time, run["clk_p"], vdd / 2, start, stop) * 100,
        "duty_n_pct": measure.duty(time, run["clk_n"], vdd / 2, start, stop) * 100,
        "common_mode_mv": 1e3 * float(np.mean(0.5 * (run["xdut.vcp"] + run["xdut.vcn"])[
            (time >= start) & (time <= stop)])),
        "spread_ps": result["spread"] * 1e12,
        "period_error_ppm": result["period_error"] * 1e6,
        "step_ps": errors[0] * 1e12,
        "band_code": code,
        "vctrl_preset_v": vctrl,
        "kvco_ghz_per_v": gain / 1e9,
        "devices": devices,
        "cost_us_per_eval": per_eval * 1e6,
        "projected_min": projected / 60,
        "run_min": sim.cost(log)["analysis_s"] / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.plot:
        plot(args.plot, time, run["xdut.vctrl"], ref, errors)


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
