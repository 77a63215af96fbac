import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPTS = ("linefit", "settle", "sfdr")

sys.path.insert(0, str(ROOT / "meas"))
import held  # noqa: E402


def run(script, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "meas" / f"{script}.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(script, *args):
    result = run(script, *args)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# held samples

def test_held_samples_read_each_instant():
    wave = held.load(CASES / "timing.dat")
    samples = held.held_samples(wave)
    np.testing.assert_allclose(samples.vin, [0.11, 0.12, 0.13, 0.14, 0.15], atol=1e-12)
    np.testing.assert_allclose(samples.vout, [0.21, 0.22, 0.23, 0.24, 0.25], atol=1e-12)
    np.testing.assert_array_equal(samples.range, [0, 1, 0, 1, 1])
    np.testing.assert_allclose(held.settled_vout(wave, samples.rise), [0.31, 0.32, 0.33, 0.34, 0.35], atol=1e-12)
    np.testing.assert_allclose(samples.fall - samples.rise, 250e-9, atol=1e-15)


def test_held_samples_drop_partial_periods():
    samples = held.held_samples(held.load(CASES / "partial_timing.dat"))
    np.testing.assert_allclose(samples.vin, [0.12, 0.13, 0.14], atol=1e-12)
    np.testing.assert_allclose(samples.vout, [0.22, 0.23, 0.24], atol=1e-12)
    np.testing.assert_array_equal(samples.range, [1, 0, 1])

    # a clock at 1.71 V crosses half its own high level at the middle of each edge
    np.testing.assert_allclose(samples.rise, [600e-9, 1100e-9, 1600e-9], rtol=0, atol=1e-14)
    np.testing.assert_allclose(samples.fall, [850e-9, 1350e-9, 1850e-9], rtol=0, atol=1e-14)


def test_clean_base_of_broken_cases_loads():
    assert len(held.held_samples(held.load(CASES / "wave_good.dat"))) == 12


# line fit

@pytest.mark.parametrize("case, offset1, offset2", [
    ("line_outlier2.dat", 2.05, -0.9),
    ("line_outlier1.dat", 2.1, -0.95),
])
def test_linefit_known_line_and_outlier(case, offset1, offset2):
    values = figures("linefit", CASES / case)
    assert values["err_mv"] == pytest.approx(1.0, abs=1e-4)
    assert values["slope1"] == pytest.approx(1.0, abs=1e-6)
    assert values["slope2"] == pytest.approx(2.0, abs=1e-6)
    assert values["offset1_mv"] == pytest.approx(offset1, abs=1e-4)
    assert values["offset2_mv"] == pytest.approx(offset2, abs=1e-4)


def test_linefit_skip_matters():
    values = figures("linefit", CASES / "line_outlier2.dat", "--skip", "0")
    assert values["err_mv"] > 10


# settling

@pytest.mark.parametrize("case, rise, fall", [
    ("settle_rise.dat", 0.9, 0.5),
    ("settle_fall.dat", 0.7, 1.1),
])
def test_settle_known_errors(case, rise, fall):
    values = figures("settle", CASES / case)
    assert values["err_rise_mv"] == pytest.approx(rise, abs=1e-4)
    assert values["err_fall_mv"] == pytest.approx(fall, abs=1e-4)
    assert values["err_mv"] == pytest.approx(max(rise, fall), abs=1e-4)


def test_settle_reads_range_2_at_gain_2():
    values = figures("settle", CASES / "settle_range2.dat")
    assert values["err_rise_mv"] == pytest.approx(0.9, abs=1e-4)
    assert values["err_fall_mv"] == pytest.approx(0.5, abs=1e-4)


# the old script passed each of these, the first with 0.009 mV
@pytest.mark.parametrize("case", ["settle_tiny.dat", "settle_inverted.dat", "settle_range_wrong.dat"])
def test_settle_rejects_output_that_does_not_follow(case):
    result = run("settle", CASES / case)
    assert result.returncode != 0 and "output step" in result.stderr and not result.stdout


def test_settle_rejects_short_stretch():
    result = run("settle", CASES / "line_outlier2.dat")
    assert result.returncode != 0 and "stretch" in result.stderr and not result.stdout


# spectrum

@pytest.mark.parametrize("case", ["sine_hd3.dat", "sine_hd2.dat"])
def test_sfdr_known_tone(case):
    values = figures("sfdr", CASES / case)
    assert values["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)
    assert values["thd_db"] == pytest.approx(10 * np.log10(1e-6 + 10 ** -6.6), abs=0.01)
    assert values["amp_v"] == pytest.approx(0.55, abs=1e-5)


def test_sfdr_skip_matters():
    assert figures("sfdr", CASES / "sine_hd3.dat", "--skip", "0")["sfdr_dbc"] < 40


def test_sfdr_needs_64_samples():
    result = run("sfdr", CASES / "sine_short.dat")
    assert result.returncode != 0 and "held samples" in result.stderr and not result.stdout


# broken input

BROKEN = {
    "bad_garbled.dat": "not a number",
    "bad_nan.dat": "non-finite",
    "bad_short.dat": "fields",
    "bad_column.dat": "missing column vout",
    "bad_empty.dat": "empty",
    "bad_flatclock.dat": "does not toggle",
    "bad_fewedges.dat": "too few clock edges",
    "missing.dat": "cannot read",
}


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_fails(script, case):
    result = run(script, CASES / case)
    assert result.returncode != 0
    assert BROKEN[case] in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script", SCRIPTS)
def test_default_path_from_signoff_dir(script, tmp_path):
    (tmp_path / "wave.dat").write_text((CASES / "sine_hd3.dat").read_text())
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = run(script, env=environment)
    assert (result.returncode == 0) == (script == "sfdr"), result.stderr

    environment.pop("SIGNOFF_DIR")
    result = run(script, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not result.stdout
