import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "meas"))
import overrange  # noqa: E402


def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "overrange.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# recovery count

@pytest.mark.parametrize("errors, count", [
    ([0.0, 0.0, 0.0], 1),
    ([1.2e-3, -1.2e-3, 0.0], 1),
    ([1.3e-3, 0.0, 0.0], 2),
    ([-5e-3, 2e-3, 0.0, 0.0], 3),
    ([-5e-3, 0.0, 1.3e-3, 0.0], 4),
    ([0.1, 0.1, 0.1, 0.1], 5),
])
def test_recovery_count(errors, count):
    assert overrange.recovery(0.3 + np.array(errors), 0.3) == count


# known records

def test_range1_known_figures():
    values = figures(CASES / "overrange_range1.dat")
    assert values["recover_pos"] == 2
    assert values["recover_neg"] == 3
    assert values["recover_samples"] == 3
    assert values["first_error_pos_mv"] == pytest.approx(39.8, abs=1e-6)
    assert values["first_error_neg_mv"] == pytest.approx(-30.2, abs=1e-6)
    assert values["first_error_mv"] == pytest.approx(39.8, abs=1e-6)
    assert values["overrange_pos_mv"] == pytest.approx(799.3, abs=1e-6)
    assert values["overrange_neg_mv"] == pytest.approx(-750.7, abs=1e-6)
    assert values["midscale_mv"] == pytest.approx(0.7, abs=1e-6)
    assert values["drift_mv"] == pytest.approx(0.2, abs=1e-6)


def test_range2_negative_first():
    values = figures(CASES / "overrange_range2.dat")
    assert values["recover_neg"] == 1
    assert values["recover_pos"] == 5
    assert values["recover_samples"] == 5
    assert values["first_error_neg_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert values["first_error_mv"] == pytest.approx(11.8, abs=1e-6)
    assert values["overrange_neg_mv"] == pytest.approx(-850.7, abs=1e-6)
    assert values["overrange_pos_mv"] == pytest.approx(879.3, abs=1e-6)


def test_output_that_never_returns_fails_the_limit():
    values = figures(CASES / "overrange_stuck.dat")
    assert values["recover_pos"] == 6
    assert values["recover_neg"] == 2
    assert values["recover_samples"] == 6


def test_skip_leaves_the_figures():
    assert figures(CASES / "overrange_range1.dat", "--skip", "0") == figures(CASES / "overrange_range1.dat")


# the old script counted one sample of recovery here, against the end of the record
def test_output_left_off_after_over_range_fails():
    result = run(CASES / "overrange_offset.dat")
    assert result.returncode != 0 and "4.8 mV off" in result.stderr and not result.stdout


# broken input

BROKEN = {
    "overrange_moving.dat": "still moving",
    "overrange_offset.dat": "off the mid-scale output before",
    "overrange_one_sign.dat": "0 negative over-range samples",
    "overrange_in_range.dat": "neither mid-scale nor over-range",
    "overrange_short.dat": "at least 4 needed",
    "overrange_first.dat": "no mid-scale sample before",
    "overrange_garbled.dat": "not a number",
    "bad_nan.dat": "non-finite",
    "bad_short.dat": "fields",
    "bad_column.dat": "missing column vout",
    "bad_empty.dat": "empty",
    "bad_flatclock.dat": "does not toggle",
    "bad_fewedges.dat": "too few clock edges",
    "overrange_absent.dat": "cannot read",
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert BROKEN[case] in result.stderr
    assert result.stdout == ""


def test_default_path_from_signoff_dir(tmp_path):
    (tmp_path / "wave.dat").write_text((CASES / "overrange_range1.dat").read_text())
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = run(env=environment)
    assert result.returncode == 0, result.stderr
    assert "recover_samples = 3" in result.stdout

    environment.pop("SIGNOFF_DIR")
    result = run(env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not result.stdout
