#!/usr/bin/env python3
"""Liberty writer for jolt-warden.

    char/liberty.py [--build build/char] [--out views/lib] [corner ...]

Reads build/char/<corner>.json (char/characterize.py) and writes
views/lib/jolt_warden_<tag>.lib, e.g. jolt_warden_typ_3p30V_25C.lib.
Cell areas: SIZE w BY h of views/lef/jolt_warden.lef when present, else an
estimate from cells/<cell>.cell (columns x 0.96 um site, 3.78 um rows).
The header states the conventions of docs/specification.md section 5 (a comment, each
citing the section); every output's max_capacitance follows its max_capacitance_rule,
computed from the transition tables as written (max_load).
"""

import argparse
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import cells as C  # noqa: E402
from characterize import CORNERS  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import spec  # noqa: E402

LIBNAME = "jolt_warden"
SITE_W, ROW_H = 0.96, 3.78
SPEC = spec.load()
MAX_TRAN = SPEC.number("max_transition")     # ns, section 5


def max_load(tables, limit):
    """Section 5 max_capacitance_rule: the largest load, up to the last load index, at which
    every table (rows: slew index, columns: load index) stays at or below `limit`, linear in
    load between index points.  tables: [(loads, rows)], all on the same load index.  None if
    even the first load index exceeds the limit."""
    loads = tables[0][0]
    rows = [r for _, t in tables for r in t]
    for k in range(len(loads) - 1, 0, -1):
        l0, l1 = loads[k - 1], loads[k]
        lo, hi = 0.0, 1.0              # feasible fraction of the segment
        for r in rows:
            a, b = r[k - 1], r[k]
            if b == a:
                if a > limit:
                    lo, hi = 1.0, 0.0
            elif b > a:
                hi = min(hi, (limit - a) / (b - a))
            else:
                lo = max(lo, (limit - a) / (b - a))
        if lo <= hi:
            return l1 if hi >= 1.0 else l0 + hi * (l1 - l0)
    return None


def lef_sizes(path):
    sizes = {}
    if not os.path.exists(path):
        return sizes
    macro = None
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0] == "MACRO":
                macro = t[1]
            elif len(t) >= 4 and t[0] == "SIZE" and macro:
                sizes[macro] = (float(t[1]), float(t[3]))
            elif len(t) >= 2 and t[0] == "END" and t[1] == macro:
                macro = None
    return sizes


def fallback_size(cell):
    """Estimate from the symbolic cell: width in sites, height in rows."""
    path = os.path.join(ROOT, "cells", cell + ".cell")
    rows, sites, cols = 1, None, [0]
    if os.path.exists(path):
        with open(path) as f:
            for line in f:
                line = line.split("#")[0]
                t = line.split()
                if not t:
                    continue
                if t[0] == "height":
                    rows = int(t[1])
                elif t[0] == "width":
                    sites = int(t[1])
                elif t[0] == "mos":
                    m = re.search(r"col=(\d+)", line)
                    r = re.search(r"row=(\d+)", line)
                    cols.append(int(m.group(1)) if m else 0)
    if sites is None:
        sites = max(cols) + 2
    return sites * SITE_W, rows * ROW_H


def fmt(x):
    if x == 0:
        return "0"
    return f"{x:.6g}" if abs(x) >= 1e-4 or x == 0 else f"{x:.4e}"


def vec(xs):
    return '"' + ", ".join(fmt(x) for x in xs) + '"'


class W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, s):
        self.lines.append("  " * self.ind + s)

    def open(self, s):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def table(self, name, template, values, idx1=None, idx2=None):
        self.open(f"{name} ({template})")
        if idx1 is not None:
            self(f"index_1 ({vec(idx1)});")
        if idx2 is not None:
            self(f"index_2 ({vec(idx2)});")
        if values and isinstance(values[0], list):
            rows = [vec(r) for r in values]
            self("values (" + rows[0] + ("," if len(rows) > 1 else ");"))
            for i, r in enumerate(rows[1:], 1):
                self("        " + r + ("," if i < len(rows) - 1 else ");"))
        else:
            self(f"values ({vec(values)});")
        self.close()


def conventions(w):
    """The conventions of specification section 5, one comment line each (no numbers that
    section does not state; the key names the row)."""
    S = SPEC
    pct = lambda k: f"{S.number(k):g} %"      # noqa: E731
    lines = [
        f"delay: {pct('delay_threshold')} of the input to {pct('delay_threshold')} of the "
        f"output, rise and fall (delay_threshold)",
        f"transition: the {pct('slew_lower_threshold')} .. {pct('slew_upper_threshold')} time, "
        f"slew_derate_from_library {S.number('slew_derate'):g}; inputs are linear ramps "
        f"(slew_lower_threshold, slew_upper_threshold, slew_derate)",
        "internal_power: supply energy of the transition minus C_load x VDD^2 of every output "
        "that rises, minus the static current over the window; an edge of a clock, enable or "
        "clear pin that changes no output is that pin's rise_power / fall_power (a clock or "
        "enable edge with the data 0 and a stored 0, a clear edge with the data 1 and a stored "
        "0), and an arc from such a pin counts its energy minus the pin's for the same edge; "
        "Q and Q_N switching together count once, on Q; a table of an output edge that the "
        "arc never makes holds 0 (internal_power_rule)",
        "combinational arcs: every table the largest value over the states of the other "
        "inputs in which the related pin switches the output (arc_state_rule)",
        f"windows: every delay, transition and energy measured in a window after its input "
        f"edge that a window twice as long moves by less than {pct('window_converged')} "
        f"(window_converged)",
        "leakage_power: static power from VDD and from the inputs held at 1, per input state "
        "and stored state; cell_leakage_power the mean of the states; each state solved twice, "
        f"abstol and gmin 10x apart, agreeing within {pct('leakage_converged')} or both "
        "within leakage_floor of 0 (leakage_rule, leakage_converged)",
        "capacitance: charge the input source delivers over its ramp (0 to 100 % of the edge) "
        "/ VDD at input transition "
        f"{S.number('capacitance_slew'):g} ns, outputs at the first load index, the largest "
        "over every state of the other inputs and the stored value; capacitance the mean of "
        "rise and fall (pin_capacitance_rule, capacitance_slew)",
        f"setup, recovery, flop hold: the smallest offset at which the output reaches its new "
        f"value with at most {pct('constraint_pushout')} push-out of its clock->Q (latch: D->Q) "
        f"delay and keeps it, a recovery released from a clear held until its DC state "
        f"(constraint_pushout)",
        f"latch hold, removal: the smallest offset at which the output stays within "
        f"{S.number('constraint_glitch'):g} % of VDD of its held value (constraint_glitch)",
        "min_pulse_width: the narrowest pulse, at the first slew index, after which the output "
        "holds the value the pulse stores; a clock or enable pulse the larger over the two "
        "values it can store, a clear pulse the larger over the two clock levels "
        "(min_pulse_width_rule)",
        f"max_capacitance: the largest load, up to the last load index, at which every arc of "
        f"the output keeps its transitions at or below max_transition "
        f"{S.number('max_transition'):g} ns at every slew index, from this file's transition "
        f"tables, linear in load (max_capacitance_rule)",
    ]
    w("/* Conventions, each as stated by the specification section 5 "
      "(docs/specification.md):")
    for x in lines:
        w(f"   - {x}; specification section 5")
    w("*/")


def header(w, data, name):
    b = data["bench"]
    V, T = data["vdd"], data["temp"]
    slews, loads = b["slews"], b["loads"]
    cs = [slews[i] for i in b["cons_idx"]]
    lo, hi = int(round(b["slew_lo"] * 100)), int(round(b["slew_hi"] * 100))
    th = int(round(b["delay_th"] * 100))
    w.open(f"library ({name})")
    src = ("Magic R+C extracted layout, device-less cells from their CDL"
           if data["netlist_dir"].endswith("netlists") else f'{data["netlist_dir"]}/*{data["ext"]}')
    w(f'comment : "jolt-warden 3.3 V thick-oxide cells, IHP SG13G2 hv devices '
      f'({data["model"]}), characterized with ngspice from {src}";')
    # no `date` attribute: the same inputs must give the same bytes (make views-check)
    conventions(w)
    w('revision : "1.0";')
    w("delay_model : table_lookup;")
    w("technology (cmos);")
    w('time_unit : "1ns";')
    w('voltage_unit : "1V";')
    w('current_unit : "1mA";')
    w('pulling_resistance_unit : "1kohm";')
    w('leakage_power_unit : "1pW";')
    w("capacitive_load_unit (1, pf);")
    w("nom_process : 1.0;")
    w(f"nom_voltage : {fmt(V)};")
    w(f"nom_temperature : {fmt(T)};")
    w.open(f"operating_conditions ({data['tag']})")
    w("process : 1.0;")
    w(f"voltage : {fmt(V)};")
    w(f"temperature : {fmt(T)};")
    w.close()
    w(f"default_operating_conditions : {data['tag']};")
    w(f"voltage_map (VDD, {fmt(V)});")
    w("voltage_map (VSS, 0.0);")
    for d in ("rise", "fall"):
        w(f"input_threshold_pct_{d} : {th};")
        w(f"output_threshold_pct_{d} : {th};")
        w(f"slew_lower_threshold_pct_{d} : {lo};")
        w(f"slew_upper_threshold_pct_{d} : {hi};")
    w("slew_derate_from_library : 1.0;")
    w("default_cell_leakage_power : 0.0;")
    w("default_fanout_load : 1.0;")
    w("default_inout_pin_cap : 0.005;")
    w("default_input_pin_cap : 0.005;")
    w("default_output_pin_cap : 0.0;")
    w("default_leakage_power_density : 0.0;")
    w(f"default_max_transition : {fmt(max(slews))};")
    w("in_place_swap_mode : match_footprint;")
    n = len(slews)
    # power templates take input_transition_time (input_net_transition is a timing variable;
    # OpenSTA crashes on it in a power table)
    for tname, kind, var1 in ((f"delay_template_{n}x{n}", "lu_table_template",
                               "input_net_transition"),
                              (f"energy_template_{n}x{n}", "power_lut_template",
                               "input_transition_time")):
        w.open(f"{kind} ({tname})")
        w(f"variable_1 : {var1};")
        w("variable_2 : total_output_net_capacitance;")
        w(f"index_1 ({vec(slews)});")
        w(f"index_2 ({vec(loads)});")
        w.close()
    w.open(f"power_lut_template (passive_energy_template_{n})")
    w("variable_1 : input_transition_time;")
    w(f"index_1 ({vec(slews)});")
    w.close()
    m = len(cs)
    w.open(f"lu_table_template (constraint_template_{m}x{m})")
    w("variable_1 : related_pin_transition;")
    w("variable_2 : constrained_pin_transition;")
    w(f"index_1 ({vec(cs)});")
    w(f"index_2 ({vec(cs)});")
    w.close()
    return n, m


def pg_pins(w):
    w.open("pg_pin (VDD)")
    w("pg_type : primary_power;")
    w("voltage_name : VDD;")
    w.close()
    w.open("pg_pin (VSS)")
    w("pg_type : primary_ground;")
    w("voltage_name : VSS;")
    w.close()


def write_cell(w, cell, r, size, data, n, m):
    info = C.CELLS[cell]
    b = data["bench"]
    slews, loads = b["slews"], b["loads"]
    w.open(f"cell ({cell})")
    w(f"area : {fmt(size[0] * size[1])};")
    if info.get("dont_use") or r["kind"] == "phys":
        w("dont_use : true;")
    if r["kind"] == "phys":
        w("dont_touch : true;")
    lk = r.get("leakage") or []
    if lk:
        avg = sum(x["power"] for x in lk) / len(lk) * 1e3     # nW -> pW
        w(f"cell_leakage_power : {fmt(avg)};")
        for x in lk:
            w.open("leakage_power ()")
            if x["when"]:
                w(f'when : "{x["when"]}";')
            w(f"value : {fmt(x['power'] * 1e3)};")
            w('related_pg_pin : "VDD";')
            w.close()
    pg_pins(w)
    kind = r["kind"]
    if kind in ("latch", "flop"):
        if kind == "flop":
            w.open('ff ("IQ", "IQN")')
            w(f'clocked_on : "{info["clk"]}";')
            w(f'next_state : "{info["d"]}";')
            if info.get("clear_b"):
                w(f'clear : "!{info["clear_b"]}";')
            w.close()
        else:
            w.open('latch ("IQ", "IQN")')
            w(f'enable : "{info["enable"]}";')
            w(f'data_in : "{info["d"]}";')
            w.close()
    funcs = C.functions(cell)
    clocks = {info.get("clk"), info.get("enable")} - {None}
    # inputs
    for p in r["inputs"]:
        w.open(f"pin ({p})")
        w("direction : input;")
        cap = r["pins"].get(p)
        if cap:
            c = 0.5 * (cap["rise"] + cap["fall"])
            w(f"capacitance : {fmt(c)};")
            w(f"rise_capacitance : {fmt(cap['rise'])};")
            w(f"fall_capacitance : {fmt(cap['fall'])};")
        if p in clocks:
            w("clock : true;")
        w(f"max_transition : {fmt(max(slews))};")
        w('related_power_pin : "VDD";')
        w('related_ground_pin : "VSS";')
        mp = r.get("mpw", {}).get(p, {})
        if "high" in mp:
            w(f"min_pulse_width_high : {fmt(mp['high'])};")
        if "low" in mp:
            w(f"min_pulse_width_low : {fmt(mp['low'])};")
        for pp in r.get("pin_power", []):
            if pp["pin"] != p:
                continue
            w.open("internal_power ()")
            w('related_pg_pin : "VDD";')
            for d in ("rise", "fall"):
                vals = pp.get(d)
                if vals is None:
                    vals = [0.0] * n
                w.table(f"{d}_power", f"passive_energy_template_{n}", vals)
            w.close()
        for c in r.get("constraints", []):
            if c["pin"] != p:
                continue
            w.open("timing ()")
            w(f'related_pin : "{c["related"]}";')
            w(f"timing_type : {c['type']};")
            for d in ("rise", "fall"):
                if d in c:
                    w.table(f"{d}_constraint", f"constraint_template_{m}x{m}", c[d])
            w.close()
        w.close()
    # outputs
    for o in r["outputs"]:
        w.open(f"pin ({o})")
        w("direction : output;")
        w(f'function : "{funcs[o]}";')
        w('related_power_pin : "VDD";')
        w('related_ground_pin : "VSS";')
        arcs = [a for a in r["arcs"] if a["pin"] == o]
        if kind != "tie":
            # the transition tables as written (the file's own numbers)
            tabs = [(loads, [[float(fmt(x)) for x in row] for row in a[q]])
                    for a in arcs for q in ("rise_transition", "fall_transition") if q in a]
            mc = max_load(tabs, MAX_TRAN) if tabs else max(loads)
            if mc is None:
                sys.exit(f"liberty: {cell}/{o} [{data['corner']}]: transition above "
                         f"max_transition {fmt(MAX_TRAN)} ns at the first load index")
            w(f"max_capacitance : {fmt(mc)};")
            w(f"max_transition : {fmt(max(slews))};")
        for a in arcs:
            w.open("timing ()")
            w(f'related_pin : "{a["related"]}";')
            w(f"timing_sense : {a['sense']};")
            w(f"timing_type : {a['type']};")
            for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if q in a:
                    w.table(q, f"delay_template_{n}x{n}", a[q])
            w.close()
        for a in arcs:
            if "rise_power" not in a and "fall_power" not in a:
                continue
            w.open("internal_power ()")
            w(f'related_pin : "{a["related"]}";')
            w('related_pg_pin : "VDD";')
            for q in ("rise_power", "fall_power"):
                if q in a:
                    w.table(q, f"energy_template_{n}x{n}", a[q])
                else:
                    w.table(q, f"energy_template_{n}x{n}", [[0.0] * n] * n)
            w.close()
        w.close()
    w.close()


def write_lib(data, out_dir, sizes):
    name = f"{LIBNAME}_{data['tag']}"
    w = W()
    n, m = header(w, data, name)
    for cell in sorted(data["cells"]):
        r = data["cells"][cell]
        size = sizes.get(cell) or fallback_size(cell)
        if cell not in sizes:
            print(f"liberty: {cell}: no LEF SIZE, area estimated from cells/{cell}.cell",
                  file=sys.stderr)
        write_cell(w, cell, r, size, data, n, m)
    w.close()
    path = os.path.join(out_dir, name + ".lib")
    os.makedirs(out_dir, exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(w.lines) + "\n")
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corners", nargs="*", default=["typ", "slow", "fast"])
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "char"))
    ap.add_argument("--out", default=os.path.join(ROOT, "views", "lib"))
    ap.add_argument("--lef", default=os.path.join(ROOT, "views", "lef", "jolt_warden.lef"))
    a = ap.parse_args(argv)
    sizes = lef_sizes(a.lef)
    for c in a.corners:
        if c not in CORNERS:
            sys.exit(f"unknown corner {c}")
        with open(os.path.join(a.build, c + ".json")) as f:
            data = json.load(f)
        p = write_lib(data, a.out, sizes)
        print(f"liberty: wrote {os.path.relpath(p, ROOT)} ({len(data['cells'])} cells)")


if __name__ == "__main__":
    main()
