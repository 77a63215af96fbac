#!/usr/bin/env python3
"""Minutes of simulation per bench of a sign-off run, from the times of each run's files."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_folders(root):
    """Folders that signoff started a run in: each holds the command line of its deck or command."""
    return sorted({path.parent for path in root.rglob("*.log.cmd") if path.parent.name not in ("cells", "given")})


def minutes(folder):
    """Simulation minutes of one run: ngspice decks from their deck to their log, else the folder's span."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        return 0.0, 0.0
    times = [path.stat().st_mtime for path in files]
    span = max(times) - min(path.stat().st_mtime for path in folder.glob("*.log.cmd"))
    pairs = 0.0
    for deck in folder.rglob("*.sp"):
        log = deck.with_suffix(".log")
        if log.exists():
            pairs += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
    return max(pairs, span) / 60, span / 60


def bench_of(folder, root):
    parts = folder.relative_to(root).parts
    if "faults" in parts:
        return "fault " + parts[parts.index("faults") + 1]
    if "spec" in parts and len(parts) > parts.index("spec") + 1:
        return parts[parts.index("spec") + 1]
    return "/".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/samplehold")
    args = parser.parse_args()
    root = Path(args.run)
    folders = run_folders(root)
    if not folders:
        print(f"bench_times.py: no run under {root}", file=sys.stderr)
        return 1

    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for folder in folders:
        cpu, span = minutes(folder)
        entry = totals[bench_of(folder, root)]
        entry[0] += 1
        entry[1] += cpu
        entry[2] = max(entry[2], span)

    print("| bench | runs | process minutes | longest run, minutes |")
    print("|---|---|---|---|")
    for name, (count, cpu, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {count} | {cpu:.1f} | {longest:.1f} |")
    print(f"| total | {sum(entry[0] for entry in totals.values())} | "
          f"{sum(entry[1] for entry in totals.values()):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
