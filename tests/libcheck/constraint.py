#!/usr/bin/env python3
"""Setup, hold, recovery, removal and minimum pulse widths of the storage cells, each found
again by a search of this module's own on the extracted netlist (specification section 5:
constraint_pushout, constraint_glitch, min_pulse_width_rule).

    python3 tests/libcheck/constraint.py --lib views/lib/<file>.lib [--cells CELL ...]
                                         [--settle-scale K] [-v]

Every constraint is a search over one offset x in which a larger x is easier: setup and
recovery x before the clock edge, hold and removal x after it, a pulse x wide.  A search
runs in rounds; a round is one deck holding one cell copy per candidate x (each copy on its
own supply node vdd_<tag>), judged pass or fail; the bracket between the largest failing
and the smallest passing x narrows every round until it is under RESOLUTION of the value or
under RESOLUTION_FLOOR, and the value is its middle.  Rounds are counted (ROUNDS), never
timed.  The decks depend on the cell, the corner and the table point alone, never on the
Liberty's values, so a damaged copy of a file re-simulates nothing.

Time scale.  A deck starts from the operating point with every input at its first value.
A flop's operating point may hold either bit: unless a clear or preset acts there, a clock
pulse writes the data input's first value, ending SETTLE before the deck's first edge (the
bench checks Q just before that edge).  A state the bench needs besides (a flop holding the
opposite of its D, a latch closed on a new D) is made by an input edge DATA_SETTLE before
the tested one: the polymorphic cells' internal nodes settle slowly (jw_pdff_1 hold_rising
rise_constraint at typ, 0.4 ns / 0.4 ns: -3.7 ns after 1 reference delay of data settle,
-9.4 ns after 2, -12.25 ns after 8 and after 16).
SETTLE, DATA_SETTLE and the lead before the first edge are multiples of the reference delay
plus the longest input ramp; the tail after the last edge and the max step are multiples of
the reference delay: the cell's slowest clock->Q (latch: D->Q) delay at the first slew
index, measured first in a probe deck whose data settle PROBE_SETTLE exceeds twice that
delay in every cell of the library (jw_pdff_1 slow: about 30 ns).  `--settle-scale 2`
doubles SETTLE, DATA_SETTLE and the lead: the values move by under 1 %.

Judging a copy (outputs loaded with the first load index of specification section 5):
  pushout  Q crosses its output threshold towards the new value at most constraint_pushout
           after the reference delay of the same family, measured in the same deck with
           the tested input long settled, and never crosses back; at the end Q is beyond
           function_low / function_high (specification section 6);
  glitch   Q stays within constraint_glitch of VDD of its held value from the first tested
           edge to the end;
  store    at the end Q is beyond function_low / function_high on the side of the value
           the pulse stores.
A minimum pulse width is the larger over the other data value (clock and enable pulses)
or the clock level (clear pulses)."""

import argparse
import concurrent.futures as cf
import math
import os
import resource
import sys
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

PUSHOUT = C.S.number("constraint_pushout") / 100
GLITCH = C.S.number("constraint_glitch") / 100
LOAD_PF = C.S.numbers("load_index")[0]
PULSE_SLEW = C.S.numbers("slew_index")[0]
FUNCTION_LOW, FUNCTION_HIGH = C.S.number("function_low"), C.S.number("function_high")

FIRST_COPIES = 3            # candidates of a search's first round (lo, middle, hi)
COPIES = 1                  # candidates of every later round: a copy costs the same CPU
                            # wherever it lies, and halving the bracket per copy is the least
ROUNDS = 16                 # most decks of one search, widening rounds included
RESOLUTION = 0.0025         # of the value: a search ends when its bracket is narrower (an
                            # eighth of the 2 % between a damage just past the limit and
                            # one just inside it: 11 % and 9 %, tests/cases/libcheck_damage.txt)
RESOLUTION_FLOOR = 0.001    # ns: ... or narrower than this, for values near zero
SETTLE_DELAYS = 1           # clock pulse writing the first bit, in reference delays
DATA_SETTLE_DELAYS = 8      # a changed input settling before the tested edge, same unit
LEAD_DELAYS = 0.5           # from the operating point to the first edge
TAIL_DELAYS = 1.2           # after the last edge
STEPS_PER_DELAY = 1         # max step = reference delay / this (edges set their own steps)
PROBE_SETTLE = 80.0         # ns, data settle and tail of the probe deck
PROBE_MAXSTEP = 0.5         # ns, max step of the probe deck (its edges set their own steps)

CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal")
SEARCHES_SIDE_BY_SIDE = 4   # searches of one cell at once (threads; each runs ngspice)


class SearchError(C.SimError):
    """A search that cannot conclude (no state to start from, no bracket): check_lib.py
    reports it as the cell's failure."""


# ------------------------------------------------------------------ what a cell stores
@dataclass
class Storage:
    """Pins and polarities of one ff or latch group."""
    kind: str           # "ff" or "latch"
    clock: str          # clock / enable pin
    active: int         # clock level that captures (ff: level after the capturing edge)
    data: str           # data pin
    out: str            # output pin whose function is the stored variable
    asyncs: dict        # async pin -> (level that acts, value it forces on out)


def plain_pin(expr, cell, what):
    """(pin, active level) of 'PIN' or '!PIN'; anything else is not a bench of this module."""
    e = expr.replace(" ", "")
    pin, level = (e[1:], 0) if e.startswith("!") else (e, 1)
    if not pin.isidentifier() or pin not in C.pins(cell, "input"):
        raise C.LibError(f"{cell.args[0]}: {what} '{expr}' is not one input pin or its "
                         "inverse")
    return pin, level


def storage_of(cell):
    st = C.storage(cell)
    if st is None:
        return None
    grp, clock_expr, data_expr, _ = st
    kind = "ff" if grp.kind == "ff" else "latch"
    clock, active = plain_pin(clock_expr, cell, "clocked_on" if kind == "ff" else "enable")
    data, level = plain_pin(data_expr, cell, "next_state" if kind == "ff" else "data_in")
    if level != 1:
        raise C.LibError(f"{cell.args[0]}: inverted data input '{data_expr}' is not benched")
    outs = [p.args[0] for p in cell.sub("pin")
            if p.attrs.get("direction") == "output" and p.attrs.get("function") == grp.args[0]]
    if not outs:
        raise C.LibError(f"{cell.args[0]}: no output pin with function '{grp.args[0]}'")
    asyncs = {}
    for key, forced in (("clear", 0), ("preset", 1)):
        if key in grp.attrs:
            pin, level = plain_pin(grp.attrs[key], cell, key)
            asyncs[pin] = (level, forced)
    return Storage(kind, clock, active, data, outs[0], asyncs)


# ------------------------------------------------------------------ stimulus families
@dataclass
class Family:
    """One search: a stimulus for every candidate x, and how a copy is judged.  Times are
    input-threshold crossings in ns relative to the tested edge."""
    tag: str                        # run folder stem
    rule: str                       # "pushout", "glitch" or "store"
    start: dict                     # input pin -> logic value at the operating point
    q0: int                         # out before the family's first edge
    q1: int                         # out after the tested edge (glitch: the held value)
    slew: dict                      # input pin -> table slew (ns)
    edges: Callable                 # x -> {pin: [(t, value)]}, tested edges (x None: none)
    prep: dict = field(default_factory=dict)   # {pin: [(t, value)]} before the tested ones
    origin: Callable = lambda x: 0.0           # x -> time a pushout delay counts from
    ref_x: object = None            # x of the pushout reference copy (None: no tested edge)
    lo: float = 0.0                 # first bracket
    hi: float = 0.0
    floor: float = -math.inf        # smallest x the stimulus can take


class Scale:
    """The cell's time scale: the probe's reference delay and what follows from it; the
    settle and the lead also cover the longest input ramp of the cell's benches."""

    def __init__(self, delay, ramp, settle_scale):
        self.delay = delay
        self.settle = (SETTLE_DELAYS * delay + ramp) * settle_scale
        self.data_settle = (DATA_SETTLE_DELAYS * delay + ramp) * settle_scale
        self.lead = (LEAD_DELAYS * delay + ramp) * settle_scale
        self.tail = TAIL_DELAYS * delay
        self.maxstep = delay / STEPS_PER_DELAY


def idle(st):
    """Every async pin at its resting level."""
    return {pin: 1 - level for pin, (level, _) in st.asyncs.items()}


def setup_family(st, v, rel, con, sc):
    """Data to v, x before the capturing (ff) or closing (latch) clock edge."""
    if st.kind == "ff":
        return Family(f"setup_{'rise' if v else 'fall'}", "pushout",
                      {st.clock: 1 - st.active, st.data: 1 - v, **idle(st)}, 1 - v, v,
                      {st.clock: rel, st.data: con},
                      lambda x: {st.data: [(-x, v)], st.clock: [(0.0, st.active)]},
                      ref_x=sc.data_settle, lo=-sc.delay, hi=sc.delay)
    return Family(f"setup_{'rise' if v else 'fall'}", "pushout",
                  {st.clock: st.active, st.data: 1 - v, **idle(st)}, 1 - v, v,
                  {st.clock: rel, st.data: con},
                  lambda x: {st.data: [(-x, v)], st.clock: [(0.0, 1 - st.active)]},
                  origin=lambda x: -x, ref_x=sc.data_settle, lo=-sc.delay, hi=sc.delay)


def hold_family(st, v, rel, con, sc):
    """Data to v, x after the clock edge that stores the opposite value."""
    held = 1 - v
    if st.kind == "ff":
        # the flop stores its first D: the held value enters DATA_SETTLE before
        return Family(f"hold_{'rise' if v else 'fall'}", "pushout",
                      {st.clock: 1 - st.active, st.data: v, **idle(st)}, v, held,
                      {st.clock: rel, st.data: con},
                      lambda x: {st.clock: [(0.0, st.active)],
                                 **({st.data: [(x, v)]} if x is not None else {})},
                      prep={st.data: [(-sc.data_settle, held)]},
                      lo=-sc.delay, hi=sc.delay, floor=-sc.data_settle / 2)
    return Family(f"hold_{'rise' if v else 'fall'}", "glitch",
                  {st.clock: st.active, st.data: held, **idle(st)}, held, held,
                  {st.clock: rel, st.data: con},
                  lambda x: {st.clock: [(0.0, 1 - st.active)], st.data: [(x, v)]},
                  lo=-sc.delay, hi=sc.delay)


def release_family(st, pin, rule, rel, con, sc):
    """Recovery (pushout, release x before the clock edge) or removal (glitch, release x
    after it) of an async pin, the data opposite of the value it forces."""
    level, forced = st.asyncs[pin]
    start = {st.clock: 1 - st.active, st.data: 1 - forced, **idle(st), pin: level}
    if rule == "pushout":
        return Family("recovery", "pushout", start, forced, 1 - forced,
                      {st.clock: rel, pin: con},
                      lambda x: {pin: [(-x, 1 - level)], st.clock: [(0.0, st.active)]},
                      ref_x=sc.data_settle, lo=-sc.delay, hi=sc.delay)
    return Family("removal", "glitch", start, forced, forced, {st.clock: rel, pin: con},
                  lambda x: {pin: [(x, 1 - level)], st.clock: [(0.0, st.active)]},
                  lo=-sc.delay, hi=sc.delay)


def pulse_families(st, pin, level, sc, lib):
    """The families of a pulse of `pin` at `level` (their worst is the minimum width), or
    a reason why specification section 5 defines no such pulse."""
    up, down = lib.ramp(PULSE_SLEW, True), lib.ramp(PULSE_SLEW, False)
    narrowest = (up + down) / 2
    slews = {p: PULSE_SLEW for p in (st.clock, st.data, *st.asyncs)}
    s, ds = sc.settle, sc.data_settle

    def pulse(w):
        return {pin: [(0.0, level), (w, 1 - level)]}

    fams = []
    name = f"pulse_{pin.lower()}_{'high' if level else 'low'}"
    if pin == st.clock and (st.kind == "ff" or level == st.active):
        for new in (0, 1):
            start = {st.clock: 1 - level, st.data: 1 - new, **idle(st)}
            prep = {st.data: [(-ds, new)]}
            if st.kind == "latch" or level != st.active:
                # the resting level (the one between pulses) comes SETTLE before the data
                start[st.clock] = level
                prep[st.clock] = [(-ds - s, 1 - level)]
            fams.append(Family(f"{name}_d{new}", "store", start, 1 - new, new, slews, pulse,
                               prep=prep, lo=narrowest, hi=sc.delay, floor=narrowest))
        return fams
    if pin in st.asyncs and level == st.asyncs[pin][0]:
        forced = st.asyncs[pin][1]
        clock_levels = (1 - st.active, st.active) if st.kind == "ff" else (1 - st.active,)
        for clk in clock_levels:
            prep = {st.clock: [(-s, clk)]} if clk == st.active else {}
            fams.append(Family(f"{name}_clk{clk}", "store",
                               {st.clock: 1 - st.active, st.data: 1 - forced, **idle(st)},
                               1 - forced, forced, slews, pulse, prep=prep,
                               lo=narrowest, hi=sc.delay, floor=narrowest))
        return fams
    return (f"specification section 5 defines no {'high' if level else 'low'} pulse of "
            f"{pin} in a {st.kind}")


# ------------------------------------------------------------------ one deck
def centre(lib, t, rising, slew):
    """Centre of a ramp whose input-threshold crossing is at t (lib.pwl centres ramps)."""
    d = "rise" if rising else "fall"
    shift = (0.5 - lib.th_in[d]) * lib.ramp(slew, rising)
    return t + shift if rising else t - shift


def run_deck(bench, st, fam, sc, copies, name):
    """Simulate copies [(tag, x)] of a family, each in a deck of its own; returns {tag:
    verdict dict}."""
    lib = bench.lib
    missing = [p for p in bench.inputs if p not in fam.start]
    if missing:
        raise SearchError(f"{bench.name}: the {fam.tag} bench gives input(s) "
                          f"{' '.join(missing)} no value")
    stim = {}
    for tag, x in copies:
        ev = {p: list(e) for p, e in fam.prep.items()}
        for p, e in fam.edges(x).items():
            ev.setdefault(p, []).extend(e)
        stim[tag] = ev
    first = min(t for ev in stim.values() for es in ev.values() for t, _ in es)
    if st.kind == "ff" and not forced(fam, st):
        # the operating point of a flop holds either bit: a clock pulse with the data at its
        # first value writes q0, SETTLE before the deck's first edge (the same in every copy)
        for ev in stim.values():
            ev.setdefault(st.clock, []).extend([(first - 2 * sc.settle, st.active),
                                                (first - sc.settle, 1 - st.active)])
    ramps = [(t, max(lib.ramp(fam.slew[p], r) for r in (True, False)) / 2)
             for ev in stim.values()
             for p, es in ev.items() for t, _ in es]
    t0 = sc.lead - min(t - r for t, r in ramps)
    tstop = t0 + max(t + r for t, r in ramps) + sc.tail
    decks, probes = [], []
    for tag, _ in copies:
        lines = bench.head(f"{fam.tag}, copy {tag}")
        nodes = {}
        for p in bench.inputs:
            node = f"{p.lower()}_{tag}"
            v, edges = fam.start[p], []
            for t, nv in sorted(stim[tag].get(p, [])):
                edges.append((t0 + centre(lib, t, nv > v, fam.slew[p]), nv))
                v = nv
            try:
                src = lib.pwl(fam.start[p], edges, fam.slew.get(p, PULSE_SLEW))
            except ValueError as e:
                raise SearchError(f"{bench.name} {fam.tag}: input {p} of copy {tag}: {e}")
            lines.append(f"v{node} {node} 0 {src}")
            nodes[p] = node
        for p in bench.outputs:
            nodes[p] = f"{p.lower()}_{tag}"
            lines.append(f"c{p.lower()}_{tag} {p.lower()}_{tag} 0 {LOAD_PF * 1e3:g}f")
        lines += [f"vdd_{tag} vdd_{tag} 0 {lib.vdd:g}", bench.instance(tag, nodes)]
        probes.append(f"v({st.out.lower()}_{tag})")
        decks.append(lines)
    # one copy per deck (copies in one deck share every time step any copy's edges need),
    # the decks side by side
    with cf.ThreadPoolExecutor(len(copies)) as ex:
        waves = list(ex.map(lambda k: bench.tran(f"{name}_{copies[k][0]}", decks[k],
                                                 [probes[k]], tstop, sc.maxstep),
                            range(len(copies))))
    out = {}
    for (tag, x), probe, (t, w) in zip(copies, probes, waves):
        tested = [tt for es in fam.edges(x).values() for tt, _ in es]
        watch = (t0 + min(tested) - max(r for _, r in ramps)) * 1e-9 if tested else 0.0
        before = (t0 + first - max(r for _, r in ramps)) * 1e-9
        out[tag] = judge(bench, fam, t, w[probe], before, watch,
                         t0 + (fam.origin(x) if x is not None else 0.0))
    return out


def forced(fam, st):
    """An async pin acts at the operating point of the family: it sets the stored bit."""
    return any(fam.start[p] == level for p, (level, _) in st.asyncs.items())


def rail(q, value, vdd):
    """q is a logic `value` by specification section 6."""
    return q >= FUNCTION_HIGH * vdd if value else q <= FUNCTION_LOW * vdd


def judge(bench, fam, t, q, before, watch, origin_ns):
    """{'settled': Q before the family's first edge as the bench needs, 'final': Q at the
    end is q1, 'delay': ns from origin to Q's threshold crossing towards q1 (None if it
    never crosses, or crosses back), 'glitch': largest distance from q1 after `watch`
    (V)}."""
    lib = bench.lib
    vdd, rising = lib.vdd, fam.q1 == 1
    level = lib.th_out["rise" if rising else "fall"] * vdd
    tc = C.crossing(t, q, level, rising, watch)
    if tc is not None and C.crossing(t, q, level, not rising, tc) is not None:
        tc = None
    after = q[t >= watch]
    return {"settled": bool(rail(np.interp(before, t, q), fam.q0, vdd)),
            "final": bool(rail(q[-1], fam.q1, vdd)),
            "delay": None if tc is None else tc * 1e9 - origin_ns,
            "glitch": float(np.max(np.abs(after - fam.q1 * vdd)))}


# ------------------------------------------------------------------ the search
def search(bench, st, fam, sc, name, log):
    """Smallest passing x of a family (middle of the final bracket), in ns: multisection
    on pass / fail, COPIES candidates spread evenly over the bracket each round (a margin
    metric would mislead: a recovery delay grows with the release almost linearly, a
    setup delay steeply only at the boundary).  While no candidate fails (or none
    passes), the bracket widens, doubling each round."""
    ref = None
    results = {}                    # x -> pass
    xs = list(np.linspace(fam.lo, fam.hi, FIRST_COPIES))
    width = fam.hi - fam.lo
    for rnd in range(1, ROUNDS + 1):
        copies = [(f"k{k}", float(x)) for k, x in enumerate(xs)]
        if fam.rule == "pushout" and ref is None:
            copies.append(("ref", fam.ref_x))
        verdicts = run_deck(bench, st, fam, sc, copies, f"{name}_r{rnd}")
        if not all(v["settled"] for v in verdicts.values()):
            raise SearchError(f"{bench.name} {fam.tag}: {st.out} is not {fam.q0} before the "
                              "first edge of the family, the state the bench starts from")
        if fam.rule == "pushout" and ref is None:
            r = verdicts.pop("ref")
            if r["delay"] is None or not r["final"]:
                raise SearchError(f"{bench.name} {fam.tag}: the reference copy (input long "
                                  f"settled) does not switch {st.out} to {fam.q1}")
            ref = r["delay"]
        for tag, x in copies:
            if tag in verdicts:
                results[x] = passes(fam, verdicts[tag], ref, bench.lib.vdd)
        fails = [x for x, ok in results.items() if not ok]
        f = max(fails) if fails else None
        above = [x for x, ok in results.items() if ok and (f is None or x > f)]
        p = min(above) if above else None
        if log:
            log(f"  {fam.tag} round {rnd}: " + " ".join(
                f"{x:.5g}{'+' if results[x] else '-'}" for x in sorted(xs)) +
                (f" (ref {ref:.4g} ns)" if ref is not None and rnd == 1 else ""))
        if f is not None and p is not None:
            target = max(RESOLUTION * abs(p + f) / 2, RESOLUTION_FLOOR)
            if p - f <= target:
                return (p + f) / 2
            xs = [f + (p - f) * k / (COPIES + 1) for k in range(1, COPIES + 1)]
        elif f is None:
            if p <= fam.floor + 1e-9:
                return p        # passes at the narrowest stimulus the bench can give
            width *= 2
            lo = max(p - width, fam.floor)
            xs = [lo + (p - lo) * k / COPIES for k in range(COPIES)]
        else:
            width *= 2
            xs = [f + width * k / COPIES for k in range(1, COPIES + 1)]
    raise SearchError(f"{bench.name} {fam.tag}: no bracket under the resolution after "
                      f"{ROUNDS} rounds")


def passes(fam, v, ref, vdd):
    """A copy meets the family's rule (ref: the family's reference delay, ns)."""
    if fam.rule == "pushout":
        return v["final"] and v["delay"] is not None and v["delay"] <= (1 + PUSHOUT) * ref
    if fam.rule == "glitch":
        return v["glitch"] <= GLITCH * vdd
    return v["final"]


# ------------------------------------------------------------------ the cell's time scale
def probe(bench, st):
    """Scale of the cell: its slowest clock->Q (latch: D->Q) delay at the first slew index,
    data settled PROBE_SETTLE before the clock."""
    fams = []
    for new in (0, 1):
        if st.kind == "ff":
            fam = Family(f"probe_{new}", "pushout",
                         {st.clock: 1 - st.active, st.data: 1 - new, **idle(st)}, 1 - new, new,
                         {st.clock: PULSE_SLEW, st.data: PULSE_SLEW},
                         lambda x, new=new: {st.data: [(-PROBE_SETTLE, new)],
                                             st.clock: [(0.0, st.active)]})
        else:
            fam = Family(f"probe_{new}", "pushout",
                         {st.clock: st.active, st.data: 1 - new, **idle(st)}, 1 - new, new,
                         {st.data: PULSE_SLEW}, lambda x, new=new: {st.data: [(0.0, new)]})
        fams.append(fam)
    fixed = Scale(PROBE_SETTLE, 0.0, 1.0)
    fixed.lead, fixed.tail, fixed.maxstep = 1.0, PROBE_SETTLE, PROBE_MAXSTEP
    delays = []
    for fam in fams:
        v = run_deck(bench, st, fam, fixed, [("p", None)], fam.tag)["p"]
        if not v["settled"] or v["delay"] is None or not v["final"]:
            raise SearchError(f"{bench.name}: the probe ({fam.tag}) does not switch "
                              f"{st.out} to {fam.q1}")
        delays.append(v["delay"])
    return max(delays)


# ------------------------------------------------------------------ the Liberty's entries
def clock_edge(st):
    """Timing-type edge word of the storage group: the ff's capturing edge, the latch's
    closing edge."""
    rising = st.active == 1 if st.kind == "ff" else st.active == 0
    return "rising" if rising else "falling"


def expected(st):
    """Every constraint entry the storage group calls for."""
    e = clock_edge(st)
    keys = {(st.data, f"{w}_{e} {t}") for w in ("setup", "hold")
            for t in ("rise_constraint", "fall_constraint")}
    for pin, (level, _) in st.asyncs.items():
        release = "rise_constraint" if level == 0 else "fall_constraint"
        keys |= {(pin, f"recovery_{e} {release}"), (pin, f"removal_{e} {release}"),
                 (pin, "min_pulse_width_" + ("high" if level else "low"))}
    keys.add((st.clock, "min_pulse_width_" + ("high" if st.active else "low")))
    if st.kind == "ff":
        keys.add((st.clock, "min_pulse_width_" + ("low" if st.active else "high")))
    return keys


def table_point(lib, tbl):
    """(related slew, constrained slew, value) at index 1 of both indices, or why not."""
    tpl = lib.lib.one("lu_table_template", tbl.args[0]) if tbl.args else None
    names = (tpl.attrs.get("variable_1"), tpl.attrs.get("variable_2")) if tpl else None
    if names != ("related_pin_transition", "constrained_pin_transition"):
        return (f"template {tbl.args[0] if tbl.args else '(none)'} has variables {names}, "
                "not (related_pin_transition, constrained_pin_transition)")
    try:
        rel, con = lib.index(tbl, 1)[1], lib.index(tbl, 2)[1]
        value = C.libparse.table(tbl)[1][1]
    except (IndexError, KeyError, ValueError) as e:
        return f"no value at index 1 of both indices ({type(e).__name__}: {e})"
    return rel, con, value


def constraint_family(st, pin, related, word, edge, v, rel, con, sc):
    """Family of one constraint table, or the reason the table contradicts the storage
    group."""
    if related != st.clock:
        return f"related_pin {related}, the {st.kind}'s clock is {st.clock}"
    if edge != clock_edge(st):
        return f"{word}_{edge} on a {st.kind} whose timing edge is {clock_edge(st)}"
    if word in ("setup", "hold"):
        if pin != st.data:
            return f"{word} of {pin}, the data pin is {st.data}"
        return (setup_family if word == "setup" else hold_family)(st, v, rel, con, sc)
    if pin not in st.asyncs:
        return f"{word} of {pin}, which is no clear or preset pin"
    if st.kind != "ff":
        raise SearchError(f"{pin}: {word} of a latch's async pin is not benched")
    level, _ = st.asyncs[pin]
    if v != 1 - level:
        return (f"{'rise' if v else 'fall'}_constraint of {pin}, which releases "
                f"{'rising' if level == 0 else 'falling'}")
    return release_family(st, pin, "pushout" if word == "recovery" else "glitch", rel, con,
                          sc)


def entries(bench, settle_scale=1.0, log=None):
    """Entry / Mismatch of every constraint group and minimum pulse width of the cell;
    [] for a combinational cell."""
    st = storage_of(bench.cell)
    if st is None:
        return []
    points = [table_point(bench.lib, tbl) for grp in bench.cell.sub("pin")
              for tg in grp.sub("timing") for tbl in tg.groups
              if tbl.kind.endswith("_constraint")]
    slews = [PULSE_SLEW] + [s for pt in points if not isinstance(pt, str) for s in pt[:2]]
    sc = Scale(probe(bench, st), bench.lib.ramp(max(slews), True), settle_scale)
    if log:
        log(f"{bench.name}: reference delay {sc.delay:.4g} ns, settle {sc.settle:.4g} ns, "
            f"data settle {sc.data_settle:.4g} ns, "
            f"max step {sc.maxstep:.3g} ns")
    suffix = "" if settle_scale == 1 else f"_s{settle_scale:g}"
    out, seen = [], set()
    found = []      # (index in out, kind, what, Liberty value, [(family, run name)])
    for grp in bench.cell.sub("pin"):
        pin = grp.args[0]
        for tg in grp.sub("timing"):
            tt = tg.attrs.get("timing_type", "")
            word, _, edge = tt.partition("_")
            if word not in CONSTRAINT_TYPES:
                continue
            related = tg.attrs.get("related_pin", "")
            for table in ("rise_constraint", "fall_constraint"):
                tbl = tg.one(table)
                if tbl is None:
                    continue
                kind = f"{tt} {table}"
                seen.add((pin, kind))
                point = table_point(bench.lib, tbl)
                if isinstance(point, str):
                    out.append(C.Mismatch(bench.name, kind, f"{pin} vs {related}: {point}"))
                    continue
                rel, con, value = point
                what = f"{pin} vs {related} [related {rel:g} ns, constrained {con:g} ns]"
                fam = constraint_family(st, pin, related, word, edge,
                                        int(table.startswith("rise")), rel, con, sc)
                if isinstance(fam, str):
                    out.append(C.Mismatch(bench.name, kind, f"{what}: {fam}"))
                    continue
                out.append(None)
                found.append((len(out) - 1, kind, what, value,
                              [(fam, f"{fam.tag}_{rel:g}_{con:g}{suffix}")]))
        for attr in ("min_pulse_width_high", "min_pulse_width_low"):
            if attr not in grp.attrs:
                continue
            seen.add((pin, attr))
            level = int(attr.endswith("high"))
            try:
                value = float(grp.attrs[attr])
            except ValueError:
                raise C.LibError(f"{bench.lib.path}: {bench.name} pin {pin}: {attr} "
                                 f"'{grp.attrs[attr]}' is not a number") from None
            what = f"{pin} {'high' if level else 'low'} pulse [slew {PULSE_SLEW:g} ns]"
            fams = pulse_families(st, pin, level, sc, bench.lib)
            if isinstance(fams, str):
                out.append(C.Mismatch(bench.name, attr, f"{what}: {fams}"))
                continue
            out.append(None)
            found.append((len(out) - 1, attr, what, value,
                          [(f, f"{f.tag}{suffix}") for f in fams]))
    # the searches of a cell side by side: each is a chain of rounds
    runs = [(k, fam, name) for k, (_, _, _, _, fams) in enumerate(found) for fam, name in fams]
    with cf.ThreadPoolExecutor(SEARCHES_SIDE_BY_SIDE) as ex:
        got = list(ex.map(lambda r: search(bench, st, r[1], sc, r[2], log), runs))
    for k, (at, kind, what, value, _) in enumerate(found):
        # a pulse width is the larger over its families
        sim = max(g for (j, _, _), g in zip(runs, got) if j == k)
        out[at] = C.Entry(bench.name, kind, what, value, sim, "ns")
    for pin, kind in sorted(expected(st) - seen):
        out.append(C.Mismatch(bench.name, kind, f"{pin}: no such entry, which the "
                              f"{st.kind} group calls for (specification section 5)"))
    return out


# ------------------------------------------------------------------ alone on one file
def cpu_seconds():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True, help="Liberty file")
    ap.add_argument("--cells", nargs="+", help="cells (default: every storage cell)")
    ap.add_argument("--settle-scale", type=float, default=1.0,
                    help="multiply the settle before tested edges (evidence: 2)")
    ap.add_argument("--netlists", default=os.path.join(C.ROOT, "build", "extract"))
    ap.add_argument("--out", help="run folders (default build/check_lib/constraint/<corner>)")
    ap.add_argument("-v", "--verbose", action="store_true", help="print every search round")
    args = ap.parse_args()
    log = (lambda m: print(m, file=sys.stderr, flush=True)) if args.verbose else None
    rows = []
    try:
        lib = C.Library(args.lib)
        cells = {c.args[0]: c for c in lib.cells()}
        names = args.cells or [n for n, c in cells.items() if C.storage(c) is not None]
        unknown = [n for n in names if n not in cells]
        if unknown:
            raise C.LibError(f"{args.lib}: no cell {' '.join(unknown)}")
        out = args.out or os.path.join(C.ROOT, "build", "check_lib", "constraint", lib.corner)
        for name in names:
            before = cpu_seconds()
            found = entries(C.Bench(lib, cells[name], args.netlists, out), args.settle_scale,
                            log)
            rows.append((name, found, cpu_seconds() - before))
    except (C.LibError, C.SimError, SearchError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"error: {e.filename}: {e.strerror}", file=sys.stderr)
        return 1
    bad = 0
    for name, found, cpu in rows:
        for e in found:
            bad += not e.ok()
            print(("ok   " if e.ok() else "FAIL ") + e.text())
        print(f"# {name}: {len(found)} entries, {cpu:.1f} CPU s of ngspice")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
