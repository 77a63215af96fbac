import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def kit():
    return Path(os.environ["PDK_ROOT"]) / logic.KIT


@pytest.mark.parametrize("text, value", [
    ("failures = 0\n", 0),
    ("cases 4\nFAIL 5 ns, toy: late\nfailures = 12\n", 12),
    ("unknown_outputs = 3", 3),
])
def test_count_reads_the_printed_figure(text, value):
    name = text.strip().splitlines()[-1].split(" =")[0]
    assert logic.count(text, name) == value


@pytest.mark.parametrize("text", [
    "",
    "cases 4\n",
    "failures = 1x\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 2\nfailures = 2\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.count(text, "failures")


def test_simulation_gives_its_count(tmp_path):
    assert logic.simulate(tmp_path, "logic_counts", "failures", ["tests/cases/logic_counts.sv"], kit()) == 3
    assert (tmp_path / "logic_counts.log").is_file()


@pytest.mark.parametrize("top, message", [
    ("logic_silent", "found 0"),
    ("logic_fatal", "vvp failed"),
    ("logic_broken", "iverilog failed"),
])
def test_bad_simulation_fails(tmp_path, top, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.simulate(tmp_path, top, "failures", [f"tests/cases/{top}.sv"], kit())


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_no_kit_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "missing kit model" in result.stderr
    assert result.stdout == ""
