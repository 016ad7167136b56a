#!/usr/bin/env python3
"""Self-test of the levels of the function gate (tests/function/function.py compare()): a real
result with one sample moved just past function_low / function_high of the corner's VDD must
fail, naming that output, vector and corner alone; moved just inside, it must pass.

    tests/function/test_levels.py                  the cases, then the two proofs below
    tests/function/test_levels.py --judge TAG [--function FILE]
                                                   the cases alone, judged by FILE's compare()
                                                   (default tests/function/function.py) under
                                                   the specification JW_SPEC names (default
                                                   docs/specification.md); Verilog reference
                                                   runs in build/function/selftest/levels/TAG

The cases are tests/cases/function_levels.txt.  The waveforms are those `make function` left
(build/function/<corner>/<cell>/run/out.txt, read by sim.read_wrdata as the gate reads them;
function.mk makes the cells' function runs first); the vectors, the model's outputs, the
sampling times and the corner's VDD come from the module under test as check() and
run_spice() take them.  A damage sets one output's value at one vector's sampling time at one
corner to the case's voltage, and compare() judges both corners.

The proofs, each a `--judge` subprocess with a folder of its own under
build/function/selftest/levels/: tests/cases/function_level_sense.patch applied to a copy of
function.py, and a copy of docs/specification.md with function_low 0.11 (through JW_SPEC, which
signoff/spec.py reads): each must turn cases wrong.  No ngspice runs here.

Exit 1 when a case is wrong or a proof turns no case wrong, 2 on a case line this test does not
understand or a function result it cannot read (the message names the file and line).
"""
import argparse
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sim  # noqa: E402
import spec  # noqa: E402  (signoff/spec.py, on the path through sim)

CASES = os.path.join(sim.ROOT, "tests", "cases", "function_levels.txt")
PATCH = os.path.join("tests", "cases", "function_level_sense.patch")
FUNCTION = os.path.join(HERE, "function.py")
RUNS = os.path.join(sim.ROOT, "build", "function")        # FUNCTION_OUT of function.mk
WORK = os.path.join(RUNS, "selftest", "levels")
LOOSE_LOW = "0.11"          # function_low of the loosened copy (section 6 states 0.1)
FIELDS = "id verdict cell corner output vector model volts".split()


class CaseError(Exception):
    """A case line or a function result this test cannot use; the message names the file."""


# ---- cases ----------------------------------------------------------------------------------

def read_cases(path):
    """[case dict]; a case without a damage has corner None.  The whole file is read before
    anything is judged."""
    cases, ids = [], set()
    for n, line in enumerate(open(path), 1):
        f = line.split("#", 1)[0].split()
        if not f:
            continue
        where = f"{path}:{n}"
        if len(f) not in (3, len(FIELDS)) or f[1] not in ("pass", "fail"):
            raise CaseError(f"{where}: want '{' '.join(FIELDS)}' (the last five left out for "
                            "the undamaged copy), verdict pass or fail")
        if f[0] in ids:
            raise CaseError(f"{where}: case '{f[0]}' stated twice")
        ids.add(f[0])
        case = dict(zip(FIELDS, f), line=n, where=where)
        if len(f) == 3:
            case.update(corner=None)
            if case["verdict"] != "pass":
                raise CaseError(f"{where}: the undamaged copy can only pass")
        else:
            try:
                case.update(vector=int(f[5]), volts=float(f[7]))
            except ValueError:
                raise CaseError(f"{where}: vector '{f[5]}' or volts '{f[7]}' is not a number")
            if case["model"] not in ("0", "1"):
                raise CaseError(f"{where}: model '{f[6]}' is not 0 or 1")
        cases.append(case)
    if not cases:
        raise CaseError(f"{path}: no cases")
    return cases


# ---- real results ---------------------------------------------------------------------------

def load_function(path):
    """The module under test, loaded from path (a patched copy runs with the real sim.py)."""
    found = importlib.util.spec_from_file_location("function_under_test", path)
    mod = importlib.util.module_from_spec(found)
    found.loader.exec_module(mod)
    return mod


def reference(F, cell, out):
    """What check() gives compare() for a cell: vectors, the model's outputs, step and settle;
    the model runs in iverilog in out."""
    if cell not in F.cells.CELLS or F.cells.CELLS[cell]["kind"] == "phys":
        raise CaseError(f"{CASES}: {cell} is no cell with signal outputs (char/cells.py)")
    inputs, outputs = F.verilog_ports(cell)
    os.makedirs(out, exist_ok=True)
    vecs, expected, step, settle = F.stimulus(cell, inputs, outputs, out)
    return dict(outputs=outputs, vecs=vecs, expected=expected, step=step, settle=settle)


def waveforms(F, cell, corner, ref):
    """(VDD, time, {output: volts}) of the cell's passing run at corner, as make function left
    it; VDD is the corner's, as run_spice() returns it."""
    folder = os.path.join(RUNS, corner, cell)
    again = f"(make function-run/{corner}/{cell})"
    path = os.path.join(folder, "result.json")
    if not os.path.exists(path):
        raise CaseError(f"{path}: no function result {again}")
    res = json.load(open(path))
    model = "%s %g V %g C" % F.CORNERS[corner]
    if not res.get("pass") or res.get("model") != model or res.get("vectors") != len(ref["vecs"]):
        raise CaseError(f"{path}: not a passing run of {len(ref['vecs'])} vectors at {model} "
                        f"{again}")
    t, cols = sim.read_wrdata(os.path.join(folder, "run", "out.txt"), ref["outputs"])
    tstop = len(ref["vecs"]) * ref["step"]
    if t[-1] < tstop * 1e-9 * (1 - 1e-6):
        raise CaseError(f"{folder}/run/out.txt: ends at {t[-1]:g} s < {tstop:g} ns {again}")
    return F.CORNERS[corner][1], t, cols


def check_case(F, case, refs):
    """Refuse a case that names no output, vector or corner of the run, or states another model
    value than the Verilog model's."""
    if case["corner"] is None:
        return
    ref, where = refs[case["cell"]], case["where"]
    if case["corner"] not in F.CORNERS:
        raise CaseError(f"{where}: corner '{case['corner']}' is not one of function_corners "
                        f"({', '.join(F.CORNERS)})")
    if case["output"] not in ref["outputs"]:
        raise CaseError(f"{where}: {case['cell']} has no output {case['output']}")
    if not 0 <= case["vector"] < len(ref["vecs"]):
        raise CaseError(f"{where}: {case['cell']} has vectors 0-{len(ref['vecs']) - 1}")
    model = ref["expected"][case["vector"]][case["output"]]
    if model != case["model"]:
        raise CaseError(f"{where}: the model gives {case['output']}={model} at vector "
                        f"{case['vector']}, the case says {case['model']}")


# ---- damage and verdict ---------------------------------------------------------------------

def damage(t, cols, output, ts, volts):
    """Copies of the waveforms in which output reads volts at ts (s): a point at ts in every
    column, the other outputs keeping their interpolated value there, so that compare()'s
    np.interp reads the new value at that sample and every other sample as simulated."""
    i = int(np.searchsorted(t, ts))
    cols = {p: c.copy() for p, c in cols.items()}
    if i < len(t) and t[i] == ts:
        cols[output][i] = volts
        return t.copy(), cols
    new = {p: np.insert(c, i, volts if p == output else np.interp(ts, t, c))
           for p, c in cols.items()}
    return np.insert(t, i, ts), new


def judge(F, case, refs, runs):
    """{corner: fails} of compare() on the cell's results, the case's corner damaged."""
    ref = refs[case["cell"]]
    fails = {}
    for corner in F.CORNERS:
        vdd, t, cols = runs[case["cell"], corner]
        if corner == case["corner"]:
            # the sampling time as compare() computes it
            ts = case["vector"] * ref["step"] + ref["settle"]
            t, cols = damage(t, cols, case["output"], ts * 1e-9, case["volts"])
            if float(np.interp(ts * 1e-9, t, cols[case["output"]])) != case["volts"]:
                raise CaseError(f"{case['where']}: the damage did not land at {ts:g} ns")
        fails[corner], _, _ = F.compare(case["cell"], corner, ref["vecs"], ref["expected"],
                                        vdd, t, cols, ref["step"], ref["settle"])
    return fails


def verdict(case, fails):
    """(right, text): a fail case fails at its corner alone, once, naming vector and output."""
    failed = {c: f for c, f in fails.items() if f}
    got = "; ".join(f"{c}: {' | '.join(f)}" for c, f in failed.items()) or "passes"
    if case["verdict"] == "pass":
        return not failed, f"passes at {', '.join(fails)}" if not failed else f"fails: {got}"
    corner, k, p = case["corner"], case["vector"], case["output"]
    named = re.compile(rf"^vector {k} \(.*\): {re.escape(p)} = ")
    right = list(failed) == [corner] and len(failed[corner]) == 1 \
        and named.match(failed[corner][0]) is not None
    if right:
        return True, f"fails at {corner} alone: {failed[corner][0]}"
    return False, (f"should fail at {corner} alone, once, naming vector {k} and output {p}; "
                   f"got {got}")


def judge_all(tag, function):
    """The worker: every case judged by function's compare(); exit status 0 all right, 1 a case
    wrong, 2 a case or result that cannot be used (nothing printed before it is found)."""
    try:
        cases = read_cases(CASES)
        F = load_function(function)
    except (CaseError, spec.SpecError, OSError) as e:
        print(f"test_levels: {e}", file=sys.stderr)
        return 2
    try:
        results = judged(F, cases, tag)
    except (CaseError, F.CheckError, sim.SimError, spec.SpecError, OSError) as e:
        print(f"test_levels: {e}", file=sys.stderr)
        return 2
    for case, right, text in results:
        print(f"{'right' if right else 'WRONG'} {case['id']}: {text}")
    wrong = sum(not r for _, r, _ in results)
    print(f"test_levels [{tag}]: {len(results) - wrong} of {len(results)} cases right "
          f"(function_low {F.LOW:g}, function_high {F.HIGH:g}; "
          f"{os.path.relpath(function, sim.ROOT)})")
    return 1 if wrong else 0


def judged(F, cases, tag):
    """[(case, right, text)]: every case checked against the runs before any is judged."""
    refs = {c: reference(F, c, os.path.join(WORK, tag, c))
            for c in sorted({k["cell"] for k in cases})}
    for case in cases:
        check_case(F, case, refs)
    runs = {(c, k): waveforms(F, c, k, refs[c]) for c in refs for k in F.CORNERS}
    return [(case, *verdict(case, judge(F, case, refs, runs))) for case in cases]


# ---- proofs ---------------------------------------------------------------------------------

def worker(tag, function=FUNCTION, spec_path=None):
    """(exit status, output lines) of a --judge run in a subprocess."""
    env = dict(os.environ)
    env.pop("JW_SPEC", None)
    if spec_path:
        env["JW_SPEC"] = spec_path
    r = subprocess.run([sys.executable, os.path.abspath(__file__), "--judge", tag,
                        "--function", function], env=env, capture_output=True, text=True)
    return r.returncode, (r.stdout + r.stderr).splitlines()


def sense_patch_copy():
    """function.py copied into build/function/selftest/levels/sense-patch and the deliberate
    test bug applied there."""
    where = os.path.join(WORK, "sense-patch")
    shutil.rmtree(where, ignore_errors=True)
    copy = os.path.join(where, "tests", "function", "function.py")
    os.makedirs(os.path.dirname(copy))
    shutil.copy(FUNCTION, copy)
    r = subprocess.run(["patch", "-p1", "-s", "-d", where, "-i", os.path.join(sim.ROOT, PATCH)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise CaseError(f"{PATCH} does not apply: {r.stdout.strip()} {r.stderr.strip()}")
    return copy


def loosened_spec():
    """docs/specification.md copied with function_low LOOSE_LOW; its reader must see it."""
    where = os.path.join(WORK, "low-" + LOOSE_LOW)
    os.makedirs(where, exist_ok=True)
    path = os.path.join(where, "specification.md")
    try:
        spec.copy_with("function_low", LOOSE_LOW, path, src=spec.DEFAULT)
    except spec.SpecError as e:
        raise CaseError(str(e)) from None
    if spec.load(path).number("function_low") != float(LOOSE_LOW):
        raise CaseError(f"{path}: signoff/spec.py does not read function_low {LOOSE_LOW}")
    return path


def proof(name, status, lines):
    """(caught, summary) of a damaged gate: it must turn cases wrong (status 1)."""
    wrong = [l.split(":")[0].split()[1] for l in lines if l.startswith("WRONG ")]
    if status == 1 and wrong:
        return True, f"{name} caught: {len(wrong)} cases wrong ({', '.join(wrong)})"
    return False, f"{name} NOT caught (exit {status}): " + " / ".join(lines[-3:])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--judge", metavar="TAG", help="judge the cases alone, in WORK/TAG")
    ap.add_argument("--function", default=FUNCTION, help="the function.py whose compare() judges")
    a = ap.parse_args()
    if a.judge:
        return judge_all(a.judge, os.path.abspath(a.function))
    status, lines = worker("as-is")
    print("\n".join(lines))
    if status != 0:
        print("test_levels: FAIL, the gate as it is does not give every case its verdict")
        return status
    try:
        proofs = [proof(f"{PATCH} (compare() against a fixed 3.3 V rail)",
                        *worker("sense-patch", function=sense_patch_copy())),
                  proof(f"function_low {LOOSE_LOW} (a copy of docs/specification.md, JW_SPEC)",
                        *worker("low-" + LOOSE_LOW, spec_path=loosened_spec()))]
    except CaseError as e:
        print(f"test_levels: {e}", file=sys.stderr)
        return 2
    for _, text in proofs:
        print(f"test_levels: {text}")
    if not all(caught for caught, _ in proofs):
        print("test_levels: FAIL, a loosened gate keeps every case right")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
