import pytest

import loop
import sim

TOP = """* top
.subckt recolo a b vdd vss
Xone a n1 vdd vss one
Xfilter n1 vss lpf
Xtwo n1 b vdd vss two
.ends
.subckt other a vdd vss
Xthree a vdd vss three
.ends
"""


def test_metered_top_feeds_each_block_through_its_own_source():
    text, meters = loop.metered_top(TOP)
    assert meters == ["one", "two"]
    assert "Xone a n1 vdd_one vss one" in text
    assert "Vmeter_one vdd vdd_one 0" in text
    assert "Xfilter n1 vss lpf" in text
    assert "Xthree a vdd vss three" in text


def test_metered_top_refuses_vdd_out_of_place():
    with pytest.raises(sim.SimulationError):
        loop.metered_top(TOP.replace("Xtwo n1 b vdd vss two", "Xtwo vdd n1 b vss two"))


def test_metered_top_of_the_analog_top():
    text, meters = loop.metered_top(loop.top_text(fitted=False))
    assert {"ring", "pump", "dcc_filter", "bias"} <= set(meters)
    assert "lpf" not in meters
