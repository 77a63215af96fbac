#!/usr/bin/env python3
"""Run the sequencer's testbench and reset test in Icarus and print their counts."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TESTS = [
    ("seq_tb", "failures", ["rtl/sh_seq.sv", "model/sh_model.sv", "tb/seq_tb.sv"]),
    ("seq_reset_tb", "unknown_outputs", ["rtl/sh_seq.sv", "tb/seq_reset_tb.sv"]),
]
MESSAGE = re.compile(r"^(FAIL|UNKNOWN) ")
SHOWN = 20


class BenchError(Exception):
    pass


def count(text, name):
    """The one count that a test printed as 'name = N'."""
    found = [line for line in text.splitlines() if line.split(" =")[0].strip() == name]
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    match = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
    if not match:
        raise BenchError(f"unreadable count: {found[0].strip()}")
    return int(match.group(1))


def run(command, log, cwd):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{command[0]} failed with status {status}, see {log}")
    return Path(log).read_text()


def simulate(work, top, name, sources, kit):
    # the kit's functional models of its cells, with no timing checks
    binary = work / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(binary),
                       str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"),
                       *(str(ROOT / source) for source in sources)]
    run(compile_command, work / f"{top}_compile.log", work)
    text = run(["vvp", "-n", str(binary)], work / f"{top}.log", work)
    messages = [line for line in text.splitlines() if MESSAGE.match(line)]
    for line in messages[:SHOWN]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(messages) > SHOWN:
        print(f"{top}: {len(messages) - SHOWN} more in {work / (top + '.log')}", file=sys.stderr)
    return count(text, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        work = args.work or os.environ.get("SIGNOFF_DIR")
        if not work:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --work")
        work = Path(work).resolve()
        if not work.is_dir():
            raise BenchError(f"run folder {work} does not exist")
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / KIT
        for path in [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]:
            if not path.is_file():
                raise BenchError(f"missing kit model {path}")

        counts = [(name, simulate(work, top, name, sources, kit)) for top, name, sources in TESTS]
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in counts:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
