"""Ring tail noise reading, settling and supply power"""

import shutil
from pathlib import Path

import numpy as np
import pytest

import ring_tail
import noise_decks

CASES = Path(__file__).parent / "cases"

RING = """* ring noise
.subckt ring vctrl b0 b1 b2 b3 b4 b5 en out vdd vss
Np1 n1 n3 vdd vdd pmos_slvt l=90n nfin=4
Nn1 n1 n3 tail vss nmos_slvt l=90n nfin=4
Np2 n2 n1 vdd vdd pmos_slvt l=90n nfin=4
Nn2 n2 n1 tail vss nmos_slvt l=90n nfin=4
Np3 n3 n2 vdd vdd pmos_slvt l=90n nfin=4
Nn3 n3 n2 tail vss nmos_slvt l=90n nfin=4
Npo nd vctrl vdd vdd pmos_slvt l=60n nfin=4
Nnd nd nd vss vss nmos_lvt l=60n nfin=4
Ntail tail nd vss vss nmos_lvt l=60n nfin=20
.ends
"""


def near(value, rel=1e-6, abs=0.0):
    return pytest.approx(value, rel=rel, abs=abs)


def budget_folder(path, files, deck=RING):
    if deck is not None:
        (path / "ring_noise.sp").write_text(deck)
    for point, name in enumerate(files):
        shutil.copy(CASES / name, path / f"noise_{point}_tail_band.raw")
    return path


# tail noise
def test_tail_noise_by_group(tmp_path):
    # point 0 holds a stage device (nn1), point 1 a mirror device (npo), both beside r.xbias.rset
    folder = budget_folder(tmp_path, ["noise_spectrum.txt", "noise_tail_mirror.txt"])
    frequency, total, groups = ring_tail.tail_noise(folder)
    assert frequency == near([1e6, 1e7])
    assert total[:, 0] == near([26e-24, 26e-24])
    assert total[:, 1] == near([17.9e-24, 17.9e-24])
    assert groups["stages"][:, 0] == near([25e-24, 0], abs=1e-40)
    assert groups["tail mirror"][:, 0] == near([0, 25e-24], abs=1e-40)
    assert groups["controls"][:, 1] == near([1e-24, 1e-24])
    assert groups["devices"]["n.xring.npo"] == near([12.5e-24, 8.45e-24])
    assert ring_tail.at_offset(frequency, total, 1e7) == near([17.9e-24, 17.9e-24])


def test_tail_noise_order_of_points_does_not_matter(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    one = budget_folder(tmp_path / "one", ["noise_spectrum.txt", "noise_tail_mirror.txt"])
    two = budget_folder(tmp_path / "two", ["noise_tail_mirror.txt", "noise_spectrum.txt"])
    first, second = ring_tail.tail_noise(one), ring_tail.tail_noise(two)
    assert first[2]["tail mirror"].mean(axis=0) == near(second[2]["tail mirror"].mean(axis=0))
    assert first[2]["tail mirror"][0] != near(second[2]["tail mirror"][0])


def test_an_offset_outside_the_sweep_fails(tmp_path):
    folder = budget_folder(tmp_path, ["noise_spectrum.txt", "noise_tail_mirror.txt"])
    frequency, total, _ = ring_tail.tail_noise(folder)
    with pytest.raises(ring_tail.TailError):
        ring_tail.at_offset(frequency, total, 1e4)
    with pytest.raises(ring_tail.TailError):
        ring_tail.report_noise(folder)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ring_tail.TailError):
        ring_tail.tail_noise(budget_folder(tmp_path, ["noise_spectrum.txt"] * 2, deck=None))


def test_one_point_fails(tmp_path):
    with pytest.raises(ring_tail.TailError):
        ring_tail.tail_noise(budget_folder(tmp_path, ["noise_spectrum.txt"]))


def test_a_device_outside_the_netlist_fails(tmp_path):
    deck = RING.replace("Nn1 n1 n3 tail vss nmos_slvt l=90n nfin=4\n", "")
    with pytest.raises(ring_tail.TailError):
        ring_tail.tail_noise(budget_folder(tmp_path, ["noise_spectrum.txt"] * 2, deck=deck))


def test_a_garbled_spectrum_fails(tmp_path):
    with pytest.raises(noise_decks.NoiseError):
        ring_tail.tail_noise(budget_folder(tmp_path, ["noise_spectrum.txt", "noise_spectrum_cut.txt"]))


def test_other_frequencies_fail(tmp_path):
    with pytest.raises(ring_tail.TailError):
        ring_tail.tail_noise(budget_folder(tmp_path, ["noise_spectrum.txt", "noise_spectrum_harmonics.txt"]))


# settling
F0 = 6.0e9


def rising_edges(start, stop, frequency):
    """Rising edges of a ring whose frequency follows frequency(t) from start."""
    time = np.arange(start, stop, 0.1e-12)
    phase = np.concatenate(([0.0], np.cumsum(frequency(time[1:]) * np.diff(time))))
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, time)


@pytest.mark.parametrize("size", [-0.01, 0.004])
def test_exponential_settling(size):
    tau = 1.5e-9
    rises = rising_edges(0, 24e-9, lambda t: F0 * (1 + size * np.exp(-t / tau)))
    settled, times, readings = ring_tail.settling(rises, 0.0, 24e-9, tolerances=(1e-3, 3e-4))
    assert settled == near(F0, rel=1e-5)
    cycle = ring_tail.GROUP / F0
    for tolerance, found in zip((1e-3, 3e-4), times):
        expected = tau * np.log(abs(size) / tolerance)
        assert abs(found - expected) < cycle
    # a ring that starts slow reads low, one that starts fast reads high
    assert readings[2] == near(size * np.exp(-2e-9 / tau), rel=0.05)
    assert np.sign(readings[0]) == np.sign(size)


def test_settling_at_once():
    rises = rising_edges(0, 20e-9, lambda t: np.full(t.shape, F0))
    _, times, readings = ring_tail.settling(rises, 0.0, 20e-9)
    assert times[0] < ring_tail.GROUP / F0
    assert readings == near([0.0] * len(readings), abs=1e-9)


def test_settling_uses_only_its_span():
    early = rising_edges(0, 10e-9, lambda t: np.full(t.shape, 0.9 * F0))
    late = 10e-9 + rising_edges(0, 20e-9, lambda t: F0 * (1 - 0.01 * np.exp(-t / 1e-9)))
    _, times, _ = ring_tail.settling(np.concatenate((early, late)), 10e-9, 30e-9)
    assert abs(times[0] - 1e-9 * np.log(10)) < ring_tail.GROUP / F0


def test_a_late_reading_with_no_cycles_is_none():
    rises = rising_edges(0, 20e-9, lambda t: np.full(t.shape, F0))
    rises = rises[rises > 3e-9]
    _, _, readings = ring_tail.settling(rises, 0.0, 20e-9)
    assert readings[0] is None and readings[-1] is not None


def test_a_final_stretch_still_moving_fails():
    rises = rising_edges(0, 20e-9, lambda t: F0 * (1 + 2e-4 * t / 1e-9))
    with pytest.raises(ring_tail.TailError):
        ring_tail.settling(rises, 0.0, 20e-9)


def test_a_short_span_fails():
    rises = rising_edges(0, 8e-9, lambda t: np.full(t.shape, F0))
    with pytest.raises(ring_tail.TailError):
        ring_tail.settling(rises, 0.0, 8e-9)


def test_edges_out_of_order_fail():
    rises = rising_edges(0, 20e-9, lambda t: np.full(t.shape, F0))
    rises[10], rises[11] = rises[11], rises[10]
    with pytest.raises(ring_tail.TailError):
        ring_tail.group_frequency(rises)
    with pytest.raises(ring_tail.TailError):
        ring_tail.group_frequency(rises[:ring_tail.GROUP])


# supply power
def test_supply_power():
    time = np.linspace(0, 4e-9, 401)
    delivering = np.where(time < 2e-9, -1e-3, -3e-3)
    assert ring_tail.supply_power(time, delivering, 0.7, 0, 4e-9) == near(1.4e-3, rel=3e-3)
    assert ring_tail.supply_power(time, delivering, 0.7, 2e-9, 4e-9) == near(2.1e-3)
    assert ring_tail.supply_power(time, -delivering, 0.7, 2e-9, 4e-9) == near(-2.1e-3)
    with pytest.raises(ring_tail.TailError):
        ring_tail.supply_power(time, delivering, 0.7, 5e-9, 6e-9)


# settling deck
def test_settling_deck_steps_the_bits():
    deck, starts, stop = ring_tail.settling_deck((51, 19, 51), 0.3133, spans=(24e-9, 16e-9, 16e-9))
    assert starts == near([0, 24e-9, 40e-9])
    assert stop == near(56e-9)
    # bit 5 is set at code 51 and clear at 19; the inverters invert it
    bit5 = next(line for line in deck.splitlines() if line.startswith("Vb5 "))
    assert bit5 == "Vb5 b5_in 0 pwl(0 0 2.4e-08 0 2.402e-08 {vdd} 4e-08 {vdd} 4.002e-08 0 5.6e-08 0)"
    bit0 = next(line for line in deck.splitlines() if line.startswith("Vb0 "))
    assert "{vdd}" not in bit0
    assert "Xring vctrl b0 b1 b2 b3 b4 b5 en out vdd_ring 0 ring" in deck


@pytest.mark.parametrize("codes, spans", [((51, 19), (1e-9, 1e-9, 1e-9)), ((51, 64, 51), (1e-9,) * 3)])
def test_a_bad_settling_deck_fails(codes, spans):
    with pytest.raises(ring_tail.TailError):
        ring_tail.settling_deck(codes, 0.3, spans=spans)


# settling file
def test_read_settling():
    data = ring_tail.read_settling(CASES / "tail_settling.txt")
    assert data["i(vring)"] == near([0, -1e-3, -1.2e-3], abs=1e-12)
    assert data["v(out)"][1] == near(0.35)


def test_a_settling_file_without_the_supply_fails():
    with pytest.raises(ring_tail.TailError):
        ring_tail.read_settling(CASES / "wrdata_good.txt")


# the pole at Ntail's gate
def test_mirror_pole(tmp_path):
    folder = budget_folder(tmp_path, ["noise_tail_mirror.txt"] * 2)
    for point in range(2):
        shutil.copy(CASES / "noise_tail_mirror_harmonics.txt", folder / f"noise_{point}_tail_harmonics.raw")
    low, high, pole = ring_tail.mirror_pole(folder)
    # npo reaches the tail through the mirror; nn1, a stage device, is left out
    assert low == near(16.9e-24)
    assert high == near(4e-24)
    assert pole == near(6e9 / np.sqrt(16.9 / 4 - 1))


def test_mirror_pole_without_harmonics_fails(tmp_path):
    with pytest.raises(ring_tail.TailError):
        ring_tail.mirror_pole(budget_folder(tmp_path, ["noise_tail_mirror.txt"] * 2))
