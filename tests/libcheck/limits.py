"""max_capacitance and max_transition of every output against the specification's
max_capacitance_rule (section 5): the largest load, up to the last load index, at which every
arc of the output keeps its rise and fall transition at or below max_transition.

Re-simulated with the delay bench's copies (delay.py), every arc of the cell at the largest
slew index (where output transitions are largest), at the load indices from the last one
down until the worst transition of every output is at or below max_transition; the load at
which it equals max_transition is interpolated linearly between the last two (the rule's own
reading), or is the last load index when that one already keeps it."""

from common import Entry, Fact
import delay


def entries(bench):
    lib, cell = bench.lib, bench.cell
    arcs = delay.delay_arcs(cell)
    outs = sorted({o.args[0] for o, _ in arcs})
    if not outs:
        return []
    g = next(tg.one(x) for _, tg in arcs for x in delay.DELAY_TABLES if tg.one(x))
    slews, loads = lib.index(g, 1), lib.index(g, 2)
    limit = float(lib.lib.attrs.get("default_max_transition", slews[-1]))
    res = []
    worst = {}          # output -> [(load, worst transition)] from the last load down
    todo = set(outs)
    for load in reversed(loads):
        tr = transitions(bench, slews[-1], load)
        for o in list(todo):
            worst.setdefault(o, []).append((load, tr[o]))
            if tr[o] <= limit:
                todo.discard(o)
        if not todo:
            break
    for o in outs:
        pin = cell.one("pin", o)
        said = pin.attrs.get("max_transition")
        if said is not None:
            res.append(Fact(bench.name, "max_transition", f"{o}: {said} ns, the specification's "
                            f"{limit:g} ns", abs(float(said) - limit) < 1e-9))
        pts = worst[o]
        if "max_capacitance" not in pin.attrs:
            res.append(Fact(bench.name, "max_capacitance", f"{o}: none stated", False))
            continue
        stated = float(pin.attrs["max_capacitance"])
        (c1, t1) = pts[-1]
        if len(pts) == 1 and t1 <= limit:
            sim, how = c1, f"the last load index keeps {t1:.4g} ns"
        elif t1 > limit:
            res.append(Fact(bench.name, "max_capacitance", f"{o}: the worst transition is "
                            f"{t1:.4g} ns even at the first load index {c1:g} pF, above "
                            f"{limit:g} ns", False))
            continue
        else:
            (c2, t2) = pts[-2]
            sim = c1 + (limit - t1) * (c2 - c1) / (t2 - t1)
            how = f"{t1:.4g} ns at {c1 * 1e3:g} fF, {t2:.4g} ns at {c2 * 1e3:g} fF"
        res.append(Entry(bench.name, "max_capacitance", f"{o} [slew {slews[-1]:g} ns, "
                         f"transitions <= {limit:g} ns: {how}]", stated, sim, "pF"))
    return res


def transitions(bench, slew, load):
    """{output: worst rise or fall transition (ns) over every arc} at (slew, load)."""
    def at(group):
        return None, None, slew, load

    def judge(bench, copies, seen, waves, W):
        worst = {}
        for out, tg in delay.delay_arcs(bench.cell):
            cs = [c for c in copies if c.role.get("arc") and c.role["arc"][1] is tg]
            got, _, _, _, _ = delay.measure_arc(bench, out.args[0], tg, cs, seen, waves, {}, W)
            for k in ("rise_transition", "fall_transition"):
                if k in got:
                    worst[out.args[0]] = max(worst.get(out.args[0], 0.0), got[k])
        return [Entry(bench.name, "transition", o, 0.0, v, "ns") for o, v in sorted(worst.items())]

    return {e.what: e.sim for e in delay.settle(bench, at, judge)}
