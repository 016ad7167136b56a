#!/usr/bin/env python3
"""check-lef shown failing just past its limit and passing just inside it.

    test_check_lef.py [--cases tests/cases/lef_damage.txt] [--out build/check-lef-selftest]

Every case of the case file damages a copy of the committed LEF (views/lef/jolt_warden.lef)
in one pin, SIZE or OBS of one cell; a `block` case also adds the same Metal2 to a copy of
that cell's GDS (the other cells' layouts are build/gds as built).  signoff/check_lef.py then
runs on the copy and must give the case's verdict: `pass`, or `fail TEXT` with every finding
holding TEXT (the damaged item, and only it).  The committed LEF must pass first, else a
failure proves nothing.  A line that cannot be read is an error naming file and line (exit 2).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "libcheck"))
import cases as K  # noqa: E402
LEF = os.path.join(ROOT, "views", "lef", "jolt_warden.lef")
GDS_DIR = os.path.join(ROOT, "build", "gds")
CHECK = os.path.join(ROOT, "signoff", "check_lef.py")
FIELDS = ("id", "operation", "cell", "pin", "argument", "verdict")
OPERATIONS = ("move", "edge", "digits", "split", "size", "obs", "block", "none")
METAL2 = (10, 0)
SQUARE = 200                    # nm, side of a `block` square
RECT = re.compile(r"^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s*;.*)$", re.S)


CaseError = K.CaseFileError     # a case line or file that cannot be read, named with its line


def read_cases(path):
    """the case file's lines (tests/libcheck/cases.py reads the '|'-separated fields), each
    operation and verdict known"""
    cases = K.read_case_file(path, FIELDS, {"operation": OPERATIONS})
    for c in cases:
        if c["verdict"] != "pass" and not c["verdict"].startswith("fail "):
            raise CaseError(f"{c['where']}: verdict '{c['verdict']}' is neither 'pass' nor 'fail TEXT'")
    return cases


def um(nm):
    """nm as the LEF writes um: shortest form, no trailing zeros"""
    return ("%.3f" % (nm / 1000)).rstrip("0").rstrip(".") or "0"


def nm(tok):
    return int(round(float(tok) * 1000))


def macro_span(lines, cell, c):
    """(first, last) line index of MACRO cell"""
    try:
        a = lines.index(f"MACRO {cell}\n")
        b = lines.index(f"END {cell}\n", a)
    except ValueError:
        raise CaseError(f"{c['where']}: no MACRO {cell} in {LEF}") from None
    return a, b


def block_span(lines, a, b, start, end, c, what):
    """(first, last) line index of the block opened by `start` inside lines[a:b]"""
    for i in range(a, b):
        if lines[i].strip() == start:
            for j in range(i, b):
                if lines[j].strip() == end:
                    return i, j
    raise CaseError(f"{c['where']}: {what} not found")


def rect_lines(lines, a, b):
    return [i for i in range(a, b) if RECT.match(lines[i])]


def numbers(c, count):
    w = c["argument"].split()
    if len(w) != count:
        raise CaseError(f"{c['where']}: argument '{c['argument']}' needs {count} numbers")
    try:
        return [int(x) for x in w]
    except ValueError:
        raise CaseError(f"{c['where']}: argument '{c['argument']}': whole nm expected") from None


def set_rect(lines, i, box):
    m = RECT.match(lines[i])
    lines[i] = m.group(1) + " ".join(um(v) for v in box) + m.group(6)


def rect_of(line):
    m = RECT.match(line)
    return [nm(m.group(k)) for k in range(2, 6)]


def squares(c):
    out = []
    for xy in c["argument"].split(";"):
        try:
            x, y = (nm(v) for v in xy.split(","))
        except ValueError:
            raise CaseError(f"{c['where']}: '{xy}' is not x,y in um") from None
        out.append((x - SQUARE // 2, y - SQUARE // 2, x + SQUARE // 2, y + SQUARE // 2))
    return out


def damaged_lef(c):
    """the LEF text with the case's damage"""
    lines = open(LEF).readlines()
    op, cell = c["operation"], c["cell"]
    if op == "none":
        return "".join(lines)
    a, b = macro_span(lines, cell, c)
    if op in ("move", "edge", "digits", "split"):
        pa, pb = block_span(lines, a, b, f"PIN {c['pin']}", f"END {c['pin']}", c, f"PIN {c['pin']} of {cell}")
        rects = rect_lines(lines, pa, pb)
        if op == "move":
            dx, dy = numbers(c, 2)
            for i in rects:
                x1, y1, x2, y2 = rect_of(lines[i])
                set_rect(lines, i, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        elif op == "edge":
            w = c["argument"].split()
            side = {"left": 0, "bottom": 1, "right": 2, "top": 3}.get(w[0] if w else "")
            if side is None or len(w) != 2:
                raise CaseError(f"{c['where']}: argument '{c['argument']}' is not 'left|right|bottom|top N'")
            d = int(w[1])
            box = rect_of(lines[rects[0]])
            box[side] += -d if side < 2 else d
            set_rect(lines, rects[0], box)
        elif op == "digits":
            for i in rects:
                m = RECT.match(lines[i])
                lines[i] = m.group(1) + " ".join("%.3f0" % float(m.group(k)) for k in range(2, 6)) + m.group(6)
        else:
            x1, y1, x2, y2 = rect_of(lines[rects[0]])
            mid = (x1 + x2) // 2
            set_rect(lines, rects[0], (x1, y1, mid, y2))
            lines.insert(rects[0] + 1, lines[rects[0]])
            set_rect(lines, rects[0] + 1, (mid, y1, x2, y2))
    elif op == "size":
        dx, dy = numbers(c, 2)
        i = next((i for i in range(a, b) if lines[i].strip().startswith("SIZE ")), None)
        if i is None:
            raise CaseError(f"{c['where']}: MACRO {cell} has no SIZE")
        w = lines[i].split()
        lines[i] = lines[i][:len(lines[i]) - len(lines[i].lstrip())] + \
            f"SIZE {um(nm(w[1]) + dx)} BY {um(nm(w[3]) + dy)} ;\n"
    elif op == "obs":
        dx, dy = numbers(c, 2)
        oa, ob = block_span(lines, a, b, "OBS", "END", c, f"OBS of {cell}")
        layer, hit = None, None
        for i in range(oa, ob):
            s = lines[i].split()
            if s[:1] == ["LAYER"]:
                layer = s[1]
            elif layer == "Metal2" and RECT.match(lines[i]):
                hit = i
                break
        if hit is None:
            raise CaseError(f"{c['where']}: OBS of {cell} has no Metal2 RECT")
        x1, y1, x2, y2 = rect_of(lines[hit])
        set_rect(lines, hit, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
    elif op == "block":
        rects = "".join("            RECT %s ;\n" % " ".join(um(v) for v in s) for s in squares(c))
        add = "        LAYER Metal2 ;\n" + rects
        try:
            oa, _ = block_span(lines, a, b, "OBS", "END", c, "OBS")
            lines.insert(oa + 1, add)
        except CaseError:
            lines.insert(b, "    OBS\n" + add + "    END\n")
    return "".join(lines)


def damaged_gds_dir(c, d):
    """build/gds, with the cell's layout carrying the case's Metal2 squares for `block`"""
    if c["operation"] != "block":
        return GDS_DIR
    import klayout.db as db
    out = os.path.join(d, "gds")
    os.makedirs(out, exist_ok=True)
    for f in os.listdir(GDS_DIR):
        if f.endswith(".gds") and f != c["cell"] + ".gds":
            dst = os.path.join(out, f)
            if not os.path.lexists(dst):
                os.symlink(os.path.join(GDS_DIR, f), dst)
    ly = db.Layout()
    ly.read(os.path.join(GDS_DIR, c["cell"] + ".gds"))
    top = ly.cell(c["cell"])
    li = ly.layer(*METAL2)
    for s in squares(c):
        top.shapes(li).insert(db.Box(*[round(v / (ly.dbu * 1000)) for v in s]))
    ly.write(os.path.join(out, c["cell"] + ".gds"))
    return out


def run_check(lef, gds_dir):
    """(exit code, findings, output) of signoff/check_lef.py"""
    r = subprocess.run([sys.executable, CHECK, lef, "--gds-dir", gds_dir], capture_output=True, text=True)
    findings = [l for l in r.stderr.splitlines() if l.startswith(lef + ":")]
    return r.returncode, findings, r.stdout + r.stderr


def verdict(c, rc, findings, log):
    """(as it must be, message)"""
    if rc not in (0, 1):
        return False, f"check_lef.py stopped (exit {rc}): {log.strip().splitlines()[-1]}"
    if c["verdict"] == "pass":
        return rc == 0, "passed" if rc == 0 else f"failed: {findings[0] if findings else log}"
    want = c["verdict"][5:]
    if rc == 0:
        return False, "passed"
    other = [f for f in findings if want not in f]
    if not findings or other:
        return False, f"failed, but not only with '{want}': {(other or [log.strip()])[0]}"
    return True, f"caught ({len(findings)} finding{'s' if len(findings) > 1 else ''}): {findings[0].split(': ', 1)[1]}"


def run_case(c, out):
    d = os.path.join(out, c["id"])
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    lef = os.path.join(d, "jolt_warden.lef")
    with open(lef, "w") as f:
        f.write(damaged_lef(c))
    rc, findings, log = run_check(lef, damaged_gds_dir(c, d))
    return verdict(c, rc, findings, log)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=os.path.join(ROOT, "tests", "cases", "lef_damage.txt"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "check-lef-selftest"))
    a = ap.parse_args()
    try:
        cases = read_cases(a.cases)
        damaged = {c["id"]: damaged_lef(c) for c in cases}      # every line read before any run
    except (OSError, CaseError) as e:
        print(f"check-lef-selftest: {e}", file=sys.stderr)
        return 2
    del damaged
    rc, findings, log = run_check(LEF, GDS_DIR)
    if rc:
        print(f"check-lef-selftest: the committed {LEF} fails, so a damage proves nothing:\n{log}")
        return 1
    bad = 0
    for c in cases:
        ok, msg = run_case(c, a.out)
        bad += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {c['id']} [{c['operation']} {c['cell']} {c['pin']} {c['argument']}] "
              f"must {c['verdict'].split()[0]}: {msg}", flush=True)
    print(f"check-lef-selftest: {len(cases) - bad} of {len(cases)} as they must be")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
