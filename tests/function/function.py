#!/usr/bin/env python3
"""Logic function of one cell's netlist against its Verilog model, at one corner.

    function.py --cell <name> --netlist <spice> --corner typ|slow [--out DIR]

The Verilog model (views/verilog/jolt_warden.v) is the reference: the stimulus (a vector list,
one vector per step) is run through the model in iverilog, which prints the outputs at every
sampling time, and through ngspice on the netlist (PWL sources).  Exit 0 only if every output
checked by the model (0 or 1; X while a storage cell holds no defined state yet is not
checked) is below function_low / above function_high of the rail (specification section 6:
10 % / 90 %) at every sample; otherwise exit 1 naming the vector, output, time and level.

Corners: the rows of the specification's `function_corners` (section 4: typ = mos_tt 3.3 V
25 C, slow = mos_ss 3.0 V 125 C), model, supply and temperature read from its corner table.

Stimulus:
* combinational cells: every input combination, in Gray-code order (one input changes per
  vector, so each arc is exercised once each way);
* latches and flops: the fixed sequences below, one input changes per vector: capture 0 and
  1, hold, transparency, asynchronous reset with the clock low and high, Q_N;
* tie cells: one vector, the output loaded by LOAD_C and TIE_LOAD_R to the opposite rail;
* inputs swing rail to rail in EDGE ns; every output carries LOAD_C;
* each output is sampled SETTLE[cell] ns after its input change (the stated settling time),
  the next vector follows SAMPLE_GAP ns later.
Fill and tap cells (no devices): the netlist may hold only VDD and VSS ports; every node must
be joined to VDD or VSS through the netlist's resistors (a broken rail leaves a node apart),
VDD and VSS must not be joined, and the DC current from VDD at the corner's supply must stay
below LEAK_MAX.

The cell's ports are connected by NAME (the .subckt line of the netlist): a netlist whose
input labels are swapped drives the wrong transistors and fails.  Result: <out>/result.json
(`make function` caches each run by the sha256 of the netlist, the Verilog models, the bench
code and the specification through signoff/cached.sh).  A transient is bounded by a count of
time points (tests/function/sim.py), never by seconds.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sim  # noqa: E402
from sim import ROOT, SimError  # noqa: E402
import cells  # noqa: E402  (char/cells.py, on the path through sim)
import spec  # noqa: E402  (signoff/spec.py, on the path through sim)

S = spec.load()
VERILOG = os.path.join(ROOT, "views", "verilog", "jolt_warden.v")
# name -> (model section, VDD, temperature): the specification's function_corners (section 4)
CORNERS = {n: (S.corner(n)["model"], S.corner(n)["vdd"], S.corner(n)["temp"])
           for n in S.words("function_corners")}
LOW, HIGH = S.number("function_low"), S.number("function_high")   # of VDD, section 6
LOAD_C = "10f"                  # on every output
TIE_LOAD_R = 100e3              # tie output to the opposite rail (33 uA at 3.3 V)
LEAK_MAX = 1e-9                 # A, fill / tap cells
EDGE = 0.2                      # ns, input 0-100 %
SAMPLE_GAP = 1.0                # ns from a sample to the next input change
# ns from an input change to the sample: 4x the slowest Liberty delay of the cell at the slow
# corner for the standard cells (4.6 ns at 100 fF); the ratioed polymorphic cells are 10x slower
SETTLE = {"jw_pnornand_1": 60.0, "jw_pdlat_1": 150.0, "jw_pdff_1": 150.0}
SETTLE_DEFAULT = 20.0


class CheckError(Exception):
    pass


# ------------------------------------------------------------------ stimulus
def gray_code(inputs):
    vecs = []
    for k in range(2 ** len(inputs)):
        g = k ^ (k >> 1)
        v = {p: (g >> (len(inputs) - 1 - i)) & 1 for i, p in enumerate(inputs)}
        vecs.append((v, " ".join(f"{p}={x}" for p, x in v.items())))
    return vecs


def sequence(start, steps):
    """start values, then (pin, value, label) steps -> [(values, label)]."""
    cur = dict(start)
    out = [(dict(cur), "start, no state stored yet")]
    for pin, val, label in steps:
        if cur[pin] == val:
            raise CheckError(f"stimulus step '{label}' changes nothing")
        cur[pin] = val
        out.append((dict(cur), f"{pin}={val}: {label}"))
    return out


def latch_vectors(d, g):
    return sequence({d: 0, g: 0}, [
        (g, 1, "transparent, captures 0"), (d, 1, "transparent, Q follows D to 1"),
        (d, 0, "transparent, Q follows D to 0"), (d, 1, "transparent, Q follows D to 1"),
        (g, 0, "closes holding 1"), (d, 0, "holds 1 against D=0"),
        (g, 1, "transparent, captures 0"), (g, 0, "closes holding 0"),
        (d, 1, "holds 0 against D=1"), (g, 1, "transparent, captures 1"),
        (g, 0, "closes holding 1"), (d, 0, "holds 1 against D=0")])


def flop_vectors(d, clk, reset_b):
    if reset_b is None:
        return sequence({d: 0, clk: 0}, [
            (clk, 1, "rising edge captures 0"), (clk, 0, "clock low, holds 0"),
            (d, 1, "holds 0 with clock low"), (clk, 1, "rising edge captures 1"),
            (d, 0, "holds 1 with clock high"), (clk, 0, "clock low, holds 1"),
            (clk, 1, "rising edge captures 0"), (d, 1, "holds 0 with clock high"),
            (clk, 0, "clock low, holds 0"), (clk, 1, "rising edge captures 1"),
            (clk, 0, "clock low, holds 1")])
    return sequence({d: 0, clk: 0, reset_b: 1}, [
        (reset_b, 0, "asynchronous reset, clock low"), (reset_b, 1, "reset released"),
        (d, 1, "holds 0 with clock low"), (clk, 1, "rising edge captures 1"),
        (clk, 0, "clock low, holds 1"), (d, 0, "holds 1 with clock low"),
        (clk, 1, "rising edge captures 0"), (d, 1, "holds 0 with clock high"),
        (clk, 0, "clock low, holds 0"), (clk, 1, "rising edge captures 1"),
        (reset_b, 0, "asynchronous reset, clock high"),
        (reset_b, 1, "reset released with clock high, no capture"),
        (clk, 0, "clock low, holds 0"), (clk, 1, "rising edge captures 1"),
        (clk, 0, "clock low, holds 1"), (reset_b, 0, "asynchronous reset of a 1, clock low"),
        (clk, 1, "rising edge during reset, stays 0"), (clk, 0, "clock low, in reset"),
        (reset_b, 1, "reset released with clock low"), (clk, 1, "rising edge captures 1")])


def vectors(cell, inputs):
    info = cells.CELLS[cell]
    if info["kind"] == "latch":
        vecs = latch_vectors(info["d"], info["enable"])
    elif info["kind"] == "flop":
        vecs = flop_vectors(info["d"], info["clk"], info["clear_b"])
    else:
        vecs = gray_code(inputs)
    if sorted(vecs[0][0]) != sorted(inputs):
        raise CheckError(f"{cell}: stimulus drives {sorted(vecs[0][0])}, "
                         f"the Verilog model has inputs {sorted(inputs)}")
    return vecs


# ------------------------------------------------------------------ Verilog reference
def verilog_ports(cell):
    """(inputs, outputs) of module `cell` in views/verilog/jolt_warden.v, in order."""
    text = open(VERILOG).read()
    m = re.search(rf"^module {cell}\b(.*?)^endmodule", text, re.M | re.S)
    if not m:
        raise CheckError(f"{VERILOG}: no module {cell}")
    body = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", m.group(1), flags=re.S)
    ports = {}
    for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
        ports.setdefault(kind, []).extend(n.strip() for n in names.split(","))
    return ports.get("input", []), ports.get("output", [])


def run_verilog(cell, inputs, outputs, vecs, step, settle, out):
    """Outputs of the model at every sampling time: [{output: '0'|'1'|'x'|'z'}]."""
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs]
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    tb.append(f"  {cell} dut ({conns});")
    fmt = " ".join("%b" for _ in outputs)
    args = "".join(f", {p}" for p in outputs)
    tb.append("  initial begin")
    for k, (vals, _) in enumerate(vecs):
        tb.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in vals.items()))
        tb.append(f"    #{settle:g} $display(\"S {k} {fmt}\"{args});")
        tb.append(f"    #{step - settle:g};")
    tb += ["    $finish;", "  end", "endmodule"]
    path = os.path.join(out, "tb.v")
    with open(path, "w") as f:
        f.write("\n".join(tb) + "\n")
    exe = os.path.join(out, "tb.vvp")
    r = subprocess.run(["iverilog", "-g2005", "-s", "tb", "-o", exe, VERILOG, path],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise CheckError(f"iverilog on {path}:\n{r.stderr}")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    samples = {}
    for m in re.finditer(r"^S (\d+) ?(.*)$", r.stdout, re.M):
        samples[int(m.group(1))] = dict(zip(outputs, m.group(2).split()))
    if r.returncode != 0 or len(samples) != len(vecs):
        raise CheckError(f"vvp {exe}: {len(samples)} of {len(vecs)} samples\n{r.stdout}{r.stderr}")
    return [samples[k] for k in range(len(vecs))]


# ------------------------------------------------------------------ ngspice
def pwl(values, step, vdd):
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pts += [(k * step, values[k - 1]), (k * step + EDGE, values[k])]
    return "PWL(" + " ".join(f"{t:g}n {v * vdd:g}" for t, v in pts) + ")"


def run_spice(cell, netlist, corner, inputs, outputs, vecs, expected, step, rundir):
    section, vdd, temp = CORNERS[corner]
    lib = sim.prepare(rundir, section)
    ports, text = sim.load_cell(netlist, cell)
    signals = [p for p in ports if p.upper() not in cells.POWER]
    if sorted(signals) != sorted(inputs + outputs):
        raise CheckError(f"{netlist}: .subckt {cell} ports {' '.join(signals)} differ from the "
                         f"Verilog model's {' '.join(inputs + outputs)}")
    nodes = {p: p.lower() for p in ports}
    deck = [f"* function check {cell} {corner}", f".include {lib}", f".temp {temp:g}",
            ".options method=gear reltol=1e-4", text,
            sim.instance("Xdut", cell, ports, nodes),
            f"Vvdd {nodes['VDD']} 0 {vdd:g}", f"Vvss {nodes['VSS']} 0 0"]
    for p in inputs:
        deck.append(f"V_{p} {nodes[p]} 0 {pwl([v[p] for v, _ in vecs], step, vdd)}")
    for p in outputs:
        deck.append(f"C_{p} {nodes[p]} 0 {LOAD_C}")
        if cells.CELLS[cell]["kind"] == "tie":
            rail = "0" if expected[0][p] == "1" else nodes["VDD"]
            deck.append(f"R_{p} {nodes[p]} {rail} {TIE_LOAD_R:g}")
    tstop, maxstep = len(vecs) * step, min(step / 50, 1.0)
    deck += [f".tran {step / 200:g}n {tstop:g}n 0 {maxstep:g}n",
             ".control", "set wr_singlescale", "run",
             "wrdata out.txt " + " ".join(f"v({nodes[p]})" for p in outputs), ".endc"]
    sim.run(rundir, deck, max_points=sim.point_cap(tstop, maxstep))
    t, cols = sim.read_wrdata(os.path.join(rundir, "out.txt"), outputs)
    if t[-1] < tstop * 1e-9 * (1 - 1e-6):
        raise CheckError(f"{cell} {corner}: transient ended at {t[-1]:g} s < {tstop:g} ns")
    return vdd, t, cols


def compare(cell, corner, vecs, expected, vdd, t, cols, step, settle):
    """Failures (text) and the worst margin (V) of the checked samples."""
    fails, margins, checked, defined = [], [], 0, set()
    for k, ((vals, label), exp) in enumerate(zip(vecs, expected)):
        ts = k * step + settle
        for p, e in exp.items():
            if e == "x":
                # only a storage cell before its first capture or reset may be undefined
                if p in defined:
                    raise CheckError(f"{cell}: Verilog model gives {p}=x at vector {k} "
                                     f"({label}) after it was defined")
                continue
            defined.add(p)
            v = float(np.interp(ts * 1e-9, t, cols[p]))
            checked += 1
            if e == "1":
                m, want = v - HIGH * vdd, f">= {HIGH * vdd:.2f} V"
            elif e == "0":
                m, want = LOW * vdd - v, f"<= {LOW * vdd:.2f} V"
            else:
                raise CheckError(f"{cell}: Verilog model gives {p}={e} at vector {k}")
            margins.append(m)
            if m < 0:
                fails.append(f"vector {k} ({label}): {p} = {v:.3f} V at {ts:g} ns, "
                             f"model {e} ({want})")
    return fails, (min(margins) if margins else None), checked


def rail_nodes(text):
    """Union-find over the netlist's resistors: {node: root}."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("."):
            continue
        if tok[0][0].lower() == "r":
            parent[find(tok[1])] = find(tok[2])
        elif tok[0][0].lower() in "cd":
            find(tok[1]), find(tok[2])
        else:
            raise CheckError(f"device-less cell holds a device: {line}")
    return find


def check_physical(cell, netlist, corner, rundir):
    section, vdd, temp = CORNERS[corner]
    ports, text = sim.load_cell(netlist, cell)
    fails = []
    if sorted(p.upper() for p in ports) != sorted(cells.POWER):
        fails.append(f"ports {' '.join(ports)}: a fill/tap cell has only VDD and VSS")
    body = "\n".join(l for l in text.splitlines()[1:] if l.strip().lower() != ".ends")
    find = rail_nodes(body)
    vdd_n, vss_n = find("VDD"), find("VSS")
    if vdd_n == vss_n:
        fails.append("VDD and VSS are joined by resistors")
    for n in sorted(set(tok for l in body.splitlines() for tok in l.split()[1:3])):
        if n != "0" and find(n) not in (vdd_n, vss_n):
            fails.append(f"node {n} is joined to neither VDD nor VSS (rail broken)")
    if fails:
        return fails, None, 0          # no DC operating point on a broken netlist
    lib = sim.prepare(rundir, section)
    nodes = {p: p.lower() for p in ports}
    deck = [f"* rails of {cell} {corner}", f".include {lib}", f".temp {temp:g}", text,
            sim.instance("Xdut", cell, ports, nodes), f"Vvdd {nodes.get('VDD', 'vdd')} 0 {vdd:g}",
            f"Vvss {nodes.get('VSS', 'vss')} 0 0", ".control", "op",
            "print i(vvdd)", ".endc"]
    out = sim.run(rundir, deck)
    m = re.search(r"^i\(vvdd\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise CheckError(f"{rundir}/ngspice.log: no i(vvdd)")
    leak = abs(float(m.group(1)))
    if leak > LEAK_MAX:
        fails.append(f"DC current from VDD {leak:.3g} A > {LEAK_MAX:g} A at {vdd:g} V")
    return fails, LEAK_MAX - leak, 1


# ------------------------------------------------------------------ main
def stimulus(cell, inputs, outputs, out):
    """(vectors, the Verilog model's outputs at each, step, settle) [ns] of a cell with signal
    ports: what compare() judges the simulation against; the model runs in iverilog in out"""
    settle = SETTLE.get(cell, SETTLE_DEFAULT)
    step = settle + SAMPLE_GAP
    vecs = vectors(cell, inputs) if inputs else [({}, "no inputs")]
    return vecs, run_verilog(cell, inputs, outputs, vecs, step, settle, out), step, settle


def check(cell, netlist, corner, out):
    info = cells.CELLS.get(cell)
    if info is None:
        raise CheckError(f"unknown cell {cell} (not in char/cells.py)")
    rundir = os.path.join(out, "run")
    inputs, outputs = verilog_ports(cell)
    if info["kind"] == "phys":
        if inputs or outputs:
            raise CheckError(f"{VERILOG}: {cell} is device-less but its model has signal ports")
        fails, margin, checked = check_physical(cell, netlist, corner, rundir)
        return dict(vectors=1, checked=checked, margin=margin, margin_unit="A", fails=fails,
                    settle_ns=None)
    vecs, expected, step, settle = stimulus(cell, inputs, outputs, out)
    vdd, t, cols = run_spice(cell, netlist, corner, inputs, outputs, vecs, expected, step,
                             rundir)
    fails, margin, checked = compare(cell, corner, vecs, expected, vdd, t, cols, step, settle)
    if checked == 0:
        fails.append("the model defines no output at any sample")
    return dict(vectors=len(vecs), checked=checked, margin=margin, margin_unit="V",
                fails=fails, settle_ns=settle)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS),
                    help="a corner of the specification's function_corners")
    ap.add_argument("--out", help="result dir (default build/function/adhoc/<cell>_<corner>)")
    a = ap.parse_args()
    out = os.path.abspath(a.out or os.path.join(ROOT, "build", "function", "adhoc",
                                                f"{a.cell}_{a.corner}"))
    tag = f"{a.cell} {a.corner} ({a.netlist})"
    os.makedirs(out, exist_ok=True)
    result_path = os.path.join(out, "result.json")
    if os.path.exists(result_path):
        os.remove(result_path)
    t0, c0 = time.time(), time.process_time() + sum(os.times()[2:4])
    try:
        res = check(a.cell, a.netlist, a.corner, out)
    except (CheckError, SimError) as e:
        res = dict(vectors=0, checked=0, margin=None, margin_unit=None, fails=[str(e)],
                   settle_ns=None)
    res.update(cell=a.cell, corner=a.corner, netlist=os.path.abspath(a.netlist),
               model="%s %g V %g C" % CORNERS[a.corner], **{"pass": not res["fails"]},
               wall_s=round(time.time() - t0, 2),
               cpu_s=round(time.process_time() + sum(os.times()[2:4]) - c0, 2))
    with open(result_path, "w") as f:
        json.dump(res, f, indent=1)
    if res["pass"]:
        unit = res["margin_unit"]
        print(f"PASS {tag}: {res['checked']} samples of {res['vectors']} vectors, worst margin "
              f"{res['margin']:.3g} {unit}, {res['wall_s']} s")
        return 0
    for f in res["fails"]:
        print(f"FAIL {tag}: {f}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
