#!/usr/bin/env python3
"""Functional check of the hand CDL netlists (cells/*.cdl) with ngspice.

Each cell gets a transient with piecewise-linear inputs: one step per vector
(STEP ns), outputs sampled just before the end of the step and compared with
the expected logic value (high > function_high x VDD, low < function_low x VDD,
specification section 6), at the typ corner of the specification (section 4:
model, VDD and temperature of its row).  The CDL M-lines
are turned into X-instances because the kit's hv devices are subcircuits in
the ngspice models.  Run dir: build/char/check_cdl (or $1).

usage: char/sizing/check_cdl.py [rundir]   -> exit 1 on any failure
"""
import itertools, os, re, subprocess, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff"))
import spice  # noqa: E402  the kit .spiceinit of a run dir
import spec  # noqa: E402  signoff/spec.py, the reader of docs/specification.md

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech/ngspice/models/cornerMOShv.lib")
S = spec.load()
TYP = S.corner("typ")
MODEL, VDD, TEMP = TYP["model"], TYP["vdd"], TYP["temp"]    # specification section 4
HI, LO = S.number("function_high"), S.number("function_low")  # of VDD, section 6
STEP, TR = 20e-9, 0.1e-9
LOAD = "10f"

def tt(fn, names):
    """all input combinations -> list of (inputs dict, outputs dict)"""
    out = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        i = dict(zip(names, bits))
        out.append((i, fn(**i)))
    return out

COMB = {
    "jw_inv_1": tt(lambda A: {"Y": 1 - A}, ["A"]),
    "jw_inv_2": tt(lambda A: {"Y": 1 - A}, ["A"]),
    "jw_inv_4": tt(lambda A: {"Y": 1 - A}, ["A"]),
    "jw_buf_2": tt(lambda A: {"X": A}, ["A"]),
    "jw_buf_4": tt(lambda A: {"X": A}, ["A"]),
    "jw_nand2_1": tt(lambda A, B: {"Y": 1 - (A & B)}, ["A", "B"]),
    "jw_nor2_1": tt(lambda A, B: {"Y": 1 - (A | B)}, ["A", "B"]),
    "jw_buf_1": tt(lambda A: {"X": A}, ["A"]),
    "jw_nand2_2": tt(lambda A, B: {"Y": 1 - (A & B)}, ["A", "B"]),
    "jw_nor2_2": tt(lambda A, B: {"Y": 1 - (A | B)}, ["A", "B"]),
    "jw_nand3_1": tt(lambda A, B, C: {"Y": 1 - (A & B & C)}, ["A", "B", "C"]),
    "jw_nor3_1": tt(lambda A, B, C: {"Y": 1 - (A | B | C)}, ["A", "B", "C"]),
    "jw_and2_1": tt(lambda A, B: {"X": A & B}, ["A", "B"]),
    "jw_or2_1": tt(lambda A, B: {"X": A | B}, ["A", "B"]),
    "jw_xor2_1": tt(lambda A, B: {"X": A ^ B}, ["A", "B"]),
    "jw_xnor2_1": tt(lambda A, B: {"Y": 1 - (A ^ B)}, ["A", "B"]),
    "jw_a21oi_1": tt(lambda A1, A2, B1: {"Y": 1 - ((A1 & A2) | B1)}, ["A1", "A2", "B1"]),
    "jw_o21ai_1": tt(lambda A1, A2, B1: {"Y": 1 - ((A1 | A2) & B1)}, ["A1", "A2", "B1"]),
    "jw_mux2_1": tt(lambda A0, A1, S: {"X": A1 if S else A0}, ["A0", "A1", "S"]),
    "jw_tiehi": [({}, {"L_HI": 1})],
    "jw_tielo": [({}, {"L_LO": 0})],
}

def latch_seq():
    s, q = [], None
    for g, d in [(1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1),
                 (1, 1), (0, 1), (0, 0), (0, 1)]:
        if g: q = d
        s.append(({"GATE": g, "D": d}, {"Q": q}))
    return s

def dff_seq():
    """(D, CLK, RESET_B) steps, reference model evaluated step by step"""
    steps = [(1, 0, 0), (1, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1), (0, 1, 1),
             (0, 0, 1), (0, 1, 1), (1, 1, 1), (1, 0, 1), (1, 1, 1), (1, 1, 0),
             (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 1),
             (0, 0, 1), (0, 0, 0),
             (1, 0, 1), (1, 1, 1), (1, 0, 1)]
    s, q, clk0 = [], None, 0
    for d, c, r in steps:
        if not r: q = 0
        elif c and not clk0: q = d
        clk0 = c
        s.append(({"D": d, "CLK": c, "RESET_B": r}, {"Q": q, "Q_N": None if q is None else 1 - q}))
    return s

SEQ = {"jw_dlhq_1": latch_seq(), "jw_dfrbp_1": dff_seq()}

def read_cdl(cell):
    txt = open(os.path.join(ROOT, "cells", cell + ".cdl")).read()
    body, ports = [], None
    for ln in txt.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            ports = t[2:]
        if t[0][0] in "Mm":
            ln = "X" + ln        # kit hv devices are subcircuits in ngspice
        body.append(ln)
    return ports, "\n".join(body)

def pwl(vals):
    pts = ["0 %g" % (vals[0] * VDD)]
    for k in range(1, len(vals)):
        t = k * STEP
        pts.append("%g %g %g %g" % (t, vals[k - 1] * VDD, t + TR, vals[k] * VDD))
    return "PWL(" + " ".join(pts) + ")"

def run(cell, vecs, rundir):
    ports, sub = read_cdl(cell)
    ins = list(vecs[0][0].keys())
    outs = list(vecs[0][1].keys())
    L = ["* check %s" % cell, ".lib %s %s" % (MODELS, MODEL), ".temp %g" % TEMP, sub,
         "X0 " + " ".join(p for p in ports) + " " + cell,
         "VDD VDD 0 %g" % VDD, "VSS VSS 0 0"]
    for i in ins:
        L.append("V%s %s 0 %s" % (i, i, pwl([v[0][i] for v in vecs])))
    for o in outs:
        L.append("C%s %s 0 %s" % (o, o, LOAD))
    L.append(".tran 0.02n %gn" % (len(vecs) * STEP * 1e9))
    L.append(".control\nrun")
    for k in range(len(vecs)):
        for o in outs:
            L.append("meas tran s_%s_%d find v(%s) at=%gn" % (o.lower(), k, o, ((k + 1) * STEP - 1e-9) * 1e9))
    L.append("quit\n.endc\n.end\n")
    sp = os.path.join(rundir, cell + ".sp")
    open(sp, "w").write("\n".join(L))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    r = subprocess.run(["ngspice", "-b", cell + ".sp"], cwd=rundir, env=env,
                       capture_output=True, text=True)
    open(os.path.join(rundir, cell + ".log"), "w").write(r.stdout + r.stderr)
    got = dict((m.group(1), float(m.group(2))) for m in
               re.finditer(r"^\s*(s_\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M))
    fails = []
    for k, (vi, vo) in enumerate(vecs):
        for o, e in vo.items():
            v = got.get("s_%s_%d" % (o.lower(), k))
            if e is None:
                continue
            ok = v is not None and (v > HI * VDD if e else v < LO * VDD)
            if not ok:
                fails.append("step %d in %s: %s=%s expected %d" % (k, vi, o, v, e))
    return fails

def main():
    rundir = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "char", "check_cdl")
    os.makedirs(rundir, exist_ok=True)
    spice.prepare_rundir(rundir)
    bad = 0
    for cell, vecs in list(COMB.items()) + list(SEQ.items()):
        f = run(cell, vecs, rundir)
        print("%-12s %s (%d vectors)" % (cell, "FAIL" if f else "ok", len(vecs)))
        for x in f:
            print("    " + x)
        bad += bool(f)
    print("%d failing cell(s)" % bad)
    sys.exit(1 if bad else 0)

if __name__ == "__main__":
    main()
