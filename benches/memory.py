#!/usr/bin/env python3
"""Gain, memory term and offset of each range, fitted to the whole circuit on a short record of level steps."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import held  # noqa: E402
import model  # noqa: E402
from model import BenchError, pwl  # noqa: E402
from modelfit import FitError  # noqa: E402

STOP = 9.6e-6

# the first six steps of each range of the model's fit record, range 2 first as there
SEQUENCE = (
    [(1, "idle", 0.0)] * 6
    + [(1, "level", v) for v in (0.3, -0.3, 0.3, 0.0, -0.15, 0.225)]
    + [(0, "idle", 0.0)]
    + [(0, "level", v) for v in (0.6, -0.6, 0.6, 0.0, -0.3, 0.45)]
)


def measure(path):
    outputs, _ = model.held_by_index(held.load(path))
    figures = {}
    for pin in (0, 1):
        gain, memory, offset = model.fit_linear(SEQUENCE, outputs, pin)
        figures[f"gain{pin + 1}"] = gain
        figures[f"memory{pin + 1}"] = memory
        figures[f"offset{pin + 1}_mv"] = offset * 1e3
    return figures


def main():
    try:
        folder, header, netlist, vdd = model.signoff_corner()
    except KeyError as error:
        print(f"memory.py: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        points, ranges, _ = model.stimulus(SEQUENCE)
        if len(SEQUENCE) * model.PERIOD + model.FIRST_FALL - model.PERIOD + held.HOLD_DELAY > STOP:
            raise BenchError("the sequence outlasts the memory deck")
        (folder / "stimulus.sp").write_text(
            pwl("vd", "vd 0", points) + "\n" + pwl("vrange", "ranges 0", ranges, scale=vdd) + "\n")
        model.run_ngspice(folder, "run", model.deck(ROOT / "benches/memory_fit.sp", header, netlist))
        figures = measure(folder / "wave.dat")
    except (BenchError, FitError, held.WaveError, OSError) as error:
        print(f"memory.py: {error}", file=sys.stderr)
        return 1

    print(f"memory = {max(abs(figures['memory1']), abs(figures['memory2'])):.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
