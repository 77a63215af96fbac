#!/usr/bin/env python3
"""Datasheet plots from the run folders of one sign-off run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import held  # noqa: E402

POINTS = 64
SFDR_SKIP = 8
SIZE = (6.4, 4.0)
DPI = 90


def figures(run):
    """Figures of values.csv by bench, corner and name."""
    path = run / "spec" / "values.csv"
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots.py: {path} holds no figures")
    return rows


def worst_corner(rows, name, lowest):
    """Corner of the worst value of a row, over its other conditions."""
    values = {}
    for row in rows:
        if row.get("row") == name:
            corner = row["where"].replace(",", " ").split()[0]
            value = float(row["value"])
            if corner not in values or (value < values[corner] if lowest else value > values[corner]):
                values[corner] = value
    if not values:
        sys.exit(f"plots.py: no row {name} in the run")
    return (min if lowest else max)(values, key=values.get)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def settling(run, corner, out):
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    for column, gain in enumerate((1, 2)):
        wave = held.load(run / "spec" / "settle" / f"{corner}_gain_{gain}" / "wave.dat")
        samples = held.held_samples(wave)
        steps = np.abs(np.diff(samples.vout))
        k = int(np.argmax(steps)) + 1
        start = samples.rise[k]
        final = samples.vout[k]
        keep = (wave.time >= start) & (wave.time <= start + 250e-9)
        t = (wave.time[keep] - start) * 1e9
        axes[0, column].plot(t, wave.vout[keep], color="C0")
        axes[0, column].set_title(f"range {gain}, {corner}")
        axes[0, column].set_ylabel("differential output (V)")
        axes[1, column].plot(t, (wave.vout[keep] - final) * 1e3, color="C0")
        axes[1, column].axhspan(-1.2, 1.2, color="C2", alpha=0.2)
        axes[1, column].axvline(200 + 4, color="C3", linestyle=":")
        axes[1, column].set_ylim(-5, 5)
        axes[1, column].set_ylabel("error to held sample (mV)")
        axes[1, column].set_xlabel("time from rising clk (ns)")
    save(figure, out / "settling.png")


def spectrum(run, corner, out):
    wave = held.load(run / "spec" / "sfdr" / corner / "wave.dat")
    samples = held.held_samples(wave, minimum=SFDR_SKIP + POINTS).after(SFDR_SKIP)
    power = 2 * np.abs(np.fft.rfft(samples.vout[:POINTS])) ** 2 / POINTS**2
    power[POINTS // 2] /= 2
    tone = power.max()
    level = 10 * np.log10(np.maximum(power, 1e-30) / tone)
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(level.size)
    axis.vlines(bins[1:], -140, level[1:], color="C0")
    axis.set_ylim(-120, 5)
    axis.set_xlabel("bin (2 MS/s / 64)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"64-point spectrum of the held samples, range 1, {corner}")
    save(figure, out / "spectrum.png")


def wake(run, corner, out):
    path = run / "spec" / "wake" / corner / "wake.dat"
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header, data = rows[0], np.array(rows[1:], dtype=float)
    column = {name: data[:, header.index(name)] for name in ("time", "ven", "vout", "vready", "vbp")}
    keep = (column["time"] >= 100e-6) & (column["time"] <= 105e-6)
    t = column["time"][keep] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].plot(t, column["ven"][keep], label="en")
    axes[0].plot(t, column["vready"][keep], label="ready")
    axes[0].plot(t, column["vbp"][keep], label="vbp")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right")
    axes[0].set_title(f"first enable, 100 us after a supply ramp with en low, {corner}")
    axes[1].plot(t, column["vout"][keep], color="C2")
    axes[1].set_ylabel("differential output (V)")
    axes[1].set_xlabel("time (us)")
    save(figure, out / "wake.png")


def model(run, corner, out):
    folder = run / "spec" / "model" / corner
    transistors = held.held_samples(held.load(folder / "sfdr" / "wave.dat"),
                                    minimum=SFDR_SKIP + POINTS).after(SFDR_SKIP)
    rows = [line.split() for line in (folder / "sfdr.held").read_text().splitlines()[1:]]
    times = np.array([float(row[0]) for row in rows]) * 1e-9 - held.HOLD_DELAY
    values = np.array([float(row[1]) for row in rows])
    modelled = np.interp(transistors.fall[:POINTS], times, values)
    index = np.arange(POINTS)
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].plot(index, transistors.vout[:POINTS], "o", markersize=3, label="transistors")
    axes[0].plot(index, modelled, "x", markersize=4, label="model")
    axes[0].set_ylabel("held output (V)")
    axes[0].legend(loc="upper right")
    axes[0].set_title(f"model against transistors, 64-point record, {corner}")
    axes[1].plot(index, (modelled - transistors.vout[:POINTS]) * 1e3, "o-", markersize=3, color="C3")
    axes[1].set_ylabel("model - transistors (mV)")
    axes[1].set_xlabel("sample")
    save(figure, out / "model.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/samplehold of the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    rows = figures(args.run)
    settling(args.run, worst_corner(rows, "settling", lowest=False), args.out)
    spectrum(args.run, worst_corner(rows, "sfdr", lowest=True), args.out)
    wake(args.run, "tt", args.out)
    model(args.run, worst_corner(rows, "model_agreement", lowest=False), args.out)


if __name__ == "__main__":
    main()
