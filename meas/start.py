#!/usr/bin/env python3
"""Start-up settling of the bias lines and output common mode from start.dat."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from held import HOLD_DELAY, crossings  # noqa: E402

LINES = ("vocm", "vbp", "vcp", "vcn", "vbn", "vbcm", "vcmx")
COLUMNS = ("time", "vclk", "vready", "vout") + LINES


class StartError(Exception):
    pass


def load(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StartError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not lines:
        raise StartError(f"{path}: empty file, no header")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise StartError(f"{path}: missing column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise StartError(f"{path}: data line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StartError(f"{path}: data line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise StartError(f"{path}: data line {number} has a non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise StartError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in COLUMNS}


def measure(data, ramp_end, band, valid_mv):
    time = data["time"]
    level = float(np.max(data["vclk"])) / 2
    if level <= 0:
        raise StartError("the clock never rises")

    # every line is read at the held-sample instant, so the switching ripple of each phase drops out
    instants = crossings(time, data["vclk"], level, rising=False) + HOLD_DELAY
    instants = instants[(instants > ramp_end) & (instants <= time[-1])]
    if len(instants) < 8:
        raise StartError(f"only {len(instants)} held-sample instants after the ramp, at least 8 needed")
    sampled = {name: np.interp(instants, time, data[name]) for name in LINES + ("vout", "vready")}

    outside = np.zeros(len(instants), dtype=bool)
    for name in LINES:
        final = np.mean(sampled[name][-3:])
        outside |= np.abs(sampled[name] - final) > band * abs(final)
    late = np.nonzero(outside)[0]
    if len(late) and late[-1] >= len(instants) - 4:
        raise StartError("a line is still moving at the end of the record")
    settled_at = instants[late[-1] + 1] if len(late) else instants[0]

    # ready must not rise before the held samples are valid
    invalid = np.abs(sampled["vout"] - np.mean(sampled["vout"][-3:])) > valid_mv * 1e-3
    ready = sampled["vready"] > level
    if not ready.any():
        raise StartError("ready never rose")
    early = int(np.sum(ready & invalid))
    return settled_at - ramp_end, instants[np.argmax(ready)] - ramp_end, early


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", help="start.dat (default: $SIGNOFF_DIR/start.dat)")
    parser.add_argument("--ramp-end", type=float, default=1e-6, help="end of the supply ramp, s")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, share of the final value")
    parser.add_argument("--valid-mv", type=float, default=1.2, help="held-sample error that counts as valid, mV")
    args = parser.parse_args()
    path = args.path
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("start.py: no path given and SIGNOFF_DIR is not set", file=sys.stderr)
            sys.exit(1)
        path = os.path.join(os.environ["SIGNOFF_DIR"], "start.dat")
    try:
        settle, ready, early = measure(load(path), args.ramp_end, args.band, args.valid_mv)
    except StartError as error:
        print(f"start.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"early_ready = {early}")


if __name__ == "__main__":
    main()
