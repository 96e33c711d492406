import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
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
    assert sim.measures("t1                  =  1.155946e-09\n")["t1"] == pytest.approx(1.155946e-9, rel=1e-9, abs=0)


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


def _offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def _cell(count, name="block"):
    lines = [f".subckt {name} a b"]
    lines += [f"N{index} a b 0 0 nmos_lvt l=20n nfin=2 ; device {index}" for index in range(count)]
    return "\n".join(lines + ["R1 a b 1k", ".ends"]) + "\n"


def test_mismatch_draws_the_given_sigma():
    offsets = _offsets(sim.mismatch(_cell(2000), 3, 0.010, ["block"]))
    assert len(offsets) == 2000
    assert np.std(offsets) == pytest.approx(0.010, rel=0.08)
    assert abs(np.mean(offsets)) < 0.001


def test_mismatch_repeats_by_seed_and_keeps_each_device():
    text = _cell(20)
    first = _offsets(sim.mismatch(text, 1, 0.01, ["block"]))
    assert first == _offsets(sim.mismatch(text, 1, 0.01, ["block"]))
    assert first != _offsets(sim.mismatch(text, 2, 0.01, ["block"]))
    assert first == _offsets(sim.mismatch(_cell(30), 1, 0.01, ["block"]))[:20]


def test_mismatch_touches_only_the_named_cells_and_keeps_comments():
    text = sim.mismatch(_cell(3) + _cell(3, "other"), 1, 0.01, ["block"])
    assert len(_offsets(text)) == 3
    assert "; device 2" in text
    assert "R1 a b 1k" in text


def test_mismatch_joins_continuation_lines():
    text = ".subckt block a b\nN1 a b 0 0 nmos_lvt\n+ l=20n nfin=2\n.ends\n"
    assert re.search(r"nfin=2 delvtrand=", sim.mismatch(text, 1, 0.01, ["block"]))


def test_mismatch_refuses_bad_input():
    with pytest.raises(sim.SimulationError):
        sim.mismatch(_cell(3), 1, 0.01, ["missing"])
    with pytest.raises(sim.SimulationError):
        sim.mismatch(_cell(3), 1, 0.0, ["block"])
    with pytest.raises(sim.SimulationError):
        sim.mismatch(sim.mismatch(_cell(3), 1, 0.01, ["block"]), 2, 0.01, ["block"])


def test_filter_node_either_order():
    lpf = ".subckt lpf vctrl vss\nR1 vctrl mid 2k\nC1 mid vss 37p\n.ends\n"
    assert sim.filter_node(lpf) == "mid"
    assert sim.filter_node(lpf.replace("R1 vctrl mid", "R1 inner VCTRL")) == "inner"


def test_filter_node_without_a_resistor_fails():
    with pytest.raises(sim.SimulationError):
        sim.filter_node(".subckt lpf vctrl vss\nC1 vctrl vss 37p\n.ends\n")
    with pytest.raises(sim.SimulationError, match="no lpf"):
        sim.filter_node(".subckt pump a b\n.ends\n")


def _peak_holders(workers, hold_s):
    """Most slots held at once by workers that each take one slot for hold_s."""
    lock, state = threading.Lock(), {"now": 0, "peak": 0}

    def work():
        with sim.slot():
            with lock:
                state["now"] += 1
                state["peak"] = max(state["peak"], state["now"])
            time.sleep(hold_s)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return state["peak"]


def test_slots_cap_runs_at_once(tmp_path, monkeypatch):
    monkeypatch.setenv("RECOLO_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("RECOLO_NGSPICE_SLOTS", "3")
    assert _peak_holders(9, 0.3) == 3
    monkeypatch.setenv("RECOLO_NGSPICE_SLOTS", "1")
    assert _peak_holders(4, 0.1) == 1


def test_slots_span_processes_and_free_on_kill(tmp_path, monkeypatch):
    monkeypatch.setenv("RECOLO_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("RECOLO_NGSPICE_SLOTS", "1")
    holder = subprocess.Popen(
        [sys.executable, "-c", "import sim, time\nwith sim.slot():\n    print('held', flush=True)\n    time.sleep(60)"],
        cwd=Path(sim.__file__).parent, stdout=subprocess.PIPE, text=True,
        env={**os.environ, "PYTHONPATH": str(Path(sim.__file__).parent)})
    assert holder.stdout.readline().strip() == "held"
    start = time.monotonic()
    got = threading.Event()

    def take():
        with sim.slot():
            got.set()

    thread = threading.Thread(target=take, daemon=True)
    thread.start()
    assert not got.wait(0.5)            # the other process holds the only slot
    holder.kill()
    holder.wait()
    assert got.wait(5)                  # the kernel freed it with the holder
    assert time.monotonic() - start < 6


@pytest.mark.parametrize("text", ["0", "-2", "eight", "2.5"])
def test_slot_count_refuses_garbled_setting(monkeypatch, text):
    monkeypatch.setenv("RECOLO_NGSPICE_SLOTS", text)
    with pytest.raises(sim.SimulationError):
        sim.slot_count()


def test_slot_count_defaults_to_cores(monkeypatch):
    monkeypatch.delenv("RECOLO_NGSPICE_SLOTS", raising=False)
    assert sim.slot_count() == len(os.sched_getaffinity(0))


def test_wide_holder_counts_its_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("RECOLO_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("RECOLO_NGSPICE_SLOTS", "3")
    lock, state = threading.Lock(), {"now": 0, "peak": 0, "sizes": []}

    def work(count):
        with sim.slot(count) as taken:
            with lock:
                state["sizes"].append(len(set(taken)))
                state["now"] += count
                state["peak"] = max(state["peak"], state["now"])
            time.sleep(0.2)
            with lock:
                state["now"] -= count

    threads = [threading.Thread(target=work, args=(count,)) for count in (2, 1, 2, 1, 1, 2, 1)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert not any(thread.is_alive() for thread in threads)   # two wide holders never deadlock
    # How many overlap depends on the scheduler (a loaded CI machine saw a peak of 2); the
    # pool's bound does not, and the test below shows a wide holder leaves its rest free.
    assert 1 <= state["peak"] <= 3
    assert sorted(state["sizes"]) == [1, 1, 1, 1, 2, 2, 2]


def test_wide_holder_leaves_the_rest_free(tmp_path, monkeypatch):
    monkeypatch.setenv("RECOLO_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("RECOLO_NGSPICE_SLOTS", "3")
    got, release = threading.Event(), threading.Event()
    fourth = threading.Event()

    def narrow(flag, wait):
        with sim.slot(1):
            flag.set()
            wait.wait(10)

    with sim.slot(2) as taken:
        assert len(set(taken)) == 2
        third = threading.Thread(target=narrow, args=(got, release))
        third.start()
        assert got.wait(10)                       # the third slot is free beside a wide holder
        done = threading.Event()
        done.set()
        extra = threading.Thread(target=narrow, args=(fourth, done))
        extra.start()
        assert not fourth.wait(0.5)               # and a fourth run waits: the pool is full
        release.set()
        third.join(10)
    assert fourth.wait(10)                        # it runs once slots come free
    extra.join(10)
    assert not extra.is_alive() and not third.is_alive()
