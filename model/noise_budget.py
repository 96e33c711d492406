#!/usr/bin/env python3
"""Noise budget at 6.0 GHz"""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.integrate import trapezoid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop_gain  # noqa: E402
import ring_tuning  # noqa: E402
import sim  # noqa: E402
from noise_decks import (BAND, F_OUT, F_REF, HELD, N, RING_CELLS, TAIL, NoiseError, device_signs,  # noqa: E402,F401
                         kick_ring, pump_and_edges, read_noise, ring_devices, ring_groups, ring_noise,
                         ring_ports, say)

# The reference's own phase noise is not simulated: a floor is assumed at its 250 MHz.
REFERENCE_FLOOR_DBC = -150.0

# integration grid
POINTS_PER_DECADE = 200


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
    area = trapezoid(ssb[inside] * f[inside], np.log(f[inside]))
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


# the ring's phase noise from its sensitivity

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


def harmonic_power(samples):
    """One-sided power of each harmonic of samples spread evenly over a cycle (axis 0).

    The powers add up to the samples' mean square, so a density that is the same at
    every harmonic gives exactly what the mean square of the samples would.
    """
    count = samples.shape[0]
    power = np.abs(np.fft.rfft(samples, axis=0) / count) ** 2
    power[1:(count + 1) // 2] *= 2
    return power


def log_interp(f, frequency, density):
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(density, 1e-300))))


@dataclass
class RingNoise:
    """The free-running ring's L(f), its parts, and the white power in each harmonic term."""
    flicker: np.ndarray
    thermal: np.ndarray
    devices: dict
    slope: float
    terms: np.ndarray


def ring_phase_noise(spectra, signs, sensitivity, phases, f, f_out=F_OUT):
    """Free-running L(f) of the ring from each device's noise and the held nodes' sensitivity.

    A device's noise amplitude into each held node at each bias point, times that node's
    sensitivity at the point's phase, sampled over the cycle, is the device's effective
    sensitivity. Its harmonic k turns the device's noise near k f_out into phase noise at
    the offset. The mean term takes each device's density at the offset, read in the band,
    and harmonic k the white density at the sweep's point nearest k f_out. Flicker passes
    through the mean term only. The sum stops at half the number of bias points, the
    highest harmonic they resolve.
    """
    phases = np.asarray(phases, dtype=float)
    count = phases.size
    if count < 2 or not np.allclose(np.diff(phases), 1 / count):
        raise NoiseError("the bias points must be spread evenly over one cycle")
    frequency = spectra.frequency
    band = (frequency >= BAND[0] * (1 - 1e-6)) & (frequency <= BAND[1] * (1 + 1e-6))
    if np.count_nonzero(band) < 2 or frequency[band][0] > BAND[0] * (1 + 1e-6) \
            or frequency[band][-1] < BAND[1] * (1 - 1e-6):
        raise NoiseError("the noise sweep does not span the band")
    harmonics = np.arange(1, count // 2 + 1)
    nearest = np.array([np.argmin(np.abs(frequency - k * f_out)) for k in harmonics])
    missing = harmonics[np.abs(frequency[nearest] / (harmonics * f_out) - 1) > 0.01]
    if missing.size:
        raise NoiseError(f"the noise sweep has no point near harmonic {missing[0]}, {missing[0] * f_out / 1e9:g} GHz")

    isf = {node: periodic(*sensitivity[node], phases) for node in HELD}
    devices, flicker_band = {}, 0.0
    terms = np.zeros(harmonics.size + 1)
    for name, reach in signs.items():
        # weigh the amplitude into each node by its sensitivity, at each bias point and frequency
        white = np.zeros((count, frequency.size))
        flicker = np.zeros((count, frequency.size))
        for node, sign in reach.items():
            for point, parts in enumerate(spectra.densities[node]):
                if name in parts:
                    slow, fast = parts[name]
                    white[point] += sign * isf[node][point] * np.sqrt(fast)
                    flicker[point] += sign * isf[node][point] * np.sqrt(slow)

        # take each harmonic's power at its own frequency
        power = harmonic_power(white)
        upper = power[harmonics, nearest]
        slow = harmonic_power(flicker)[0, band]
        flicker_band = flicker_band + slow
        terms += np.concatenate(([np.mean(power[0, band])], upper))
        walk = 0.5 * (f_out / f) ** 2
        devices[name] = (walk * log_interp(f, frequency[band], slow),
                         walk * (log_interp(f, frequency[band], power[0, band]) + upper.sum()))

    flicker = sum(part for part, _ in devices.values())
    thermal = sum(part for _, part in devices.values())
    slope = np.polyfit(np.log(frequency[band]), np.log(np.maximum(flicker_band, 1e-300)), 1)[0]
    return RingNoise(flicker, thermal, {name: sum(parts) for name, parts in devices.items()}, float(slope), terms)


def ring_shares(devices, groups, f, loop, tail_devices=()):
    """Each device's share of the ring's jitter power after the loop, and each group's, in percent.

    A device outside the ring (a driver of en or a band bit) counts as 'controls'. The tail
    mirror's share is also split into the devices named in tail_devices (those whose drain
    is the tail node, Ntail) as 'tail device' and the rest, the mirror's reference, as
    'tail reference'; these two, the stages and the controls sum to 100.
    """
    power = {name: jitter(f, shape(f, loop, oscillator=ssb)["ring"]) ** 2 for name, ssb in devices.items()}
    total = sum(power.values())
    if not total > 0:
        raise NoiseError("the ring's devices give no jitter")
    shares = {name: 100 * value / total for name, value in power.items()}
    grouped = {"tail mirror": 0.0, "stages": 0.0, "controls": 0.0}
    for name, share in shares.items():
        path = name.split(".")
        if len(path) > 2 and path[-2] == "xring":
            if path[-1] not in groups:
                raise NoiseError(f"{name} is not a device of the ring's netlist")
            grouped[groups[path[-1]]] += share
        else:
            grouped["controls"] += share
    unknown = set(tail_devices) - {name for name, group in groups.items() if group == "tail mirror"}
    if unknown:
        raise NoiseError(f"{', '.join(sorted(unknown))} is not in the ring's tail mirror")
    grouped["tail device"] = sum(share for name, share in shares.items()
                                 if name.split(".")[-2:-1] == ["xring"] and name.split(".")[-1] in tail_devices)
    grouped["tail reference"] = grouped["tail mirror"] - grouped["tail device"]
    return shares, grouped


# the pump, the filter and the edges

def edge_timing(f, flicker, white, window, current, f_ref=F_REF):
    """Timing noise density of one edge (s^2/Hz), sampled once a reference period.

    Noise charge gathered while the node slews for the window moves the crossing by
    charge over current. White noise gives a variance of white window / (2 current^2)
    an edge, spread over f_ref/2; slow flicker moves every edge alike.
    """
    if current == 0 or window <= 0:
        raise NoiseError("an edge needs a slewing current and a positive window")
    return (window / current) ** 2 * np.asarray(flicker) + np.asarray(white) * window / (current ** 2 * f_ref)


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

    # start the output path and the dividers beside the ring, in a folder of their own
    import output_path
    with ThreadPoolExecutor(max_workers=1) as pool:
        path_job = pool.submit(output_path.estimate, folder / "output", code, vctrl, kvco)

        # kick the ring, then freeze it at bias points of its cycle and take each device's noise
        netlist = sim.netlist(RING_CELLS)
        ports = ring_ports(netlist)
        kicked = kick_ring(folder, code, vctrl, vdd, ports, corner)
        say(f"{corner}: ring noise at {len(kicked.points)} bias points, {len(HELD)} held nodes each")
        spectra = ring_noise(folder, code, vctrl, kicked.levels, ports)
        f = grid()
        ring = ring_phase_noise(spectra, device_signs(spectra, ring_devices(netlist)), kicked.sensitivity,
                                kicked.points, f)
        terms = 100 * ring.terms / ring.terms.sum()
        say(f"{corner}: the ring's white power by term: mean {terms[0]:.1f}%, "
            f"harmonics 1 to 3 {terms[1:4].sum():.1f}%, 4 to {terms.size - 1} {terms[4:].sum():.1f}%")

        # take the pump and bias noise in the reset pulse, and the refbuf and PFD edges
        runs = pump_and_edges(folder, vctrl, vdd, corner)
        path = path_job.result()
    pump = pump_density(runs.noise, runs.reset * F_REF, f)
    edges = sum(edge_timing(f, np.interp(np.log(f), np.log(frequency), flicker), white[-1], window, current)
                for frequency, flicker, white, window, current in runs.edges)
    edges = 0.5 * (2 * np.pi * F_REF) ** 2 * edges

    # shape each source by the loop at this corner
    loop = corner_loop(kvco)
    resistor = np.full(f.shape, 4 * BOLTZMANN * kelvin * loop.r)
    reference = np.full(f.shape, 10 ** (REFERENCE_FLOOR_DBC / 10))
    shaped = shape(f, loop, pump=pump, resistor=resistor, reference=reference)
    shaped["edges"] = shape(f, loop, reference=edges)["reference"]
    shaped["ring flicker"] = shape(f, loop, oscillator=ring.flicker)["ring"]
    shaped["ring thermal"] = shape(f, loop, oscillator=ring.thermal)["ring"]

    # The dividers' edges reach the PFD like the reference. The output path's edges come
    # after the loop and add at the pin as they are. The ring buffer's edges count on both
    # paths as though apart, which overstates them slightly: the loop takes out the part
    # that the two share.
    shaped["dividers"] = shape(f, loop, reference=sum(output_path.divider_noise(path.chain, f).values()))["reference"]
    pins = {pin: sum(parts.values()) for pin, parts in output_path.pin_noise(path, f).items()}
    shaped["output path"] = pins["clk_p"]
    total = sum(shaped.values())
    jitters = {name: jitter(f, value) * 1e12 for name, value in shaped.items()}
    jitters["total"] = jitter(f, total) * 1e12
    jitters["total at clk_n"] = jitter(f, total - pins["clk_p"] + pins["clk_n"]) * 1e12

    # share the ring's jitter among its devices
    groups = ring_groups(netlist)
    tail_devices = {name for name, nodes in ring_devices(netlist).items()
                    if nodes[0] == TAIL and groups.get(name) == "tail mirror"}
    shares, grouped = ring_shares(ring.devices, groups, f, loop, tail_devices)
    largest = sorted(shares.items(), key=lambda item: -item[1])[:6]
    say(f"{corner}: the ring's jitter power: tail mirror {grouped['tail mirror']:.1f}% "
        f"(reference {grouped['tail reference']:.1f}%, {', '.join(sorted(tail_devices))} {grouped['tail device']:.1f}%), "
        f"stages {grouped['stages']:.1f}%, en and band-bit drivers {grouped['controls']:.1f}%; largest "
        + ", ".join(f"{name} {share:.1f}%" for name, share in largest))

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
        "jitter_dividers_ps": jitters["dividers"],
        "jitter_output_path_ps": jitters["output path"],
        "jitter_clk_n_ps": jitters["total at clk_n"],
        "noise_ring_free_1mhz_dbc": float(dbc(ring.flicker[at] + ring.thermal[at])),
        "noise_ring_flicker_corner_khz": float(_corner(f, ring.flicker, ring.thermal) / 1e3),
        "noise_ring_tail_share_pct": grouped["tail mirror"],
        "noise_ring_tail_reference_share_pct": grouped["tail reference"],
        "noise_ring_tail_device_share_pct": grouped["tail device"],
        "noise_ring_stages_share_pct": grouped["stages"],
        "noise_ring_controls_share_pct": grouped["controls"],
        "noise_output_1mhz_dbc": float(dbc(total[at])),
        "noise_band_code": code,
        "noise_vctrl_v": vctrl,
        "noise_kvco_ghz_per_v": kvco / 1e9,
        "noise_bandwidth_mhz": response.bandwidth_hz / 1e6,
        "noise_reset_ps": runs.reset * 1e12,
        "noise_kick_linearity_pct": kicked.linearity * 100,
        "noise_edge_fit_fs": kicked.fit_rms * 1e15,
        "noise_flicker_slope": ring.slope,
        "noise_cpu_min": cpu_minutes() - started,
    }
    figures.update({f"output_{name}": value for name, value in path.figures.items()
                    if name.startswith(("jitter_", "corrector_loop_share", "duty_loop"))
                    and not name.endswith(("_white_ps", "_flicker_ps"))})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return Budget(corner, code, vctrl, kvco, f,
                  {"ring flicker": ring.flicker, "ring thermal": ring.thermal},
                  shaped, jitters, figures)


def _corner(f, flicker, thermal):
    """Offset at which the ring's flicker part meets its thermal part; their ratio goes as 1/f."""
    return float(f[0] * flicker[0] / thermal[0])


# report and draw

ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, "
            "so this jitter comes from .noise at bias points of the cycle and kicked sensitivities")
LEFT_OUT = ("left out: the PFD's reset path (it ends up and dn together), and the part of each kick's "
            "shift that comes more than nine cycles after it, from the tail node's slow return")
SOURCES = ("ring flicker", "ring thermal", "resistor", "pump", "edges", "dividers", "output path", "reference")
LABELS = {"resistor": "filter resistor", "pump": "pump and bias", "edges": "refbuf and PFD edges",
          "dividers": "prescaler and counter edges", "output path": "ring buffer, corrector and outbuf",
          "reference": "reference floor (assumed)"}


def report(result):
    """Print the notes that go with the figures, then the figures as 'name = number'."""
    print(f"noise: {ESTIMATE}")
    print(f"noise: {LEFT_OUT}")
    print(f"noise: reference floor assumed at {REFERENCE_FLOOR_DBC:g} dBc/Hz at {F_REF / 1e6:g} MHz")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")


def commit_name():
    """The checkout's short commit, marked when its tracked files differ from it."""
    import subprocess
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise NoiseError(f"no commit to name the plot by: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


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
    run = commit_name()
    axes.set_title(f"Estimated phase noise at {F_OUT / 1e9:.1f} GHz, {result.corner}, by source, commit {run}\n"
                   f"(schematic: .noise at bias points and kicked sensitivities, not a noise simulation)")
    axes.set_ylim(max(dbc(total).min() - 50, -200), dbc(free).max() + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={
        "Title": f"Estimated phase noise at 6.0 GHz, {result.corner}",
        "Software": "model/noise_budget.py",
        "Description": f"generated by model/noise_budget.py at {result.corner}, band {result.code}, commit {run}; "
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
