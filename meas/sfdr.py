#!/usr/bin/env python3
"""SFDR, THD and amplitude from a 64-point coherent FFT of the held samples."""

import numpy as np

import held

POINTS = 64
TONE_BIN = 29
HARMONICS = range(2, 10)


def folded(frequency_bin):
    frequency_bin %= POINTS
    return min(frequency_bin, POINTS - frequency_bin)


def main():
    args = held.arguments(__doc__)
    try:
        samples = held.held_samples(held.load(args.wave), minimum=args.skip + POINTS).after(args.skip)
    except held.WaveError as error:
        held.fail(str(error))

    spectrum = np.fft.rfft(samples.vout[:POINTS])

    # one-sided power of each bin; the Nyquist bin has no mirror image
    power = 2 * np.abs(spectrum) ** 2 / POINTS**2
    power[POINTS // 2] /= 2

    tone = power[TONE_BIN]
    if tone <= 0:
        held.fail("no power in the tone bin")
    spurs = np.delete(power[1:], TONE_BIN - 1)
    harmonic_bins = {folded(h * TONE_BIN) for h in HARMONICS} - {0, TONE_BIN}
    distortion = sum(power[b] for b in harmonic_bins)

    held.report({
        "sfdr_dbc": 10 * np.log10(tone / max(spurs.max(), 1e-30)),
        "thd_db": 10 * np.log10(max(distortion, 1e-30) / tone),
        "amp_v": np.sqrt(2 * tone),
    })


if __name__ == "__main__":
    main()
