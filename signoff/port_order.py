#!/usr/bin/env python3
"""Every cell has one port order, and every view that lists ports by position holds it
(specification section 6, `port_order`): the cell's outputs, then its inputs, each in the order
cells/<cell>.cell lists them, then VDD and VSS.  jwgen writes the LEF PINs in that order and
char/verilog.py the module ports (VDD and VSS, under USE_POWER_PINS, last); the hand CDL's
.SUBCKT line is written by hand and must hold it too.

A netlist that instantiates a cell by position (a block's SPICE netlist written from the
Verilog port order) connects by this order, and neither LVS tool looks at it: the kit's
KLayout LVS pairs the top circuit's pins by topology, netgen pairs them by name.  So the LVS
step (signoff/lvs_cell.sh) checks the order of every library cell's .SUBCKT in the schematic
it is given, and `make lvs-selftest` checks the views.  (Liberty names its pins; it has no
order.)

usage: signoff/port_order.py cdl FILE...        every .SUBCKT of a library cell in each FILE
       signoff/port_order.py views [--cells-dir D] [--lef F] [--verilog F]
                                                the hand CDL, the LEF and the Verilog of every cell
       exit 0 when every order holds, 1 with one line per difference (file:line), 2 on bad input
"""
import argparse
import functools
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402
from cell_vs_cdl import POWER, InputError, cdl_lines, read_cell  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CELLS_DIR = os.path.join(ROOT, "cells")
LEF = os.path.join(ROOT, "views", "lef", "jolt_warden.lef")
VERILOG = os.path.join(ROOT, "views", "verilog", "jolt_warden.v")


@functools.lru_cache(maxsize=None)
def rule():
    """the terms of `port_order`: 'outputs', 'inputs' or a supply pin's name"""
    try:
        terms = [t.strip() for t in str(spec.load().value("port_order")).split(",")]
    except spec.SpecError as e:
        raise InputError(str(e))
    if sorted(t for t in terms if t not in ("outputs", "inputs")) != sorted(POWER) \
            or sorted(t for t in terms if t in ("outputs", "inputs")) != ["inputs", "outputs"]:
        raise InputError(f"specification `port_order` '{', '.join(terms)}' is not an order of "
                         f"outputs, inputs, {', '.join(POWER)}")
    return terms


def reference(cell, cells_dir=CELLS_DIR):
    """the cell's port order (`port_order`; outputs and inputs as its .cell lists them)"""
    path = os.path.join(cells_dir, cell + ".cell")
    if not os.path.exists(path):
        raise InputError(f"{cell} is not a library cell (no {path})")
    _, outputs, inputs, _ = read_cell(path)
    groups = {"outputs": outputs, "inputs": inputs}
    return [p for t in rule() for p in groups.get(t, [t])]


def library_cells(cells_dir=CELLS_DIR):
    return sorted(os.path.basename(p)[:-len(".cell")] for p in glob.glob(os.path.join(cells_dir, "*.cell")))


def differs(where, what, cell, ports, ref, fold=False):
    """None when ports == ref (fold: in any letter case), else one line naming the first position
    that differs"""
    key = str.upper if fold else str
    if list(map(key, ports)) == list(map(key, ref)):
        return None
    i = next((k for k, (a, b) in enumerate(zip(ports, ref)) if key(a) != key(b)), min(len(ports), len(ref)))
    return (f"{where}: {what} {cell} has ports {' '.join(ports)}; the cell's order is {' '.join(ref)} "
            f"(port {i + 1}: {ports[i] if i < len(ports) else 'none'} where {ref[i] if i < len(ref) else 'none'} belongs)")


def cdl_subckts(path):
    """-> [(name, ports, line)] of every .SUBCKT in a CDL"""
    out = []
    for n, text in cdl_lines(path):
        toks = text.split()
        if toks[0].lower() == ".subckt":
            if len(toks) < 2:
                raise InputError(f"{path}:{n}: .SUBCKT without a name")
            out.append((toks[1], [t for t in toks[2:] if "=" not in t and t != "/"], n))
    return out


def check_cdl(path, cells_dir=CELLS_DIR):
    """differences of every library cell's .SUBCKT in the CDL; a CDL without one is bad input.
    SPICE names are case-insensitive (KLayout and netgen read them so): so is this comparison."""
    library = {c.upper(): c for c in library_cells(cells_dir)}
    found, diffs = 0, []
    for name, ports, n in cdl_subckts(path):
        if name.upper() not in library:
            continue
        found += 1
        d = differs(f"{path}:{n}", ".SUBCKT", name, ports, reference(library[name.upper()], cells_dir), fold=True)
        if d:
            diffs.append(d)
    if not found:
        raise InputError(f"{path}: no .SUBCKT of a library cell (cells/*.cell) to check")
    return diffs


def lef_macros(path):
    """-> {macro: ([pins], line of MACRO)}"""
    macros, macro, inpin = {}, None, None
    for n, line in enumerate(open(path), 1):
        w = line.split()
        if w[:1] == ["MACRO"] and len(w) > 1:
            macro, inpin = w[1], None
            macros[macro] = ([], n)
        elif macro and w[:1] == ["PIN"] and len(w) > 1 and inpin is None:
            inpin = w[1]
            macros[macro][0].append(inpin)
        elif macro and w[:1] == ["END"] and len(w) > 1:
            if w[1] == inpin:
                inpin = None
            elif w[1] == macro:
                macro = None
    return macros


def verilog_modules(path):
    """-> {module: (ports with USE_POWER_PINS defined, ports without it, line)}"""
    text = open(path).read()
    mods = {}
    for m in re.finditer(r"^module\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        header, line = m.group(2), text.count("\n", 0, m.start()) + 1
        if re.search(r"`(?!ifdef USE_POWER_PINS\b|endif\b)\w+", header):
            raise InputError(f"{path}:{line}: module {m.group(1)}: "
                             f"a directive other than `ifdef USE_POWER_PINS / `endif in the port list")
        defined = re.sub(r"`ifdef USE_POWER_PINS|`endif", " ", header)
        undefined = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", " ", header, flags=re.S)

        def names(t):
            return [p.strip() for p in t.split(",") if p.strip()]
        mods[m.group(1)] = (names(defined), names(undefined), line)
    return mods


def check_views(cells_dir=CELLS_DIR, lef=LEF, verilog=VERILOG):
    cells = library_cells(cells_dir)
    if not cells:
        raise InputError(f"{cells_dir}: no cells")
    macros, modules = lef_macros(lef), verilog_modules(verilog)
    diffs = []
    for cell in cells:
        ref = reference(cell, cells_dir)
        cdl = os.path.join(cells_dir, cell + ".cdl")
        subckts = [s for s in cdl_subckts(cdl) if s[0] == cell] if os.path.exists(cdl) else []
        if not subckts:
            diffs.append(f"{cdl}: no .SUBCKT {cell}")
        else:
            diffs.append(differs(f"{cdl}:{subckts[0][2]}", ".SUBCKT", cell, subckts[0][1], ref))
        if cell not in macros:
            diffs.append(f"{lef}: no MACRO {cell}")
        else:
            diffs.append(differs(f"{lef}:{macros[cell][1]}", "MACRO", cell, macros[cell][0], ref))
        if cell not in modules:
            diffs.append(f"{verilog}: no module {cell}")
        else:
            with_pg, without_pg, n = modules[cell]
            diffs.append(differs(f"{verilog}:{n}", "module (USE_POWER_PINS)", cell, with_pg, ref))
            diffs.append(differs(f"{verilog}:{n}", "module", cell, without_pg,
                                 [p for p in ref if p not in POWER]))
    return [d for d in diffs if d], len(cells)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="mode", required=True)
    c = sub.add_parser("cdl")
    c.add_argument("files", nargs="+")
    c.add_argument("--cells-dir", default=CELLS_DIR)
    v = sub.add_parser("views")
    v.add_argument("--cells-dir", default=CELLS_DIR)
    v.add_argument("--lef", default=LEF)
    v.add_argument("--verilog", default=VERILOG)
    a = ap.parse_args(argv)
    try:
        if a.mode == "cdl":
            diffs = [d for f in a.files for d in check_cdl(f, a.cells_dir)]
            what = f"{len(a.files)} schematic(s)"
        else:
            diffs, n = check_views(a.cells_dir, a.lef, a.verilog)
            what = f"{n} cells: hand CDL, LEF and Verilog"
    except (InputError, OSError) as e:
        print(f"port_order: {e}", file=sys.stderr)
        return 2
    for d in diffs:
        print(d)
    print(f"port_order: {what}: " + (f"{len(diffs)} port order(s) differ" if diffs else "every port order holds"))
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
