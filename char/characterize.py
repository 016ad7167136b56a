#!/usr/bin/env python3
"""jolt-warden characterization driver.

    char/characterize.py --corners typ,slow,fast [--netlist-dir cells --ext .cdl]
                         [--cells jw_inv_1,jw_nand2_1] [--force] [--jobs N]

A pool of N long-lived libngspice sessions (char/spice.py, one worker
process each, started once per run) runs every bench of every corner; the
corners run side by side on it (a deck carries its own corner's models).
A bench is a deck with one copy of the cell per table point / search
candidate, each copy with its own supply, input sources and load; every
copy is one transient, handed to whichever session is free.  Cells run side
by side, and so do the constraint searches of a cell (one chain of table
points per related slew and direction).

Results: build/char/<corner>.json (read by char/liberty.py); per-cell cache
build/char/cache/<cell>.<corner>.<hash>.json, the hash covering the netlist
file, the bench parameters, the corner and this code.

Conventions: those of docs/specification.md section 5, read through signoff/spec.py (the
indices, thresholds and limits are not restated here; liberty.py writes them into the
Liberty header, each citing section 5):
  delay, transition   delay_threshold, slew_lower_threshold / slew_upper_threshold,
                      slew_derate; inputs are linear ramps, full swing = slew / (upper - lower)
  internal energy     internal_power_rule (CellChar.comb_arc, clk_to_q, clear_to_q)
  leakage             leakage_rule, leakage_converged (CellChar.solve_leakage)
  pin capacitance     pin_capacitance_rule, capacitance_slew (CellChar.pin_caps)
  constraints         constraint_pushout, constraint_glitch (CellChar.constraints, search)
  minimum pulse width min_pulse_width_rule
  max_capacitance     max_capacitance_rule (liberty.py, from the transition tables)
  units               ns, pF, pJ; leakage in nW here (pW in the Liberty)
"""

import argparse
import ast
import concurrent.futures as cf
import hashlib
import itertools
import json
import os
import sys
import threading
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import cells as C  # noqa: E402
import spice  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
import spec  # noqa: E402

CORNERS = {
    "typ": dict(model="mos_tt", vdd=3.30, temp=25.0, tag="typ_3p30V_25C",
                process=1.0),
    "slow": dict(model="mos_ss", vdd=3.00, temp=125.0, tag="slow_3p00V_125C",
                 process=1.0),
    "fast": dict(model="mos_ff", vdd=3.60, temp=-40.0, tag="fast_3p60V_m40C",
                 process=1.0),
}

# The conventions and indices of specification section 5 (docs/specification.md), read
# through signoff/spec.py; the characterizer's own method constants follow.
SPEC = spec.load()
_SLEWS = SPEC.numbers("slew_index")
BENCH = dict(
    slews=_SLEWS,                                    # ns, 20-80 % (slew_index)
    loads=SPEC.numbers("load_index"),                # pF (load_index)
    delay_th=SPEC.number("delay_threshold") / 100,
    slew_lo=SPEC.number("slew_lower_threshold") / 100,
    slew_hi=SPEC.number("slew_upper_threshold") / 100,
    cons_idx=[_SLEWS.index(x) for x in SPEC.numbers("constraint_index")],
    mpw_slew_idx=0,              # min_pulse_width_rule: the first slew index
    cap_slew_idx=_SLEWS.index(SPEC.number("capacitance_slew")),
    pushout=SPEC.number("constraint_pushout") / 100,
    glitch=SPEC.number("constraint_glitch") / 100,
    settle=0.02,
    search_window=0.05,          # ns, first bracket around the previous point
    # every constraint search: to 1 ps or 0.1 % of the value, at most 40 steps
    bisect_abs=0.001, bisect_rel=0.001, bisect_max=40,
    # flop hold: D holds the value to capture for hold_settle x (search range + 3 ramps)
    # before the clock edge (a ratioed storage node settles slowly)
    hold_settle=4.0,
    # pass/fail decisions: 10x the cell's table reltol (1e-4 for the slow cells, whose
    # push-out limit is ns; 1e-5 for the others: at 1e-4 jw_dfrbp_1's recovery at the fast
    # corner came out 12 ps, 14 %, early)
    search_reltol_scale=10,
    # leakage: the DC operating point of each state at these tolerances, then again at
    # 10x smaller ones (specification section 5, leakage_rule and leakage_converged)
    # abstol [A] = gmin [S] of the first solution, tried in turn until the two agree; the
    # second is 10x smaller
    leak_tol=(1e-15, 1e-16, 1e-17, 1e-18, 1e-19, 1e-20),
    leak_powerup=100.0,          # ns, combinational leakage states from 0 V (uic)
    half_period=20.0,            # ns, doubled on demand until settled and converged
    window_doublings=6,
    tmax_div=20,                 # max time step = half period / tmax_div
    # a failed run is run again with more Newton iterations for its (initial) operating
    # point (ngspice's itl1, default 100: a flop's bistable operating point converges, or
    # not, depending on the element order of the netlist) and, a transient, at these
    # smaller max steps
    retry_step_div=(8, 64), retry_itl1=500,
    reltol=1e-6, trtol=7,
    method="gear",               # trapezoidal rings on quiet supply currents
    # cells with clock->Q above slow_cell_tcq (the ratioed polymorphic
    # storage cells): reltol_slow keeps timestep errors < 1 % of their delays
    reltol_slow=1e-5, slow_cell_tcq=1.0,
)

SLEWS = BENCH["slews"]
LOADS = BENCH["loads"]
RAMP = 1.0 / (BENCH["slew_hi"] - BENCH["slew_lo"])
DM = max(SLEWS) * RAMP / 2       # half of the longest input ramp
CLEAR_INIT = 4.0                  # ns, see CellChar.clear_init
# table points at which a bench's measurements must converge before its whole table runs
# (CellChar.with_settle): a short edge into a small load, a slow edge into a large one
PROBE_POINTS = ((3, 0), (5, 5))
CODE_FILES = ("characterize.py", "spice.py", "cells.py")


VERBOSE = bool(os.environ.get("CHAR_VERBOSE"))


def log(msg):
    # one write per line: cells log from several threads
    sys.stdout.write(msg + "\n")
    sys.stdout.flush()


def window_moved(a, b, path=""):
    """The first measurement of bench result a that b does not repeat within
    window_converged (specification section 5), or by 1 ps / energy_floor, else None."""
    if isinstance(a, dict):
        for k in a:
            m = window_moved(a[k], b[k], f"{path}/{k}")
            if m:
                return m
        return None
    if isinstance(a, (list, tuple)):
        for k, (x, y) in enumerate(zip(a, b)):
            m = window_moved(x, y, f"{path}[{k}]")
            if m:
                return m
        return None
    if not isinstance(a, float) or np.isnan(a) or np.isnan(b):
        return None
    floor = SPEC.number("energy_floor") if "power" in path else 1e-3
    rel = SPEC.number("window_converged") / 100
    if abs(a - b) > max(rel * abs(b), floor):
        return f"{path.lstrip('/')} {a:.5g} -> {b:.5g}"
    return None


class CharError(Exception):
    """A cell cannot be characterized; the message names the cell, corner and point."""


class NotSettled(Exception):
    pass


# ------------------------------------------------------------------ decks

class Wave:
    """Piecewise-linear logic waveform; times in ns."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]
        self.v = v0

    def to(self, t50, v, slew):
        d = slew * RAMP
        a, b = t50 - d / 2, t50 + d / 2
        if a < self.pts[-1][0] - 1e-9:
            raise ValueError(f"overlapping ramp at {t50} ns")
        if a > self.pts[-1][0] + 1e-9:
            self.pts.append((a, self.v))
        self.pts.append((b, v))
        self.v = v
        return self

    def delayed(self, init, hold=None):
        """This waveform delayed by `init` ns. With `hold`, it starts at that value and ramps
        to its own first value at init/2 (a clear pin asserted while the bench starts, see
        CellChar.clear_init)."""
        w = Wave(self.pts[0][1] if hold is None else hold)
        if w.v != self.pts[0][1]:
            w.to(init / 2, self.pts[0][1], SLEWS[0])
        w.pts += [(t + init, v) for t, v in self.pts[1:]]
        w.v = self.v
        return w

    def spice(self):
        if len(self.pts) == 1:
            return f"dc {self.pts[0][1]:.6g}"
        return "pwl(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in self.pts) + ")"


class Deck:
    def __init__(self, ch, title, reltol=None, method=None, abstol=None, gmin=None,
                 chgtol=None, subckt=None, nodeset=None, uic=False, vss_source=False,
                 from_op=False):
        self.uic = uic
        self.from_op = from_op           # start from the operating point, no clear lead
        self.vss_source = vss_source     # VSS through a 0 V source (its current is saved)
        self.subckt = subckt or ch.subckt
        self.nodeset = nodeset or {}     # {node: V} of an operating point's first iterations
        self.method = method or BENCH["method"]
        self.abstol = abstol
        self.gmin = gmin
        self.chgtol = chgtol
        self.ch = ch
        self.title = title
        self.insts = []
        self.reltol = reltol or ch.reltol

    def add(self, waves, loads, **meta):
        """waves: {input pin: Wave or logic 0/1}; loads: {output: pF}."""
        ch = self.ch
        k = len(self.insts)
        w = {}
        for p in ch.inputs:
            if p not in waves:
                raise KeyError(f"{ch.cell}: input {p} not driven")
            x = waves[p]
            w[p] = x if isinstance(x, Wave) else Wave(ch.vdd * x)
        self.insts.append(dict(k=k, waves=w, loads=dict(loads), **meta))
        return k

    def clear_lead(self, tstop):
        """ns a transient runs before the bench's time 0 (CellChar.clear_init); none for an
        operating point. The deck's lines and its Result use the same value."""
        return self.ch.clear_init if tstop is not None and not self.from_op else 0.0

    def lines(self, tstop=None, tmax=None, only=None, itl1=None, save_all=False):
        ch = self.ch
        L = [f"* {ch.cell} {self.title}",
             f".include {ch.models}",
             f".temp {ch.corner['temp']}",
             f".options reltol={self.reltol} trtol={BENCH['trtol']}" +
             (f" method={self.method}" if self.method else "") +
             (f" abstol={self.abstol:g}" if self.abstol else "") +
             (f" gmin={self.gmin:g}" if self.gmin else "") +
             (f" chgtol={self.chgtol:g}" if self.chgtol else "") +
             (f" itl1={itl1}" if itl1 else ""),
             self.subckt]
        saves = []
        init = self.clear_lead(tstop)
        for ins in self.insts:
            k = ins["k"]
            if only is not None and k != only:
                continue
            L.append(f"vdd{k} vdd{k} 0 {ch.vdd}")
            saves.append(f"vdd{k}#branch")
            if self.vss_source:
                L.append(f"vss{k} vss{k} 0 0")
                saves.append(f"vss{k}#branch")
            for p, wv in ins["waves"].items():
                if init:
                    wv = wv.delayed(init, hold=0.0 if p == ch.clear_pin else None)
                L.append(f"v{k}_{p.lower()} i{k}_{p.lower()} 0 {wv.spice()}")
                saves += [f"i{k}_{p.lower()}", f"v{k}_{p.lower()}#branch"]
            for o in ch.outputs:
                saves.append(f"i{k}_{o.lower()}")
                c = ins["loads"].get(o, 0.0)
                if c > 0:
                    L.append(f"c{k}_{o.lower()} i{k}_{o.lower()} 0 {c * 1e3:.6g}f")
            nodes = []
            for p in ch.ports:
                u = p.upper()
                if u == "VDD":
                    nodes.append(f"vdd{k}")
                elif u == "VSS":
                    nodes.append(f"vss{k}" if self.vss_source else "0")
                else:
                    nodes.append(f"i{k}_{ch.canon[u].lower()}")
            L.append(f"x{k} " + " ".join(nodes) + f" {ch.cell}")
        for i in range(0, len(saves), 20):
            L.append(".save " + " ".join(saves[i:i + 20]))
        if save_all:
            L.append(".save all")
        L += [f".nodeset v({n})={v:.12g}" for n, v in sorted(self.nodeset.items())]
        if tstop is None:
            L.append(".op")
        else:
            tstop += init
            L.append(f".tran {tstop / 200:.6g}n {tstop:.9g}n 0 {tmax:.6g}n" +
                     (" uic" if init or self.uic else ""))
        L.append(".end")
        return L


class Result:
    """Vectors of the instances of a deck (time in ns)."""

    def __init__(self, vdd, init=0.0):
        self.v = {}
        self.vdd = vdd
        self.npts = 0
        self.init = init         # ns of clear before the bench's time 0 (dropped here)

    def add(self, ks, vecs):
        if "time" in vecs and self.init:
            keep = vecs["time"] * 1e9 >= self.init
            vecs = {name: v[keep] for name, v in vecs.items()}
            vecs["time"] = vecs["time"] - self.init * 1e-9
        t = vecs["time"] * 1e9 if "time" in vecs else None
        for k in ks:
            self.v[k] = (t, vecs)
        self.npts += 0 if t is None else len(t)

    def T(self, k):
        return self.v[k][0]

    def node(self, k, p):
        return self.v[k][1][f"i{k}_{p.lower()}"]

    def i_vdd(self, k):          # current delivered by the supply (A)
        return -self.v[k][1][f"vdd{k}#branch"]

    def i_vss(self, k):          # current returned through VSS (A)
        return self.v[k][1][f"vss{k}#branch"]

    def i_in(self, k, p):        # current delivered by the input source (A)
        return -self.v[k][1][f"v{k}_{p.lower()}#branch"]


def _interp(t, y, x):
    return float(np.interp(x, t, y))


def integrate(t, y, a, b):
    """integral of y dt over [a, b] (t in ns -> result in unit*s)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([_interp(t, y, a)], y[m], [_interp(t, y, b)]))
    return float(np.trapezoid(yy, tt)) * 1e-9


def mean(t, y, a, b):
    return integrate(t, y, a, b) / ((b - a) * 1e-9)


def cross(t, v, lvl, rising, a, b=None, last=False):
    """Time the waveform crosses lvl in the given direction within [a, b]."""
    i0 = int(np.searchsorted(t, a))
    i1 = len(t) if b is None else int(np.searchsorted(t, b, side="right"))
    i0 = max(i0 - 1, 0)
    s = v[i0:i1] - lvl
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    j = i0 + (idx[-1] if last else idx[0])
    x = t[j] + (lvl - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    if x < a or (b is not None and x > b):
        return None
    return float(x)


def edge(res, k, out, t_in50, rising, a, b):
    """(delay, transition) of output `out` switching in [a, b]."""
    t, v, V = res.T(k), res.node(k, out), res.vdd
    t50 = cross(t, v, BENCH["delay_th"] * V, rising, a, b)
    if t50 is None:
        return None
    lo, hi = BENCH["slew_lo"] * V, BENCH["slew_hi"] * V
    if rising:
        t1 = cross(t, v, lo, True, a, t50, last=True)
        t2 = cross(t, v, hi, True, t50, b)
    else:
        t1 = cross(t, v, hi, False, a, t50, last=True)
        t2 = cross(t, v, lo, False, t50, b)
    if t1 is None or t2 is None:
        return None
    return t50 - t_in50, t2 - t1


def settled(res, k, out, at, value):
    v = _interp(res.T(k), res.node(k, out), at)
    return abs(v - value * res.vdd) <= BENCH["settle"] * res.vdd


# -------------------------------------------------------------- the cell

class CellChar:
    def __init__(self, pool, cell, netlist, corner_name):
        self.pool = pool
        self.cell = cell
        self.netlist = netlist
        self.corner_name = corner_name
        self.corner = CORNERS[corner_name]
        self.vdd = self.corner["vdd"]
        self.info = C.CELLS[cell]
        self.kind = self.info["kind"]
        self.ports, self.subckt = spice.load_subckt(netlist, cell)
        self.canon = {p.upper(): p for p in self.ports}
        outs = C.outputs(cell)
        for o in outs:
            if o.upper() not in self.canon:
                raise spice.NetlistError(f"{netlist}: {cell} has no output port {o}")
        self.outputs = [self.canon[o.upper()] for o in outs]
        self.inputs = C.inputs_from_ports(cell, self.ports)
        # A flop with an asynchronous clear starts every transient from 0 V on every node
        # (uic: no operating point) with the clear asserted for CLEAR_INIT ns (released at
        # half of it), cut off before the bench's time 0. ngspice can fail to find the
        # operating point of jw_dfrbp_1 at the fast corner, -40 C, depending only on the
        # netlist's element order, even with the clear asserted; this way there is none to
        # find, and every bench starts from Q=0.  The recovery search alone starts from its
        # operating point (Deck from_op), the clear asserted: see CellChar.constraints.
        clr = self.info.get("clear_b")
        self.clear_pin = self.canon[clr.upper()] if clr else None
        self.clear_init = CLEAR_INIT if clr else 0.0
        self.nsims = 0
        self.ninst = 0
        self.cpu = 0.0                      # session CPU seconds of this cell's runs
        self.lock = threading.Lock()
        self.H0 = BENCH["half_period"]      # sequential cells: from probe()
        self.reltol = BENCH["reltol"]
        self.XR = 4.0                       # constraint search range +-, ns
        self.swin = BENCH["search_window"]
        self.models = spice.flat_corner_lib(
            self.corner["model"], os.path.join(pool.rundir, f"hv_{self.corner['model']}.lib"))

    # -- running
    def run(self, deck, tstop=None, H=None, quiet=False, save_all=False, retry=True):
        """Operating point: one deck with every instance.  Transient: one
        run per instance, spread over the pool's sessions (instances do not
        share time points, which keeps quiet copies from being re-evaluated
        at every step of busy ones); an instance stops at its own 'tend' if
        given.  A run that fails (e.g. "timestep too small" at a metastable
        point of a constraint search, or at its initial operating point) is
        run again with BENCH['retry_itl1'] operating-point iterations and, for
        a transient, the max step divided by each of BENCH['retry_step_div']
        in turn; if all fail, the characterization stops: a failed run is
        never read as a result (a search would take it for a pass or a fail of
        the cell)."""
        with self.lock:
            self.nsims += 1
            self.ninst += len(deck.insts)
        t = time.time()
        res = Result(self.vdd, deck.clear_lead(tstop))
        itl1 = BENCH["retry_itl1"]
        if tstop is None:
            job = self.pool.submit([deck.lines()] + ([deck.lines(itl1=itl1)] if retry else []))
            jobs = [(deck.insts, job, ["as given", f"itl1={itl1}"][:1 + retry])]
        else:
            jobs = []
            tmax = H / BENCH["tmax_div"]
            for ins in deck.insts:
                ts = ins.get("tend", tstop)
                attempts = [deck.lines(ts, tmax, only=ins["k"], save_all=save_all)] + [
                    deck.lines(ts, tmax / div, only=ins["k"], itl1=itl1, save_all=save_all)
                    for div in BENCH["retry_step_div"]]
                jobs.append(([ins], self.pool.submit(attempts, ts * 1e-9),
                             [f"max step {tmax:.4g} ns"] +
                             [f"max step {tmax / d:.4g} ns, itl1={itl1}"
                              for d in BENCH["retry_step_div"]]))
        for insts, job, tries in jobs:
            point = "; ".join(", ".join(f"{k}={v}" for k, v in ins.items()
                                        if k not in ("k", "waves", "loads"))
                              for ins in insts)
            where = f"{self.cell} [{self.corner_name}] {deck.title} ({point})"
            try:
                vecs, cpu, used = job.result()
            except spice.SpiceError as e:
                raise CharError(f"{where}: the simulation fails at {'; '.join(tries)}:"
                                f"\n{e}") from None
            if used:
                log(f"    {where}: failed at {tries[0]}, ran at {tries[used]}")
            res.add([ins["k"] for ins in insts], vecs)
            with self.lock:
                self.cpu += cpu
        if VERBOSE and not quiet:
            log(f"      {deck.title}: {len(deck.insts)} inst, {res.npts} pts, "
                f"{time.time() - t:.1f} s")
        return res

    def map(self, fn, items):
        """fn over items in threads (each blocks on its own pool runs)."""
        items = list(items)
        if len(items) <= 1:
            return [fn(x) for x in items]
        with cf.ThreadPoolExecutor(len(items)) as ex:
            return list(ex.map(fn, items))

    def with_settle(self, fn, *args):
        """Run a bench with a growing half period until all outputs settle and its
        measurements converge: the bench at PROBE_POINTS with half periods H and 2 H must
        agree within window_converged (specification section 5; 1 ps, energy_floor), since
        the polymorphic cells' internal nodes recover for tens of ns after an edge and the
        next edge's delay and energy depend on it.  Doublings are counted."""
        H = self.H0
        for _ in range(BENCH["window_doublings"]):
            try:
                a = fn(*args, H=H, points=PROBE_POINTS)
                b = fn(*args, H=2 * H, points=PROBE_POINTS)
                moved = window_moved(a, b)
                if not moved:
                    return fn(*args, H=H)
                why = f"{moved} moves from half period {H} to {2 * H} ns"
            except NotSettled as e:
                why = str(e)
            log(f"    [{self.corner_name}] {self.cell}: {why}; half period {H} -> {2 * H} ns")
            H *= 2
        raise RuntimeError(f"{self.cell}: measurements never settle "
                           f"({BENCH['window_doublings']} doublings of the half period)")

    # -- combinational arcs
    def sensitizing(self, pin, out, fixed=None, func=None):
        f = func or self.info["functions"][out]
        side = [p for p in self.inputs if p != pin and p not in (fixed or {})]
        vecs = []
        for bits in itertools.product([0, 1], repeat=len(side)):
            vals = dict(zip(side, bits))
            vals.update(fixed or {})
            f0 = C.eval_function(f, {**vals, pin: 0})
            f1 = C.eval_function(f, {**vals, pin: 1})
            if f0 != f1:
                vecs.append((vals, f1))
        return vecs

    def comb_arc(self, pin, out, vectors, H, points=None):
        """Pin pulses 0->1->0 for every (vector, slew, load); returns the arc.  points: only
        these (slew index, load index) pairs (the others stay NaN)."""
        d = Deck(self, f"arc {pin}->{out}")
        T1 = DM + 0.2
        T2 = T1 + H
        tstop = T2 + H
        for vi, (vals, f1) in enumerate(vectors):
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    if points is not None and (i, j) not in points:
                        continue
                    w = {p: v for p, v in vals.items()}
                    w[pin] = Wave(0).to(T1, self.vdd, s).to(T2, 0, s)
                    loads = {o: LOADS[0] for o in self.outputs}
                    loads[out] = c
                    d.add(w, loads, vi=vi, i=i, j=j, f1=f1)
        r = self.run(d, tstop, H)
        n = len(SLEWS)
        tab = {q: np.full((len(vectors), n, n), np.nan) for q in
               ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                "rise_power", "fall_power")}
        V = self.vdd
        for ins in d.insts:
            k, vi, i, j, f1 = ins["k"], ins["vi"], ins["i"], ins["j"], ins["f1"]
            c = ins["loads"][out]
            dm = SLEWS[i] * RAMP / 2
            for (ta, tb, val, tin) in ((T1 - dm, T2 - dm, f1, T1),
                                       (T2 - dm, tstop, 1 - f1, T2)):
                if not settled(r, k, out, tb - 0.01, val):
                    raise NotSettled(f"{pin}->{out} slew {SLEWS[i]} load {c}")
                e = edge(r, k, out, tin, bool(val), ta, tb)
                if e is None:
                    raise RuntimeError(f"{self.cell} {pin}->{out}: no output edge")
                istat = mean(r.T(k), r.i_vdd(k), tb - 0.1 * (tb - ta), tb)
                energy = integrate(r.T(k), r.i_vdd(k), ta, tb) * V - istat * V * (tb - ta) * 1e-9
                if val:
                    energy -= c * 1e-12 * V * V
                    tab["cell_rise"][vi, i, j], tab["rise_transition"][vi, i, j] = e
                    tab["rise_power"][vi, i, j] = energy * 1e12
                else:
                    tab["cell_fall"][vi, i, j], tab["fall_transition"][vi, i, j] = e
                    tab["fall_power"][vi, i, j] = energy * 1e12
        senses = {f1 for _, f1 in vectors}
        sense = ("non_unate" if len(senses) == 2 else
                 "positive_unate" if 1 in senses else "negative_unate")
        arc = dict(related=pin, pin=out, type="combinational", sense=sense)
        for q, a in tab.items():
            # worst over vectors (fmax: a point left out by with_settle's probe stays NaN)
            arc[q] = np.fmax.reduce(a, axis=0).tolist()
        return arc

    def leakage_op(self):
        """Combinational / tie leakage: every input state, its inputs held from a power-up
        from 0 V (uic) for BENCH['leak_powerup'] ns, whose node voltages at the end seed the
        state's operating point (solve_leakage): an operating point alone can settle a
        net that only leakage drives (a tie cell's gate node) on the wrong side."""
        d = Deck(self, "leakage state", uic=True)
        for bits in itertools.product([0, 1], repeat=len(self.inputs)):
            vals = dict(zip(self.inputs, bits))
            d.add(vals, {}, vals=vals)
        T = BENCH["leak_powerup"]
        r = self.run(d, T, T, save_all=True)
        return self.solve_leakage([(ins["vals"], self.state_nodes(r, ins["k"]),
                                    when_str(ins["vals"]), None) for ins in d.insts])

    @staticmethod
    def state_nodes(r, k):
        """Node voltages of copy k at the end of a transient, named as in a one-copy deck."""
        ns = {}
        for name, v in r.v[k][1].items():
            for pre, new in ((f"x{k}.", "x0."), (f"i{k}_", "i0_")):
                if name.startswith(pre) and "#" not in name:
                    ns[new + name[len(pre):]] = float(v[-1])
        return ns

    def solve_leakage(self, states):
        """Leakage per state (specification section 5 leakage_rule): static power drawn from
        VDD and from the inputs held at 1, from the DC operating point of the state, read
        where the current returns (the 0 V sources: VSS and the inputs at 0).  Each state is
        solved twice, the second with abstol and gmin 10x smaller, at the tolerances of
        BENCH['leak_tol'] in turn until the two agree within leakage_converged at a positive
        power, or both lie within leakage_floor (section 6) of 0, which is written as the
        solution (0 if below it): a tight tolerance can fail to converge where the looser one
        agrees, and a loose one stops Newton early on a net that only leakage drives (a tie
        cell's gate node: 20.8 pW at 1e-15 where the converged state draws 4e-16 pW); if
        none does, the characterization stops naming cell, corner and state.  The DC solve
        runs on the netlist with its resistors shorted (spice.short_resistors: they carry
        only leakage, and their 1 mOhm values otherwise quantize the solved supply current
        at ulp(VDD) / R, about 0.4 pA).  states: [(input values, nodeset, when, (output,
        value) the state must hold or None)]; the nodeset (the node voltages of the
        transient that wrote the state) seeds the operating point.  Returns [{when, power
        (nW), power_check (nW, the second solution), abstol}]."""
        V = self.vdd
        sub = spice.short_resistors(self.subckt)
        nodes = set()
        for line in sub.lower().split("\n"):
            t = line.split()
            if t and not t[0].startswith("."):
                nodes |= {x for x in t[1:] if "=" not in x}
        states = [(vals, {n: v for n, v in ns.items()
                          if n.startswith("i0_") or n[3:] in nodes}, when, hold)
                  for vals, ns, when, hold in states]
        tol_c = SPEC.number("leakage_converged") / 100
        floor = SPEC.number("leakage_floor") * 1e-12          # W, specification section 6
        levels = BENCH["leak_tol"]

        def solve(st, tol):
            vals, ns, when, hold = st
            d = Deck(self, f"leakage {when} tol {tol:g}", abstol=tol, gmin=tol, subckt=sub,
                     nodeset=ns, vss_source=True)
            d.add(vals, {}, vals=vals)
            try:
                r = self.run(d, quiet=True, retry=False)
            except CharError:
                return None                    # no operating point at this tolerance
            # read where the current returns, at the 0 V sources (VSS, the inputs at 0): by
            # KCL the current drawn from VDD and the inputs at 1, and it keeps its digits
            # there (a current read at VDD is a difference of voltages near VDD)
            p = V * float(r.i_vss(0)[0])
            for pin, b in vals.items():
                if not b:
                    p -= V * float(r.i_in(0, pin)[0])
            if hold and abs(float(r.node(0, hold[0])[0]) - hold[1] * V) > BENCH["settle"] * V:
                return None                    # left the stored state
            return p

        def one(st):
            where = f"{self.cell} [{self.corner_name}] leakage state {st[2]}"
            tried = []
            for tol in levels:
                p1 = solve(st, tol)
                p2 = solve(st, tol / 10) if p1 is not None else None
                tried.append(f"{tol:g}: " + ", ".join("no solution" if x is None else
                                                      f"{x * 1e12:.4g} pW" for x in (p1, p2)))
                if p1 is None or p2 is None or min(p1, p2) < -floor:
                    continue
                # a state whose static power is below what the model resolves (a tie cell,
                # whose gate node only the diode-connected device's own current drives, sits
                # at 0 V) is 0: both solutions within leakage_floor of each other and of 0
                if max(p1, p2) <= floor and abs(p1 - p2) <= floor:
                    return dict(when=st[2], power=max(p1, 0.0) * 1e9,
                                power_check=max(p2, 0.0) * 1e9, abstol=tol)
                if min(p1, p2) > 0 and abs(p1 - p2) <= tol_c * max(p1, p2):
                    return dict(when=st[2], power=p1 * 1e9, power_check=p2 * 1e9, abstol=tol)
            raise CharError(f"{where}: no two solutions with abstol and gmin 10x apart agree "
                            f"within {tol_c * 100:g} % at a positive power, nor within "
                            f"leakage_floor of 0 ({'; '.join(tried)})")

        return self.map(one, states)

    def pin_caps(self, H):
        """Input capacitances (specification section 5, pin_capacitance_rule): the charge the
        input source delivers over its ramp (0 to 100 % of the linear edge) / VDD, at
        capacitance_slew, every output at the first load index, with the other inputs (and,
        sequential, the stored value) in every state; rise and fall each the largest over the states.  A sequential state is written
        as for the leakage (capture the stored value, then the other inputs move to theirs);
        the pin then pulses away from its idle level and back (an active-low clear: 1 -> 0 ->
        1).  Returns {pin: {rise, fall}} in pF."""
        V = self.vdd
        s = SLEWS[BENCH["cap_slew_idx"]]
        dm = s * RAMP / 2
        sm = SLEWS[3]
        t0 = DM + 0.2
        loads = {o: LOADS[0] for o in self.outputs}
        seq = self.kind in ("flop", "latch")
        if seq:
            clk, dpin, clr, q, qn = self.seq_roles()
        d = Deck(self, "pin capacitance")
        for p in self.inputs:
            others = [x for x in self.inputs if x != p]
            for bits in itertools.product([0, 1], repeat=len(others) + seq):
                vals = dict(zip(others, bits))
                if not seq:
                    T1 = t0
                    w = dict(vals)
                    w[p] = Wave(0).to(T1, V, s).to(T1 + H, 0, s)
                    d.add(w, loads, pin=p, T1=T1, idle=0, tend=T1 + 2 * H)
                    continue
                qv = bits[-1]
                cv, dv, rv = vals.get(clk, 0), vals.get(dpin, 0), vals.get(clr, 1)
                if clr and rv == 0 and qv == 1:
                    continue                   # cleared: no stored 1
                if self.kind == "latch" and p == dpin and cv == 1 and qv == 1:
                    continue                   # transparent: Q follows D (from 0)
                # write qv (clock pulse, D = qv, clear released), then the other inputs
                w = {clk: Wave(0).to(t0, V, sm).to(t0 + H, 0, sm), dpin: Wave(V * qv)}
                if clr:
                    w[clr] = Wave(V)
                t = t0 + H + DM + 0.2
                if p != clk and cv:
                    w[clk].to(t, V, sm)
                t += H / 2
                if dv != qv:                   # the pin itself idles at 0
                    w[dpin].to(t, V * dv, sm)
                t += H / 2
                if clr and p != clr and rv == 0:
                    w[clr].to(t, 0, sm)
                T1 = t + H
                idle = 1 if p == clr else 0
                w[p].to(T1, V * (1 - idle), s).to(T1 + H, V * idle, s)
                d.add(w, loads, pin=p, T1=T1, idle=idle, tend=T1 + 2 * H)
        r = self.run(d, max(ins["tend"] for ins in d.insts), H)
        caps = {}
        for ins in d.insts:
            k, p, T1 = ins["k"], ins["pin"], ins["T1"]
            # over the ramp alone: the charge a slow output draws through the pin after its
            # driver has reached the rail does not load that driver's edge
            q1 = integrate(r.T(k), r.i_in(k, p), T1 - dm, T1 + dm)
            q2 = integrate(r.T(k), r.i_in(k, p), T1 + H - dm, T1 + H + dm)
            qr, qf = (q2, -q1) if ins["idle"] else (q1, -q2)
            c = caps.setdefault(p, dict(rise=-np.inf, fall=-np.inf))
            c["rise"] = max(c["rise"], qr / V * 1e12)
            c["fall"] = max(c["fall"], qf / V * 1e12)
        return {p: caps[p] for p in self.inputs}

    # -- sequential helpers
    def seq_roles(self):
        inf = self.info
        clk = self.canon[(inf.get("clk") or inf.get("enable")).upper()]
        dpin = self.canon[inf["d"].upper()]
        clr = self.canon[inf["clear_b"].upper()] if inf.get("clear_b") else None
        q = self.canon[inf["q"].upper()]
        qn = self.canon[inf["qn"].upper()] if inf.get("qn") else None
        return clk, dpin, clr, q, qn

    def clk_to_q(self, H, points=None):
        """CLK/GATE rising -> Q tables (flop and latch share the stimulus).

        edge 0: D=0 -> Q=0 (init); D rises in the low phase; edge 1: Q rises;
        D falls in the low phase; edge 2: Q falls; edge 3 (only the
        copies that give the clock-pin energy and capacitance): no change."""
        clk, dpin, clr, q, qn = self.seq_roles()
        V = self.vdd
        sD = SLEWS[3]
        t0 = DM + 0.2
        tc = [t0 + 2 * H * k for k in range(4)]
        d = Deck(self, "clk->q")
        outs = [o for o in (q, qn) if o]
        for o in outs:
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    if points is not None and (i, j) not in points:
                        continue
                    full = o == q and j == 0
                    w = Wave(0)
                    for t in tc[:4 if full else 3]:
                        w.to(t, V, s).to(t + H, 0, s)
                    dw = Wave(0).to(tc[0] + 1.5 * H, V, sD).to(tc[1] + 1.5 * H, 0, sD)
                    waves = {clk: w, dpin: dw}
                    if clr:
                        waves[clr] = 1
                    loads = {x: LOADS[0] for x in outs}
                    loads[o] = c
                    d.add(waves, loads, o=o, i=i, j=j, full=full,
                          tend=tc[3] + 2 * H if full else tc[2] + H)
        r = self.run(d, tc[3] + 2 * H, H)
        n = len(SLEWS)
        arcs = {}
        for o in outs:
            arcs[o] = {x: np.full((n, n), np.nan) for x in
                       ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                        "rise_power", "fall_power")}
        pin_power = dict(rise=[0.0] * n, fall=[0.0] * n)
        qv = {0: 0, 1: 1, 2: 0, 3: 0}           # Q after clock edge k
        for ins in d.insts:
            k, o, i, j = ins["k"], ins["o"], ins["i"], ins["j"]
            dm = SLEWS[i] * RAMP / 2
            for kk in range(4 if ins["full"] else 3):
                for x in outs:
                    val = qv[kk] if x == q else 1 - qv[kk]
                    if not settled(r, k, x, tc[kk] + H - dm - 0.01, val):
                        raise NotSettled(f"{clk}->{x} slew {SLEWS[i]} edge {kk}")

            def en(a, b):
                istat = mean(r.T(k), r.i_vdd(k), b - 0.1 * (b - a), b)
                return (integrate(r.T(k), r.i_vdd(k), a, b) - istat * (b - a) * 1e-9) * V

            for kk in (1, 2):
                val = qv[kk] if o == q else 1 - qv[kk]
                e = edge(r, k, o, tc[kk], bool(val), tc[kk] - dm, tc[kk] + H - dm)
                if e is None:
                    raise RuntimeError(f"{self.cell}: {clk}->{o} no edge")
                key = "rise" if val else "fall"
                arcs[o]["cell_" + key][i, j], arcs[o][key + "_transition"][i, j] = e
                if o == q:
                    energy = en(tc[kk] - dm, tc[kk] + H - dm)
                    rising_caps = sum(ins["loads"][x] for x in outs
                                      if (qv[kk] if x == q else 1 - qv[kk]) == 1)
                    energy -= rising_caps * 1e-12 * V * V
                    arcs[o][key + "_power"][i, j] = energy * 1e12    # J -> pJ
            if ins["full"]:
                pin_power["rise"][i] = en(tc[3] - dm, tc[3] + H - dm) * 1e12
                pin_power["fall"][i] = en(tc[3] + H - dm, tc[3] + 2 * H - dm) * 1e12
        # the clock-edge energy without output change is the clock pin's;
        # take it out of the clock->output arc energy (same slew)
        for key in ("rise_power", "fall_power"):
            arcs[q][key] -= np.array(pin_power["rise"])[:, None]
        out = []
        for o in outs:
            a = dict(related=clk, pin=o, type="rising_edge", sense="non_unate")
            for x, tab in arcs[o].items():
                if x.endswith("power") and o != q:
                    continue
                a[x] = tab.tolist()
            out.append(a)
        return out, dict(pin=clk, rise=pin_power["rise"], fall=pin_power["fall"])

    def clear_to_q(self, H, points=None):
        """RESET_B falling -> Q falls / Q_N rises; RESET_B rising (no output change) at tr + H.
        The copies of Q at the first load index (`full`) also give the pin's own energies
        (internal_power_rule): the rise at tr + H and a second fall at tr + 2 H with Q
        already 0 (no output change), which is taken out of the clear arc's energy."""
        clk, dpin, clr, q, qn = self.seq_roles()
        V = self.vdd
        sm = SLEWS[3]
        t0 = DM + 0.2
        tr = t0 + 2 * H
        tstop = tr + 2 * H
        d = Deck(self, "clear->q")
        outs = [o for o in (q, qn) if o]
        for o in outs:
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    if points is not None and (i, j) not in points:
                        continue
                    full = o == q and j == 0
                    cw = Wave(V).to(tr, 0, s).to(tr + H, V, s)
                    if full:
                        cw.to(tr + 2 * H, 0, s)
                    waves = {clk: Wave(0).to(t0, V, sm).to(t0 + H, 0, sm), dpin: 1, clr: cw}
                    loads = {x: LOADS[0] for x in outs}
                    loads[o] = c
                    d.add(waves, loads, o=o, i=i, j=j, full=full,
                          tend=tr + 3 * H if full else tstop)
        r = self.run(d, tr + 3 * H, H)
        n = len(SLEWS)
        tabs = {o: {} for o in outs}
        pin_power = dict(rise=[0.0] * n, fall=[0.0] * n)
        for o in outs:
            for x in ("cell", "transition", "power"):
                tabs[o][x] = np.full((n, n), np.nan)
        for ins in d.insts:
            k, o, i, j = ins["k"], ins["o"], ins["i"], ins["j"]
            dm = SLEWS[i] * RAMP / 2
            checks = [(tr - dm, 1), (tr + H - dm, 0), (tr + 2 * H - dm, 0)]
            if ins["full"]:
                checks.append((tr + 3 * H, 0))
            for x in outs:
                for tt, qval in checks:
                    val = qval if x == q else 1 - qval
                    if not settled(r, k, x, tt - 0.01, val):
                        raise NotSettled(f"{clr}->{x} slew {SLEWS[i]}")
            val = 0 if o == q else 1
            e = edge(r, k, o, tr, bool(val), tr - dm, tr + H - dm)
            if e is None:
                raise RuntimeError(f"{self.cell}: {clr}->{o} no edge")
            tabs[o]["cell"][i, j], tabs[o]["transition"][i, j] = e

            def en(a, b):
                istat = mean(r.T(k), r.i_vdd(k), b - 0.1 * (b - a), b)
                return (integrate(r.T(k), r.i_vdd(k), a, b) - istat * (b - a) * 1e-9) * V

            if o == q:
                rising = sum(ins["loads"][x] for x in outs if x != q)
                e_fall = en(tr - dm, tr + H - dm)
                tabs[o]["power"][i, j] = (e_fall - rising * 1e-12 * V * V) * 1e12
            if ins["full"]:
                pin_power["rise"][i] = en(tr + H - dm, tr + 2 * H - dm) * 1e12
                pin_power["fall"][i] = en(tr + 2 * H - dm, tr + 3 * H - dm) * 1e12
        # the clear edge's own energy (same slew, no output change) is the pin's
        tabs[q]["power"] -= np.array(pin_power["fall"])[:, None]
        out = []
        for o in outs:
            if o == q:
                a = dict(related=clr, pin=o, type="clear", sense="positive_unate",
                         cell_fall=tabs[o]["cell"].tolist(),
                         fall_transition=tabs[o]["transition"].tolist(),
                         fall_power=tabs[o]["power"].tolist())
            else:
                a = dict(related=clr, pin=o, type="preset", sense="negative_unate",
                         cell_rise=tabs[o]["cell"].tolist(),
                         rise_transition=tabs[o]["transition"].tolist())
            out.append(a)
        return out, dict(pin=clr, rise=pin_power["rise"], fall=pin_power["fall"])

    # -- constraint search
    def search(self, name, points, build, metric, lo, hi, ref_x, H, ref_key=None,
               from_op=False):
        """Per point, the smallest x that passes.  metric(res, inst, ref)
        is <= 0 for a pass and grows (up to inf) toward failure; pass(x) is
        assumed monotonic (fail below the threshold).  Bracketed search.
        Every search ends when the bracket is narrower than bisect_abs or
        bisect_rel of the value, after at most bisect_max steps.  The
        push-out criterion (setup, recovery, flop hold): bisection on pass /
        fail (the push-out grows slowly near the threshold, e.g. 0.85 ns of
        clock->Q per ns of later RESET_B release, which regula falsi on the
        metric does not resolve).  The glitch criterion (latch hold,
        removal): regula falsi (Illinois) while both ends are finite,
        bisection otherwise; its old 10 ps resolution was 3 % of jw_dfrbp_1's
        removal.
        build(deck, point, x, role) adds the instance for x; the reference
        (role 'ref', at x=ref_x) is metric(..., want_ref=True).  from_op: every deck
        starts from its operating point (Deck)."""
        out = {}
        refs = {}
        nev = 0

        def ev(p, x, role="cand", ref=None):
            nonlocal nev
            with self.lock:
                nev += 1
            d = Deck(self, f"{name} {p} x={x:.4f}",
                     self.reltol * BENCH["search_reltol_scale"], from_op=from_op)
            build(d, p, x, role)
            r = self.run(d, d.insts[0]["tend"], H, quiet=True)
            if role == "ref":
                return metric(r, d.insts[0], None, want_ref=True)
            return metric(r, d.insts[0], ref)

        t = time.time()
        # reference runs first (only the push-out criterion needs them)
        if metric == self.chk_pushout:
            first = {}
            for p in points:
                first.setdefault(ref_key(p) if ref_key else p, p)
            refs = dict(zip(first, self.map(lambda p: ev(p, ref_x, "ref"), first.values())))

        def chain(ps):
            """Points in order, each bracketed first around its predecessor's
            result (neighbouring slews give close thresholds)."""
            for p in ps:
                ref = refs.get(ref_key(p) if ref_key else p, 0.0)
                out[p] = threshold(p, ref, out.get(prev.get(p)))

        def threshold(p, ref, last):
            # first bracket: around the predecessor's result if any, grown 4x per step
            if last is not None:
                step = self.swin
                a, b = max(lo, last - step), min(hi, last + step)
            else:
                step = hi - lo
                a, b = lo, hi
            fa, fb = ev(p, a, ref=ref), ev(p, b, ref=ref)
            while fb > 0 and b < hi:
                step *= 4
                a, fa = b, fb
                b = min(hi, b + step)
                fb = ev(p, b, ref=ref)
            while fa <= 0 and a > lo:
                step *= 4
                b, fb = a, fa
                a = max(lo, a - step)
                fa = ev(p, a, ref=ref)
            grow = 0
            while fb > 0:
                if grow >= 2:
                    raise RuntimeError(f"{self.cell} {name} {p}: fails at x={b:.3f} ns")
                a, fa = b, fb
                b = b + 2 * (hi - lo)
                fb = ev(p, b, ref=ref)
                grow += 1
            if fa <= 0:
                return a                 # passes over the whole range
            n, side = 0, 0
            while b - a > max(BENCH["bisect_abs"], BENCH["bisect_rel"] * abs(b)):
                if n >= BENCH["bisect_max"]:
                    raise CharError(f"{self.cell} [{self.corner_name}] {name} {p}: "
                                    f"bracket [{a:.5f}, {b:.5f}] ns after {n} steps")
                n += 1
                if metric == self.chk_pushout:
                    x = 0.5 * (a + b)
                    if ev(p, x, ref=ref) > 0:
                        a = x
                    else:
                        b = x
                    continue
                w = b - a
                if np.isfinite(fa):
                    x = b - fb * (b - a) / (fb - fa)
                    x = min(max(x, a + 0.02 * w), b - 0.02 * w)
                else:
                    x = 0.5 * (a + b)
                fx = ev(p, x, ref=ref)
                if fx > 0:
                    a, fa = x, fx
                    if side == -1 and np.isfinite(fb):
                        fb *= 0.5
                    side = -1
                else:
                    b, fb = x, fx
                    if side == 1 and np.isfinite(fa):
                        fa *= 0.5
                    side = 1
            return b

        # table points (related slew, constrained slew, direction) form one
        # chain per related slew and direction, run side by side
        chains = {}
        for p in points:
            chains.setdefault((p[0], p[2]) if isinstance(p, tuple) else None, []).append(p)
        prev = {}
        for ps in chains.values():
            prev.update(zip(ps[1:], ps[:-1]))
        self.map(chain, list(chains.values()))
        out = {p: out[p] for p in points}
        if VERBOSE:
            log(f"      {name}: {len(points)} points, {nev} runs, {time.time() - t:.1f} s")
        return out

    def q_after(self, r, ins, t_from):
        """(t50 of the output change after t_from toward ins['expect'],
        settled at end?)"""
        o = ins["obs"]
        want = ins["expect"]
        t50 = cross(r.T(ins["k"]), r.node(ins["k"], o), 0.5 * self.vdd, bool(want), t_from)
        ok_end = settled(r, ins["k"], o, ins["tend"] - 0.01, want)
        return t50, ok_end

    def chk_pushout(self, r, ins, ref, want_ref=False):
        """delay - (1 + pushout) * reference delay; inf if never switching."""
        t50, ok = self.q_after(r, ins, ins["t_from"])
        if want_ref:
            if t50 is None or not ok:
                raise RuntimeError(f"{self.cell}: reference instance failed ({ins['point']})")
            return t50 - ins["t_ref"]
        if t50 is None or not ok:
            return np.inf
        return (t50 - ins["t_ref"]) - (1 + BENCH["pushout"]) * ref

    def chk_stay(self, r, ins, ref, want_ref=False):
        """largest excursion from the held value - glitch limit."""
        if want_ref:
            return 0.0
        k = ins["k"]
        v = r.node(k, ins["obs"])
        m = r.T(k) >= ins["t_from"]
        dev = float(np.max(np.abs(v[m] - ins["expect"] * self.vdd)))
        if not settled(r, k, ins["obs"], ins["tend"] - 0.01, ins["expect"]):
            return np.inf
        return dev - BENCH["glitch"] * self.vdd

    def chk_reach(self, r, ins, ref, want_ref=False):
        if want_ref:
            return 0.0
        t50, ok = self.q_after(r, ins, ins["t_from"])
        return -1.0 if (t50 is not None and ok) else np.inf

    def probe(self):
        """Time scale of a sequential cell: one copy, clock edge at the largest
        slew with the largest loads, very long half period.  Sets the half
        period of the benches (settling with margin), the constraint search
        range and resolution (relative to clock->Q)."""
        clk, dpin, clr, q, qn = self.seq_roles()
        V = self.vdd
        sm = SLEWS[3]
        Hp = 200.0
        t0 = DM + 0.2
        tc = t0 + 2 * Hp
        outs = [o for o in (q, qn) if o]
        d = Deck(self, "probe")
        for s, c in ((SLEWS[-1], LOADS[-1]), (sm, LOADS[0])):
            w = {clk: Wave(0).to(t0, V, sm).to(t0 + Hp, 0, sm).to(tc, V, s),
                 dpin: Wave(0).to(t0 + 1.5 * Hp, V, sm)}
            if clr:
                w[clr] = 1
            d.add(w, {o: c for o in outs}, tend=tc + Hp)
        r = self.run(d, tc + Hp, Hp)
        tset, tcq, tmin = 0.0, 0.0, 0.0
        for ins in d.insts:
            k = ins["k"]
            for o in outs:
                val = 1 if o == q else 0
                t, v = r.T(k), r.node(k, o)
                bad = np.nonzero((t >= tc - DM) &
                                 (np.abs(v - val * V) > BENCH["settle"] * V))[0]
                if len(bad) and t[bad[-1]] > tc + Hp - 1:
                    raise RuntimeError(f"{self.cell}: {o} does not settle in {Hp} ns")
                ts = (t[bad[-1]] - tc) if len(bad) else 0.0
                if k == 0:
                    tset = max(tset, ts)
                else:
                    tmin = max(tmin, ts)
                    e = cross(t, v, 0.5 * V, bool(val), tc - DM)
                    tcq = max(tcq, e - tc)
        self.H0 = max(BENCH["half_period"], 5.0 * np.ceil((1.5 * tset + 2 * DM) / 5.0))
        if tcq > BENCH["slow_cell_tcq"]:
            self.reltol = BENCH["reltol_slow"]
        self.Hi = max(2 * DM + 2.0, 1.5 * tmin + DM)
        self.Ht = 1.5 * tmin + 2 * DM + 1.0
        self.XR = max(4.0, 1.5 * tcq)
        self.Hs = BENCH["hold_settle"] * (self.XR + 3 * DM + 0.5)
        self.swin = max(BENCH["search_window"], 0.02 * tcq)
        log(f"    [{self.corner_name}] {self.cell}: clock->Q {tcq:.3f} ns, settles in "
            f"{tset:.2f} ns ({tmin:.2f} ns unloaded): half period {self.H0:g} ns, search +-{self.XR:.1f} ns, "
            f"reltol {self.reltol:g}")

    def constraints(self):
        """Setup/hold (recovery/removal) tables and minimum pulse widths.
        Hi: time for the initialising events to settle, Ht: observation time
        after the tested event (both from probe(), minimum load)."""
        Hi, Ht = self.Hi, self.Ht
        H = Ht
        clk, dpin, clr, q, qn = self.seq_roles()
        V = self.vdd
        sm = SLEWS[3]
        t0 = DM + 0.2
        latch = self.kind == "latch"
        cidx = BENCH["cons_idx"]
        pts = [(ri, ci, dr) for ri in cidx for ci in cidx for dr in (1, 0)]
        XR = self.XR
        out = []
        loads = {o: LOADS[0] for o in (q, qn) if o}
        ch = self

        def add(deck, p, x, role, waves, t_ref, t_from, expect, tend, obs=q):
            deck.add(waves, loads, point=p, x=x, role=role, t_ref=t_ref,
                     t_from=t_from, expect=expect, tend=tend, obs=obs)

        if not latch:
            # flop setup: D -> new at tc - x, CLK rises at tc
            def b_setup(deck, p, x, role):
                ri, ci, new = p
                sr, sc = SLEWS[ri], SLEWS[ci]
                old = 1 - new
                w = {clk: Wave(0).to(t0, V, sm).to(t0 + Hi, 0, sm)}
                tc = t0 + Hi + 2 * DM + max(x, 0) + 0.5
                w[clk].to(tc, V, sr)
                w[dpin] = Wave(V * old).to(tc - x, V * new, sc)
                if clr:
                    w[clr] = 1
                add(deck, p, x, role, w, tc, tc - DM, new, tc + max(-x, 0) + DM + Ht)

            # flop hold: D = v at the clock, changes to 1-v at tc + x
            def b_hold(deck, p, x, role):
                ri, ci, new = p         # new: the constrained transition
                sr, sc = SLEWS[ri], SLEWS[ci]
                cap_ = 1 - new          # value that must be captured
                w = {clk: Wave(0).to(t0, V, sm).to(t0 + Hi, 0, sm)}
                # Q starts at 1-cap_ (first pulse), D -> cap_ after it
                dw = Wave(V * (1 - cap_)).to(t0 + Hi + DM + 0.2, V * cap_, sm)
                tc = t0 + Hi + DM + 0.2 + self.Hs + max(-x, 0)
                w[clk].to(tc, V, sr)
                dw.to(tc + x, V * new, sc)
                w[dpin] = dw
                if clr:
                    w[clr] = 1
                add(deck, p, x, role, w, tc, tc - DM, cap_, tc + max(x, 0) + DM + Ht)

            # reference clock->Q: depends on the clock slew and the direction
            rkey = (lambda p: (p[0], p[2]))
            r = self.search("setup", pts, b_setup, self.chk_pushout, -XR, XR, XR, H, rkey)
            out.append(cons_entry("setup_rising", dpin, clk, r))
            r = self.search("hold", pts, b_hold, self.chk_pushout, -XR, XR, XR, H, rkey)
            out.append(cons_entry("hold_rising", dpin, clk, r))
            if clr:
                pr = [(ri, ci, 1) for ri in cidx for ci in cidx]

                # the tested release follows a clear held long enough to reach its DC
                # state (the deck starts from its operating point, the clear asserted), the
                # latest release of any history: a clear asserted for ns only, after a 1
                # was clocked in, leaves a node of the clear path off its DC value (at
                # -40 C for microseconds), and the start from 0 V on every node (uic) where
                # no operation leaves it (jw_dfrbp_1, 0.4 / 0.4 ns, recovery: fast -0.112
                # after 12 to 212 ns of clear, -0.084 from the operating point; typ -0.101
                # from 0 V, -0.130 after the history)
                def b_rec(deck, p, x, role):
                    ri, ci, _ = p
                    sr, sc = SLEWS[ri], SLEWS[ci]
                    tc = t0 + Hi + 2 * DM + max(x, 0) + 0.5
                    w = {clk: Wave(0).to(tc, V, sr), dpin: 1, clr: Wave(0).to(tc - x, V, sc)}
                    add(deck, p, x, role, w, tc, tc - DM, 1, tc + max(-x, 0) + DM + Ht)

                def b_rem(deck, p, x, role):
                    ri, ci, _ = p
                    sr, sc = SLEWS[ri], SLEWS[ci]
                    tc = t0 + 2 * DM + max(-x, 0) + 0.5 + Hi
                    w = {clk: Wave(0).to(tc, V, sr), dpin: 1,
                         clr: Wave(0).to(tc + x, V, sc)}
                    add(deck, p, x, role, w, tc, t0, 0, tc + max(x, 0) + DM + Ht)

                r = self.search("recovery", pr, b_rec, self.chk_pushout, -XR, XR, XR, H,
                                (lambda p: p[0]), from_op=True)
                out.append(cons_entry("recovery_rising", clr, clk, r))
                r = self.search("removal", pr, b_rem, self.chk_stay, -XR, XR, XR, H)
                out.append(cons_entry("removal_rising", clr, clk, r))
        else:
            # latch setup: GATE high, D -> new at tf - x, GATE falls at tf
            def b_lsetup(deck, p, x, role):
                ri, ci, new = p
                sr, sc = SLEWS[ri], SLEWS[ci]
                tD = t0 + Hi + DM
                tf = tD + x
                if tf - t0 < DM + 0.2:      # gate must first be high
                    tD += DM + 0.2 - (tf - t0)
                    tf = tD + x
                w = {clk: Wave(V).to(tf, 0, sr),
                     dpin: Wave(V * (1 - new)).to(tD, V * new, sc)}
                add(deck, p, x, role, w, tD, tD - DM, new, max(tD, tf) + DM + Ht)

            def b_lhold(deck, p, x, role):
                ri, ci, new = p
                sr, sc = SLEWS[ri], SLEWS[ci]
                tf = t0 + Hi + 2 * DM + max(-x, 0)
                w = {clk: Wave(V).to(tf, 0, sr),
                     dpin: Wave(V * (1 - new)).to(tf + x, V * new, sc)}
                add(deck, p, x, role, w, tf, t0 + Hi, 1 - new, tf + max(x, 0) + DM + Ht)

            # reference D->Q (transparent): depends on the D slew and direction
            r = self.search("setup", pts, b_lsetup, self.chk_pushout, -XR, XR, XR, H,
                            (lambda p: (p[1], p[2])))
            out.append(cons_entry("setup_falling", dpin, clk, r))
            r = self.search("hold", pts, b_lhold, self.chk_stay, -XR, XR, XR, H)
            out.append(cons_entry("hold_falling", dpin, clk, r))

        # minimum pulse widths (scalar, at the mpw slew)
        s = SLEWS[BENCH["mpw_slew_idx"]]
        dr = s * RAMP
        mpw = {}

        # a clock (enable) pulse for each value it stores, p: the width is the larger
        # (specification section 5, min_pulse_width_rule)
        def b_high(deck, p, x, role):
            # Q = 1-p first (pulse with D = 1-p), then D = p and a pulse of width x
            w = {clk: Wave(0).to(t0, V, sm).to(t0 + Hi, 0, sm),
                 dpin: Wave(V * (1 - p)).to(t0 + Hi + DM + 0.2, V * p, sm)}
            tp = t0 + Hi + DM + 0.2 + XR + 2 * DM
            w[clk].to(tp, V, s).to(tp + x, 0, s)
            if clr:
                w[clr] = 1
            add(deck, p, x, role, w, tp, tp - dr, p, tp + x + Ht)

        r = self.search("mpw_high", [1, 0], b_high, self.chk_reach, dr, 2 * XR, 2 * XR, H)
        mpw[clk] = dict(high=max(r.values()))
        if not latch:
            def b_low(deck, p, x, role):
                w = {clk: Wave(0).to(t0, V, sm), dpin: Wave(V * (1 - p))}
                # Q = 1-p at the first rising edge; D = p while CLK is high; low pulse x
                w[dpin].to(t0 + Hi / 2, V * p, sm)
                tp = t0 + Hi
                w[clk].to(tp, 0, s).to(tp + x, V, s)
                if clr:
                    w[clr] = 1
                add(deck, p, x, role, w, tp + x, tp + x - dr, p, tp + x + Ht)

            r = self.search("mpw_low", [1, 0], b_low, self.chk_reach, dr, 2 * XR, 2 * XR, H)
            mpw[clk]["low"] = max(r.values())
            if clr:
                # a clear pulse with the clock at each level p: the larger
                def b_clr(deck, p, x, role):
                    w = {clk: Wave(0).to(t0, V, sm).to(t0 + Hi, 0, sm), dpin: 1}
                    if p:
                        w[clk].to(t0 + 1.5 * Hi, V, sm)
                    tp = t0 + 2 * Hi
                    w[clr] = Wave(V).to(tp, 0, s).to(tp + x, V, s)
                    add(deck, p, x, role, w, tp, tp - dr, 0, tp + x + Ht)

                r = self.search("mpw_clear", [0, 1], b_clr, self.chk_reach, dr, 2 * XR,
                                2 * XR, H)
                mpw[clr] = dict(low=max(r.values()))
        return out, mpw

    def seq_leakage(self, H):
        """Leakage per input and stored state: a transient writes the state (capture Q, then
        move the inputs to their final values, as long again to settle), every node voltage at
        its end is the nodeset of the state's DC operating point (solve_leakage), which must
        hold the stored Q."""
        clk, dpin, clr, q, qn = self.seq_roles()
        V = self.vdd
        sm = SLEWS[3]
        t0 = DM + 0.2
        latch = self.kind == "latch"
        d = Deck(self, "leakage state")
        states = []
        for dv, cv, rv, qv in itertools.product([0, 1], [0, 1], [0, 1] if clr else [1],
                                                [0, 1]):
            if clr and rv == 0 and qv == 1:
                continue
            if latch and cv == 1 and qv != dv:
                continue
            states.append((dv, cv, rv, qv))
        for st in states:
            dv, cv, rv, qv = st
            # capture qv, then move inputs to their final values
            w = {clk: Wave(0).to(t0, V, sm).to(t0 + H, 0, sm),
                 dpin: Wave(V * qv)}
            t = t0 + H + DM + 0.2
            if cv:
                w[clk].to(t, V, sm)
                t += H / 2
            if dv != qv:
                w[dpin].to(t, V * dv, sm)
            if clr:
                w[clr] = Wave(V) if rv else Wave(V).to(t + H / 2, 0, sm)
            vals = {clk: cv, dpin: dv}
            if clr:
                vals[clr] = rv
            d.add(w, {}, vals=vals, qv=qv)
        tend = t0 + 4 * H
        r = self.run(d, tend, H, save_all=True)
        todo = []
        for ins in d.insts:
            k = ins["k"]
            when = when_str({**ins["vals"], q: ins["qv"]})
            if not settled(r, k, q, tend - 0.01, ins["qv"]):
                raise CharError(f"{self.cell} [{self.corner_name}] leakage state {when}: "
                                f"Q not written")
            todo.append((ins["vals"], self.state_nodes(r, k), when, (q, ins["qv"])))
        return self.solve_leakage(todo)

    # -- per kind
    def characterize(self):
        res = dict(cell=self.cell, kind=self.kind, corner=self.corner_name,
                   ports=self.ports, inputs=self.inputs, outputs=self.outputs,
                   pins={}, arcs=[], constraints=[], mpw={}, pin_power=[],
                   leakage=[])
        if self.kind == "phys":
            return res
        if self.kind == "tie":
            res["leakage"] = self.leakage_op()
            return res
        if self.kind == "comb":
            for out in self.outputs:
                for pin in self.inputs:
                    if pin not in C.function_pins(self.info["functions"][out]):
                        continue
                    vecs = self.sensitizing(pin, out)
                    res["arcs"].append(self.with_settle(self.comb_arc, pin, out, vecs))
            res["pins"] = self.pin_caps(self.H0)
            res["leakage"] = self.leakage_op()
            return res
        # sequential
        clk, dpin, clr, q, qn = self.seq_roles()
        self.probe()
        arcs, ppow = self.with_settle(self.clk_to_q)
        res["arcs"] += arcs
        res["pin_power"].append(ppow)
        if self.kind == "latch":
            # D -> Q while transparent
            for o, f in ((q, "D"), (qn, "!D")):
                if not o:
                    continue
                fixed = {clk: 1}
                vecs = self.sensitizing(dpin, o, fixed=fixed,
                                        func=f.replace("D", dpin))
                arc = self.with_settle(self.comb_arc, dpin, o, vecs)
                if o != q:
                    arc.pop("rise_power")
                    arc.pop("fall_power")
                res["arcs"].append(arc)
        if clr:
            arcs, ppow = self.with_settle(self.clear_to_q)
            res["arcs"] += arcs
            res["pin_power"].append(ppow)
        res["pins"] = self.pin_caps(self.H0)
        cons, mpw = self.constraints()
        res["constraints"] = cons
        res["mpw"] = mpw
        res["leakage"] = self.seq_leakage(self.H0)
        return res


def cons_entry(kind, pin, related, r):
    cidx = BENCH["cons_idx"]
    e = dict(type=kind, pin=pin, related=related)
    for dr, key in ((1, "rise"), (0, "fall")):
        if any(p[2] == dr for p in r):
            e[key] = [[r[(ri, ci, dr)] for ci in cidx] for ri in cidx]
    return e


def when_str(vals):
    return "&".join(p if v else "!" + p for p, v in vals.items())


# ------------------------------------------------------------- driver

def code_hash():
    """Source of the code that shapes the results; of cells.py everything but
    the CELLS table (a cell's own entry is in its key), so that adding or
    editing one cell does not invalidate the others."""
    h = hashlib.sha256()
    for f in CODE_FILES:
        with open(os.path.join(HERE, f)) as fh:
            src = fh.read()
        if f == "cells.py":
            src = "\n".join(ast.get_source_segment(src, n) for n in ast.parse(src).body
                            if not (isinstance(n, ast.Assign) and
                                    any(getattr(t, "id", None) == "CELLS" for t in n.targets)))
        h.update(src.encode())
    return h.hexdigest()


def cache_key(netlist, corner, cell):
    h = hashlib.sha256()
    with open(netlist, "rb") as f:
        h.update(f.read())
    h.update(json.dumps(dict(bench=BENCH, corner=CORNERS[corner], cell=cell,
                             info=C.CELLS[cell], code=code_hash(),
                             pdk=spice.HV_LIB), sort_keys=True).encode())
    return h.hexdigest()[:20]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", required=True,
                    help="comma list of " + ", ".join(sorted(CORNERS)))
    ap.add_argument("--netlist-dir", default=os.path.join(ROOT, "cells"))
    ap.add_argument("--ext", default=".cdl")
    ap.add_argument("--cells", default="", help="comma list (default: all)")
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "char"))
    ap.add_argument("--force", action="store_true", help="ignore the cache")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                    help="ngspice sessions (worker processes) shared by all corners")
    a = ap.parse_args(argv)

    corners = [c for c in a.corners.split(",") if c]
    for corner in corners:
        if corner not in CORNERS:
            sys.exit(f"characterize.py: unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    build = os.path.abspath(a.build)
    ndir = os.path.abspath(a.netlist_dir)
    cache = os.path.join(build, "cache")
    os.makedirs(cache, exist_ok=True)
    found = C.netlist_cells(ndir, a.ext)
    want = [c for c in a.cells.split(",") if c] or found
    todo = []
    for c in want:
        if c not in found:
            sys.exit(f"characterize.py: no netlist {ndir}/{c}{a.ext}")
        if c not in C.CELLS:
            log(f"WARNING: {c} not in char/cells.py, skipped")
            continue
        todo.append(c)
    log(f"{len(todo)} cells x {len(corners)} corners from {ndir} ({a.ext}), "
        f"{a.jobs} ngspice sessions")
    t_all = time.time()
    pool = None
    results = {corner: {} for corner in corners}

    def one(corner, n, c, cpath):
        t = time.time()
        ch = CellChar(pool, c, os.path.join(ndir, c + a.ext), corner)
        log(f"[{corner}] ({n}/{len(todo)}) {c}: characterizing ({ch.kind})")
        r = ch.characterize()
        dt = time.time() - t
        r["netlist"] = os.path.relpath(os.path.join(ndir, c + a.ext), ROOT)
        r["stats"] = dict(seconds=round(dt, 2), cpu_seconds=round(ch.cpu, 2),
                          sims=ch.nsims, instances=ch.ninst)
        log(f"[{corner}] ({n}/{len(todo)}) {c}: done in {dt:.1f} s, {ch.cpu:.0f} s of "
            f"session time ({ch.nsims} sims, {ch.ninst} cell instances)")
        tmp = cpath + ".tmp"
        with open(tmp, "w") as f:
            json.dump(r, f)
        os.replace(tmp, cpath)
        for old in os.listdir(cache):     # drop stale entries of this cell
            if old.startswith(f"{c}.{corner}.") and old != os.path.basename(cpath) \
                    and old.endswith(".json"):
                os.remove(os.path.join(cache, old))
        return r

    work = []
    for corner in corners:
        for n, c in enumerate(todo, 1):
            key = cache_key(os.path.join(ndir, c + a.ext), corner, c)
            cpath = os.path.join(cache, f"{c}.{corner}.{key}.json")
            if os.path.exists(cpath) and not a.force:
                with open(cpath) as f:
                    results[corner][c] = json.load(f)
                log(f"[{corner}] ({n}/{len(todo)}) {c}: cached")
            else:
                work.append((corner, n, c, cpath))
    if work:
        # every (corner, cell) in its own thread, all sharing the sessions;
        # the slow sequential cells start first so the short ones fill the gaps
        work.sort(key=lambda w: C.CELLS[w[2]]["kind"] not in ("flop", "latch"))
        pool = spice.Pool(os.path.join(build, "run"), a.jobs)
        for corner in corners:   # written once here, before the threads read them
            m = CORNERS[corner]["model"]
            spice.flat_corner_lib(m, os.path.join(pool.rundir, f"hv_{m}.lib"))
        with cf.ThreadPoolExecutor(len(work)) as ex:
            jobs = [(w[0], w[2], ex.submit(one, *w)) for w in work]
            try:
                cf.wait([job for *_, job in jobs], return_when=cf.FIRST_EXCEPTION)
            except BaseException:
                pool.close(cancel=True)
                raise
            failed = [job.exception() for *_, job in jobs if job.done() and job.exception()]
            if failed:
                # the queued runs are dropped, so the other cells' threads end at once
                pool.close(cancel=True)
                raise failed[0]
            for corner, c, job in jobs:
                results[corner][c] = job.result()
        pool.close()
    for corner in corners:
        out = dict(corner=corner, **CORNERS[corner], bench=BENCH,
                   netlist_dir=os.path.relpath(ndir, ROOT), ext=a.ext,
                   cells={c: results[corner][c] for c in todo})
        opath = os.path.join(build, f"{corner}.json")
        with open(opath + ".tmp", "w") as f:
            json.dump(out, f, indent=1)
        os.replace(opath + ".tmp", opath)
        log(f"[{corner}] wrote {os.path.relpath(opath, ROOT)}")
    log(f"characterize: {len(work)} cell x corner runs in {time.time() - t_all:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except CharError as e:
        sys.exit(f"characterize.py: {e}")
