import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("stb", ROOT / "benches" / "stb.py")
stb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stb)


def opened(name):
    text = stb.open_core((CASES / name).read_text())
    lines = [line.split() for line in text.splitlines() if line.strip()]
    core = next(index for index, words in enumerate(lines) if words[:2] == [".subckt", "sh_core_open"])
    return lines[core], lines[core + 1:]


def test_flat_netlist_moves_only_gates():
    header, body = opened("core_flat.spice")
    assert header[-3:] == ["xp_gate", "xn_gate", "vcmfb_gate"]
    devices = {words[0]: words for words in body}
    assert devices["X0"][1:5] == ["xota_fn", "xp_gate", "xota_cs", "xota_cs"]
    assert devices["X1"][2] == "xn_gate"
    assert devices["X2"][2] == devices["X3"][2] == "vcmfb_gate"
    # a switch and a capacitor on the summing nodes stay where they are
    assert devices["X4"][1] == "xp"
    assert devices["X5"][1:3] == ["xn", "outp"]
    assert devices["C0"][1:3] == ["xp", "xn"]


def test_flat_netlist_keeps_continued_parameters():
    _, body = opened("core_flat.spice")
    first = next(words for words in body if words[0] == "X0")
    assert "ps=10.29" in first and "l=0.5" in first


def test_hierarchical_netlist_moves_the_ota_ports():
    header, body = opened("core_hier.spice")
    assert header[-3:] == ["xp_gate", "xn_gate", "vcmfb_gate"]
    instances = {words[0]: words for words in body if words[0].startswith("x")}
    assert instances["xota"][3:6] == ["xp_gate", "xn_gate", "outp"]
    assert instances["xota"][7] == "vcmfb_gate"
    assert instances["xarray"][1:3] == ["xp", "xn"]


def test_missing_core_fails():
    with pytest.raises(stb.BenchError, match="no sh_core"):
        stb.open_core((CASES / "core_hier.spice").read_text().replace("sh_core", "sh_other"))


def test_core_without_gates_fails():
    with pytest.raises(stb.BenchError, match="no gates found on"):
        stb.open_core((CASES / "core_no_gates.spice").read_text())


# low-frequency phases of the loops, as benches/stb.sp prints them
RIGHT_SIGN = {"lf_phase_sample_deg": "-84.0228", "lf_phase_hold_deg": "-82.7602",
              "lf_phase_cm_sample_deg": "-85.5496", "lf_phase_cm_hold_deg": "-84.5549"}


def test_loops_of_the_right_sign_pass():
    stb.check_loop_sign(RIGHT_SIGN)


# the differential loop with the gates crossed at the core (stb at tt, gain 2), whose pm of 271.6 deg
# passed the old bench
@pytest.mark.parametrize("name, phase", [("lf_phase_sample_deg", "95.9744"), ("lf_phase_hold_deg", "97.2396"),
                                         ("lf_phase_cm_hold_deg", "-264.5")])
def test_loop_of_the_wrong_sign_fails(name, phase):
    with pytest.raises(stb.BenchError, match="wrong sign"):
        stb.check_loop_sign({**RIGHT_SIGN, name: phase})


def test_unreadable_phase_fails():
    with pytest.raises(ValueError):
        stb.check_loop_sign({**RIGHT_SIGN, "lf_phase_hold_deg": "nan?"})
