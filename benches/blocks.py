"""Block characterisation for the loop and model benches"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

KIT = ["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
PUMP_CELLS = ["refbuf", "pfd", "pump", "lpf", "bias", "window"]
MISMATCH_CELLS = ["pfd", "pump"]
SEEDS = (1, 2, 3, 4)
MODES = {16: (0, 0), 20: (1, 0), 24: (0, 1)}

F_REF = 250e6
PERIOD_NS = 1e9 / F_REF
EDGE_NS = 0.02
RAMP_NS = 0.1

# supply ramp and pump settling, both clocks idle
RAMP_RUN_NS = 2.0
SKEW_NS = 1.5
SKEW_HIGH_NS = 0.2
SETTLE_NS = 120.0
EN_RUN_NS = 2.0
SEED_SETTLE_NS = 80.0
SERVO_GUESS = 0.42
SETTLED_V = 0.2e-3
SETTLED_NS = 20.0
# At ss 125 C the seeded servo at the bottom of the widest window settles with a time constant
# near 70 ns (0.41 mV in the last 20 ns of a third 80 ns run), so it gets five runs.
SETTLE_RUNS = 5

# Runs without clock edges take 20 ps steps. At larger steps, and at 20 ps once en
# switched, the kit inverters' internal nodes failed with "timestep too small"; a 1 Tohm
# shunt on every node (rshunt) cures that and moves well under 1 aC in a cycle.
QUIET_STEP = "20p"

# With rshunt, servo settles and standby runs, where en stays put, also hold at 100 ps steps:
# a seeded settle at tt 125 C ended on the same sink gate within 1 uV in a fifth of the time.
# A run that stops at 100 ps is taken again at QUIET_STEP.
IDLE_STEP = "100p"

# charge sweep: phase offsets at the PFD inputs, one cycle each
# Leakage moves well under 0.1 ps of charge in a 4 ns period even at ss 125 C, so a
# 2 ns cycle serves and halves the run.
SWEEP_PS = (0, -12, 12, -6, 6, -2, 2)
CYCLE_NS = 2.0
FIRST_EDGE_NS = 1.0
# A seed whose zero charge lies beyond the sweep (seed 2 at ss, 125 C, vlo with the wire
# loads doubled: about -9.6 ps against an 8 ps short sweep) is swept again with one more
# offset a largest step further out, at most twice.
WIDEN_RUNS = 2


class BlockError(measure.MeasurementError):
    pass


def say(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def clock(edges_ns, high_ns=PERIOD_NS / 2, invert=False, stop_ns=None):
    """PWL text of a clock with a rising edge at each time, 20 ps edges, low before the first.

    high_ns is one high time for every edge, or a list with one for each.
    """
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    highs = list(high_ns) if np.ndim(high_ns) else [high_ns] * len(edges_ns)
    if len(highs) != len(edges_ns):
        raise BlockError(f"{len(highs)} high times for {len(edges_ns)} edges")
    points = [(0.0, low)]
    for start, length in zip(edges_ns, highs):
        points += [(start, low), (start + EDGE_NS, high),
                   (start + length, high), (start + length + EDGE_NS, low)]
    if stop_ns is not None and stop_ns > points[-1][0]:
        points.append((stop_ns, low))
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BlockError("clock edges overlap")
    return "PWL(" + " ".join(f"{time:.6f}n {value}" for time, value in points) + ")"


def pump_cells(seed=None, sigma=None):
    """PFD, pump and their neighbours, with a seeded threshold offset on the PFD and pump."""
    text = sim.netlist(PUMP_CELLS + KIT)
    if seed is not None:
        text = sim.mismatch(text, seed, sigma or sim.corner_value("vt_sigma"), MISMATCH_CELLS)
    return text


def pump_body(cells, vctrl, stop_ns, ref_edges, fb_edges, enable, max_step, output, start=None,
              n_mode=24, high_ns=PERIOD_NS / 2, fb_high_ns=None, keep_ns=None):
    """PFD and pump with their loads: refbuf ahead of ref, a kit inverter driving fb as the
    counter's buffer does, the filter, window and bias, and an ammeter on the pump output."""
    m5, m6 = MODES[n_mode]
    supply = "DC {vdd}" if start else f"PWL(0 0 {RAMP_NS}n {{vdd}})"
    initial = start or ""
    node = sim.filter_node(cells)
    return f"""
* supplies
Vdd vdd 0 {supply}
Vbench vdd_bench 0 {supply}

* reference through a kit inverter and the reference buffer
Vref ref_source 0 {clock(ref_edges, high_ns, invert=True, stop_ns=stop_ns)}
Xref 0 vdd_bench ref_source ref INVx2_ASAP7_75t_R
Xrefbuf ref ref_buf vdd 0 refbuf
Xload_ref 0 vdd_bench ref_buf ref_buf_logic INVx1_ASAP7_75t_R

* fb through a kit inverter, as from the counter's buffer
Vfb fb_source 0 {clock(fb_edges, high_ns if fb_high_ns is None else fb_high_ns, invert=True, stop_ns=stop_ns)}
Xfb 0 vdd_bench fb_source fb INVx2_ASAP7_75t_R
Xload_fb 0 vdd_bench fb fb_logic INVx1_ASAP7_75t_R

* controls through kit inverters
Vm5 m5_n 0 DC {{vdd*{1 - m5}}}
Xm5 0 vdd_bench m5_n m5 INVx2_ASAP7_75t_R
Vm6 m6_n 0 DC {{vdd*{1 - m6}}}
Xm6 0 vdd_bench m6_n m6 INVx2_ASAP7_75t_R
Ven en_n 0 {enable}
Xen 0 vdd_bench en_n en INVx2_ASAP7_75t_R
Vpreset preset_n 0 DC {{vdd}}
Xpreset 0 vdd_bench preset_n preset INVx2_ASAP7_75t_R
Vbias bias_n 0 DC 0
Xbias_en 0 vdd_bench bias_n bias_en INVx2_ASAP7_75t_R

* blocks
Xpfd ref_buf fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb m5 m6 en preset vmid ibn pump_out vdd 0 pump
Vmeter pump_out vctrl 0
Xlpf vctrl 0 lpf
Xbias bias_en ibn ibd vlo vmid vhi vdd 0 bias
Xwindow vctrl vlo vhi ref_buf bias_en hi lo vdd 0 window

* loads: the corrector pump's diode on ibd, the logic on hi and lo
Nibd ibd ibd vdd vdd pmos_rvt l=60n nfin=16
Xload_hi 0 vdd_bench hi hi_logic INVx1_ASAP7_75t_R
Xload_lo 0 vdd_bench lo lo_logic INVx1_ASAP7_75t_R
Cw_ref ref 0 {{cwire}}
Cw_ref_buf ref_buf 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_pump_out pump_out 0 {{cwire}}
Cw_vmid vmid 0 {{cwire}}
Cw_ibn ibn 0 {{cwire}}
Cw_ibd ibd 0 {{cwire}}
Cw_vlo vlo 0 {{cwire}}
Cw_vhi vhi 0 {{cwire}}
Cw_hi hi 0 {{cwire}}
Cw_lo lo 0 {{cwire}}
Cw_m5 m5 0 {{cwire}}
Cw_m6 m6 0 {{cwire}}
Cw_en en 0 {{cwire}}
Cw_preset preset 0 {{cwire}}
Cw_bias_en bias_en 0 {{cwire}}

* start state
{initial}
.ic v(vctrl)={vctrl:.6f} v(pump_out)={vctrl:.6f} v(xlpf.{node})={vctrl:.6f}

.options method=trap rshunt=1e12
.tran 1p {stop_ns:.3f}n {0 if keep_ns is None else max(stop_ns - keep_ns, 0):.3f}n {max_step} uic
.control
run
{output}
rusage all
.endc
"""


PULSE_PROBES = ["ref_buf", "fb", "up", "dn", "vctrl", "i(vmeter)"]


def _deck(title, cells, body, temp):
    return "\n".join([f"* {title}", sim.header(temp), cells, body, ".end\n"])


def _save(name):
    return f"set filetype=ascii\nwrite {name}.raw"


def _wrdata(name, probes):
    names = " ".join(probe if probe.startswith("i(") else f"v({probe})" for probe in probes)
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {names}"


def _waves(folder, name, probes):
    data = sim.read_wrdata(Path(folder) / f"{name}.txt")
    columns = list(data.values())
    if len(columns) != len(probes) + 1:
        raise BlockError(f"{name}: {len(columns)} columns, {len(probes) + 1} expected")
    return dict(zip(["time"] + probes, columns))


def _last(vectors, node):
    key = f"v({node})"
    if key not in vectors:
        raise BlockError(f"no {node} in the saved state")
    return float(vectors[key][-1])


def pump_start(folder, vctrl, temp=None, n_mode=24):
    """Ramp the supplies, give one edge pair to clear the PFD and to measure the input skew,
    then let the nominal pump's servo settle. Returns the state and the skew (fb - ref) in s."""
    cells = pump_cells()
    vdd = sim.corner_value("vdd")
    say(f"pfd and pump: supply ramp, {RAMP_RUN_NS:.0f} ns")
    body = pump_body(cells, vctrl, RAMP_RUN_NS, [SKEW_NS], [SKEW_NS], "DC {vdd}", "1p",
                     _save("pump_ramp") + "\n" + _wrdata("pump_ramp", ["ref_buf", "fb"]),
                     n_mode=n_mode, high_ns=SKEW_HIGH_NS)
    sim.run(_deck("Recolo pfd and pump ramp", cells, body, temp), folder, "pump_ramp")
    waves = _waves(folder, "pump_ramp", ["ref_buf", "fb"])
    ref = measure.crossings(waves["time"], waves["ref_buf"], vdd / 2)
    fb = measure.crossings(waves["time"], waves["fb"], vdd / 2)
    if ref.size != 1 or fb.size != 1:
        raise BlockError(f"{ref.size} ref and {fb.size} fb edges in the ramp run, one each expected")
    vectors = sim.read_raw(Path(folder) / "pump_ramp.raw")
    if max(_last(vectors, "up"), _last(vectors, "dn")) > vdd / 2:
        raise BlockError("the PFD is not idle after its clearing edges")

    # start the sink gate near its level, which saves the servo's slow slew from 0 V
    state = "\n".join(line for line in sim.state(vectors).splitlines()
                      if not line.startswith(".ic v(xpump.sink)="))
    state += f"\n.ic v(xpump.sink)={SERVO_GUESS * vdd:.4f}"

    # raise en in a short run at fine steps, since the source cells' supply nodes recharge at
    # once and at ff the kit inverters failed on that edge at 20 ps steps
    say(f"pfd and pump: en high, {EN_RUN_NS:.0f} ns")
    body = pump_body(cells, vctrl, EN_RUN_NS, [], [], "DC 0", "2p", _save("pump_en"), state, n_mode)
    sim.run(_deck("Recolo pfd and pump enabled", cells, body, temp), folder, "pump_en")
    state = sim.state(sim.read_raw(Path(folder) / "pump_en.raw"))
    return settle_servo(folder, "pump_settle", cells, vctrl, SETTLE_NS, state, temp, n_mode), \
        float(fb[0] - ref[0])


def settle_servo(folder, name, cells, vctrl, stop_ns, start, temp=None, n_mode=24):
    """Let the pump's servo settle with both clocks idle; the state at the end.

    Each run goes on from the last until the sink gate moves less than SETTLED_V over its
    last 20 ns, at most SETTLE_RUNS runs, or the bench fails. Only those last nanoseconds are
    written out, which keeps the saved state small.
    """
    probes = ["vctrl", "xpump.replica", "xpump.sink"]
    for attempt in range(1, SETTLE_RUNS + 1):
        say(f"pfd and pump: servo settling, {stop_ns:.0f} ns, run {attempt}")
        run_name = f"{name}_{attempt}"
        idle_run(folder, run_name, "Recolo pfd and pump settling", cells, temp,
                 lambda step: pump_body(cells, vctrl, stop_ns, [], [], "DC 0", step,
                                        _save(run_name) + "\n" + _wrdata(run_name, probes), start, n_mode,
                                        keep_ns=SETTLED_NS + 1))
        waves = _waves(folder, run_name, probes)
        start = sim.state(sim.read_raw(Path(folder) / f"{run_name}.raw"))
        late = waves["time"] >= waves["time"][-1] - SETTLED_NS * 1e-9
        drift = float(np.ptp(waves["xpump.sink"][late]))
        say(f"pfd and pump: {run_name} ends with the sink gate moving {drift * 1e3:.3f} mV in its last "
            f"{SETTLED_NS:g} ns")
        if drift <= SETTLED_V:
            return start
    raise BlockError(f"{name}: the servo has not settled in {SETTLE_RUNS} runs "
                     f"(sink gate moving {drift * 1e3:.2f} mV in the last 20 ns)")


def idle_run(folder, name, title, cells, temp, body):
    """Run a deck without clock edges at IDLE_STEP, or at QUIET_STEP if that run stops.

    body gives the deck body for a maximum step."""
    return sim.run_steps(lambda step: _deck(title, cells, body(step), temp), folder, name,
                         (IDLE_STEP, QUIET_STEP), say)


def state_value(state, node):
    """The voltage that a start state's .ic line gives one node."""
    found = re.findall(rf"^\.ic v\({re.escape(node)}\)=(\S+)$", state, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BlockError(f"{len(found)} start values for {node}, one expected")
    return float(found[0])


def sweep_edges(skew, offsets=SWEEP_PS):
    """Source edge times (ns) of ref and fb for each offset of the sweep."""
    ref = [FIRST_EDGE_NS + CYCLE_NS * index for index in range(len(offsets))]
    fb = [time + offset * 1e-3 - skew * 1e9 for time, offset in zip(ref, offsets)]
    return ref, fb


def charge_sweep(folder, start, skew, vctrl, seed=None, temp=None, n_mode=24, offsets=SWEEP_PS, name=None):
    """Net charge of each cycle against its phase offset, for one seed (None is nominal)."""
    cells = pump_cells(seed)
    vdd = sim.corner_value("vdd")
    label = "nominal" if seed is None else f"seed {seed}"
    name = name or ("pump_nominal" if seed is None else f"pump_seed{seed}")
    if seed is not None:
        start = settle_servo(folder, f"{name}_settle", cells, vctrl, SEED_SETTLE_NS, start, temp, n_mode)
    run = name
    for widening in range(WIDEN_RUNS + 1):
        ref, fb = sweep_edges(skew, offsets)
        stop = ref[-1] + CYCLE_NS
        say(f"pfd and pump, {label}: charge sweep, {len(ref)} cycles")
        body = pump_body(cells, vctrl, stop, ref, fb, "DC 0", "2p", _wrdata(run, PULSE_PROBES), start,
                         n_mode, high_ns=CYCLE_NS / 2)
        log = sim.run(_deck("Recolo pfd and pump charge sweep", cells, body, temp), folder, run)
        waves = _waves(folder, run, PULSE_PROBES)
        cycles = cycle_charges_of(waves, vdd, CYCLE_NS * 1e-9)
        wider = widened_offsets(cycles[0], cycles[1], offsets)
        if wider is None or widening == WIDEN_RUNS:
            break
        say(f"pfd and pump, {label}: zero charge beyond the offsets swept, swept again to "
            f"{min(wider):+g} .. {max(wider):+g} ps")
        offsets, run = wider, f"{name}_wide{widening + 1}"
    result = figures_of(*cycles)
    result["seed"] = seed
    result["run"] = run
    result["sink_gate"] = state_value(start, "xpump.sink")
    result["run_s"] = sim.cost(log)["analysis_s"]
    say(f"pfd and pump, {label}: zero-charge offset {result['offset'] * 1e12:+.2f} ps, "
        f"gain {result['gain'] * 1e6:.1f} uA, reset {result['reset'] * 1e12:.1f} ps")
    return result


def cycle_windows(ref_edges, period):
    """One window per reference edge, from a quarter period before it to a quarter before the next."""
    ref = np.asarray(ref_edges, dtype=float)
    return [(edge - period / 4, edge + 3 * period / 4) for edge in ref]


def last_sweep(folder, name):
    """The name of the last charge sweep run under name: its widest, when it was widened."""
    for widening in range(WIDEN_RUNS, 0, -1):
        if (Path(folder) / f"{name}_wide{widening}.txt").exists():
            return f"{name}_wide{widening}"
    return name


def widened_offsets(measured, charges, offsets):
    """The offsets (ps) of a sweep once more, with one more offset a largest step beyond the
    end past which the charge crosses zero; None when zero lies inside the sweep.

    measured and charges are each cycle's offset (s) and net charge, in the order swept."""
    measured, charges = np.asarray(measured, dtype=float), np.asarray(charges, dtype=float)
    if measured.ndim != 1 or measured.shape != charges.shape or measured.size != len(offsets) or measured.size < 2:
        raise BlockError("need one measured offset and charge for every offset swept")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(charges))):
        raise BlockError("an offset or charge is not finite")
    step = float(np.max(np.diff(sorted(offsets))))
    if np.all(charges > 0):
        return tuple(offsets) + (min(offsets) - step,)
    if np.all(charges < 0):
        return tuple(offsets) + (max(offsets) + step,)
    return None


def charge_figures(waves, vdd, period):
    """Offset (fb - ref at the PFD inputs), net charge and pulse widths of each cycle, and from
    them the zero-charge offset, the gain (charge per second of offset) and the reset width."""
    return figures_of(*cycle_charges_of(waves, vdd, period))


def figures_of(offsets, charges, widths):
    """Zero-charge offset, gain and reset width from each cycle's offset, charge and width."""
    return {
        "offsets": offsets,
        "charges": charges,
        "offset": zero_charge(offsets, charges),
        "gain": float(np.polyfit(offsets, charges, 1)[0]),
        "reset": float(np.mean(widths)),
    }


def cycle_charges_of(waves, vdd, period):
    """Offset (fb - ref at the PFD inputs), net charge and narrower pulse width of each cycle."""
    time = waves["time"]
    ref = measure.crossings(time, waves["ref_buf"], vdd / 2)
    fb = measure.crossings(time, waves["fb"], vdd / 2)
    if ref.size < 3 or ref.size != fb.size:
        raise BlockError(f"{ref.size} ref and {fb.size} fb edges; equal counts of at least 3 needed")
    offsets, charges, widths = [], [], []
    rises = {name: measure.crossings(time, waves[name], vdd / 2) for name in ("up", "dn")}
    falls = {name: measure.crossings(time, waves[name], vdd / 2, rising=False) for name in ("up", "dn")}
    for index, (first, last) in enumerate(cycle_windows(ref, period)):
        if last > time[-1]:
            raise BlockError("the run ended inside a cycle")
        inside = (time >= first) & (time <= last)
        grid = np.concatenate(([first], time[inside], [last]))
        current = np.interp(grid, time, waves["i(vmeter)"])
        charges.append(float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
        offsets.append(float(fb[index] - ref[index]))
        pulse = []
        for name in ("up", "dn"):
            rise = rises[name][(rises[name] > first) & (rises[name] < last)]
            fall = falls[name][(falls[name] > first) & (falls[name] < last)]
            if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
                raise BlockError(f"cycle {index}: {name} is not one pulse")
            pulse.append(fall[0] - rise[0])
        widths.append(min(pulse))
    return np.array(offsets), np.array(charges), np.array(widths)


def zero_charge(offsets, charges):
    """The offset at which the net charge crosses zero, between the two points that bracket it.

    The charge must rise with the offset, since a lagging fb pumps up, and zero must lie
    inside the offsets swept.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise BlockError("need equal lists of at least two offsets and charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise BlockError("an offset or charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0) or np.any(np.diff(charges) <= 0):
        raise BlockError("the net charge does not rise with the offset")
    if not charges[0] <= 0 <= charges[-1]:
        raise BlockError(f"zero charge lies outside the offsets swept "
                         f"({offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps)")
    return float(np.interp(0.0, charges, offsets))


def worst_seed(results):
    """The result with the largest zero-charge offset in size."""
    if not results:
        raise BlockError("no seeds to choose from")
    return max(results, key=lambda result: abs(result["offset"]))


def pfd_pump(folder, vctrl=None, seeds=SEEDS, temp=None, n_mode=24, nominal=True):
    """Zero-charge offset, gain and reset width, nominal (seed None) first and under each seed."""
    vctrl = 0.45 * sim.corner_value("vdd") if vctrl is None else vctrl
    start, skew = pump_start(folder, vctrl, temp, n_mode)
    cases = ([None] if nominal else []) + list(seeds)
    return [charge_sweep(folder, start, skew, vctrl, seed, temp, n_mode) for seed in cases]



# short sweeps for the model: fewer offsets, and the other N settled from the N = 24 state
SHORT_SWEEP_PS = (-8, 0, 8)


def pump_modes(folder, vctrl=None, seeds=SEEDS, temp=None, offsets=SHORT_SWEEP_PS, modes=(16, 20)):
    """Nominal and seeded sweeps at N = 24, then a nominal sweep at each other N, from the
    highest down, each servo settling from the last.

    Returns the results at N = 24 (nominal first) and {N: nominal result} for every N.
    """
    vctrl = 0.45 * sim.corner_value("vdd") if vctrl is None else vctrl
    start, skew = pump_start(folder, vctrl, temp, 24)
    results = [charge_sweep(folder, start, skew, vctrl, seed, temp, 24, offsets) for seed in [None, *seeds]]
    nominal = {24: results[0]}
    cells = pump_cells()
    settled = start
    for n_mode in sorted(modes, reverse=True):
        settled = settle_servo(folder, f"pump_n{n_mode}_settle", cells, vctrl, SEED_SETTLE_NS, settled, temp, n_mode)
        nominal[n_mode] = charge_sweep(folder, settled, skew, vctrl, None, temp, n_mode, offsets,
                                       name=f"pump_nominal_n{n_mode}")
        say(f"pfd and pump at N = {n_mode}: gain {nominal[n_mode]['gain'] * 1e6:.1f} uA")
    return results, nominal


# divider wake: the ring at its fastest reachable point drives the dividers from reset
DIVIDER_CELLS = ["ring", "prescaler", "counter", "dcc_input", "pfd"]
TOP_CODE = 63
VMID_SHARE = 0.45
RING_ON_NS = 0.3
PRE_RUN_NS = 2.5
LATER_PERIODS = 2
# No jitter is read from these runs, so they take 2 ps steps, about 50 a cycle at code 63 and
# vmid; against 1 ps at tt the counts held and the first phase moved by under 0.03 period.
DIVIDER_STEP = "2p"


def band_bits(code):
    """The band code's six bits, each driven through a kit inverter and loaded by its wire."""
    return "\n".join(f"Vb{bit} b{bit}_n 0 DC {{vdd*{1 - ((code >> bit) & 1)}}}\n"
                     f"Xb{bit} 0 vdd_bench b{bit}_n b{bit} INVx2_ASAP7_75t_R\n"
                     f"Cw_b{bit} b{bit} 0 {{cwire}}" for bit in range(6))


def divider_body(code, vctrl, n_mode, stop_ns, release_ns, output):
    """Ring, prescaler and counter with their loads, the ring started at RING_ON_NS and the
    dividers released at release_ns (None holds them in reset)."""
    m5, m6 = MODES[n_mode]
    bits = band_bits(code)
    if release_ns is None:
        reset = "DC 0"
    else:
        reset = f"PWL(0 0 {release_ns - EDGE_NS:.6f}n 0 {release_ns:.6f}n {{vdd}})"
    return f"""
* supplies
Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})
Vbench vdd_bench 0 PWL(0 0 {RAMP_NS}n {{vdd}})

* controls through kit inverters
{bits}
Ven en_n 0 PWL(0 {{vdd}} {RING_ON_NS}n {{vdd}} {RING_ON_NS + EDGE_NS}n 0)
Xen 0 vdd_bench en_n ring_en INVx2_ASAP7_75t_R
Vrst rst_n 0 {reset}
Xrst 0 vdd_bench rst_n div_rst INVx2_ASAP7_75t_R
Vm5 m5_n 0 DC {{vdd*{1 - m5}}}
Xm5 0 vdd_bench m5_n m5 INVx2_ASAP7_75t_R
Vm6 m6_n 0 DC {{vdd*{1 - m6}}}
Xm6 0 vdd_bench m6_n m6 INVx2_ASAP7_75t_R

* vctrl stands for the filter node
Vctrl vctrl 0 DC {vctrl:.6f}

* ring and dividers, loaded by the corrector's input, the PFD and the logic
Xring vctrl b0 b1 b2 b3 b4 b5 ring_en ring_out vdd 0 ring
Xprescaler ring_out div_rst prescaled vdd 0 prescaler
Xcounter prescaled m5 m6 div_rst fb vdd 0 counter
Vcon vcon 0 DC {{vdd/2}}
Xdcc_input ring_out vcon vdd_bench pulse vdd 0 dcc_input
Xpfd ref_low fb up upb dn dnb vdd 0 pfd
Vref_low ref_low 0 DC 0
Xload_fb 0 vdd_bench fb fb_logic INVx1_ASAP7_75t_R
Cw_ring_en ring_en 0 {{cwire}}
Cw_div_rst div_rst 0 {{cwire}}
Cw_m5 m5 0 {{cwire}}
Cw_m6 m6 0 {{cwire}}
Cw_ring_out ring_out 0 {{cwire}}
Cw_prescaled prescaled 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_pulse pulse 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}

.options method=trap
.tran 1p {stop_ns:.3f}n 0 {DIVIDER_STEP} uic
.control
run
{output}
rusage all
.endc
"""


DIVIDER_PROBES = ["ring_out", "prescaled", "fb", "div_rst"]


def divider_counts(release, ring, prescaled, fb):
    """Ring cycles from release to the first fb edge and in each later fb period.

    The ring edge that makes an fb edge is the last one before the last prescaler edge
    ahead of it, which holds whatever the dividers' delay. Returns the counts, each fb
    edge's delay after its ring edge, and the first edge's time after release in ring periods.
    """
    ring, prescaled, fb = (measure._edges(edges, name) for edges, name in
                           ((ring, "ring"), (prescaled, "prescaler"), (fb, "fb")))
    fb = fb[fb > release]
    if fb.size < 2 or ring.size < 4:
        raise BlockError(f"{fb.size} fb and {ring.size} ring edges after release, too few")
    sources = []
    for edge in fb:
        clock = prescaled[(prescaled > release) & (prescaled < edge)]
        if clock.size == 0:
            raise BlockError("an fb edge with no prescaler edge after release ahead of it")
        before = ring[ring < clock[-1]]
        if before.size == 0 or before[-1] <= release:
            raise BlockError("an fb edge with no ring edge after release ahead of it")
        sources.append(before[-1])
    sources = np.array(sources)
    marks = np.concatenate(([release], sources))
    counts = [int(np.sum((ring > start) & (ring <= stop))) for start, stop in zip(marks[:-1], marks[1:])]
    period = float(np.median(np.diff(ring[ring > release])))
    return {
        "first": counts[0],
        "later": counts[1:],
        "delays": fb - sources,
        "first_phase": float((fb[0] - release) / period),
        "period": period,
    }


def _divider_run(folder, name, code, vctrl, n_mode, stop_ns, release_ns, temp):
    cells = sim.netlist(DIVIDER_CELLS + KIT)
    body = divider_body(code, vctrl, n_mode, stop_ns, release_ns, _wrdata(name, DIVIDER_PROBES))
    log = sim.run(_deck(f"Recolo divider wake at N = {n_mode}", cells, body, temp), folder, name)
    return _waves(folder, name, DIVIDER_PROBES), sim.cost(log)["analysis_s"]


def divider_wake(folder, temp=None, modes=tuple(MODES), code=TOP_CODE, share=VMID_SHARE, later=LATER_PERIODS):
    """Ring cycles from release to the first fb edge and in later fb periods, in each mode.

    A short run with the dividers held in reset finds the ring's edges, and each mode's run,
    the same up to its release, releases the dividers a quarter period after a rising edge,
    clear of the prescaler's aperture just ahead of the next one.
    """
    vdd = sim.corner_value("vdd")
    vctrl = share * vdd
    say(f"divider wake: ring alone at code {code}, vctrl {vctrl:.4f} V, {PRE_RUN_NS} ns")
    waves, _ = _divider_run(folder, "divider_ring", code, vctrl, modes[0], PRE_RUN_NS, None, temp)
    ring = measure.crossings(waves["time"], waves["ring_out"], vdd / 2)
    ring = ring[ring > RING_ON_NS * 1e-9 + 0.5e-9]
    if ring.size < 6:
        raise BlockError(f"the ring gave {ring.size} edges in its settled part")
    period = float(np.median(np.diff(ring)))
    release = float(ring[-2] + period / 4)
    results = {}
    for n_mode in modes:
        stop = release * 1e9 + (later + 1.5) * n_mode * period * 1e9
        say(f"divider wake at N = {n_mode}: release at {release * 1e9:.4f} ns, {stop:.1f} ns run")
        waves, seconds = _divider_run(folder, f"divider_n{n_mode}", code, vctrl, n_mode, stop,
                                      release * 1e9 + EDGE_NS / 2, temp)
        time = waves["time"]
        released = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
        if released.size != 1:
            raise BlockError(f"N = {n_mode}: div_rst fell {released.size} times")
        result = divider_counts(released[0], measure.crossings(time, waves["ring_out"], vdd / 2),
                                measure.crossings(time, waves["prescaled"], vdd / 2),
                                measure.crossings(time, waves["fb"], vdd / 2))
        ahead = measure.crossings(time, waves["ring_out"], vdd / 2)
        ahead = ahead[ahead > released[0]]
        result["margin"] = float(ahead[0] - released[0]) if ahead.size else float("nan")
        result["run_s"] = seconds
        say(f"divider wake at N = {n_mode}: {result['first']} ring cycles to the first fb edge, "
            f"{result['later']} after, first edge {result['first_phase']:.3f} periods after release")
        results[n_mode] = result
    return results


# pump through en: currents of lone dn and up pulses after wake, against the same pulses
# from a pump that stayed enabled
WAKE_LEAD_PS = 100
WAKE_CYCLES = 16
STANDBY_NS = 200.0
WAKE_FALL_NS = 2.0
WAKE_EN_NS = 0.5
WAKE_FIRST_NS = 2.5
WAKE_PROBES = ["ref_buf", "fb", "en", "xpump.sink", "xpump.replica", "vctrl", "ibn", "i(vmeter)"]


def lone_edges(first_ns, cycles):
    """Source edges of ref and fb, fb leading in even cycles (a lone dn) and lagging in odd ones."""
    ref = [first_ns + PERIOD_NS * index for index in range(cycles)]
    lead = WAKE_LEAD_PS * 1e-3
    fb = [time - lead if index % 2 == 0 else time + lead for index, time in enumerate(ref)]
    return ref, fb


def lone_currents(waves, vdd):
    """Mean pump current in the middle of each lone pulse, as (sink, source) arrays, both positive."""
    time = waves["time"]
    ref = measure.crossings(time, waves["ref_buf"], vdd / 2)
    fb = measure.crossings(time, waves["fb"], vdd / 2)
    if ref.size != fb.size or ref.size < 2:
        raise BlockError(f"{ref.size} ref and {fb.size} fb edges, equal counts of two or more needed")
    sink, source = [], []
    for index, (first, second) in enumerate(zip(ref, fb)):
        start, stop = sorted((first, second))
        if stop - start < 40e-12:
            raise BlockError(f"cycle {index}: the lone pulse is {(stop - start) * 1e12:.0f} ps, too short")
        inside = (time > start + 0.3 * (stop - start)) & (time < stop - 0.2 * (stop - start))
        if np.sum(inside) < 4:
            raise BlockError(f"cycle {index}: too few points in the lone pulse")
        level = float(np.mean(waves["i(vmeter)"][inside]))
        if second < first:
            sink.append(-level)
        else:
            source.append(level)
    return np.array(sink), np.array(source)


def pump_wake(folder, vctrl=None, temp=None, standby_ns=STANDBY_NS, n_mode=24):
    """Sink and source current of the first pulses after wake, against a pump that stayed
    enabled, and the sink gate's drift through standby."""
    vdd = sim.corner_value("vdd")
    vctrl = 0.45 * vdd if vctrl is None else vctrl
    start, _ = pump_start(folder, vctrl, temp, n_mode)
    cells = pump_cells()
    ref, fb = lone_edges(WAKE_FIRST_NS, WAKE_CYCLES)
    stop = ref[-1] + 1.0

    # pulses from a pump that stayed enabled
    say(f"pump wake: {WAKE_CYCLES} pulses with the pump kept enabled")
    body = pump_body(cells, vctrl, stop, ref, fb, "DC 0", "2p", _wrdata("wake_kept", WAKE_PROBES),
                     start, n_mode)
    sim.run(_deck("Recolo pump kept enabled", cells, body, temp), folder, "wake_kept")
    sink_kept, source_kept = lone_currents(_waves(folder, "wake_kept", WAKE_PROBES), vdd)

    # en falls in a short run at fine steps, since the kit inverters failed at 20 ps steps on
    # that edge at ff, and standby goes on from there
    say(f"pump wake: en low, then standby, {standby_ns:.0f} ns")
    enable = f"PWL(0 0 {EDGE_NS}n {{vdd}})"
    body = pump_body(cells, vctrl, WAKE_FALL_NS, [], [], enable, "2p",
                     _save("wake_fall") + "\n" + _wrdata("wake_fall", WAKE_PROBES), start, n_mode)
    sim.run(_deck("Recolo pump entering standby", cells, body, temp), folder, "wake_fall")
    fall = _waves(folder, "wake_fall", WAKE_PROBES)
    fallen = sim.state(sim.read_raw(Path(folder) / "wake_fall.raw"))
    idle_run(folder, "wake_standby", "Recolo pump in standby", cells, temp,
             lambda step: pump_body(cells, vctrl, standby_ns - WAKE_FALL_NS, [], [], "DC {vdd}", step,
                                    _save("wake_standby") + "\n" + _wrdata("wake_standby", WAKE_PROBES),
                                    fallen, n_mode))
    standby = _waves(folder, "wake_standby", WAKE_PROBES)
    vectors = sim.read_raw(Path(folder) / "wake_standby.raw")

    # wake and pulse again
    enable = f"PWL(0 {{vdd}} {WAKE_EN_NS}n {{vdd}} {WAKE_EN_NS + EDGE_NS}n 0)"
    say(f"pump wake: en high, {WAKE_CYCLES} pulses")
    body = pump_body(cells, vctrl, stop, ref, fb, enable, "2p", _wrdata("wake_after", WAKE_PROBES),
                     sim.state(vectors), n_mode)
    sim.run(_deck("Recolo pump after wake", cells, body, temp), folder, "wake_after")
    after = _waves(folder, "wake_after", WAKE_PROBES)
    sink_after, source_after = lone_currents(after, vdd)

    result = {
        "sink": float(np.mean(sink_kept)),
        "source": float(np.mean(source_kept)),
        "sink_error": sink_after / sink_kept - 1,
        "source_error": source_after / source_kept - 1,
        "sink_times": np.array(ref[0::2]) * 1e-9 - WAKE_EN_NS * 1e-9,
        "gate": float(fall["xpump.sink"][0]),
        "gate_drift": float(standby["xpump.sink"][-1] - fall["xpump.sink"][0]),
    }
    say(f"pump wake: sink error at the first pulses {np.round(result['sink_error'] * 100, 2)} %, "
        f"sink gate moved {result['gate_drift'] * 1e3:+.2f} mV in standby")
    return result


# pump wake from a leaked sink gate: standby starts with the gate at a rail, where a long
# standby at 125 C leaves a gate held only by Csink, and the pulses after wake are compared
# with those of a pump kept enabled
LEAK_CYCLES = 50
LEAK_STANDBY_NS = 400.0
LEAK_LEVELS = {"0v": "0", "vdd": "vdd"}
GATE_BAND_V = 1e-3
# The pulses of the kept and woken runs take 5 ps steps. Against 2 ps at tt 125 C the gate
# settled at the same time, the worst sink error moved from 2.18 to 2.17% and the phase
# from -12.5 to -12.8 ps, in less than half the time. At ff 125 C the kept run stopped at 5 ps
# with "timestep too small" in the reference's kit inverter, so a stop takes every run again
# at 2 ps, keeping the kept and woken pumps at one step.
LEAK_STEPS = ("5p", "2p")
LEAK_PROBES = ["ref_buf", "fb", "en", "xpump.sink", "i(vmeter)"]


def gate_settling(time, gate, settled, enable, band=GATE_BAND_V):
    """Time from en's rise until the sink gate stays within band of its settled level.

    settled is one level or a wave on the same times, such as the gate of a pump kept
    enabled under the same pulses. The gate must be inside the band at the end of the run.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    settled = np.broadcast_to(np.asarray(settled, dtype=float), gate.shape) if np.ndim(settled) == 0 \
        else np.asarray(settled, dtype=float)
    if time.ndim != 1 or time.shape != gate.shape or settled.shape != gate.shape or time.size < 2:
        raise BlockError("need equal lists of at least two times, gate voltages and settled levels")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(gate))) or np.any(np.diff(time) <= 0):
        raise BlockError("the gate wave is not finite or its times do not rise")
    if not (np.all(np.isfinite(settled)) and band > 0 and time[0] <= enable < time[-1]):
        raise BlockError("no settled level, band or en rise inside the run")
    distance = np.abs(gate - settled)
    if distance[-1] > band:
        raise BlockError(f"the sink gate ends {(gate[-1] - settled[-1]) * 1e3:+.2f} mV from its settled level")
    outside = np.nonzero((distance > band) & (time >= enable))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = (distance[last] - band) / (distance[last] - distance[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - enable)


def cycle_charges(time, current, edges, period):
    """Net charge into vctrl in each reference cycle (see cycle_windows)."""
    charges = []
    for first, last in cycle_windows(edges, period):
        if last > time[-1]:
            raise BlockError("the run ended inside a cycle")
        inside = (time >= first) & (time <= last)
        grid = np.concatenate(([first], time[inside], [last]))
        values = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.array(charges)


def leak_figures(kept, after, vdd, enable):
    """Figures of one wake from a leaked gate, against the same pulses from a pump kept enabled.

    The settled level is the kept pump's gate at the same time, because at ff the pulses
    alone move the gate by more than 1 mV about its idle level. The phase error is the summed
    charge difference over the run divided by the kept sink current, which is how far the wake
    alone moves the loop's phase in the lone-pulse pattern.
    """
    sink_kept, _ = lone_currents(kept, vdd)
    sink_after, _ = lone_currents(after, vdd)
    if sink_kept.size != sink_after.size or np.any(sink_kept <= 0):
        raise BlockError("the kept and woken runs do not have the same lone dn pulses")
    edges = measure.crossings(kept["time"], kept["ref_buf"], vdd / 2)
    if edges.size != measure.crossings(after["time"], after["ref_buf"], vdd / 2).size:
        raise BlockError("the kept and woken runs have different reference edges")
    difference = (cycle_charges(after["time"], after["i(vmeter)"], edges, PERIOD_NS * 1e-9)
                  - cycle_charges(kept["time"], kept["i(vmeter)"], edges, PERIOD_NS * 1e-9))
    errors = sink_after / sink_kept - 1
    return {
        "settle": gate_settling(after["time"], after["xpump.sink"],
                                np.interp(after["time"], kept["time"], kept["xpump.sink"]), enable),
        "gate_at_wake": float(np.interp(enable, after["time"], after["xpump.sink"])),
        "sink_error": errors,
        "first_error": float(errors[0]),
        "worst_error": float(errors[np.argmax(np.abs(errors))]),
        "charge": float(np.sum(difference)),
        "phase": float(np.sum(difference) / np.mean(sink_kept)),
    }


def worst_wake(results):
    """The longest settling and the largest sink error in size, over the leaked levels."""
    if not results:
        raise BlockError("no leaked wakes to choose from")
    for level, result in results.items():
        if not all(np.isfinite(result[key]) for key in ("settle", "worst_error", "phase")):
            raise BlockError(f"the wake from {level} has a figure that is not finite")
    return {
        "settle": max(result["settle"] for result in results.values()),
        "error": max((result["worst_error"] for result in results.values()), key=abs),
        "phase": max((result["phase"] for result in results.values()), key=abs),
    }


def leaked_wake(folder, vctrl=None, temp=125.0, levels=LEAK_LEVELS, standby_ns=LEAK_STANDBY_NS,
                cycles=LEAK_CYCLES, n_mode=24, seed=None):
    """Wake the pump after a standby that starts with the sink gate at each leaked level,
    nominal or under one seed's threshold offsets, with the pulses at the first of LEAK_STEPS
    at which every run goes through.

    Returns {level: figures} and the settled gate.
    """
    for step in LEAK_STEPS:
        try:
            return leaked_wake_at(folder, step, vctrl, temp, levels, standby_ns, cycles, n_mode, seed)
        except sim.SimulationError as error:
            if step == LEAK_STEPS[-1]:
                raise
            say(f"leaked wake: a run stopped at {step} steps ({error}), every run taken again at the next")


def leaked_wake_at(folder, step, vctrl, temp, levels, standby_ns, cycles, n_mode, seed):
    """leaked_wake with the kept and woken pulses at one maximum step."""
    vdd = sim.corner_value("vdd")
    vctrl = 0.45 * vdd if vctrl is None else vctrl
    folder = Path(folder)
    start, _ = pump_start(folder, vctrl, temp, n_mode)
    cells = pump_cells(seed)
    if seed is not None:
        start = settle_servo(folder, "leak_seed_settle", cells, vctrl, SEED_SETTLE_NS, start, temp, n_mode)
    settled = state_value(start, "xpump.sink")
    ref, fb = lone_edges(WAKE_FIRST_NS, cycles)
    stop = ref[-1] + PERIOD_NS

    # The pump kept enabled and each leaked level are independent runs from the same start;
    # they run side by side, since one after another they were the model bench's longest chain.
    def run_kept():
        say(f"leaked wake: {cycles} pulses with the pump kept enabled, sink gate {settled * 1e3:.2f} mV")
        body = pump_body(cells, vctrl, stop, ref, fb, "DC 0", step, _wrdata("leak_kept", LEAK_PROBES), start,
                         n_mode)
        sim.run(_deck("Recolo pump kept enabled", cells, body, temp), folder, "leak_kept")
        return _waves(folder, "leak_kept", LEAK_PROBES)

    def run_level(level, value, fallen):
        # start standby from the leaked gate
        say(f"leaked wake from {level}: standby {standby_ns:.0f} ns")
        state = "\n".join(line for line in fallen.splitlines()
                          if not line.lower().startswith(".ic v(xpump.sink)="))
        state += f"\n.ic v(xpump.sink)={vdd if value == 'vdd' else float(value):.6f}"
        name = f"leak_standby_{level}"
        idle_run(folder, name, "Recolo pump in standby from a leaked gate", cells, temp,
                 lambda step: pump_body(cells, vctrl, standby_ns - WAKE_FALL_NS, [], [], "DC {vdd}", step,
                                        _save(name), state, n_mode))
        vectors = sim.read_raw(folder / f"{name}.raw")

        # wake and pulse as the kept pump did
        say(f"leaked wake from {level}: en high, {cycles} pulses")
        name = f"leak_after_{level}"
        enable = f"PWL(0 {{vdd}} {WAKE_EN_NS}n {{vdd}} {WAKE_EN_NS + EDGE_NS}n 0)"
        body = pump_body(cells, vctrl, stop, ref, fb, enable, step, _wrdata(name, LEAK_PROBES),
                         sim.state(vectors), n_mode)
        sim.run(_deck("Recolo pump after wake from a leaked gate", cells, body, temp), folder, name)
        return _waves(folder, name, LEAK_PROBES), _last(vectors, "xpump.sink")

    with ThreadPoolExecutor(max_workers=1 + len(levels)) as pool:
        kept_job = pool.submit(run_kept)

        # drop en at fine steps, as in pump_wake
        enable = f"PWL(0 0 {EDGE_NS}n {{vdd}})"
        body = pump_body(cells, vctrl, WAKE_FALL_NS, [], [], enable, "2p", _save("leak_fall"), start, n_mode)
        sim.run(_deck("Recolo pump entering standby", cells, body, temp), folder, "leak_fall")
        fallen = sim.state(sim.read_raw(folder / "leak_fall.raw"))

        level_jobs = {level: pool.submit(run_level, level, value, fallen) for level, value in levels.items()}
        kept = kept_job.result()
        results = {}
        for level, job in level_jobs.items():
            after, gate = job.result()
            name = f"leak_after_{level}"
            rises = measure.crossings(after["time"], after["en"], vdd / 2)
            if rises.size != 1:
                raise BlockError(f"{name}: en rose {rises.size} times, once expected")
            result = leak_figures(kept, after, vdd, float(rises[0]))
            result["gate_in_standby"] = gate
            results[level] = result
            say(f"leaked wake from {level}: gate {result['gate_in_standby'] * 1e3:.2f} mV at the end of standby, "
                f"within {GATE_BAND_V * 1e3:g} mV of the kept pump's {result['settle'] * 1e9:.1f} ns after en, "
                f"sink error first {result['first_error'] * 100:+.2f} %, worst {result['worst_error'] * 100:+.2f} %, "
                f"phase {result['phase'] * 1e12:+.2f} ps")
    return results, settled


# PFD through wake: fb held high by the dividers' reset through standby, then released on a
# reference edge, with en raised the sequencer's PUMP_DELAY reference cycles later
PFD_WAKE_FB_NS = 0.5
PFD_WAKE_REF_NS = 1.0
PFD_WAKE_HELD = 3
PFD_WAKE_LAG_PS = 100
PFD_WAKE_AFTER = 3
CLOCK_TO_EN_NS = 0.05
PFD_WAKE_PROBES = ["ref_buf", "fb", "up", "dn", "en", "vctrl", "i(vmeter)"]
SEQUENCER = sim.ROOT / "rtl" / "recolo_sequencer.sv"


def pump_delay(path=SEQUENCER):
    """The sequencer's PUMP_DELAY, in reference cycles from the dividers' release to pump_en."""
    match = re.search(r"parameter\s+int\s+PUMP_DELAY\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BlockError(f"no PUMP_DELAY in {path}")
    return int(match.group(1))


def pfd_wake_edges(delay, held=PFD_WAKE_HELD, after=PFD_WAKE_AFTER, lag_ps=PFD_WAKE_LAG_PS):
    """Source edges (ns) of ref and fb, fb's high times, the release and en's rise.

    fb rises once before the first reference edge and stays high, as in the dividers' reset,
    until half a period after the release on reference edge held. Its next rising edge comes
    one period after the release, lagging by lag_ps, and then every period.
    """
    cycles = held + delay + after + 1
    ref = [PFD_WAKE_REF_NS + PERIOD_NS * index for index in range(cycles)]
    release = ref[held]
    lag = lag_ps * 1e-3
    fb = [PFD_WAKE_FB_NS] + [time + lag for time in ref[held + 1:]]
    highs = [release + PERIOD_NS / 2 - PFD_WAKE_FB_NS] + [PERIOD_NS / 2] * (len(fb) - 1)
    return ref, fb, highs, release, ref[held + delay] + CLOCK_TO_EN_NS


def wake_pulses(time, up, dn, en, vdd):
    """The up and dn pulses of a wake run and how much of each falls after en rises.

    Returns the rise of en, the longest pulse before it (the state held through standby), and
    the longest part of any pulse after it, all in seconds. en must rise exactly once and stay
    high.
    """
    rises = measure.crossings(time, en, vdd / 2)
    falls = measure.crossings(time, en, vdd / 2, rising=False)
    if rises.size != 1 or np.any(falls > rises[0]):
        raise BlockError(f"en rose {rises.size} times, once and for good expected")
    enable = float(rises[0])
    held, after = 0.0, 0.0
    for name, wave in (("up", up), ("dn", dn)):
        starts = measure.crossings(time, wave, vdd / 2)
        stops = measure.crossings(time, wave, vdd / 2, rising=False)
        if wave[0] > vdd / 2:
            starts = np.concatenate(([time[0]], starts))
        if wave[-1] > vdd / 2:
            stops = np.concatenate((stops, [time[-1]]))
        if starts.size != stops.size or np.any(stops <= starts):
            raise BlockError(f"{name} pulses do not pair")
        for start, stop in zip(starts, stops):
            held = max(held, min(stop, enable) - start)
            after = max(after, stop - max(start, enable))
    return {"enable": enable, "held": held, "after": after}


def pfd_wake(folder, vctrl=None, temp=None, n_mode=24, delay=None):
    """PFD and pump through the dividers' release, en raised delay reference cycles later.

    Returns the up pulse held through standby, the longest pulse part after en rose, the net
    charge into vctrl in each cycle after en rose and vctrl's change from en's rise to the end.
    """
    vdd = sim.corner_value("vdd")
    vctrl = 0.45 * vdd if vctrl is None else vctrl
    delay = pump_delay() if delay is None else delay
    start, skew = pump_start(folder, vctrl, temp, n_mode)
    cells = pump_cells()
    ref, fb, highs, release, enable_ns = pfd_wake_edges(delay)
    fb = [fb[0]] + [time - skew * 1e9 for time in fb[1:]]
    stop = ref[-1] + PERIOD_NS * 0.75
    say(f"pfd wake: release at {release:.2f} ns, en at {enable_ns:.2f} ns ({delay} cycles), {stop:.0f} ns")
    enable = f"PWL(0 {{vdd}} {enable_ns:.6f}n {{vdd}} {enable_ns + EDGE_NS:.6f}n 0)"
    body = pump_body(cells, vctrl, stop, ref, fb, enable, "2p", _wrdata("pfd_wake", PFD_WAKE_PROBES),
                     start, n_mode, fb_high_ns=highs)
    sim.run(_deck("Recolo pfd and pump through wake", cells, body, temp), folder, "pfd_wake")
    waves = _waves(folder, "pfd_wake", PFD_WAKE_PROBES)
    time = waves["time"]
    result = wake_pulses(time, waves["up"], waves["dn"], waves["en"], vdd)
    edges = measure.crossings(time, waves["ref_buf"], vdd / 2)
    edges = edges[edges > result["enable"] - PERIOD_NS * 1e-9 / 4]
    charges = []
    for first, last in cycle_windows(edges, PERIOD_NS * 1e-9):
        if last > time[-1]:
            break
        inside = (time >= first) & (time <= last)
        grid = np.concatenate(([first], time[inside], [last]))
        current = np.interp(grid, time, waves["i(vmeter)"])
        charges.append(float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
    if not charges:
        raise BlockError("no whole cycle after en rose")
    result["charges"] = np.array(charges)
    result["vctrl_step"] = float(np.interp(time[-1], time, waves["vctrl"])
                                 - np.interp(result["enable"], time, waves["vctrl"]))
    say(f"pfd wake: up held {result['held'] * 1e9:.2f} ns through standby, longest pulse after en "
        f"{result['after'] * 1e12:.1f} ps, charges {np.round(result['charges'] * 1e15, 2)} fC")
    return result



# ring table: every code is stepped inside one transient at each vctrl point
RING_CYCLES = 2
RING_SETTLE = 1.0e-9
RING_RETRY_SETTLE = 2.0e-9
RING_SETTLE_CYCLES = 1.0
RING_STEP = 2e-12
RING_PROBE_CODES = (0, 31, 63)
RING_FLOOR_SHARE = 0.6

# ngspice runs at once in one table, each single-threaded
RING_WORKERS = 3


def ring_floors(probe_codes, probe_hz, codes, share=RING_FLOOR_SHARE):
    """A frequency safely below each code's own, from a few probed codes.

    log f is convex in the code, so the chord between probes lies above the curve; the
    share covers that and the rise of later points.
    """
    probe_codes = np.asarray(probe_codes, dtype=float)
    probe_hz = np.asarray(probe_hz, dtype=float)
    if probe_codes.size < 2 or probe_codes.shape != probe_hz.shape or np.any(probe_hz <= 0):
        raise BlockError("need two or more probed codes with positive frequencies")
    if np.any(np.diff(probe_codes) <= 0) or np.any(np.diff(probe_hz) <= 0):
        raise BlockError("the probed frequencies do not rise with the code")
    return [float(share * np.exp(np.interp(code, probe_codes, np.log(probe_hz)))) for code in codes]


def ring_runs(folder, codes, volts, temp=None, floors=None):
    """Frequency of each code at each vctrl, one transient per vctrl, as {vctrl: [Hz per code]}.

    Without floors a short run of RING_PROBE_CODES at the lowest vctrl sizes the segments.
    The codes are stepped in rising order, because a long jump had not settled in 0.25 ns, and
    each settles for a cycle more, because at ss 125 C a step of 16 codes near 2 GHz had not
    settled in 0.4 ns. The linear tail's mirror needs 1 ns after a step, and the floors sit
    lower, because its curves are less convex in the code.
    """
    folder = Path(folder)
    if floors is None:
        found = ring_points(folder / "probe", [(code, min(volts)) for code in RING_PROBE_CODES], temp)
        floors = ring_floors(RING_PROBE_CODES, found, codes)
    order = np.argsort(codes, kind="stable")
    result = {}

    # run the vctrl points side by side, each in its own folder
    with ThreadPoolExecutor(max_workers=RING_WORKERS) as pool:
        runs = [pool.submit(ring_points, folder / f"point_{index}", [(codes[position], value) for position in order],
                            temp, [floors[position] for position in order])
                for index, value in enumerate(volts)]
        for value, run in zip(volts, runs):
            result[value] = [0.0] * len(codes)
            for position, frequency in zip(order, run.result()):
                result[value][position] = frequency
    return result, floors


def ring_points(folder, points, temp=None, floors=None):
    """Frequency of each (code, vctrl) point, all in one transient, in the order given.

    At ss -40 C a run at 2 ps steps stopped with "timestep too small" on the vctrl source
    after a band step, so a run that stops is taken again once at 1 ps steps. At ss 125 C
    the linear tail's mirror had not settled 1 ns after the probe's step from code 31 to
    63 (its period still moved by 1.3%), so a point still moving is taken again once
    with RING_RETRY_SETTLE more after every step.
    """
    import ring_tuning
    label = "corner temperature" if temp is None else f"{temp:g} C"
    say(f"ring at {label}: {len(points)} points")
    step, settle = RING_STEP, RING_SETTLE
    while True:
        probe = ring_tuning.Simulator(Path(folder) / f"step_{step * 1e12:g}ps_settle_{settle * 1e9:g}ns", temp,
                                      cycles=RING_CYCLES, settle=settle, max_step=step,
                                      settle_cycles=RING_SETTLE_CYCLES)
        try:
            return probe(list(points), floors)
        except sim.SimulationError as error:
            if step == RING_STEP and ("abort" in str(error) or "exit" in str(error)):
                step = RING_STEP / 2
                say(f"ring at {label}: the run stopped ({error}), taken again at {step * 1e12:g} ps steps")
            elif settle == RING_SETTLE and "still moving" in str(error):
                settle = RING_SETTLE + RING_RETRY_SETTLE
                say(f"ring at {label}: {error}, taken again with {settle * 1e9:g} ns after each step")
            else:
                raise


# window trip points: vctrl ramps slowly through each threshold, sampled by the reference
TRIP_SPAN = 0.006
TRIP_STEP = 1e-3
TRIP_START_NS = 10.0


def trip_schedule(vlo, vhi, span=TRIP_SPAN, step=TRIP_STEP, first_ns=TRIP_START_NS):
    """PWL points of vctrl: up through vhi, then down through vlo, a step per reference cycle."""
    count = int(round(2 * span / step))
    rise_start = first_ns
    rise_stop = rise_start + count * PERIOD_NS
    fall_start = rise_stop + 2 * PERIOD_NS
    fall_stop = fall_start + count * PERIOD_NS
    points = [(0.0, vhi - span), (rise_start, vhi - span), (rise_stop, vhi + span),
              (rise_stop + PERIOD_NS, vlo + span), (fall_start, vlo + span), (fall_stop, vlo - span)]
    return points, fall_stop + PERIOD_NS


def trip_point(samples, flags):
    """vctrl midway between the last sample that left the flag clear and the first that set it.

    samples are vctrl at each sampling edge in time order, flags the flag after each. The
    flag must change exactly once, from clear to set.
    """
    samples = np.asarray(samples, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if samples.size != flags.size or samples.size < 2:
        raise BlockError("need a flag for each of two or more samples")
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size != 1 or flags[0] or not flags[-1]:
        raise BlockError(f"the flag changed {changes.size} times, once from clear to set expected")
    index = changes[0]
    return float(0.5 * (samples[index] + samples[index + 1]))


WINDOW_CELLS = ["refbuf", "bias", "window", "pump"]
WINDOW_PROBES = ["ref_buf", "vctrl", "hi", "lo", "vlo", "vhi", "vmid"]


# At ff -40 C with the wire loads doubled the run stopped with "timestep too small" in the
# reference's kit inverter at 5 ps steps, so a run that stops is taken again once at 2 ps.
WINDOW_STEPS = ("5p", "2p")


def window_trips(folder, temp=None):
    """Trip points of the window, as the vctrl that sets hi and lo at the falling reference edge,
    and the ladder's vlo, vmid and vhi, in V."""
    for step in WINDOW_STEPS:
        try:
            return _window_trips(folder, temp, step)
        except sim.SimulationError as error:
            if step == WINDOW_STEPS[-1]:
                raise
            say(f"window: the run stopped ({error}), taken again at {WINDOW_STEPS[-1]} steps")


def _window_trips(folder, temp, step):
    vdd = sim.corner_value("vdd")
    cells = sim.netlist(WINDOW_CELLS + KIT)
    ladder = ladder_point(folder, temp)
    points, stop = trip_schedule(ladder["vlo"], ladder["vhi"])
    ramp = "PWL(" + " ".join(f"{time:.4f}n {value:.6f}" for time, value in points) + ")"
    edges = [PERIOD_NS * (index + 1) for index in range(int(stop / PERIOD_NS))]
    say(f"window: trip points, {stop:.0f} ns")
    body = f"""
* supplies
Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})
Vbench vdd_bench 0 PWL(0 0 {RAMP_NS}n {{vdd}})

* reference through a kit inverter and the reference buffer
Vref ref_source 0 {clock(edges, invert=True, stop_ns=stop)}
Xref 0 vdd_bench ref_source ref INVx2_ASAP7_75t_R
Xrefbuf ref ref_buf vdd 0 refbuf
Xload_ref 0 vdd_bench ref_buf ref_buf_logic INVx1_ASAP7_75t_R

* bias on, pump off with its preset open, vctrl stands for the filter node
Vbias bias_n 0 DC 0
Xbias_en 0 vdd_bench bias_n bias_en INVx2_ASAP7_75t_R
Ven en_n 0 DC {{vdd}}
Xen 0 vdd_bench en_n en INVx2_ASAP7_75t_R
Vpreset preset_n 0 DC {{vdd}}
Xpreset 0 vdd_bench preset_n preset INVx2_ASAP7_75t_R
Vctrl vctrl 0 {ramp}
Xbias bias_en ibn ibd vlo vmid vhi vdd 0 bias
Xwindow vctrl vlo vhi ref_buf bias_en hi lo vdd 0 window
Xpump 0 vdd 0 vdd 0 0 en preset vmid ibn vctrl vdd 0 pump

* loads
Nibd ibd ibd vdd vdd pmos_rvt l=60n nfin=16
Xload_hi 0 vdd_bench hi hi_logic INVx1_ASAP7_75t_R
Xload_lo 0 vdd_bench lo lo_logic INVx1_ASAP7_75t_R
Cw_ref ref 0 {{cwire}}
Cw_ref_buf ref_buf 0 {{cwire}}
Cw_hi hi 0 {{cwire}}
Cw_lo lo 0 {{cwire}}
Cw_vlo vlo 0 {{cwire}}
Cw_vhi vhi 0 {{cwire}}
Cw_vmid vmid 0 {{cwire}}
Cw_ibn ibn 0 {{cwire}}
Cw_ibd ibd 0 {{cwire}}
Cw_bias_en bias_en 0 {{cwire}}
Cw_en en 0 {{cwire}}
Cw_preset preset 0 {{cwire}}

.options method=trap rshunt=1e12
.tran 1p {stop:.3f}n 0 {step} uic
.control
run
{_wrdata("window_trips", WINDOW_PROBES)}
rusage all
.endc
"""
    log = sim.run(_deck("Recolo window trip points", cells, body, temp), folder, "window_trips")
    waves = _waves(folder, "window_trips", WINDOW_PROBES)
    result = trip_figures(waves, vdd, points)
    result.update(ladder)
    result["run_s"] = sim.cost(log)["analysis_s"]
    say(f"window: trips at {result['vlo_trip'] * 1e3:.2f} and {result['vhi_trip'] * 1e3:.2f} mV, "
        f"ladder {ladder['vlo'] * 1e3:.2f}, {ladder['vmid'] * 1e3:.2f} and {ladder['vhi'] * 1e3:.2f} mV")
    return result


def trip_figures(waves, vdd, points):
    """Trip points from a run of trip_schedule: vctrl at each falling reference edge of a ramp,
    against hi or lo just before the next falling edge."""
    time = waves["time"]
    falls = measure.crossings(time, waves["ref_buf"], vdd / 2, rising=False)
    result = {}
    for name, flag, (start, stop) in (("vhi_trip", "hi", (points[1][0], points[2][0])),
                                      ("vlo_trip", "lo", (points[4][0], points[5][0]))):
        inside = falls[(falls > start * 1e-9 + 0.5 * PERIOD_NS * 1e-9) & (falls <= stop * 1e-9)]
        if inside.size < 4:
            raise BlockError(f"window: {inside.size} sampling edges on the {flag} ramp")
        later = np.append(inside[1:], inside[-1] + PERIOD_NS * 1e-9) - 0.1 * PERIOD_NS * 1e-9
        if later[-1] > time[-1]:
            raise BlockError("window: the run ended inside the last sample")
        samples = np.interp(inside, time, waves["vctrl"])
        flags = np.interp(later, time, waves[flag]) > vdd / 2
        result[name] = trip_point(samples, flags)
    return result


# ladder: the preset's Thevenin resistance from vctrl, by two test currents
LADDER_CURRENT = 10e-6


# The ladder's nodes settle with about 5.6 ns at tt, so the start-up takes ten time
# constants and each step five.
LADDER_START_NS = 60.0
LADDER_PLATEAU_NS = 30.0


def ladder_point(folder, temp=None):
    """vlo, vmid and vhi of the bias ladder, and the resistance that the preset puts between
    vctrl and vmid (ladder and switch), from a test current into vctrl stepped through -10,
    0 and +10 uA.

    The steps are a transient from a supply ramp, because the DC operating point of the kit
    inverters failed with the ff cards at -40 C.
    """
    cells = sim.netlist(["bias", "pump"] + KIT)
    levels = (0.0, -LADDER_CURRENT, LADDER_CURRENT)
    ends = {level: LADDER_START_NS + index * LADDER_PLATEAU_NS for index, level in enumerate(levels)}
    points = []
    for index, level in enumerate(levels):
        if index:
            points.append((ends[levels[index - 1]] + 0.1, level))
        points.append((ends[level], level))
    current = "PWL(0 0 " + " ".join(f"{time:.3f}n {level:.6g}" for time, level in points) + ")"
    stop = ends[levels[-1]] + 0.5
    probes = ["vctrl", "vlo", "vmid", "vhi"]
    body = f"""
* supply, bias on, pump off with its preset closed
Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})
Vbias bias_n 0 DC 0
Xbias_en 0 vdd bias_n bias_en INVx2_ASAP7_75t_R
Ven en_n 0 DC {{vdd}}
Xen 0 vdd en_n en INVx2_ASAP7_75t_R
Vpreset preset_n 0 DC 0
Xpreset 0 vdd preset_n preset INVx2_ASAP7_75t_R
Xbias bias_en ibn ibd vlo vmid vhi vdd 0 bias
Xpump 0 vdd 0 vdd 0 0 en preset vmid ibn vctrl vdd 0 pump
Nibd ibd ibd vdd vdd pmos_rvt l=60n nfin=16
Cw_vctrl vctrl 0 {{cwire}}
Cw_vmid vmid 0 {{cwire}}

* test current into vctrl
Itest 0 vctrl {current}

.options method=trap rshunt=1e12
.tran 1p {stop:.3f}n 0 {QUIET_STEP} uic
.control
run
{_wrdata("ladder", probes)}
.endc
"""
    say("ladder: preset resistance and levels")
    sim.run(_deck("Recolo ladder and preset", cells, body, temp), folder, "ladder")
    waves = _waves(folder, "ladder", probes)
    data = {"i-sweep": np.array(sorted(levels))}
    for probe in probes:
        data[f"v({probe})"] = np.array([plateau_level(waves["time"], waves[probe], ends[level] * 1e-9)
                                        for level in sorted(levels)])
    return ladder_figures(data)


def plateau_level(time, values, end, span=1e-9):
    """Mean of a waveform over the last span before end; a run that stops short raises."""
    time = np.asarray(time, dtype=float)
    if time[-1] < end * (1 - 1e-6):
        raise BlockError(f"the run ended at {time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    inside = (time >= end - span) & (time <= end)
    if np.sum(inside) < 2:
        raise BlockError("too few samples on a plateau")
    return float(np.mean(np.asarray(values, dtype=float)[inside]))


def ladder_figures(data):
    """Levels at zero test current and the slope of vctrl against it, from the sweep's columns."""
    names = ["i-sweep", "v(vctrl)", "v(vlo)", "v(vmid)", "v(vhi)"]
    if list(data) != names:
        raise BlockError(f"ladder: columns {list(data)}, not {names}")
    current, vctrl = data["i-sweep"], data["v(vctrl)"]
    if current.size != 3 or not np.allclose(current, [-LADDER_CURRENT, 0.0, LADDER_CURRENT],
                                             rtol=1e-6, atol=1e-12):
        raise BlockError(f"ladder: test currents {current}, not the sweep")
    resistance = float((vctrl[2] - vctrl[0]) / (current[2] - current[0]))
    if not resistance > 0:
        raise BlockError(f"ladder: the preset's resistance came out at {resistance:.4g} ohm")
    return {"r_ladder": resistance, "vctrl_preset": float(vctrl[1]), "vlo": float(data["v(vlo)"][1]),
            "vmid": float(data["v(vmid)"][1]), "vhi": float(data["v(vhi)"][1])}


# corrector wake: the ring at 6.0 GHz drives the corrector from vcp and vcn leaked to the rails
WAKE_CELLS = ["ring", "prescaler", "counter", "dcc_input", "dcc_chain", "outbuf", "dcc_pump", "dcc_filter",
              "dcc_ota", "bias"]
# The eq pulse is three reference cycles, as the logic holds dcc_eq at wake; with a 1 ns pulse
# the ss run came out of it at 72% and had not settled 29 ns later (fitted 41 and 59%).
DCC_EQ_NS = 12.0
DCC_RUN_NS = 30.0
# A run whose duty has not settled to a first-order fit is taken once more this much longer.
DCC_LONGER_NS = 30.0
DCC_MISFIT_PCT = 2.0
# At tt 2 ps steps gave the same final duties within 0.03% and the same time to 50 +-2%
# within 0.05 ns as 1 ps steps, in half the time. At 3 ps the first duty moved by 0.2%,
# which halved the fitted dcc_tau, so the step stays at 2 ps.
DCC_STEP = "2p"
DCC_PROBES = ["clk_p", "clk_n", "vcp", "vcn"]


def corrector_body(code, vctrl, stop_ns, output, max_step=DCC_STEP):
    """Ring, dividers and corrector with the pins' 20 fF and the logic's inverter on fb, the
    corrector enabled from the start and dcc_eq held for DCC_EQ_NS after the ring starts."""
    bits = band_bits(code)
    eq_off = RING_ON_NS + DCC_EQ_NS
    return f"""
* supplies
Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})
Vbench vdd_bench 0 PWL(0 0 {RAMP_NS}n {{vdd}})

* controls through kit inverters
{bits}
Ven en_n 0 PWL(0 {{vdd}} {RING_ON_NS}n {{vdd}} {RING_ON_NS + EDGE_NS}n 0)
Xen 0 vdd_bench en_n ring_en INVx2_ASAP7_75t_R
Vdcc_en dcc_en_n 0 DC 0
Xdcc_en 0 vdd_bench dcc_en_n dcc_en INVx2_ASAP7_75t_R
Veq eq_n 0 PWL(0 0 {eq_off:.4f}n 0 {eq_off + EDGE_NS:.4f}n {{vdd}})
Xeq 0 vdd_bench eq_n dcc_eq INVx2_ASAP7_75t_R
Vbias bias_n 0 DC 0
Xbias_en 0 vdd_bench bias_n bias_en INVx2_ASAP7_75t_R
Vrst rst_n 0 DC {{vdd}}
Xrst 0 vdd_bench rst_n div_rst INVx2_ASAP7_75t_R
Vm5 m5_n 0 DC {{vdd}}
Xm5 0 vdd_bench m5_n m5 INVx2_ASAP7_75t_R
Vm6 m6_n 0 DC 0
Xm6 0 vdd_bench m6_n m6 INVx2_ASAP7_75t_R

* vctrl stands for the filter node
Vctrl vctrl 0 DC {vctrl:.6f}

* blocks, as in the analog top
Xbias bias_en ibn ibd vlo vmid vhi vdd 0 bias
Xring vctrl b0 b1 b2 b3 b4 b5 ring_en ring_out vdd 0 ring
Xprescaler ring_out div_rst prescaled vdd 0 prescaler
Xcounter prescaled m5 m6 div_rst fb vdd 0 counter
Xdcc_input ring_out vcon dcc_en pulse vdd 0 dcc_input
Xdcc_chain pulse chain_p chain_n vdd 0 dcc_chain
Xoutbuf chain_p chain_n clk_p clk_n vdd 0 outbuf
Xdcc_pump clk_p clk_n dcc_en ibd vcp vcn vdd 0 dcc_pump
Xdcc_filter vcp vcn dcc_eq dcc_en vdd 0 dcc_filter
Xdcc_ota vcp vcn dcc_en vcon vdd 0 dcc_ota

* loads: the pins, the logic on fb, the pump's sink on ibn
Cload_p clk_p 0 20f
Cload_n clk_n 0 20f
Xload_fb 0 vdd_bench fb fb_logic INVx1_ASAP7_75t_R
Nibn ibn ibn vdd vdd pmos_rvt l=60n nfin=16
Cw_ring_out ring_out 0 {{cwire}}
Cw_prescaled prescaled 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_pulse pulse 0 {{cwire}}
Cw_chain_p chain_p 0 {{cwire}}
Cw_chain_n chain_n 0 {{cwire}}
Cw_clk_p clk_p 0 {{cwire}}
Cw_clk_n clk_n 0 {{cwire}}
Cw_vcp vcp 0 {{cwire}}
Cw_vcn vcn 0 {{cwire}}
Cw_vcon vcon 0 {{cwire}}
Cw_ibd ibd 0 {{cwire}}
Cw_ibn ibn 0 {{cwire}}
Cw_ring_en ring_en 0 {{cwire}}
Cw_dcc_en dcc_en 0 {{cwire}}
Cw_dcc_eq dcc_eq 0 {{cwire}}
Cw_bias_en bias_en 0 {{cwire}}
Cw_div_rst div_rst 0 {{cwire}}
Cw_m5 m5 0 {{cwire}}
Cw_m6 m6 0 {{cwire}}

* vcp and vcn leaked to the rails in standby
.ic v(vcp)={{vdd}} v(vcn)=0

.options method=trap
.tran 1p {stop_ns:.3f}n 0 {max_step} uic
.control
run
{output}
rusage all
.endc
"""


def cycle_duties(time, signal, level):
    """Middle time and duty of each whole cycle, rising edge to rising edge."""
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    if rises.size < 2:
        raise BlockError("fewer than two rising edges")
    times, duties = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise BlockError("a cycle without exactly one falling edge")
        times.append(0.5 * (first + second))
        duties.append((inside[0] - first) / (second - first))
    return np.array(times), np.array(duties)


def first_order(time, values, start, longest=0.5):
    """Final value, starting value and time constant of a first-order fit from start, and the
    rms misfit. The time constant must lie inside longest of the fitted span, so that the
    final value is found rather than guessed."""
    from scipy.optimize import curve_fit
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise BlockError("need a value for each time")
    after = time >= start
    if np.sum(after) < 8:
        raise BlockError("too few samples after the start to fit")
    time, values = time[after] - start, values[after]
    span = time[-1]

    def curve(t, final, first, tau):
        return final + (first - final) * np.exp(-t / tau)

    guess = (float(np.mean(values[-max(values.size // 8, 2):])), float(values[0]), span / 4)
    try:
        found, _ = curve_fit(curve, time, values, p0=guess, maxfev=4000)
    except RuntimeError as error:
        raise BlockError(f"the first-order fit failed: {error}") from None
    final, first, tau = (float(value) for value in found)
    if not 0 < tau < longest * span:
        raise BlockError(f"a time constant of {tau * 1e9:.2f} ns does not fit a {span * 1e9:.1f} ns span")
    misfit = float(np.sqrt(np.mean((curve(time, *found) - values) ** 2)))
    return final, first, tau, misfit


# The outputs take some nanoseconds after the eq pulse to toggle at all, so the first-order
# fit starts where both duties are inside TOGGLING and gives the time to 50 +-2%.
TOGGLING = (30.0, 70.0)
DUTY_BAND = 2.0


def wake_figures(times, duties, released):
    """Settling of one output's duty (percent) after the eq pulse: the first cycle's duty, the
    fitted final duty and time constant, and the time from release to 50 +-2% by the fit,
    which is infinite when the final duty lies outside the band."""
    times = np.asarray(times, dtype=float)
    duties = np.asarray(duties, dtype=float)
    after = times > released
    if np.sum(after) < 8:
        raise BlockError("too few cycles after the eq pulse")
    times, duties = times[after], duties[after]
    inside = (duties > TOGGLING[0]) & (duties < TOGGLING[1])
    outside = np.nonzero(~inside)[0]
    first_inside = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first_inside >= times.size - 8:
        raise BlockError(f"the duty stays outside {TOGGLING[0]:g} to {TOGGLING[1]:g}% until the end")

    # Start the fit where the duty lies farthest from where it ends. At ss the common mode
    # moved off the eq level after the pulse and carried the duty 1.4% further away before it
    # turned, which a first-order fit from the first toggling cycle cannot follow.
    end = float(np.mean(duties[-max((times.size - first_inside) // 8, 2):]))
    turning = first_inside + int(np.argmax(np.abs(duties[first_inside:-8] - end)))
    begin = times[turning]
    final, start, tau, misfit = first_order(times, duties, begin, longest=1.0)
    gap = DUTY_BAND - abs(final - 50)
    distance = abs(start - final)
    if gap <= 0:
        within = float("inf")
    elif distance <= gap:
        within = float(begin - released)
    else:
        within = float(begin - released + tau * np.log(distance / gap))
    return {"first": float(np.clip(duties[0], 0, 100)), "final": final, "tau": tau, "misfit": misfit,
            "within": within, "toggling": float(times[first_inside] - released), "turning": float(begin - released)}


def corrector_wake(folder, code, vctrl, temp=None, run_ns=DCC_RUN_NS, max_step=DCC_STEP):
    """Duty at clk_p and clk_n and the common mode after the eq pulse, from vcp and vcn leaked
    to the rails, run_ns after the pulse; a run that has not settled is taken once more,
    DCC_LONGER_NS longer."""
    vdd = sim.corner_value("vdd")
    cells = sim.netlist(WAKE_CELLS + KIT)
    released = (RING_ON_NS + DCC_EQ_NS + EDGE_NS) * 1e-9
    for longer in (0.0, DCC_LONGER_NS):
        stop_ns = RING_ON_NS + DCC_EQ_NS + run_ns + longer
        say(f"corrector wake: code {code}, vctrl {vctrl:.4f} V, {DCC_EQ_NS:g} ns eq pulse, {stop_ns:.1f} ns")
        body = corrector_body(code, vctrl, stop_ns, _wrdata("dcc_wake", DCC_PROBES), max_step)
        log = sim.run(_deck("Recolo corrector wake", cells, body, temp), folder, "dcc_wake")
        waves = _waves(folder, "dcc_wake", DCC_PROBES)
        result = {"released": released, "run_s": sim.cost(log)["analysis_s"]}
        for pin in ("clk_p", "clk_n"):
            times, duties = cycle_duties(waves["time"], waves[pin], vdd / 2)
            result[pin] = wake_figures(times, duties * 100, released)
            found = result[pin]
            say(f"corrector wake: {pin} toggles {found['toggling'] * 1e9:.1f} ns after eq, then settles to "
                f"{found['final']:.2f}% with tau {found['tau'] * 1e9:.2f} ns from {found['turning'] * 1e9:.1f} ns (misfit {found['misfit']:.3f}%), "
                f"within 50 +-2% {found['within'] * 1e9:.1f} ns after eq")
        if all(np.isfinite(result[pin]["within"]) and result[pin]["misfit"] <= DCC_MISFIT_PCT
               for pin in ("clk_p", "clk_n")):
            break
    time = waves["time"]
    late = time >= time[-1] - 5e-9
    result["common_mode"] = float(np.mean(0.5 * (waves["vcp"] + waves["vcn"])[late]))
    return result


def model_agreement(folder, code, vctrl, gain, seed, errors, step):
    """agreement_pct of the loop bench, from the loop model started in the settling run's state."""
    sys.path.insert(0, str(sim.ROOT / "model"))
    import model_fit
    say("model agreement: the model's step test from the settling run's state")
    try:
        return model_fit.loop_agreement(folder, code, vctrl, gain, seed, errors, step)
    except model_fit.FitError as error:
        raise BlockError(f"model agreement: {error}") from None


def main(arguments):
    """Run one characterisation at the corner in use (RECOLO_CORNER, or signoff's header)."""
    import argparse
    import resource
    parser = argparse.ArgumentParser(description="Recolo block characterisation")
    parser.add_argument("run", choices=["pfd", "divider", "wake", "leakwake", "pfdwake", "window"])
    parser.add_argument("--delay", type=int, default=None,
                        help="pfdwake: reference cycles from release to en, the sequencer's by default")
    parser.add_argument("--seed", type=int, default=None, help="leakwake: threshold offsets of this seed")
    parser.add_argument("--folder", default=str(sim.ROOT / "build" / "blocks"))
    parser.add_argument("--temp", type=float, default=None, help="another temperature than the corner's")
    parser.add_argument("--share", type=float, default=VMID_SHARE,
                        help="divider: vctrl as a share of vdd (vmid by default)")
    args = parser.parse_args(arguments)
    folder = Path(args.folder) / args.run
    figures = {}
    if args.run == "pfd":
        sigma = sim.corner_value("vt_sigma")
        print(f"blocks: seeds {', '.join(map(str, SEEDS))}, delvtrand sigma {sigma * 1e3:.0f} mV "
              f"on every PFD and pump device", flush=True)
        for result in pfd_pump(folder, temp=args.temp):
            label = "nominal" if result["seed"] is None else f"seed{result['seed']}"
            figures[f"{label}_offset_ps"] = result["offset"] * 1e12
            figures[f"{label}_gain_ua"] = result["gain"] * 1e6
            figures[f"{label}_reset_ps"] = result["reset"] * 1e12
    elif args.run == "divider":
        for n_mode, result in divider_wake(folder, args.temp, share=args.share).items():
            figures[f"n{n_mode}_first_cycles"] = result["first"]
            figures[f"n{n_mode}_later_cycles_min"] = min(result["later"])
            figures[f"n{n_mode}_later_cycles_max"] = max(result["later"])
            figures[f"n{n_mode}_first_phase_periods"] = result["first_phase"]
            figures[f"n{n_mode}_first_delay_ps"] = result["delays"][0] * 1e12
            figures[f"n{n_mode}_later_delay_ps"] = float(np.mean(result["delays"][1:])) * 1e12
            figures[f"n{n_mode}_release_margin_ps"] = result["margin"] * 1e12
        figures["ring_period_ps"] = result["period"] * 1e12
    elif args.run == "window":
        result = window_trips(folder, args.temp)
        for name in ("vlo_trip", "vhi_trip", "vlo", "vmid", "vhi"):
            figures[f"{name}_mv"] = result[name] * 1e3
        figures["r_ladder_kohm"] = result["r_ladder"] / 1e3
    elif args.run == "pfdwake":
        result = pfd_wake(folder, temp=args.temp, delay=args.delay)
        figures["standby_up_ns"] = result["held"] * 1e9
        figures["wake_pulse_ps"] = result["after"] * 1e12
        for index, charge in enumerate(result["charges"]):
            figures[f"wake_charge_fc_{index}"] = charge * 1e15
        figures["wake_vctrl_step_mv"] = result["vctrl_step"] * 1e3
    elif args.run == "leakwake":
        results, settled = leaked_wake(folder, temp=125.0 if args.temp is None else args.temp, seed=args.seed)
        figures["sink_gate_settled_mv"] = settled * 1e3
        for level, result in results.items():
            figures[f"{level}_gate_in_standby_mv"] = result["gate_in_standby"] * 1e3
            figures[f"{level}_settle_ns"] = result["settle"] * 1e9
            figures[f"{level}_sink_error_first_pct"] = result["first_error"] * 100
            figures[f"{level}_sink_error_worst_pct"] = result["worst_error"] * 100
            figures[f"{level}_charge_fc"] = result["charge"] * 1e15
            figures[f"{level}_phase_ps"] = result["phase"] * 1e12
        worst = worst_wake(results)
        figures["leak_settle_ns"] = worst["settle"] * 1e9
        figures["leak_sink_error_pct"] = worst["error"] * 100
        figures["leak_phase_ps"] = worst["phase"] * 1e12
    else:
        result = pump_wake(folder, temp=args.temp)
        figures["sink_ua"] = result["sink"] * 1e6
        figures["source_ua"] = result["source"] * 1e6
        for index, (error, time) in enumerate(zip(result["sink_error"], result["sink_times"])):
            figures[f"sink_error_pct_{time * 1e9:.0f}ns"] = error * 100
        figures["sink_error_worst_pct"] = float(np.max(np.abs(result["sink_error"]))) * 100
        figures["source_error_first_pct"] = result["source_error"][0] * 100
        figures["source_error_worst_pct"] = float(np.max(np.abs(result["source_error"]))) * 100
        figures["sink_gate_mv"] = result["gate"] * 1e3
        figures["sink_gate_drift_mv"] = result["gate_drift"] * 1e3
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    figures["cpu_min"] = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
