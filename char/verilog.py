#!/usr/bin/env python3
"""Writes views/verilog/jolt_warden.v: functional models with specify blocks
for every cell that has a netlist in cells/*.cdl (ports in the cell's one order,
specification section 6 `port_order`, from its cells/*.cell through
signoff/port_order.py; functions from char/cells.py).

    char/verilog.py [--cells-dir cells] [--out views/verilog/jolt_warden.v]

Path delays and timing-check limits are the typical corner's Liberty entries
(views/lib/jolt_warden_typ_3p30V_25C.lib) at the point of specification
section 6 (`verilog_slew`, `verilog_load`), each as `verilog_timing_rule` says:
the largest over an arc's timing groups, a negative constraint written 0.
signoff/verilog_timing.py checks every value against the Liberty; annotate SDF
for real timing.
Polymorphic cells are modelled with their normal (above brownout) function.
`define USE_POWER_PINS adds the VDD/VSS ports, last, as in the CDL and the LEF.
"""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import cells as C  # noqa: E402
import libparse  # noqa: E402
sys.path.insert(0, os.path.join(HERE, "..", "signoff"))
import port_order  # noqa: E402
import spec  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, ".."))
TYP_LIB = os.path.join(ROOT, "views", "lib", "jolt_warden_typ_3p30V_25C.lib")


class Timing:
    """Typical-point delays and check limits of one cell, from the Liberty: of several timing
    groups of one arc (related pin, pin, timing type), the largest value of each table."""

    def __init__(self, lib, cell, slew, load):
        self.arcs, self.mpw = {}, {}
        g = lib.one("cell", cell) if lib else None
        if g is None:
            return
        for rel, pin, tt, v in libparse.typical_arcs(lib, g, slew, load):
            worst = self.arcs.setdefault((rel, pin, tt), {})
            for table, x in v.items():
                worst[table] = max(worst.get(table, x), x)
        for p in g.sub("pin"):
            for side in ("high", "low"):
                if f"min_pulse_width_{side}" in p.attrs:
                    self.mpw[(p.args[0], side)] = float(p.attrs[f"min_pulse_width_{side}"])

    def delay(self, rel, pin, types=("combinational",)):
        for t in types:
            v = self.arcs.get((rel, pin, t))
            if v:
                return f"({v.get('cell_rise', 0.0):.3f}, {v.get('cell_fall', 0.0):.3f})"
        return "(0.0, 0.0)"

    def check(self, pin, rel, ttype, tables=("rise_constraint", "fall_constraint")):
        """the larger of the tables (a pin's rising edge: rise_constraint alone), written 0 when
        negative: Verilog's $setup, $hold, $recovery and $removal take no negative limit"""
        v = self.arcs.get((rel, pin, ttype), {})
        vals = [v[k] for k in tables if k in v]
        return f"{max(0.0, max(vals)):.3f}" if vals else "0.0"

    def width(self, pin, side):
        return f"{self.mpw.get((pin, side), 0.0):.3f}"


def vexpr(f):
    f = f.strip()
    if f == "1":
        return "1'b1"
    if f == "0":
        return "1'b0"
    return re.sub(r"\s+", " ", f.replace("!", "~").replace("&", " & ").replace("|", " | "))


def header_ports(ports):
    sig = [p for p in ports if p.upper() not in C.POWER]
    pw = [p for p in ports if p.upper() in C.POWER]
    lines = []
    if sig:
        lines.append("  " + ", ".join(sig))
    if pw:
        lines.append("`ifdef USE_POWER_PINS")
        lines.append("  " + (", " if sig else "") + ", ".join(pw))
        lines.append("`endif")
    return lines, sig, pw


def module(cell, ports, tm):
    info = C.CELLS[cell]
    kind = info["kind"]
    outs = [o for o in C.outputs(cell)]
    plines, sig, pw = header_ports(ports)
    ins = [p for p in sig if p not in outs]
    L = ["`celldefine", f"module {cell} ("] + plines + [");"]
    if pw:
        L.append("`ifdef USE_POWER_PINS")
        L.append("  inout " + ", ".join(pw) + ";")
        L.append("`endif")
    if outs:
        L.append("  output " + ", ".join(outs) + ";")
    if ins:
        L.append("  input " + ", ".join(ins) + ";")
    spec = []
    if kind in ("comb", "tie"):
        for o, f in info["functions"].items():
            L.append(f"  assign {o} = {vexpr(f)};")
            for p in C.function_pins(f):
                spec.append(f"    ({p} *> {o}) = {tm.delay(p, o)};")
    elif kind == "flop":
        d, clk, clr, q, qn = info["d"], info["clk"], info.get("clear_b"), info["q"], info["qn"]
        L.append("  reg IQ;")
        L.append("  reg notifier;")
        if clr:
            L.append(f"  always @(posedge {clk} or negedge {clr})")
            L.append(f"    if (!{clr}) IQ <= 1'b0;")
            L.append(f"    else IQ <= {d};")
        else:
            L.append(f"  always @(posedge {clk})")
            L.append(f"    IQ <= {d};")
        L.append("  always @(notifier) IQ <= 1'bx;")
        L.append(f"  assign {q} = IQ;")
        if qn:
            L.append(f"  assign {qn} = ~IQ;")
        edge = ("rising_edge",)
        spec.append(f"    (posedge {clk} => ({q} +: {d})) = {tm.delay(clk, q, edge)};")
        if qn:
            spec.append(f"    (posedge {clk} => ({qn} -: {d})) = {tm.delay(clk, qn, edge)};")
        if clr:
            spec.append(f"    (negedge {clr} => ({q} +: {clr})) = {tm.delay(clr, q, ('clear',))};")
            if qn:
                spec.append(f"    (negedge {clr} => ({qn} -: {clr})) = "
                            f"{tm.delay(clr, qn, ('preset',))};")
        spec.append(f"    $setup({d}, posedge {clk}, {tm.check(d, clk, 'setup_rising')}, notifier);")
        spec.append(f"    $hold(posedge {clk}, {d}, {tm.check(d, clk, 'hold_rising')}, notifier);")
        spec.append(f"    $width(posedge {clk}, {tm.width(clk, 'high')}, 0, notifier);")
        spec.append(f"    $width(negedge {clk}, {tm.width(clk, 'low')}, 0, notifier);")
        if clr:
            rising = ("rise_constraint",)       # the release: posedge of the clear pin
            spec.append(f"    $recovery(posedge {clr}, posedge {clk}, "
                        f"{tm.check(clr, clk, 'recovery_rising', rising)}, notifier);")
            spec.append(f"    $removal(posedge {clr}, posedge {clk}, "
                        f"{tm.check(clr, clk, 'removal_rising', rising)}, notifier);")
            spec.append(f"    $width(negedge {clr}, {tm.width(clr, 'low')}, 0, notifier);")
    elif kind == "latch":
        d, en, q, qn = info["d"], info["enable"], info["q"], info["qn"]
        L.append("  reg IQ;")
        L.append("  reg notifier;")
        L.append(f"  always @({en} or {d})")
        L.append(f"    if ({en}) IQ <= {d};")
        L.append("  always @(notifier) IQ <= 1'bx;")
        L.append(f"  assign {q} = IQ;")
        if qn:
            L.append(f"  assign {qn} = ~IQ;")
        comb, edge = ("combinational",), ("rising_edge",)
        spec.append(f"    ({d} => {q}) = {tm.delay(d, q, comb)};")
        spec.append(f"    (posedge {en} => ({q} +: {d})) = {tm.delay(en, q, edge)};")
        if qn:
            spec.append(f"    ({d} => {qn}) = {tm.delay(d, qn, comb)};")
            spec.append(f"    (posedge {en} => ({qn} -: {d})) = {tm.delay(en, qn, edge)};")
        spec.append(f"    $setup({d}, negedge {en}, {tm.check(d, en, 'setup_falling')}, notifier);")
        spec.append(f"    $hold(negedge {en}, {d}, {tm.check(d, en, 'hold_falling')}, notifier);")
        spec.append(f"    $width(posedge {en}, {tm.width(en, 'high')}, 0, notifier);")
    if spec:
        L.append("  specify")
        L += spec
        L.append("  endspecify")
    L.append("endmodule")
    L.append("`endcelldefine")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells-dir", default=os.path.join(ROOT, "cells"))
    ap.add_argument("--ext", default=".cdl")
    ap.add_argument("--out", default=os.path.join(ROOT, "views", "verilog", "jolt_warden.v"))
    ap.add_argument("--lib", default=TYP_LIB)
    a = ap.parse_args(argv)
    lib = libparse.read(a.lib) if os.path.exists(a.lib) else None
    S = spec.load()
    slew, load = S.number("verilog_slew"), S.number("verilog_load")
    mods = []
    for cell in C.netlist_cells(a.cells_dir, a.ext):
        if cell not in C.CELLS:
            sys.exit(f"verilog: {cell} has a netlist but no entry in char/cells.py")
        mods.append(module(cell, port_order.reference(cell, a.cells_dir),
                           Timing(lib, cell, slew, load)))
    text = ("// jolt-warden: functional models of the 3.3 V thick-oxide cells.\n"
            "// Generated by char/verilog.py from cells/ (ports: *.cell) and char/cells.py; "
            "do not edit.\n"
            f"// Delays and timing checks: typical Liberty at slew {slew:g} ns, load "
            f"{load * 1000:g} fF\n"
            "// (specification section 6, verilog_timing_rule; annotate SDF for real timing).\n"
            "// Polymorphic cells\n"
            "// (jw_p*) are modelled with their normal, above-brownout function.\n"
            "`timescale 1ns/1ps\n\n" + "\n\n".join(mods) + "\n")
    os.makedirs(os.path.dirname(a.out), exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    print(f"verilog: wrote {os.path.relpath(a.out, ROOT)} ({len(mods)} cells)")


if __name__ == "__main__":
    main()
