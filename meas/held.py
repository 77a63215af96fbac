"""Held samples of a sample-and-hold transient written by ngspice wrdata."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "vclk", "vin", "vout", "vrange")
HOLD_DELAY = 5e-9
SETTLE_DELAY = 200e-9


class WaveError(Exception):
    pass


@dataclass
class Wave:
    time: np.ndarray
    vclk: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    vrange: np.ndarray
    path: Path

    def at(self, signal, times):
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise WaveError(f"{self.path}: time outside the record")
        return np.interp(times, self.time, getattr(self, signal))


@dataclass
class Samples:
    rise: np.ndarray
    fall: np.ndarray
    vin: np.ndarray
    vout: np.ndarray
    range: np.ndarray

    def __len__(self):
        return len(self.fall)

    def after(self, skip):
        keep = slice(skip, None)
        return Samples(self.rise[keep], self.fall[keep], self.vin[keep], self.vout[keep], self.range[keep])


def load(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    # ngspice writes no comments, the test cases start with one
    lines = [(number, line.split()) for number, line in enumerate(lines, 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise WaveError(f"{path}: empty file, no header")

    header = lines[0][1]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WaveError(f"{path}: missing column {', '.join(missing)} in header {' '.join(header)}")
    if len(set(header)) != len(header):
        raise WaveError(f"{path}: repeated column in header {' '.join(header)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: non-finite value in '{' '.join(fields)}'")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(columns["time"]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    return Wave(path=path, **columns)


def crossings(time, value, threshold, rising):
    if rising:
        index = np.nonzero((value[:-1] < threshold) & (value[1:] >= threshold))[0]
    else:
        index = np.nonzero((value[:-1] >= threshold) & (value[1:] < threshold))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def clock_threshold(wave):
    high = float(np.max(wave.vclk))
    low = float(np.min(wave.vclk))
    if high <= 0 or high - low < 0.5 * high:
        raise WaveError(f"{wave.path}: clock does not toggle (low {low:.3g} V, high {high:.3g} V)")
    return high / 2


def held_samples(wave, minimum=1):
    """One sample per falling clock edge that has a rising edge before it and 5 ns of record after it."""
    threshold = clock_threshold(wave)
    rises = crossings(wave.time, wave.vclk, threshold, rising=True)
    falls = crossings(wave.time, wave.vclk, threshold, rising=False)

    # drop a falling edge of a first partial period and one too close to the end
    falls = falls[(falls > rises[0]) if rises.size else np.zeros(falls.size, bool)]
    falls = falls[falls + HOLD_DELAY <= wave.time[-1]]
    if falls.size < minimum:
        raise WaveError(f"{wave.path}: too few clock edges, {falls.size} held samples where {minimum} are needed")

    before = rises[np.searchsorted(rises, falls) - 1]
    return Samples(
        rise=before,
        fall=falls,
        vin=wave.at("vin", before),
        vout=wave.at("vout", falls + HOLD_DELAY),
        range=(wave.at("vrange", before) > threshold).astype(int),
    )


def settled_vout(wave, rises):
    """Output 200 ns into the hold phase that starts at each rising edge."""
    rises = np.asarray(rises, dtype=float)
    if np.any(rises + SETTLE_DELAY > wave.time[-1]):
        raise WaveError(f"{wave.path}: record ends before 200 ns into a hold phase")
    return wave.at("vout", rises + SETTLE_DELAY)


def arguments(description, skip=4):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("wave", nargs="?", help="wrdata file (default $SIGNOFF_DIR/wave.dat)")
    parser.add_argument("--skip", type=int, default=skip, help=f"leading held samples to drop (default {skip})")
    args = parser.parse_args()
    if args.skip < 0:
        parser.error("--skip must not be negative")
    if args.wave is None:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            fail("no wave file given and SIGNOFF_DIR is not set")
        args.wave = str(Path(directory) / "wave.dat")
    return args


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
