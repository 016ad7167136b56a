#!/usr/bin/env python3
"""The tamper gates of char/tamper/run.py on made-up measured values just inside and just past
each limit of specification section 7 (no simulation): `make tamper-gates`.

The cases are tests/cases/tamper_gates.txt, one a line: id, gate, item, damage, verdict.  Each
damages one item of a table (or of made-up waveforms) that passes, and hands it to the very
function the bench calls on what it measured:

  vb-window   spread_verdict: VB at the 15 corner x temperature points strictly between vb_min
              and vb_max, and vb_points of them
  hold        hold_verdict: retention at vb_max and destruction at vb_min, latch and flop, both
              data, at every point (function_low / function_high of VDD)
  montecarlo  mc_tally, mc_verdict: montecarlo_pass percent of montecarlo_instances latches
              destroyed at montecarlo_destroy_vdd and retained at montecarlo_retain_vdd
  brownout    brownout_judge: on made-up ramp and dip waves (the bench's shapes, VDD crossing VB
              of the table), the reaction within dip_reaction_max (dip) / ramp_reaction_max
              (ramp; the clock buffer dip_reaction_max on both), no false trigger while VDD >=
              no_reaction_vdd, recovery to recovery_state; the typ and slow models at every
              tamper temperature, each bench judged
  iddq        iddq_verdict: holding current below holding_current_max, Q / Q_N holding the bit

A case that must fail has to fail naming the damaged item(s) (corner, temperature, cell, data,
instance) and nothing else; one that must pass has to give no failure.  Last, the cases of gate
`bench` load a damaged copy of the bench (a copy of the specification with one limit loosened,
read through JW_SPEC, or a copy of run.py with a deliberate test bug, under build/tamper_gates/)
and run every planted case against it: the cases they name must then give the wrong verdict,
i.e. this test goes red under that damage.

  --measured  start the VB and holding-current tables from build/tamper/vb.json and iddq.json
              (written by `make threshold-spread` / `make tamper-iddq`) instead of the made-up
              copies of the committed reports' values
"""
import argparse
import contextlib
import io
import json
import os
import re
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vb_converge  # noqa: E402  load_bench: run.py as a module of its own (JW_SPEC for a spec copy)

ROOT = vb_converge.ROOT
CASES = os.path.join(ROOT, "tests", "cases", "tamper_gates.txt")
WORK = os.path.join(ROOT, "build", "tamper_gates")
BAD = []

# Made-up measured values: the committed reports' (reports/threshold_spread.md,
# reports/tamper_iddq.md of the run of 3114a54), rounded; a point of the spread not listed
# gets VB_OTHER.  The Monte Carlo table: MC_BASE latches per level at the rails; the hold and
# brown-out waves at the rails too.
VB_MEASURED = {("mos_tt", -40): 2.447, ("mos_tt", 25): 2.367, ("mos_tt", 125): 2.178,
               ("mos_ss", -40): 2.527, ("mos_ss", 25): 2.443, ("mos_ss", 125): 2.232,
               ("mos_ff", -40): 2.348, ("mos_ff", 25): 2.278, ("mos_ff", 125): 2.157,
               ("mos_sf", -40): 2.523, ("mos_sf", 25): 2.447, ("mos_sf", 125): 2.252,
               ("mos_fs", -40): 2.362, ("mos_fs", 25): 2.282, ("mos_fs", 125): 2.107}
VB_OTHER = 2.4
IDDQ_MEASURED = {("jw_pdlat_1", 0): 2.376e-6, ("jw_pdlat_1", 1): 2.376e-6,
                 ("jw_pdff_1", 0): 2.463e-6, ("jw_pdff_1", 1): 2.464e-6}
MC_BASE = 200           # latches per level, as the bench runs them (montecarlo_instances 200)
# made-up brown-out behaviour (reports/brownout.md): reaction of the storage cells on the dip /
# ramp, of the clock buffer (it falls before VB on the ramp); recovery this long after VDD is back
# above VB; every switching output takes EDGE (0.8 mV of VDD on the dip's 3 ns edge)
REACT_BASE = {"dip": 10e-9, "ramp": 300e-9}
CLK_REACT_BASE = {"dip": 25e-9, "ramp": -1000e-9}
REC_DELAY = 20e-9
EDGE = 1e-12
STEP = {"dip": 0.25e-9, "ramp": 5e-9}
CELLS = {"latch": ("L", "jw_pdlat_1"), "flop": ("F", "jw_pdff_1")}

GATES = ("vb-window", "hold", "montecarlo", "brownout", "iddq", "bench")
UNITS = {"V": 1.0, "mV": 1e-3, "uA": 1e-6, "ns": 1e-9, "us": 1e-6}
DAMAGES = {"vb-window": {"vb": "V"}, "hold": {"q": "V", "qn": "V"},
           "montecarlo": {"q": "V", "qn": "V", "count": ""},
           "brownout": {"react": "s", "lose_at": "V", "final_q": "V", "final_qn": "V"},
           "iddq": {"i": "A", "q": "V", "qn": "V"}}
KIND = {"V": ("V", "mV"), "s": ("ns", "us"), "A": ("uA",)}


class CaseError(Exception):
    """a case the test cannot run; the message names the file and line"""


def expect(ok, what):
    print(("ok    " if ok else "WRONG ") + what)
    if not ok:
        BAD.append(what)


# ---- the case file -------------------------------------------------------------------------
def _number(text, kind):
    if kind == "":
        if not re.match(r"^\d+$", text):
            raise ValueError("'%s' is not a whole number" % text)
        return int(text)
    m = re.match(r"^(-?\d+(?:\.\d*)?)([a-zA-Z]+)$", text)
    if not m or m.group(2) not in KIND[kind]:
        raise ValueError("'%s' is not a number in %s" % (text, " or ".join(KIND[kind])))
    return float(m.group(1)) * UNITS[m.group(2)]


def _item(gate, text):
    """the item's fields, or ValueError; `all` is every item of the gate (none damaged)"""
    if text == "all":
        return ("all",)
    f = text.split("/")
    corner_t = r"^(\*|mos_\w+)$", r"^(\*|-?\d+)$"
    if gate == "vb-window" and len(f) == 2 and re.match(corner_t[0], f[0]) and re.match(corner_t[1], f[1]):
        return f[0], f[1]
    if gate == "hold" and len(f) == 5 and f[0] in CELLS and re.match(corner_t[0], f[1]) and \
            re.match(corner_t[1], f[2]) and f[3] in ("retain", "destroy") and f[4] in ("D=0", "D=1"):
        return f[0], f[1], f[2], f[3], int(f[4][2])
    if gate == "montecarlo" and (len(f) == 1 and f[0] in ("destroy", "retain") or
                                 len(f) == 2 and f[0] in ("destroy", "retain") and re.match(r"^\d+$", f[1])):
        return (f[0], int(f[1])) if len(f) == 2 else (f[0],)
    if gate == "brownout" and f[0] in ("ramp", "dip") and len(f) >= 4 and re.match(r"^mos_\w+$", f[1]) and \
            re.match(r"^-?\d+$", f[2]) and (len(f) == 5 and f[3] in CELLS and f[4] in ("D=0", "D=1") or
                                            len(f) == 4 and f[3] == "clkbuf"):
        return (f[0], f[1], int(f[2]), f[3], int(f[4][2]) if len(f) == 5 else 1)
    if gate == "iddq" and len(f) == 2 and f[0] in ("jw_pdlat_1", "jw_pdff_1") and f[1] in ("D=0", "D=1"):
        return f[0], int(f[1][2])
    if gate == "bench" and all(re.match(r"^[a-z0-9][a-z0-9._-]*$", x) for x in text.split(",")):
        return tuple(text.split(","))
    raise ValueError("item '%s' is no item of gate %s" % (text, gate))


def _damage(gate, text):
    """{what: value} (empty for none), or ValueError"""
    if text == "none" and gate != "bench":
        return {}
    if gate == "bench":
        m = re.match(r"^patch=(tests/cases/[\w.-]+\.patch)$", text) or \
            re.match(r"^spec=([a-z][a-z0-9_]*):(\S+)$", text)
        if not m:
            raise ValueError("damage '%s' is neither patch=tests/cases/<file>.patch nor spec=<key>:<value>" % text)
        return {"patch": m.group(1)} if text.startswith("patch=") else {"spec": (m.group(1), m.group(2))}
    if gate == "vb-window" and text == "drop":
        return {"drop": True}
    out = {}
    for part in text.split(","):
        key, eq, val = part.partition("=")
        if not eq or key not in DAMAGES[gate] or key in out:
            raise ValueError("damage '%s': '%s' is not one of %s=<value>" % (text, part, ", ".join(DAMAGES[gate])))
        out[key] = _number(val, DAMAGES[gate][key])
    return out


def read_cases(path=CASES):
    """[{id, gate, item, damage, verdict, line, text}]; a malformed line is an error naming the
    file and line (SystemExit)"""
    out, seen = [], {}
    for ln, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        where = "%s:%d" % (path, ln)
        if len(t) != 5:
            sys.exit("%s: want 'id gate item damage verdict', got %d fields" % (where, len(t)))
        ident, gate, item, damage, verdict = t
        if not re.match(r"^[a-z0-9][a-z0-9._-]*$", ident):
            sys.exit("%s: id '%s' is not a lower-case name" % (where, ident))
        if ident in seen:
            sys.exit("%s: id '%s' stated twice (first at line %d)" % (where, ident, seen[ident]))
        if gate not in GATES:
            sys.exit("%s: gate '%s' is not one of %s" % (where, gate, " ".join(GATES)))
        if verdict not in (("caught",) if gate == "bench" else ("pass", "fail")):
            sys.exit("%s: verdict '%s' for gate %s is not %s" % (
                where, verdict, gate, "caught" if gate == "bench" else "pass or fail"))
        try:
            it, dmg = _item(gate, item), _damage(gate, damage)
        except ValueError as e:
            sys.exit("%s: %s" % (where, e))
        if gate == "montecarlo" and "count" in dmg:
            if len(it) != 1 or len(dmg) != 1:
                sys.exit("%s: count=<n> goes alone, with item destroy, retain or all" % where)
        elif gate != "bench" and (it == ("all",)) != (not dmg):
            sys.exit("%s: item 'all' goes with damage 'none', and 'none' with 'all'" % where)
        elif gate == "montecarlo" and dmg and len(it) != 2:
            sys.exit("%s: q= / qn= go with one instance, destroy|retain/<n>" % where)
        elif gate == "brownout" and len(it) > 1 and it[3] == "clkbuf" and set(dmg) - {"react", "lose_at"}:
            sys.exit("%s: the clock buffer takes react=<time> or lose_at=<V>" % where)
        seen[ident] = ln
        out.append(dict(id=ident, gate=gate, item=it, damage=dmg, verdict=verdict, line=ln, item_text=item,
                        damage_text=damage, where=where))
    return out


# ---- the tables the verdicts read ----------------------------------------------------------
class Base:
    """the undamaged tables for one bench (its corners, temperatures and levels)"""

    def __init__(s, b, measured=None):
        s.b = b
        if measured:
            vbj = json.load(open(os.path.join(measured, "vb.json")))
            s.vb = {(c, t): vbj["%s/%d" % (c, t)] for c in b.CORNERS for t in b.TEMPS}
            ij = json.load(open(os.path.join(measured, "iddq.json")))
            s.iddq = {k: ij["%s D=%d" % k] for k in IDDQ_MEASURED}
        else:
            s.vb = {(c, t): VB_MEASURED.get((c, t), VB_OTHER) for c in b.CORNERS for t in b.TEMPS}
            s.iddq = dict(IDDQ_MEASURED)
        s.waves = {}

    def hold(s):
        """{(cell, corner, T, level index, D): (Q, Q_N, VDD)} at the rails, in the bench's order"""
        out = {}
        for c in s.b.CORNERS:
            for t in s.b.TEMPS:
                for wi, vt in enumerate(s.b.HOLD_LEVELS):
                    for dv in (0, 1):
                        for k in ("latch", "flop"):
                            out[(k, c, t, wi, dv)] = (vt * dv, vt * (1 - dv), vt) if wi == 0 else (vt, vt, vt)
        return out

    def mc(s):
        """[(level, instance, D, Q, Q_N)]: MC_BASE latches per level, D = instance mod 2, at the rails"""
        b = s.b
        return [(V, str(i), i % 2) + ((V, V) if V == b.V_DESTROY else (V * (i % 2), V * (1 - i % 2)))
                for V in (b.V_DESTROY, b.V_RETAIN) for i in range(MC_BASE)]

    def holding(s):
        v = s.b.TYP[1]
        return {(cell, dv): (s.iddq[(cell, dv)], v * dv, v * (1 - dv)) for cell, dv in sorted(IDDQ_MEASURED)}

    def benches(s):
        b = s.b
        corners = list(dict.fromkeys([b.TYP[0], b.SLOW_MODEL]))
        return [(w, c, t) for w in ("ramp", "dip") for c in corners for t in b.TEMPS]


def _match(pattern, value):
    return pattern == "*" or pattern == str(value)


# ---- brown-out waves -----------------------------------------------------------------------
def vdd_points(b, w):
    """the supply wave of the bench (brownout_waves): [(t, VDD)]"""
    t0 = b.WAVE_START
    if w == "ramp":
        t1, t2, t3 = t0 + b.RAMP_TIME, t0 + b.RAMP_TIME + b.RAMP_HOLD, t0 + 2 * b.RAMP_TIME + b.RAMP_HOLD
        end = t3 + b.RAMP_TAIL
    else:
        t1, t2, t3 = t0 + b.DIP_EDGE, t0 + b.DIP_EDGE + b.DIP_WIDTH, t0 + 2 * b.DIP_EDGE + b.DIP_WIDTH
        end = t3 + b.DIP_TAIL
    return [(0.0, b.VDD_NOM), (t0, b.VDD_NOM), (t1, b.DIP_LEVEL), (t2, b.DIP_LEVEL), (t3, b.VDD_NOM), (end, b.VDD_NOM)]


def when(points, v, falling=True):
    """the time the pwl VDD passes v on its falling (rising) edge"""
    (ta, va), (tb, vb_) = (points[1], points[2]) if falling else (points[3], points[4])
    if not min(va, vb_) <= v <= max(va, vb_):
        raise CaseError("VDD never passes %g V" % v)
    return ta + (tb - ta) * (v - va) / (vb_ - va)


def synth(b, w, vb, params):
    """(x, Waves) of one made-up bench: params {("L"|"F", D) or "X": {...}} (see bench_params)"""
    pts = vdd_points(b, w)
    tc, tup = when(pts, vb), when(pts, vb, falling=False)
    signals, edges = {}, []

    def level(start, events):
        ev = sorted(events)
        for (ta, _), (tb, _) in zip(ev, ev[1:]):
            if tb - ta < 2 * EDGE:
                raise CaseError("two switching events %.3g s apart" % (tb - ta))
        xp, fp, cur = [], [], start
        for te, new in ev:
            xp += [te - EDGE / 2, te + EDGE / 2]
            fp += [cur, new]
            cur = new
            edges.append(te)
        return (xp, fp, start)
    for (k, dv), p in ((key, p) for key, p in params.items() if key != "X"):
        q_ev, qn_ev = [], []
        if p["lose_at"] is not None:
            tl = when(pts, p["lose_at"])
            q_ev.append((tl, 1 - dv))
            qn_ev.append((tl, dv))
        q_ev.append((tc + p["react"], 1.0))
        qn_ev.append((tc + p["react"], 1.0))
        q_ev.append((tup + REC_DELAY, p["final_q"] / b.VDD_NOM))
        qn_ev.append((tup + REC_DELAY, p["final_qn"] / b.VDD_NOM))
        n = "%s_0_%d" % (k, dv)
        signals["q" + n.lower()] = level(dv, q_ev)
        signals["qn" + n.lower()] = level(1 - dv, qn_ev)
    p = params["X"]
    tf = when(pts, p["lose_at"]) if p["lose_at"] is not None else tc + p["react"]
    signals["x0"] = level(1.0, [(tf, 0.0), (tup + REC_DELAY, 1.0)])
    end = pts[-1][0]
    x = np.arange(0.0, end, STEP[w])
    for te in edges:        # no sample inside an edge but its two ends
        x = x[(x <= te - EDGE / 2) | (x >= te + EDGE / 2)]
    x = np.unique(np.concatenate([x, [t for t, _ in pts], [te + s * EDGE / 2 for te in edges for s in (-1, 1)]]))
    vdd = np.interp(x, [t for t, _ in pts], [v for _, v in pts])
    v = {"v0": vdd}
    for name, (xp, fp, start) in signals.items():
        v[name] = (np.interp(x, xp, fp) if xp else np.full_like(x, start)) * vdd
    return x, b.Waves(v), tc


def bench_params(b, w):
    """the undamaged behaviour: every storage cell keeps its bit, reaches Q=Q_N=1 REACT_BASE after
    VDD crosses VB and ends at Q=0 Q_N=1 (VDD_NOM); the clock buffer's X falls CLK_REACT_BASE
    after it and comes back when VDD is above VB again"""
    out = {(k, dv): dict(react=REACT_BASE[w], lose_at=None, final_q=0.0, final_qn=b.VDD_NOM)
           for k, _ in CELLS.values() for dv in (0, 1)}
    out["X"] = dict(react=CLK_REACT_BASE[w], lose_at=None)
    return out


# ---- one planted case ----------------------------------------------------------------------
def run_case(b, base, case):
    """(verdict "pass" / "fail", the failures, the names the failures must carry (None: any))"""
    g, it, dmg = case["gate"], case["item"], case["damage"]
    if g == "vb-window":
        table = dict(base.vb)
        hit = [ct for ct in table if it != ("all",) and _match(it[0], ct[0]) and _match(it[1], ct[1])]
        if it != ("all",) and not hit:
            raise CaseError("%s: no point %s/%s in the spread" % (case["where"], *it))
        for ct in hit:
            if dmg.get("drop"):
                del table[ct]
            else:
                table[ct] = dmg["vb"]
        fails = ["%s: %s" % f for f in b.spread_verdict(table)]
        names = ["%s %d C" % ct for ct in hit]
    elif g == "hold":
        finals = base.hold()
        hit = [k for k in finals if it != ("all",) and k[0] == it[0] and _match(it[1], k[1]) and
               _match(it[2], k[2]) and k[3] == ("retain", "destroy").index(it[3]) and k[4] == it[4]]
        if it != ("all",) and not hit:
            raise CaseError("%s: no case %s of the spread" % (case["where"], "/".join(map(str, it))))
        for k in hit:
            q, qn, vdd = finals[k]
            finals[k] = (dmg.get("q", q), dmg.get("qn", qn), vdd)
        fails = b.hold_verdict(finals)
        names = ["%s %s %dC D=%d VDD=%.2f:" % (k[0], k[1], k[2], k[4], b.HOLD_LEVELS[k[3]]) for k in hit]
    elif g == "montecarlo":
        finals = base.mc()
        level = {"destroy": b.V_DESTROY, "retain": b.V_RETAIN}
        names = []
        if "count" in dmg:
            levels = list(level.values()) if it == ("all",) else [level[it[0]]]
            for V in levels:
                keep = [f for f in finals if f[0] == V][:dmg["count"]]
                if len(keep) < dmg["count"]:
                    raise CaseError("%s: count=%d is more than the %d made-up instances" % (
                        case["where"], dmg["count"], MC_BASE))
                finals = [f for f in finals if f[0] != V] + keep
                names.append("%d at %g V" % (dmg["count"], V))
        elif dmg:
            V, n = level[it[0]], str(it[1])
            i = next((j for j, f in enumerate(finals) if f[0] == V and f[1] == n), None)
            if i is None:
                raise CaseError("%s: no instance %s" % (case["where"], n))
            f = finals[i]
            finals[i] = (V, n, f[2], dmg.get("q", f[3]), dmg.get("qn", f[4]))
            names.append("instance %s D=%d" % (n, f[2]))
        st, bad = b.mc_tally(finals)
        fails = ["%s: %s" % f for f in b.mc_verdict(st, bad)]
    elif g == "iddq":
        holding = base.holding()
        names = []
        if dmg:
            i, q, qn = holding[it]
            holding[it] = (dmg.get("i", i), dmg.get("q", q), dmg.get("qn", qn))
            names = ["%s D=%d" % it]
        fails = ["%s D=%d: %s" % (k + (why,)) for k, why in b.iddq_verdict(holding, b.TYP[1]).items()]
    else:   # brownout
        benches = base.benches()
        if it != ("all",) and it[:3] not in benches:
            raise CaseError("%s: no brown-out bench %s %s %d C (%s)" % (
                case["where"], *it[:3], ", ".join("%s %s %d" % x for x in benches)))
        fails, names, rows_bad = [], [], []
        for w, c, t in benches:
            params = bench_params(b, w)
            if it[:3] == (w, c, t):
                key = "X" if it[3] == "clkbuf" else (CELLS[it[3]][0], it[4])
                for k, v in dmg.items():
                    params[key][k] = v
                names.append("%s jw_pclkbuf_1 %s %dC A=1" % (w, c, t) if it[3] == "clkbuf" else
                             "%s %s %s %dC D=%d" % (w, CELLS[it[3]][1], c, t, it[4]))
            elif (w, c, t) in base.waves:
                fails += base.waves[(w, c, t)]
                continue
            x, v, _ = synth(b, w, base.vb[(c, t)], params)
            del b.FAILS[:]
            rows = b.brownout_judge(x, v, w, c, t, base.vb[(c, t)], tuple(cell for _, cell in CELLS.values()), True)
            got = list(b.FAILS) + ["row %s %s %s %dC %s: not passed" % (r[0], r[1], r[2], r[3], r[4])
                                   for r in rows if not r[7] and not any(
                                       m.startswith("%s %s %s %dC" % r[:4]) for m in b.FAILS)]
            if it[:3] != (w, c, t):
                base.waves[(w, c, t)] = got
            fails += got
            del b.FAILS[:]
    return ("fail" if fails else "pass"), fails, names


def judge(case, verdict, fails, names):
    """None when the case gives its verdict (a failure naming exactly the damaged items), else why not"""
    if verdict != case["verdict"]:
        return "gave %s" % verdict
    if verdict == "fail":
        stray = [f for f in fails if not any(n in f for n in names)]
        unnamed = [n for n in names if not any(n in f for f in fails)]
        if stray or unnamed or not names:
            return "the failures do not name exactly the damaged item%s%s%s" % (
                "" if names else " (no damaged item)", "; not about it: " + " | ".join(stray) if stray else "",
                "; not named: " + ", ".join(unnamed) if unnamed else "")
    return None


def run_cases(b, cases, measured=None, quiet=False):
    """{id: None or why the case does not hold} for every planted case, with bench b"""
    base = Base(b, measured)
    out = {}
    old = getattr(b, "print", print)
    b.print = lambda *a, **k: None     # the bench's own PASS / FAIL lines
    try:
        for case in cases:
            if case["gate"] == "bench":
                continue
            try:
                verdict, fails, names = run_case(b, base, case)
                why = judge(case, verdict, fails, names)
            except CaseError as e:
                sys.exit(str(e))
            except Exception as e:       # a damaged bench may break instead of failing
                verdict, fails, why = "error", [], "%s: %s" % (type(e).__name__, e)
            out[case["id"]] = why
            if not quiet:
                expect(why is None, "%-28s %-10s %-28s %-16s must %s: %s%s" % (
                    case["id"], case["gate"], case["item_text"], case["damage_text"], case["verdict"],
                    verdict, (" (" + "; ".join(fails)[:300] + ")") if fails and why is None else
                    (" -- " + why if why else "")))
    finally:
        b.print = old
    return out


# ---- damaged benches -----------------------------------------------------------------------
def damaged_bench(case):
    """(the bench with the case's damage, what it is), its copies in WORK/<id>/"""
    ident, dmg = case["id"], case["damage"]
    kind, args = ("spec", dmg["spec"]) if "spec" in dmg else ("patch", [dmg["patch"]])
    where = os.path.join(WORK, ident)
    db = vb_converge.bench_copy("gates_" + ident.replace("-", "_"), where, kind, args, case["where"])
    if kind == "spec":
        return db, "JW_SPEC=%s" % os.path.relpath(os.path.join(where, "specification.md"), ROOT)
    return db, os.path.relpath(os.path.join(where, "char", "tamper", "run.py"), ROOT)


# ---- the reader's own checks ----------------------------------------------------------------
def reader_checks(cases):
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "cases.txt")
        for row in ("x vb-window mos_ss/-40 vb=1.649V", "x vb-window mos_ss/-40 vb=1.649 fail",
                    "x vb-window mos_ss/-40 vb=1.649V maybe", "x hold latch/mos_ss/-40/keep/D=1 q=2.699V fail",
                    "x brownout dip/mos_ss/-40/latch/D=1 react=101 fail", "x iddq jw_pdlat_1/D=2 i=20.01uA fail",
                    "x montecarlo retain/3 count=199 fail", "x bench vb-min-past spec=vb_max fail",
                    "x teleport all none pass", "x iddq all i=20.01uA fail",
                    "x brownout dip/mos_ss/25/clkbuf final_q=0.331V fail", "x vb-window mos_ss/25 vb=1.649V,vb=1.7V fail"):
            open(p, "w").write("# cases\n\n" + row + "\n")
            try:
                read_cases(p)
                expect(False, "read_cases: '%s' is an error" % row)
            except SystemExit as e:
                expect(("%s:3:" % p) in str(e), "read_cases: '%s' is an error naming %s:3 (%s)" % (
                    row, os.path.basename(p), str(e).split(": ", 1)[-1]))
        open(p, "w").write("a iddq all none pass\na vb-window all none pass\n")
        try:
            read_cases(p)
            expect(False, "read_cases: an id stated twice is an error")
        except SystemExit as e:
            expect(("%s:2:" % p) in str(e), "read_cases: an id stated twice is an error naming %s:2" % os.path.basename(p))
    ids = {c["id"] for c in cases}
    for c in cases:
        if c["gate"] == "bench":
            missing = [i for i in c["item"] if i not in ids]
            if missing:
                sys.exit("%s: no case %s" % (c["where"], ", ".join(missing)))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cases", default=CASES)
    ap.add_argument("--measured", nargs="?", const=os.path.join(ROOT, "build", "tamper"), default=None,
                    help="start the VB and holding-current tables from DIR/vb.json, iddq.json (default build/tamper)")
    a = ap.parse_args()
    cases = read_cases(a.cases)
    reader_checks(cases)
    bench = vb_converge.load_bench("gates")
    print("planted cases (%s), %s:" % (os.path.relpath(a.cases, ROOT),
                                       "tables from %s" % a.measured if a.measured else "made-up tables"))
    got = run_cases(bench, cases, a.measured)
    planted = [c for c in cases if c["gate"] != "bench"]
    n_fail = sum(c["verdict"] == "fail" for c in planted)
    print("%d planted cases (%d must fail, %d must pass)" % (len(planted), n_fail, len(planted) - n_fail))

    print("damaged benches: the planted cases must go red")
    for case in (c for c in cases if c["gate"] == "bench"):
        db, what = damaged_bench(case)
        with contextlib.redirect_stdout(io.StringIO()):
            res = run_cases(db, cases, a.measured, quiet=True)
        wrong = [i for i, why in res.items() if why]
        missed = [i for i in case["item"] if not res.get(i)]
        expect(not missed and wrong, "%-26s %s: %d of %d planted cases wrong (%s)%s" % (
            case["id"], what, len(wrong), len(res), ", ".join(wrong) or "none",
            "; must be wrong too: " + ", ".join(missed) if missed else ""))

    if BAD:
        print("%d WRONG" % len(BAD))
        sys.exit(1)
    print("tamper gates: all %d cases as they must be" % len(cases))


if __name__ == "__main__":
    main()
