#!/usr/bin/env python3
"""Self-test of signoff/unmet.py: the list follows the specification's catalogue, and a
catalogue that contradicts the library is an error, never a quieter list.

Every damaged copy of docs/specification.md made from tests/cases/unmet_damage.txt must stop
signoff/unmet.py with its named catalogue error (exit 2) and leave no list behind; every
undamaged control, and the specification itself, must give the list (exit 0); `--check` (what
`make release` runs) must exit 1 while the list holds a row.  Copies go to build/test-unmet/.

usage: signoff/test_unmet.py        exit 1 when a case is not as expected
"""
import os
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
UNMET = os.path.join(ROOT, "signoff", "unmet.py")
SPEC = os.path.join(ROOT, "docs", "specification.md")
CASES = os.path.join(ROOT, "tests", "cases", "unmet_damage.txt")
WORK = os.path.join(ROOT, "build", "test-unmet")


def run(spec, out, *extra):
    p = subprocess.run([sys.executable, UNMET, "--spec", spec, "--out", out, *extra],
                       capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    with open(SPEC) as f:
        spec = f.read()
    failures, cases = [], 0

    out = os.path.join(WORK, "spec.md")
    rc, text = run(SPEC, out)
    ok = rc == 0 and os.path.exists(out)
    print(f"{'ok  ' if ok else 'FAIL'} the specification: exit {rc}: {text}")
    if not ok:
        failures.append("the specification itself")
    rc, text = run(SPEC, os.path.join(WORK, "check.md"), "--check")
    rows = sum(1 for l in open(out) if l.startswith("| ") and not l.startswith("| section"))
    ok = rc == (1 if rows else 0)
    print(f"{'ok  ' if ok else 'FAIL'} --check with {rows} rows: exit {rc}")
    if not ok:
        failures.append("--check")

    for n, line in enumerate(open(CASES), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [f.strip() for f in line.rstrip("\n").split(" ; ")]
        if len(fields) != 4:
            print(f"{CASES}:{n}: want 4 fields separated by ' ; ', got {len(fields)}", file=sys.stderr)
            sys.exit(2)
        cid, old, new, expect = fields
        if old not in spec:
            print(f"{CASES}:{n}: {cid}: '{old}' is not in {SPEC}", file=sys.stderr)
            sys.exit(2)
        cases += 1
        copy = os.path.join(WORK, f"{cid}.spec.md")
        with open(copy, "w") as f:
            f.write(spec.replace(old, new, 1))
        out = os.path.join(WORK, f"{cid}.unmet.md")
        rc, text = run(copy, out)
        if expect == "rows":
            ok = rc == 0 and os.path.exists(out)
        else:
            ok = rc == 2 and expect in text and not os.path.exists(out)
        print(f"{'ok  ' if ok else 'FAIL'} {cid}: exit {rc}: {text.splitlines()[-1] if text else ''}")
        if not ok:
            failures.append(cid)
    if failures:
        print(f"test-unmet: FAIL: {', '.join(failures)}")
        sys.exit(1)
    print(f"test-unmet: {cases} copies as expected, the specification's list written, "
          "--check refuses while it holds a row")


if __name__ == "__main__":
    main()
