#!/usr/bin/env python3
"""Loop model bench: block fits at the corner, then the model rows"""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import noise_budget  # noqa: E402
import ring  # noqa: E402
import run as model_run  # noqa: E402
import sim  # noqa: E402

F_REF = 250e6
F_OUT = 24 * F_REF
END_TEMPS = (-40.0, 125.0)

# The ring ran 12 to 14% faster at -40 C than at 25 C at tt and 11 to 13% slower at 125 C,
# so the ends' segments are sized for a further 20%.
END_FLOOR = 0.8
LOGIC_DELAY = 50e-12

# The pump's other N are swept at the hot end only, where its headroom is least, and the cold
# end takes their ratio to N = 24 from there, which saves a minute a corner.
MODES_TEMP = 125.0
MODEL_TESTS = ("lock_n16", "lock_n20", "lock_n24", "relock", "ramp")
RELOCK_STEP = 25.0
NOISE_SOURCES = ("ring", "resistor", "pump", "edges", "dividers", "output_path", "reference")

# The pump is swept at the widest seeded window's ends as well as at 0.45 vdd, because its up
# cells lose headroom near vhi and a hold point can sit a comparator offset beyond the nominal trip.
PUMP_POINTS = model_fit.PUMP_POINTS
MID_SHARE = 0.45


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def corner_temp():
    """The corner's temperature from the header, which must agree with SIGNOFF_TEMP when signoff sets it."""
    temp = sim.corner_value("temp")
    given = os.environ.get("SIGNOFF_TEMP")
    if given is not None and float(given) != temp:
        raise BenchError(f"SIGNOFF_TEMP is {given} but the header's .temp is {temp:g}")
    return temp


def relock_plan(corner, temp):
    """The warmer and the cooler relock case at a corner, each as (from, to) in C.

    Both move 25 C inward from the end of the temperature range where the corner sits, or
    either way from a corner inside it.
    """
    try:
        expected = float(sim.corner(corner)["temp"])
    except sim.SimulationError as error:
        raise BenchError(f"no relock plan: {error}") from None
    if temp != expected:
        raise BenchError(f"corner {corner} runs at {expected:g} C, not {temp:g} C")
    low, high = END_TEMPS
    if temp == high:
        return (high - RELOCK_STEP, high), (high, high - RELOCK_STEP)
    if temp == low:
        return (low, low + RELOCK_STEP), (low + RELOCK_STEP, low)
    if low + RELOCK_STEP <= temp <= high - RELOCK_STEP:
        return (temp, temp + RELOCK_STEP), (temp, temp - RELOCK_STEP)
    raise BenchError(f"no relock plan at {temp:g} C, {RELOCK_STEP:g} C from an end of {low:g} to {high:g} C")


def check_covered(temps):
    """Refuse a model temperature outside the ring table, where the model stops."""
    low, high = min(model_fit.TEMPS), max(model_fit.TEMPS)
    outside = sorted({temp for temp in temps if not low <= temp <= high})
    if outside:
        raise BenchError(f"the ring table covers {low:g} to {high:g} C, not "
                         f"{', '.join(f'{temp:g}' for temp in outside)} C")


def measure_ring(folder, vdd, window):
    """The fitted table over the three temperatures, and the fit's residuals. The table must
    span the window, the widest seeded one in the bench.

    25 C is taken first; its floors, lowered by END_FLOOR, size the segments at -40 and
    125 C, where every code moves by less than 10%.
    """
    volts = [share * vdd for share in model_fit.VOLT_SHARES]
    if not volts[0] < window["vlo_trip"] < window["vhi_trip"] < volts[-1]:
        raise BenchError(f"the table's vctrl points {volts[0]:.4f} to {volts[-1]:.4f} V do not span the window "
                         f"({window['vlo_trip']:.4f} to {window['vhi_trip']:.4f} V)")
    codes = list(model_fit.FIT_CODES) + list(model_fit.CHECK_CODES)
    runs = {}
    runs[25.0], floors = blocks.ring_runs(folder / "ring_25", codes, volts, temp=25.0)
    floors = [END_FLOOR * floor for floor in floors]
    with ThreadPoolExecutor(max_workers=len(END_TEMPS)) as pool:
        ends = {temp: pool.submit(blocks.ring_runs, folder / f"ring_{temp:g}", codes, volts, temp=temp, floors=floors)
                for temp in END_TEMPS}
        for temp, run in ends.items():
            runs[temp] = run.result()[0]
    table, residuals = model_fit.ring_table(volts, runs)
    return volts, table, residuals


def widest(lows, highs):
    """The widest window over seeds: the lowest low trip point and the highest high one."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.ndim != 1 or lows.size == 0 or lows.shape != highs.shape:
        raise BenchError("need a low and a high trip point for every seed")
    if not np.all(np.isfinite(lows) & np.isfinite(highs)):
        raise BenchError("a seeded trip point is not finite")
    if np.any(highs <= lows):
        raise BenchError("a seeded window is closed")
    return float(lows.min()), float(highs.max())


def pump_volts(vdd, spread):
    """vctrl of each pump point: the spread's ends and 0.45 vdd, which must lie between them."""
    volts = {"vlo": spread["vlo_trip"], "mid": MID_SHARE * vdd, "vhi": spread["vhi_trip"]}
    if not volts["vlo"] < volts["mid"] < volts["vhi"]:
        raise BenchError(f"0.45 vdd ({volts['mid']:.4f} V) lies outside the window "
                         f"({volts['vlo']:.4f} to {volts['vhi']:.4f} V)")
    return volts


def band_at(table, volts, temp, vdd, window, target=F_OUT):
    """The band that holds the target nearest vmid at a table temperature, with its vctrl and gain."""
    index = model_fit.TEMPS.index(temp)
    shares = (window["vlo_trip"] / vdd, window["vhi_trip"] / vdd)
    found = loop_gain.holds(model_fit.table_for(table, volts, index, vdd, "fit"), target, shares)
    if not found:
        raise BenchError(f"no band holds {target / 1e9:g} GHz at {temp:g} C")
    return min(found, key=lambda hold: abs(hold.vctrl - window["vmid"]))


def linear_loop(table, volts, vdd, window, curves, filter_, rscale):
    """Bandwidth and margin at every band that holds each N inside the window, at each table
    temperature, with R and C at x0.8 and x1.2 of their own values, and with the nominal and
    each seed's Icp at the hold point's own vctrl."""
    r, c1, c2 = filter_
    shares = (window["vlo_trip"] / vdd, window["vhi_trip"] / vdd)
    rows = []
    for index, temp in enumerate(model_fit.TEMPS):
        found_table = model_fit.table_for(table, volts, index, vdd, "fit")
        for n in (16, 20, 24):
            holds = loop_gain.holds(found_table, n * F_REF, shares)
            if not holds:
                raise BenchError(f"no band holds {n * F_REF / 1e9:g} GHz at {temp:g} C")
            currents = [model_fit.icp_at(curves, hold.vctrl, temp)[n] for hold in holds]

            # Icp is measured at the corner's rscale, and R*Icp holds, so it is scaled back to rscale = 1.
            responses = [item for hold, current in zip(holds, currents)
                         for ratio in [1.0, *model_fit.ratios_at(curves, hold.vctrl)]
                         for item in loop_gain.extremes(current * rscale * ratio, hold.kvco, n, r, c1, c2)]
            rows.append({"temp": temp, "n": n, "codes": [hold.code for hold in holds],
                         "kvco": [hold.kvco for hold in holds], "vctrl": [hold.vctrl for hold in holds],
                         "icp": currents,
                         "bw": (min(item.bandwidth_hz for item in responses),
                                max(item.bandwidth_hz for item in responses)),
                         "pm": min(item.phase_margin_deg for item in responses)})
    return rows


def point_label(temp):
    return f"{temp:g}c".replace("-", "m")


def corrector_fit(wake):
    """Model values of the corrector from its wake run.

    The model's duties settle from one start with one time constant from the eq pulse on. The
    slower output's first duty is the start, and the time constant is chosen so that the
    model enters 50 +-2% when the slower output does. An output that settles outside the band
    keeps its fitted time constant, and the model then never relocks.
    """
    slower = max(("clk_p", "clk_n"), key=lambda pin: wake[pin]["within"])
    found = wake[slower]
    gap = 2.0 - abs(found["final"] - 50)
    distance = abs(found["first"] - found["final"])
    if np.isfinite(found["within"]) and distance > gap > 0 and found["within"] > 0:
        tau = found["within"] / np.log(distance / gap)
    else:
        tau = found["tau"]
    return {"dcc_tau": float(tau), "dcc_duty_start": found["first"], "dcc_duty_p": wake["clk_p"]["final"],
            "dcc_duty_n": wake["clk_n"]["final"], "dcc_cm": wake["common_mode"]}


def noise_shares(figures):
    """Each source's share of the jitter power, in percent."""
    total = figures["jitter_ps"] ** 2
    if not total > 0:
        raise BenchError("the noise budget gave no jitter")
    return {name: 100 * figures[f"jitter_{name}_ps"] ** 2 / total for name in NOISE_SOURCES}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    args = parser.parse_args(arguments)
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("RECOLO_CORNER", "tt")
    folder = Path(args.folder or sim.ROOT / "build" / "model" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = sim.corner_value("vdd")
    rscale, cscale = sim.corner_value("rscale"), sim.corner_value("cscale")
    sigma = sim.corner_value("vt_sigma")
    figures = {}

    try:
        # place the model's runs at the corner's temperature
        temp = corner_temp()
        say(f"corner {corner}, vdd {vdd:g} V, {temp:g} C, rscale {rscale:g}, cscale {cscale:g}")
        warmer, cooler = relock_plan(corner, temp)
        check_covered([temp, *warmer, *cooler])
        print(f"model: lock_n16, lock_n20 and lock_n24 start at {temp:g} C, relock warms from {warmer[0]:g} to "
              f"{warmer[1]:g} C and cools from {cooler[0]:g} to {cooler[1]:g} C")

        # measure the window and ladder, and the window under each seed beside it
        with ThreadPoolExecutor(max_workers=2) as pool:
            nominal_run = pool.submit(blocks.window_trips, folder / "window")
            seeded_run = pool.submit(ring.trip_points, folder / "window_seeds", sigma)
            window = nominal_run.result()
            lows, highs, _ = seeded_run.result()
        low, high = widest(lows, highs)
        spread_window = {"vlo_trip": low, "vhi_trip": high}
        pump_at = pump_volts(vdd, spread_window)
        print(f"model: widest of {len(lows)} seeded windows {low * 1e3:.2f} to {high * 1e3:.2f} mV "
              f"(seed trips {', '.join(f'{value * 1e3:.2f}' for value in lows)} and "
              f"{', '.join(f'{value * 1e3:.2f}' for value in highs)} mV)")

        # fit the ring at three temperatures
        volts, table, residuals = measure_ring(folder, vdd, spread_window)
        for name, value in residuals.items():
            figures[f"ring_fit_residual_{name.replace('-', 'm')}_pct"] = value * 100
        print(f"model: ring table fitted from {len(model_fit.FIT_CODES)} codes at -40, 25 and 125 C, "
              f"checked at codes the fit did not use")

        # Sweep the PFD and pump at both temperature ends, release the dividers in every
        # mode, wake the corrector, wake the pump from a leaked sink gate at the hot end and
        # estimate the noise at the 6.0 GHz band, side by side, each in its own folder, since
        # the bench is the last to start in a sign-off run.
        print(f"model: PFD and pump seeds {', '.join(map(str, blocks.SEEDS))}, delvtrand sigma "
              f"{sigma * 1e3:.0f} mV on every device")
        hold = band_at(table, volts, temp, vdd, window)
        with ThreadPoolExecutor(max_workers=len(END_TEMPS) * len(PUMP_POINTS) + 4) as pool:
            pumps = {(point, end): pool.submit(blocks.pump_modes,
                                               folder / (f"pump_{end:g}" if point == "mid" else f"pump_{point}_{end:g}"),
                                               vctrl=pump_at[point], temp=end,
                                               modes=(16, 20) if end == MODES_TEMP else ())
                     for point in PUMP_POINTS for end in END_TEMPS}
            dividing = pool.submit(blocks.divider_wake, folder / "divider", later=1)
            waking = pool.submit(blocks.corrector_wake, folder / "corrector", hold.code, hold.vctrl)
            leaking = pool.submit(blocks.leaked_wake, folder / "pump_leaked", temp=MODES_TEMP)
            noise = pool.submit(noise_budget.budget, folder / "noise", hold.code, hold.vctrl, hold.kvco)
            swept = {point: {end: pumps[point, end].result() for end in END_TEMPS} for point in PUMP_POINTS}
            divider = dividing.result()
            wake = waking.result()
            leaked, leaked_gate = leaking.result()
        for point in PUMP_POINTS:
            model_fit.scale_modes(swept[point], MODES_TEMP)
        fitted_pump = model_fit.pump_fit(swept, pump_at)
        offsets = fitted_pump["points"]
        worst_point = model_fit.worst_point(offsets)
        curves = model_fit.pump_points({pump_at[point]: swept[point] for point in PUMP_POINTS})
        for n, result in divider.items():
            if any(count != n for count in result["later"]):
                raise BenchError(f"the divider counted {result['later']} ring cycles at N = {n}")
        corrector = corrector_fit(wake)
        pump_wake = blocks.worst_wake(leaked)

        # write the fitted parameter file
        filter_ = model_fit.filter_from_netlist(sim.netlist(["lpf"]), folder)
        values = {
            "vdd": vdd, "f_ref": F_REF, "vlo": window["vlo_trip"], "vmid": window["vctrl_preset"],
            "vhi": window["vhi_trip"], "r_filter": filter_[0] * rscale, "c1": filter_[1] * cscale,
            "c2": filter_[2] * cscale, "r_ladder": window["r_ladder"],
            "icp_n16": fitted_pump["icp"][16], "icp_n20": fitted_pump["icp"][20], "icp_n24": fitted_pump["icp"][24],
            **model_fit.pump_scalars(offsets),
            "div_first_n16": divider[16]["first_phase"], "div_first_n20": divider[20]["first_phase"],
            "div_first_n24": divider[24]["first_phase"], "logic_delay": LOGIC_DELAY, **corrector,
            "servo_error": pump_wake["error"], "servo_settle": pump_wake["settle"]}
        notes = {
            "vdd": "corner supply", "f_ref": "reference",
            "vlo": "window trip point, lo set below it", "vmid": "vctrl held by the preset",
            "vhi": "window trip point, hi set above it",
            "r_filter": "lpf R1 at the corner's rscale", "c1": "lpf C1 at the corner's cscale",
            "c2": "lpf C2 at the corner's cscale", "r_ladder": "preset resistance from vctrl, ladder and switch",
            "icp_n16": "nominal pump gain at 0.45 vdd, mean of -40 and 125 C (-40 C from the 125 C ratio to N = 24)",
            "icp_n20": "the same at N = 20",
            "icp_n24": "the same at N = 24",
            "pfd_vctrl_vlo": "lowest low trip of the seeded windows", "pfd_vctrl_mid": "0.45 vdd",
            "pfd_vctrl_vhi": "highest high trip of the seeded windows",
            **{f"pfd_offset_{point}": f"worst seed ({offsets[point]['seed']}, {offsets[point]['temp']:g} C) "
                                      f"zero-charge offset at pfd_vctrl_{point}" for point in PUMP_POINTS},
            **{f"pfd_reset_{point}": "the same run's reset pulse" for point in PUMP_POINTS},
            "div_first_n16": "ring periods from release to the first fb edge",
            "div_first_n20": "the same at N = 20", "div_first_n24": "the same at N = 24",
            "logic_delay": "assumed clock to output of the logic",
            "dcc_tau": "enters 50 +-2% when the slower output of the wake run does",
            "dcc_duty_start": "the slower output's first duty after the eq pulse", "dcc_duty_p": "clk_p fitted final duty",
            "dcc_duty_n": "clk_n fitted final duty", "dcc_cm": "corrector common mode at the end of the wake run",
            "servo_error": f"worst sink error after wake from a sink gate leaked to 0 V or vdd, {MODES_TEMP:g} C",
            "servo_settle": f"the same runs' longest wait for the sink gate within "
                            f"{blocks.GATE_BAND_V * 1e3:g} mV of the kept pump's"}
        for point in PUMP_POINTS:
            found = offsets[point]
            print(f"model: PFD and pump at {point} ({found['vctrl'] * 1e3:.2f} mV): worst seed {found['seed']} at "
                  f"{found['temp']:g} C, offset {found['offset'] * 1e12:.2f} ps, reset {found['reset'] * 1e12:.2f} ps")
        params = folder / f"model_{corner}.txt"
        model_fit.write_params(params, values, volts, table, notes, [
            f"Loop model parameters at {corner}, fitted by benches/model.py from schematic runs",
            "ring rows: a fit over the code at each table temperature and vctrl point"])
        say(f"wrote {params}")
        figures.update({
            "vlo_mv": values["vlo"] * 1e3, "vmid_mv": values["vmid"] * 1e3, "vhi_mv": values["vhi"] * 1e3,
            "r_ladder_kohm": values["r_ladder"] / 1e3, "r_filter_kohm": values["r_filter"] / 1e3,
            "c1_pf": values["c1"] * 1e12, "c2_pf": values["c2"] * 1e12,
            "icp_n16_ua": values["icp_n16"] * 1e6, "icp_n20_ua": values["icp_n20"] * 1e6,
            "icp_n24_ua": values["icp_n24"] * 1e6,
            **{f"pfd_offset_{point}_ps": offsets[point]["offset"] * 1e12 for point in PUMP_POINTS},
            **{f"pfd_reset_{point}_ps": offsets[point]["reset"] * 1e12 for point in PUMP_POINTS},
            "pfd_offset_ps": offsets[worst_point]["offset"] * 1e12, "pfd_reset_ps": offsets[worst_point]["reset"] * 1e12,
            "pfd_worst_seed": offsets[worst_point]["seed"],
            "icp_seed_ratio_min": min(fitted_pump["seed_ratios"]), "icp_seed_ratio_max": max(fitted_pump["seed_ratios"]),
            "div_first_n16": values["div_first_n16"], "div_first_n20": values["div_first_n20"],
            "div_first_n24": values["div_first_n24"], "dcc_tau_ns": values["dcc_tau"] * 1e9,
            "dcc_duty_start_pct": values["dcc_duty_start"], "dcc_duty_p_pct": values["dcc_duty_p"],
            "dcc_duty_n_pct": values["dcc_duty_n"], "dcc_cm_mv": values["dcc_cm"] * 1e3,
            "dcc_within_ns": max(wake["clk_p"]["within"], wake["clk_n"]["within"]) * 1e9,
            "pump_wake_ns": values["servo_settle"] * 1e9, "pump_wake_error_pct": values["servo_error"] * 100,
            "pump_wake_phase_ps": pump_wake["phase"] * 1e12, "sink_gate_settled_mv": leaked_gate * 1e3,
            **{f"pump_wake_{level}_ns": result["settle"] * 1e9 for level, result in leaked.items()},
            **{f"pump_wake_{level}_error_pct": result["worst_error"] * 100 for level, result in leaked.items()},
            "band_6ghz": hold.code, "vctrl_6ghz_v": hold.vctrl, "kvco_6ghz_ghz_per_v": hold.kvco / 1e9})
        for end in END_TEMPS:
            f_lo, f_hi = table[0, model_fit.TEMPS.index(end), 1], table[63, model_fit.TEMPS.index(end), 1]
            figures[f"ring_code0_{end:g}c_ghz".replace("-", "m")] = f_lo / 1e9
            figures[f"ring_code63_{end:g}c_ghz".replace("-", "m")] = f_hi / 1e9

        # run the model's tests from one build
        for test in MODEL_TESTS:
            found, output = model_run.run(params, test, args.simulator, folder / "build", timeout=1800,
                                          temp=temp if test.startswith("lock_") else None,
                                          relock=(warmer, cooler) if test == "relock" else None)
            for line in output.splitlines():
                if line.startswith("model: ") and not line.startswith(("model: test ", "model: running")):
                    print(line)
            figures.update({name: value for name, value in found.items()})

        # print Icp at each pump point and its fall at the top of the window
        for point in PUMP_POINTS:
            for end in END_TEMPS:
                found = model_fit.icp_at(curves, pump_at[point], end)
                for n in (16, 20, 24):
                    figures[f"icp_{point}_{point_label(end)}_n{n}_ua"] = found[n] * 1e6
                derived = [n for n, result in swept[point][end][1].items() if result.get("derived")]
                print(f"model: pump at {point} ({pump_at[point] * 1e3:.2f} mV), {end:g} C: Icp "
                      f"{', '.join(f'{found[n] * 1e6:.2f}' for n in (16, 20, 24))} uA at N = 16, 20, 24"
                      + (f" (N = {', '.join(map(str, derived))} from the {MODES_TEMP:g} C ratio)" if derived else ""))
        falls = model_fit.icp_fall(curves, pump_at["vhi"], pump_at["mid"])
        for end in END_TEMPS:
            figures[f"icp_fall_vhi_{point_label(end)}_pct"] = 100 * max(falls[end].values())
        figures["icp_fall_vhi_pct"] = 100 * max(max(by_n.values()) for by_n in falls.values())
        print(f"model: R*Icp at {pump_at['vhi'] * 1e3:.2f} mV against {pump_at['mid'] * 1e3:.2f} mV falls "
              + "; ".join(f"{', '.join(f'{100 * falls[end][n]:.1f}' for n in (16, 20, 24))}% at {end:g} C"
                          for end in END_TEMPS) + " (N = 16, 20, 24)")

        # spread the linear loop over bands, temperatures, R and C, and Icp at each hold point
        rows = linear_loop(table, volts, vdd, spread_window, curves, filter_, rscale)
        for row in rows:
            print(f"model: linear loop {row['temp']:g} C, N = {row['n']}: codes {min(row['codes'])} to "
                  f"{max(row['codes'])}, vctrl {min(row['vctrl']) * 1e3:.1f} to {max(row['vctrl']) * 1e3:.1f} mV, "
                  f"Icp {min(row['icp']) * 1e6:.2f} to {max(row['icp']) * 1e6:.2f} uA, "
                  f"Kvco {min(row['kvco']) / 1e9:.2f} to {max(row['kvco']) / 1e9:.2f} GHz/V, "
                  f"bandwidth {row['bw'][0] / 1e6:.2f} to {row['bw'][1] / 1e6:.2f} MHz, margin {row['pm']:.1f} deg")
        figures["bw_min_mhz"] = min(row["bw"][0] for row in rows) / 1e6
        figures["bw_max_mhz"] = max(row["bw"][1] for row in rows) / 1e6
        figures["pm_min_deg"] = min(row["pm"] for row in rows)
        figures["spread_vlo_mv"], figures["spread_vhi_mv"] = low * 1e3, high * 1e3

        # Estimate the noise at the 6.0 GHz band. A budget that fails its own checks, or one
        # of whose runs stops, prints no jitter, so the jitter row is not measured, and the
        # other rows stand.
        try:
            budget = noise.result()
        except (noise_budget.NoiseError, sim.SimulationError, measure.MeasurementError) as error:
            print(f"model: jitter_ps not measured: {type(error).__name__}: {error}")
        else:
            print(f"model: jitter_ps is an estimate from simulated sensitivities and device noise, not a noise "
                  f"simulation; reference floor assumed at {noise_budget.REFERENCE_FLOOR_DBC:g} dBc/Hz")
            print(f"noise: {noise_budget.LEFT_OUT}")
            # the budget's own CPU minutes would count the runs beside it too
            figures.update({name: value for name, value in budget.figures.items() if name != "noise_cpu_min"})
            figures.update({f"jitter_{name}_share_pct": value
                            for name, value in noise_shares(budget.figures).items()})
    except (BenchError, blocks.BlockError, model_fit.FitError, model_run.ModelError, sim.SimulationError,
            measure.MeasurementError, loop_gain.LoopError, noise_budget.NoiseError, ValueError) as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"cpu_min = {cpu_minutes():.3f}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
