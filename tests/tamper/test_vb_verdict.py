#!/usr/bin/env python3
"""The verdicts of the threshold bench and of its check against slow ramps, on made-up values
just inside and just past their limits (no simulation): run by `make vb-converge` before the
simulations.

  vb_verdict (char/tamper/run.py): the four sweeps of a point agree within vb_resolution;
      each term (upward against downward, the bench's options against bare) on each side;
      a sweep without a threshold; ngspice not converged.
  vb_corner: one temperature of several unsettled, the others settled: exactly that one fails.
  op_diff, op_agreed (char/tamper/run.py): one node of three just past tamper_op_agree, each
      side, fails; just inside passes.
  vb_from: the same VB from either sweep order; nan when Y is still high at the top.
  ramp_verdict, known_verdict (tests/tamper/vb_converge.py): one of four ramps off on each
      side; the bench or one ramp just past the known answer's tolerance.
  read_case: the case folder's README gives its two known answers; a README without one and
      a W that is not fingers x width are errors.  read_damages: a malformed row is an error
      naming the file and line.
"""
import contextlib
import io
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vb_converge  # noqa: E402

ROOT = vb_converge.ROOT
BAD = []


def expect(ok, what):
    print(("ok    " if ok else "WRONG ") + what)
    if not ok:
        BAD.append(what)


def sweeps(bench, vb=2.5, **off):
    """{(way, options): VB}: every sweep at vb, plus off[way_options] volts"""
    return {(w, o): vb + off.get("%s_%s" % (w, o), 0.0) for w, o in bench.VB_SWEEPS}


def main():
    bench = vb_converge.load_bench("verdicts")
    res = bench.VB_RES
    inside, past = 0.98 * res, 1.02 * res

    # vb_verdict: each term, each side
    expect(bench.vb_verdict(sweeps(bench))[1] is None, "four equal sweeps: settled")
    for key in ("up_bench", "down_bench", "up_bare", "down_bare"):
        for sign in (1, -1):
            for d, want in ((inside, None), (past, "fail")):
                why = bench.vb_verdict(sweeps(bench, **{key: sign * d}))[1]
                expect((why is None) == (want is None), "%s sweep %+.2f mV: %s" % (
                    key, sign * 1e3 * d, "settled" if want is None else "not settled"))
    why = bench.vb_verdict(sweeps(bench, up_bare=past, down_bare=past))[1]
    expect(why is not None and "options" in why and "upward" not in why,
           "bare sweeps both %.2f mV off: the options term alone (%s)" % (1e3 * past, why))
    why = bench.vb_verdict(sweeps(bench, down_bench=past, down_bare=past))[1]
    expect(why is not None and "upward" in why and "options" not in why,
           "downward sweeps both %.2f mV off: the direction term alone (%s)" % (1e3 * past, why))
    expect(bench.vb_verdict(sweeps(bench, down_bare=float("nan")))[1] is not None, "a sweep without a threshold")
    expect(bench.vb_verdict(sweeps(bench), converged=False)[1] is not None, "ngspice not converged")
    expect(bench.vb_verdict(sweeps(bench, down_bench=past))[0] == 2.5, "VB is the upward sweep with the bench's options")

    # vb_corner over several temperatures: one unsettled point fails alone
    temps = (-40, 25, 125)
    for t_bad in temps:
        for sign in (1, -1):
            b = vb_converge.load_bench("corner_%d_%d" % (t_bad, sign))
            b.vb_sweeps = lambda nets, corner, ts, tag="": (
                {t: sweeps(b, up_bare=sign * (past if t == t_bad else inside)) for t in ts}, True)
            with contextlib.redirect_stdout(io.StringIO()):      # its PASS / FAIL lines
                vbs = b.vb_corner(None, "mos_ss", temps)
            expect(len(b.FAILS) == 1 and ("%d C" % t_bad) in b.FAILS[0] and [t for t in temps if vbs.why[t]] == [t_bad],
                   "one of three temperatures off by %+.2f mV (%d C): that point alone fails" % (sign * 1e3 * past, t_bad))

    # op_diff and op_agreed: one node of several off by just more / less than tamper_op_agree
    b = vb_converge.load_bench("op")
    b.print = lambda *a, **k: None      # its PASS / FAIL lines
    agree = b.OP_AGREE
    ref = {"g": "1.000000e+00", "z": "3.300000e+00", "n1": "2.000000e-01"}
    for node in ref:
        for sign in (1, -1):
            for d, ok in ((0.98 * agree, True), (1.02 * agree, False)):
                other = dict(ref, **{node: "%.9e" % (float(ref[node]) + sign * d)})
                diff, worst = b.op_diff(ref, other)
                expect(worst == node and b.op_agreed("a deck", diff, worst) == ok,
                       "operating points %+.2f mV apart at %s of 3 nodes: %s" % (
                           sign * 1e3 * d, node, "the same" if ok else "not the same"))

    # vb_from
    x = np.arange(0.6, 3.6 + 1e-9, 0.005)
    y = np.where(x < 2.5, x, 0.0) + 0.0
    up = bench.vb_from(np.column_stack([x, y]))
    down = bench.vb_from(np.column_stack([x[::-1], y[::-1]]))
    expect(abs(up - down) < 1e-12 and 2.495 <= up <= 2.5, "vb_from: both sweep orders %.4f / %.4f V" % (up, down))
    y2 = y.copy()
    y2[(x > 2.0) & (x < 2.01)] = 0.0
    expect(abs(bench.vb_from(np.column_stack([x, y2])) - up) < 1e-12, "vb_from: a low glitch below VB is no threshold")
    expect(np.isnan(bench.vb_from(np.column_stack([x, x]))), "vb_from: Y high at the top of the sweep: nan")

    # ramp_verdict: one ramp of four off, each side
    keys = ["down, default options", "down, bench options", "up, default options", "up, bench options"]
    for k in keys:
        for sign in (1, -1):
            for d, ok in ((inside, True), (past, False)):
                r = {kk: 2.5 + (sign * d if kk == k else 0.0) for kk in keys}
                expect((vb_converge.ramp_verdict(2.5, r, res) is None) == ok, "ramp %s %+.2f mV: %s" % (
                    k, sign * 1e3 * d, "pass" if ok else "fail"))
    expect(vb_converge.ramp_verdict(2.5, {k: (float("nan") if k == keys[0] else 2.5) for k in keys}, res)
           is not None, "a ramp without a crossing fails")

    # known_verdict: tolerance 10 mV, the bench or one ramp just past it
    tol = 0.010
    for sign in (1, -1):
        for d, ok in ((0.98 * tol, True), (1.02 * tol, False)):
            r = {k: 2.527 for k in keys}
            expect((vb_converge.known_verdict(2.527, tol, 2.527 + sign * d, r) is None) == ok,
                   "bench %+.1f mV from the known answer: %s" % (sign * 1e3 * d, "pass" if ok else "fail"))
            r[keys[3]] = 2.527 + sign * d
            expect((vb_converge.known_verdict(2.527, tol, 2.527, r) is None) == ok,
                   "one ramp %+.1f mV from the known answer: %s" % (sign * 1e3 * d, "pass" if ok else "fail"))

    # read_case
    got = vb_converge.read_case(os.path.join(ROOT, "tests", "fixtures", "c-vb-converge", "README.md"))
    expect(got == [("jw_pnornand_1", None, "mos_ss", -40, 2.527, 0.010),
                   ("gating 0.52 um x 2", (0.52, 2), "mos_ss", 25, 2.027, 0.010)],
           "read_case: the fixture's two known answers (%s)" % got)
    with tempfile.TemporaryDirectory() as d:
        for text, what in (("# a case\nVB must be right.\n", "no known answer"),
                           ("at W = 1.00 um (2 fingers of 0.52 um), mos_ss, 25 C, within 10 mV of 2.027 V\n",
                            "W not fingers x width")):
            p = os.path.join(d, "README.md")
            open(p, "w").write(text)
            try:
                vb_converge.read_case(p)
                expect(False, "read_case: %s is an error" % what)
            except SystemExit as e:
                expect(p in str(e), "read_case: %s is an error naming the file" % what)

    # read_damages: a malformed row is an error naming the file and line
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "damages.txt")
        for row in ("x vb spec tamper_gmin mos_ss -40 fail", "x vb none mos_ss -40 maybe", "x dc none mos_ss -40 pass",
                    "x op patch mos_ss -40 fail"):
            open(p, "w").write("# damages\n\n" + row + "\n")
            try:
                vb_converge.read_damages(p)
                expect(False, "read_damages: '%s' is an error" % row)
            except SystemExit as e:
                expect(("%s:3:" % p) in str(e), "read_damages: '%s' is an error naming %s:3" % (row, os.path.basename(p)))
    expect(len(vb_converge.read_damages()) > 0, "read_damages: the committed damages read")

    if BAD:
        print("%d WRONG" % len(BAD))
        sys.exit(1)
    print("vb verdicts: all as they must be")


if __name__ == "__main__":
    main()
