import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def run(tmp_path, rngq):
    assert COMBINED.is_dir(), f"no combined models under {COMBINED}"
    lines = ["p2r of the phase generator in reset and after it",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in MODELS]
    lines += [f".include {ROOT / 'circuits' / 'sh_phases.spice'}",
              "vdd vdd 0 1.8",
              "vclk clk 0 pulse(0 1.8 250n 1n 1n 249n 500n)",
              "vrun run 0 1.8",
              f"vrngq rngq 0 {1.8 if rngq else 0}",
              # reset falls with the clock at the start of p1, as the sequencer releases it
              "vrst rst 0 pwl(0 1.8 1u 1.8 1.001u 0)",
              "xphases vdd 0 clk run rngq rst p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_phases",
              ".option klu",
              ".control",
              "tran 0.5n 2u",
              "meas tran p2_reset find v(p2) at=0.85u",
              "meas tran p2r_reset find v(p2r) at=0.85u",
              "meas tran p2_run find v(p2) at=1.35u",
              "meas tran p2r_run find v(p2r) at=1.35u",
              "meas tran p1r_reset find v(p1r) at=0.6u",
              "echo \"p2_reset = $&p2_reset\"",
              "echo \"p2r_reset = $&p2r_reset\"",
              "echo \"p2_run = $&p2_run\"",
              "echo \"p2r_run = $&p2r_run\"",
              "echo \"p1r_reset = $&p1r_reset\"",
              ".endc",
              ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_range1_p2r_runs_in_reset_only(tmp_path):
    values = run(tmp_path, rngq=False)
    assert values["p2_reset"] > 1.7 and values["p2_run"] > 1.7
    assert values["p2r_reset"] > 1.7
    assert values["p2r_run"] < 0.1
    assert values["p1r_reset"] < 0.1


def test_range2_p2r_follows_p2(tmp_path):
    values = run(tmp_path, rngq=True)
    assert values["p2r_reset"] > 1.7
    assert values["p2r_run"] > 1.7
    assert values["p1r_reset"] > 1.7
