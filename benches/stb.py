#!/usr/bin/env python3
"""Loop gains of sh_core, drawn or not, through benches/stb.sp with the loops opened at the OTA's gates."""

import os
import re
import subprocess
import sys
from pathlib import Path

# the loops are opened between each net and the gates that it drives
OPENED = {"xp": "xp_gate", "xn": "xn_gate", "vcmfb": "vcmfb_gate"}
FIGURES = ("pm_deg", "pm_cm_deg", "dc_gain_db")

# phase of each loop at 10 kHz, the sweep's first point, above the dominant pole near 1 kHz:
# a loop of the right sign reads about -85 degrees there, one of the wrong sign 180 degrees away,
# and its pm of 180 + phase would pass at about 270 degrees
LOW_FREQUENCY = ("lf_phase_sample_deg", "lf_phase_hold_deg", "lf_phase_cm_sample_deg", "lf_phase_cm_hold_deg")
LOW_FREQUENCY_WINDOW = (-135.0, 45.0)

# ngspice reads .spiceinit from its working folder: one thread, as for the decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def check_loop_sign(values):
    low, high = LOW_FREQUENCY_WINDOW
    for name in LOW_FREQUENCY:
        phase = float(values[name])
        if not low < phase < high:
            raise BenchError(f"{name} is {phase:.4g} deg, outside {low:g} to {high:g}: a loop of the wrong sign")


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(lines):
    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["body"].append(words)
    return cells


def is_mos(words):
    return words[0][0] in "xXmM" and len(words) > 5 and "fet_" in words[5]


def instance_model(words):
    return next((word for word in reversed(words[1:]) if "=" not in word), None)


def gates_only(cells, cell, port):
    """True where a port of a cell reaches MOS gates and nothing else, through any depth."""
    found = False
    for words in cells[cell]["body"]:
        if is_mos(words):
            if port in words[1:5]:
                if words[1:5].count(port) != 1 or words[2] != port:
                    return False
                found = True
        elif words[0][0] in "xX":
            model = instance_model(words)
            nodes = words[1:words.index(model)]
            if model in cells:
                for inner, node in zip(cells[model]["ports"], nodes):
                    if node == port:
                        if not gates_only(cells, model, inner):
                            return False
                        found = True
            elif port in nodes:
                return False
        elif port in words[1:3]:
            return False
    return found


def open_core(netlist):
    lines = statements(netlist)
    cells = subcircuits(lines)
    if "sh_core" not in cells:
        raise BenchError("the netlist has no sh_core")
    core = cells["sh_core"]
    moved = set()
    body = []
    for words in core["body"]:
        words = list(words)
        if is_mos(words) and words[2] in OPENED:
            moved.add(words[2])
            words[2] = OPENED[words[2]]
        elif words[0][0] in "xX":
            model = instance_model(words)
            if model in cells:
                for index, (inner, node) in enumerate(zip(cells[model]["ports"], words[1:]), 1):
                    if node in OPENED and gates_only(cells, model, inner):
                        moved.add(node)
                        words[index] = OPENED[node]
        body.append(" ".join(words))
    if moved != set(OPENED):
        raise BenchError(f"no gates found on {', '.join(sorted(set(OPENED) - moved))}")
    text = []
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "sh_core":
            inside = True
            continue
        if inside:
            if words[0].lower() == ".ends":
                inside = False
            continue
        text.append(line)
    ports = core["ports"] + list(OPENED.values())
    text += [f".subckt sh_core_open {' '.join(ports)}"] + body + [".ends sh_core_open"]
    return "\n".join(text) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        print(f"stb.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    deck = Path(__file__).with_name("stb.sp").read_text().splitlines()
    try:
        (folder / "core_open.spice").write_text(open_core(netlist))
    except BenchError as error:
        print(f"stb.py: {error}", file=sys.stderr)
        return 1

    run = [deck[0], f".include {header}", ".include core_open.spice"] + deck[1:]
    (folder / "run.sp").write_text("\n".join(run) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        print(f"stb.py: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1

    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in FIGURES + LOW_FREQUENCY:
            values[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES + LOW_FREQUENCY if name not in values]
    if missing:
        print(f"stb.py: no figure for {', '.join(missing)}, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    try:
        check_loop_sign(values)
    except (BenchError, ValueError) as error:
        print(f"stb.py: {error}, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
