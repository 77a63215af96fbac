#!/usr/bin/env python3
"""Long records on the real-number model, with the parameters that a sign-off run fitted at each corner."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

POINTS = 1024
TONE_BIN = 461
SKIP = 8
AMPLITUDE = {1: 0.55, 2: 0.275}
HARMONICS = range(2, 10)


def parameters(run, corner):
    """Fitted parameters printed by the model bench at one corner."""
    path = run / "spec" / "model" / corner / "command.log"
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.MULTILINE))
    names = ("gain1", "gain2", "offset1_mv", "offset2_mv", "memory1", "memory2", "aperture_ns", "track1_ns",
             "track2_ns", "hold_start_ns", "sample_start_ns", "tau1_ns", "tau2_ns", "slew_v_per_us", "swing_v",
             "recovery", "wake_ns", "noise_uv")
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"model_records.py: {path} lacks {', '.join(missing)}")
    return {name.upper(): float(found[name]) for name in names}


def spectrum(samples):
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / POINTS**2
    power[POINTS // 2] /= 2
    power[0] = 0.0
    tone = power[TONE_BIN]
    others = np.delete(power[1:], TONE_BIN - 1)
    bins = {min(h * TONE_BIN % POINTS, POINTS - h * TONE_BIN % POINTS) for h in HARMONICS} - {0, TONE_BIN}
    distortion = sum(power[b] for b in bins)
    return {
        "sfdr_dbc": 10 * math.log10(tone / max(others.max(), 1e-30)),
        "thd_db": 10 * math.log10(max(distortion, 1e-30) / tone),
        "sndr_db": 10 * math.log10(tone / max(others.sum(), 1e-30)),
    }


def record(folder, fitted, gain, noise):
    model.compile_model(folder, fitted, noise)
    frequency = TONE_BIN / POINTS * 2e6
    stop = (SKIP + POINTS) * model.PERIOD + model.FIRST_FALL
    times = np.arange(0.0, stop, 1e-9)
    points = list(zip(times, AMPLITUDE[gain] * np.sin(2 * math.pi * frequency * times)))
    model.write_stimulus(folder / "tone.stim", points, [(0.0, gain - 1)], 200.5e-9, stop)
    held = model.run_model(folder, "tone")
    samples = np.array([held[k] for k in range(SKIP, SKIP + POINTS)])
    return spectrum(samples)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/samplehold of the run")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model_records.rst")
    parser.add_argument("--label", required=True, help="the run, as the document names it")
    args = parser.parse_args()

    rows = []
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        fitted = parameters(args.run, corner)
        for gain in (1, 2):
            for noise in (False, True):
                folder = args.work / f"{corner}_gain{gain}_{'noise' if noise else 'quiet'}"
                folder.mkdir(parents=True, exist_ok=True)
                try:
                    figures = record(folder, fitted, gain, noise)
                except model.BenchError as error:
                    sys.exit(f"model_records.py: {error}")
                rows.append((corner, gain, "on" if noise else "off", figures))
                print(corner, gain, noise, figures)

    lines = [
        "Long records on the model",
        "=========================",
        "",
        f"Made by ``make model-records`` from the model parameters that {args.label} fitted at each corner.",
        f"Each record is a {POINTS}-point coherent spectrum of the held samples, tone in bin {TONE_BIN} of"
        f" 2 MS/s at 0.55 V peak in range 1 and 0.275 V in range 2 (1.1 Vppd at the output).",
        "The model holds no distortion term, so its spectrum shows the seeded noise, and with the noise off what remains lies 100 dB or more below the tone.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - range",
        "     - noise",
        "     - SFDR (dBc)",
        "     - THD (dB)",
        "     - SNDR (dB)",
    ]
    for corner, gain, noise, figures in rows:
        lines += [f"   * - {corner}", f"     - {gain}", f"     - {noise}",
                  f"     - {figures['sfdr_dbc']:.1f}", f"     - {figures['thd_db']:.1f}",
                  f"     - {figures['sndr_db']:.1f}"]
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
