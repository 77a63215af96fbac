"""Parameters of the stage's real-number model from held samples and waveforms of the transistors."""

import math

import numpy as np
from scipy.optimize import minimize_scalar

SETTLED_V = 1.2e-3


class FitError(Exception):
    pass


def mean_delay(edges, later, limit):
    """Mean delay from each edge to the first crossing of later within limit after it."""
    delays = []
    for edge in edges:
        following = later[(later >= edge) & (later < edge + limit)]
        if following.size:
            delays.append(following[0] - edge)
    if not delays:
        raise FitError("no phase edge follows a clock edge")
    return float(np.mean(delays))


def linear(outputs, previous, inputs):
    """Least-squares gain, memory and offset of outputs = memory * previous + gain * inputs + offset."""
    outputs, previous, inputs = (np.asarray(x, dtype=float) for x in (outputs, previous, inputs))
    if outputs.size < 4:
        raise FitError(f"{outputs.size} samples for three parameters, at least 4 needed")
    basis = np.column_stack([inputs, previous, np.ones_like(inputs)])
    if np.linalg.matrix_rank(basis) < 3:
        raise FitError("the samples do not separate gain, memory and offset")
    (gain, memory, offset), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    return float(gain), float(memory), float(offset)


def tracked_sine(amplitude, frequency, start, tau, times):
    """Steady-state response of a first-order tracking network of time constant tau to a sine from start."""
    omega = 2 * math.pi * frequency
    return (amplitude / math.hypot(1, omega * tau)
            * np.sin(omega * (np.asarray(times) - start) - math.atan(omega * tau)))


def tracking(inputs, amplitude, frequency, start, instants, upper=50e-9):
    """Time constant of the input tracking from the inputs that the samples carry."""
    inputs = np.asarray(inputs, dtype=float)

    def cost(tau):
        return float(np.sum((inputs - tracked_sine(amplitude, frequency, start, tau, instants)) ** 2))

    result = minimize_scalar(cost, bounds=(0.0, upper), method="bounded", options={"xatol": 1e-13})
    if not result.success:
        raise FitError("the tracking fit did not converge")
    if result.x > 0.99 * upper:
        raise FitError(f"the tracking time constant runs into its bound of {upper * 1e9:.0f} ns")

    # at zero lag, a later instant that fits better means the samples lead the input
    if result.x < 1e-12:
        later = np.sum((inputs - tracked_sine(amplitude, frequency, start, 0.0, np.asarray(instants) + 1e-10)) ** 2)
        if later < cost(0.0):
            raise FitError("the samples lead the input")
    return float(result.x)


def settling(time, vout, start, final, low=2e-3, high=20e-3):
    """Slew rate and time constant of one hold phase from its start, toward its held value."""
    time = np.asarray(time, dtype=float) - start
    error = np.asarray(vout, dtype=float) - final
    keep = time >= 0
    time, error = time[keep], error[keep]
    step = error[0]
    if abs(step) < 10 * high:
        raise FitError(f"a step of {abs(step) * 1e3:.1f} mV is too small to fit settling")

    # time constant from the tail, where the error falls through one decade
    size = np.abs(error)
    above = np.nonzero(size > high)[0]
    if not above.size or above[-1] + 1 >= size.size:
        raise FitError("the output never comes within the upper band")
    tail = slice(above[-1] + 1, None)
    inside = (size[tail] > low) & (size[tail] <= high)
    if np.count_nonzero(inside) < 3:
        raise FitError("too few points between the bands of the tail")
    t_tail = time[tail][inside]
    slope, _ = np.polyfit(t_tail, np.log(size[tail][inside]), 1)
    if slope >= 0:
        raise FitError("the tail does not decay")
    tau = -1 / slope

    # slew rate over the middle of the step's first half
    moved = np.abs(step - error) / abs(step)
    first = np.nonzero(moved >= 0.1)[0]
    second = np.nonzero(moved >= 0.4)[0]
    if not first.size or not second.size or time[second[0]] <= time[first[0]]:
        raise FitError("the step does not slew")
    rate = 0.3 * abs(step) / (time[second[0]] - time[first[0]])
    return float(rate), float(tau)


def settling_time(step, rate, tau):
    """Time for a step to come within 1.2 mV under slew then a single pole, as the model computes it."""
    size = abs(step)
    if size <= SETTLED_V:
        return 0.0
    if size > rate * tau:
        return size / rate - tau + tau * math.log(rate * tau / SETTLED_V)
    return tau * math.log(size / SETTLED_V)


def recovery(outputs, overdrives):
    """Share of an overdrive left in the next sample, by least squares through zero."""
    outputs, overdrives = np.asarray(outputs, dtype=float), np.asarray(overdrives, dtype=float)
    if not overdrives.size or np.all(overdrives == 0):
        raise FitError("no overdrive to fit recovery on")
    return float(np.dot(outputs, overdrives) / np.dot(overdrives, overdrives))


def recovery_count(errors, band=SETTLED_V):
    """Samples after an over-range one up to the first that stays within band to the end."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if not errors.size:
        raise FitError("no sample after the over-range one")
    outside = np.nonzero(errors > band)[0]
    if not outside.size:
        return 1
    if outside[-1] + 1 >= errors.size:
        return errors.size + 1
    return int(outside[-1]) + 2


def rms(values):
    values = np.asarray(values, dtype=float)
    if not values.size:
        raise FitError("no samples to compare")
    return float(np.sqrt(np.mean(values ** 2)))
