from pathlib import Path

import pytest

import sim

CASES = Path(__file__).resolve().parent / "cases"


def test_wrdata_columns():
    data = sim.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(fb)", "v(ref)"]
    assert data["v(ref)"][2] == pytest.approx(0.5)


def test_wrdata_short_row_raises():
    with pytest.raises((sim.SimulationError, ValueError)):
        sim.read_wrdata(CASES / "wrdata_short_row.txt")


def test_wrdata_missing_raises(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(tmp_path / "none.txt")


def test_cost_needs_statistics():
    with pytest.raises(sim.SimulationError):
        sim.cost("Total elapsed time (seconds) = 1.2\n")


def test_measures_reads_figures():
    assert sim.measures("t1                  =  1.155946e-09\n")["t1"] == pytest.approx(1.155946e-9)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-21: trouble with node",
    "tran simulation(s) aborted",
    "Error: no such vector v(fb)",
])
def test_fatal_lines(line):
    assert sim.FATAL.search("Circuit: x\n" + line + "\n")


def test_raw_last_point_to_state():
    vectors = sim.read_raw(CASES / "raw_ascii.txt")
    assert vectors["xdut.vctrl"][-1] == pytest.approx(0.3375)
    lines = sim.state(vectors, skip={"xdut.xring.n1"}).splitlines()
    assert lines == [".ic v(xdut.vctrl)=0.3375"]


def test_raw_cut_short_raises():
    with pytest.raises(sim.SimulationError):
        sim.read_raw(CASES / "raw_ascii_cut.txt")


def test_raw_missing_raises(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_raw(tmp_path / "none.raw")
