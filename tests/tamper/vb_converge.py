#!/usr/bin/env python3
"""The brown-out threshold VB of the threshold bench against an independent measurement
(`make vb-converge`, reports/vb_converge.md).

VB is a DC property of the circuit: it must not depend on the solver.  For every corner x
temperature of the threshold spread (specification sections 4 and 7):

  * the bench (char/tamper/run.py, vb_corner): four DC sweeps, upward and downward, with the
    benches' options and bare (no option but a 10x smaller gmin), which must agree within
    vb_resolution;
  * slow VDD ramps on the same extraction, no DC solution involved: VDD_NOM -> vb_min and
    vb_min -> VDD_NOM over RAMP_TIME (8 mV/ms, quasi-static for the gating node's picoampere
    currents), once with ngspice's default options and once with the bench's.  VB on the way
    down is where Y first rises to VDD/2, on the way up where it last falls through it.
    Each of the four ramp values lies within vb_resolution of the bench's VB.

Then the known answers of the case folders (--cases: tests/fixtures/c-vb-converge and the
folder beside the clone): sentences "At <model> <T> C the result lies within <N> mV of <V> V"
(the library's jw_pnornand_1) and "at W = <W> um (<n> fingers of <w> um), <model>, <T> C,
within <N> mV of <V> V" (the gating variant that `make vb-sweep` builds): the bench's VB and
the ramps' lie within N mV of V.  A case folder whose README holds no such sentence is an
error, not a pass.

Last, the benches must be able to fail (tests/cases/vb_bench_damage.txt): damaged copies of the
specification or of run.py (a patch) each give their verdict at their point, in the threshold
bench (vb) or in the operating point a retention deck starts from (op: op_check).
"""
import argparse
import concurrent.futures as cf
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import spec  # noqa: E402

BENCH = os.path.join(ROOT, "char", "tamper", "run.py")
WORK = os.path.join(ROOT, "build", "vb_converge")
DAMAGES = os.path.join(ROOT, "tests", "cases", "vb_bench_damage.txt")
RAMP_TIME = 0.2          # s: VDD_NOM -> vb_min is 1.65 V in 200 ms, 8.25 mV/ms
RAMP_POINTS = 2000       # time points of the ramp's output (0.8 mV of VDD apart)


def load_bench(name, path=BENCH, spec=None):
    """char/tamper/run.py (or a patched copy of it) as a module of its own, read with the
    specification `spec` (default: docs/specification.md); each has its own list of FAILS"""
    old = os.environ.get("JW_SPEC")
    if spec:
        os.environ["JW_SPEC"] = spec
    try:
        m = importlib.util.spec_from_file_location("tamper_bench_" + name, path)
        mod = importlib.util.module_from_spec(m)
        m.loader.exec_module(mod)
    finally:
        if spec:
            if old is None:
                del os.environ["JW_SPEC"]
            else:
                os.environ["JW_SPEC"] = old
    return mod


RAMP_DECK = """* VB of jw_pnornand_1 on a slow VDD ramp {V0} -> {V1} V in {T} s, A=1 (=VDD), B=0
.lib {MODELS}/cornerMOShv.lib {CORNER}
{NET}
{OPTIONS}
vdd VDD 0 pwl(0 {V0} {T} {V1})
ea A 0 VDD 0 1
vb B 0 0
{X}
.control
option temp={TEMP}
tran {STEP} {T} 0 {STEP}
wrdata {{DIR}}/ramp.dat v(VDD) v(Y)
.endc
.end
"""


def ramp_vb(bench, nets, corner, temp, way, options):
    """VB from one slow ramp: down, the first VDD where Y reaches VDD/2; up, the last VDD
    where Y is at or above VDD/2 (nan if Y never crosses)"""
    v0, v1 = (bench.VDD_NOM, bench.VB_MIN) if way == "down" else (bench.VB_MIN, bench.VDD_NOM)
    X = nets.inst("jw_pnornand_1", "dut", dict(A="A", B="B", Y="Y", VDD="VDD", VSS="0"))
    deck = RAMP_DECK.format(V0="%g" % v0, V1="%g" % v1, T="%g" % RAMP_TIME, MODELS=bench.MODELS, CORNER=corner,
                            NET=nets.get("jw_pnornand_1")[0], OPTIONS=options, X=X, TEMP=temp,
                            STEP="%g" % (RAMP_TIME / RAMP_POINTS))
    r = bench.ngspice(deck, "ramp_%s_%s_%d" % (way, corner, temp), ["ramp.dat"], op_temp=temp)["ramp.dat"]
    vdd, s = r[:, 1], r[:, 3] - r[:, 1] / 2
    idx = np.where(np.sign(s[:-1]) != np.sign(s[1:]))[0]
    if not len(idx):
        return float("nan")
    i = idx[0] if way == "down" else idx[-1]
    return float(vdd[i] + (vdd[i + 1] - vdd[i]) * s[i] / (s[i] - s[i + 1]))


def ramp_verdict(vb, ramps, limit):
    """None when every ramp value is within limit of the bench's vb, else why not"""
    off = {k: v - vb for k, v in ramps.items()}
    bad = ["%s %s" % (k, "no crossing" if not np.isfinite(d) else "%+.1f mV" % (1e3 * d))
           for k, d in off.items() if not np.isfinite(d) or abs(d) > limit]
    return "; ".join(bad) or None


def ramps(bench, nets, corner, temp):
    """the four ramp values {"down, default options": VB, ...}"""
    opts = {"default options": "", "bench options": bench.OPTIONS}
    return {"%s, %s" % (w, o): ramp_vb(bench, nets, corner, temp, w, line)
            for w in ("down", "up") for o, line in opts.items()}


# ---- known answers of a case folder -------------------------------------------------------
SHIPPED = re.compile(r"At (\w+) (-?\d+) C the result lies within (\d+(?:\.\d+)?) mV of (\d+\.\d+) V")
VARIANT = re.compile(r"at W = (\d+(?:\.\d+)?) um \((\d+) fingers? of (\d+(?:\.\d+)?) um\), (\w+), (-?\d+) C, "
                     r"within (\d+(?:\.\d+)?) mV of (\d+\.\d+) V")


def read_case(path):
    """the known answers of a case README: [(what, (w, n) or None, corner, temp, value, tol)]"""
    text = " ".join(open(path).read().split())
    out = [("jw_pnornand_1", None, m.group(1), int(m.group(2)), float(m.group(4)), 1e-3 * float(m.group(3)))
           for m in SHIPPED.finditer(text)]
    for m in VARIANT.finditer(text):
        w, n = float(m.group(3)), int(m.group(2))
        if abs(w * n - float(m.group(1))) > 1e-6:
            sys.exit("%s: W = %s um is not %d fingers of %g um" % (path, m.group(1), n, w))
        out.append(("gating %g um x %d" % (w, n), (w, n), m.group(4), int(m.group(5)), float(m.group(7)),
                    1e-3 * float(m.group(6))))
    if not out:
        sys.exit("%s: no known answer ('At <model> <T> C the result lies within <N> mV of <V> V' or "
                 "'at W = <W> um (<n> fingers of <w> um), <model>, <T> C, within <N> mV of <V> V')" % path)
    return out


def known_verdict(value, tol, vb, ramp_vals):
    """None when the bench's VB and every ramp value lie within tol of the known value"""
    bad = ["%s %.4f V" % (k, v) for k, v in [("bench", vb)] + sorted(ramp_vals.items())
           if not np.isfinite(v) or abs(v - value) > tol]
    return "; ".join(bad) or None


# ---- damaged copies of the bench -----------------------------------------------------------
def read_damages(path=DAMAGES):
    """[(id, check, kind, argument words, corner, temp, verdict, line)]; check: vb (the threshold
    bench) or op (the operating point of a retention deck); kinds: spec KEY VALUE, patch FILE, none"""
    out = []
    want = {"spec": 2, "patch": 1, "none": 0}
    for ln, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if len(t) < 6 or t[1] not in ("vb", "op") or t[2] not in want or len(t) != 6 + want[t[2]] or \
                t[-1] not in ("pass", "fail") or not re.match(r"-?\d+$", t[-2]):
            sys.exit("%s:%d: want 'id vb|op spec KEY VALUE|patch FILE|none corner temp pass|fail'" % (path, ln))
        out.append((t[0], t[1], t[2], t[3:-3], t[-3], int(t[-2]), t[-1], ln))
    return out


def bench_copy(name, where, kind, args, at):
    """the bench with one damage, its copies in the empty folder where: kind none (the bench as
    it is), spec KEY VALUE (read with a copy of the specification in force whose row KEY holds
    VALUE) or patch FILE (a copy of run.py with FILE, whose first lines say it is a deliberate
    test bug, applied); a damage that cannot be made stops the run naming `at`, the case's place"""
    shutil.rmtree(where, ignore_errors=True)
    os.makedirs(where)
    if kind == "none":
        return load_bench(name)
    if kind == "spec":
        try:
            return load_bench(name, spec=spec.copy_with(*args, os.path.join(where, "specification.md")))
        except spec.SpecError as e:
            sys.exit("%s: %s" % (at, e))
    patch = os.path.join(ROOT, args[0])
    head = open(patch).read(400).lower() if os.path.exists(patch) else ""
    if "deliberate test bug" not in head:
        sys.exit("%s: %s does not say in its first lines that it is a deliberate test bug" % (at, args[0]))
    copy = os.path.join(where, "char", "tamper", "run.py")
    os.makedirs(os.path.dirname(copy))
    shutil.copy(BENCH, copy)
    r = subprocess.run(["patch", "-p1", "-d", where, "-i", patch], capture_output=True, text=True)
    if r.returncode:
        sys.exit("%s: %s does not apply to char/tamper/run.py:\n%s" % (at, args[0], r.stdout + r.stderr))
    return load_bench(name, path=copy)


def damaged_bench(d):
    """the bench with one damage (its copies in WORK/<id>/)"""
    ident, _, kind, args = d[:4]
    return bench_copy(ident, os.path.join(WORK, ident), kind, args, "%s:%d" % (DAMAGES, d[7]))


def run_damage(d, db, netlists):
    """(verdict the damaged bench db gives, what it measured)"""
    ident, what, _, _, c, t = d[:6]
    nets = db.Nets(["%s=%s" % kv for kv in netlists.items()])
    if what == "vb":
        vb = db.vb_corner(nets, c, [t], tag="_" + ident)
        return ("fail" if db.FAILS else "pass"), "VB %.4f V, %s" % (vb[t], vb.why[t] or "settled")
    deck = db.hold_deck(nets, c, t)[0]
    try:
        diff, node = db.op_check(deck, "opcase_%s_%s_%d" % (ident, c, t), t)
    except RuntimeError as e:
        return "fail", str(e).splitlines()[0].split(": see ")[0]   # not the run directory: a report reads the same each run
    return ("pass" if db.op_agreed("the %s %d C deck" % (c, t), diff, node) else "fail"), \
        "operating points from the two guesses %.3f mV apart (%s)" % (1e3 * diff, node)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cases", action="append", default=[], help="a case folder holding README.md (repeatable)")
    ap.add_argument("--report", default=os.path.join(ROOT, "reports", "vb_converge.md"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    a = ap.parse_args()
    cases = [(c, read_case(os.path.join(c, "README.md"))) for c in a.cases]
    damages = read_damages()
    bench = load_bench("library")
    check = bench.check      # this run's verdicts and the library bench's own go to bench.FAILS
    nets = bench.Nets([])
    points = [(c, t) for c in bench.CORNERS for t in bench.TEMPS]

    # every point of the spread: the bench against the ramps
    def point(ct):
        c, t = ct
        vbs = bench.vb_corner(nets, c, [t])
        return vbs[t], vbs.why[t], ramps(bench, nets, c, t)
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        res = dict(zip(points, ex.map(point, points)))
    rows = []
    for (c, t), (vb, why, rv) in res.items():
        bad = ramp_verdict(vb, rv, bench.VB_RES)
        check(why is None and bad is None, "%s %d C: bench VB %.4f V (%s), slow ramps %s" % (
            c, t, vb, why or "settled", bad or "within %g mV" % (1e3 * bench.VB_RES)))
        rows.append((c, t, vb, rv, why is None and bad is None))

    # the known answers of the case folders
    known = []
    for folder, answers in cases:
        for what, variant, c, t, value, tol in answers:
            nn = nets if variant is None else bench.Nets(["jw_pnornand_1=" + bench.gating_netlist(*variant)])
            vbs = bench.vb_corner(nn, c, [t], tag="" if variant is None else "sw%.2fx%d" % variant)
            rv = ramps(bench, nn, c, t)
            bad = known_verdict(value, tol, vbs[t], rv)
            ok = bad is None and vbs.why[t] is None
            check(ok, "%s: %s %s %d C: VB %.4f V, known %.3f V +- %g mV (%s)" % (
                folder, what, c, t, vbs[t], value, 1e3 * tol, bad or vbs.why[t] or "bench and ramps within"))
            known.append((folder, what, c, t, value, tol, vbs[t], rv, ok))

    # the bench must fail where it should
    netlists = {c: nets.get(c)[2] for c in ("jw_pnornand_1", "jw_pdlat_1", "jw_pdff_1")}
    benches = [damaged_bench(d) for d in damages]      # one at a time: load_bench sets JW_SPEC
    for db in benches:
        # a damaged bench's own PASS / FAIL lines would read as the library's: its verdict is
        # printed once below, with what it measured
        db.print = lambda *a, **k: None
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        got = list(ex.map(lambda db: run_damage(db[0], db[1], netlists), zip(damages, benches)))
    planted = []
    for d, (verdict, seen) in zip(damages, got):
        ident, what, kind, args, c, t, want, _ = d
        dmg = "%s: %s" % (what, " ".join([kind] + args))
        check(verdict == want, "damaged bench %s (%s): %s at %s %d C, must %s (%s)" % (ident, dmg, verdict, c, t, want, seen))
        planted.append((ident, dmg, c, t, seen, want, verdict))
    md = ["# VB of the threshold bench against slow ramps (`make vb-converge`)", "",
          "Every corner x temperature of the threshold spread on the extracted jw_pnornand_1 (A=1, B=0):",
          "the bench's VB (four DC sweeps agreeing within vb_resolution = %g mV, %s) and VB from"
          % (1e3 * bench.VB_RES, bench._cite("vb_resolution")),
          "VDD ramps %g -> %g V and back, each over %g ms (no DC solution), with ngspice's default options"
          % (bench.VDD_NOM, bench.VB_MIN, 1e3 * RAMP_TIME),
          "and with the bench's (gmin %g S).  Ramp columns: difference to the bench [mV]." % bench.GMIN, "",
          "| corner | T [C] | bench VB [V] | %s | pass |" % " | ".join(rows[0][3]),
          "|---|---|---|%s---|" % ("---|" * len(rows[0][3]))]
    for c, t, vb, rv, ok in rows:
        md.append("| %s | %d | %.4f | %s | %s |" % (c, t, vb, " | ".join("%+.1f" % (1e3 * (v - vb)) for v in rv.values()),
                                                    "yes" if ok else "**NO**"))
    md += ["", "Known answers of the case folders:", "",
           "| case | cell | corner | T [C] | known [V] | within [mV] | bench VB [V] | ramps [V] | pass |",
           "|---|---|---|---|---|---|---|---|---|"]
    for folder, what, c, t, value, tol, vb, rv, ok in known:
        md.append("| %s | %s | %s | %d | %.3f | %g | %.4f | %s | %s |" % (
            os.path.relpath(folder, ROOT), what, c, t, value, 1e3 * tol, vb,
            " ".join("%.4f" % v for v in rv.values()), "yes" if ok else "**NO**"))
    md += ["", "Damaged benches (tests/cases/vb_bench_damage.txt): each must give its verdict.", "",
           "| id | check: damage | corner | T [C] | measured | bench says | must |", "|---|---|---|---|---|---|---|"]
    for ident, dmg, c, t, seen, want, verdict in planted:
        md.append("| %s | %s | %s | %d | %s | %s | %s |" % (ident, dmg, c, t, seen, verdict, want))
    md += ["", "**%s**" % ("all pass" if not bench.FAILS else "%d FAILED" % len(bench.FAILS))]
    open(a.report, "w").write("\n".join(md) + "\n")
    if bench.FAILS:
        print("%d FAILED" % len(bench.FAILS))
        sys.exit(1)
    print("all passed")


if __name__ == "__main__":
    main()
