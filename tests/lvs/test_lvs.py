#!/usr/bin/env python3
"""make lvs-selftest: the LVS step (signoff/lvs_cell.sh) fails on a schematic whose .SUBCKT
line lists two ports out of the cell's order, or whose device is one nm past the W/L tolerance
of specification section 6 (`lvs_wl_tolerance`), on several cells; it matches a size moved by
the tolerance itself and an undamaged copy; and signoff/port_order.py finds one cell's ports out
of order in the CDL, the LEF or the Verilog while the other cells pass.

    tests/lvs/test_lvs.py [--cases FOLDER]... [--jobs N]

The damaged copies are tests/cases/lvs_damage.txt; a case folder (tests/fixtures/c-lvs-ports,
the one beside the clone) holds CDL copies and a README.md whose table gives each file's
verdict (match | mismatch) against the library's GDS of the cell the file name starts with.
Every case runs in build/lvs-selftest/<id>/ and is cached by the hash of its inputs (the GDS,
the schematic, the LVS step's scripts, the specification).  Exit 1 when a verdict differs, 2 on
a case line or folder this test does not understand.
"""
import argparse
import concurrent.futures as cf
import glob
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import port_order  # noqa: E402
import spec  # noqa: E402
from cell_vs_cdl import read_cell  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "lvs_damage.txt")
WORK = os.path.join(ROOT, "build", "lvs-selftest")
GDS_DIR = os.path.join(ROOT, "build", "gds")
LVS = os.path.join(ROOT, "signoff", "lvs_cell.sh")
CONTEXT = os.path.join(ROOT, "signoff", "lvs_context.py")
# what a verdict depends on besides the layout and the schematic
STEP = ["signoff/lvs_cell.sh", "signoff/lvs_context.py", "signoff/port_order.py",
        "signoff/cell_vs_cdl.py", "signoff/spec.py", "docs/specification.md", "cells/*.cell",
        "cells/jw_inv_1.cdl", "build/gds/jw_inv_1.gds", "tests/lvs/test_lvs.py"]
LVS_VERDICTS = ("match", "port-order", "netlists")


class CaseError(Exception):
    pass


def deviceless(cell):
    return not read_cell(os.path.join(ROOT, "cells", cell + ".cell"))[3]


# ------------------------------------------------------------------ damages
def swap_ports(text, cell, p, q, where):
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) > 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            if p not in w[2:] or q not in w[2:]:
                raise CaseError(f"{where}: .SUBCKT {cell} has no port {p if p not in w[2:] else q}")
            a, b = w.index(p), w.index(q)
            w[a], w[b] = w[b], w[a]
            lines[i] = " ".join(w) + "\n"
            return "".join(lines), f".SUBCKT ports {p} and {q} exchanged"
    raise CaseError(f"{where}: no .SUBCKT {cell} line (continued port lists are not damaged here)")


def size(text, dev, param, how, tol_nm, where):
    if param not in ("w", "l") or how not in ("past+", "past-", "inside"):
        raise CaseError(f"{where}: size DEV w|l past+|past-|inside")
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        w = line.split()
        if w and w[0] == dev:
            for k, tok in enumerate(w):
                m = re.fullmatch(param + r"=([0-9.]+)u", tok, re.I)
                if m:
                    old = round(float(m.group(1)) * 1000, 3)
                    step = {"past+": tol_nm + 1, "past-": -(tol_nm + 1), "inside": tol_nm}[how]
                    new = old + step
                    w[k] = f"{param}={new:g}n"
                    lines[i] = " ".join(w) + "\n"
                    return "".join(lines), f"{dev} {param} {old:g} nm -> {new:g} nm ({how})"
            raise CaseError(f"{where}: {dev} has no {param}=<um>u")
    raise CaseError(f"{where}: no device {dev}")


def lef_swap_pins(text, cell, p, q, where):
    lines = text.splitlines(keepends=True)
    macro, blocks, start = None, {}, None
    for i, line in enumerate(lines):
        w = line.split()
        if w[:1] == ["MACRO"]:
            macro = w[1]
        elif macro == cell and w[:1] == ["PIN"] and w[1] in (p, q):
            start = (w[1], i)
        elif macro == cell and start and w[:2] == ["END", start[0]]:
            blocks[start[0]] = (start[1], i + 1)
            start = None
    if set(blocks) != {p, q}:
        raise CaseError(f"{where}: MACRO {cell} lacks PIN {p if p not in blocks else q}")
    (a0, a1), (b0, b1) = sorted(blocks.values())
    lines = lines[:a0] + lines[b0:b1] + lines[a1:b0] + lines[a0:a1] + lines[b1:]
    return "".join(lines), f"PIN {p} and PIN {q} exchanged in MACRO {cell}"


def verilog_header(text, cell, edit, where):
    m = re.search(r"^module " + re.escape(cell) + r" \((.*?)\);", text, re.M | re.S)
    if not m:
        raise CaseError(f"{where}: no module {cell}")
    header = edit(m.group(1))
    return text[:m.start(1)] + header + text[m.end(1):]


def verilog_swap_ports(text, cell, p, q, where):
    def edit(h):
        if not re.search(rf"\b{p}\b", h) or not re.search(rf"\b{q}\b", h):
            raise CaseError(f"{where}: module {cell} has no port {p} or {q}")
        return re.sub(rf"\b({p}|{q})\b", lambda m: q if m.group(1) == p else p, h)
    return verilog_header(text, cell, edit, where), f"ports {p} and {q} exchanged in module {cell}"


def verilog_power_first(text, cell, where):
    def edit(h):
        sig = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", h, flags=re.S).strip()
        if sig == h.strip():
            raise CaseError(f"{where}: module {cell} has no USE_POWER_PINS ports")
        return "\n`ifdef USE_POWER_PINS\n  VDD, VSS,\n`endif\n  " + sig + "\n"
    return verilog_header(text, cell, edit, where), f"VDD, VSS first in module {cell}"


# ------------------------------------------------------------------ cases
class Case:
    def __init__(self, ident, cell, verdict, damage, where, cdl=None):
        self.id, self.cell, self.verdict, self.damage, self.where = ident, cell, verdict, damage, where
        self.cdl = cdl                     # a case folder's schematic, used as it is
        self.dir = os.path.join(WORK, ident)


def read_cases():
    cases = []
    for n, raw in enumerate(open(CASES), 1):
        w = raw.split("#")[0].split()
        if not w:
            continue
        where = f"{os.path.relpath(CASES, ROOT)}:{n}"
        if len(w) < 4:
            raise CaseError(f"{where}: expected 'id cell verdict damage...'")
        ident, cell, verdict, damage = w[0], w[1], w[2], w[3:]
        if not os.path.exists(os.path.join(ROOT, "cells", cell + ".cell")):
            raise CaseError(f"{where}: no cell {cell}")
        if verdict not in LVS_VERDICTS + ("views",):
            raise CaseError(f"{where}: verdict '{verdict}' is not one of {', '.join(LVS_VERDICTS)}, views")
        if any(c.id == ident for c in cases):
            raise CaseError(f"{where}: id {ident} used twice")
        cases.append(Case(ident, cell, verdict, damage, where))
    return cases


def read_folder(folder):
    """the README table's rows: | file.cdl | change | match|mismatch |"""
    readme = os.path.join(folder, "README.md")
    if not os.path.exists(readme):
        raise CaseError(f"{readme}: no such file")
    cases = []
    for n, line in enumerate(open(readme), 1):
        cells = [c.strip().strip("`") for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or not cells[0].endswith(".cdl"):
            continue
        where = f"{readme}:{n}"
        verdict = cells[-1].lower()
        if verdict not in ("match", "mismatch"):
            raise CaseError(f"{where}: verdict '{cells[-1]}' is not match or mismatch")
        path = os.path.join(folder, cells[0])
        if not os.path.exists(path):
            raise CaseError(f"{where}: no file {cells[0]} in {folder}")
        cell = cells[0].split(".")[0]
        if not os.path.exists(os.path.join(ROOT, "cells", cell + ".cell")):
            raise CaseError(f"{where}: {cells[0]} names no library cell")
        ident = "folder-" + hashlib.sha256(os.path.abspath(folder).encode()).hexdigest()[:8] + "-" + cells[0][:-4]
        cases.append(Case(ident, cell, verdict, [], where, cdl=path))
    if not cases:
        raise CaseError(f"{readme}: no table row naming a .cdl file and its verdict")
    return cases


def make_inputs(c, tol_nm):
    """the schematic (LVS cases) or the views copy (views cases) and what was done to it"""
    shutil.rmtree(c.dir, ignore_errors=True)
    os.makedirs(c.dir)
    if c.cdl:
        dst = os.path.join(c.dir, os.path.basename(c.cdl))
        shutil.copyfile(c.cdl, dst)
        return dst, "as given"
    verb, args = (c.damage[0], c.damage[1:]) if c.damage != ["-"] else ("-", [])
    if c.verdict == "views":
        cells = os.path.join(c.dir, "cells")
        shutil.copytree(os.path.join(ROOT, "cells"), cells)
        lef, vlog = os.path.join(c.dir, "jolt_warden.lef"), os.path.join(c.dir, "jolt_warden.v")
        shutil.copyfile(port_order.LEF, lef)
        shutil.copyfile(port_order.VERILOG, vlog)
        target = {"swap-ports": os.path.join(cells, c.cell + ".cdl"), "lef-swap-pins": lef,
                  "verilog-swap-ports": vlog, "verilog-power-first": vlog}.get(verb)
    else:
        target = os.path.join(c.dir, c.cell + ".cdl")
        shutil.copyfile(os.path.join(ROOT, "cells", c.cell + ".cdl"), target)
    if verb == "-":
        return target, "undamaged copy"
    if target is None or (c.verdict != "views" and verb not in ("swap-ports", "size")):
        raise CaseError(f"{c.where}: damage '{verb}' does not apply to a {c.verdict} case")
    text = open(target).read()
    nargs = {"swap-ports": 2, "size": 3, "lef-swap-pins": 2, "verilog-swap-ports": 2, "verilog-power-first": 0}
    if len(args) != nargs[verb]:
        raise CaseError(f"{c.where}: {verb} takes {nargs[verb]} argument(s)")
    if verb == "swap-ports":
        text, what = swap_ports(text, c.cell, *args, c.where)
    elif verb == "size":
        text, what = size(text, *args, tol_nm, c.where)
    elif verb == "lef-swap-pins":
        text, what = lef_swap_pins(text, c.cell, *args, c.where)
    elif verb == "verilog-swap-ports":
        text, what = verilog_swap_ports(text, c.cell, *args, c.where)
    else:
        text, what = verilog_power_first(text, c.cell, c.where)
    open(target, "w").write(text)
    return (c.dir if c.verdict == "views" else target), what


def run(cmd):
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return r.returncode, (r.stdout + r.stderr).strip()


def lvs(c, cdl):
    """(verdict: match | port-order | netlists | netlists+port-order | error, message)"""
    if deviceless(c.cell):
        ctx = os.path.join(c.dir, "ctx")
        os.makedirs(ctx, exist_ok=True)
        rc, out = run(["klayout", "-b", "-r", CONTEXT, "-rd", "gds_dir=" + GDS_DIR, "-rd", "cell=" + c.cell,
                       "-rd", "out=" + ctx, "-rd", "cdl=" + cdl])
        if rc:
            return "error", "could not build the row: " + out[-300:]
        gds, cdl, top = os.path.join(ctx, f"ctx_{c.cell}.gds"), os.path.join(ctx, f"ctx_{c.cell}.cdl"), "ctx_" + c.cell
    else:
        gds, top = os.path.join(GDS_DIR, c.cell + ".gds"), c.cell
    rc, out = run([LVS, gds, cdl, top, os.path.join(c.dir, "lvs")])
    terms = [t for t in ("netlists", "port order") if f"LVS MISMATCH in the {t}" in out]
    if rc == 0 and "LVS match" in out:
        return "match", out.splitlines()[-1]
    if rc == 1 and terms:
        return "+".join(t.replace(" ", "-") for t in terms), " / ".join(
            l for l in out.splitlines() if "LVS MISMATCH" in l)
    return "error", out[-300:]


def one(c, tol_nm, step_digest):
    try:
        path, what = make_inputs(c, tol_nm)
    except CaseError as e:
        return dict(id=c.id, ok=False, bad_input=True, what=str(e), got="", msg="")
    files = sorted(glob.glob(os.path.join(path, "**", "*"), recursive=True)) if os.path.isdir(path) else [path]
    h = hashlib.sha256((step_digest + " ".join([c.id, c.cell, c.verdict] + c.damage)).encode())
    for f in files:
        if os.path.isfile(f):
            h.update(os.path.relpath(f, c.dir).encode() + open(f, "rb").read())
    if c.verdict != "views":
        h.update(open(os.path.join(GDS_DIR, c.cell + ".gds"), "rb").read())
    key = h.hexdigest()
    cache = os.path.join(WORK, c.id + ".json")
    if os.path.exists(cache):
        r = json.load(open(cache))
        if r.get("key") == key:
            r["cached"] = True
            return r
    if c.verdict == "views":
        rc, out = run([sys.executable, os.path.join(ROOT, "signoff", "port_order.py"), "views",
                       "--cells-dir", os.path.join(path, "cells"), "--lef", os.path.join(path, "jolt_warden.lef"),
                       "--verilog", os.path.join(path, "jolt_warden.v")])
        diffs = [l for l in out.splitlines() if not l.startswith("port_order:")]
        named = bool(diffs) and all(c.cell in l and path in l for l in diffs)
        got = "views" if rc == 1 and named else "views passed" if rc == 0 else "views: " + (diffs[:1] or [out])[0]
        ok = got == "views"
        msg = " / ".join(d.replace(path + "/", "") for d in diffs[:2])
    else:
        got, msg = lvs(c, path)
        want = c.verdict
        if c.cdl:                                   # a case folder gives match or mismatch only
            ok = got == "match" if want == "match" else got not in ("match", "error")
        else:
            ok = got == want
    r = dict(id=c.id, key=key, ok=ok, bad_input=False, what=what, got=got,
             msg=msg.replace(ROOT + "/", "").replace(WORK + "/", ""))
    json.dump(r, open(cache, "w"), indent=1)
    return r


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cases", action="append", default=[], help="a case folder (README.md and CDL copies)")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    try:
        tol = spec.load().number("lvs_wl_tolerance")
        cases = read_cases()
        for folder in a.cases:
            cases += read_folder(folder)
    except (CaseError, spec.SpecError) as e:
        print(f"lvs-selftest: {e}", file=sys.stderr)
        return 2
    rc, out = run([sys.executable, os.path.join(ROOT, "signoff", "port_order.py"), "views"])
    print(f"lvs-selftest: committed views: {out.splitlines()[-1]}")
    failures = [] if rc == 0 else ["the committed views: " + out]
    os.makedirs(WORK, exist_ok=True)
    h = hashlib.sha256()
    for f in sorted({f for g in STEP for f in glob.glob(os.path.join(ROOT, g))}):
        h.update(f.encode() + open(f, "rb").read())
    print(f"lvs-selftest: {len(cases)} cases, `lvs_wl_tolerance` {tol:g} nm, {a.jobs} jobs")
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        results = list(ex.map(lambda c: one(c, tol, h.hexdigest()), cases))
    for c, r in zip(cases, results):
        want = c.verdict if not c.cdl or c.verdict == "match" else "a mismatch"
        print(f"  {'ok  ' if r['ok'] else 'FAIL'} {c.id:<30} {r['what']}: {r['got'] or '-'} (must be {want})"
              f"{' [cached]' if r.get('cached') else ''}{': ' + r['msg'] if r['msg'] and not r['ok'] else ''}")
        if r["bad_input"]:
            print(f"lvs-selftest: {r['what']}", file=sys.stderr)
            return 2
        if not r["ok"]:
            failures.append(c.id)
    n_ok = sum(r["ok"] for r in results)
    print(f"lvs-selftest: {n_ok} of {len(cases)} verdicts as required" + (
        "" if not failures else f"; FAILED: {', '.join(failures)}"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
