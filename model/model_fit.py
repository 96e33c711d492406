"""Fits and parameter file of the loop model"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_gain  # noqa: E402

CODES = 64
TEMPS = (-40.0, 25.0, 125.0)

# ring table: log f is a quartic in the code plus a step for each of the five low bits,
# which carries the bank's own pattern at every carry
FIT_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 47, 48, 56, 63)
CHECK_CODES = (11, 52)
DEGREE = 4
PATTERN_BITS = 5
# The lowest point sits at 0.24 vdd, not 0.27, because seed 2's low trip point lay at 0.26 vdd
# at ss and the linear loop spreads over the widest seeded window.
VOLT_SHARES = (0.24, 0.45, 0.63)

# Every table temperature is fitted the same way. A ratio to 25 C fitted as a parabola in the
# code at each vctrl point missed code 40 by 0.55% at ss 125 C, because the ratio carries the
# bank's bit pattern too (code 40 sat beside 32, not halfway to 48).
RESIDUAL_LIMIT = 0.005

# The pump is swept at the widest seeded window's ends and at 0.45 vdd, and the model takes
# the offset and reset pulse at each, because the sink's headroom near vlo can move a seed's
# offset far from its value mid-window.
PUMP_POINTS = ("vlo", "mid", "vhi")
PUMP_KEYS = tuple(f"pfd_{name}_{point}" for name in ("vctrl", "offset", "reset") for point in PUMP_POINTS)

SCALARS = ("vdd", "f_ref", "vlo", "vmid", "vhi", "r_filter", "c1", "c2", "r_ladder", "icp_n16", "icp_n20",
           "icp_n24", *PUMP_KEYS, "div_first_n16", "div_first_n20", "div_first_n24",
           "logic_delay", "dcc_tau", "dcc_duty_start", "dcc_duty_p", "dcc_duty_n", "dcc_cm",
           "servo_error", "servo_settle")


class FitError(ValueError):
    pass


def basis(codes, degree=DEGREE, bits=PATTERN_BITS):
    codes = np.asarray(codes, dtype=int)
    return np.column_stack([np.vander(codes / (CODES - 1), degree + 1),
                            ((codes[:, None] >> np.arange(bits)) & 1).astype(float)])


def fit_codes(codes, hz):
    """Weights of the code fit of one vctrl column; too few codes or a bad value raises."""
    codes = np.asarray(codes, dtype=int)
    hz = np.asarray(hz, dtype=float)
    if codes.shape != hz.shape or codes.ndim != 1:
        raise FitError("need one frequency for each code")
    columns = DEGREE + 1 + PATTERN_BITS
    if np.unique(codes).size < columns + 2:
        raise FitError(f"{np.unique(codes).size} codes for {columns} weights; two spare are needed")
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise FitError("a frequency is missing or not positive")
    weights, *_ = np.linalg.lstsq(basis(codes), np.log(hz), rcond=None)
    return weights


def predict(weights, codes):
    return np.exp(basis(codes) @ weights)


def residual(weights, codes, hz):
    """Largest relative error of the fit at codes it was not fitted to."""
    return float(np.max(np.abs(predict(weights, codes) / np.asarray(hz, dtype=float) - 1)))


def ring_table(volts, runs, codes=FIT_CODES, checks=CHECK_CODES, limit=RESIDUAL_LIMIT):
    """Every code at every vctrl point and table temperature, and the fit's residuals.

    runs maps each of TEMPS to {vctrl: frequencies of codes + checks, in that order} at
    every vctrl point; each column is fitted over the code on its own and checked at the
    check codes. A residual over the limit raises.
    """
    volts = [float(value) for value in volts]
    if len(volts) < 3 or any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise FitError("need three or more rising vctrl points")
    all_codes = np.arange(CODES)
    table = np.zeros((CODES, len(TEMPS), len(volts)))
    residuals = {}
    for index, temp in enumerate(TEMPS):
        if temp not in runs:
            raise FitError(f"no run at {temp:g} C")
        for point, value in enumerate(volts):
            if value not in runs[temp]:
                raise FitError(f"no {temp:g} C run at {value:.4f} V")
            hz = np.asarray(runs[temp][value], dtype=float)
            if hz.size != len(codes) + len(checks):
                raise FitError(f"{hz.size} frequencies at {temp:g} C and {value:.4f} V, "
                               f"{len(codes) + len(checks)} expected")
            fitted = fit_codes(codes, hz[:len(codes)])
            residuals[f"{temp:g}C_{point}"] = residual(fitted, checks, hz[len(codes):])
            table[:, index, point] = predict(fitted, all_codes)

    worst = max(residuals, key=residuals.get)
    if residuals[worst] > limit:
        raise FitError(f"the ring fit misses a check code by {residuals[worst] * 100:.2f}% ({worst}), "
                       f"over {limit * 100:g}%")
    if np.any(np.diff(table, axis=2) <= 0):
        raise FitError("a fitted code does not rise with vctrl")
    return table, residuals


def table_for(table, volts, temp_index, vdd, corner, ring="fitted ring"):
    """A loop_gain table (ring_tables.Table) of one table temperature."""
    import ring_tables
    return ring_tables.Table(corner, vdd, TEMPS[temp_index], ring, np.asarray(volts, dtype=float),
                             np.arange(CODES), table[:, temp_index, :])


# pump and PFD

def pump_fit(swept, volts):
    """Model values from the pump sweeps at each point and temperature end.

    swept maps each of PUMP_POINTS to its ends, and each end's temperature to (results at
    N = 24, nominal first then each seed; {N: nominal result}); volts maps each point to its
    vctrl. Icp at each N is the mean of the ends' nominal gains at mid. At each point the
    offset is the worst seed's over both ends, and the reset width is that same run's, since
    the model's pump imbalance is set by the two together. Also returns each seed's Icp
    against the nominal at mid.
    """
    missing = [point for point in PUMP_POINTS if point not in swept or point not in volts]
    if missing:
        raise FitError(f"no pump sweeps at {', '.join(missing)}")
    rising = [float(volts[point]) for point in PUMP_POINTS]
    if not np.all(np.isfinite(rising)) or np.any(np.diff(rising) <= 0):
        raise FitError("the pump points' vctrl must be finite and rise from vlo to vhi")

    icp, ratios = {}, []
    for n in (16, 20, 24):
        gains = []
        for temp, (_, nominal) in swept["mid"].items():
            if n not in nominal:
                raise FitError(f"no nominal sweep at N = {n} at {temp:g} C")
            gains.append(nominal[n]["gain"])
        icp[n] = float(np.mean(gains))

    points = {}
    for point in PUMP_POINTS:
        seeded = []
        for temp, (results, _) in swept[point].items():
            if len(results) < 2 or results[0]["seed"] is not None:
                raise FitError(f"the sweeps at {point} and {temp:g} C need the nominal first and then the seeds")
            if point == "mid":
                ratios.extend(result["gain"] / results[0]["gain"] for result in results[1:])
            seeded.extend((temp, result) for result in results[1:])
        if not seeded:
            raise FitError(f"no pump sweeps at {point}")
        temp, worst = max(seeded, key=lambda item: abs(item[1]["offset"]))
        if not abs(worst["offset"]) < worst["reset"]:
            raise FitError(f"the worst seed's offset at {point}, {worst['offset'] * 1e12:.2f} ps, is not inside "
                           f"its reset pulse of {worst['reset'] * 1e12:.2f} ps")
        points[point] = {"vctrl": float(volts[point]), "offset": worst["offset"], "reset": worst["reset"],
                         "seed": worst["seed"], "temp": temp}
    return {"icp": icp, "points": points, "seed_ratios": ratios}


def pump_scalars(points):
    """The parameter file's pump keys from each point's vctrl, offset and reset."""
    missing = [point for point in PUMP_POINTS if point not in points]
    if missing:
        raise FitError(f"no pump values at {', '.join(missing)}")
    return {f"pfd_{name}_{point}": float(points[point][name])
            for name in ("vctrl", "offset", "reset") for point in PUMP_POINTS}


def worst_point(points):
    """The pump point whose offset is largest in size."""
    return max(PUMP_POINTS, key=lambda point: abs(points[point]["offset"]))


def scale_modes(ends, source):
    """Fill in the nominal sweeps that an end lacks, from its own N = 24 and the source end's
    ratio of each N to N = 24. The filled entries carry derived = True."""
    if source not in ends:
        raise FitError(f"no pump sweeps at {source:g} C to take the ratios from")
    reference = ends[source][1]
    if 24 not in reference:
        raise FitError(f"no sweep at N = 24 at {source:g} C")
    for temp, (_, nominal) in ends.items():
        if 24 not in nominal:
            raise FitError(f"no sweep at N = 24 at {temp:g} C")
        for n, result in reference.items():
            if n not in nominal:
                nominal[n] = dict(result, gain=nominal[24]["gain"] * result["gain"] / reference[24]["gain"],
                                  derived=True)
    return ends


# pump over the window

# a hold point found by brentq may sit a few microvolts past the window's end
VCTRL_TOLERANCE = 1e-6


def pump_points(points):
    """Icp of every N and each seed's ratio to the nominal, at every measured vctrl.

    points maps each vctrl to the sweeps there, as pump_fit takes them, with every end's N
    filled in by scale_modes. Every point must carry the same ends and seeds. Returns the
    rising vctrl points, {temp: {N: Icp at each point}} and {temp: seeds x points of ratios}.
    """
    if len(points) < 2:
        raise FitError(f"{len(points)} pump points, two or more needed")
    volts = sorted(float(value) for value in points)
    if not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise FitError("the pump's vctrl points are not finite and distinct")
    ordered = [points[key] for key in sorted(points, key=float)]
    temps = sorted(ordered[0])
    icp = {temp: {n: [] for n in (16, 20, 24)} for temp in temps}
    ratios = {temp: [] for temp in temps}
    seeds = None
    for value, ends in zip(volts, ordered):
        if sorted(ends) != temps:
            raise FitError(f"the pump at {value:.4f} V has ends {sorted(ends)}, not {temps}")
        for temp in temps:
            results, nominal = ends[temp]
            if len(results) < 2 or results[0]["seed"] is not None:
                raise FitError(f"the sweeps at {value:.4f} V and {temp:g} C need the nominal first and then the seeds")
            found = [result["seed"] for result in results[1:]]
            if seeds is None:
                seeds = found
            elif found != seeds:
                raise FitError(f"seeds {found} at {value:.4f} V and {temp:g} C, {seeds} elsewhere")
            for n in (16, 20, 24):
                if n not in nominal:
                    raise FitError(f"no nominal sweep at N = {n} at {value:.4f} V and {temp:g} C")
                icp[temp][n].append(nominal[n]["gain"])
            ratios[temp].append([result["gain"] / results[0]["gain"] for result in results[1:]])
    curves = {"volts": np.array(volts),
              "icp": {temp: {n: np.array(gains, dtype=float) for n, gains in by_n.items()} for temp, by_n in icp.items()},
              "ratios": {temp: np.array(rows, dtype=float).T for temp, rows in ratios.items()}}
    for temp in temps:
        gains = np.concatenate(list(curves["icp"][temp].values()) + [curves["ratios"][temp].ravel()])
        if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
            raise FitError(f"an Icp or seed ratio at {temp:g} C is not positive and finite")
    return curves


def _inside(curves, vctrl):
    volts = curves["volts"]
    if not np.isfinite(vctrl) or not volts[0] - VCTRL_TOLERANCE <= vctrl <= volts[-1] + VCTRL_TOLERANCE:
        raise FitError(f"vctrl {vctrl:.4f} V lies outside the pump's points ({volts[0]:.4f} to {volts[-1]:.4f} V)")
    return float(np.clip(vctrl, volts[0], volts[-1]))


def icp_at(curves, vctrl, temp):
    """Icp of each N at vctrl, linear between the measured points, at an end or, at any other
    temperature, the mean of the ends."""
    vctrl = _inside(curves, vctrl)
    ends = [temp] if temp in curves["icp"] else list(curves["icp"])
    return {n: float(np.mean([np.interp(vctrl, curves["volts"], curves["icp"][end][n]) for end in ends]))
            for n in (16, 20, 24)}


def ratios_at(curves, vctrl):
    """Every seed's Icp against the nominal at vctrl, at every end, linear between the points."""
    vctrl = _inside(curves, vctrl)
    return [float(np.interp(vctrl, curves["volts"], row)) for temp in sorted(curves["ratios"])
            for row in curves["ratios"][temp]]


def icp_fall(curves, vctrl, reference):
    """How far Icp (and R*Icp, since R is the same) falls at vctrl against reference, a share,
    for each end and N."""
    return {temp: {n: 1 - icp_at(curves, vctrl, temp)[n] / icp_at(curves, reference, temp)[n] for n in (16, 20, 24)}
            for temp in curves["icp"]}


# parameter file

def filter_from_netlist(text, folder):
    """R1, C1 and C2 of the lpf subcircuit in a netlist, at rscale = cscale = 1."""
    import sim
    body = sim.subcircuits(text).get("lpf")
    if body is None:
        raise FitError("the netlist has no lpf subcircuit")
    path = Path(folder) / "lpf_cell.sp"
    path.write_text(body + "\n")
    return loop_gain.filter_values(path)


def write_params(path, values, volts, table, notes, title, temps=TEMPS):
    """The model's parameter file: scalars with a note each, then the ring table."""
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    if table.shape != (CODES, len(temps), len(volts)):
        raise FitError(f"a table of {table.shape}, not {(CODES, len(temps), len(volts))}")
    lines = [f"# {line}" for line in title]
    lines.append("")
    for key in SCALARS:
        value = float(values[key])
        if not np.isfinite(value):
            raise FitError(f"{key} is not finite")
        lines.append(f"{key:<15}{value:<14.6g} # {notes.get(key, '')}".rstrip(" #"))
    lines.append("")
    lines.append("ring_vctrl " + " ".join(f"{value:.6g}" for value in volts))
    lines.append("ring_temps " + " ".join(f"{temp:g}" for temp in temps))
    for temp_index, temp in enumerate(temps):
        for code in range(CODES):
            lines.append(f"ring {temp:g} {code} " + " ".join(f"{value:.6e}" for value in table[code, temp_index]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Scalars of a parameter file, as the model reads them; anything garbled raises."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] in ("ring", "ring_vctrl", "ring_temps"):
            continue
        if len(words) != 2 or words[0] not in SCALARS:
            raise FitError(f"{path} line {number}: not a parameter line")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path} line {number}: {words[1]} is not a number") from None
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise FitError(f"{path} sets no {', '.join(missing)}")
    return values


# phase-step agreement

STEP_LINE = re.compile(r"^step (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)$")


def step_errors(text):
    """Phase error of each PFD pair of the step test, in s, from its 'step INDEX NS PS' lines."""
    pairs = []
    for line in text.splitlines():
        if not line.startswith("step "):
            continue
        match = STEP_LINE.match(line.strip())
        if not match:
            raise FitError(f"unreadable step line: {line!r}")
        pairs.append((int(match.group(1)), float(match.group(3)) * 1e-12))
    if not pairs:
        raise FitError("the step test printed no pairs")
    indices = [index for index, _ in pairs]
    if indices != list(range(len(indices))):
        raise FitError("the step test's pairs are not numbered in order from 0")
    return np.array([error for _, error in pairs])


def agreement(model, transistors, step):
    """Largest difference of two phase-error responses, cycle by cycle, as a percentage of the step.

    Both start at the step's first pair. The step may have either sign (fb lagging or leading).
    A cycle missing from the transistor run (NaN) raises, as does a model response shorter than
    the transistor run's.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if not np.isfinite(step) or step == 0:
        raise FitError(f"the step must be a nonzero time, not {step}")
    if transistors.size < 2 or not np.all(np.isfinite(transistors)):
        raise FitError("the transistor response has a missing cycle")
    if model.size < transistors.size or not np.all(np.isfinite(model[:transistors.size])):
        raise FitError(f"the model gave {model.size} pairs for {transistors.size} transistor cycles")
    return float(100 * np.max(np.abs(model[:transistors.size] - transistors)) / abs(step))


def step_params(path, code, vctrl, gain, temp, values, step, f_out=24 * 250e6):
    """Parameter file of the step test: the settling run's fitted oscillator at its code and
    temperature, the worst seed's pump, the corner's filter, and the first fb edge placed the
    step after the second reference edge.

    values holds vdd, f_ref, r_filter, c1, c2, icp_n24, logic_delay and the pump's keys
    (pump_scalars). The other rows and scalars only satisfy the reader's checks, since the
    step test holds its code, N and temperature and never presets.
    """
    points = [vctrl - 0.1, vctrl, vctrl + 0.1]
    line = np.array([f_out + gain * (point - vctrl) for point in points])
    if np.any(line <= 0) or gain <= 0:
        raise FitError("the fitted oscillator must run and rise with vctrl over the step file's points")
    temps = (temp - 50.0, temp, temp + 50.0)
    table = np.zeros((CODES, len(TEMPS), len(points)))
    for other in range(CODES):
        for index, other_temp in enumerate(temps):
            table[other, index] = line * 1.02 ** (other - code) * (1 - 1e-4 * (other_temp - temp))
    period = 1 / values["f_ref"]
    vdd = values["vdd"]
    full = dict(values)
    full.update({
        "vlo": 0.30 * vdd, "vmid": 0.45 * vdd, "vhi": 0.60 * vdd, "r_ladder": 3e3,
        "icp_n16": values["icp_n24"], "icp_n20": values["icp_n24"],
        "div_first_n16": 16.0, "div_first_n20": 20.0,
        "div_first_n24": (period - values["logic_delay"] + step) * f_out,
        "dcc_tau": 10e-9, "dcc_duty_start": 50.0, "dcc_duty_p": 50.0, "dcc_duty_n": 50.0, "dcc_cm": vdd / 2,
        "servo_error": 0.0, "servo_settle": 0.0})
    notes = {key: "not used by the step test" for key in SCALARS if key not in values}
    notes["div_first_n24"] = "places the first fb edge the step after the second reference edge"
    write_params(path, full, points, table, notes, [
        "Step test parameters, written by model/model_fit.py for the loop bench",
        f"ring: the settling run's fitted oscillator at code {code} and {temp:g} C; the other rows",
        "only satisfy the reader's checks, since the step test holds its code and temperature"], temps)


def step_response(params, code, vctrl, temp, cycles, folder, simulator="icarus"):
    """Phase error of each PFD pair of the model's step test, in s."""
    import subprocess
    import run as model_run
    command = model_run.build(simulator, Path(folder), top=ROOT / "model/step_tb.sv", top_name="step_tb")
    command += [f"+params={Path(params).resolve()}", f"+code={code}", f"+temp={temp}", f"+cycles={cycles}",
                f"+vc1_start={vctrl}", "+start_running"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    if result.returncode != 0 or model_run.FAILED.search(text):
        raise FitError(f"the step test failed:\n{text[-2000:]}")
    return step_errors(text)


def loop_agreement(folder, code, vctrl, gain, seed, errors, step, logic_delay=50e-12):
    """agreement_pct of the loop bench: the model from the settling run's state against its
    phase errors, with the worst seed's pump read back from the bench's own charge sweep."""
    import blocks
    import sim
    folder = Path(folder)
    if seed is None:
        raise FitError("the settling run carries no seeded PFD and pump, so there is no fitted pump to compare")
    vdd = sim.corner_value("vdd")
    waves = blocks._waves(folder / "pump", blocks.last_sweep(folder / "pump", f"pump_seed{seed}"),
                          blocks.PULSE_PROBES)
    pump = blocks.charge_figures(waves, vdd, blocks.CYCLE_NS * 1e-9)
    r, c1, c2 = filter_from_netlist(sim.netlist(["lpf"]), folder)
    values = {"vdd": vdd, "f_ref": 250e6, "r_filter": r * sim.corner_value("rscale"),
              "c1": c1 * sim.corner_value("cscale"), "c2": c2 * sim.corner_value("cscale"),
              "icp_n24": pump["gain"], "logic_delay": logic_delay}

    # The charge sweep is taken at one vctrl, so its offset and reset are held at every point.
    values.update(pump_scalars({point: {"vctrl": vctrl + shift, "offset": pump["offset"], "reset": pump["reset"]}
                                for point, shift in zip(PUMP_POINTS, (-0.1, 0.0, 0.1))}))
    temp = sim.corner_value("temp")
    params = folder / "model_step.txt"
    step_params(params, code, vctrl, gain, temp, values, step)
    errors = np.asarray(errors, dtype=float)
    model = step_response(params, code, vctrl, temp, errors.size + 2, folder / "model_step")
    return {"agreement_pct": agreement(model, errors, step), "agreement_cycles": errors.size,
            "agreement_model_final_ps": model[errors.size - 1] * 1e12}
