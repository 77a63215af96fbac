import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "merge_parallel.py"

spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)


def merged(name):
    text, before, after = merge_parallel.merge((CASES / name).read_text())
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            devices[words[0]] = (words, dict(word.split("=") for word in words if "=" in word))
    return devices, before, after


def test_parallel_units_become_one_instance():
    devices, before, after = merged("merge_units.spice")
    words, parameters = devices["X0"]
    assert words[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert parameters["m"] == parameters["mult"] == "3"
    assert parameters["w"] == "4" and parameters["l"] == "0.5"
    assert "X1" not in devices and "X2" not in devices


def test_swapped_units_keep_their_areas_on_the_right_side():
    devices, _, _ = merged("merge_units.spice")
    parameters = devices["X0"][1]
    # drain a: 1, 1 and 1 um2; source b: 2, 2 and 0.5 um2
    assert float(parameters["ad"]) == pytest.approx(1.0)
    assert float(parameters["as"]) == pytest.approx(4.5 / 3)
    assert float(parameters["ps"]) == pytest.approx(5.0)


def test_other_sizes_and_plate_orders_stay_apart():
    devices, _, _ = merged("merge_units.spice")
    assert "m" not in devices["X3"][1]
    assert devices["X5"][1]["m"] == "2"
    assert "m" not in devices["X7"][1]
    assert devices["X9"][0][1:4] == ["a", "b", "vss"]


def test_existing_counts_add_up():
    devices, _, _ = merged("merge_units.spice")
    assert devices["X10"][1]["m"] == devices["X10"][1]["mult"] == "3"
    assert "X11" not in devices


def test_devices_on_one_net_are_dropped_and_wiring_kept():
    devices, before, after = merged("merge_units.spice")
    assert "X4" not in devices and "X8" not in devices
    assert devices["C0"][0][1:] == ["a", "b", "1.5f"]
    assert "C1" in devices
    assert before == 13
    assert after == 6


def test_short_node_list_fails():
    with pytest.raises(merge_parallel.NetlistError, match="needs 4 nodes"):
        merge_parallel.merge((CASES / "merge_short_nodes.spice").read_text())


def test_garbled_parameter_fails():
    with pytest.raises(merge_parallel.NetlistError, match="unreadable parameter"):
        merge_parallel.merge((CASES / "merge_garbled.spice").read_text())


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_inline_comment_is_no_parameter():
    text = ".subckt cell a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 $ sets the gain\n" \
           "X1 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5\n.ends\n"
    merged_text, before, after = merge_parallel.merge(text)
    assert (before, after) == (2, 1)
    assert "m=2 mult=2" in merged_text
