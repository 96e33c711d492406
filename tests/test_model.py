"""Loop model: parameters, reader, watch and known answers"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
import bench_parameters  # noqa: E402
import run as model_run  # noqa: E402

TT = CASES / "model_tt.txt"


# parameters written for the logic bench
def test_tuning_table_read():
    points, table = bench_parameters.read_tuning(CASES / "model_tuning_three.txt")
    assert points == [0.21, 0.315, 0.42]
    assert sorted(table) == [0, 1, 2]
    assert table[1] == [2.1e9, 2.31e9, 2.415e9]


@pytest.mark.parametrize("name", ["model_tuning_gap.txt", "model_tuning_short_row.txt"])
def test_tuning_table_garbled(name):
    with pytest.raises(ValueError):
        bench_parameters.read_tuning(CASES / name)


def test_tuning_table_missing():
    with pytest.raises(FileNotFoundError):
        bench_parameters.read_tuning(CASES / "no_such_table.txt")


def test_temperature_slope_sign_and_size():
    # 3% slower from -40 to 125 C, hot slow
    cold = bench_parameters.scaled(1e9, -40.0)
    hot = bench_parameters.scaled(1e9, 125.0)
    assert bench_parameters.scaled(1e9, 25.0) == 1e9
    assert cold > 1e9 > hot
    assert (cold - hot) / 1e9 == pytest.approx(0.03, rel=1e-9)


def test_committed_parameters_match_generator():
    points, table = bench_parameters.read_tuning(bench_parameters.TUNING)
    text = bench_parameters.render(points, table, "doc/ring_tuning_tt.txt")
    assert TT.read_text() == text
    assert len(re.findall(r"^ring -?\d+ \d+ ", text, re.MULTILINE)) == 3 * 64


# figure lines
def test_figures_read():
    text = "model: test relock\nrelock_ns = 504.0\nramp_lol_count = 0\n- S i m u l a t i o n\n"
    assert model_run.figures(text) == {"relock_ns": 504.0, "ramp_lol_count": 0.0}


@pytest.mark.parametrize("line", ["relock_ns = abc", "relock_ns = nan", "relock ns = 5"])
def test_figures_garbled(line):
    with pytest.raises(model_run.ModelError):
        model_run.figures(line + "\n")


# the watch behind relock and ramp_settle, on sequences with known answers
def test_watch_known_sequences(tmp_path):
    target = tmp_path / "watch.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "model/recolo_watch.sv"),
                    str(ROOT / "tests/sv/watch_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    found = model_run.figures(output)
    assert found == {
        "longest_second": 48.0,
        "longest_first": 48.0,
        "longest_at_limit": 16.0,
        "settle_phase": 124.0,
        "settle_duty": 200.0,
        "longest_missing": 28.0,
        "missing": 8.0,
        "settle_never": 80.0,
        "lol_count": 2.0,
    }


# the model in Icarus
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    return tmp_path_factory.mktemp("model")


def variant(tmp_path, change):
    path = tmp_path / "params.txt"
    path.write_text(change(TT.read_text()))
    return path


def lock_line(text):
    match = re.search(r"lock_n24: lock flag at \S+ us, code (\d+), vctrl \S+ mV, phase error (\S+) ps", text)
    assert match, text
    return int(match.group(1)), float(match.group(2))


def test_lock_n24_known_answer(folder):
    # code 54 is nearest 6.0 GHz at vmid in the tt table, and the loop rests at the pump's offset
    found, text = model_run.run(TT, "lock_n24", "icarus", folder)
    assert found["lock_n24"] == 1
    assert lock_line(text) == (54, 3.6)


def test_pump_offset_sign(folder, tmp_path):
    params = variant(tmp_path, lambda text: re.sub(r"^pfd_offset\s.*$", "pfd_offset -5e-12", text, flags=re.M))
    found, text = model_run.run(params, "lock_n24", "icarus", folder)
    assert found["lock_n24"] == 1
    assert lock_line(text)[1] == pytest.approx(-5.0, abs=0.01)


def test_zero_temperature_slope_fails(folder, tmp_path):
    def flat(text):
        rows = {}
        for line in text.splitlines():
            fields = line.split()
            if fields[:2] == ["ring", "25"]:
                rows[fields[2]] = fields[3:]
        return re.sub(r"^ring (-40|125) (\d+) .*$",
                      lambda match: f"ring {match.group(1)} {match.group(2)} " + " ".join(rows[match.group(2)]),
                      text, flags=re.M)
    with pytest.raises(model_run.ModelError, match="df/dT of zero"):
        model_run.run(variant(tmp_path, flat), "lock_n24", "icarus", folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^c2\s.*\n", "", text, flags=re.M), "sets no c2"),
    (lambda text: text.replace("c1             3.7e-11", "c1             3.7e-1l"), "is not a number"),
    (lambda text: re.sub(r"^(ring 125 63 \S+ \S+) \S+$", r"\1", text, flags=re.M), "needs a temperature"),
    (lambda text: re.sub(r"^ring 125 63 .*\n", "", text, flags=re.M), "ring rows"),
    (lambda text: text + "icp_n32 1e-4\n", "unknown key"),
])
def test_garbled_parameters_fail(folder, tmp_path, change, message):
    params = variant(tmp_path, change)
    assert params.read_text() != TT.read_text()
    with pytest.raises(model_run.ModelError, match=message):
        model_run.run(params, "lock_n24", "icarus", folder)


def test_missing_parameter_file_fails(folder):
    with pytest.raises(model_run.ModelError):
        model_run.run(CASES / "no_such_parameters.txt", "lock_n24", "icarus", folder)
