"""What the two runners of damaged Liberty copies share (selftest.py: tests/cases/
libcheck_damage.txt; entry_cases.py: damages written as sentences): the case file, the
committed Liberty file of a corner, one run of check_lib.py on one cell, and the verdict
lines."""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import spec  # noqa: E402


class CaseFileError(Exception):
    """A case file or corner that cannot be read; the message names file and line."""


def read_case_file(path, fields, choices=None):
    """[{field: text, 'where': 'path:line'}] of the '|'-separated lines of a case file (# starts
    a comment line); a line with another number of fields, an id given twice, or a field of
    choices ({field: the values it may take}) holding another value, is a CaseFileError naming
    its line."""
    cases = []
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != len(fields):
            raise CaseFileError(f"{path}:{n}: {len(f)} fields, expected {len(fields)} "
                                f"({' | '.join(fields)})")
        c = dict(zip(fields, f), where=f"{path}:{n}")
        if c["id"] in {x["id"] for x in cases}:
            raise CaseFileError(f"{c['where']}: case id {c['id']} given twice")
        for field, values in (choices or {}).items():
            if c[field] not in values:
                raise CaseFileError(f"{c['where']}: {field} '{c[field]}' is none of {', '.join(values)}")
        cases.append(c)
    return cases


def liberty_file(corner):
    """views/lib/<file> of a built corner of the specification (section 4)."""
    row = spec.load().corner(corner)
    if row is None or row["status"] != "built":
        raise CaseFileError(f"no built corner '{corner}' in the specification")
    return os.path.join(ROOT, "views", "lib", row["liberty"])


def run_check(lib, cell, out, benches=None):
    """check_lib.py on one cell of lib, its ngspice runs under out: (exit code, output, the
    FAIL lines of that cell without their 'FAIL ')."""
    r = subprocess.run([sys.executable, os.path.join(HERE, "check_lib.py"), "--lib", lib,
                        "--cells", cell, "--jobs", "1", "--out", out] +
                       (["--benches", benches] if benches else []),
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    return r.returncode, log, [l[5:] for l in log.splitlines()
                               if l.startswith(f"FAIL {cell} ")]


def run_cases(ex, cases, run, describe):
    """run(case) -> (as it must be, message) for every case on the pool ex, one line printed
    per case in file order (describe(case): what it is and must give); returns how many
    were not as they must be."""
    bad = 0
    for c, f in [(c, ex.submit(run, c)) for c in cases]:
        ok, msg = f.result()
        bad += not ok
        print(f"{'ok  ' if ok else 'FAIL'} {describe(c)}: {msg}", flush=True)
    return bad
