#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, tabled into doc/crossings.rst."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
CORNERS = ["ss_cold", "ff_lowv_hot", "ss_cold_rclow", "ff_hot_rchigh", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
BENCHES = {
    "stb": "sh_ota, sh_cmfb",
    "start": "sh_bias",
    "phases": "sh_phases",
    "func": "sh_core, sh_seq",
    "wake": "sh_seq, sh_bias",
    "noise": "sh_ota, sh_array",
}
ROW = re.compile(r"^row (\S+), (.+?): (.+?) at (\S+(?: \S+=\S+)*)(?:;.*)?$")


def run(bench, jobs, out, reuse):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(jobs), "--out", str(out / bench)]
    log = out / f"{bench}.log"
    if reuse and log.exists():
        text = log.read_text()
        match = re.search(r"^exit (\d+)$", text, re.MULTILINE)
        code = int(match.group(1)) if match else "an unrecorded code"
    else:
        result = subprocess.run(command, capture_output=True, text=True)
        text = result.stdout + result.stderr
        code = result.returncode
        log.write_text(text + f"exit {code}\n")
    rows = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows.append(match.groups())
    failures = [line.strip() for line in text.splitlines()
                if re.search(r"\b(error|failed|fail|crash|time-out)\b", line, re.IGNORECASE)
                and not line.startswith("row ")]
    return " ".join(command), code, rows, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--reuse", action="store_true", help="table the logs of an earlier run in --out instead of running")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # the commit that the benches run on, kept beside their logs for --reuse
    record = out / "commit.txt"
    if not args.reuse:
        record.write_text(commit() + "\n")
    simulated = record.read_text().strip() if record.exists() else "unrecorded"

    lines = []
    broken = 0
    for bench, blocks in BENCHES.items():
        command, code, rows, failures = run(bench, args.jobs, out, args.reuse)
        lines.append(f"{bench} ({blocks})")
        lines.append("~" * len(lines[-1]))
        lines.append("")
        lines.append(f"``{command}`` exited with {code}.")
        lines.append("")
        if rows:
            lines += [".. list-table::", "   :header-rows: 1", "",
                      "   * - Row", "     - Where", "     - Figure", "     - Status"]
            for name, status, figure, where in sorted(rows, key=lambda row: (row[3], row[0])):
                lines += [f"   * - {name}", f"     - {where}", f"     - {figure}", f"     - {status}"]
                if not status.startswith("met"):
                    broken += 1
            lines.append("")
        else:
            broken += 1
            lines.append("No row was printed.")
            lines.append("")
        for failure in failures:
            broken += 1
            lines.append(f"* {failure}")
        if failures:
            lines.append("")

    head = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's ranges that the four sign-off corners leave out: "
        "slow and cold, fast and hot at low supply, passives against transistors, and the skewed processes at both ends of the temperature range. "
        f"The table is written by ``make crossings`` (scripts/crossings.py, configuration {CONFIG}), which ran the commands given below each bench. "
        "Each row gives the figure at its worst corner, judged against the row's limit of the sign-off configuration. An exit code given as unrecorded belongs to a log that an earlier version of the script wrote without it.",
        "",
        ".. list-table:: Crossing corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process, supply, temperature, passives",
    ]
    described = {"ss_cold": "ss, 1.71 V, -20 C, res and cap high"}
    for corner in CORNERS:
        head += [f"   * - {corner}", f"     - {described[corner] if corner in described else describe(corner)}"]
    head += ["", f"Commit: {simulated}. Items not met or not run: {broken}.", ""]
    Path(args.doc).write_text("\n".join(head + lines).rstrip() + "\n")
    print(f"crossings: {broken} items not met or not run; table in {args.doc}")
    return 1 if broken else 0


def commit():
    """The checked-out commit, and whether the tree outside doc/ differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        return "unknown (git did not answer)"
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"{head.stdout.strip()}{changed}"


def describe(corner):
    text = Path(CONFIG).read_text()
    block = text.split(f'name = "{corner}"', 1)[1].split("[[corner]]", 1)[0]
    values = dict(re.findall(r'^(\w+) = "?([^"\n]+)"?$', block, re.MULTILINE))
    parts = [values["process"], f"{values['vdd']} V", f"{values['temp']} C"]
    if "res" in values:
        parts.append(f"res and cap {values['res']}")
    return ", ".join(parts)


if __name__ == "__main__":
    sys.exit(main())
