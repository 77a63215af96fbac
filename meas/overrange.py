#!/usr/bin/env python3
"""Recovery of the held output from one over-range sample of each sign back to mid-scale."""

import numpy as np

import held

FULL_SCALE = 0.6
OVER_RANGE = 1.1 * FULL_SCALE
MID_SCALE = 1e-3
TOLERANCE = 1.2e-3
STILL = 0.3e-3
MIN_AFTER = 4


def recovery(after, reference):
    """Held samples up to and including the first one that stays within the tolerance.

    A stretch whose last sample is still outside gives its length plus one.
    """
    outside = np.nonzero(np.abs(after - reference) > TOLERANCE)[0]
    return 1 if outside.size == 0 else int(outside[-1]) + 2


def measure(samples, first=0):
    output = (samples.range + 1) * samples.vin
    over = np.abs(output) > OVER_RANGE
    mid = np.abs(samples.vin) < MID_SCALE
    stray = np.nonzero(~over & ~mid)[0]
    if stray.size:
        index = stray[0]
        raise held.WaveError(f"held sample {first + index}: input {samples.vin[index]:.4g} V "
                             "is neither mid-scale nor over-range")

    marks = np.nonzero(over)[0]
    signs = np.sign(output[marks]).astype(int)
    for sign, name in ((1, "positive"), (-1, "negative")):
        count = np.count_nonzero(signs == sign)
        if count != 1:
            raise held.WaveError(f"{count} {name} over-range samples, exactly 1 needed")
    if marks[0] == 0:
        raise held.WaveError("no mid-scale sample before the first over-range sample")

    ends = np.append(marks[1:], len(samples))
    for mark, end in zip(marks, ends):
        if end - mark - 1 < MIN_AFTER:
            raise held.WaveError(f"{end - mark - 1} mid-scale samples after over-range sample {first + mark}, "
                                 f"at least {MIN_AFTER} needed")

    # the mid-scale output before the first over-range sample is the reference for both signs,
    # and the end of the record must have come back to it
    reference = samples.vout[marks[0] - 1]
    if abs(samples.vout[-1] - samples.vout[-2]) > STILL:
        raise held.WaveError("mid-scale output still moving at the end of the record")
    if abs(samples.vout[-1] - reference) > TOLERANCE:
        raise held.WaveError(f"end of the record {(samples.vout[-1] - reference) * 1e3:.4g} mV off the mid-scale "
                             "output before the over-range samples")

    figures = {}
    for mark, end, sign in zip(marks, ends, signs):
        after = samples.vout[mark + 1:end]
        name = "pos" if sign > 0 else "neg"
        figures[f"recover_{name}"] = recovery(after, reference)
        figures[f"first_error_{name}_mv"] = (after[0] - reference) * 1e3
        figures[f"overrange_{name}_mv"] = (samples.vout[mark] - reference) * 1e3
    figures["midscale_mv"] = reference * 1e3
    figures["drift_mv"] = (reference - samples.vout[-1]) * 1e3
    return figures


def main():
    args = held.arguments(__doc__, skip=5)
    try:
        samples = held.held_samples(held.load(args.wave), minimum=args.skip + 1).after(args.skip)
        figures = measure(samples, first=args.skip)
    except held.WaveError as error:
        held.fail(str(error))

    held.report({
        "recover_samples": max(figures["recover_pos"], figures["recover_neg"]),
        "first_error_mv": max(abs(figures["first_error_pos_mv"]), abs(figures["first_error_neg_mv"])),
        **figures,
    })


if __name__ == "__main__":
    main()
