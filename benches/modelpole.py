#!/usr/bin/env python3
"""Pole of the real-number model's step response with C3 unequal to C2, against 1 - C3/C2."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402

RATIOS = (0.5, 0.75, 1.25)
STEP_AT = 8
STEP_V = 0.2
SAMPLES = 24
DIFFERENCES = 6


def pole(outputs):
    """Ratio of successive output changes after the step, by least squares."""
    changes = np.diff(np.asarray(outputs, dtype=float))
    if changes.size < 2 or not np.any(changes[:-1]):
        raise model.BenchError("the step response does not move")
    return float(np.dot(changes[1:], changes[:-1]) / np.dot(changes[:-1], changes[:-1]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("modelpole.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    sequence = [(0, "idle", 0.0)] * STEP_AT + [(0, "level", STEP_V)] * (SAMPLES - STEP_AT)
    points, ranges, _ = model.stimulus(sequence)
    errors = {}
    try:
        for ratio in RATIOS:
            run = folder / f"ratio_{ratio}"
            run.mkdir(exist_ok=True)
            model.compile_model(run, {"C3_C2": ratio, "MEMORY1": 0.0})
            model.write_stimulus(run / "step.stim", points, ranges, 200.5e-9,
                                 SAMPLES * model.PERIOD + model.FIRST_FALL)
            held = model.run_model(run, "step")
            outputs = [held[k] for k in range(STEP_AT, STEP_AT + DIFFERENCES + 2)]
            errors[ratio] = abs(pole(outputs) - (1 - ratio))
    except (model.BenchError, KeyError, OSError) as error:
        print(f"modelpole.py: {error}", file=sys.stderr)
        return 1

    print(f"pole_err = {max(errors.values()):.3g}")
    for ratio, error in errors.items():
        print(f"pole_err_{str(ratio).replace('.', 'p')} = {error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
