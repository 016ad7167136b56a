#!/usr/bin/env python3
"""views/verilog/jolt_warden.v against the Liberty functions.

Every cell with a netlist in cells/*.cdl must be a module of jolt_warden.v
and a cell of each views/lib/*.lib.  From the typ Liberty (pin directions,
function strings, ff / latch groups) this script computes the expected
outputs (combinational: all input vectors; sequential: a random sequence of
data / clock / clear events) and writes a testbench that checks the Verilog
models; iverilog + vvp run it.  Also compiles the models with
USE_POWER_PINS.  Exit 1 on any mismatch.

Each call works in a folder of its own under build/tests/views/verilog_truth/ (testbench and
compiled models), removed when the test passes and named when it fails, so that two calls
never share a file.
"""

import glob
import itertools
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
import libparse  # noqa: E402

VLOG = os.path.join(ROOT, "views", "verilog", "jolt_warden.v")
LIBDIR = os.path.join(ROOT, "views", "lib")
TYP = os.path.join(LIBDIR, "jolt_warden_typ_3p30V_25C.lib")
BUILD = os.path.join(ROOT, "build", "tests", "views", "verilog_truth")
# ns between input changes: above the slowest typical delay and check limit of the models
# (the polymorphic storage cells: about 10 ns clock->Q)
STEP = 40


def cell_list():
    return sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(ROOT, "cells", "*.cdl")))


def main():
    errors = []
    cells = cell_list()
    if not cells:
        sys.exit("no cells/*.cdl")
    libs = sorted(glob.glob(os.path.join(LIBDIR, "jolt_warden_*.lib")))
    if len(libs) != 3:
        errors.append(f"expected 3 Liberty files in views/lib, found {len(libs)}")
    parsed = {}
    for lp in libs:
        parsed[lp] = libparse.read(lp)
        have = {g.args[0] for g in parsed[lp].sub("cell")}
        for c in cells:
            if c not in have:
                errors.append(f"{os.path.basename(lp)}: no cell {c}")
    with open(VLOG) as f:
        vtext = f.read()
    for c in cells:
        if not re.search(rf"^module {c}\b", vtext, re.M):
            errors.append(f"jolt_warden.v: no module {c}")
    lib = parsed.get(TYP) or libparse.read(TYP)

    rnd = random.Random(5)
    tb = ["`timescale 1ns/1ps", "module tb;", "  integer errors = 0;"]
    body = []
    nchecks = 0
    for c in cells:
        g = lib.one("cell", c)
        if g is None:
            continue
        pins = g.sub("pin")
        ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
        outs = [p for p in pins if p.attrs.get("direction") == "output"]
        if not pins:
            body.append(f"  {c} u_{c} ();")
            continue
        for p in ins:
            tb.append(f"  reg {c}_{p};")
        for p in outs:
            tb.append(f"  wire {c}_{p.args[0]};")
        conns = ", ".join(f".{p}({c}_{p})" for p in ins + [o.args[0] for o in outs])
        body.append(f"  {c} u_{c} ({conns});")
        ff, latch = g.one("ff"), g.one("latch")
        steps = []      # list of (assignments dict, expected outputs dict)

        def outputs(vals, state):
            exp = {}
            for o in outs:
                f = o.attrs["function"]
                env = dict(vals)
                if state is not None:
                    env["IQ"], env["IQN"] = state, 1 - state
                exp[o.args[0]] = libparse.evaluate(f, env)
            return exp

        if ff is None and latch is None:
            for bits in itertools.product([0, 1], repeat=len(ins)):
                vals = dict(zip(ins, bits))
                steps.append((vals, outputs(vals, None)))
        elif ff is not None:
            clk_expr = ff.attrs["clocked_on"]
            clk = re.findall(r"[A-Za-z_]\w*", clk_expr)[0]
            nxt = ff.attrs["next_state"]
            clr = ff.attrs.get("clear")
            pre = ff.attrs.get("preset")
            others = [p for p in ins if p != clk]
            vals = {p: 0 for p in ins}
            state = None

            def async_(vals, state):
                if clr and libparse.evaluate(clr, vals):
                    return 0
                if pre and libparse.evaluate(pre, vals):
                    return 1
                return state

            # start: initialise through the clock with every async off
            for p in others:
                vals[p] = 1 if (clr and p in clr) or (pre and p in pre) else 0
            steps.append((dict(vals), None))
            for i in range(60):
                # change data / async inputs with the clock low
                for p in others:
                    if rnd.random() < (0.15 if (clr and p in clr) or (pre and p in pre) else 0.5):
                        vals[p] = 1 - vals[p]
                vals[clk] = 0
                state = async_(vals, state)
                steps.append((dict(vals), outputs(vals, state) if state is not None else None))
                vals[clk] = 1
                if libparse.evaluate(clk_expr, vals):
                    st = async_(vals, None)
                    state = st if st is not None else libparse.evaluate(nxt, vals)
                steps.append((dict(vals), outputs(vals, state)))
                vals[clk] = 0
                steps.append((dict(vals), outputs(vals, state)))
        else:
            en_expr, din = latch.attrs["enable"], latch.attrs["data_in"]
            vals = {p: 0 for p in ins}
            state = None
            for i in range(80):
                for p in ins:
                    if rnd.random() < 0.5:
                        vals[p] = 1 - vals[p]
                if libparse.evaluate(en_expr, vals):
                    state = libparse.evaluate(din, vals)
                steps.append((dict(vals), outputs(vals, state) if state is not None else None))
        for vals, exp in steps:
            body.append("    " + " ".join(f"{c}_{p} = 1'b{v};" for p, v in vals.items()) + f" #{STEP};")
            if exp is None:
                continue
            for o, v in exp.items():
                nchecks += 1
                body.append(f"    if ({c}_{o} !== 1'b{v}) begin errors = errors + 1; "
                            f"$display(\"FAIL {c} {o}=%b expected {v} at "
                            f"{' '.join(f'{p}={x}' for p, x in vals.items())}\", {c}_{o}); end")
    insts = [b for b in body if b.startswith("  jw_")]
    stim = [b for b in body if not b.startswith("  jw_")]
    tb += insts
    tb.append("  initial begin")
    tb += stim
    tb.append(f'    $display("checks {nchecks} errors %0d", errors);')
    tb.append("    $finish;")
    tb.append("  end")
    tb.append("endmodule")
    os.makedirs(BUILD, exist_ok=True)
    run = tempfile.mkdtemp(prefix="run.", dir=BUILD)
    tbp = os.path.join(run, "tb_truth.v")
    with open(tbp, "w") as f:
        f.write("\n".join(tb) + "\n")
    exe = os.path.join(run, "tb_truth.vvp")
    r = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", exe, VLOG, tbp],
                       capture_output=True, text=True)
    msgs = [l for l in r.stderr.splitlines() if "Timing checks are not supported" not in l]
    if r.returncode != 0 or msgs:
        errors.append("iverilog: " + "\n".join(msgs))
    else:
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        for l in r.stdout.splitlines():
            if l.startswith("FAIL"):
                errors.append(l)
        m = re.search(r"checks (\d+) errors (\d+)", r.stdout)
        if not m or int(m.group(2)) != 0 or int(m.group(1)) == 0:
            errors.append("testbench did not pass")
    r = subprocess.run(["iverilog", "-g2005", "-gspecify", "-DUSE_POWER_PINS", "-o",
                        os.path.join(run, "pp.vvp"), VLOG], capture_output=True, text=True)
    if r.returncode != 0:
        errors.append("iverilog USE_POWER_PINS: " + r.stderr)
    if errors:
        print("\n".join(errors))
        print(f"test_verilog_truth: FAIL (files in {run})")
        return 1
    shutil.rmtree(run)
    print(f"test_verilog_truth: OK ({len(cells)} cells, {nchecks} checks)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
