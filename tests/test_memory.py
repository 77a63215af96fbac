import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "memory.py"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import held  # noqa: E402
import memory  # noqa: E402
from modelfit import FitError  # noqa: E402


def test_fit_recovers_each_range():
    figures = memory.measure(CASES / "memory_steps.dat")
    assert figures["gain1"] == pytest.approx(0.998, abs=1e-9)
    assert figures["memory1"] == pytest.approx(0.002, abs=1e-9)
    assert figures["offset1_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["gain2"] == pytest.approx(2.001, abs=1e-9)
    assert figures["memory2"] == pytest.approx(-0.004, abs=1e-9)
    assert figures["offset2_mv"] == pytest.approx(-0.3, abs=1e-6)


def test_record_short_of_a_level_fails():
    with pytest.raises(FitError, match="no held sample"):
        memory.measure(CASES / "memory_short.dat")


@pytest.mark.parametrize("name", ["bad_garbled.dat", "no_such_file.dat"])
def test_unreadable_record_fails(name):
    with pytest.raises(held.WaveError):
        memory.measure(CASES / name)


def test_deck_lasts_as_long_as_the_sequence_needs():
    text = (ROOT / "benches" / "memory_fit.sp").read_text()
    stop = re.search(r"^tran\s+\S+\s+(\S+)u\s", text, re.MULTILINE)
    assert stop and float(stop.group(1)) * 1e-6 == pytest.approx(memory.STOP)


def bench(tmp_path, ngspice_script):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_script)
    fake.chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_folder),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)


def test_failed_simulation_fails_the_bench(tmp_path):
    result = bench(tmp_path, "echo 'Error: no such model'\nexit 1\n")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert result.stdout == ""


def test_simulation_without_a_record_fails_the_bench(tmp_path):
    result = bench(tmp_path, "exit 0\n")
    assert result.returncode != 0
    assert "wave.dat" in result.stderr
    assert result.stdout == ""


def test_bench_needs_its_environment():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "is not set" in result.stderr
