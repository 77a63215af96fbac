#!/usr/bin/env python3
"""Markdown tables of a sign-off run's rows, by corner for the README and as minimum, typical and maximum."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# where each bench's figures come from
SOURCES = {
    "model": "model fitted to the extracted core",
    "modelpole": "model",
    "logic": "RTL and model",
    "flow": "routed sequencer",
    "core_step": "extracted core alone",
    "stb": "extracted core, loops opened",
    "noise": "extracted core, .noise estimate",
    "phases": "phase generator loaded by the extracted core",
}
DEFAULT_SOURCE = "extracted core in the whole circuit"


def rows_of(configuration):
    """Rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(configuration.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    rows += data.get("spec", [])
    return rows


def values(run):
    path = run / "spec" / "values.csv"
    table = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            words = record["where"].replace(",", " ").split()
            table[record["row"]].append((words[0], " ".join(words[1:]), float(record["value"])))
    if not table:
        sys.exit(f"results_table.py: {path} holds no rows")
    return table


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row, numbers):
    if "min" in row and "max" in row:
        low, high = min(numbers), max(numbers)
        return f"{low:.6g}" if low == high else f"{low:.6g} to {high:.6g}"
    pick = min if "min" in row and "max" not in row else max
    return f"{pick(numbers):.4g}"


def by_corner(rows, table):
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | bench |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        found = table.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            numbers = [value for where, _, value in found if where == corner]
            if not numbers:
                cells.append("")
            elif row.get("statistic") == "sigma":
                cells.append(f"σ {numbers[0]:.4g} ({row['samples']} samples)")
            elif row.get("samples"):
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"
                             if len(numbers) > 1 else f"{numbers[0]:.4g}")
            else:
                cells.append(worst(row, numbers))
        if not found:
            cells[0] = "not run"
        bench = row["figure"].split(".")[0]
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {bench} |")
    return lines


def spread(rows, table):
    lines = ["| row | limit | min | typ (tt) | max | unit | source | bench |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = table.get(row["name"], [])
        if not found:
            continue
        numbers = [value for _, _, value in found]
        typical = [value for where, _, value in found if where == "tt"]
        typ = f"{typical[0]:.5g}" if len(typical) == 1 else (
            f"{min(typical):.5g} to {max(typical):.5g}" if typical else "")
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, DEFAULT_SOURCE)
        if row.get("samples"):
            source += f", {row['samples']} fixed-seed mismatch samples"
        lines.append(f"| {row['name']} | {limit(row)} | {min(numbers):.5g} | {typ} | {max(numbers):.5g} | "
                     f"{row.get('unit', '')} | {source} | {bench} |")
    return lines


# fitted model parameters as the model bench prints them
PARAMETERS = [
    ("gain1", "gain, range 1", "", "{:.5f}"),
    ("gain2", "gain, range 2", "", "{:.5f}"),
    ("offset1_mv", "output offset, range 1", "mV", "{:.3f}"),
    ("offset2_mv", "output offset, range 2", "mV", "{:.3f}"),
    ("memory1", "memory term, range 1", "", "{:.2e}"),
    ("memory2", "memory term, range 2", "", "{:.2e}"),
    ("aperture_ns", "rising clk to the sampling instant (p1e falls)", "ns", "{:.2f}"),
    ("track1_ns", "input tracking time constant, range 1", "ns", "{:.2f}"),
    ("track2_ns", "input tracking time constant, range 2", "ns", "{:.2f}"),
    ("hold_start_ns", "rising clk to the start of p2", "ns", "{:.2f}"),
    ("sample_start_ns", "falling clk to the start of p1", "ns", "{:.2f}"),
    ("slew_v_per_us", "differential slew rate", "V/us", "{:.1f}"),
    ("tau1_ns", "hold-phase time constant, range 1", "ns", "{:.1f}"),
    ("tau2_ns", "hold-phase time constant, range 2", "ns", "{:.1f}"),
    ("swing_v", "differential output swing", "V", "{:.3f}"),
    ("recovery", "share of an overdrive in the next sample", "", "{:.3f}"),
    ("wake_ns", "en to pok, cold enable", "ns", "{:.0f}"),
    ("noise_uv", "input-referred noise (noise bench estimate)", "uVrms", "{:.1f}"),
    ("err_mv_rms", "model against transistors, 64-point record", "mVrms", "{:.3f}"),
    ("overrange_samples", "samples to recover from 1.5 times full scale", "", "{:.0f}"),
]


def model_parameters(run):
    found = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "command.log"
        found[corner] = dict(re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.MULTILINE))
    lines = ["| parameter | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, words, unit, style in PARAMETERS:
        missing = [corner for corner in CORNERS if name not in found[corner]]
        if missing:
            sys.exit(f"results_table.py: no {name} at {', '.join(missing)}")
        cells = [style.format(float(found[corner][name])) for corner in CORNERS]
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CONFIG=RUN, e.g. signoff/samplehold.toml=build/signoff/samplehold")
    parser.add_argument("--spread", action="store_true", help="minimum, typical and maximum over the corners")
    parser.add_argument("--model", action="store_true", help="the model's fitted parameters at each corner")
    args = parser.parse_args()

    if args.model:
        for pair in args.runs:
            print("\n".join(model_parameters(Path(pair.partition("=")[2] or pair))))
        return

    lines = []
    for pair in args.runs:
        configuration, _, run = pair.partition("=")
        if not run:
            parser.error(f"{pair}: expected CONFIG=RUN")
        rows = rows_of(ROOT / configuration)
        table = values(Path(run))
        block = spread(rows, table) if args.spread else by_corner(rows, table)
        lines += block if not lines else block[2:]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
