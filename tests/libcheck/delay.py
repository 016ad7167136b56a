"""Every timing arc of a cell re-simulated: cell_rise, cell_fall, rise_transition and
fall_transition at the interior corners of its tables (checked_points), the output edge and
its direction
MEASURED from the input edge (so timing_type and timing_sense are checked, not assumed), and
the internal energy of every arc and of every clock and clear pin (specification section 5,
internal_power_rule).

Combinational arcs (and a latch's D->Q): a copy of the cell for every state of the other
inputs; the related pin rises, then falls.  The states in which the output follows give the
arc's sense; its tables hold the largest value over them (arc_state_rule).
Clock arcs (rising_edge): the clock rises three times: the first stores 0, the second a 1 set
in the low phase before it, the third a 0 again (asynchronous pins inactive); the output must
change at those rising edges and at no falling one.  Clear arcs: a stored 1 is cleared by the clear pin's falling edge; its
rising edge must change nothing.  Clock and clear pins: an edge that changes no output gives
the pin's passive energy (the states of internal_power_rule), which is subtracted from the
arcs of the same pin and edge.

One copy of the cell per arc point and state, each in a deck of its own on its own supply.
The window between edges doubles (a count of times) until every output has settled before
the next edge and until three windows in a row, each twice the last, repeat every
measurement within CONVERGED
(the polymorphic cells' internal nodes recover for tens of ns after an edge, and the next
edge's delay and energy depend on it).
"""

import itertools

import numpy as np

from common import S, Entry, Fact, Mismatch, SimError, crossing, integral, libparse, released, storage

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SETTLE = 0.02           # of VDD: an output has settled when this close to its rail
FIRST_WINDOW = 10.0     # ns between edges, doubled while an output has not settled
DOUBLINGS = 6           # at most FIRST_WINDOW x 2^6 = 640 ns
AGREEING = 3            # windows in a row whose measurements must agree
LEAD = 2.0              # ns before the first edge
ENERGY_FLOOR = S.number("energy_floor")     # pJ, specification section 6
STATIC_TAIL = 0.1       # last tenth of a window: the static current subtracted from energies


def checked_points(lib, group, ttype):
    """[(i, j, slew ns, load pF)] an arc is checked at: the interior corners of its tables
    (never a first or last index), where rise and fall differ most: a fast edge into a large
    load (the drive strengths) and a slow edge into a small one (the switching thresholds),
    so that a rise/fall pair exchanged moves the checked values by their whole difference.
    Combinational arcs both; clock and clear arcs (the storage cells' costly copies) the
    first, where their rise and fall differ most."""
    i1, i2 = lib.index(group, 1), lib.index(group, 2)
    if len(i1) < 3 or len(i2) < 3:
        raise ValueError(f"table {group.args[0]} has no interior point")
    ij = [(1, len(i2) - 2)]
    if ttype not in ("rising_edge", "falling_edge", "clear", "preset"):
        ij.append((len(i1) - 2, 1))
    return [(i, j, i1[i], i2[j]) for i, j in ij]


def delay_arcs(cell):
    """[(output pin group, timing group)] of every timing group with a delay table."""
    return [(p, t) for p in cell.sub("pin") if p.attrs.get("direction") == "output"
            for t in p.sub("timing") if any(t.one(k) for k in DELAY_TABLES)]


class Copy:
    """One copy of the cell in the deck: its sources, its loads and the edges to measure."""

    def __init__(self, tag, role):
        self.tag, self.role = tag, role
        self.sources = {}       # pin -> (v0, [(t50 ns, value)], slew)
        self.loads = {}         # output -> pF
        self.events = []        # (t50 ns, pin, rising) of the input edges to look at

    def node(self, pin):
        return f"{pin.lower()}_{self.tag}"


def deck_copies(bench, W, at=None):
    """The copies of every arc and pin of the cell for window W (ns), and what each measures.
    at(group) gives the (i, j, slew ns, load pF) every arc is measured at, instead of its
    checked_points."""
    lib, cell = bench.lib, bench.cell
    small = None
    copies = []
    st = storage(cell)
    for out, tg in delay_arcs(cell):
        g = next(tg.one(x) for x in DELAY_TABLES if tg.one(x))
        small = lib.index(g, 2)[0]
        ttype = tg.attrs.get("timing_type", "combinational")
        for point in ([at(g)] if at else checked_points(lib, g, ttype)):
            copies += arc_copies(bench, st, out, tg, ttype, point, W)
    # passive energy of clock and clear pins at every slew an arc or the pin's check uses
    if st:
        _, clock, data, asyncs = st
        for pin in passive_pins(cell):
            slews = {c.role["point"][2] for c in copies
                     if c.role.get("arc") and c.role["arc"][1].attrs.get("related_pin") == pin}
            for grp in pin_power_groups(cell, pin):
                for kind in ("rise_power", "fall_power"):
                    if grp.one(kind):
                        slews.add(lib.index(grp.one(kind), 1)[passive_index(lib, grp, kind)])
            for s in sorted(slews):
                copies.append(passive_copy(bench, st, pin, s, W))
    for n, c in enumerate(copies):
        c.tag = str(n)
        c.loads = {o: (small if v is None else v) for o, v in
                   {o: c.loads.get(o) for o in bench.outputs}.items()}
    return copies


def arc_copies(bench, st, out, tg, ttype, point, W):
    """The copies that measure one arc at one point: a clock or clear copy, or one copy for
    every state of the other inputs."""
    i, j, slew, load = point
    rel = tg.attrs.get("related_pin")
    base = dict(arc=(out.args[0], tg), point=point)
    if ttype in ("rising_edge", "falling_edge"):
        return [clock_copy(bench, st, rel, out.args[0], slew, load, W, base)]
    if ttype in ("clear", "preset"):
        return [clear_copy(bench, st, rel, out.args[0], slew, load, W, base)]
    others = [p for p in bench.inputs if p != rel]
    copies = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        c = Copy("", dict(base, state=dict(zip(others, bits))))
        for p, b in zip(others, bits):
            # a latch's enable held at 0 is first at 1, so that a value is stored
            first = 1 if st and p == st[1] else b
            c.sources[p] = (first, [(LEAD / 2, b)], 0.1)
        t1, t2 = LEAD + W, LEAD + 2 * W
        c.sources[rel] = (0, [(t1, 1), (t2, 0)], slew)
        c.events = [(t1, rel, True), (t2, rel, False)]
        c.loads = {o: (load if o == out.args[0] else None) for o in bench.outputs}
        copies.append(c)
    return copies


def passive_pins(cell):
    """Input pins with an internal_power group of their own (clock, enable, clear)."""
    return [p.args[0] for p in cell.sub("pin") if p.attrs.get("direction") == "input" and
            (p.sub("internal_power") or p.attrs.get("clock") == "true")]


def pin_power_groups(cell, pin):
    return cell.one("pin", pin).sub("internal_power")


def passive_index(lib, grp, kind):
    """The interior slew index of a pin's passive table that the check uses."""
    n = len(lib.index(grp.one(kind), 1))
    return n // 2


def clock_copy(bench, st, clock_pin, out, slew, load, W, base):
    """Clock rises at t1 (stores 0), t2 (stores 1), t3 (stores 0); data set in the low
    phases; the asynchronous pins held inactive (asserted during the lead where that gives
    the flop a known state before the first edge)."""
    _, clock, data, asyncs = st
    c = Copy("", dict(base, state={}))
    t1, t2, t3 = (LEAD + W * m for m in (1, 3, 5))
    c.sources[clock] = (0, [(t1, 1), (t1 + W, 0), (t2, 1), (t2 + W, 0), (t3, 1),
                            (t3 + W, 0)], slew)
    # the data changes early in a flop's low phase (its setup time is long: the polymorphic
    # flop's is several ns), half way through a latch's (its hold follows the falling edge)
    lag = (0.25 if st[0].kind == "ff" else 0.5) * W
    c.sources[data] = (0, [(t1 + W + lag, 1), (t2 + W + lag, 0)], 0.1)
    for p, v in released(bench.cell, st).items():
        c.sources[p] = (1 - v, [(LEAD / 2, v)], 0.1)
    c.events = [(t1 + W, clock, False), (t2, clock, True), (t2 + W, clock, False),
                (t3, clock, True), (t3 + W, clock, False)]
    c.loads = {out: load}
    c.role["expect"] = {t2: out, t3: out}        # rising clock edges that change the output
    return c


def clear_copy(bench, st, pin, out, slew, load, W, base):
    """A 1 is stored (data 1, one clock pulse), then `pin` is asserted at t2 and released
    at t3."""
    _, clock, data, asyncs = st
    idle = released(bench.cell, st)
    c = Copy("", dict(base, state={}))
    t1, t2, t3 = (LEAD + W * m for m in (1, 3, 4))
    c.sources[clock] = (0, [(t1, 1), (t1 + W, 0)], 0.1)
    c.sources[data] = (1, [], 0.1)
    for p, v in idle.items():
        # released during the lead at the data slew, whatever the slew under test
        edges = [(LEAD / 2, v, 0.1)] + ([(t2, 1 - v), (t3, v)] if p == pin else [])
        c.sources[p] = (1 - v, edges, slew if p == pin else 0.1)
    c.events = [(t2, pin, idle[pin] == 0), (t3, pin, idle[pin] == 1)]
    c.loads = {out: load}
    c.role["assert_rising"] = idle[pin] == 0
    c.role["expect"] = {t2: out}
    return c


def passive_copy(bench, st, pin, slew, W):
    """Edges of `pin` that change no output (specification section 5, internal_power_rule):
    a clock pulse with the data 0 and a stored 0, or the clear asserted and released with the
    data 1 on a stored 0."""
    _, clock, data, asyncs = st
    idle = released(bench.cell, st)
    c = Copy("", dict(arc=None, point=(None, None, slew, None), passive=pin, state={}))
    t1, t2, t3 = (LEAD + W * m for m in (1, 3, 4))
    c.sources[data] = (0, [], 0.1)
    if pin == clock:
        c.sources[clock] = (0, [(t1, 1), (t1 + W, 0), (t2, 1), (t3, 0)],
                            slew)
        c.events = [(t2, pin, True), (t3, pin, False)]
    else:
        # a 0 is stored, then the data goes to 1 in the low phase
        c.sources[clock] = (0, [(t1, 1), (t1 + W, 0)], 0.1)
        c.sources[data] = (0, [(t1 + 1.5 * W, 1)], 0.1)
    for p, v in idle.items():
        edges = [(LEAD / 2, v, 0.1)]
        if p == pin:
            edges += [(t2, 1 - v), (t3, v)]
            c.events = [(t2, pin, idle[pin] == 0), (t3, pin, idle[pin] == 1)]
        c.sources[p] = (1 - v, edges, slew if p == pin else 0.1)
    return c


def simulate(bench, copy, W):
    """(time ns, {probe: samples}) of one copy in a deck of its own: copies in one deck
    would share every time step that any copy's edges need."""
    lib, c = bench.lib, copy
    lines = bench.head(f"{c.role.get('passive') or c.role['arc'][0]} copy {c.tag}, "
                       f"window {W:g} ns")
    lines.append(f"vs{c.tag} vdd_{c.tag} 0 {lib.vdd:g}")
    for p, (v0, edges, slew) in c.sources.items():
        lines.append(f"v{c.tag}{p.lower()} {c.node(p)} 0 {lib.pwl(v0, edges, slew)}")
    for o, cl in c.loads.items():
        lines.append(f"c{c.tag}{o.lower()} {c.node(o)} 0 {cl * 1e3:.6g}f")
    lines.append(bench.instance(c.tag, {p: c.node(p) for p in bench.inputs + bench.outputs}))
    probes = [f"i(vs{c.tag})"] + [f"v({c.node(p)})" for p in c.sources] + \
        [f"v({c.node(o)})" for o in bench.outputs]
    tstop = max(t for t, _, _ in c.events) + W
    fastest = min(lib.ramp(s, True) for _, _, s in c.sources.values())
    # a flop with a clear starts from 0 V on every node with the clear asserted: its own
    # operating point can fail to converge (the two stable states), the clear sets one
    st = storage(bench.cell)
    t, cols = bench.tran(f"arcs_{W:g}_{c.tag}", lines, probes, tstop, W / 200,
                         tstep=fastest / 50, uic=bool(st and st[3]))
    return t * 1e9, cols


def settled(t, v, at, vdd):
    """Rail (0/1) that v sits at, within SETTLE, at time `at` (ns); None between rails."""
    x = float(np.interp(at, t, v))
    if x <= SETTLE * vdd:
        return 0
    if x >= (1 - SETTLE) * vdd:
        return 1
    return None


def observe(bench, t, cols, c, W):
    """[(event, {output: (before, after)})]: the rail of every output just before the input
    edge and at the end of its window; NotSettled when one sits between rails."""
    out = []
    vdd = bench.lib.vdd
    for t50, pin, rising in c.events:
        r = bench.lib.ramp(c.sources[pin][2], rising)
        rails = {}
        for o in bench.outputs:
            v = cols[f"v({c.node(o)})"]
            before = settled(t, v, t50 - r / 2 - 1e-3, vdd)
            after = settled(t, v, t50 - r / 2 + W - 1e-3, vdd)
            if before is None or after is None:
                raise NotSettled(f"{bench.name} copy {c.tag}: {o} has not settled "
                                 f"{W:g} ns after the {pin} edge at {t50:g} ns")
            rails[o] = (before, after)
        want = c.role.get("expect", {}).get(t50)
        if want and rails[want][0] == rails[want][1]:
            # a slow cell's setup or settling can outlast the window: a longer one tells
            raise NotSettled(f"{bench.name} copy {c.tag}: {want} did not change at the {pin} "
                             f"edge at {t50:g} ns in a window of {W:g} ns")
        out.append(((t50, pin, rising), rails))
    return out


class NotSettled(Exception):
    pass


def edge_times(lib, t, vin, vout, t50, in_rising, out_rising):
    """(delay ns, transition ns) of the output edge after the input edge at t50."""
    din, dout = ("rise" if in_rising else "fall"), ("rise" if out_rising else "fall")
    start = t50 - lib.ramp(3.0, True)
    ti = crossing(t, vin, lib.th_in[din] * lib.vdd, in_rising, start)
    to = crossing(t, vout, lib.th_out[dout] * lib.vdd, out_rising, start)
    lo, hi = lib.slew_lo[dout] * lib.vdd, lib.slew_hi[dout] * lib.vdd
    a = crossing(t, vout, lo if out_rising else hi, out_rising, start)
    b = crossing(t, vout, hi if out_rising else lo, out_rising, start)
    if None in (ti, to, a, b):
        return None
    return to - ti, (b - a) / lib.derate


def energy(bench, t, cols, c, t50, pin, rising, W):
    """Supply energy (pJ) of the window that starts with the input edge at t50, less the
    static current (the mean of the window's last tenth) over the window."""
    r = bench.lib.ramp(c.sources[pin][2], rising)
    a, b = t50 - r / 2, t50 - r / 2 + W
    i = -cols[f"i(vs{c.tag})"]             # current delivered by the copy's supply
    q = integral(t * 1e-9, i, a * 1e-9, b * 1e-9)
    tail = b - STATIC_TAIL * W
    static = integral(t * 1e-9, i, tail * 1e-9, b * 1e-9) / (STATIC_TAIL * W * 1e-9)
    return (q - static * (b - a) * 1e-9) * bench.lib.vdd * 1e12


def entries(bench):
    if not delay_arcs(bench.cell):
        return []
    return settle(bench)


def settle(bench, at=None, judge=None):
    """judge's entries (verdicts by default) of the first window in which every output
    settles and whose measurements a window twice as long repeats (CONVERGED): a slow
    cell's internal nodes can still move when the next edge comes."""
    W, last, seen = FIRST_WINDOW, None, []
    for _ in range(DOUBLINGS + 1):
        try:
            res = window(bench, W, at, judge or verdicts)
        except NotSettled as e:
            last, seen, W = e, [], 2 * W
            continue
        seen.append(res)
        # three windows in a row agree: two alone can sit on a plateau before a slow node
        # moves (jw_pnornand_1 at slow reads the same at 10 and 20 ns, 50 % more at 160 ns)
        if len(seen) >= AGREEING and all(converged(a, b) for a, b in
                                         zip(seen[-AGREEING:], seen[-AGREEING + 1:])):
            return res
        last, W = f"{bench.name}: measurements still move at a window of {W:g} ns", 2 * W
    raise SimError(f"{last} (after {DOUBLINGS} doublings of the window)")


def window(bench, W, at=None, judge=None):
    copies = deck_copies(bench, W, at)
    waves = {c.tag: simulate(bench, c, W) for c in copies}
    seen = {c.tag: observe(bench, *waves[c.tag], c, W) for c in copies}
    return (judge or verdicts)(bench, copies, seen, waves, W)


# two windows agree when every measurement moves by less than window_converged (specification
# section 5), or by less than 1 ps / energy_floor
CONVERGED = dict(rel=S.number("window_converged") / 100, ns=1e-3, pJ=ENERGY_FLOOR)


def converged(a, b):
    pairs = [(x, y) for x, y in zip(a, b) if isinstance(x, Entry)]
    return len(a) == len(b) and all(
        abs(x.sim - y.sim) <= max(CONVERGED["rel"] * abs(y.sim), CONVERGED[y.unit])
        for x, y in pairs)


def verdicts(bench, copies, seen, waves, W):
    lib, name, vdd = bench.lib, bench.name, bench.lib.vdd
    res = []
    # passive pin energies by (pin, slew, rising)
    passive = {}
    for c in copies:
        pin = c.role.get("passive")
        if not pin:
            continue
        for (t50, p, rising), rails in seen[c.tag]:
            if any(b != a for b, a in rails.values()):
                res.append(Mismatch(name, "internal_power", f"{p} {'rise' if rising else 'fall'}"
                                    f" on a stored 0 changed an output {rails}"))
                continue
            passive[(pin, c.role["point"][2], rising)] = energy(bench, *waves[c.tag], c, t50,
                                                                p, rising, W)
    for pin in passive_pins(bench.cell):
        for grp in pin_power_groups(bench.cell, pin):
            for kind in ("rise_power", "fall_power"):
                g = grp.one(kind)
                if g is None:
                    res.append(Mismatch(name, f"internal_power {kind}", f"{pin}: no table"))
                    continue
                ix = passive_index(lib, grp, kind)
                s = lib.index(g, 1)[ix]
                sim_e = passive[(pin, s, kind == "rise_power")]
                res.append(Entry(name, f"internal_power {kind}", f"{pin} (no output change) "
                                 f"[slew {s:g} ns]", libparse.table(g)[0][ix], sim_e, "pJ",
                                 ENERGY_FLOOR))
    # arcs
    by_arc = {}
    for c in copies:
        if c.role.get("arc"):
            by_arc.setdefault(id(c.role["arc"][1]), {}).setdefault(c.role["point"], []).append(c)
    for out, tg in delay_arcs(bench.cell):
        res += arc_verdicts(bench, out.args[0], tg, by_arc[id(tg)], seen, waves, passive, W)
    return res


def measure_arc(bench, out, tg, cs, seen, waves, passive, W):
    """What the copies of one arc show: ({table: largest value}, {table: (smallest value,
    edges measured)}, {rise_power / fall_power: largest energy}, {(input rising, output
    rising)}, [edges where the file's timing_type says none, or none where it says one])."""
    lib, name, vdd = bench.lib, bench.name, bench.lib.vdd
    rel = tg.attrs.get("related_pin")
    ttype = tg.attrs.get("timing_type", "combinational")
    slew = cs[0].role["point"][2]
    got = {}            # table -> largest measured value
    least = {}          # table -> (smallest measured value, edges measured)
    energy_of = {}      # rise_power / fall_power -> largest measured value
    senses = set()      # (input rising, output rising) pairs seen
    wrong_edge = []
    for c in cs:
        t, cols = waves[c.tag]
        for (t50, pin, rising), rails in seen[c.tag]:
            b, a = rails[out]
            if pin != rel:
                if b != a:
                    wrong_edge.append(f"{out} changed at the {pin} edge at {t50:g} ns")
                continue
            asserting = {"rising_edge": True, "falling_edge": False}.get(
                ttype, c.role.get("assert_rising"))
            if b == a:
                if asserting is not None and rising == asserting:
                    wrong_edge.append(f"{out} did not change at the {rel} "
                                      f"{'rise' if rising else 'fall'} at {t50:g} ns")
                continue
            if asserting is not None and rising != asserting:
                wrong_edge.append(f"{out} changed at the {rel} "
                                  f"{'rise' if rising else 'fall'} at {t50:g} ns")
            out_rising = a == 1
            senses.add((rising, out_rising))
            m = edge_times(lib, t, cols[f"v({c.node(rel)})"], cols[f"v({c.node(out)})"], t50,
                           rising, out_rising)
            if m is None:
                raise SimError(f"{name} copy {c.tag}: no clean {out} edge after the {rel} edge "
                               f"at {t50:g} ns")
            d = "rise" if out_rising else "fall"
            for tb, v in ((f"cell_{d}", m[0]), (f"{d}_transition", m[1])):
                got[tb] = max(got.get(tb, -np.inf), v)
                lo, n = least.get(tb, (np.inf, 0))
                least[tb] = (min(lo, v), n + 1)
            e = energy(bench, t, cols, c, t50, pin, rising, W)
            for o in bench.outputs:
                bo, ao = rails[o]
                if ao == 1 and bo == 0:
                    e -= c.loads[o] * vdd * vdd         # pF x V^2 = pJ
            if ttype in ("rising_edge", "clear", "preset"):
                e -= passive.get((rel, slew, rising), 0.0)
            energy_of[f"{d}_power"] = max(energy_of.get(f"{d}_power", -np.inf), e)
    return got, least, energy_of, senses, wrong_edge


def arc_verdicts(bench, out, tg, by_point, seen, waves, passive, W):
    """One arc's entries: its timing_type and timing_sense from the output edges of every
    point, its tables and energies at each point ({point: copies})."""
    name = bench.name
    rel = tg.attrs.get("related_pin")
    ttype = tg.attrs.get("timing_type", "combinational")
    measured = {pt: measure_arc(bench, out, tg, cs, seen, waves, passive, W)
                for pt, cs in by_point.items()}
    wrong_edge = [w for m in measured.values() for w in m[4]]
    senses = set().union(*(m[3] for m in measured.values()))
    res = [Mismatch(name, "timing_type", f"{rel}->{out} {ttype}: {w}") for w in wrong_edge]
    if not wrong_edge:
        res.append(Fact(name, "timing_type", f"{rel}->{out} {ttype}: output edges where it says"))
    res += sense_verdict(name, rel, out, tg, ttype, senses)
    for pt, (got, least, energy_of, _, _) in measured.items():
        res += point_verdicts(bench, out, tg, pt, got, least, energy_of)
    return res


def point_verdicts(bench, out, tg, point, got, least, energy_of):
    """An arc's delay, transition and energy entries at one checked point."""
    name, rel = bench.name, tg.attrs.get("related_pin")
    ttype = tg.attrs.get("timing_type", "combinational")
    i, j, slew, load = point
    where = f"{rel}->{out} [slew {slew:g} ns, load {load * 1e3:g} fF]"
    res = []
    for tb in DELAY_TABLES:
        g = tg.one(tb)
        if g is None:
            continue
        if tb not in got:
            res.append(Mismatch(name, tb, f"{where}: the output never makes this edge"))
            continue
        lo, n = least[tb]
        states = f" (largest of {n} edges, least {lo:.5g} ns)" if n > 1 else ""
        res.append(Entry(name, tb, where + states, libparse.table(g)[i][j], got[tb], "ns"))
    for tb in got:
        if tg.one(tb) is None:
            res.append(Mismatch(name, tb, f"{where}: measured {got[tb]:.4g} ns, no table"))
    res += power_verdicts(bench, out, rel, ttype, (i, j), where, energy_of)
    return res


def sense_verdict(name, rel, out, tg, ttype, senses):
    said = tg.attrs.get("timing_sense")
    if ttype in ("rising_edge", "falling_edge"):
        want = "non_unate"          # a clock edge makes either output edge
    elif senses and senses <= {(True, True), (False, False)}:
        want = "positive_unate"
    elif senses <= {(True, False), (False, True)} and senses:
        want = "negative_unate"
    else:
        want = "non_unate"
    if ttype in ("clear", "preset"):
        # Liberty: clear drives the output to 0, preset to 1
        to = {o for _, o in senses}
        if to != {ttype == "preset"}:
            return [Mismatch(name, "timing_type", f"{rel}->{out} is {ttype}, measured output "
                             f"{'rises' if True in to else 'falls'}")]
    return [Fact(name, "timing_sense", f"{rel}->{out}: file says {said or 'nothing'}, "
                 f"measured {want}", said in (None, want))]


def power_verdicts(bench, out, rel, ttype, ij, where, energy_of):
    """The output pin's internal_power group related to `rel`, at the arc's point."""
    name = bench.name
    pin = bench.cell.one("pin", out)
    grps = [g for g in pin.sub("internal_power") if g.attrs.get("related_pin") == rel]
    res = []
    for g in grps:
        for kind in ("rise_power", "fall_power"):
            tab = g.one(kind)
            if tab is None:
                continue
            if kind not in energy_of:
                zero = all(v == 0 for row in libparse.table(tab) for v in row)
                res.append(Fact(name, f"internal_power {kind}", f"{where}: the arc never makes "
                                f"this output edge, {'the table holds 0' if zero else 'the table is not 0'}",
                                zero))
                continue
            res.append(Entry(name, f"internal_power {kind}", where,
                             libparse.table(tab)[ij[0]][ij[1]], energy_of[kind], "pJ",
                             ENERGY_FLOOR))
    return res
