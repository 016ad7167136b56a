#!/usr/bin/env python3
"""make faults: every damage in tests/cases/faults.txt is caught, every undamaged copy passes
(the fault catalogue, specification section 11, kinds a-h).

For each catalogue line a damaged copy is made in build/faults/<id>/ from the real build and
fed to its entry point (make check-cell / check-lef / check-lib / check-tamper, or jwgen);
the entry point must exit non-zero and name every check listed under "caught by".  For every
(entry point, cell) an undamaged copy goes the same way (build/faults/control-<entry>-<cell>/)
and must pass, so that a damaged copy does not fail for another reason.

Cases run in parallel (--jobs, default 3), each in run folders of its own: build/faults/<id>/
and the OUT=<that folder>/... given to its entry point (the brown-out decks of check-tamper go
to char/tamper/run.py's cache, where each ngspice run has a private folder until it is
published).  Cases are cached: one is rerun only when its input file (the damaged or undamaged
copy), its catalogue line or the checking code changed.
`run.py ID...` runs only the cases named (controls are named control-<entry>-<cell>).
Writes reports/faults.md; exit 1 if any damage got through or any control failed.
"""
import argparse
import concurrent.futures as cf
import glob
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
OUT = os.path.join(ROOT, "build", "faults")
CATALOGUE = os.path.join(ROOT, "tests", "cases", "faults.txt")
LEF = os.path.join(ROOT, "views", "lef", "jolt_warden.lef")
LIB = os.path.join(ROOT, "views", "lib", "jolt_warden_typ_3p30V_25C.lib")
JWGEN = os.path.join(ROOT, "gen", "target", "release", "jwgen")
RULES = os.path.join(ROOT, "tech", "sg13g2_hv.rules")
# what the checks read besides the file under test: a change here reruns every case
CHECKER = ["signoff/*.sh", "signoff/*.py", "signoff/*.tcl", "signoff/check.mk", "char/tamper/run.py",
           "char/tamper/check_tamper.sh", "char/spice.py", "char/libparse.py", "tests/function/*.py",
           "tests/faults/*.py", "cells/*.cdl", "views/verilog/jolt_warden.v", "build/gds/jw_inv_1.gds",
           "build/extract/jw_pnornand_1.spice", "tech/sg13g2_hv.rules", "gen/target/release/jwgen",
           "Makefile", "char/*.mk", "tests/faults/faults.mk", "tests/function/function.mk",
           "tests/views/test_sta_read.sh", "tests/views/power_netlist.py", "docs/specification.md"]
ENTRY = {"cell": "check-cell", "lef": "check-lef", "lib": "check-lib", "tamper": "check-tamper", "jwgen": "jwgen"}
T0 = time.time()


def log(*a):
    print("[%5.0fs]" % (time.time() - T0), *a, flush=True)


class Case:
    def __init__(self, ident, kind, cell, entry, expect, damage, line):
        self.id, self.kind, self.cell, self.entry, self.damage, self.line = ident, kind, cell, entry, damage, line
        self.expect = expect.split(",") if expect != "-" else []
        self.dir = os.path.join(OUT, ident)


def catalogue():
    cases = []
    for ln, raw in enumerate(open(CATALOGUE), 1):
        w = raw.split("#")[0].split()
        if not w:
            continue
        where = "%s:%d" % (os.path.relpath(CATALOGUE, ROOT), ln)
        if len(w) < 6:
            sys.exit("%s: expected 'id kind cell entry caught-by damage...'" % where)
        ident, kind, cell, entry, expect = w[:5]
        if entry not in ENTRY:
            sys.exit("%s: unknown entry point '%s' (%s)" % (where, entry, " ".join(ENTRY)))
        if not os.path.exists(os.path.join(ROOT, "cells", cell + ".cell")):
            sys.exit("%s: no cell %s" % (where, cell))
        if any(c.id == ident for c in cases):
            sys.exit("%s: id %s used twice" % (where, ident))
        cases.append(Case(ident, kind, cell, entry, expect, w[5:], ln))
    controls = {}
    for c in cases:
        key = (c.entry, c.cell)
        if key not in controls:
            controls[key] = Case("control-%s-%s" % (c.entry, c.cell), "control", c.cell, c.entry, "-", [], c.line)
    return cases, list(controls.values())


def sha(paths):
    h = hashlib.sha256()
    for p in paths:
        h.update(p.encode())
        h.update(open(p, "rb").read())
    return h.hexdigest()


def checker_digest():
    files = sorted({f for g in CHECKER for f in glob.glob(os.path.join(ROOT, g))})
    return sha(files)


def run(cmd, **kw):
    """a command's (exit code, stdout + stderr); make runs without the caller's jobserver"""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, **kw)
    return r.returncode, r.stdout + r.stderr


# ------------------------------------------------------------------ damaged copies
def move_pin(src, dst, cell, pin, dx):
    """the pin's RECTs of one macro shifted by dx um"""
    out, macro, inpin, moved = [], None, False, 0
    for line in open(src):
        w = line.split()
        if w[:1] == ["MACRO"]:
            macro = w[1]
        elif w[:1] == ["PIN"] and macro == cell:
            inpin = w[1] == pin
        elif w[:1] == ["END"] and inpin and w[1:2] == [pin]:
            inpin = False
        elif w[:1] == ["RECT"] and inpin:
            x0, y0, x1, y1 = (float(v) for v in w[1:5])
            line = re.sub(r"RECT .*;", "RECT %g %g %g %g ;" % (x0 + dx, y0, x1 + dx, y1), line)
            moved += 1
        out.append(line)
    if not moved:
        raise RuntimeError("%s: no pin %s in macro %s" % (src, pin, cell))
    open(dst, "w").write("".join(out))
    return "the %d RECT(s) of pin %s moved %+g um in x" % (moved, pin, dx)


def make_input(c):
    """the file the entry point gets (damaged, or an undamaged copy for a control) and a line
    saying what was done to it"""
    os.makedirs(c.dir, exist_ok=True)
    gds = os.path.join(ROOT, "build", "gds", c.cell + ".gds")
    if c.entry in ("cell", "tamper"):
        dst = os.path.join(c.dir, c.cell + ".gds")
        if not c.damage:
            shutil.copyfile(gds, dst)
            return dst, "undamaged copy"
        rc, out = run([sys.executable, os.path.join(ROOT, "tests", "faults", "damage.py"), gds, c.cell, dst] + c.damage)
        if rc:
            raise RuntimeError(out.strip())
        return dst, out.strip()
    if c.entry == "lef":
        dst = os.path.join(c.dir, "jolt_warden.lef")
        if not c.damage:
            shutil.copyfile(LEF, dst)
            return dst, "undamaged copy"
        assert c.damage[0] == "move-pin"
        return dst, move_pin(LEF, dst, c.cell, c.damage[1], float(c.damage[2]))
    if c.entry == "lib":
        dst = os.path.join(c.dir, os.path.basename(LIB))
        if not c.damage:
            shutil.copyfile(LIB, dst)
            return dst, "undamaged copy"
        assert c.damage == ["halve-delay"]
        rc, out = run([sys.executable, os.path.join(ROOT, "tests", "libcheck", "damage.py"), LIB, dst, c.cell,
                       "halve-delay"])
        if rc:
            raise RuntimeError(out.strip())
        return dst, out.strip().split(": ", 1)[-1]
    dst = os.path.join(c.dir, c.cell + ".cell")          # jwgen
    text = open(os.path.join(ROOT, "cells", c.cell + ".cell")).read()
    if c.damage:
        text += " ".join(c.damage) + "\n"
    open(dst, "w").write(text)
    return dst, " ".join(c.damage) if c.damage else "undamaged copy"


# ------------------------------------------------------------------ entry points
def failed_steps(out):
    return [m.group(1) for m in re.finditer(r"^  FAIL  (\w+):", out, re.M)]


def first_fail(out, steps):
    """each failed check's own message, shortened and without run times (which change with the
    load, and would make the report differ on every cold run)"""
    lines = [re.sub(r" \(\d+(\.\d+)? s\)", "", l.strip()[6:].strip()) for l in out.splitlines()
             if l.startswith("  FAIL  ") and l.split()[1].rstrip(":") in steps]
    lines = [l if len(l) <= 170 else l[:167] + "..." for l in lines]
    return " / ".join(lines) if lines else out.strip().splitlines()[-1] if out.strip() else ""


def entry_point(c, path):
    """(passed, failed checks, message)"""
    if c.entry == "cell":
        rc, out = run(["make", "--no-print-directory", "check-cell", "CELL=" + c.cell, "GDS=" + path,
                       "OUT=" + os.path.join(c.dir, "check")])
        steps = failed_steps(out)
        return rc == 0, steps, first_fail(out, steps) if rc else out.strip().splitlines()[-1]
    if c.entry == "tamper":
        ext = os.path.join(c.dir, "extract")
        rc, out = run([os.path.join(ROOT, "signoff", "extract_cell.sh"), path, c.cell, ext])
        if rc:
            return False, ["extract"], out.strip().splitlines()[-1]
        rc, out = run(["make", "--no-print-directory", "check-tamper", "CELL=" + c.cell,
                       "NETLIST=" + os.path.join(ext, c.cell + ".spice"), "OUT=" + os.path.join(c.dir, "check")])
        steps = failed_steps(out)
        return rc == 0, steps, first_fail(out, steps) if rc else out.strip().splitlines()[-1]
    if c.entry == "lef":
        rc, out = run(["make", "--no-print-directory", "check-lef", "LEF=" + path])
        errs = [l for l in out.splitlines() if re.match(r"\S+:\d+: ", l)]
        return rc == 0, ["lef"] if rc else [], (errs[0] if errs else out.strip().splitlines()[-1])
    if c.entry == "lib":
        # the Liberty copies all carry the typical file's name: each case's ngspice runs go to
        # its own folder (OUT), not to one named after the file (and test_sta_read.sh takes
        # a new folder for every call)
        rc, out = run(["make", "--no-print-directory", "check-lib", "LIB=" + path,
                       "OUT=" + os.path.join(c.dir, "check_lib")])
        fails = [l.strip() for l in out.splitlines() if re.search(r"FAIL|differs|error", l, re.I)]
        return rc == 0, ["lib"] if rc else [], (fails[0] if fails else out.strip().splitlines()[-1])
    gen = os.path.join(c.dir, "gen")                         # jwgen
    shutil.rmtree(gen, ignore_errors=True)
    rc, out = run([JWGEN, "--rules", RULES, "--gds-dir", gen, "--lef", os.path.join(gen, "x.lef"), path])
    written = os.listdir(gen) if os.path.isdir(gen) else []
    if rc == 0:
        return True, [], "wrote %s" % " ".join(sorted(written))
    named = re.search(r"\bnets? \S+", out)
    ok_fail = bool(named) and not written
    return False, ["jwgen"] if ok_fail else [], out.strip().replace(ROOT + "/", "") + (
        "" if not written else " BUT wrote %s" % " ".join(written)) + ("" if named else " (names no net)")


def one(c, digest):
    t = time.time()
    try:
        path, what = make_input(c)
    except RuntimeError as e:
        return dict(id=c.id, ok=False, what="could not damage: %s" % e, steps=[], msg="", secs=0.0, cached=False)
    key = hashlib.sha256((digest + " ".join([c.id, c.entry, c.cell] + c.damage)).encode()
                         + open(path, "rb").read()).hexdigest()
    res_file = os.path.join(c.dir, "result.json")
    if os.path.exists(res_file):
        r = json.load(open(res_file))
        if r.get("key") == key:
            r["cached"] = True
            log("cached %-18s %s" % (c.id, "ok" if r["ok"] else "FAIL"))
            return r
    passed, steps, msg = entry_point(c, path)
    if c.kind == "control":
        ok = passed
    else:
        ok = not passed and all(e in steps for e in c.expect)
    r = dict(id=c.id, key=key, ok=ok, what=what, steps=steps, msg=msg.replace(ROOT + "/", ""),
             secs=time.time() - t, cached=False)
    json.dump(r, open(res_file, "w"), indent=1)
    log("%-6s %-18s %5.0f s  %s" % ("ok" if ok else "FAIL", c.id, r["secs"], ",".join(steps) or "passed"))
    return r


def report(cases, controls, res):
    md = ["# Fault catalogue (`make faults`)", "",
          "Generated by tests/faults/run.py from tests/cases/faults.txt.  Each damaged copy is made from",
          "the real build in build/faults/<id>/ and fed to the entry point named; it must fail in every",
          "check the catalogue expects.  Entry points: `make check-cell CELL= GDS=` (drc, lvs, pins,",
          "extract, function), `make check-lef LEF=`, `make check-lib LIB=`, `make check-tamper CELL=",
          "NETLIST=` (brownout, function; the damaged GDS is Magic-extracted first), jwgen on a cell file.",
          "", "| id | kind | cell | damage | entry point | must fail | failed | caught | how |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in cases:
        r = res[c.id]
        md.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            c.id, c.kind, c.cell, r["what"], ENTRY[c.entry], ",".join(c.expect), ",".join(r["steps"]) or "-",
            "yes" if r["ok"] else "**NO**", r["msg"].replace("|", "\\|")))
    md += ["", "Undamaged copies through the same entry points (must pass):", "",
           "| entry point | cell | passes | output |", "|---|---|---|---|"]
    for c in controls:
        r = res[c.id]
        md.append("| %s | %s | %s | %s |" % (ENTRY[c.entry], c.cell, "yes" if r["ok"] else "**NO**",
                                             r["msg"].replace("|", "\\|")))
    caught = sum(res[c.id]["ok"] for c in cases)
    clean = sum(res[c.id]["ok"] for c in controls)
    kinds = sorted({c.kind for c in cases})
    md += ["", "**%d of %d damaged copies caught** (kinds %s, %d cells); **%d of %d undamaged copies pass**." % (
        caught, len(cases), " ".join(kinds), len({c.cell for c in cases}), clean, len(controls))]
    open(os.path.join(ROOT, "reports", "faults.md"), "w").write("\n".join(md) + "\n")
    return caught == len(cases) and clean == len(controls)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("ids", nargs="*", help="run only these cases (report not written)")
    a = ap.parse_args()
    cases, controls = catalogue()
    todo = controls + cases
    if a.ids:
        unknown = sorted(set(a.ids) - {c.id for c in todo})
        if unknown:
            sys.exit("faults: no case %s in %s (nor a control-<entry>-<cell> of one)" % (
                " ".join(unknown), os.path.relpath(CATALOGUE, ROOT)))
        todo = [c for c in todo if c.id in a.ids]
    digest = checker_digest()
    log("faults: %d damaged copies, %d undamaged controls, %d jobs" % (len(cases), len(controls), a.jobs))
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        res = {r["id"]: r for r in ex.map(lambda c: one(c, digest), todo)}
    for r in res.values():
        if not r["ok"]:
            print("NOT OK %s: %s; failed: %s; %s" % (r["id"], r["what"], ",".join(r["steps"]) or "nothing", r["msg"]))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    ran = [r for r in res.values() if not r["cached"]]
    log("faults: %d ran, %d cached; wall %.0f s, child CPU %.0f s" % (
        len(ran), len(res) - len(ran), time.time() - T0, cpu.ru_utime + cpu.ru_stime))
    if a.ids:
        sys.exit(0 if all(r["ok"] for r in res.values()) else 1)
    ok = report(cases, controls, res)
    print("faults: %s (reports/faults.md)" % ("all damage caught, all controls pass" if ok else "FAILED"))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
