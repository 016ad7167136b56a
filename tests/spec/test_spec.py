#!/usr/bin/env python3
"""make test-spec: the project's files against docs/specification.md, and damaged copies.

    tests/spec/test_spec.py [--cases tests/cases/spec_damage.txt] [--quiet]

1. The comparison (tests/spec/compare.py) on the committed files: both SDC files (equal to a
   regeneration by `make sdc`, and their values, the derates included), the block flow's
   extraction table flow/extraction.tcl and what flow/rcx.tcl and flow/sta.tcl do with it and
   with the SDC (run against recording stand-ins of the tool commands), every views/lib Liberty (its corner row of
   section 4, section 5's conventions, max_transition, max_capacitance), the bench operating
   points (tests/function/function.py, char/tamper/run.py, char/storage/bench.py), the template
   of section 2 (LEF, tracks, kit rules, build/gds/jw_inv_1.gds when built) and section 6's
   min_access_points.  One line per check.
2. Every damage of tests/cases/spec_damage.txt: a copy of one file under
   build/test-spec/<id>/ (same relative path), the same comparison with that copy in place of
   the file and everything else undamaged.  The copy must fail, and every failure must name
   the damaged item (the case's expect text) in the damaged copy; a control (expect `pass`)
   must pass.  A damage of docs/specification.md that breaks it (expect `error: TEXT`) must
   make `signoff/spec.py --spec <copy> check` exit non-zero with TEXT and the copy's file:line.

Prints "test-spec: N checks OK" or every failure (file:line: [key] message); exit 1 on any.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import compare as cmp  # noqa: E402

ROOT = cmp.ROOT
WORK = os.path.join(ROOT, "build", "test-spec")
CASES = os.path.join(ROOT, "tests", "cases", "spec_damage.txt")


class CaseError(Exception):
    pass


def read_cases(path):
    """[(line, id, op, file, FROM, TO, expect)]: fields separated by ' ; '."""
    out = []
    with open(path) as f:
        for ln, line in enumerate(f, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = [x.strip() for x in line.rstrip("\n").split(" ; ")]
            if len(fields) != 6:
                raise CaseError(f"{cmp.rel(path)}:{ln}: {len(fields)} fields, not 6 "
                                "(id ; op ; file ; FROM ; TO ; expect)")
            out.append((ln, *fields))
    return out


def unescape(s):
    """'\\n' is a newline and '\\t' a tab in FROM / TO of the literal ops; '-' is nothing."""
    return "" if s == "-" else s.replace("\\n", "\n").replace("\\t", "\t")


def make_copy(cid, op, path, frm, to):
    """Write the damaged copy; (copy path, the role's new value: a file or the lib list)."""
    src = os.path.join(ROOT, path)
    dest = os.path.join(WORK, cid, path)
    os.makedirs(os.path.dirname(dest), exist_ok=True)
    if op == "copy":               # the file copied under another project path (TO)
        dest = os.path.join(WORK, cid, to)
        os.makedirs(os.path.dirname(dest), exist_ok=True)
        shutil.copyfile(src, dest)
        return dest
    if op == "remove":
        return None
    if op == "gds":                # an edge of every shape of layer FROM moved: TO 'bottom -0.01'
        py = cmp.klayout_python()
        if py is None:
            raise CaseError("no Python with the klayout module for a GDS damage")
        edge, delta = to.split()
        r = subprocess.run(py + ["--damage", src, dest, frm, edge, delta],
                           capture_output=True, text=True)
        if r.returncode:
            raise CaseError(f"GDS damage failed: {r.stderr.strip()[-300:]}")
        return dest
    with open(src) as f:
        text = f.read()
    if op == "sub":                # first occurrence of the literal text FROM
        frm_t = unescape(frm)
        if frm_t not in text:
            raise CaseError(f"'{frm}' is not in {path}")
        text = text.replace(frm_t, unescape(to), 1)
    elif op == "re":               # first match of the regular expression FROM (multi-line)
        new, n = re.subn(frm, unescape(to), text, count=1, flags=re.M)
        if not n:
            raise CaseError(f"/{frm}/ does not match in {path}")
        text = new
    elif op == "append":
        text = text + ("" if text.endswith("\n") else "\n") + unescape(to) + "\n"
    else:
        raise CaseError(f"op '{op}' is none of sub, re, append, copy, remove")
    with open(dest, "w") as f:
        f.write(text)
    return dest


def damaged_files(base, op, path, dest):
    role, idx = base.role_of(path)
    if op == "copy":
        if os.path.basename(dest).endswith(".lib"):
            return base.copy(libs=base.libs + [dest])
        raise CaseError("copy is for Liberty files only")
    if role is None:
        raise CaseError(f"{path} is no input of the comparison")
    if role == "libs":
        libs = list(base.libs)
        if op == "remove":
            del libs[idx]
        else:
            libs[idx] = dest
        return base.copy(libs=libs)
    if role == "cdls" and op != "remove":
        cdls = list(base.cdls)
        cdls[idx] = dest
        return base.copy(cdls=cdls)
    if op == "remove":
        raise CaseError("remove is for Liberty files only")
    return base.copy(**{role: dest})


def run_case(base, case):
    ln, cid, op, path, frm, to, expect = case
    if not re.match(r"^[\w.+-]+$", cid):
        raise CaseError(f"id '{cid}' is not a plain name")
    if op == "gds" and not os.path.exists(os.path.join(ROOT, path)):
        return None, f"skipped: {path} not built (make library)"
    dest = make_copy(cid, op, path, frm, to)
    if expect.startswith("error:"):
        want = expect[len("error:"):].strip()
        if os.path.abspath(os.path.join(ROOT, path)) != os.path.abspath(base.spec):
            raise CaseError("'error:' is for damages of the specification")
        p = subprocess.run([sys.executable, os.path.join(ROOT, "signoff", "spec.py"),
                            "--spec", dest, "check"], capture_output=True, text=True)
        msg = (p.stdout + p.stderr).strip()
        at = re.search(re.escape(dest) + r":\d+: ", msg)
        ok = p.returncode != 0 and want in msg and at is not None
        return ok, f"exit {p.returncode}: {msg}"
    files = damaged_files(base, op, path, dest)
    rep = cmp.compare(files)
    fails = rep.failures
    if expect == "pass":
        return not fails, ("passes" if not fails else
                           "fails: " + "; ".join(str(f) for f in fails[:3]))
    if not fails:
        return False, "passes, but is damaged"
    # every failure names the damaged item, and (a damaged project file) in the copy
    in_copy = op in ("sub", "re", "append", "gds") and os.path.abspath(os.path.join(ROOT, path)) \
        != os.path.abspath(base.spec)
    stray = [f for f in fails if expect not in str(f) or
             (in_copy and os.path.abspath(os.path.join(ROOT, f.path)) != os.path.abspath(dest))]
    first = str(fails[0])
    if stray:
        return False, f"{len(fails)} failures, {len(stray)} not naming '{expect}' in the " \
                      f"damaged copy: {stray[0]}"
    return True, first + (f" (and {len(fails) - 1} more naming it)" if len(fails) > 1 else "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", default=CASES)
    ap.add_argument("--quiet", action="store_true", help="print failures and the total only")
    a = ap.parse_args()

    base = cmp.Files.project()
    rep = cmp.compare(base)
    failures = []
    for c in rep.checks:
        if c.failures:
            for f in c.failures:
                print(f"FAIL  {f}")
                failures.append(str(f))
        elif not a.quiet:
            print(f"ok    {c.name}" + (f": {c.note}" if c.note else ""))
    if getattr(rep, "gds_note", None):
        print(f"note  build/gds/jw_inv_1.gds: {rep.gds_note}")
    nchecks = len(rep.checks)

    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    try:
        cases = read_cases(a.cases)
    except (OSError, CaseError) as e:
        print(f"FAIL  {e}")
        cases = []
        failures.append(str(e))
    seen = set()
    for case in cases:
        ln, cid = case[0], case[1]
        where = f"{cmp.rel(a.cases)}:{ln}"
        try:
            if cid in seen:
                raise CaseError(f"id '{cid}' appears twice")
            seen.add(cid)
            ok, msg = run_case(base, case)
        except (CaseError, OSError) as e:
            ok, msg = False, f"bad case: {e}"
        if ok is None:
            print(f"skip  {cid}: {msg}")
            continue
        nchecks += 1
        kind = "control" if case[6] == "pass" else "damage"
        line = f"{kind} {cid}: {msg}"
        if ok:
            if not a.quiet:
                print(f"ok    {line}")
        else:
            print(f"FAIL  {where}: {line}")
            failures.append(f"{where}: {line}")
    if failures:
        print(f"test-spec: {len(failures)} failures in {nchecks} checks")
        sys.exit(1)
    print(f"test-spec: {nchecks} checks OK")


if __name__ == "__main__":
    main()
