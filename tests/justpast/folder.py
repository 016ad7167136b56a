#!/usr/bin/env python3
"""Case folders of damages just past (and just inside) a gate's limit, each row with its verdict.

    folder.py --cases <folder> [--cases <folder> ...] [--jobs N] [--out build/just-past-cases]

A folder's README.md holds a table `| input | change | gate | verdict |`.  A row's input is
either a file of the folder, checked as it is by the gate named:

    check-lef        signoff/check_lef.py <file> against build/gds
    check-lib        tests/libcheck/check_lib.py on every cell whose group differs from the
                     committed views/lib file of the same name (a file of another name is an error)
    verilog-timing   signoff/verilog_timing.py --verilog <file>

or a damage written as a sentence, made on a copy of the committed Liberty file of a corner
(check-lib):

    views/lib <corner>, the arc check-lib simulates for <cell>, <entry> x F [/ x F ...]
    views/lib <corner>, the arc <related pin>-><pin> of <cell>, <entry> x F [/ x F ...]
    the same, x F [/ x F ...]                       (the row above's file, arc and entry)

"the arc check-lib simulates" is the cell's first output timing group that has a cell_rise
table (tests/libcheck/damage.py first_delay), the arc the delay bench reads first.  Each factor
is a case of its own with the row's verdict.

A `fail` must fail on the damaged item alone: check-lef's findings all name the cell and pin
the change column names ("<cell> pin <P>"), check-lib's FAIL lines all name the entry; a
`pass` must pass.  Before the cases, the committed files must pass the same gate (else a
failure proves nothing).  A row, file or sentence that cannot be read is an error naming the
README and its line (exit 2); no row is skipped."""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "libcheck"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lef"))
import cases as K  # noqa: E402
import damage  # noqa: E402
import test_check_lef as LC  # noqa: E402  (one run of signoff/check_lef.py, its findings)

GATES = ("check-lef", "check-lib", "verilog-timing")
SENTENCE = re.compile(r"^views/lib (\w+), the arc (?:check-lib simulates for (\w+)|(\w+)->(\w+) of (\w+)), "
                      r"(\w+) (x [\d.]+(?: / x [\d.]+)*)$")
SAME = re.compile(r"^the same, (x [\d.]+(?: / x [\d.]+)*)$")
PIN_CHANGE = re.compile(r"\b(jw_\w+) pin (\w+)\b")


class CaseError(Exception):
    pass


def table_rows(readme):
    """[(line, [cells])] of the README's table, header and rule left out"""
    rows = []
    for n, line in enumerate(open(readme), 1):
        s = line.strip()
        if not s.startswith("|"):
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if cells[:1] == ["input"] or set(s) <= set("|-: "):
            continue
        rows.append((n, cells))
    if not rows:
        raise CaseError(f"{readme}: no table of cases")
    return rows


def factors(text, where):
    fs = [float(f) for f in re.findall(r"x ([\d.]+)", text)]
    if not fs:
        raise CaseError(f"{where}: no factor in '{text}'")
    return fs


def read_folder(folder):
    """the folder's cases: dicts of id, gate, verdict, where, and what the gate needs"""
    readme = os.path.join(folder, "README.md")
    out, last = [], None
    for n, cells in table_rows(readme):
        where = f"{readme}:{n}"
        if len(cells) != 4:
            raise CaseError(f"{where}: {len(cells)} columns, expected 4 (input | change | gate | verdict)")
        inp, change, gate, verdict = cells
        if gate not in GATES:
            raise CaseError(f"{where}: gate '{gate}' is none of {', '.join(GATES)}")
        if verdict not in ("pass", "fail"):
            raise CaseError(f"{where}: verdict '{verdict}' is neither pass nor fail")
        base = dict(gate=gate, verdict=verdict, where=where, change=change)
        path = os.path.join(folder, inp)
        if re.fullmatch(r"[\w.+-]+", inp) and os.path.isfile(path):
            out.append(dict(base, id=f"{os.path.basename(folder)}/{inp}", file=path))
            continue
        m, s = SENTENCE.match(inp), SAME.match(inp)
        if gate != "check-lib" or not (m or s):
            raise CaseError(f"{where}: input '{inp}' is neither a file of {folder} nor a damage "
                            f"sentence of check-lib")
        if m:
            corner, cell = m.group(1), m.group(2) or m.group(5)
            arc = None if m.group(2) else (m.group(3), m.group(4))
            last = dict(corner=corner, cell=cell, arc=arc, entry=m.group(6))
            fs = factors(m.group(7), where)
        else:
            if last is None:
                raise CaseError(f"{where}: 'the same' with no damage above it")
            fs = factors(s.group(1), where)
        for f in fs:
            out.append(dict(base, **last, id=f"{os.path.basename(folder)}:{n} {last['cell']} {last['entry']} x {f:g}",
                            factor=f))
    return out


def liberty_case(c):
    """(committed file, damaged text) of a sentence case"""
    try:
        src = K.liberty_file(c["corner"])
    except K.CaseFileError as e:
        raise CaseError(f"{c['where']}: {e}") from None
    text = open(src).read()
    try:
        if c["arc"]:
            rel, pin = c["arc"]
            path = f"pin({pin})/timing[related_pin={rel}]/{c['entry']}"
        else:
            path = re.sub(r"/cell_rise$", "/" + c["entry"], damage.first_delay(text, c["cell"]))
        return src, damage.damaged(text, c["cell"], [(path, "scale", repr(c["factor"]))]), path
    except (damage.DamageError, ValueError) as e:
        raise CaseError(f"{c['where']}: {c['cell']}: {e}") from None


def cell_blocks(text):
    """{cell name: its group's text}"""
    out = {}
    for m in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        out[m.group(1)] = text[m.start():damage.block_end(text, m.start())]
    return out


def changed_cells(c):
    """(committed file, cells of the folder's Liberty file that differ from it)"""
    src = os.path.join(ROOT, "views", "lib", os.path.basename(c["file"]))
    if not os.path.isfile(src):
        raise CaseError(f"{c['where']}: {c['file']}: no committed views/lib file of that name")
    a, b = cell_blocks(open(src).read()), cell_blocks(open(c["file"]).read())
    if sorted(a) != sorted(b):
        raise CaseError(f"{c['where']}: {c['file']}: cells {sorted(set(a) ^ set(b))} added or left out")
    return src, sorted(k for k in a if a[k] != b[k])


def run_lef(c):
    rc, lines, log = LC.run_check(c["file"], LC.GDS_DIR)
    findings = [l.split(": ", 1)[1] for l in lines]         # without the file and line
    if rc not in (0, 1):
        return False, f"check_lef.py stopped (exit {rc}): {log.strip()}"
    if c["verdict"] == "pass":
        return rc == 0, "passed" if rc == 0 else f"failed: {findings[0]}"
    if rc == 0:
        return False, "passed"
    m = PIN_CHANGE.search(c["change"])
    if m:
        other = [f for f in findings if not f.startswith(f"{m.group(1)}: pin {m.group(2)} ")]
        if other:
            return False, f"failed, but not on {m.group(1)} pin {m.group(2)} alone: {other[0]}"
    return True, f"caught ({len(findings)} findings): {findings[0]}"


def run_lib(c, out):
    d = os.path.join(out, re.sub(r"[^\w.+-]+", "_", c["id"]))
    os.makedirs(d, exist_ok=True)
    if "file" in c:
        src, cells = changed_cells(c)
        lib, entry = c["file"], None
        if not cells:
            return c["verdict"] == "pass", "equal to the committed file"
    else:
        src, text, path = liberty_case(c)
        cells, entry = [c["cell"]], c["entry"]
        lib = os.path.join(d, os.path.basename(src))
        with open(lib, "w") as f:
            f.write(text)
    fails, codes = [], []
    for cell in cells:
        rc, log, f = K.run_check(lib, cell, os.path.join(d, "run", cell))
        if rc not in (0, 1):
            return False, f"check_lib.py stopped (exit {rc}): {log.strip().splitlines()[-1]}"
        codes.append(rc)
        fails += f
    failed = any(codes)
    if c["verdict"] == "pass":
        return not failed, "passed" if not failed else f"failed: {fails[0]}"
    if not failed or not fails:
        return False, "passed" if not failed else "failed without a FAIL line"
    if entry:
        other = [x for x in fails if f" {entry} " not in x]
        if other:
            return False, f"failed, but not on {entry} alone: {other[0]}"
    return True, f"caught ({len(fails)} FAIL lines): {fails[0]}"


def run_verilog(c):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "signoff", "verilog_timing.py"),
                        "--verilog", c["file"]], capture_output=True, text=True)
    log = (r.stdout + r.stderr).strip()
    if r.returncode not in (0, 1):
        return False, f"verilog_timing.py stopped (exit {r.returncode}): {log}"
    ok = (r.returncode == 0) == (c["verdict"] == "pass")
    return ok, log.splitlines()[-1] if log else f"exit {r.returncode}"


def run_case(c, out):
    if c["gate"] == "check-lef":
        return run_lef(c)
    if c["gate"] == "check-lib":
        return run_lib(c, out)
    return run_verilog(c)


def controls(cases, out):
    """the committed files through the gates the cases use: [(what, as it must be, message)]"""
    res = []
    gates = {c["gate"] for c in cases}
    if "check-lef" in gates:
        rc, _, log = LC.run_check(LC.LEF, LC.GDS_DIR)
        res.append((f"check-lef {os.path.relpath(LC.LEF, ROOT)}", rc == 0, log.strip().splitlines()[-1]))
    for corner, cell in sorted({(c["corner"], c["cell"]) for c in cases if "corner" in c}):
        src = K.liberty_file(corner)
        rc, log, f = K.run_check(src, cell, os.path.join(out, "control", corner, cell))
        res.append((f"check-lib {os.path.relpath(src, ROOT)} {cell}", rc == 0, "passed" if rc == 0 else f[0]))
    if "verilog-timing" in gates:
        r = subprocess.run([sys.executable, os.path.join(ROOT, "signoff", "verilog_timing.py")],
                           capture_output=True, text=True)
        res.append(("verilog-timing views/verilog", r.returncode == 0, (r.stdout + r.stderr).strip().splitlines()[-1]))
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", action="append", required=True, help="a case folder (README.md and its files)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "just-past-cases"))
    a = ap.parse_args()
    try:
        cases = [c for f in a.cases for c in read_folder(f)]
        for c in cases:              # every sentence and file read before anything runs
            if "factor" in c:
                liberty_case(c)
            elif c["gate"] == "check-lib":
                changed_cells(c)
    except (OSError, CaseError) as e:
        print(f"just-past-cases: {e}", file=sys.stderr)
        return 2
    bad_controls, bad = 0, 0
    for what, ok, msg in controls(cases, a.out):
        bad_controls += not ok
        print(f"{'ok  ' if ok else 'FAIL'} control {what} must pass: {msg}", flush=True)
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futures = [(c, ex.submit(run_case, c, a.out)) for c in cases]
        for c, f in futures:
            ok, msg = f.result()
            bad += not ok
            print(f"{'ok  ' if ok else 'FAIL'} {c['id']} [{c['gate']}] must {c['verdict']}: {msg}", flush=True)
    print(f"just-past-cases: {len(cases) - bad} of {len(cases)} cases as they must be, "
          f"{bad_controls} of the committed files failing ({', '.join(a.cases)})")
    return 1 if bad or bad_controls else 0


if __name__ == "__main__":
    sys.exit(main())
