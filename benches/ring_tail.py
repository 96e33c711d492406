#!/usr/bin/env python3
"""Ring tail noise, settling and tuning"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import ring_tuning  # noqa: E402
import sim  # noqa: E402
import noise_decks  # noqa: E402

F_OUT = noise_decks.F_OUT

# tail noise read at these offsets, each a point of the budget's band sweep
OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8)

# settling run: the ring enabled at one code, stepped away and back, times in seconds
EN_RISE = 300e-12
RAMP = 100e-12
EDGE = 20e-12
SPANS = (24e-9, 16e-9, 16e-9)
CODE_STEP = 32
MAX_STEP = 1e-12
GROUP = 6
FINAL = 4e-9
TOLERANCES = (1e-3, 3e-4)
READ_AT = (1e-9, 1.4e-9, 2e-9, 4e-9, 8e-9)

# codes around the budget's band tried for 6.0 GHz
NEIGHBOURS = 3


class TailError(measure.MeasurementError):
    pass


def say(text):
    print(f"tail: {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# tail noise from a noise budget's folder

def tail_noise(folder, part="band"):
    """The held tail node's noise current at every bias point of a noise budget run.

    part is 'band' for the sweep through the band or 'harmonics' for the carrier's harmonics.
    Returns (frequency, total, groups): total holds the density in A^2/Hz at each point
    and frequency, and groups the same for the ring's tail mirror, its stages and the
    drivers outside the ring ('controls'), split as the budget splits its shares, plus
    each device's mean over the points under 'devices'.
    """
    folder = Path(folder)
    deck = folder / "ring_noise.sp"
    if not deck.exists():
        raise TailError(f"no ring noise deck in {folder}")
    groups = noise_decks.ring_groups(deck.read_text())
    count = len(list(folder.glob(f"noise_*_tail_{part}.raw")))
    if count < 2:
        raise TailError(f"{folder} holds {count} tail noise files, at least two bias points needed")

    frequency, total = None, []
    split = {"tail mirror": [], "stages": [], "controls": []}
    devices = {}
    for point in range(count):
        found, parts = noise_decks.read_noise(folder / f"noise_{point}_tail_{part}.raw")
        if frequency is None:
            frequency = found
        elif found.shape != frequency.shape or not np.allclose(found, frequency):
            raise TailError(f"noise_{point}_tail_{part}.raw has other frequencies")
        sums = {name: np.zeros(found.size) for name in split}
        for name, (flicker, white) in parts.items():
            path = name.split(".")
            if len(path) > 2 and path[-2] == "xring":
                if path[-1] not in groups:
                    raise TailError(f"{name} is not a device of the ring's netlist")
                group = groups[path[-1]]
            else:
                group = "controls"
            sums[group] += flicker + white
            devices[name] = devices.get(name, 0.0) + (flicker + white) / count
        for name in split:
            split[name].append(sums[name])
        total.append(sum(sums.values()))
    if not np.all(np.array(total) > 0):
        raise TailError("the tail shows no noise at some point")
    result = {name: np.array(value) for name, value in split.items()}
    result["devices"] = devices
    return frequency, np.array(total), result


def at_offset(frequency, density, offset):
    """The column of density (points by frequency) at the sweep point that is the offset."""
    index = int(np.argmin(np.abs(np.log(frequency / offset))))
    if abs(frequency[index] / offset - 1) > 0.01:
        raise TailError(f"the sweep has no point at {offset:g} Hz")
    return density[..., index]


def mirror_pole(folder):
    """The reference's noise at the tail, top of the band against the carrier, and the pole it implies.

    The reference is every tail mirror element but the devices whose drain is the tail
    node itself. Returns (density at the band's top, density at the carrier, the first-order
    pole in Hz that gives that fall, or None when the density does not fall).
    """
    text = (Path(folder) / "ring_noise.sp").read_text() if (Path(folder) / "ring_noise.sp").exists() else ""
    if not text:
        raise TailError(f"no ring noise deck in {folder}")
    groups = noise_decks.ring_groups(text)
    devices = noise_decks.ring_devices(text)
    reference = {f"{name[0]}.xring.{name}" for name, group in groups.items()
                 if group == "tail mirror" and devices.get(name, ("",))[0] != noise_decks.TAIL}
    band_frequency, _, band = tail_noise(folder, "band")
    carrier_frequency, _, carrier = tail_noise(folder, "harmonics")
    index = int(np.argmin(np.abs(carrier_frequency - F_OUT)))
    if abs(carrier_frequency[index] / F_OUT - 1) > 0.01:
        raise TailError(f"the harmonics' sweep has no point at {F_OUT / 1e9:g} GHz")
    low = sum(value[-1] for name, value in band["devices"].items() if name in reference)
    high = sum(value[index] for name, value in carrier["devices"].items() if name in reference)
    if not (low > 0 and high > 0):
        raise TailError("the tail's reference shows no noise")
    pole = F_OUT / np.sqrt(low / high - 1) if low > high else None
    return float(low), float(high), pole


def report_noise(folder):
    frequency, total, groups = tail_noise(folder)
    say(f"{folder}: {total.shape[0]} bias points, {frequency.size} frequencies")
    print("tail: noise current into the held tail node, rms over the bias points (.noise, schematic)")
    for offset in OFFSETS:
        mean = np.mean(at_offset(frequency, total, offset))
        mirror = np.mean(at_offset(frequency, groups["tail mirror"], offset))
        index = int(np.argmin(np.abs(np.log(frequency / offset))))
        largest = sorted(groups["devices"].items(), key=lambda item: -item[1][index])[:4]
        print(f"tail: {offset / 1e6:g} MHz: {np.sqrt(mean) * 1e12:.3f} pA/rtHz, tail mirror {100 * mirror / mean:.1f}%; "
              + ", ".join(f"{name} {100 * value[index] / mean:.1f}%" for name, value in largest))
        print(f"tail_noise_{offset / 1e6:g}mhz_pa = {np.sqrt(mean) * 1e12:.6g}")
    low, high, pole = mirror_pole(folder)
    print(f"tail: the reference's noise at the tail, {frequency[-1] / 1e6:g} MHz against {F_OUT / 1e9:g} GHz: "
          f"{low / high:.3f} in power, " + (f"a first-order pole at {pole / 1e9:.2f} GHz" if pole else "no fall"))
    if pole:
        print(f"tail_pole_ghz = {pole / 1e9:.6g}")


# settling after the enable and after band steps

def settling_deck(codes, vctrl, spans=SPANS, max_step=MAX_STEP):
    """The ring with its loads at a held vctrl, enabled at EN_RISE and then stepped through codes.

    The ring has a supply of its own (Vring), so that its current is read apart from the
    loads and the control drivers. vctrl is driven as in the tuning deck.
    """
    if len(codes) != len(spans):
        raise TailError(f"{len(codes)} codes for {len(spans)} spans")
    if not all(0 <= code < ring_tuning.CODES for code in codes):
        raise TailError(f"no band code among {codes}")
    starts = np.concatenate(([0.0], np.cumsum(spans)[:-1]))
    stop = float(np.sum(spans))
    lines = [f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
             f"Vring vdd_ring 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
             f"Ven en_in 0 pwl(0 {{vdd}} {EN_RISE:.4g} {{vdd}} {EN_RISE + EDGE:.4g} 0)",
             "Xen 0 vdd en_in en INVx2_ASAP7_75t_R"]

    # band bits through kit inverters, each step an edge at its span's start
    for bit in range(6):
        points = []
        for index, (code, start) in enumerate(zip(codes, starts)):
            level = "0" if (code >> bit) & 1 else "{vdd}"
            points.append(f"{start + (EDGE if index else 0.0):.6g} {level}")
            points.append(f"{start + spans[index]:.6g} {level}")
        lines += [f"Vb{bit} b{bit}_in 0 pwl({' '.join(points)})", f"Xb{bit} 0 vdd b{bit}_in b{bit} INVx2_ASAP7_75t_R"]

    # ring and its loads, as in the tuning deck
    lines += [f"Vctrl vctrl_in 0 {vctrl:.6f}", f"Rctrl vctrl_in vctrl {ring_tuning.SOURCE_OHMS:g}",
              "Cctrl vctrl 0 {1.36p*cscale}",
              "Xring vctrl b0 b1 b2 b3 b4 b5 en out vdd_ring 0 ring",
              "Xprescaler out 0 prescaled vdd 0 prescaler",
              "Xcounter prescaled 0 0 0 fb vdd 0 counter",
              "Vcon vcon_in 0 {vdd/2}", "Rcon vcon_in vcon 1k", "Ccon vcon 0 {100f*cscale}",
              "Xdcc_input out vcon vdd pulse vdd 0 dcc_input",
              "Cfb fb 0 {1f*cscale}", "Cpulse pulse 0 {1f*cscale}"]
    lines += [f"Cw{net} {net} 0 {{cwire}}" for net in
              ("out", "prescaled", "fb", "pulse", "en", "vctrl") + tuple(f"b{bit}" for bit in range(6))]

    probes = "v(out) v(xring.tail) v(xring.nd) i(Vring)"
    lines += [".options method=trap", f".save {probes}",
              f".tran {max_step:.3g} {stop:.6e} 0 {max_step:.3g} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata settling.txt {probes}", "rusage all", ".endc"]
    return "\n".join(lines) + "\n", [float(start) for start in starts], stop


def group_frequency(rises, group=GROUP):
    """Mean frequency of each run of group cycles, at the run's middle time."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < group + 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise TailError(f"{rises.size} rising edges, at least {group + 1} in time order needed")
    first, last = rises[:-group], rises[group:]
    return 0.5 * (first + last), group / (last - first)


def settling(rises, start, end, tolerances=TOLERANCES, read_at=READ_AT, group=GROUP, final=FINAL):
    """How an event at start settles, from the rising edges up to end.

    The final frequency is the mean over the last final seconds before end. Returns the
    final frequency, for each tolerance the time after start from which every group of
    cycles stays within it, and the relative error of the group nearest each read_at time.
    """
    if not start + max(read_at) < end - final:
        raise TailError("the span is too short for its reading times and its final stretch")
    middle, frequency = group_frequency([rise for rise in rises if start <= rise <= end], group)
    last = middle >= end - final
    if np.count_nonzero(last) < 2:
        raise TailError("too few cycles in the span")
    settled = float(np.mean(frequency[last]))
    error = frequency / settled - 1
    times = []
    for tolerance in tolerances:
        outside = np.nonzero(np.abs(error) > tolerance)[0]
        if outside.size and middle[outside[-1]] >= end - final:
            raise TailError(f"the final stretch moves by more than {tolerance * 100:g}%")
        times.append(float(middle[outside[-1] + 1 if outside.size else 0] - start))
    readings = []
    for at in read_at:
        index = int(np.argmin(np.abs(middle - start - at)))
        near = abs(middle[index] - start - at) <= group / frequency[index] / 2
        readings.append(float(error[index]) if near else None)
    return settled, times, readings


def supply_power(time, current, vdd, begin, end):
    """Mean power drawn from a supply whose source current is given (negative when it delivers)."""
    time, current = measure._check(time, current)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise TailError("no supply samples in the stretch")
    return float(-vdd * trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def read_settling(path):
    """The settling run's columns, named in lower case; time, v(out) and i(vring) must be there."""
    # ngspice writes a vector's name as the deck asked for it, here i(Vring)
    data = {name.lower(): values for name, values in sim.read_wrdata(path).items()}
    for name in ("time", "v(out)", "i(vring)"):
        if name not in data:
            raise TailError(f"{path} holds no {name}")
    return data


def run_settling(folder, code, vctrl, ring=None):
    vdd = sim.corner_value("vdd")
    away = code - CODE_STEP if code >= CODE_STEP else code + CODE_STEP
    codes = (code, away, code)
    body, starts, stop = settling_deck(codes, vctrl)
    text = sim.deck("ring tail settling", body, ring_tuning.CELLS)
    if ring:
        text = ring_tuning.with_ring(text, ring)
    say(f"codes {codes[0]}, {codes[1]}, {codes[2]} at {vctrl:.4f} V, {stop * 1e9:.0f} ns")
    sim.run(text, folder, "settling")
    data = read_settling(Path(folder) / "settling.txt")
    rises = measure.crossings(data["time"], data["v(out)"], vdd / 2, rising=True)
    events = [EN_RISE + EDGE / 2] + starts[1:]
    ends = starts[1:] + [stop]
    names = ["enable", f"step to code {away}", f"step back to code {code}"]
    print(f"tail: settling of the ring's frequency at vctrl {vctrl:.4f} V (schematic, groups of {GROUP} cycles)")
    for name, event, end in zip(names, events, ends):
        settled, times, readings = settling(rises, event, end)
        power = supply_power(data["time"], data["i(vring)"], vdd, end - FINAL, end)
        print(f"tail: {name}: {settled / 1e9:.4f} GHz, within "
              + ", ".join(f"{tolerance * 100:g}% after {time * 1e9:.2f} ns" for tolerance, time in zip(TOLERANCES, times))
              + "; error " + ", ".join(f"{error * 100:+.3f}% at {at * 1e9:g} ns" for at, error in zip(READ_AT, readings)
                                       if error is not None)
              + f"; ring supply {power * 1e3:.4f} mW")
        label = name.split(" to ")[0].replace(" ", "_")
        print(f"settle_{label}_ns = {times[-1] * 1e9:.4g}")
        print(f"ring_power_{label}_mw = {power * 1e3:.6g}")


# tuning at the bands that hold 6.0 GHz

def run_tuning(folder, ring=None, settle=ring_tuning.SETTLE):
    vdd = sim.corner_value("vdd")
    probe = ring_tuning.Simulator(folder, ring=ring, settle=settle)
    say(f"tuning decks with {settle * 1e9:g} ns of settling before each point")
    code = ring_tuning.band_for(F_OUT, 0.45 * vdd, folder, probe=probe)
    vctrl, gain = ring_tuning.vctrl_for(F_OUT, code, folder, probe=probe)
    print(f"tail: band {code} at vmid holds {F_OUT / 1e9:.1f} GHz at {vctrl:.4f} V, gain {gain / 1e9:.3f} GHz/V")
    print(f"tuning_code = {code}")
    print(f"tuning_vctrl_v = {vctrl:.6g}")
    print(f"tuning_gain_ghz_per_v = {gain / 1e9:.6g}")
    for other in range(max(code - NEIGHBOURS, 0), min(code + NEIGHBOURS, ring_tuning.CODES - 1) + 1):
        if other == code:
            continue
        try:
            value, slope = ring_tuning.vctrl_for(F_OUT, other, folder, probe=probe)
        except ring_tuning.TuningError as error:
            print(f"tail: band {other} does not hold {F_OUT / 1e9:.1f} GHz: {error}")
            continue
        print(f"tail: band {other} holds {F_OUT / 1e9:.1f} GHz at {value:.4f} V, gain {slope / 1e9:.3f} GHz/V")
    return code, vctrl


# the noise budget at a settled tuning point

def run_budget(folder, settle, code=None, vctrl=None, gain=None):
    """The noise budget at the band, vctrl and gain that settled tuning decks give, or at those given."""
    import noise_budget
    if None in (code, vctrl, gain):
        vdd = sim.corner_value("vdd")
        probe = ring_tuning.Simulator(Path(folder) / "tuning", settle=settle)
        say(f"tuning decks with {settle * 1e9:g} ns of settling before each point")
        code = ring_tuning.band_for(F_OUT, 0.45 * vdd, folder, probe=probe)
        vctrl, gain = ring_tuning.vctrl_for(F_OUT, code, folder, probe=probe)
    else:
        say(f"band {code}, vctrl {vctrl:.4f} V and gain {gain / 1e9:.3f} GHz/V as given")
    result = noise_budget.budget(folder, code=code, vctrl=vctrl, kvco=gain)
    noise_budget.report(result)


def main(arguments):
    parser = argparse.ArgumentParser(description="the ring tail's noise, settling and tuning")
    parser.add_argument("task", choices=("noise", "settling", "tuning", "budget"))
    parser.add_argument("--folder", required=True, help="run folder, or for noise a noise budget's run folder")
    parser.add_argument("--ring", help="ring netlist to use in place of spice/ring.sp")
    parser.add_argument("--code", type=int, help="band code of the settling run or the budget (default: band_for at vmid)")
    parser.add_argument("--vctrl", type=float, help="vctrl of the settling run or the budget (default: vctrl_for at the code)")
    parser.add_argument("--gain", type=float, help="gain in Hz/V for the budget, with --code and --vctrl")
    parser.add_argument("--settle", type=float, default=ring_tuning.SETTLE,
                        help="settling before each tuning point in seconds (default: the tuning deck's own)")
    options = parser.parse_args(arguments)

    folder = Path(options.folder)
    if options.task == "noise":
        report_noise(folder)
    elif options.task == "tuning":
        run_tuning(folder, options.ring, options.settle)
    elif options.task == "budget":
        if options.ring:
            parser.error("the noise budget takes the ring of the netlist, so --ring can't be used with it")
        run_budget(folder, options.settle, options.code, options.vctrl, options.gain)
    else:
        code, vctrl = options.code, options.vctrl
        if code is None or vctrl is None:
            probe = ring_tuning.Simulator(folder / "tuning", ring=options.ring)
            if code is None:
                code = ring_tuning.band_for(F_OUT, 0.45 * sim.corner_value("vdd"), folder / "tuning", probe=probe)
            if vctrl is None:
                vctrl = ring_tuning.vctrl_for(F_OUT, code, folder / "tuning", probe=probe)[0]
        run_settling(folder, code, vctrl, options.ring)
    print(f"cpu_min = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
