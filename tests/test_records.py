import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 0.5e-6


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    return text[text.index(".control"):]


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def held(first_rise, stop, error):
    """vout of a full-scale sample that is off by error(k) mV in the k-th hold phase from first_rise on."""
    points = [(0.0, 0.6)]
    rise = first_rise
    k = 0
    while rise < stop:
        value = 0.6 + error(k) * 1e-3
        points += [(rise + 1e-9, value), (rise + PERIOD - 1e-9, value)]
        rise += PERIOD
        k += 1
    return points


def run(tmp_path, bench, outp, ready):
    deck = "\n".join([
        f"{bench} control section on made-up waveforms",
        f"voutp outp 0 pwl({pwl(outp)})",
        "voutn outn 0 0",
        f"vready ready 0 pwl({pwl(ready)})",
        "vclk clk 0 0",
        "ven en 0 0",
        control(bench),
    ])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def first_ready(cold, wake):
    points = [(0.0, 0.0)]
    if cold is not None:
        points += [(cold, 0.0), (cold + 1e-9, 1.8), (14.7e-6, 1.8), (14.7e-6 + 1e-9, 0.0)]
    if wake is not None:
        points += [(wake, 0.0), (wake + 1e-9, 1.8)]
    return points


def decay(first, size, ratio):
    """mV off in hold phase k: far off before the first marked one, then a geometric tail."""
    return lambda k: size * ratio ** (k - first) if k >= first else 50.0


def first_record(cold, wake):
    return held(0.75e-6, 14.75e-6, cold) + held(115.25e-6, 127.75e-6, wake)[1:]


def test_first_settled_tail_is_read(tmp_path):
    outp = first_record(decay(4, 1.0, 0.4), decay(3, 0.6, 0.4))
    values = run(tmp_path, "first.sp", outp, first_ready(3.0e-6, 117.0e-6))
    assert values["err_cold_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["err_wake_mv"] == pytest.approx(0.6, abs=1e-3)
    assert values["first_cold_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["drift_mv"] < 0.1
    assert values["err_mv"] == pytest.approx(1.0, abs=1e-3)


def test_first_fails_a_record_still_moving(tmp_path):
    # a tail of 0.87 a period is still 0.2 mV off 23 periods after ready
    outp = first_record(decay(4, 4.0, 0.87), decay(3, 0.0, 0.4))
    values = run(tmp_path, "first.sp", outp, first_ready(3.0e-6, 117.0e-6))
    assert values["drift_cold_mv"] > 0.1
    assert values["err_mv"] == 1000


def test_first_fails_without_ready(tmp_path):
    outp = first_record(decay(4, 0.0, 0.4), decay(3, 0.0, 0.4))
    values = run(tmp_path, "first.sp", outp, first_ready(3.0e-6, None))
    assert values["marked_wake"] == 0
    assert values["err_mv"] == 1000


def test_first_fails_a_short_record(tmp_path):
    # ready so late that fewer than 20 periods separate it from the settled sample
    outp = first_record(decay(8, 0.0, 0.4), decay(3, 0.0, 0.4))
    values = run(tmp_path, "first.sp", outp, first_ready(5.0e-6, 117.0e-6))
    assert values["settled_periods"] < 20
    assert values["err_mv"] == 1000


RAMP_ENABLE = 100.5105e-6
RUN_ENABLE = 214.5105e-6


def wake_ready(ramp, run):
    """ready rising at ramp after the first enable and at run after the second, low in power-down."""
    points = [(0.0, 0.0), (ramp, 0.0), (ramp + 1e-9, 1.8), (114.2e-6, 1.8), (114.2e-6 + 1e-9, 0.0)]
    if run is not None:
        points += [(run, 0.0), (run + 1e-9, 1.8)]
    return points


def wake_record(ramp, run):
    return [(0.0, 0.0)] + held(103.75e-6, 114.25e-6, ramp) + held(217.75e-6, 228.25e-6, run)[1:]


@pytest.mark.parametrize("moving", ["ramp", "run"])
@pytest.mark.parametrize("ratio, settled", [(0.4, True), (0.87, False)])
def test_wake_fails_a_record_still_moving(tmp_path, moving, ratio, settled):
    tail = decay(0, 4.0, ratio)
    still = decay(0, 0.0, 0.4)
    outp = wake_record(tail if moving == "ramp" else still, tail if moving == "run" else still)
    values = run(tmp_path, "wake.sp", outp, wake_ready(RAMP_ENABLE + 2.0e-6, RUN_ENABLE + 2.0e-6))
    if settled:
        assert values[f"drift_{moving}_mv"] < 0.1
        assert values["err_mv"] == pytest.approx(4.0, abs=1e-3)
    else:
        assert values[f"drift_{moving}_mv"] > 0.1
        assert values["err_mv"] == 1000


def test_wake_reads_ready_after_the_supply_ramp(tmp_path):
    outp = wake_record(decay(0, 0.0, 0.4), decay(0, 0.0, 0.4))
    values = run(tmp_path, "wake.sp", outp, wake_ready(RAMP_ENABLE + 3.5e-6, RUN_ENABLE + 2.0e-6))
    assert values["ready_ramp_us"] == pytest.approx(3.5, abs=1e-3)
    assert values["ready_run_us"] == pytest.approx(2.0, abs=1e-3)
    assert values["ready_us"] == pytest.approx(3.5, abs=1e-3)


def test_wake_fails_without_ready_after_the_run(tmp_path):
    outp = wake_record(decay(0, 0.0, 0.4), decay(0, 0.0, 0.4))
    values = run(tmp_path, "wake.sp", outp, wake_ready(RAMP_ENABLE + 2.0e-6, None))
    assert values["ready_run_us"] > 1e5
    assert values["ready_us"] > 1e5
