#!/usr/bin/env python3
"""A Verilog netlist with one instance of every logic cell of a Liberty file (inputs tied to
the module's ports: clk to clock pins, d to the rest), for OpenSTA's report_power."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "char"))
import libparse  # noqa: E402

CLOCKS = ("CLK", "GATE")
lib = libparse.read(sys.argv[1])
lines = ["module jw_power_check (clk, d);", "  input clk, d;"]
for n, cell in enumerate(lib.sub("cell")):
    pins = cell.sub("pin")
    if not pins:
        continue
    conns = []
    for p in pins:
        name = p.args[0]
        if p.attrs.get("direction") == "input":
            conns.append(f".{name}({'clk' if name in CLOCKS else 'd'})")
        else:
            lines.append(f"  wire n{n}_{name};")
            conns.append(f".{name}(n{n}_{name})")
    lines.append(f"  {cell.args[0]} u{n} ({', '.join(conns)});")
lines.append("endmodule")
print("\n".join(lines))
