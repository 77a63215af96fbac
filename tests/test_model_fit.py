import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import model  # noqa: E402
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402

VDD = 1.8
EDGE = 0.2e-9

# known parameters, with memory terms of opposite sign and different size in the two ranges
KNOWN = {
    "GAIN1": 0.9995, "MEMORY1": 0.0012, "OFFSET1_MV": 0.4,
    "GAIN2": 2.0011, "MEMORY2": -0.0031, "OFFSET2_MV": -1.1,
    "TRACK1_NS": 3.5, "TRACK2_NS": 4.2, "TAU1_NS": 12.0, "TAU2_NS": 18.0, "SLEW_V_PER_US": 30.0,
    "APERTURE_NS": 0.28, "HOLD_START_NS": 3.9, "SAMPLE_START_NS": 6.5, "WAKE_NS": 1258.8,
    "SWING_V": 1.15, "RECOVERY": 0.3,
}
ENABLE = 200.5e-9

# range 1 first: the blocks of the fit sequence in the other order
RANGE2_BODY = [entry for entry in model.FIT_SEQUENCE if entry[0] == 1][6:]
RANGE1_BODY = [entry for entry in model.FIT_SEQUENCE if entry[0] == 0][2:]
RANGE1_FIRST = [(0, "idle", 0.0)] * 6 + RANGE1_BODY + [(1, "idle", 0.0), (1, "level", 0.0)] + RANGE2_BODY


def held_values(sequence, known):
    """Held output of each sample from the stage equation, with tracking, clipping and recovery."""
    _, _, tones = model.stimulus(sequence)
    outputs, previous, carry = [], 0.0, 0.0
    for k, (pin, kind, level) in enumerate(sequence):
        suffix = str(pin + 1)
        gain, memory = known["GAIN" + suffix], known["MEMORY" + suffix]
        offset = known["OFFSET" + suffix + "_MV"] * 1e-3
        if k in tones:
            amplitude, start = tones[k]
            instant = model.rise(k) + known["APERTURE_NS"] * 1e-9
            level = float(modelfit.tracked_sine(amplitude, model.TONE_HZ, start, known["TRACK" + suffix + "_NS"] * 1e-9,
                                                instant))
        ideal = memory * previous + gain * level + offset + carry
        output = math.copysign(min(abs(ideal), known["SWING_V"]), ideal)
        carry = known["RECOVERY"] * (ideal - output)
        outputs.append(output)
        previous = output
    return outputs


def settling(start, final, elapsed, rate, tau):
    """Slew, then a single pole from the error where the slope matches."""
    error = start - final
    knee = rate * tau
    if abs(error) > knee:
        slew_time = (abs(error) - knee) / rate
        if elapsed < slew_time:
            return final + math.copysign(abs(error) - rate * elapsed, error)
        return final + math.copysign(knee, error) * math.exp(-(elapsed - slew_time) / tau)
    return final + error * math.exp(-elapsed / tau)


def pulse(times, rising, falling):
    """0 to 1 with linear edges of EDGE centred on each rising and falling instant."""
    value = np.zeros_like(times)
    for up, down in zip(rising, falling):
        value = np.maximum(value, np.clip(np.minimum((times - up) / EDGE + 0.5, (down - times) / EDGE + 0.5), 0, 1))
    return value


def write_record(folder, sequence, known, drop=None):
    """The fit deck's wave.dat for a stage of known parameters; drop leaves out one clock period."""
    outputs = held_values(sequence, known)
    count = len(sequence)
    rises = np.array([model.rise(k) for k in range(count)])
    falls = rises + model.PERIOD / 2
    hold = rises + known["HOLD_START_NS"] * 1e-9

    edges = np.concatenate([rises, falls, hold, falls + 0.7e-9, falls + 6.3e-9, rises + 1.5e-9,
                            falls + known["SAMPLE_START_NS"] * 1e-9, rises + known["APERTURE_NS"] * 1e-9,
                            [ENABLE, ENABLE + known["WAKE_NS"] * 1e-9]])
    grid = [np.arange(0.0, model.rise(count) + 10e-9, 2e-9), edges - EDGE / 2, edges, edges + EDGE / 2]
    for k in range(count):
        grid.append(hold[k] + np.arange(0.0, 40e-9, 0.1e-9))
        grid.append(hold[k] + np.arange(40e-9, 245e-9, 0.5e-9))
        grid.append(np.array([rises[k], falls[k], falls[k] + 5e-9]))
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= model.rise(count) + 10e-9)]

    vout = np.empty_like(time)
    rate = known["SLEW_V_PER_US"] * 1e6
    for i, t in enumerate(time):
        k = int(np.searchsorted(hold, t, side="right")) - 1
        if k < 0:
            vout[i] = 0.0
            continue
        # held exactly from just before the falling edge, where the fit reads it
        if t >= falls[k] - 1e-9:
            vout[i] = outputs[k]
            continue
        start = outputs[k - 1] if k else 0.0
        tau = known["TAU" + str(sequence[k][0] + 1) + "_NS"] * 1e-9
        vout[i] = settling(start, outputs[k], t - hold[k], rate, tau)

    kept = [k for k in range(count) if k != drop]
    points, ranges, _ = model.stimulus(sequence)
    range_times, range_pins = zip(*ranges)
    columns = {
        "time": time,
        "vclk": VDD * pulse(time, rises[kept], falls[kept]),
        "vin": np.interp(time, *zip(*points)),
        "vout": vout,
        "vrange": VDD * np.interp(time, range_times, range_pins),
        "ven": VDD * pulse(time, [ENABLE], [time[-1] + 1e-6]),
        "vpok": VDD * pulse(time, [ENABLE + known["WAKE_NS"] * 1e-9], [time[-1] + 1e-6]),
        "vp1e": VDD * pulse(time, np.append(0.0, falls[:-1] + 6.3e-9), rises + known["APERTURE_NS"] * 1e-9),
        "vp1": VDD * pulse(time, np.append(0.0, falls[:-1] + known["SAMPLE_START_NS"] * 1e-9), rises + 1.5e-9),
        "vp2": VDD * pulse(time, hold, falls + 0.7e-9),
    }
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][i]:.12g}" for name in names) for i in range(time.size)]
    (folder / "wave.dat").write_text("\n".join(lines) + "\n")


TOLERANCE = {
    "GAIN1": 1e-6, "MEMORY1": 1e-6, "OFFSET1_MV": 1e-3, "GAIN2": 1e-6, "MEMORY2": 1e-6, "OFFSET2_MV": 1e-3,
    "TRACK1_NS": 0.01, "TRACK2_NS": 0.01, "TAU1_NS": 0.05, "TAU2_NS": 0.05, "SLEW_V_PER_US": 0.6,
    "APERTURE_NS": 0.01, "HOLD_START_NS": 0.01, "SAMPLE_START_NS": 0.01, "WAKE_NS": 0.1,
    "SWING_V": 1e-6, "RECOVERY": 1e-6,
}


@pytest.mark.parametrize("sequence", [model.FIT_SEQUENCE, RANGE1_FIRST], ids=["range2_first", "range1_first"])
def test_fit_recovers_known_parameters(tmp_path, sequence):
    write_record(tmp_path, sequence, KNOWN)
    fitted = model.fit(tmp_path, VDD, sequence)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, abs=TOLERANCE[name]), name
    assert fitted["clipped_events"] == 2


def test_fit_keeps_the_memory_terms_apart(tmp_path):
    swapped = {**KNOWN, "MEMORY1": KNOWN["MEMORY2"], "MEMORY2": KNOWN["MEMORY1"]}
    write_record(tmp_path, model.FIT_SEQUENCE, swapped)
    fitted = model.fit(tmp_path, VDD)
    assert fitted["MEMORY1"] == pytest.approx(KNOWN["MEMORY2"], abs=1e-6)
    assert fitted["MEMORY2"] == pytest.approx(KNOWN["MEMORY1"], abs=1e-6)


def test_fit_fails_on_a_missing_sample(tmp_path):
    write_record(tmp_path, model.FIT_SEQUENCE, KNOWN, drop=20)
    with pytest.raises(FitError, match="no held sample 20"):
        model.fit(tmp_path, VDD)
