"""The logic lints clean in Verilator and synthesises in Yosys"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    if not shutil.which(name):
        pytest.fail(f"{name} is not on PATH")
    return name


def test_lint_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "recolo_logic", *RTL],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_synthesis_has_flops_and_no_latch(tmp_path):
    script = f"read_slang {' '.join(RTL)} --top recolo_logic; synth -top recolo_logic; stat"
    result = subprocess.run([tool("yosys"), "-q", "-p", script, "-l", str(tmp_path / "synth.log")],
                            capture_output=True, text=True)
    log = (tmp_path / "synth.log").read_text()
    assert result.returncode == 0, result.stderr
    assert "$_DLATCH" not in log and "Latch inferred" not in log
    statistics = log.rsplit("Printing statistics", 1)[-1]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*_\s*$", statistics, re.MULTILINE))
    assert 150 < flops < 250
