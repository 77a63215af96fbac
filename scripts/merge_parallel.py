#!/usr/bin/env python3
"""Merge the parallel kit devices of a flat extracted netlist into one instance each, with m=N mult=N."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__[np]fet_")
TWO_TERMINAL = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
THREE_TERMINAL = re.compile(r"^sky130_fd_pr__res_")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def statements(text):
    """Lines of the netlist with continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def terminals(model):
    if FET.match(model):
        return 4
    if TWO_TERMINAL.match(model):
        return 2
    if THREE_TERMINAL.match(model):
        return 3
    return None


def parse_instance(number, line):
    words = re.split(r"\s[$;]", line, maxsplit=1)[0].split()
    positional = [word for word in words[1:] if "=" not in word]
    parameters = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise NetlistError(f"line {number}: unreadable parameter {word!r}")
            parameters[name.lower()] = value
    if words[1:len(positional) + 1] != positional:
        raise NetlistError(f"line {number}: a parameter stands among the nodes")
    if not positional:
        raise NetlistError(f"line {number}: instance with no subcircuit")
    model = positional[-1]
    nodes = positional[:-1]
    count = terminals(model)
    if count is None:
        return None
    if len(nodes) != count:
        raise NetlistError(f"line {number}: {model} needs {count} nodes, found {len(nodes)}")
    return words[0], nodes, model, parameters


def number_of(value, number):
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"line {number}: {value!r} is not a plain number") from None


def group_key(number, nodes, model, parameters):
    """Devices with equal keys are in parallel and alike; drain and source are taken in a fixed order."""
    nodes = list(nodes)
    parameters = OrderedDict(parameters)
    if FET.match(model) and nodes[0] > nodes[2]:
        nodes[0], nodes[2] = nodes[2], nodes[0]
        for first, second in (("ad", "as"), ("pd", "ps")):
            if first in parameters or second in parameters:
                parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
    shape = tuple(sorted((name, number_of(value, number)) for name, value in parameters.items()
                         if name not in AREAS + ("m", "mult")))
    return (model, tuple(nodes), shape), nodes, parameters


def fmt(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist with each group of parallel alike devices as one instance; returns (text, devices before, after)."""
    out = []
    groups = OrderedDict()
    slots = []
    before = 0
    for number, line in statements(text):
        words = line.split()
        if not words or not words[0][0] in "xX":
            out.append(line)
            continue
        parsed = parse_instance(number, line)
        if parsed is None:
            out.append(line)
            continue
        name, nodes, model, parameters = parsed
        count = number_of(parameters.get("m", "1"), number)
        if parameters.get("mult", parameters.get("m", "1")) != parameters.get("m", "1"):
            raise NetlistError(f"line {number}: m and mult differ")
        if count != int(count) or count < 1:
            raise NetlistError(f"line {number}: m={parameters['m']} is no whole count")
        before += int(count)

        # a device wholly on one net carries nothing
        if len(set(nodes)) == 1:
            continue
        key, nodes, parameters = group_key(number, nodes, model, parameters)
        if key not in groups:
            groups[key] = dict(name=name, nodes=nodes, model=model, parameters=parameters, count=0,
                               areas={area: 0.0 for area in AREAS})
            out.append(None)
            slots.append((len(out) - 1, key))
        group = groups[key]
        group["count"] += int(count)
        for area in AREAS:
            group["areas"][area] += count * number_of(parameters.get(area, "0"), number)

    after = 0
    for index, key in slots:
        group = groups[key]
        count = group["count"]
        after += 1
        words = [group["name"]] + group["nodes"] + [group["model"]]
        for name, value in group["parameters"].items():
            if name in ("m", "mult"):
                continue
            if name in AREAS:
                value = fmt(group["areas"][name] / count)
            words.append(f"{name}={value}")
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        out[index] = " ".join(words)
    return "\n".join(out) + "\n", before, after


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text = Path(args.netlist).read_text()
        if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
            raise NetlistError("no .subckt in the netlist")
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel.py: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = f"* written by scripts/merge_parallel.py from {Path(args.netlist).name}: {before} devices as {after} instances\n"
    Path(args.output).write_text(header + merged)
    print(f"{args.output}: {before} devices as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
