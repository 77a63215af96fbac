#!/usr/bin/env python3
"""Type out circuits/sh_phases.spice, a regular netlist, with its sizes and reasons."""
import sys
P = dict(end_length=17, start_length=41, sl=3.2)
out = []
def fmt(v):
    return f"{v:g}"
def mos(name, d, g, s, b, kind, w, l, note=None):
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[kind]
    a = fmt(round(w * 0.29, 3)); p = fmt(round(2 * (w + 0.29), 3))
    line = f"x{name} {d} {g} {s} {b} {model} w={fmt(w)} l={fmt(l)} ad={a} as={a} pd={p} ps={p}"
    if note:
        line += f" $ {note}"
    out.append(line)
def res(name, a, b, l, note=None):
    line = f"x{name} {a} {b} vss sky130_fd_pr__res_high_po w=0.35 l={fmt(l)}"
    if note:
        line += f" $ {note}"
    out.append(line)
def inv(name, a, y, wn, wp, ln=0.15, lp=0.25, note=None, pnote=None):
    mos(name + "n", y, a, "vss", "vss", "n", wn, ln, note)
    mos(name + "p", y, a, "vdd", "vdd", "p", wp, lp, pnote)
def nand(name, ins, y, wn, wp):
    node = y
    for i, a in enumerate(ins):
        nxt = "vss" if i == len(ins) - 1 else f"{name}s{i}"
        mos(f"{name}n{i}", node, a, nxt, "vss", "n", wn, 0.15)
        node = nxt
    for i, a in enumerate(ins):
        mos(f"{name}p{i}", y, a, "vdd", "vdd", "p", wp, 0.25)
def nor(name, ins, y, wn, wp, note=None):
    node = y
    for i, a in enumerate(ins):
        nxt = "vdd" if i == len(ins) - 1 else f"{name}s{i}"
        mos(f"{name}p{i}", node, a, nxt, "vdd", "p", wp, 0.25)
        node = nxt
    for i, a in enumerate(ins):
        mos(f"{name}n{i}", y, a, "vss", "vss", "n", wn, 0.15, note if a == "clk" else None)
def delay(name, a, x, d, rl, cw, wn, wp, note=None):
    res(name + "r", a, x, rl, note)
    mos(name + "c", "vss", x, "vss", "vss", "n", cw, 2)
    mos(name + "detn", d, x, "vss", "vss", "n", wn, 0.15)
    mos(name + "detp", d, a, "vdd", "vdd", "p", wp, 0.25)
def balanced_delay(name, a, x, d, rl, cn, cp, wn, wp, note=None, cnote=None):
    res(name + "r", a, x, rl, note)
    mos(name + "cn", "vss", x, "vss", "vss", "n", cn, 2)
    mos(name + "cp", "vdd", x, "vdd", "vdd", "p", cp, 2, cnote)
    inv(name + "det", x, d, wn, wp)

out.append(".subckt sh_phases vdd vss clk run rngq rst p1 p1b p1e p2 p2b p1r p1rb p2r res resb")
out.append("")
out.append("* every pmos is at l = 0.25 or longer, because at 0.15 the idle drivers drew 0.6 uA in power-down (phases, ff_hot)")
out.append("")
out.append("* clock gating")
out.append("* clk reaches only devices next to a rail, so no inner node toggles while run is low")
inv("runinv", "run", "runb", 0.42, 1.26)
nand("holdreq", ["run", "clk"], "holdb", 1, 1.5)
nor("samplereq", ["p2", "runb", "clk"], "sample", 2, 3, note="early trip on the rising clock")
out.append("")
out.append("* end of p1 and start of p2, both timed from sample")
out.append("* a poly resistor into a gate spreads far less over the corners than a starved gate")
out.append("")
out.append("* end of p1: a wide nmos against a pmos that sample turns on reads the rc node near the nmos threshold,")
out.append("* which is higher at the slow corners and ends the delay earlier there")
delay("endp1", "sample", "endp1x", "endp1d", P["end_length"], 2, 8, 0.84, "sets the p1e lead, 1.13 ns (phases, ff_hot)")
inv("endp1buf", "endp1d", "sampled", 2, 4)
out.append("")
out.append("* start of p2: the resistor corner is free of the process corner, so this delay must not lean on the thresholds.")
out.append("* an inverter reads the rc node near mid supply, and a pmos gate that joins the load only below vdd less its")
out.append("* threshold lengthens the fast corners against the slow ones, in place of the gate delays that follow")
balanced_delay("startp2", "sample", "startp2x", "startp2d", P["start_length"], 2, 4, 4, 0.84, "sets clk to p2, 3.62 ns to 4.73 ns over the corners and crossings (phases)",
               "two thirds of the load, which balances ff_hot_rchigh against ss_cold_rclow (phases)")
inv("startp2lite", "startp2d", "startp2e", 0.42, 0.84, note="light load, the detector pmos is small")
inv("startp2buf", "startp2e", "startp2y", 1, 2)
out.append("")
out.append("* p1 rise delay")
inv("slowa", "sampled", "slowb", 1, 1.5)
inv("slowb", "slowb", "slow", 1, 0.42, 0.15, P["sl"], pnote="starved pull-up, 7.49 ns from clk falling to p1 (phases, ff_hot)")
mos("slowcap", "vss", "slow", "vss", "vss", "n", 2, 2, "gate load of the slow node")
inv("slowc", "slow", "slowr", 0.42, 1.26)
inv("slowd", "slowr", "ready", 0.42, 1.26)
out.append("")
out.append("* p1, p1b and p1e")
nand("p1gate", ["sampled", "ready"], "p1n", 3, 4.5)
inv("p1drv", "p1n", "p1", 4, 12, note="strong, so the fall of p1 adds little to the lead over the corners")
inv("p1bpre", "p1n", "p1bn", 1.68, 5.04)
inv("p1bdrv", "p1bn", "p1b", 6, 18, note="p1b carries the largest gate load, the pmos of the input gates")
nor("p1edrv", ["p1n", "clk"], "p1e", 4, 6, note="clk clears p1e in one gate")
out.append("")
out.append("* p1r, p1rb")
nand("p1rgate", ["sampled", "ready", "rngq"], "p1rn", 2, 3)
inv("p1rdrv", "p1rn", "p1r", 3, 9)
inv("p1rbpre", "p1rn", "p1rbn", 1.68, 5.04)
inv("p1rbdrv", "p1rbn", "p1rb", 6, 18)
out.append("")
out.append("* p2 also waits until p1 is below the nmos threshold, so the phases cannot overlap whatever the delays do")
mos("holdgatep0", "hold", "p1", "holdgates", "vdd", "p", 1.2, 0.25)
mos("holdgatep1", "holdgates", "holdb", "vdd", "vdd", "p", 1.2, 0.25)
mos("holdgaten0", "hold", "p1", "vss", "vss", "n", 3, 0.15, "strong against the pmos, trips with p1 near 0.25 v")
mos("holdgaten1", "hold", "holdb", "vss", "vss", "n", 1, 0.15)
out.append("")
out.append("* p2, p2b and p2r")
nand("p2gate", ["startp2y", "hold"], "p2n", 2, 3)
inv("p2drv", "p2n", "p2", 4, 12)
inv("p2bpre", "p2n", "p2bn", 1.26, 3.78)
inv("p2bdrv", "p2bn", "p2b", 4.5, 13.5, note="p2b carries six lvt pmos gates")
out.append("* p2r also runs in reset, so that c1b takes its range-1 charge there; its plates float by turns in range 1,")
out.append("* and a charge left from power-down decays by only 0.87 a period (first, tt)")
mos("p2rgaten0", "p2rn", "startp2y", "p2rgates0", "vss", "n", 1, 0.15)
mos("p2rgaten1", "p2rgates0", "hold", "p2rgates1", "vss", "n", 1, 0.15)
mos("p2rgaten2", "p2rgates1", "rngq", "vss", "vss", "n", 1, 0.15)
mos("p2rgaten3", "p2rgates1", "rst", "vss", "vss", "n", 1, 0.15)
mos("p2rgatep0", "p2rn", "startp2y", "vdd", "vdd", "p", 1.5, 0.25)
mos("p2rgatep1", "p2rn", "hold", "vdd", "vdd", "p", 1.5, 0.25)
mos("p2rgatep2", "p2rn", "rngq", "p2rgatet", "vdd", "p", 3, 0.25)
mos("p2rgatep3", "p2rgatet", "rst", "vdd", "vdd", "p", 3, 0.25)
inv("p2rdrv", "p2rn", "p2r", 1, 3)
out.append("")
out.append("* reset buffers")
inv("resbdrv", "rst", "resb", 1, 3)
inv("resdrv", "resb", "res", 0.84, 2.52)
out.append("")
out.append(".ends sh_phases")
HEADER = ["* generated by scripts/gen_phases.py: edit the script and run make netlists, not this file"]
open(sys.argv[1], "w").write("\n".join(HEADER + out) + "\n")
