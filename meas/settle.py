#!/usr/bin/env python3
"""Settling error 200 ns into the hold phase after each input step."""

import numpy as np

import held

STEP = 10e-3
MIN_STRETCH = 3
GAIN_TOLERANCE = 0.05


def main():
    args = held.arguments(__doc__, skip=0)
    try:
        wave = held.load(args.wave)
        samples = held.held_samples(wave, minimum=args.skip + 2).after(args.skip)
        steps = np.nonzero(np.abs(np.diff(samples.vin)) > STEP)[0] + 1
        if steps.size == 0:
            raise held.WaveError("no input step larger than 10 mV")

        # each step starts a stretch that runs to the next step or the end of the record
        ends = np.append(steps[1:], len(samples))
        errors = {+1: [], -1: []}
        for first, end in zip(steps, ends):
            if end - first < MIN_STRETCH:
                raise held.WaveError(f"stretch from held sample {args.skip + first} has {end - first} samples, "
                                     f"at least {MIN_STRETCH} needed")
            final = samples.vout[end - 1]
            early = held.settled_vout(wave, samples.rise[first])

            # a stage that does not follow its input would settle trivially
            gain = 1 + samples.range[first]
            expected = gain * (samples.vin[first] - samples.vin[first - 1])
            moved = final - samples.vout[first - 1]
            if abs(moved - expected) > GAIN_TOLERANCE * abs(expected):
                raise held.WaveError(f"held sample {args.skip + first}: output step {moved * 1e3:.4g} mV "
                                     f"against {expected * 1e3:.4g} mV for gain {gain}")
            sign = 1 if final > samples.vout[first - 1] else -1
            errors[sign].append(abs(float(early) - final))

        for sign, name in ((+1, "rising"), (-1, "falling")):
            if not errors[sign]:
                raise held.WaveError(f"no {name} output step")
    except held.WaveError as error:
        held.fail(str(error))

    rise = max(errors[+1]) * 1e3
    fall = max(errors[-1]) * 1e3
    held.report({"err_mv": max(rise, fall), "err_rise_mv": rise, "err_fall_mv": fall})


if __name__ == "__main__":
    main()
