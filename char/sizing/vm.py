#!/usr/bin/env python3
"""Switching points (DC, at the typ corner of docs/specification.md, section 4: mos_tt,
25 C, VDD = 3.3 V) of the hand CDL netlists and the unit-inverter sizing scan behind
docs/sizing.md.
usage: char/sizing/vm.py [rundir]   (default build/char/sizing)"""
import os, re, subprocess, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_cdl import ROOT, KIT, MODELS, MODEL, PDK_ROOT, TEMP, VDD, read_cdl, spice

def sim(rundir, name, body, vin="VIN", out="OUT"):
    sp = "\n".join(["* vm %s" % name, ".lib %s %s" % (MODELS, MODEL), ".temp %g" % TEMP, body,
                    "VDD VDD 0 %g" % VDD, "VSS VSS 0 0", "%s IN 0 0" % vin,
                    ".control", "dc %s 0 %g 0.001" % (vin, VDD),
                    "meas dc vm find v(IN) when v(%s)=v(IN)" % out, "quit", ".endc", ".end", ""])
    open(os.path.join(rundir, name + ".sp"), "w").write(sp)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT))
    m = re.search(r"^\s*vm\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
    return float(m.group(1)) if m else float("nan")

def cell(rundir, c, conn, out):
    ports, sub = read_cdl(c)
    inst = "X0 " + " ".join(conn.get(p, p) for p in ports) + " " + c
    return sim(rundir, "%s_%s" % (c, "_".join("%s%s" % kv for kv in sorted(conn.items()) if kv[1] == "IN")),
               sub + "\n" + inst, out=out)

def main():
    rundir = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "char", "sizing")
    os.makedirs(rundir, exist_ok=True)
    spice.prepare_rundir(rundir)
    print("unit scan: nmos w/l, pmos w/l x fingers -> VM")
    for wn, ln, wp, lp, m in [(0.50, 0.45, 0.86, 0.40, 1), (0.40, 0.45, 0.86, 0.40, 1),
                              (0.30, 0.45, 0.86, 0.40, 1), (0.50, 0.45, 0.86, 0.40, 2),
                              (0.50, 0.45, 0.86, 0.45, 2)]:
        body = ("XN OUT IN VSS VSS sg13_hv_nmos w=%gu l=%gu\n" % (wn, ln) +
                "".join("XP%d OUT IN VDD VDD sg13_hv_pmos w=%gu l=%gu\n" % (k, wp, lp) for k in range(m)))
        print("  n %.2f/%.2f  p %.2f/%.2f x%d : %.3f V" %
              (wn, ln, wp, lp, m, sim(rundir, "scan_%g_%g_%g_%g_%d" % (wn, ln, wp, lp, m), body)))
    print("cells (other inputs non-controlling):")
    jobs = [("jw_inv_1", {"A": "IN", "Y": "OUT"}, "OUT"),
            ("jw_inv_2", {"A": "IN", "Y": "OUT"}, "OUT"),
            ("jw_inv_4", {"A": "IN", "Y": "OUT"}, "OUT"),
            ("jw_buf_2", {"A": "IN"}, "an"),
            ("jw_buf_4", {"A": "IN"}, "an"),
            ("jw_nand2_1", {"A": "IN", "B": "VDD", "Y": "OUT"}, "OUT"),
            ("jw_nand2_1", {"A": "VDD", "B": "IN", "Y": "OUT"}, "OUT"),
            ("jw_nand2_1", {"A": "IN", "B": "IN", "Y": "OUT"}, "OUT"),
            ("jw_nor2_1", {"A": "IN", "B": "VSS", "Y": "OUT"}, "OUT"),
            ("jw_nor2_1", {"A": "VSS", "B": "IN", "Y": "OUT"}, "OUT"),
            ("jw_nor2_1", {"A": "IN", "B": "IN", "Y": "OUT"}, "OUT")]
    for c, conn, out in jobs:
        if out == "an":   # buffer: input stage, probe the internal node X0.an
            ports, sub = read_cdl(c)
            inst = "X0 " + " ".join(conn.get(p, p) for p in ports) + " " + c
            v = sim(rundir, c, sub + "\n" + inst, out="X0.an")
            print("  %-11s A (input stage)       : %.3f V" % (c, v))
        else:
            v = cell(rundir, c, conn, out)
            sw = ",".join(k for k, x in sorted(conn.items()) if x == "IN")
            print("  %-11s %-21s : %.3f V" % (c, sw, v))

if __name__ == "__main__":
    main()
