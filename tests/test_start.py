import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "start.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(name):
    result = run(CASES / name)
    assert result.returncode == 0, result.stderr
    return {key: float(value) for key, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("name", ["start_vcmx_last.dat", "start_vbp_last.dat"])
def test_last_line_sets_the_settling_time(name):
    values = figures(name)
    assert values["settle_us"] == pytest.approx(3.505, abs=1e-4)
    assert values["ready_us"] == pytest.approx(2.005, abs=1e-4)
    assert values["early_ready"] == 2


def test_ready_after_valid_samples_is_not_early():
    values = figures("start_ready_late.dat")
    assert values["settle_us"] == pytest.approx(2.505, abs=1e-4)
    assert values["ready_us"] == pytest.approx(3.505, abs=1e-4)
    assert values["early_ready"] == 0


def test_valid_sample_threshold():
    assert figures("start_near_1mv.dat")["early_ready"] == 0
    assert figures("start_near_2mv.dat")["early_ready"] == 2


@pytest.mark.parametrize("name, message", [
    ("start_no_ready.dat", "ready never rose"),
    ("start_moving.dat", "still moving"),
    ("start_missing_column.dat", "missing column vbcm"),
    ("start_garbled.dat", "not numeric"),
    ("start_absent.dat", "cannot read"),
])
def test_bad_records_fail(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_no_path_and_no_run_folder_fails():
    result = run(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
