#!/usr/bin/env python3
"""Liberty damages written as sentences, each run through the library's check.

    entry_cases.py --cases <damages.txt> [--jobs N] [--out DIR]

A case file (the form of tests/fixtures/c-lib-entries/damages.txt) holds one line per case:

    id | cell | pin | related pin | entry | change | verdict

`entry` names one or more Liberty entries: pin attributes (capacitance, rise_capacitance,
max_capacitance, min_pulse_width_high, ...), cell attributes (cell_leakage_power), tables
or attributes of the pin's timing group toward the related pin (cell_rise, rise_transition,
timing_sense, ...), of the timing group of a named timing_type (`setup_rising
rise_constraint`), or of its internal_power group (`internal_power rise_power`); words
outside that vocabulary and anything in parentheses are prose.  `change` is `x F` (every
number of each named entry times F), `swap` (two named tables exchange their values, or one
attribute exchanges its value between the two named timing groups), `set V`, or `none` (the
file as committed).  `verdict` is `fail`, `pass`, or `fail until the entry holds the worst
state` (a file as committed: it must fail while the check's largest simulated state lies
outside the tolerance of the entry, and passes once the entry holds it; the check compares
the entry with the largest state, so its own verdict is the case's).

Each case damages a copy of the typical Liberty file of specification section 4
(tests/libcheck/damage.py), runs check_lib.py on the named cell with every bench of that
corner, and must give its verdict; a `fail` must come with a FAIL line of that cell, and the
undamaged cell must pass (else a failure proves nothing).  A line that cannot be read is an
error naming file and line.  Decks come from check_lib's deck cache when check-lib-all ran."""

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

FIELDS = ("id", "cell", "pin", "related", "entry", "change", "verdict")
TIMING_TYPE = re.compile(r"^(setup|hold|recovery|removal)_(rising|falling)$")
TIMING_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint"}
TIMING_ATTRS = {"timing_sense", "timing_type"}
POWER_TABLES = {"rise_power", "fall_power"}
PIN_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
             "max_transition", "min_pulse_width_high", "min_pulse_width_low"}
CELL_ATTRS = {"cell_leakage_power", "area"}
WORST_STATE = "fail until the entry holds the worst state"


class CaseError(Exception):
    pass


def read_cases(path):
    try:
        cases = K.read_case_file(path, FIELDS)
    except K.CaseFileError as e:
        raise CaseError(str(e)) from None
    for c in cases:
        if c["verdict"] not in ("fail", "pass", WORST_STATE):
            raise CaseError(f"{c['where']}: verdict '{c['verdict']}' is none of fail, pass, "
                            f"'{WORST_STATE}'")
        c["edits"] = edits(c)
    return cases


def paths(c):
    """The damage.py paths of the entries a case names, in the order named."""
    words = entry_words(c)
    types = [w for w in words if TIMING_TYPE.match(w)]
    power = "internal_power" in words
    pin = None if c["pin"] in ("-", "") else c["pin"]
    rel = None if c["related"] in ("-", "") else c["related"]
    out = []
    for w in words:
        if w in CELL_ATTRS:
            out.append([w])
        elif w in PIN_ATTRS:
            out.append([f"pin({need(pin, c, w)})/{w}"])
        elif w in POWER_TABLES and power:
            grp = f"internal_power[related_pin={rel}]" if rel else "internal_power"
            out.append([f"pin({need(pin, c, w)})/{grp}/{w}"])
        elif w in TIMING_TABLES or w in TIMING_ATTRS:
            if types:       # the entry in each named timing group
                out.append([f"pin({need(pin, c, w)})/timing[timing_type={t}]/{w}"
                            for t in types])
            else:
                out.append([f"pin({need(pin, c, w)})/timing"
                            f"[related_pin={need(rel, c, w, 'related pin')}]/{w}"])
    if not out:
        raise CaseError(f"{c['where']}: no Liberty entry named in '{c['entry']}'")
    return out


def entry_words(c):
    """The words of a case's entry, outside parentheses."""
    return re.findall(r"[A-Za-z_]\w*", re.sub(r"\([^)]*\)", " ", c["entry"]))


def named(c):
    """The entry names of a case, in the order given."""
    return [w for w in entry_words(c) if w in CELL_ATTRS | PIN_ATTRS | POWER_TABLES |
            TIMING_TABLES | TIMING_ATTRS]


def need(x, c, w, what="pin"):
    if x is None:
        raise CaseError(f"{c['where']}: {w} needs a {what}")
    return x


def edits(c):
    """[(path, operation, argument)] for damage.damage, in order."""
    ch = c["change"].split()
    groups = paths(c)
    if ch == ["none"]:
        return []
    if len(ch) == 2 and ch[0] == "x":
        try:
            float(ch[1])
        except ValueError:
            raise CaseError(f"{c['where']}: factor '{ch[1]}' is not a number") from None
        return [(p, "scale", ch[1]) for g in groups for p in g]
    if len(ch) == 2 and ch[0] == "set":
        return [(p, "set", ch[1]) for g in groups for p in g]
    if ch == ["swap"]:
        flat = [p for g in groups for p in g]
        if len(flat) != 2:
            raise CaseError(f"{c['where']}: swap needs two entries, '{c['entry']}' "
                            f"names {len(flat)}")
        return [(flat[0], "swap", flat[1])]
    raise CaseError(f"{c['where']}: change '{c['change']}' is none of 'x F', 'set V', "
                    f"'swap', 'none'")


def run_case(c, src, out):
    d = os.path.join(out, c["id"])
    os.makedirs(d, exist_ok=True)
    try:
        text = damage.damaged(open(src).read(), c["cell"], c["edits"])
    except (damage.DamageError, ValueError) as e:
        return False, f"could not damage: {e}"
    bad = os.path.join(d, os.path.basename(src))
    with open(bad, "w") as f:
        f.write(text)
    rc, log, fails = K.run_check(bad, c["cell"], os.path.join(d, "run"))
    open(os.path.join(d, "check_lib.log"), "w").write(log)
    if rc not in (0, 1):
        return False, f"check_lib.py stopped (exit {rc}): {log.strip().splitlines()[-1]}"
    if c["verdict"] == "pass":
        return rc == 0, "passed" if rc == 0 else f"failed: {fails[0] if fails else log}"
    if c["verdict"] == WORST_STATE:
        if rc:
            return True, f"failed (the entry is not the worst state): {fails[0]}"
        said = [l[5:] for l in log.splitlines() for w in named(c)
                if l.startswith(f"ok   {c['cell']} {w} {c['pin']}")]
        return True, "the entry holds the largest simulated state: passes (" + \
            "; ".join(said) + ")"
    if rc == 0:
        return False, "passed"
    if not fails:
        return False, f"failed without a FAIL line of {c['cell']}: {log.strip()}"
    return True, f"caught ({len(fails)} FAIL lines): {fails[0]}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", required=True)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "check_lib", "entry_cases"))
    a = ap.parse_args()
    try:
        cases = read_cases(a.cases)
    except (OSError, CaseError) as e:
        print(f"entry_cases: {e}", file=sys.stderr)
        return 2
    src = K.liberty_file("typ")
    # the control: every cell the cases damage passes as committed
    cells = sorted({c["cell"] for c in cases})
    bad = 0
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        ctl = {cell: ex.submit(K.run_check, src, cell, os.path.join(a.out, "control", cell))
               for cell in cells}
        for cell in cells:
            rc, log, fails = ctl[cell].result()
            if rc:
                bad += 1
                print(f"FAIL control {cell}: the committed file fails, so a damage proves "
                      f"nothing: {fails[0] if fails else log.strip()}")
        bad += K.run_cases(ex, cases, lambda c: run_case(c, src, a.out),
                           lambda c: f"{c['id']} [{c['cell']} {c['entry']} {c['change']}] "
                                     f"must {c['verdict']}")
    print(f"entry_cases: {'OK' if not bad else 'FAIL'} {a.cases}: {len(cases)} cases, "
          f"{len(cells)} controls, {bad} not as they must be")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
