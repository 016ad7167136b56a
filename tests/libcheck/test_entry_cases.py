#!/usr/bin/env python3
"""entry_cases.py reads what it must and refuses what it cannot read: each line of
tests/cases/entry_cases_read.txt is a case line and the reading it must give (the damage.py
edits, or the error it must name with its line).  Exit 1 naming the first line read wrong.

    test_entry_cases.py"""

import os
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import entry_cases  # noqa: E402

CASES = os.path.relpath(os.path.join(HERE, "..", "cases", "entry_cases_read.txt"))


def main():
    bad = n = 0
    for ln, line in enumerate(open(CASES), 1):
        if not line.strip() or line.startswith("#"):
            continue
        case, want = line.rstrip("\n").split(" => ", 1)
        n += 1
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
            f.write(case + "\n")
        try:
            got = repr(entry_cases.read_cases(f.name)[0]["edits"])
        except entry_cases.CaseError as e:
            # the error names the case file and its line
            got = "error: " + str(e).replace(f.name + ":1: ", "", 1) \
                if str(e).startswith(f.name + ":1: ") else f"error without file:line: {e}"
        finally:
            os.unlink(f.name)
        if got != want:
            bad += 1
            print(f"FAIL {CASES}:{ln}: read as {got}, must read as {want}")
    print(f"test_entry_cases: {'OK' if not bad else 'FAIL'}: {n - bad} of {n} lines read as "
          f"they must")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
