"""Ring tuning search and parsing"""

import pytest

import ring_tuning
import sim

F0 = 2.0e9
STEP = 0.03
GAIN = 2.0
VMID = ring_tuning.window_volts()[1]


def stand_in(code, vctrl):
    return F0 * (1 + STEP * code) * (1 + GAIN * (vctrl - VMID))


class Probe:
    def __init__(self, function=stand_in):
        self.function = function
        self.calls = 0

    def __call__(self, points):
        self.calls += 1
        return [self.function(code, vctrl) for code, vctrl in points]


def between(code, share):
    """A target share of the way from code to code + 1 at vmid."""
    low, high = stand_in(code, VMID), stand_in(code + 1, VMID)
    return low + share * (high - low)


# band search
@pytest.mark.parametrize("code", [0, 17, 40, 62])
def test_band_nearer_below(code):
    probe = Probe()
    assert ring_tuning.band_for(between(code, 0.3), VMID, "unused", probe=probe) == code
    assert probe.calls <= 8


@pytest.mark.parametrize("code", [0, 17, 40, 62])
def test_band_nearer_above(code):
    assert ring_tuning.band_for(between(code, 0.7), VMID, "unused", probe=Probe()) == code + 1


def test_band_exact():
    assert ring_tuning.band_for(stand_in(33, VMID), VMID, "unused", probe=Probe()) == 33


def test_band_outside_gives_end_code():
    assert ring_tuning.band_for(0.5 * F0, VMID, "unused", probe=Probe()) == 0
    assert ring_tuning.band_for(stand_in(63, VMID) * 1.5, VMID, "unused", probe=Probe()) == 63


def test_band_falling_raises():
    falling = Probe(lambda code, vctrl: stand_in(63 - code, vctrl))
    with pytest.raises(ring_tuning.TuningError):
        ring_tuning.band_for(stand_in(20, VMID), VMID, "unused", probe=falling)


# frequency list
def test_frequency_in_any_order():
    values = ring_tuning.frequency([40, 3, 20], VMID, "unused", probe=Probe())
    assert values == pytest.approx([stand_in(code, VMID) for code in (40, 3, 20)])


def test_frequency_not_rising_raises():
    dip = Probe(lambda code, vctrl: stand_in(code - 2 if code == 32 else code, vctrl))
    with pytest.raises(ring_tuning.TuningError):
        ring_tuning.frequency([30, 31, 32, 33], VMID, "unused", probe=dip)


# vctrl search
@pytest.mark.parametrize("code", [5, 50])
def test_vctrl_and_gain(code):
    target = stand_in(code, VMID + 0.037)
    probe = Probe()
    vctrl, gain = ring_tuning.vctrl_for(target, code, "unused", probe=probe)
    assert vctrl == pytest.approx(VMID + 0.037, abs=1e-6)
    assert gain == pytest.approx(F0 * (1 + STEP * code) * GAIN, rel=1e-6)
    assert probe.calls <= 4


def test_vctrl_curved():
    def curved(code, vctrl):
        return F0 * (1 + 3 * (vctrl - 0.2) ** 2)
    target = curved(0, 0.35)
    vctrl, gain = ring_tuning.vctrl_for(target, 0, "unused", probe=Probe(curved))
    assert vctrl == pytest.approx(0.35, abs=2e-4)
    assert gain == pytest.approx(F0 * 6 * 0.15, rel=0.02)


def test_vctrl_outside_window_raises():
    with pytest.raises(ring_tuning.TuningError):
        ring_tuning.vctrl_for(stand_in(10, VMID) * 1.5, 10, "unused", probe=Probe())


def test_vctrl_falling_raises():
    falling = Probe(lambda code, vctrl: stand_in(code, 2 * VMID - vctrl))
    with pytest.raises(ring_tuning.TuningError):
        ring_tuning.vctrl_for(stand_in(10, VMID), 10, "unused", probe=falling)


# deck and log
def test_deck_drives_the_code():
    body, segments = ring_tuning.build([(0, 0.3), (5, 0.3)])
    line = next(text for text in body.splitlines() if text.startswith("Vb2 "))
    # the kit inverter flips each level, so a set bit is driven low
    assert line.split("pwl(")[1].split()[1] == "{vdd}"
    assert line.split("pwl(")[1].split()[5] == "0"
    assert len(segments) == 2 and segments[0][2] == segments[1][0]


def fake_log(segments, periods, drop=None, garble=None, lead=7e-12):
    lines = []
    for index, ((_, start, _), period) in enumerate(zip(segments, periods)):
        first = start + lead
        half = ring_tuning.CYCLES // 2
        values = {"ta": first, "tc": first + half * period, "tb": first + ring_tuning.CYCLES * period}
        for name, value in values.items():
            key = f"{name}{index}"
            if key == drop:
                continue
            text = "nan" if key == garble else f"{value:.9e}"
            lines.append(f"{key:<20}=  {text}")
    lines.append(f"tend                =  {segments[-1][2] - 2 * ring_tuning.MAX_STEP:.9e}")
    return "\n".join(lines) + "\n"


def test_parse_reads_the_frequency():
    _, segments = ring_tuning.build([(63, 0.3), (10, 0.3)])
    values = ring_tuning.parse(fake_log(segments, [125e-12, 250e-12]), segments)
    assert values == pytest.approx([8.0e9, 4.0e9], rel=1e-6)


@pytest.mark.parametrize("drop", ["ta1", "tc0", "tb1", "tend"])
def test_parse_missing_raises(drop):
    _, segments = ring_tuning.build([(63, 0.3), (10, 0.3)])
    log = fake_log(segments, [125e-12, 250e-12], drop=drop)
    if drop == "tend":
        log = "\n".join(line for line in log.splitlines() if not line.startswith("tend"))
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(log, segments)


def test_parse_garbled_raises():
    _, segments = ring_tuning.build([(63, 0.3), (10, 0.3)])
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(fake_log(segments, [125e-12, 250e-12], garble="tb0"), segments)


def test_parse_overrun_raises():
    _, segments = ring_tuning.build([(63, 0.3)])
    slow = 2 * (segments[0][2] - segments[0][1]) / ring_tuning.CYCLES
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(fake_log(segments, [slow]), segments)


def test_parse_unsettled_raises():
    _, segments = ring_tuning.build([(63, 0.3)])
    log = fake_log(segments, [125e-12]).replace(
        f"{segments[0][1] + 7e-12 + 2 * 125e-12:.9e}", f"{segments[0][1] + 7e-12 + 2 * 110e-12:.9e}")
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(log, segments)


@pytest.mark.parametrize("late, fails", [(126.6e-12, True), (123.4e-12, True), (126.0e-12, False), (124.0e-12, False)])
def test_parse_settled_threshold_in_both_directions(late, fails):
    # the second half's period 1.28% off in either direction fails; 0.8% passes
    _, segments = ring_tuning.build([(63, 0.3)])
    first = segments[0][1] + 7e-12
    half = ring_tuning.CYCLES // 2
    log = fake_log(segments, [125e-12]).replace(
        f"{first + ring_tuning.CYCLES * 125e-12:.9e}", f"{first + half * 125e-12 + half * late:.9e}")
    if fails:
        with pytest.raises(sim.SimulationError, match="still moving"):
            ring_tuning.parse(log, segments)
    else:
        assert ring_tuning.parse(log, segments)[0] == pytest.approx(4 / (half * 125e-12 + half * late), rel=1e-6)


def test_parse_takes_a_crossing_interpolated_just_before_td():
    _, segments = ring_tuning.build([(63, 0.3)])
    early = fake_log(segments, [125e-12], lead=-0.45e-12)
    assert ring_tuning.parse(early, segments) == pytest.approx([8.0e9], rel=1e-6)
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(fake_log(segments, [125e-12], lead=-3 * ring_tuning.MAX_STEP), segments)


def test_parse_allows_the_runs_own_step_before_td():
    # runs at 2 ps steps interpolated a first crossing 1.4 ps (ss) and 2.1 ps (ff) before td
    _, segments = ring_tuning.build([(63, 0.3)], max_step=2e-12)
    early = fake_log(segments, [125e-12], lead=-2.1e-12)
    assert ring_tuning.parse(early, segments, max_step=2e-12) == pytest.approx([8.0e9], rel=1e-6)
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(early, segments, max_step=1e-12)
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(fake_log(segments, [125e-12], lead=-4.5e-12), segments, max_step=2e-12)


def test_deck_drives_vctrl_through_a_resistance():
    body, _ = ring_tuning.build([(5, 0.3), (5, 0.4)])
    lines = body.splitlines()
    assert any(line.startswith("Vctrl vctrl_in 0 pwl(") for line in lines)
    assert any(line.split()[:3] == ["Rctrl", "vctrl_in", "vctrl"] for line in lines)
    assert not any(line.split()[:2] in (["Vctrl", "vctrl"], ["Vcon", "vcon"]) for line in lines)


def test_parse_ended_early_raises():
    _, segments = ring_tuning.build([(63, 0.3)])
    log = fake_log(segments, [125e-12]).replace("tend", "tend_old") + f"tend = {segments[0][2] / 2:.6e}\n"
    with pytest.raises(sim.SimulationError):
        ring_tuning.parse(log, segments)


@pytest.mark.parametrize("settle_cycles", [0.0, 1.0])
def test_schedule_reads_after_the_tail_has_settled(settle_cycles):
    # the first point 4 ns after en has risen, every later one 4 ns after its own step
    segments = ring_tuning.schedule([(63, 0.3), (10, 0.3), (40, 0.35)], settle_cycles=settle_cycles)
    en_high = ring_tuning.EN_RISE + ring_tuning.EDGE
    assert segments[0][1] >= en_high + 4e-9 - 1e-15
    for (begin, measure_from, _), (_, _, end_before) in zip(segments[1:], segments[:-1]):
        assert begin == end_before
        assert measure_from - begin >= 4e-9 - 1e-15
    # a settle shorter than the tail's still waits for the tail after the enable
    short = ring_tuning.schedule([(63, 0.3)], settle=0.5e-9)
    assert short[0][1] >= en_high + 4e-9 - 1e-15
