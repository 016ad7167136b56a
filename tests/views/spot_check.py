#!/usr/bin/env python3
"""Spot check of the Liberty tables: a few table points are re-simulated in
a separate ngspice run (batch ngspice binary, one instance of the cell's Magic R+C
extraction build/extract/<cell>.spice, the kit's
`.lib cornerMOShv.lib <section>`, measurements with .meas) and compared
with the values read from views/lib/*.lib.  Pass: every point within spot_check_tolerance
(specification section 6).  Corners: the built rows of the specification's corner table
(section 4); the Liberty file of a corner is views/lib/jolt_warden_<tag>.lib, its model
section the row's.  A run is bounded by a count of time points (`stop after N`, N from
tests/function/sim.py's point_cap), never by seconds.

Stimulus conventions follow the Liberty header: linear input ramps whose
20-80 % time is the table slew, delay 50 %-50 %, transition 20-80 %, load
= index_2 on the measured output (the other output of a flop at the
smallest load index).
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "tests", "function"))
import libparse  # noqa: E402
import spice  # noqa: E402
import sim  # noqa: E402  point_cap; puts signoff/ on the path
import spec  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGDIR = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
OUT = os.path.join(ROOT, "build", "tests", "views", "spot")
NETLISTS = os.path.join(ROOT, "build", "extract")
S = spec.load()
TOL = S.number("spot_check_tolerance") / 100
# corner -> (Liberty file, model section), the built corners of the specification
LIBS = {c["name"]: (c["liberty"], c["model"]) for c in S.corners("built")}
TSTEP = 0.01                  # ns, .tran step; ngspice's max step is the same (tstep < tstop/50)

# corner, cell, related pin, output, table, slew index, load index, side inputs
POINTS = [
    ("typ", "jw_inv_1", "A", "Y", "cell_rise", 2, 3, {}),
    ("typ", "jw_inv_1", "A", "Y", "fall_transition", 5, 5, {}),
    ("typ", "jw_nand2_1", "A", "Y", "cell_fall", 1, 4, {"B": 1}),
    ("typ", "jw_buf_4", "A", "X", "cell_fall", 0, 6, {}),
    ("slow", "jw_nor2_1", "B", "Y", "rise_transition", 3, 2, {"A": 0}),
    ("slow", "jw_a21oi_1", "A1", "Y", "cell_fall", 4, 4, {"A2": 1, "B1": 0}),
    ("fast", "jw_a21oi_1", "A1", "Y", "cell_rise", 4, 6, {"A2": 1, "B1": 0}),
    ("typ", "jw_dfrbp_1", "CLK", "Q", "cell_rise", 3, 3, {"RESET_B": 1}),
    ("slow", "jw_dfrbp_1", "CLK", "Q", "fall_transition", 2, 5, {"RESET_B": 1}),
    ("typ", "jw_pdff_1", "CLK", "Q", "cell_rise", 1, 4, {}),
    ("fast", "jw_pdff_1", "CLK", "Q_N", "cell_rise", 5, 2, {}),
]


def netlist(cell):
    """The cell's Magic R+C extraction (what the Liberty was characterized from)."""
    path = os.path.join(NETLISTS, cell + ".spice")
    if not os.path.exists(path):
        sys.exit(f"spot_check: {path} missing (make extract)")
    return path


def subckt(cell):
    """The extracted subckt, without top-level .end lines."""
    out = []
    with open(netlist(cell)) as f:
        for line in f:
            if line.strip().lower() == ".end":
                continue
            out.append(line.rstrip("\n"))
    return "\n".join(out)


def lib_point(lib, cell, rel, out, table, i, j):
    c = lib.one("cell", cell)
    p = c.one("pin", out)
    for t in p.sub("timing"):
        if t.attrs["related_pin"] == rel and t.attrs.get("timing_type", "combinational") \
                in ("combinational", "rising_edge"):
            g = t.one(table)
            tpl = lib.one("lu_table_template", g.args[0])
            idx1 = libparse.floats(g.complex.get("index_1", tpl.complex["index_1"])[0][0])
            idx2 = libparse.floats(g.complex.get("index_2", tpl.complex["index_2"])[0][0])
            return libparse.table(g)[i][j], idx1[i], idx2[j], t.attrs.get("timing_sense"), \
                t.attrs.get("timing_type")
    raise KeyError(f"{cell} {rel}->{out}")


def ports(cell):
    """Port names in the extracted .subckt order (Magic writes them in label order)."""
    with open(netlist(cell)) as f:
        for line in f:
            t = line.split()
            if t and t[0].upper() == ".SUBCKT" and t[1] == cell:
                return t[2:]
    raise KeyError(cell)


def run_point(n, pt, lib, V, section, T):
    corner, cell, rel, out, table, i, j, side = pt
    val, slew, load, sense, ttype = lib_point(lib, cell, rel, out, table, i, j)
    ramp = slew / 0.6
    orise = table in ("cell_rise", "rise_transition")
    lines = [f"* spot check {n}", f".lib {NGDIR}/models/cornerMOShv.lib {section}",
             f".temp {T}", ".options reltol=1e-6", subckt(cell)]
    pl = ports(cell)
    srcs = []
    meas_trig = None
    if ttype == "rising_edge":
        # flop: D=0 captured at the first clock, D=1 (or 0) before the second
        t1, t2 = 20.0, 80.0
        dnew = 1 if orise == (out == "Q") else 0
        srcs.append(f"vclk clk 0 pwl(0 0 {t1 - ramp / 2}n 0 {t1 + ramp / 2}n {V} "
                    f"{t1 + 20 - ramp / 2}n {V} {t1 + 20 + ramp / 2}n 0 "
                    f"{t2 - ramp / 2}n 0 {t2 + ramp / 2}n {V})")
        srcs.append(f"vd d 0 pwl(0 {V * (1 - dnew)} 50n {V * (1 - dnew)} 50.2n {V * dnew})")
        nodes = {"CLK": "clk", "D": "d"}
        trig_edge = "RISE=2"
        tstop = t2 + 60
    else:
        pos = sense == "positive_unate"
        irise = orise if pos else not orise
        t1 = 5.0
        v0, v1 = (0, V) if irise else (V, 0)
        srcs.append(f"vin inp 0 pwl(0 {v0} {t1 - ramp / 2}n {v0} {t1 + ramp / 2}n {v1})")
        nodes = {rel: "inp"}
        trig_edge = "RISE=1" if irise else "FALL=1"
        tstop = t1 + 60
    for p, v in side.items():
        srcs.append(f"v{p.lower()} n_{p.lower()} 0 {V * v}")
        nodes[p] = f"n_{p.lower()}"
    inst = []
    for p in pl:
        if p == "VDD":
            inst.append("vdd")
        elif p == "VSS":
            inst.append("0")
        elif p in nodes:
            inst.append(nodes[p])
        else:
            inst.append(f"o_{p.lower()}")
    lines += [f"vvdd vdd 0 {V}"] + srcs + [f"xdut {' '.join(inst)} {cell}"]
    outs_all = [p for p in pl if p not in nodes and p not in ("VDD", "VSS")]
    first_load = float(lib.one("lu_table_template", "delay_template_7x7")
                       .complex["index_2"][0][0].replace('"', "").split(",")[0])
    for o in outs_all:
        c = load if o == out else first_load
        lines.append(f"c_{o.lower()} o_{o.lower()} 0 {c * 1e3}f")
    trig = "clk" if ttype == "rising_edge" else "inp"
    on = f"o_{out.lower()}"
    oedge = "RISE=1" if orise else "FALL=1"
    if table.startswith("cell_"):
        lines.append(f".meas tran res TRIG v({trig}) VAL={V / 2} {trig_edge} "
                     f"TARG v({on}) VAL={V / 2} {oedge}")
    else:
        a, b = (0.2 * V, 0.8 * V) if orise else (0.8 * V, 0.2 * V)
        if ttype == "rising_edge":
            # the transition after the second clock edge
            lines.append(f".meas tran res TRIG v({on}) VAL={a} {oedge} "
                         f"TARG v({on}) VAL={b} {oedge}")
        else:
            lines.append(f".meas tran res TRIG v({on}) VAL={a} {oedge} "
                         f"TARG v({on}) VAL={b} {oedge}")
    cap = sim.point_cap(tstop, TSTEP)
    lines += [f".tran {TSTEP:g}n {tstop}n", ".control", f"stop after {cap}", "run", "quit",
              ".endc", ".end"]
    d = os.path.join(OUT, f"p{n}_{corner}_{cell}")
    os.makedirs(d, exist_ok=True)
    spice.prepare_rundir(d)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env,
                       capture_output=True, text=True)
    if "condition met: stop" in r.stdout + r.stderr:
        return val, None, slew, load, (f"stopped at the cap of {cap} time points "
                                       f"({sim.POINTS_PER_MAX_STEP} x tstop / max step + "
                                       f"{sim.POINTS_EXTRA}) before {tstop} ns ({d}/deck.sp)")
    m = re.search(r"^res\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
    if not m:
        return val, None, slew, load, r.stdout[-1500:] + r.stderr[-1500:]
    return val, float(m.group(1)) * 1e9, slew, load, None


def main():
    bad = 0
    libs = {}
    for n, pt in enumerate(POINTS):
        corner = pt[0]
        fname, section = LIBS[corner]
        if corner not in libs:
            libs[corner] = libparse.read(os.path.join(ROOT, "views", "lib", fname))
        lib = libs[corner]
        oc = lib.sub("operating_conditions")[0]
        V, T = float(oc.attrs["voltage"]), float(oc.attrs["temperature"])
        val, sim, slew, load, err = run_point(n, pt, lib, V, section, T)
        tag = f"{corner:4s} {pt[1]:11s} {pt[2]}->{pt[3]} {pt[4]:15s} slew {slew:g} load {load:g}"
        if sim is None:
            print(f"FAIL {tag}: no measurement\n{err}")
            bad += 1
            continue
        e = abs(sim - val) / abs(sim)
        ok = e <= TOL
        bad += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {tag}: lib {val:.5g} ns, spice {sim:.5g} ns "
              f"({100 * e:.2f} %)")
    print(f"spot_check: {'OK' if not bad else 'FAIL'} ({len(POINTS) - bad}/{len(POINTS)} "
          f"within {100 * TOL:g} %, {S.section('spot_check_tolerance')})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
