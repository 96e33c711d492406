"""Noise budget: integration, loop shaping, kicked sensitivity and noise reading"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import noise_budget as budget  # noqa: E402
import noise_decks as decks  # noqa: E402

CASES = Path(__file__).parent / "cases"
F_OUT = 6.0e9
TT_LOOP = budget.Loop(icp=120e-6, kvco=3.4e9, n=24, r=2.65e3, c1=37e-12, c2=1.36e-12)


def near(value, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute tolerance, which would swallow picoseconds."""
    return pytest.approx(value, rel=rel, abs=abs)


class FirstOrder:
    """A loop whose open-loop gain is fc/(j f), so 1/(1 + G) is a first-order high-pass at fc."""

    def __init__(self, fc, n=24):
        self.fc, self.n = fc, n

    def gain(self, f):
        return self.fc / (1j * np.asarray(f, dtype=float))


# integration
def test_flat_spectrum():
    # -100 dBc/Hz from 10 kHz to 100 MHz: sqrt(2e-10 * 99.99e6) rad over 2 pi 6 GHz is 3.7511 ps
    f = budget.grid()
    result = budget.jitter(f, np.full(f.shape, 1e-10))
    assert result == near(3.7511e-12, rel=2e-4)


def test_falling_spectrum():
    # A/f^2 integrates to A (1/f1 - 1/f2)
    f = budget.grid()
    level = 1e-2
    expected = np.sqrt(2 * level * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * F_OUT)
    assert budget.jitter(f, level / f ** 2) == near(expected, rel=1e-4)


def test_only_the_band_counts():
    f = budget.grid((1e3, 1e9))
    inside = budget.jitter(budget.grid(), np.full(budget.grid().shape, 1e-10))
    assert budget.jitter(f, np.full(f.shape, 1e-10)) == near(inside, rel=1e-3)


@pytest.mark.parametrize("bad", ["negative", "nan", "short", "narrow", "unequal"])
def test_garbled_spectrum_fails(bad):
    f = budget.grid()
    ssb = np.full(f.shape, 1e-10)
    if bad == "negative":
        ssb[5] = -1e-10
    elif bad == "nan":
        ssb[5] = np.nan
    elif bad == "short":
        f, ssb = f[:1], ssb[:1]
    elif bad == "narrow":
        f, ssb = f[10:], ssb[10:]
    else:
        ssb = ssb[:-1]
    with pytest.raises(budget.NoiseError):
        budget.jitter(f, ssb)


# loop shaping
def test_ring_is_high_passed():
    # A/f^2 under 1/(1 + fc/jf) is A/(f^2 + fc^2), whose integral is (A/fc)(atan(f2/fc) - atan(f1/fc))
    f = budget.grid()
    level, fc = 1e2, 2e6
    shaped = budget.shape(f, FirstOrder(fc), oscillator=level / f ** 2)["ring"]
    area = level / fc * (np.arctan(1e8 / fc) - np.arctan(1e4 / fc))
    assert budget.jitter(f, shaped) == near(np.sqrt(2 * area) / (2 * np.pi * F_OUT), rel=1e-4)


def test_reference_is_low_passed_and_multiplied():
    # N^2 L fc^2/(f^2 + fc^2) integrates to N^2 L fc (atan(f2/fc) - atan(f1/fc))
    f = budget.grid()
    level, fc, n = 1e-15, 2e6, 24
    shaped = budget.shape(f, FirstOrder(fc, n), reference=np.full(f.shape, level))["reference"]
    area = n ** 2 * level * fc * (np.arctan(1e8 / fc) - np.arctan(1e4 / fc))
    assert budget.jitter(f, shaped) == near(np.sqrt(2 * area) / (2 * np.pi * F_OUT), rel=1e-4)


def test_pump_in_band():
    # Far inside the loop the output phase is i 2 pi N / Icp, and L is half its square.
    f = np.array([1e4, 2e4])
    density = 1e-24
    shaped = budget.shape(f, TT_LOOP, pump=np.full(f.shape, density))["pump"]
    expected = 0.5 * density * (2 * np.pi * TT_LOOP.n / TT_LOOP.icp) ** 2
    assert shaped == near(np.full(f.shape, expected), rel=1e-3)


def test_resistor_in_band():
    # Far inside the loop the resistor's voltage reaches the output as v 2 pi N / (Icp |R + 1/(j w C1)|).
    f = np.array([1e4, 2e4])
    density = 4e-17
    shaped = budget.shape(f, TT_LOOP, resistor=np.full(f.shape, density))["resistor"]
    branch = np.abs(TT_LOOP.r + 1 / (2j * np.pi * f * TT_LOOP.c1))
    expected = 0.5 * density * (2 * np.pi * TT_LOOP.n / (TT_LOOP.icp * branch)) ** 2
    assert shaped == near(expected, rel=1e-3)


def test_ring_passes_far_out():
    f = np.array([1e9])
    assert budget.shape(f, TT_LOOP, oscillator=np.array([1e-15]))["ring"][0] == near(1e-15, rel=1e-3)


def test_corner_loop(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("RECOLO_CORNER", "ss")
    loop = budget.corner_loop(3e9)
    assert loop.r == near(1.2 * 2.55e3)
    assert loop.c1 == near(1.2 * 37e-12)
    assert loop.icp == near(100e-6 * 0.665 / 0.70 / 1.2)
    assert loop.n == 24 and loop.kvco == 3e9


# kicked sensitivity
def kicked_sine(kicks, sensitivity, pattern=80e-15, step=0.5e-12, stop=None, drift=0.0):
    """A 6 GHz sine whose phase jumps at each kick by 2 pi f times sensitivity(phase) times charge.

    drift adds a start-up chirp, a frequency that settles from drift below F_OUT with a
    2 ns time constant, as the ring's own start does. Returns the waveform, and each
    kick's true phase and advance per coulomb.
    """
    stop = stop or kicks[-1].time + 2e-9
    time = np.arange(0, stop, step)
    tau = 2e-9
    chirp = -2 * np.pi * drift * F_OUT * tau * (1 - np.exp(-time / tau))
    jumps, phases, advances = [], [], []
    total = 0.0
    for kick in kicks:
        lag = -2 * np.pi * drift * F_OUT * tau * (1 - np.exp(-kick.time / tau))
        phase = np.mod(F_OUT * kick.time + (total + lag) / (2 * np.pi), 1.0)
        advance = sensitivity(phase)
        jump = 2 * np.pi * F_OUT * advance * kick.charge
        phases.append(phase)
        advances.append(advance)
        jumps.append(jump)
        total += jump
    excess = np.zeros_like(time)
    for kick, jump in zip(kicks, jumps):
        excess[time >= kick.time] += jump
    # alternate the rising edges by a small pattern that follows the cycles, as the divider's load does
    phase = 2 * np.pi * F_OUT * time + chirp + excess
    wave = 0.35 + 0.35 * np.sin(phase + 2 * np.pi * F_OUT * pattern * np.cos(phase / 2))
    return time, wave, np.array(phases), np.array(advances)


def unkicked(kicks, **options):
    """The same sine with every kick at zero charge, the reference run."""
    still = [decks.Kick(kick.node, kick.time, 0.0) for kick in kicks]
    time, wave, _, _ = kicked_sine(still, lambda phase: 0.0, stop=kicks[-1].time + 2e-9, **options)
    return edges_of(time, wave)


def edges_of(time, wave):
    return {"rise": measure.crossings(time, wave, 0.35, rising=True),
            "fall": measure.crossings(time, wave, 0.35, rising=False)}


def shape_isf(phase):
    return 600 * np.sin(2 * np.pi * phase) + 50 * np.cos(4 * np.pi * phase) - 20


@pytest.mark.parametrize("drift", [0.0, 0.01])
def test_known_phase_steps(drift):
    # a 1% start-up chirp, like the ring's own start, which one period fitted to every edge misreads
    period = 1 / F_OUT
    kicks, _ = decks.kick_schedule(period)
    time, wave, phases, advances = kicked_sine(kicks, shape_isf, drift=drift)
    found, found_advances, fitted, rms = decks.sensitivities(edges_of(time, wave), unkicked(kicks, drift=drift),
                                                              kicks, period)
    assert fitted == near(period, rel=1e-3)
    assert rms < 2e-15
    distance = np.abs(np.mod(found - phases + 0.5, 1.0) - 0.5)
    assert np.all(distance < 2e-3)
    assert found_advances == near(advances, rel=0.01, abs=0.3 * 4e-15 / decks.KICK_CHARGE)


def test_a_delay_reads_negative():
    period = 1 / F_OUT
    kicks, _ = decks.kick_schedule(period)
    time, wave, _, advances = kicked_sine(kicks, lambda phase: -400.0)
    _, found, _, _ = decks.sensitivities(edges_of(time, wave), unkicked(kicks), kicks, period)
    assert np.all(found < 0)
    assert found == near(advances, rel=0.01)


def test_charge_scales_the_reading():
    # the same phase steps read from kicks of twice the charge give half the advance per coulomb
    period = 1 / F_OUT
    kicks, _ = decks.kick_schedule(period)
    time, wave, _, advances = kicked_sine(kicks, shape_isf)
    doubled = [decks.Kick(kick.node, kick.time, 2 * kick.charge) for kick in kicks]
    _, found, _, _ = decks.sensitivities(edges_of(time, wave), unkicked(kicks), doubled, period)
    assert found == near(advances / 2, rel=0.01, abs=0.3 * 4e-15 / decks.KICK_CHARGE)


def test_a_swapped_reference_reads_the_other_sign():
    period = 1 / F_OUT
    kicks, _ = decks.kick_schedule(period)
    time, wave, _, advances = kicked_sine(kicks, lambda phase: -400.0)
    _, found, _, _ = decks.sensitivities(unkicked(kicks), edges_of(time, wave), kicks, period)
    assert np.all(found > 0)


def test_a_reference_a_cycle_out_fails():
    period = 1 / F_OUT
    kicks, _ = decks.kick_schedule(period)
    time, wave, _, _ = kicked_sine(kicks, shape_isf)
    reference = unkicked(kicks)
    # one crossing missing from the reference, as a garbled record would give
    late = {kind: np.delete(found, np.searchsorted(found, 2e-9)) for kind, found in reference.items()}
    with pytest.raises(measure.MeasurementError):
        decks.sensitivities(edges_of(time, wave), late, kicks, period)


def test_a_short_reference_fails():
    period = 1 / F_OUT
    kicks, _ = decks.kick_schedule(period)
    time, wave, _, _ = kicked_sine(kicks, shape_isf)
    reference = {kind: found[:len(found) // 2] for kind, found in unkicked(kicks).items()}
    with pytest.raises(measure.MeasurementError):
        decks.sensitivities(edges_of(time, wave), reference, kicks, period)


def test_kick_schedule():
    kicks, stop = decks.kick_schedule(1 / F_OUT)
    assert 20 <= len(kicks) <= 50
    assert all(later.time > earlier.time for earlier, later in zip(kicks, kicks[1:]))
    assert stop > kicks[-1].time + decks.SETTLE / F_OUT
    assert {kick.node for kick in kicks} == set(decks.HELD)
    halved = [kick for kick in kicks if kick.charge < decks.KICK_CHARGE]
    assert len(halved) == len(decks.HALVED)
    assert all(kick.charge == near(decks.KICK_CHARGE / 2) for kick in halved)


def test_flat_waveform_fails():
    period = 1 / F_OUT
    kicks, stop = decks.kick_schedule(period)
    time = np.arange(0, stop, 1e-12)
    flat = edges_of(time, np.full(time.shape, 0.2))
    with pytest.raises(measure.MeasurementError):
        decks.sensitivities(flat, unkicked(kicks), kicks, period)


def test_crowded_kicks_fail():
    period = 1 / F_OUT
    kicks = [decks.Kick("n1", 2.5e-9, 4e-15), decks.Kick("n2", 2.5e-9 + period, 4e-15)]
    time, wave, _, _ = kicked_sine(kicks, shape_isf)
    with pytest.raises(measure.MeasurementError):
        decks.sensitivities(edges_of(time, wave), unkicked(kicks), kicks, period)


def test_linearity():
    kicks = [decks.Kick("n1", 1e-9, 4e-15), decks.Kick("n1", 2e-9, 2e-15), decks.Kick("n1", 3e-9, 4e-15)]
    assert decks.linearity(kicks, np.array([1e5, 0.9e5, 1e5])) == near(0.1)
    assert decks.linearity(kicks, np.array([1e5, 1.2e5, 1e5])) == near(0.2)


def test_linearity_needs_a_sensitive_phase():
    kicks = [decks.Kick("n2", 0.5e-9, 4e-15), decks.Kick("n1", 1e-9, 4e-15),
             decks.Kick("n1", 2e-9, 2e-15), decks.Kick("n1", 3e-9, 4e-15)]
    with pytest.raises(budget.NoiseError):
        decks.linearity(kicks, np.array([1e6, 1e4, 1e4, 1e4]))


def test_periodic_interpolation():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([1.0, 3.0, 5.0])
    assert budget.periodic(phases, values, np.array([0.0, 0.3, 0.95])) == near([2.0, 4.0, 1.5])


# ring phase noise from device densities
POINTS = (np.arange(decks.BIAS_POINTS) + 0.5) / decks.BIAS_POINTS


def spectra_of(devices, count=decks.BIAS_POINTS, frequency=None):
    """Spectra of devices given as name -> (nodes, flicker at 1 Hz, white[, pole[, profile]]).

    Each density is flicker/f + white, through a first-order pole when one is given, and
    scaled at each bias point by profile (1 when none is given).
    """
    frequency = decks.sweep() if frequency is None else np.array(frequency)
    densities = {node: [] for node in decks.HELD}
    for point in range(count):
        for node in decks.HELD:
            parts = {}
            for name, entry in devices.items():
                where, flicker, white, pole, profile = (*entry, None, None)[:5]
                if node in where:
                    passed = 1.0 if pole is None else 1 / (1 + (frequency / pole) ** 2)
                    scale = 1.0 if profile is None else profile[point]
                    parts[name] = (scale * passed * flicker / frequency, scale * passed * np.full(frequency.shape, white))
            densities[node].append(parts)
    return decks.Spectra(frequency, densities)


def at_points(values):
    """A sensitivity given at the bias points themselves, so that interpolation returns it as given."""
    return POINTS, np.asarray(values, dtype=float)


def test_sweep_steps_as_ngspice_does():
    # ngspice's "dec 3 10000 1e+08" and "lin 6 6e+09 3.6e+10"
    found = decks.sweep()
    assert found[:13] == near(1e4 * 10 ** (np.arange(13) / 3), rel=1e-12)
    assert found[13:] == near(6e9 * np.arange(1, 7), rel=1e-12)


def test_harmonic_power():
    phase = POINTS
    power = budget.harmonic_power(np.stack([2 + 3 * np.cos(4 * np.pi * phase), 5 * np.sin(12 * np.pi * phase)], axis=1))
    assert power[:, 0] == near([4, 0, 4.5, 0, 0, 0, 0], abs=1e-12)
    assert power[:, 1] == near([0, 0, 0, 0, 0, 0, 25], abs=1e-12)
    noise = np.random.default_rng(7).normal(size=decks.BIAS_POINTS)
    assert budget.harmonic_power(noise).sum() == near(np.mean(noise ** 2), rel=1e-12)


def test_white_noise_on_a_constant_sensitivity():
    # S_x' = W h^2, so L = (f0/f)^2 W h^2 / 2
    f = budget.grid()
    spectra = spectra_of({"n.xring.na": (("n1",), 0.0, 1e-22)})
    signs = decks.device_signs(spectra, {})
    sensitivity = {node: (np.array([0.0, 0.5]), np.array([3e4, 3e4])) for node in decks.HELD}
    ring = budget.ring_phase_noise(spectra, signs, sensitivity, POINTS, f)
    assert ring.thermal == near(0.5 * (F_OUT / f) ** 2 * 1e-22 * 9e8, rel=1e-9)
    assert np.all(ring.flicker < 1e-6 * ring.thermal)


def test_a_white_source_gives_the_flat_formula():
    # The formula that took every density at the carrier: L = (f0/f)^2 / 2 times, for each
    # device, the mean over the bias points of (sum over its nodes of sign sqrt(W) h)^2.
    # Flat densities must give it exactly, whatever the sensitivity's harmonics.
    f = budget.grid()
    phase = POINTS
    profile = 1 + 0.8 * np.cos(2 * np.pi * phase) ** 2
    devices = {"n.xring.nn1": (("n1", "tail"), 0.0, 2e-22, None, profile),
               "n.xring.np2": (("n2",), 0.0, 1e-22, None, profile[::-1]),
               "n.xb3.nm0": (("n1", "n2", "n3"), 0.0, 3e-25)}
    spectra = spectra_of(devices)
    signs = decks.device_signs(spectra, {"nn1": ("n1", "n3", "tail"), "np2": ("n2", "n1", "vdd")})
    shapes = {"n1": 4e4 * np.sin(2 * np.pi * phase) + 9e3 * np.cos(6 * np.pi * phase) - 2e3,
              "n2": 4e4 * np.sin(2 * np.pi * phase - 2.1) + 5e3 * np.sin(10 * np.pi * phase),
              "n3": 4e4 * np.sin(2 * np.pi * phase + 2.1) + 3e3 * np.cos(12 * np.pi * phase),
              "tail": 1.5e4 + 2e3 * np.cos(6 * np.pi * phase)}
    ring = budget.ring_phase_noise(spectra, signs, {node: at_points(value) for node, value in shapes.items()},
                                   POINTS, f)
    mean_square = 0.0
    for name, reach in signs.items():
        where, _, white, _, scale = (*devices[name], None, None)[:5]
        scale = np.ones(phase.size) if scale is None else scale
        amplitude = sum(sign * np.sqrt(white * scale) * shapes[node] for node, sign in reach.items())
        mean_square += np.mean(amplitude ** 2)
    assert ring.thermal == near(0.5 * (F_OUT / f) ** 2 * mean_square, rel=1e-12)
    assert np.all(ring.flicker < 1e-250)


def test_a_source_behind_a_pole():
    # White noise into the tail through a 1 GHz pole: 37 times less power at the carrier
    # than in the band, 145 times less at 12 GHz and 325 times less at 18 GHz. The mean
    # term takes the in-band density, harmonic k the density at k f0, and a cosine of
    # amplitude h at harmonic k carries h^2/2.
    f = budget.grid()
    pole, white = 1e9, 4e-22
    spectra = spectra_of({"n.xring.npd": (("tail",), 0.0, white, pole)})
    signs = decks.device_signs(spectra, {"npd": ("pd", "pd", "vdd")})
    h0, h1, h2, h3 = 2e4, 1.2e4, -6e3, 3e3
    phase = POINTS
    tail = h0 + h1 * np.cos(2 * np.pi * phase) + h2 * np.cos(4 * np.pi * phase) + h3 * np.sin(6 * np.pi * phase)
    sensitivity = {node: at_points(np.zeros(phase.size)) for node in decks.STAGES}
    sensitivity["tail"] = at_points(tail)
    ring = budget.ring_phase_noise(spectra, signs, sensitivity, POINTS, f)

    def density(frequency):
        return white / (1 + (frequency / pole) ** 2)

    weighted = h0 ** 2 * density(f) + sum(h ** 2 / 2 * density(k * F_OUT) for k, h in ((1, h1), (2, h2), (3, h3)))
    # three sweep points a decade follow the pole's own roll-off within 0.2% at 100 MHz
    assert ring.thermal == near(0.5 * (F_OUT / f) ** 2 * weighted, rel=2e-3)
    carrier = (h0 ** 2 + (h1 ** 2 + h2 ** 2 + h3 ** 2) / 2) * density(F_OUT)
    assert ring.thermal[0] / (0.5 * (F_OUT / f[0]) ** 2 * carrier) == near(weighted[0] / carrier, rel=2e-4)
    assert weighted[0] / carrier > 25
    assert ring.terms / ring.terms.sum() == near(
        np.array([h0 ** 2 * white, h1 ** 2 / 2 * density(6e9), h2 ** 2 / 2 * density(12e9),
                  h3 ** 2 / 2 * density(18e9), 0, 0, 0]) / weighted[f.size // 2], rel=1e-3, abs=1e-9)


def test_a_sweep_without_a_harmonic_fails():
    f = budget.grid()
    sensitivity = {node: (np.array([0.0, 0.5]), np.array([3e4, 3e4])) for node in decks.HELD}
    sweep = decks.sweep()
    spectra = spectra_of({"n.xring.na": (("n1",), 0.0, 1e-22)}, frequency=np.delete(sweep, 15))
    with pytest.raises(budget.NoiseError, match="harmonic 3"):
        budget.ring_phase_noise(spectra, decks.device_signs(spectra, {}), sensitivity, POINTS, f)
    spectra = spectra_of({"n.xring.na": (("n1",), 0.0, 1e-22)}, frequency=sweep[1:])
    with pytest.raises(budget.NoiseError, match="band"):
        budget.ring_phase_noise(spectra, decks.device_signs(spectra, {}), sensitivity, POINTS, f)
    spectra = spectra_of({"n.xring.na": (("n1",), 0.0, 1e-22)})
    with pytest.raises(budget.NoiseError, match="evenly"):
        budget.ring_phase_noise(spectra, decks.device_signs(spectra, {}), sensitivity, POINTS ** 1.1, f)


def test_flicker_needs_a_mean_sensitivity():
    # A sensitivity with no mean converts no flicker; with a mean h0, L = (f0/f)^2 h0^2 K/f / 2.
    f = budget.grid()
    spectra = spectra_of({"n.xring.na": (("n1",), 1e-16, 0.0)})
    signs = decks.device_signs(spectra, {})
    grid = np.arange(32) / 32
    for mean in (0.0, 2e4):
        sensitivity = {node: (grid, mean + 5e4 * np.sin(2 * np.pi * grid)) for node in decks.HELD}
        ring = budget.ring_phase_noise(spectra, signs, sensitivity, POINTS, f)
        scale = 0.5 * (F_OUT / f) ** 2 * 1e-16 / f
        assert np.allclose(ring.flicker / scale, mean ** 2, rtol=1e-3, atol=1e-3)
        if mean:
            assert ring.slope == near(-1, abs=1e-6)


def test_a_device_between_equal_sensitivities_cancels():
    # Its current leaves one node and enters the other, so equal sensitivities give no noise.
    f = budget.grid()
    spectra = spectra_of({"n.xring.nn1": (("n1", "tail"), 1e-16, 1e-22)})
    signs = decks.device_signs(spectra, {"nn1": ("n1", "n3", "tail")})
    assert signs["n.xring.nn1"] == {"n1": -1.0, "tail": 1.0}
    equal = {node: (np.array([0.0, 0.5]), np.array([3e4, 3e4])) for node in decks.HELD}
    ring = budget.ring_phase_noise(spectra, signs, equal, POINTS, f)
    assert np.all(ring.thermal < 1e-250) and np.all(ring.flicker < 1e-250)
    apart = dict(equal, tail=(np.array([0.0, 0.5]), np.array([-3e4, -3e4])))
    ring = budget.ring_phase_noise(spectra, signs, apart, POINTS, f)
    assert ring.thermal == near(0.5 * (F_OUT / f) ** 2 * 1e-22 * 36e8, rel=1e-9)


def test_signs():
    spectra = spectra_of({"n.xring.na": (("n2",), 0.0, 1e-22),
                          "n.xb0.nm0": (("n1", "n2", "n3"), 0.0, 1e-26)})
    signs = decks.device_signs(spectra, {"na": ("n2", "n1", "vdd")})
    assert signs["n.xring.na"] == {"n2": 1.0}
    assert signs["n.xb0.nm0"] == {"n1": 1.0, "n2": 1.0, "n3": 1.0}


def test_a_direct_device_reaching_a_third_node_fails():
    spectra = spectra_of({"n.xring.nn1": (("n1", "n2", "tail"), 0.0, 1e-22)})
    with pytest.raises(budget.NoiseError):
        decks.device_signs(spectra, {"nn1": ("n1", "n3", "tail")})


def test_shares_by_group():
    # three devices of one shape in the ratio 3:1:1, one of each group
    f = budget.grid()
    level = 1e2 / f ** 2
    devices = {"n.xring.ntail": 3 * level, "n.xring.nn1": level, "n.xen.mm0": level}
    groups = {"ntail": "tail mirror", "nn1": "stages"}
    shares, grouped = budget.ring_shares(devices, groups, f, FirstOrder(2e6))
    assert shares["n.xring.ntail"] == near(60.0, rel=1e-9)
    assert {name: grouped[name] for name in ("tail mirror", "stages", "controls")} == {
        "tail mirror": near(60.0, rel=1e-9), "stages": near(20.0, rel=1e-9), "controls": near(20.0, rel=1e-9)}
    swapped = {"n.xring.ntail": level, "n.xring.nn1": 3 * level, "n.xen.mm0": level}
    _, grouped = budget.ring_shares(swapped, groups, f, FirstOrder(2e6))
    assert grouped["stages"] == near(60.0, rel=1e-9) and grouped["tail mirror"] == near(20.0, rel=1e-9)
    with pytest.raises(budget.NoiseError):
        budget.ring_shares(dict(devices, **{"n.xring.nnew": level}), groups, f, FirstOrder(2e6))
    with pytest.raises(budget.NoiseError):
        budget.ring_shares({name: 0 * level for name in devices}, groups, f, FirstOrder(2e6))


def test_tail_device_apart_from_the_reference():
    # Ntail 3, the reference's Npd 1, a stage 1 and a control 1: the four groups give 50, 16.7, 16.7, 16.7
    f = budget.grid()
    level = 1e2 / f ** 2
    groups = {"ntail": "tail mirror", "npd": "tail mirror", "nn1": "stages"}
    devices = {"n.xring.ntail": 3 * level, "n.xring.npd": level, "n.xring.nn1": level, "n.xen.mm0": level}
    _, grouped = budget.ring_shares(devices, groups, f, FirstOrder(2e6), {"ntail"})
    assert grouped["tail device"] == near(50.0, rel=1e-9)
    assert grouped["tail reference"] == near(100 / 6, rel=1e-9)
    assert grouped["tail mirror"] == near(200 / 3, rel=1e-9)
    four = ("tail device", "tail reference", "stages", "controls")
    assert sum(grouped[name] for name in four) == near(100.0, rel=1e-9)
    # the other way round, the reference larger
    swapped = dict(devices, **{"n.xring.ntail": level, "n.xring.npd": 3 * level})
    _, grouped = budget.ring_shares(swapped, groups, f, FirstOrder(2e6), {"ntail"})
    assert grouped["tail reference"] == near(50.0, rel=1e-9) and grouped["tail device"] == near(100 / 6, rel=1e-9)
    # a stage named as the tail device fails
    with pytest.raises(budget.NoiseError):
        budget.ring_shares(devices, groups, f, FirstOrder(2e6), {"nn1"})


# ngspice noise files
def test_read_ring_noise_joins_the_band_and_the_harmonics(tmp_path):
    for node in decks.HELD:
        (tmp_path / f"noise_0_{node}_band.raw").write_text((CASES / "noise_spectrum.txt").read_text())
        (tmp_path / f"noise_0_{node}_harmonics.raw").write_text((CASES / "noise_spectrum_harmonics.txt").read_text())
    spectra = decks.read_ring_noise(tmp_path, 1)
    assert spectra.frequency == near([1e6, 1e7, 6e9, 1.2e10])
    flicker, white = spectra.densities["tail"][0]["n.xring.nn1"]
    assert flicker == near([9e-24, 9e-25, 0, 0], abs=1e-40)
    assert white == near([16e-24, 16e-24, 4e-24, 1e-24])
    # a device only in the harmonics' file is silent in the band
    assert spectra.densities["n1"][0]["n.xring.ns10"][1] == near([0, 0, 25e-24, 36e-24], abs=1e-40)
    assert spectra.densities["n1"][0]["r.xbias.rset"][1] == near([1e-24, 1e-24, 0, 0], abs=1e-40)


def test_a_missing_harmonics_file_fails(tmp_path):
    for node in decks.HELD:
        (tmp_path / f"noise_0_{node}_band.raw").write_text((CASES / "noise_spectrum.txt").read_text())
    with pytest.raises(budget.NoiseError):
        decks.read_ring_noise(tmp_path, 1)


def test_harmonics_below_the_band_fail(tmp_path):
    for node in decks.HELD:
        (tmp_path / f"noise_0_{node}_band.raw").write_text((CASES / "noise_spectrum_harmonics.txt").read_text())
        (tmp_path / f"noise_0_{node}_harmonics.raw").write_text((CASES / "noise_spectrum.txt").read_text())
    with pytest.raises(budget.NoiseError):
        decks.read_ring_noise(tmp_path, 1)


def test_ring_noise_deck_sweeps_the_band_and_the_harmonics():
    levels = {name: np.full(decks.BIAS_POINTS, 0.3) for name in decks.HELD + tuple(decks.FROZEN)}
    deck = decks.ring_noise_deck(51, 0.3133, levels, decks.ring_ports(RING))
    band = [line for line in deck.splitlines() if line.endswith("dec 3 10000 1e+08 1")]
    harmonics = [line for line in deck.splitlines() if line.endswith("lin 6 6e+09 3.6e+10 1")]
    assert len(band) == len(harmonics) == decks.BIAS_POINTS * len(decks.HELD)
    assert "write noise_11_tail_harmonics.raw" in deck and "write noise_0_n1_band.raw" in deck


def test_read_noise():
    frequency, parts = decks.read_noise(CASES / "noise_spectrum.txt")
    assert frequency == near([1e6, 1e7])
    flicker, white = parts["n.xring.nn1"]
    assert flicker == near([9e-24, 9e-25])
    assert white == near([16e-24, 16e-24])
    assert parts["r.xbias.rset"][1] == near([1e-24, 1e-24])
    assert parts["r.xbias.rset"][0] == near([0, 0])


def test_pump_density_scales_with_the_pulse():
    # white by the share, flicker by its square
    share = 0.01
    f = np.array([1e6, 1e7])
    density = budget.pump_density(CASES / "noise_spectrum.txt", share, f)
    expected = share * np.array([17e-24, 17e-24]) + share ** 2 * np.array([9e-24, 9e-25])
    assert density == near(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_spectrum_cut.txt", "noise_spectrum_unknown.txt", "noise_missing.txt",
                                  "wrdata_good.txt"])
def test_bad_noise_file_fails(name):
    with pytest.raises(budget.NoiseError):
        decks.read_noise(CASES / name)


# netlist reading
RING = """* test ring
.subckt ring vctrl b0 b1 b2 b3 b4 b5 en out vdd vss
Np1 n1 n3 vdd vdd pmos_slvt l=115n nfin=4
Nn1 n1 n3 tail vss nmos_slvt l=115n nfin=4
Np2 n2 n1 vdd vdd pmos_slvt l=115n nfin=4
Nn2 n2 n1 tail vss nmos_slvt l=115n nfin=4
Np3 n3 n2 vdd vdd pmos_slvt l=115n nfin=4
Nn3 n3 n2 tail vss nmos_slvt l=115n nfin=4
Ntail tail vctrl vss vss nmos_slvt l=20n nfin=4 ; tail
.ends
"""


def test_ring_netlist():
    ports = decks.ring_ports(RING)
    assert ports == ["vctrl", "b0", "b1", "b2", "b3", "b4", "b5", "en", "out", "vdd", "vss"]
    assert decks.ring_instance(ports) == "Xring vctrl b0 b1 b2 b3 b4 b5 en out vdd 0 ring"
    devices = decks.ring_devices(RING)
    assert devices["nn1"] == ("n1", "n3", "tail")
    assert devices["ntail"] == ("tail", "vctrl", "vss")


def test_ring_groups():
    # the bank's switch reaches n1 through its capacitor's plate, the mirror only through the tail device
    text = RING.replace(".ends", """Ns10 s10 b0 vdd vdd pmos_slvt l=20n nfin=9
Nh10 s10 b0 n1 vss nmos_slvt l=20n nfin=1
Cb10 n1 s10 3.1f
Cwn1 n1 vss 0.15f
Npd pd pd vdd vdd pmos_slvt l=60n nfin=32
Rvi vdeg vcs 10k
Npark n3 en vdd vdd pmos_lvt l=20n nfin=2
.ends""")
    groups = decks.ring_groups(text)
    assert {name for name, group in groups.items() if group == "tail mirror"} == {"ntail", "npd", "rvi"}
    assert groups["nn1"] == groups["np3"] == groups["ns10"] == groups["nh10"] == groups["npark"] == "stages"
    assert "cb10" not in groups
    only_stages = RING.replace("Ntail tail vctrl vss", "Ntail n1 vctrl vss")
    with pytest.raises(budget.NoiseError):
        decks.ring_groups(only_stages)


def test_a_new_ring_port_fails():
    text = RING.replace("en out vdd vss", "en trim out vdd vss")
    with pytest.raises(budget.NoiseError):
        decks.ring_instance(decks.ring_ports(text))


def test_a_ring_without_its_tail_fails():
    with pytest.raises(budget.NoiseError):
        decks.ring_devices(RING.replace("tail", "foot"))


def test_no_ring_fails():
    with pytest.raises(budget.NoiseError):
        decks.ring_ports(RING.replace(".subckt ring", ".subckt oscillator"))


def test_pulse_width():
    time = np.linspace(0, 10e-9, 10001)
    signal = np.where((time > 5e-9) & (time < 5.041e-9), 0.7, 0.0)
    assert decks.pulse_width(time, signal, 0.35, 4.9e-9) == near(41e-12, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        decks.pulse_width(time, signal, 0.35, 6e-9)


# edge noise of refbuf and the PFD
def test_edge_timing():
    # white: variance W tau/(2 I^2) an edge, spread as 2 sigma^2/f_ref; flicker: (tau/I)^2 K/f
    f = np.array([1e4, 1e6])
    white, flicker, window, current = 4e-24, 1e-16 / f, 8e-12, 50e-6
    density = budget.edge_timing(f, flicker, white, window, current)
    sigma2 = white * window / (2 * current ** 2)
    expected = 2 * sigma2 / 250e6 + (window / current) ** 2 * flicker
    assert density == near(expected, rel=1e-12)
    assert budget.edge_timing(f, flicker, white, window, -current) == near(expected, rel=1e-12)
    with pytest.raises(budget.NoiseError):
        budget.edge_timing(f, flicker, white, window, 0.0)


def test_internal_nodes():
    text = """.subckt refbuf in out vdd vss
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=3
Nin_n mid in vss vss nmos_lvt l=20n nfin=2
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=9
Cwmid mid vss {cwire}
.ends
.subckt pfd ref fb up upb dn dnb vdd vss
Na up ref stack vss nmos_lvt l=20n nfin=2
Nb stack fb vss vss nmos_lvt l=20n nfin=2
.ends
"""
    assert decks.internal_nodes(text) == ["xrefbuf.mid", "xpfd.stack"]
    with pytest.raises(budget.NoiseError):
        decks.internal_nodes(text.replace(".subckt pfd", ".subckt detector"))


def test_edge_times():
    # each node's first crossing after the one before it, either direction
    time = np.linspace(4.5e-9, 5.5e-9, 100001)

    def step(at, rising=True):
        wave = 0.7 / (1 + np.exp(-(time - at) / 2e-12))
        return wave if rising else 0.7 - wave

    data = {"time": time, "v(a)": step(5.0e-9), "v(b)": step(5.008e-9, rising=False), "v(c)": step(5.015e-9)}
    found = decks.edge_times(data, 0.7, chains=(("a", "b", "c"),), after=4.9e-9)
    assert found["a"] == near(5.0e-9, abs=1e-14)
    assert found["b"] == near(5.008e-9, abs=1e-14)
    assert found["c"] == near(5.015e-9, abs=1e-14)
    with pytest.raises(budget.NoiseError):
        decks.edge_times(data, 0.7, chains=(("a", "d"),), after=4.9e-9)
    late = dict(data, **{"v(c)": step(4.95e-9)})
    with pytest.raises(measure.MeasurementError):
        decks.edge_times(late, 0.7, chains=(("a", "b", "c"),), after=4.9e-9)


def test_probe_period():
    rises = 1e-9 + np.arange(40) * 166e-12
    assert decks.probe_period(rises, 2e-9) == pytest.approx(166e-12, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        decks.probe_period(rises[:8], 0.0)
    with pytest.raises(measure.MeasurementError):
        decks.probe_period(rises, 10e-9)
    with pytest.raises(measure.MeasurementError):
        decks.probe_period(rises[::-1], 0.0)
