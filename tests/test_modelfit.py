import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))

import held  # noqa: E402
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402


def stage(inputs, gain, memory, offset):
    outputs, previous = [], 0.0
    for value in inputs:
        previous = memory * previous + gain * value + offset
        outputs.append(previous)
    return np.array(outputs)


def test_linear_recovers_gain_memory_and_offset():
    inputs = np.array([0.6, -0.6, 0.6, 0.0, -0.3, 0.45, -0.45, 0.15])
    outputs = stage(inputs, 1.998, 0.25, -2e-3)
    previous = np.concatenate([[0.0], outputs[:-1]])
    gain, memory, offset = modelfit.linear(outputs, previous, inputs)
    assert gain == pytest.approx(1.998, abs=1e-9)
    assert memory == pytest.approx(0.25, abs=1e-9)
    assert offset == pytest.approx(-2e-3, abs=1e-12)


def test_linear_keeps_the_sign_of_the_gain():
    inputs = np.array([0.3, -0.2, 0.1, 0.25, -0.05])
    outputs = stage(inputs, -1.0, 0.0, 0.0)
    previous = np.concatenate([[0.0], outputs[:-1]])
    assert modelfit.linear(outputs, previous, inputs)[0] == pytest.approx(-1.0)


def test_linear_needs_enough_separable_samples():
    with pytest.raises(FitError):
        modelfit.linear([1.0, 2.0, 3.0], [0.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(FitError):
        modelfit.linear([0.1] * 5, [0.1] * 5, [0.1] * 5)


def test_tracking_finds_the_time_constant():
    instants = 250.5e-9 + 500e-9 * np.arange(20, 28) + 0.7e-9
    inputs = modelfit.tracked_sine(0.55, 718.75e3, 9.876e-6, 3e-9, instants)
    assert modelfit.tracking(inputs, 0.55, 718.75e3, 9.876e-6, instants) == pytest.approx(3e-9, abs=2e-12)


def test_tracking_tells_a_lag_from_a_lead():
    instants = 250.5e-9 + 500e-9 * np.arange(8)
    inputs = modelfit.tracked_sine(0.5, 718.75e3, 0.0, 0.0, instants + 2e-9)
    with pytest.raises(FitError):
        modelfit.tracking(inputs, 0.5, 718.75e3, 0.0, instants, upper=1e-9)


def settle_wave(step, rate, tau, final=0.1, start=1e-6):
    time = start + np.linspace(0, 240e-9, 2401)
    t = time - start
    linear = rate * tau
    slewing = abs(step) / rate - tau
    error = np.where(t < slewing, np.sign(step) * (abs(step) - rate * t),
                     np.sign(step) * linear * np.exp(-(t - slewing) / tau))
    return time, final + error


@pytest.mark.parametrize("step", [1.2, -1.2])
def test_settling_recovers_slew_and_tau(step):
    time, vout = settle_wave(step, 40e6, 15e-9)
    rate, tau = modelfit.settling(time, vout, 1e-6, 0.1)
    assert rate == pytest.approx(40e6, rel=0.01)
    assert tau == pytest.approx(15e-9, rel=0.01)


def test_settling_refuses_a_flat_output():
    time = np.linspace(0, 240e-9, 100)
    with pytest.raises(FitError):
        modelfit.settling(time, np.full(100, 0.3), 0.0, 0.3)


def test_settling_time_matches_the_waveform():
    time, vout = settle_wave(1.2, 40e6, 15e-9, final=0.0, start=0.0)
    expected = modelfit.settling_time(1.2, 40e6, 15e-9)
    first_inside = time[np.nonzero(np.abs(vout) <= modelfit.SETTLED_V)[0][0]]
    assert first_inside == pytest.approx(expected, abs=0.2e-9)
    assert modelfit.settling_time(0.5e-3, 40e6, 15e-9) == 0.0


def test_recovery_fits_the_share_of_the_overdrive():
    overdrives = np.array([0.15, -0.15, 0.3, -0.3])
    assert modelfit.recovery(0.33 * overdrives, overdrives) == pytest.approx(0.33)
    assert modelfit.recovery(-0.33 * overdrives, overdrives) == pytest.approx(-0.33)
    with pytest.raises(FitError):
        modelfit.recovery([], [])


@pytest.mark.parametrize("errors, count", [
    ([0.5e-3, 0.2e-3, 0.1e-3], 1),
    ([48e-3, 0.1e-3, -0.1e-3], 2),
    ([-48e-3, 0.1e-3, 0.1e-3], 2),
    ([5e-3, 3e-3, 0.5e-3, 0.2e-3], 3),
    ([5e-3, 0.5e-3, 2e-3, 0.2e-3], 4),
    ([5e-3, 5e-3, 5e-3], 4),
])
def test_recovery_count(errors, count):
    assert modelfit.recovery_count(errors) == count


def test_recovery_count_needs_samples():
    with pytest.raises(FitError):
        modelfit.recovery_count([])


def test_clock_delays():
    time = np.linspace(0, 2e-6, 200001)
    clock = ((time - 250e-9) % 500e-9 < 250e-9) & (time >= 250e-9)
    phase = ((time - 253e-9) % 500e-9 < 240e-9) & (time >= 253e-9)
    rises = held.crossings(time, clock.astype(float), 0.5, rising=True)
    later = held.crossings(time, phase.astype(float), 0.5, rising=True)
    assert modelfit.mean_delay(rises, later, 20e-9) == pytest.approx(3e-9, abs=2e-11)
    with pytest.raises(FitError):
        modelfit.mean_delay(rises, later, 1e-9)


def test_rms():
    assert modelfit.rms([3e-3, -4e-3, 0.0, math.sqrt(2) * 1e-3]) == pytest.approx(math.sqrt(27e-6 / 4))
    with pytest.raises(FitError):
        modelfit.rms([])
