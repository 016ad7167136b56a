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
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
sys.path.insert(0, HERE)
import common  # noqa: E402
import spec  # noqa: E402

FIELDS = ("id", "corner", "cell", "path", "operation", "argument", "bench", "verdict")


def read_cases(path):
    try:
        return common.read_case_file(path, FIELDS)
    except common.CaseFileError as e:
        raise SystemExit(str(e)) from None


def liberty_of(corner):
    row = spec.load().corner(corner)
    if row is None or row["status"] != "built":
        raise SystemExit(f"no built corner '{corner}' in the specification")
    return os.path.join(ROOT, "views", "lib", row["liberty"])


def run_case(c, out):
    d = os.path.join(out, c["id"])
    os.makedirs(d, exist_ok=True)
    src = liberty_of(c["corner"])
    bad = os.path.join(d, os.path.basename(src))
    args = [sys.executable, os.path.join(HERE, "damage.py"), src, bad, c["cell"], c["path"],
            c["operation"]] + ([c["argument"]] if c["argument"] else [])
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode:
        return False, f"could not damage: {r.stderr.strip()}"
    r = subprocess.run([sys.executable, os.path.join(HERE, "check_lib.py"), "--lib", bad,
                        "--cells", c["cell"], "--benches", c["bench"], "--jobs", "1",
                        "--out", os.path.join(d, "run")], capture_output=True, text=True)
    log = r.stdout + r.stderr
    open(os.path.join(d, "check_lib.log"), "w").write(log)
    fails = [l[5:] for l in log.splitlines() if l.startswith("FAIL ")]
    failed = {kind_of(l, c["cell"]) for l in fails}
    if c["verdict"] == "pass":
        return r.returncode == 0, (f"passed" if r.returncode == 0 else
                                   f"failed: {fails[0] if fails else log.splitlines()[-1]}")
    want = {k.strip() for k in c["verdict"].split(",")}
    if r.returncode == 0:
        return False, "passed"
    missing, other = want - failed, failed - want
    if missing or other:
        why = ([f"not with {', '.join(sorted(missing))}"] if missing else []) + \
              ([f"also with {', '.join(sorted(other))}"] if other else [])
        return False, (f"failed, but {'; '.join(why)}: "
                       f"{fails[0] if fails else log.splitlines()[-1]}")
    return True, f"caught: {next(l for l in fails if kind_of(l, c['cell']) in want)}"


KINDS = re.compile(r"^(\S+) ((?:internal_power )?\w+(?: \w+_constraint)?)")


def kind_of(line, cell):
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
    cases = read_cases(a.cases)
    bad = 0
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = [(c, ex.submit(run_case, c, a.out)) for c in cases]
        for c, f in futs:
            ok, msg = f.result()
            bad += not ok
            want = "must pass" if c["verdict"] == "pass" else f"must fail ({c['verdict']})"
            print(f"{'ok  ' if ok else 'FAIL'} {c['id']} [{c['corner']} {c['cell']} {c['path']} "
                  f"{c['operation']} {c['argument']}] {want}: {msg}", flush=True)
    print(f"check-lib-selftest: {'OK' if not bad else 'FAIL'}: {len(cases) - bad} of "
          f"{len(cases)} cases as they must be")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
