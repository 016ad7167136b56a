#!/usr/bin/env python3
"""make verilog-timing-selftest: signoff/verilog_timing.py fails on a copy of the Verilog models
(or of the typical Liberty, or of the writer) with one value damaged while the other cells
hold, naming that cell and statement, and passes where the damage stays within
`verilog_tolerance` or changes nothing that the rule reads.

    tests/views/test_verilog_timing.py [--cases FOLDER]...

The damages are tests/cases/verilog_timing_damage.txt, applied to copies of the committed
views/verilog/jolt_warden.v and typical Liberty in build/verilog-timing-selftest/<id>/.  A case
folder (tests/fixtures/c-verilog-delays, the one beside the clone) holds Verilog copies and a
README.md whose table gives each file's change and verdict (pass | fail); a failing file's
findings must name the cell and the statement its change names.  Exit 1 when a verdict
differs, 2 on a case line or folder this test does not understand.
"""
import argparse
import functools
import os
import re
import shlex
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import spec  # noqa: E402
import verilog_timing as VT  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "verilog_timing_damage.txt")
WORK = os.path.join(ROOT, "build", "verilog-timing-selftest")
CHECK = os.path.join(ROOT, "signoff", "verilog_timing.py")
WRITER_DIRS = ("char", "signoff")      # what char/verilog.py imports, copied for a patch

# op: the number of its arguments
OPS = {"none": 0, "writer": 0, "patch": 1, "empty": 0, "header": 2, "swap": 2, "halve": 2,
       "offset": 4, "corner": 3, "point": 4, "copy": 3, "unclamp": 2, "drop": 2, "add": 2,
       "edge": 2, "lib-group": 5}


# ops whose first argument is the damaged cell, and of those the ones that change a value of
# the statement their second argument names (every finding names the cell, and that statement)
CELL_OPS = ("swap", "halve", "offset", "corner", "point", "copy", "unclamp", "drop", "add",
            "edge", "lib-group")
VALUE_OPS = ("swap", "halve", "offset", "corner", "point", "unclamp")


class CaseError(Exception):
    pass


def norm(text):
    return re.sub(r"\s+", " ", text).strip()


def read_cases(path):
    cases = []
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            f = shlex.split(line)
        except ValueError as e:
            sys.exit(f"{path}:{n}: {e}")
        if len(f) < 3 or f[1] not in ("pass", "fail", "error") or f[2] not in OPS \
                or len(f) - 3 != OPS[f[2]]:
            sys.exit(f"{path}:{n}: want 'id pass|fail|error op args' with op one of "
                     f"{', '.join(f'{k} ({n} args)' for k, n in OPS.items())}")
        cases.append(dict(id=f[0], verdict=f[1], op=f[2], args=f[3:], line=n))
    return cases


# ---- damages ------------------------------------------------------------------------------

def find(path, cell, head):
    """(index of the line of cell's specify statement starting with head, its Statement), read
    by the check's own reader"""
    models, _, _ = VT.read_models(path)
    hits = [st for st in models.get(cell, (0, []))[1] if st.text.startswith(norm(head))]
    if len(hits) != 1:
        raise CaseError(f"{len(hits)} statements of {cell} start with '{head}'")
    return hits[0].line - 1, hits[0]


def rewrite(st, rise=None, fall=None, limit=None):
    """the statement's line with new values (5 decimals: a damage is placed to 0.01 ps)"""
    if st.kind == "path":
        head = st.text.split(" = ")[0]
        return f"    {head} = ({rise:.5f}, {fall:.5f});"
    args = [a.strip() for a in re.match(r"^\$\w+\s*\((.*)\)$", st.text).group(1).split(",")]
    args[1 if st.kind == "width" else 2] = f"{limit:.5f}"
    return f"    ${st.kind}({', '.join(args)});"


def liberty_of(corner):
    return os.path.join(ROOT, "views", "lib", spec.load().corner(corner)["liberty"])


@functools.lru_cache(maxsize=None)
def liberty(path):
    return VT.Liberty(path)


def exact(cell, st, lib_path, slew=None, load=None):
    """the statement's Liberty entry, at the specification's point or at another one"""
    pt = VT.Point()
    if slew is not None:
        pt.slew, pt.load = slew, load
    lib = liberty(lib_path)
    want = VT.expected(lib.cells()[cell], st, lib, pt)
    if isinstance(want, str):
        raise CaseError(want)
    return want


def add_group(lib_text, cell, pin, related, ttype, factor):
    """the Liberty with one more timing group for the arc: a copy of its first, under a `when`,
    every cell_rise / cell_fall / *_constraint value times factor"""
    m = re.search(r"\n(\s*)cell\s*\(\s*\"?%s\"?\s*\)" % re.escape(cell), lib_text)
    if not m:
        raise CaseError(f"the Liberty has no cell {cell}")
    p = re.compile(r"\n\s*pin\s*\(\s*\"?%s\"?\s*\)" % re.escape(pin)).search(lib_text, m.end())
    if not p:
        raise CaseError(f"{cell} has no pin {pin}")
    t = re.compile(r"\n(\s*)timing\s*\(\s*\)\s*\{").search(lib_text, p.end())
    while t:
        depth, i = 1, t.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(lib_text[i], 0)
            i += 1
        group = lib_text[t.start():i]
        if re.search(r'related_pin\s*:\s*"?%s"?\s*;' % re.escape(related), group) and \
                re.search(r"timing_type\s*:\s*%s\s*;" % re.escape(ttype), group):
            break
        t = re.compile(r"\n(\s*)timing\s*\(\s*\)\s*\{").search(lib_text, i)
    else:
        raise CaseError(f"{cell} pin {pin} has no {ttype} group related to {related}")

    def scale(tm):
        nums = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?",
                      lambda n: f"{float(n.group()) * factor:.6g}", tm.group(2))
        return tm.group(1) + nums
    copy = re.sub(r"((?:cell_rise|cell_fall|rise_constraint|fall_constraint)\s*\([^)]*\)\s*\{"
                  r"[^}]*?values\s*\()([^)]*)", scale, group)
    copy = copy.replace("{", '{\n        when : "!%s";' % related, 1)
    return lib_text[:i] + copy + lib_text[i:]


def writer_copy(where, patch):
    """char/verilog.py (patched with a deliberate test bug, or as it is) run from a copy, its
    output in where/jolt_warden.v"""
    for d in WRITER_DIRS:
        os.makedirs(os.path.join(where, d))
        for f in os.listdir(os.path.join(ROOT, d)):
            if f.endswith(".py"):
                shutil.copy(os.path.join(ROOT, d, f), os.path.join(where, d, f))
    if patch:
        r = subprocess.run(["patch", "-p1", "-d", where, "-i", os.path.join(ROOT, patch)],
                           capture_output=True, text=True)
        if r.returncode:
            raise CaseError(f"{patch} does not apply: {r.stdout.strip()} {r.stderr.strip()}")
    out = os.path.join(where, "jolt_warden.v")
    env = dict(os.environ, JW_SPEC=spec.load().path)
    r = subprocess.run([sys.executable, os.path.join(where, "char", "verilog.py"),
                        "--cells-dir", os.path.join(ROOT, "cells"), "--out", out,
                        "--lib", liberty_of("typ")], capture_output=True, text=True, env=env)
    if r.returncode:
        raise CaseError(f"the writer copy failed: {r.stderr.strip()[-300:]}")
    return out


def apply(case, where):
    """(Verilog copy, Liberty copy or None, what every finding must name)"""
    op, a = case["op"], case["args"]
    vlog = os.path.join(ROOT, "views", "verilog", "jolt_warden.v")
    lines = open(vlog).read().split("\n")
    lib = None
    names = ([a[0]] if op in CELL_OPS else []) + ([a[1]] if op in VALUE_OPS else [])
    if op in ("writer", "patch"):
        return writer_copy(where, a[0] if op == "patch" else None), None, names
    if op == "empty":
        lines = [ln for ln in lines if ln.startswith("//")]
    elif op == "header":
        if not any(a[0] in ln for ln in lines[:10]):
            raise CaseError(f"the header has no '{a[0]}'")
        lines[:10] = [ln.replace(a[0], a[1]) for ln in lines[:10]]
        names = ["the header"]
    elif op in VALUE_OPS + ("edge", "drop"):
        cell, head = a[0], a[1]
        i, st = find(vlog, cell, head)
        if op == "swap":
            lines[i] = rewrite(st, st.fall, st.rise)
        elif op == "halve" and st.kind == "path":
            lines[i] = rewrite(st, 0.5 * st.rise, 0.5 * st.fall)
        elif op == "halve":
            lines[i] = rewrite(st, limit=0.5 * st.limit)
        elif op == "offset":
            term, ps = a[2], float(a[3])
            want = exact(cell, st, liberty_of("typ"))
            v = {k: want[k] for k in ("rise", "fall", "limit") if k in want}
            if term not in v:
                raise CaseError(f"'{head}' has no {term} value")
            v[term] += ps / 1000.0
            lines[i] = rewrite(st, v.get("rise"), v.get("fall"), v.get("limit"))
        elif op == "corner":
            want = exact(cell, st, liberty_of(a[2]))
            lines[i] = rewrite(st, want.get("rise"), want.get("fall"), want.get("limit"))
        elif op == "point":
            want = exact(cell, st, liberty_of("typ"), float(a[2]), float(a[3]))
            lines[i] = rewrite(st, want.get("rise"), want.get("fall"), want.get("limit"))
        elif op == "unclamp":
            want = exact(cell, st, liberty_of("typ"))
            if want.get("raw", 0.0) >= 0:
                raise CaseError(f"'{head}' of {cell} is not negative in the Liberty")
            lines[i] = rewrite(st, limit=want["raw"])
        elif op == "edge":
            flip = {"posedge": "negedge", "negedge": "posedge"}
            lines[i] = re.sub(r"\b(posedge|negedge)\b", lambda m: flip[m.group(1)], lines[i], 1)
        elif op == "drop":
            del lines[i]
    elif op == "copy":
        cell = a[0]
        _, src = find(vlog, cell, a[1])
        i, dst = find(vlog, cell, a[2])
        if src.kind == "path" or dst.kind == "path":
            raise CaseError("copy takes two timing checks")
        lines[i] = rewrite(dst, limit=src.limit)
        names.append(a[2])
    elif op == "add":
        stmts = VT.read_models(vlog)[0].get(a[0], (0, []))[1]
        if not stmts:
            raise CaseError(f"{a[0]} has no specify statement")
        lines.insert(stmts[0].line - 1, "    " + a[1])
    elif op == "lib-group":
        cell, pin, related, ttype, factor = a[0], a[1], a[2], a[3], float(a[4])
        lib = os.path.join(where, "typ.lib")
        with open(lib, "w") as f:
            f.write(add_group(open(liberty_of("typ")).read(), cell, pin, related, ttype, factor))
    out = os.path.join(where, "jolt_warden.v")
    with open(out, "w") as f:
        f.write("\n".join(lines))
    return out, lib, names


# ---- verdicts -----------------------------------------------------------------------------

def verdict(vlog, lib, names, naming):
    """('pass' | 'fail' | 'error', findings, what is wrong with a failure's naming or None):
    naming 'all', every finding names all of names; 'some', one finding does"""
    cmd = [sys.executable, CHECK, "--verilog", vlog] + (["--lib", lib] if lib else [])
    r = subprocess.run(cmd, capture_output=True, text=True)
    got = {0: "pass", 1: "fail"}.get(r.returncode, "error")
    findings = [ln for ln in r.stdout.splitlines() if not ln.startswith("verilog-timing:")]
    unnamed = None
    if got == "fail":
        wanted = [norm(n) for n in names]
        bad = [f for f in findings if not all(w in norm(f) for w in wanted)]
        if naming == "all" and (bad or not findings):
            unnamed = f"a finding does not name {' and '.join(names)}: {bad[0] if bad else ''}"
        elif naming == "some" and len(bad) == len(findings):
            unnamed = f"no finding names {' and '.join(names)}"
    if got == "error":
        findings = (r.stderr.strip() or r.stdout.strip()).splitlines()[-1:]
    return got, findings, unnamed


def folder_cases(folder):
    """[(label, Verilog file, verdict, names, the change as (cell, head, old values) or None)]
    of a case folder's README table"""
    readme = os.path.join(folder, "README.md")
    if not os.path.exists(readme):
        sys.exit(f"test-verilog-timing: {readme}: no such file")
    out = []
    for n, line in enumerate(open(readme), 1):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) < 3 or cells[0] in ("file", "") \
                or set(cells[0]) <= set("-: "):
            continue
        name, change, want = cells[0], cells[1], cells[-1].lower()
        if want not in ("pass", "fail"):
            sys.exit(f"{readme}:{n}: verdict '{cells[-1]}' is neither pass nor fail")
        name = re.sub(r"\s*\(committed\)\s*$", "", name).strip("`")
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            path = os.path.join(ROOT, name)
        if not os.path.exists(path):
            sys.exit(f"{readme}:{n}: no file {name} in {folder} or in the project")
        cell = re.search(r"\bjw_\w+", change)
        quoted = re.search(r"`([^`]+)`", change)
        if want == "fail" and not cell:
            sys.exit(f"{readme}:{n}: a failing row's change names no cell")
        names = [cell.group()] + ([statement_head(quoted.group(1))] if quoted else []) \
            if want == "fail" else []
        damage = None
        if cell and quoted:
            damage = (cell.group(), statement_head(quoted.group(1)), values_of(quoted.group(1)))
        out.append((f"{os.path.basename(folder)}/{os.path.basename(name)}", path, want, names,
                    damage))
    if not out:
        sys.exit(f"{readme}: no row of file | change | verdict")
    return out


def statement_head(text):
    """what names a statement: a path up to ' = ', a check up to its first number"""
    text = norm(text)
    if " = " in text:
        return text.split(" = ")[0]
    m = re.match(r"^(\$\w+)\s*\((.*)$", text)
    if not m:
        return text
    keep = []
    for arg in m.group(2).split(","):
        if re.match(r"^\s*[-+]?[\d.]", arg):
            break
        keep.append(arg.strip())
    return f"{m.group(1)}({', '.join(keep)}"


def values_of(text):
    """the values a README quotes of a statement: a path's delays after ' = ', a check's first
    number"""
    text = norm(text)
    if " = " in text:
        return [float(v) for v in re.findall(r"[-+]?\d*\.?\d+", text.split(" = ", 1)[1])]
    v = re.findall(r"(?<=[,(])\s*([-+]?\d*\.?\d+)\s*(?=[,)])", text)
    return [float(v[0])] if v else []


def port(label, copy, damage, where):
    """the folder copy's damage made on the committed models: the statement that the README
    names takes, from its committed values, what the copy's did from the README's old ones
    (rise and fall exchanged, or each value scaled by the copy's over the old; an old 0 gives
    the copy's value)"""
    cell, head, old = damage
    _, damaged = find(copy, cell, head)
    new = [damaged.rise, damaged.fall] if damaged.kind == "path" else [damaged.limit]
    if len(old) != len(new):
        raise CaseError(f"{label}: the README quotes {len(old)} values of '{head}', the "
                        f"copy's statement has {len(new)}")
    committed = os.path.join(ROOT, "views", "verilog", "jolt_warden.v")
    ours = open(committed).read().split("\n")
    i, st = find(committed, cell, head)
    cur = [st.rise, st.fall] if st.kind == "path" else [st.limit]
    if len(new) == 2 and new == old[::-1] and new != old:
        made = cur[::-1]
    else:
        made = [c * n / o if o else n for c, n, o in zip(cur, new, old)]
    ours[i] = rewrite(st, *made) if st.kind == "path" else rewrite(st, limit=made[0])
    os.makedirs(where)
    out = os.path.join(where, "jolt_warden.v")
    with open(out, "w") as f:
        f.write("\n".join(ours))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", action="append", default=[], help="a case folder")
    a = ap.parse_args()
    shutil.rmtree(WORK, ignore_errors=True)
    rows, wrong = [], 0
    for case in read_cases(CASES):
        where = os.path.join(WORK, case["id"])
        os.makedirs(where)
        try:
            vlog, lib, names = apply(case, where)
        except (CaseError, VT.InputError) as e:
            print(f"{CASES}:{case['line']}: {case['id']}: {e}", file=sys.stderr)
            return 2
        rows.append((case["id"], vlog, lib, case["verdict"], names, "all"))
    for folder in a.cases:
        for n, (label, path, want, names, damage) in enumerate(folder_cases(folder)):
            # as it is: the verdict, and a finding naming the cell and statement (a copy of an
            # older file may differ elsewhere too, where the Liberty has moved since)
            rows.append((label + " (as it is)", path, None, want, names, "some"))
            if damage and os.path.realpath(path) != os.path.realpath(
                    os.path.join(ROOT, "views", "verilog", "jolt_warden.v")):
                where = os.path.join(WORK, f"{os.path.basename(folder)}-{n}")
                try:
                    ported = port(label, path, damage, where)
                except CaseError as e:
                    print(f"{folder}: {e}", file=sys.stderr)
                    return 2
                rows.append((label + " (its damage on the committed models)", ported, None,
                             want, names, "all"))
    for label, vlog, lib, want, names, naming in rows:
        got, findings, unnamed = verdict(vlog, lib, names, naming)
        ok = got == want and not unnamed
        wrong += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {label}: {got} (want {want}), {len(findings)} "
              f"finding(s){': ' + findings[0][:150] if findings and got != 'pass' else ''}")
        if unnamed:
            print(f"     {unnamed[:300]}")
    print(f"verilog-timing-selftest: {len(rows) - wrong} of {len(rows)} verdicts as required")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
