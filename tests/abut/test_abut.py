#!/usr/bin/env python3
"""make abut-selftest: the abutment-row gate (signoff/abut.sh: the row built by
signoff/abut_row.py, the kit DRC by signoff/drc_cell.sh, `drc_violations_max` 0 per abutment
part, specification section 6) fails a row with an abutment fault and passes one without.

    tests/abut/test_abut.py [--jobs N] [--cases FILE]

Every line of the case file (tests/cases/abut_damage.txt) builds the short row SHORT_ROW with
signoff/abut_row.py (-rd columns: the real row's builder and placement rules, rows -1 and 2
included), damages a copy of it (or, before the build, a copy of one cell's GDS) and runs
signoff/drc_cell.sh on it in build/abut-selftest/<id>/.  The cases run N at a time (at most 4:
one kit DRC each).  Exit 1 when a verdict differs, 2 on a case line this test does not
understand (nothing is run then).
"""
import argparse
import collections
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import threading
import time

import klayout.db as db
import klayout.rdb as rdb

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "faults"))
import damage  # noqa: E402  (the space damage of `make faults`, kind a)

CASES = os.path.join(ROOT, "tests", "cases", "abut_damage.txt")
WORK = os.path.join(ROOT, "build", "abut-selftest")
GDS_DIR = os.path.join(ROOT, "build", "gds")
BUILDER = os.path.join(ROOT, "signoff", "abut_row.py")
DRC = os.path.join(ROOT, "signoff", "drc_cell.sh")
TOP = "abut_row"
MAX_JOBS = 4                 # kit DRC runs at a time on the shared machine
# The short row, left to right: single- and double-height cells, R0 and flipped (/MY); the
# builder puts each single-height column in rows 0 and 1 and runs rows -1 and 2 over all.
SHORT_ROW = ["jw_inv_1", "jw_dfrbp_1/MY", "jw_nand2_1", "jw_a21oi_1/MY"]
PR_BOUNDARY = (189, 0)
ROWS_0_1 = (0, 7560)         # nm: rows 0 and 1 (a double-height cell) of the short row
# damage: argument kinds after the verb
DAMAGES = {"none": (), "gap": ("column", "nm0"), "overlap": ("column", "nm"), "up": ("column", "nm"),
           "space": ("cell", "layer", "nm0")}


class CaseError(Exception):
    pass


def short_cells():
    """(single-height, double-height) cells of SHORT_ROW, told apart as signoff/abut.sh does"""
    singles, doubles = [], []
    for col in SHORT_ROW:
        name = col.split("/")[0]
        text = open(os.path.join(ROOT, "cells", name + ".cell")).read()
        (doubles if re.search(r"^\s*height\s+2\b", text, re.M) else singles).append(name)
    return singles, doubles


class Case:
    def __init__(self, ident, damage_words, verdict, where):
        self.id, self.damage, self.verdict, self.where = ident, damage_words, verdict, where
        self.dir = os.path.join(WORK, ident)
        self.must_cell = verdict.split("@", 1)[1] if "@" in verdict else None
        self.must_rules = verdict.split(":", 1)[1].split(",") if ":" in verdict else []
        self.cell, self.what = None, "undamaged cells"     # a space case's damaged cell, in memory

    def damage_cell(self):
        """a space case's cell damaged now, so that a cell without such an edge pair is a case
        error before anything runs"""
        if self.damage[0] != "space":
            return
        name, layer, under = self.damage[1:]
        self.cell = damage.Cell(os.path.join(GDS_DIR, name + ".gds"), name)
        try:
            self.what = name + ": " + damage.space(self.cell, layer, int(under))
        except SystemExit as e:                    # damage.fail: no such edge pair in the cell
            raise CaseError(f"{self.where}: {e}")


def check_args(verb, args, where):
    kinds = DAMAGES[verb]
    if len(args) != len(kinds):
        raise CaseError(f"{where}: {verb} takes {len(kinds)} argument(s): {' '.join(kinds) or 'none'}")
    columns = [c.split("/")[0] for c in SHORT_ROW]
    for kind, a in zip(kinds, args):
        if kind in ("column", "cell") and a not in columns:
            raise CaseError(f"{where}: {a} is not a cell of the short row ({', '.join(columns)})")
        if kind == "layer" and a not in damage.RULE:
            raise CaseError(f"{where}: layer {a} is not one of {', '.join(damage.RULE)}")
        if kind in ("nm", "nm0") and not (re.fullmatch(r"\d+", a) and (int(a) > 0 or kind == "nm0")):
            raise CaseError(f"{where}: '{a}' is not a whole number of nm{' above 0' if kind == 'nm' else ''}")


def shown(path):
    """a path as messages give it: from the repository root when it lies inside"""
    rel = os.path.relpath(os.path.abspath(path), ROOT)
    return os.path.abspath(path) if rel.startswith("..") else rel


def read_cases(path):
    cases = []
    columns = [c.split("/")[0] for c in SHORT_ROW]
    for n, raw in enumerate(open(path), 1):
        w = raw.split("#")[0].split()
        if not w:
            continue
        where = f"{shown(path)}:{n}"
        if len(w) < 3:
            raise CaseError(f"{where}: expected 'id damage... verdict'")
        ident, verb, args, verdict = w[0], w[1], w[2:-1], w[-1]
        if verb not in DAMAGES:
            raise CaseError(f"{where}: unknown damage '{verb}' ({', '.join(DAMAGES)})")
        check_args(verb, args, where)
        m = re.fullmatch(r"pass|fail(@(\S+)|:(\S+))?", verdict)
        if not m:
            raise CaseError(f"{where}: verdict '{verdict}' is not pass, fail, fail@CELL or fail:RULE,...")
        if m.group(2) and m.group(2) not in columns:
            raise CaseError(f"{where}: {m.group(2)} is not a cell of the short row ({', '.join(columns)})")
        if m.group(3) and "" in m.group(3).split(","):
            raise CaseError(f"{where}: verdict '{verdict}' names an empty rule")
        if any(c.id == ident for c in cases):
            raise CaseError(f"{where}: id {ident} used twice")
        cases.append(Case(ident, [verb] + args, verdict, where))
        cases[-1].damage_cell()
    if not cases:
        raise CaseError(f"{shown(path)}: no case")
    return cases


# ------------------------------------------------------------------ running, timed
def run(cmd, log, env=None):
    """exit code, wall and CPU seconds (the command and all it waited for) of one command"""
    t = time.time()
    with open(log, "w") as out:
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env)
        _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, time.time() - t, ru.ru_utime + ru.ru_stime


# ------------------------------------------------------------------ damaged copies
def cell_gds(c, singles, doubles):
    """the short row's cell GDS copies in <case>/gds/, one damaged for a space case"""
    gds = os.path.join(c.dir, "gds")
    os.makedirs(gds)
    for name in singles + doubles:
        dst = os.path.join(gds, name + ".gds")
        if c.cell is not None and c.cell.name == name:
            c.cell.write(dst)
        else:
            shutil.copyfile(os.path.join(GDS_DIR, name + ".gds"), dst)
    return gds


def boxes(top):
    """(instance, its prBoundary box in the row) of the row's top cell"""
    li = top.layout().layer(*PR_BOUNDARY)
    return [(i, i.bbox_per_layer(li)) for i in top.each_inst()]


def damage_row(c, src, dst):
    """a copy of the built row with the case's placement damage; what was done"""
    verb = c.damage[0]
    if verb in ("none", "space"):
        shutil.copyfile(src, dst)
        return "the row as built"
    ly = db.Layout()
    ly.read(src)
    placed = boxes(ly.cell(TOP))
    name, nm = c.damage[1], int(c.damage[2])
    inst, box = next((i, b) for i, b in placed if i.cell.name == name and b.bottom == 0)
    if verb == "up":
        inst.transform(db.Trans(0, nm))
        what = f"{name} (row 0) moved {nm} nm up"
    else:
        dx = nm if verb == "gap" else -nm
        # rows 0 and 1 from the column on (its double-height neighbour moves with them); rows -1
        # and 2 stay where they are
        for i, b in placed:
            if b.bottom >= ROWS_0_1[0] and b.top <= ROWS_0_1[1] and b.left >= box.left:
                i.transform(db.Trans(dx, 0))
        what = (f"rows 0-1 from {name} on moved {nm} nm left: {nm} nm over the column before" if dx < 0 else
                f"rows 0-1 from {name} on moved {nm} nm right: a {nm} nm gap" if dx else
                f"rows 0-1 from {name} on moved 0 nm: at the exact pitch")
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(dst, opt)
    return what


# ------------------------------------------------------------------ DRC markers
def value_box(v):
    for test, get in (("is_box", "box"), ("is_edge_pair", "edge_pair"), ("is_edge", "edge"),
                      ("is_polygon", "polygon"), ("is_path", "path")):
        if getattr(v, test)():
            return getattr(v, get)().bbox()
    return None


def to_top(report, cell):
    """the transformations from a report cell (a variant of a cell under the top, as the kit's
    deep-mode decks report) to the top cell, one per placement"""
    if cell.name() == TOP:
        return [db.DCplxTrans()]
    return [up * r.trans for r in cell.each_reference()
            for up in to_top(report, report.cell_by_id(r.parent_cell_id))]


def markers(run_dir):
    """every DRC item's boxes in the row (um), one per placement of its cell; [] when it has no
    geometry or no placement"""
    out = []
    for path in sorted(os.listdir(run_dir)):
        if not path.endswith(".lyrdb"):
            continue
        report = rdb.ReportDatabase("")
        report.load(os.path.join(run_dir, path))
        for item in report.each_item():
            geo = [b for b in (value_box(v) for v in item.each_value()) if b is not None]
            out.append([t * b for t in to_top(report, report.cell_by_id(item.cell_id())) for b in geo])
    return out


def holders(box, placed):
    """the cells one of whose prBoundary boxes holds box"""
    return {i.cell.name for i, b in placed if box.inside(b.to_dtype(0.001))}


# ------------------------------------------------------------------ one case
def one(c, singles, doubles):
    t0 = time.time()
    shutil.rmtree(c.dir, ignore_errors=True)
    os.makedirs(c.dir)
    r = dict(id=c.id, ok=False, what="", got="", msg="", wall=0.0, cpu=0.0)
    gds = cell_gds(c, singles, doubles)
    built = os.path.join(c.dir, "built.gds")
    rc, _, cpu_b = run(["klayout", "-b", "-r", BUILDER, "-rd", "gds_dir=" + gds, "-rd", "out=" + built,
                        "-rd", "cells=" + ",".join(singles), "-rd", "double=" + ",".join(doubles),
                        "-rd", "columns=" + ",".join(SHORT_ROW)], os.path.join(c.dir, "build.log"))
    if rc:
        r.update(msg="signoff/abut_row.py failed, see " + os.path.relpath(os.path.join(c.dir, "build.log"), ROOT),
                 wall=time.time() - t0, cpu=cpu_b)
        return r
    row = os.path.join(c.dir, TOP + ".gds")
    what_row = damage_row(c, built, row)
    r["what"] = c.what if c.cell is not None else what_row
    env = dict(os.environ, DRC_MP="1")
    rc, _, cpu_d = run([DRC, row, TOP, c.dir], os.path.join(c.dir, "drc.log"), env)
    r.update(wall=time.time() - t0, cpu=cpu_b + cpu_d)
    count = os.path.join(c.dir, TOP + ".drc.count")
    if rc not in (0, 1) or not os.path.exists(count):
        r["msg"] = f"signoff/drc_cell.sh exit {rc}, see {os.path.relpath(os.path.join(c.dir, 'drc.log'), ROOT)}"
        return r
    n = int(open(count).read())
    rules = [l.split() for l in open(os.path.join(c.dir, TOP + ".drc.rules")).read().splitlines()[1:]]
    r["got"] = f"{n} violation{'s' * (n != 1)}" + (
        " (" + ", ".join(f"{k} {v}" for k, v in rules) + ")" if rules else "")
    if c.verdict == "pass":
        r["ok"] = n == 0
    elif c.must_cell:
        ly = db.Layout()
        ly.read(row)
        placed = boxes(ly.cell(TOP))
        items = markers(os.path.join(c.dir, "drc"))
        held = [holders(m, placed) for item in items for m in item]
        where = collections.Counter(" and ".join(sorted(h)) or "no cell" for h in held)
        r["msg"] = "markers inside the box of " + ", ".join(f"{k} ({v})" for k, v in sorted(where.items()))
        r["ok"] = (n > 0 and len(items) == n and all(items)
                   and all(h == {c.must_cell} for h in held))
    else:
        r["ok"] = n > 0 and all(k in dict(rules) for k in c.must_rules)
    return r


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    ap.add_argument("--cases", default=CASES, help="the case file (default %(default)s)")
    a = ap.parse_args()
    try:
        cases = read_cases(a.cases)
    except (CaseError, OSError) as e:
        print(f"abut-selftest: {e}", file=sys.stderr)
        return 2
    singles, doubles = short_cells()
    print(f"abut-selftest: {len(cases)} cases on the short row {' '.join(SHORT_ROW)} "
          f"(rows -1 and 2 over it), {a.jobs} at a time", flush=True)
    t0, lock, results = time.time(), threading.Lock(), {}

    def task(c):
        r = one(c, singles, doubles)
        with lock:
            results[c.id] = r
            print(f"[{time.time() - t0:5.0f}s] {'ok  ' if r['ok'] else 'FAIL'} {c.id:<16} {r['what'] or '-'}: "
                  f"{r['got'] or 'no DRC count'}, must {c.verdict}{'; ' + r['msg'] if r['msg'] else ''}; "
                  f"wall {r['wall']:.1f} s, CPU {r['cpu']:.1f} s", flush=True)

    with cf.ThreadPoolExecutor(a.jobs) as ex:
        list(ex.map(task, cases))
    bad = [c.id for c in cases if not results[c.id]["ok"]]
    print(f"abut-selftest: {time.time() - t0:.0f} s wall, CPU {sum(r['cpu'] for r in results.values()):.0f} s")
    print(f"abut-selftest: {len(cases) - len(bad)} of {len(cases)} as they must be"
          + (f"; NOT: {', '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
