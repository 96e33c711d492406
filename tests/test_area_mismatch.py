import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corrector
import sim


@pytest.fixture(autouse=True)
def kit():
    """Each test on IHP SG13G2, and ASAP7 again after it."""
    sim.use_kit("sg13g2")
    yield
    sim.use_kit("asap7")


def leaf(lines, name="leaf"):
    return "\n".join([f".subckt {name} a b c vdd vss", *lines, ".ends"]) + "\n"


LINES = ["XMn1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2",
         "XMn2 y b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pull-down",
         "XMp1 y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
         "XMp2 y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
         "XR1 y c vss rppd w=0.5u l=5u b=0"]


def offsets(text):
    """(name, model, nets, dvt, fu) of every offset device, in the order of the lines."""
    found = []
    for line in text.splitlines():
        match = re.match(r"(X\S+) (\S+ \S+ \S+ \S+) (sg13_lv_[np]mos)_mm .* dvt=(\S+) fu=(\S+)", line)
        if match:
            found.append((match.group(1), match.group(3), match.group(2), float(match.group(4)), float(match.group(5))))
    return found


def test_reordered_renamed_and_swapped_devices_keep_their_offsets():
    print("reordering a leaf's lines, renaming its devices or exchanging source and drain keeps every offset")
    first = offsets(sim.area_mismatch(leaf(LINES), 1, ["leaf"]))
    assert len(first) == 4 and len({row[3] for row in first}) == 4
    shuffled = [LINES[4], LINES[3].replace("XMp2", "XMq"), LINES[1].replace("y b vss", "vss b y"), LINES[0], LINES[2]]
    second = offsets(sim.area_mismatch(leaf(shuffled), 1, ["leaf"]))
    assert sorted(row[3:] for row in first) == sorted(row[3:] for row in second)
    pull_down = [row for row in first if row[0] == "XMn2"][0]
    assert [row for row in second if row[0] == "XMn2"][0][3:] == pull_down[3:]
    assert offsets(sim.area_mismatch(leaf(LINES), 2, ["leaf"])) != first


def test_sigma_follows_the_area_and_the_device_type():
    print("thresholds spread as 3.9 and 2.2 mV um and current factors as 0.5 and 0.33 % um over sqrt(area)")
    lines = [f"XM{index} y g{index} vss vss sg13_lv_nmos w=2u l=0.5u" for index in range(600)]
    lines += [f"XP{index} y g{index} vdd vdd sg13_lv_pmos w=8u l=0.5u" for index in range(600)]
    found = offsets(sim.area_mismatch(leaf(lines), 5, ["leaf"]))
    nmos = np.array([row[3:] for row in found if row[1] == "sg13_lv_nmos"])
    pmos = np.array([row[3:] for row in found if row[1] == "sg13_lv_pmos"])
    assert np.std(nmos[:, 0]) == pytest.approx(3.9e-3 / 1.0, rel=0.1)
    assert np.std(pmos[:, 0]) == pytest.approx(2.2e-3 / 2.0, rel=0.1)
    assert np.std(nmos[:, 1]) == pytest.approx(0.5e-2 / 1.0, rel=0.1)
    assert np.std(pmos[:, 1]) == pytest.approx(0.33e-2 / 2.0, rel=0.1)
    assert abs(np.mean(nmos[:, 1]) - 1) < 1e-3


def test_m_counts_in_the_area():
    print("m=4 draws half the sigma of m=1")
    lines = [f"XM{index} y g{index} vss vss sg13_lv_nmos w=1u l=1u m=4" for index in range(600)]
    found = np.array([row[3] for row in offsets(sim.area_mismatch(leaf(lines), 3, ["leaf"]))])
    assert np.std(found) == pytest.approx(3.9e-3 / 2, rel=0.1)


def test_bad_leaves_fail():
    print("a missing leaf, a device without a size or one already offset fails")
    with pytest.raises(sim.SimulationError):
        sim.area_mismatch(leaf(LINES), 1, ["other"])
    with pytest.raises(sim.SimulationError):
        sim.area_mismatch(leaf(["XM1 y a vss vss sg13_lv_nmos l=0.13u"]), 1, ["leaf"])
    with pytest.raises(sim.SimulationError):
        sim.area_mismatch(leaf(["XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u dvt=0"]), 1, ["leaf"])
    with pytest.raises(sim.SimulationError):
        sim.area_mismatch(leaf(["XM1 y a vss vss sg13_lv_nmos w=1q l=0.13u"]), 1, ["leaf"])


def test_offset_models_take_the_kit_subcircuits():
    print("the offset models are the kit's subcircuits with the offset and factor as parameters")
    text = sim.mismatch_models()
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        body = re.search(rf"^\.subckt {model}_mm .*?^\.ends", text, re.M | re.S).group(0)
        assert body.splitlines()[0].endswith("dvt=0 fu=1")
        assert "delvto=0" not in body and "factuo=1\n" not in body
        assert body.count("delvto=dvt") == body.count("factuo=fu") >= 3


def test_unknown_kit_fails():
    print("a kit the benches do not know fails")
    with pytest.raises(sim.SimulationError):
        sim.use_kit("nokit")


LEAVES = ["dcc_input", "dcc_chain", "outbuf", "dcc_pump", "dcc_filter", "dcc_ota", "dcc_bias"]


def reversed_devices(text):
    """The netlist with the device lines of every subcircuit in reverse order and renamed."""
    out, devices = [], []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line[:1] in "xX" and re.search(r"\ssg13_lv_[np]mos\s", line):
            name, rest = line.split(None, 1)
            devices.append(f"{name}_moved {rest}")
            continue
        if line.lower().startswith(".ends"):
            out += devices[::-1]
            devices = []
        out.append(line)
    return "\n".join(out) + "\n"


def test_every_leaf_keeps_its_offsets_when_reordered():
    print("every SG13G2 leaf, its transistors reversed and renamed, draws the same offsets")
    text = sim.netlist(LEAVES)
    for seed in (1, 2, 3, 4):
        first = offsets(sim.area_mismatch(text, seed, LEAVES))
        second = offsets(sim.area_mismatch(reversed_devices(text), seed, LEAVES))
        assert len(first) > 50
        assert {row[0]: row[3:] for row in first} == {row[0][:-len("_moved")]: row[3:] for row in second}


def test_reordered_leaves_give_the_same_amplifier_offset_and_pump_balance(tmp_path):
    print("the amplifier's offset and the pump's balance under seed 2 at tt, leaves in order and reversed")
    corrector.use_kit("sg13g2")
    try:
        text = sim.netlist(LEAVES)
        found = []
        for label, netlist in (("order", text), ("reversed", reversed_devices(text))):
            cells = sim.area_mismatch(netlist, 2, LEAVES)
            found.append((corrector.ota_offset(tmp_path, cells, 0.45, 0.6, 1.2, f"ota_{label}"),
                          corrector.pump_balance(tmp_path, cells, 1.2, f"pump_{label}")))
            print(f"{label}: amplifier offset {found[-1][0] * 1e3:.4f} mV, pump balance {found[-1][1] * 1e3:.3f} mV")
        assert found[0] == pytest.approx(found[1], rel=0, abs=1e-9)
        nominal = corrector.ota_offset(tmp_path, sim.netlist(LEAVES), 0.45, 0.6, 1.2, "ota_nominal")
        assert abs(found[0][0] - nominal) > 1e-5
    finally:
        corrector.use_kit("asap7")
    assert corrector.FIN == 6.0e9 and corrector.BLOCKS[-1] == "bias"
