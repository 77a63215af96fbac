#!/usr/bin/env python3
"""Straight-line fit of the held samples of each range."""

import numpy as np

import held

MIN_SAMPLES = 3


def fit(vin, vout):
    matrix = np.column_stack([vin, np.ones_like(vin)])
    (slope, offset), *_ = np.linalg.lstsq(matrix, vout, rcond=None)
    residual = vout - (slope * vin + offset)
    return slope, offset, residual


def main():
    args = held.arguments(__doc__)
    try:
        samples = held.held_samples(held.load(args.wave), minimum=args.skip + 2 * MIN_SAMPLES).after(args.skip)
        figures = {}
        worst = 0.0
        for pin, gain in ((0, 1), (1, 2)):
            chosen = samples.range == pin
            vin, vout = samples.vin[chosen], samples.vout[chosen]
            if vin.size < MIN_SAMPLES:
                raise held.WaveError(f"range {gain}: {vin.size} held samples, at least {MIN_SAMPLES} needed")
            if np.ptp(vin) < 1e-3:
                raise held.WaveError(f"range {gain}: the input does not vary")
            slope, offset, residual = fit(vin, vout)
            worst = max(worst, float(np.max(np.abs(residual))))
            figures[f"slope{gain}"] = slope
            figures[f"offset{gain}_mv"] = offset * 1e3
    except held.WaveError as error:
        held.fail(str(error))

    held.report({"err_mv": worst * 1e3, **figures})


if __name__ == "__main__":
    main()
