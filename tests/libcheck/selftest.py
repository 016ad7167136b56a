#!/usr/bin/env python3
"""The Liberty check shown catching every kind of wrong entry: each case of
tests/cases/libcheck_damage.txt changes one entry of one cell in a copy of a committed
Liberty file (damage.py) and runs check_lib.py on that cell with the bench that covers the
entry.  A case that names entry kinds must fail, with every named kind among its FAIL lines
and no other kind failing (the rest of the cell is right); a case marked `pass` must pass.

    selftest.py [--cases tests/cases/libcheck_damage.txt] [--jobs N] [--out DIR]

The simulations come from the deck cache (common.SIM_CACHE) where check-lib-all ran first;
a case's ngspice runs go to <out>/<case id>/run."""

import argparse
import concurrent.futures as cf
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import cases as K  # noqa: E402
import damage  # noqa: E402

FIELDS = ("id", "corner", "cell", "path", "operation", "argument", "bench", "verdict")


def run_case(c, out):
    d = os.path.join(out, c["id"])
    os.makedirs(d, exist_ok=True)
    src = K.liberty_file(c["corner"])
    bad = os.path.join(d, os.path.basename(src))
    try:
        text = damage.damaged(open(src).read(), c["cell"],
                              [(c["path"], c["operation"], c["argument"] or None)])
    except (damage.DamageError, ValueError) as e:
        return False, f"could not damage: {e}"
    with open(bad, "w") as f:
        f.write(text)
    rc, log, fails = K.run_check(bad, c["cell"], os.path.join(d, "run"), c["bench"])
    open(os.path.join(d, "check_lib.log"), "w").write(log)
    failed = {kind_of(l) for l in fails}
    if c["verdict"] == "pass":
        return rc == 0, (f"passed" if rc == 0 else
                         f"failed: {fails[0] if fails else log.splitlines()[-1]}")
    want = {k.strip() for k in c["verdict"].split(",")}
    if rc == 0:
        return False, "passed"
    missing, other = want - failed, failed - want
    if missing or other:
        why = ([f"not with {', '.join(sorted(missing))}"] if missing else []) + \
              ([f"also with {', '.join(sorted(other))}"] if other else [])
        return False, (f"failed, but {'; '.join(why)}: "
                       f"{fails[0] if fails else log.splitlines()[-1]}")
    return True, f"caught: {next(l for l in fails if kind_of(l) in want)}"


KINDS = re.compile(r"^(\S+) ((?:internal_power )?\w+(?: \w+_constraint)?)")


def kind_of(line):
    """The entry kind of a FAIL line: `<cell> <kind> <what>...`."""
    m = KINDS.match(line)
    return m.group(2) if m else line


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=os.path.join(ROOT, "tests", "cases",
                                                    "libcheck_damage.txt"))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "check_lib", "selftest"))
    a = ap.parse_args()
    try:
        cases = K.read_case_file(a.cases, FIELDS)
    except (OSError, K.CaseFileError) as e:
        raise SystemExit(f"check-lib-selftest: {e}") from None

    def describe(c):
        want = "must pass" if c["verdict"] == "pass" else f"must fail ({c['verdict']})"
        return (f"{c['id']} [{c['corner']} {c['cell']} {c['path']} {c['operation']} "
                f"{c['argument']}] {want}")

    with cf.ThreadPoolExecutor(a.jobs) as ex:
        bad = K.run_cases(ex, cases, lambda c: run_case(c, a.out), describe)
    print(f"check-lib-selftest: {'OK' if not bad else 'FAIL'}: {len(cases) - bad} of "
          f"{len(cases)} cases as they must be")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
