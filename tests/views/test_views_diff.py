#!/usr/bin/env python3
"""views-check shown failing on one byte and passing on equal files.

    test_views_diff.py [--cases tests/cases/views_damage.txt] [--out build/views-check-selftest]

Each case copies views/ (lef, lib, verilog) to <out>/<id>/, damages one file of the copy and
runs signoff/views_diff.sh, the comparison of `make views-check`, with views/ as the committed
side and the copy as the rebuilt one.  A `fail` case must exit 1 with every file it names as
not equal being the damaged one, and the four other files reported equal (one file of five
wrong while the rest are right); a `pass` case must exit 0.  A line that cannot be read is an
error naming file and line (exit 2)."""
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
VIEWS = os.path.join(ROOT, "views")
DIFF = os.path.join(ROOT, "signoff", "views_diff.sh")
FIELDS = ("id", "operation", "file", "argument", "verdict")
OPERATIONS = ("digit", "space", "cut", "remove", "extra", "none")


CaseError = K.CaseFileError     # a case line or file that cannot be read, named with its line


def read_cases(path):
    """the case file's lines (tests/libcheck/cases.py reads the '|'-separated fields), each
    operation and verdict known"""
    cases = K.read_case_file(path, FIELDS, {"operation": OPERATIONS, "verdict": ("pass", "fail")})
    for c in cases:
        where = c["where"]
        if c["operation"] not in ("none", "extra") and not os.path.isfile(os.path.join(VIEWS, c["file"])):
            raise CaseError(f"{where}: views/{c['file']}: no such file")
        if c["operation"] in ("digit", "space") and not c["argument"].isdigit():
            raise CaseError(f"{where}: {c['operation']} needs a line number, got '{c['argument']}'")
    return cases


def damage(c, copy):
    """the case's damage made in the copy of views/"""
    op, path = c["operation"], os.path.join(copy, c["file"])
    if op == "none":
        return
    if op == "remove":
        os.remove(path)
        return
    if op == "extra":
        with open(path, "w") as f:
            f.write(c["argument"] + "\n")
        return
    lines = open(path).readlines()
    if op == "cut":
        lines = lines[:-1]
    else:
        n = int(c["argument"]) - 1
        if op == "space":
            lines[n] = lines[n].rstrip("\n") + " \n"
        else:
            n = next((i for i in range(n, len(lines)) if re.search(r"\d", lines[i])), None)
            if n is None:
                raise CaseError(f"{c['where']}: no digit in views/{c['file']} from line {c['argument']} on")
            m = list(re.finditer(r"\d", lines[n]))[-1]
            lines[n] = lines[n][:m.start()] + str((int(m.group()) + 1) % 10) + lines[n][m.end():]
    with open(path, "w") as f:
        f.writelines(lines)


def run_case(c, out):
    copy = os.path.join(out, c["id"])
    shutil.rmtree(copy, ignore_errors=True)
    for d in ("lef", "lib", "verilog"):
        shutil.copytree(os.path.join(VIEWS, d), os.path.join(copy, d))
    damage(c, copy)
    r = subprocess.run(["bash", DIFF, VIEWS, copy], capture_output=True, text=True)
    log = r.stdout + r.stderr
    named = [l for l in log.splitlines() if l.startswith("views-check: ") and not l.endswith(" equal")
             and " files equal byte for byte" not in l]
    equal = [l for l in log.splitlines() if l.endswith(" equal")]
    if c["verdict"] == "pass":
        return r.returncode == 0, "passed" if r.returncode == 0 else f"failed: {(named or [log])[0]}"
    if r.returncode != 1:
        return False, f"exit {r.returncode}: {log.strip()}"
    other = [l for l in named if c["file"] not in l]
    if not named or other:
        return False, f"failed, but not on {c['file']} alone: {(other or [log.strip()])[0]}"
    if len(equal) != 4 and c["operation"] != "extra":
        return False, f"failed on {c['file']}, but {len(equal)} other files reported equal, not 4"
    return True, f"caught: {named[0]}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=os.path.join(ROOT, "tests", "cases", "views_damage.txt"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "views-check-selftest"))
    a = ap.parse_args()
    try:
        cases = read_cases(a.cases)
    except (OSError, CaseError) as e:
        print(f"views-check-selftest: {e}", file=sys.stderr)
        return 2
    bad = 0
    for c in cases:
        try:
            ok, msg = run_case(c, a.out)
        except CaseError as e:
            print(f"views-check-selftest: {e}", file=sys.stderr)
            return 2
        bad += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {c['id']} [{c['operation']} {c['file']}] must {c['verdict']}: {msg}",
              flush=True)
    print(f"views-check-selftest: {len(cases) - bad} of {len(cases)} as they must be")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
