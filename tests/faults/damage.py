#!/usr/bin/env python3
"""Damage a cell's GDS the way a careless edit would (make faults).

usage: damage.py <in.gds> <cell> <out.gds> <kind> [args]
  space LAYER            a LAYER (Metal1 or GatPoly) edge moved towards its nearest neighbour
                         of another shape, to the rule (tech/sg13g2_hv.rules) minus 5 nm
  lone-contact NET       the only Cont of a gate (GatPoly island) of pin NET removed
  swap-labels A B        the pin labels A and B exchanged
  cut-inner              a 0.2 um gap cut across a Metal1 wire of an inner (unlabelled) net,
                         splitting it into two parts that both still reach devices
  float-diode-gate       the gate contacts of the threshold-drop transistor removed: the
                         long-channel (>= 3 um) diode-connected nmos whose gate is no supply
                         (MNG3 of the tamper cells; the first one found in jw_pdff_1)
Prints one line saying what was changed and where; exits 1 (writing nothing) when the cell
offers no place for that damage.  Layer numbers: the kit's map (libs.tech/klayout/tech/sg13g2.map).
"""
import os
import sys

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1_pin": (8, 2),
     "Metal1_text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0)}
RULE = {"Metal1": "metal1.space", "GatPoly": "gatpoly.space"}
MIN_WIDTH = {"Metal1": 160, "GatPoly": 130}     # a bump narrower than the width rule is not made
SHORT_BY = 5                                    # nm below the rule
CUT = 200                                       # nm gap of an inner-node cut (> Metal1 space)
LONG_GATE = 3000                                # nm: the threshold-drop devices are l = 3.40 um


def fail(msg):
    sys.exit("damage: %s" % msg)


def rule_nm(name):
    for line in open(os.path.join(ROOT, "tech", "sg13g2_hv.rules")):
        w = line.split()
        if w and w[0] == name:
            return int(round(float(w[1]) * 1000))
    fail("rule %s not in tech/sg13g2_hv.rules" % name)


class Cell:
    def __init__(self, path, name):
        self.ly = db.Layout()
        self.ly.read(path)
        self.top = self.ly.cell(name)
        if self.top is None:
            fail("%s has no cell %s" % (path, name))
        self.top.flatten(True)
        self.name = name

    def li(self, key):
        return self.ly.layer(*L[key])

    def region(self, key):
        return db.Region(self.top.shapes(self.li(key)))

    def write(self, path):
        opt = db.SaveLayoutOptions()
        opt.gds2_write_timestamps = False     # the same damage gives the same bytes (cache key)
        self.ly.write(path, opt)

    def netlist(self):
        """connectivity through diffusion (Activ minus GatPoly), GatPoly, Cont, Metal1, Via1,
        Metal2, named by the Metal1 labels; returns (l2n, {layer name: l2n layer})"""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, self.top, []))
        r = {k: l2n.make_polygon_layer(self.li(k), k) for k in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
        r["sd"] = r["Activ"] - r["GatPoly"]
        l2n.register(r["sd"], "sd")
        r["text"] = l2n.make_text_layer(self.li("Metal1_text"), "text")
        for k in ("sd", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
            l2n.connect(r[k])
        for a, b in (("sd", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                     ("Via1", "Metal2"), ("Metal1", "text")):
            l2n.connect(r[a], r[b])
        l2n.extract_netlist()
        return l2n, r


def inside(poly):
    """a point inside a Manhattan polygon: the centre of its first convex piece (a rectangle)"""
    return poly.decompose_convex()[0].bbox().center()


def probe(l2n, layer, poly):
    return l2n.probe_net(layer, inside(poly))


def bump(e1, e2, grow):
    """the box that moves edge e1 by grow towards its parallel neighbour e2, over their common
    stretch; None unless the edges are both horizontal or both vertical"""
    if e1.dy() == 0 and e2.dy() == 0:
        x0, x1 = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2)), min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
        s = 1 if e2.y1 > e1.y1 else -1
        return db.Box(x0, e1.y1, x1, e1.y1 + s * grow)
    if e1.dx() == 0 and e2.dx() == 0:
        y0, y1 = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2)), min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
        s = 1 if e2.x1 > e1.x1 else -1
        return db.Box(e1.x1, y0, e1.x1 + s * grow, y1)
    return None


def space(c, layer, short_by=SHORT_BY):
    """grow one edge of a shape towards its nearest neighbour to rule - short_by nm; the edge is
    the one a SHORT_BY damage takes, so that short_by 0 brings that same edge to the rule"""
    rule = rule_nm(RULE[layer])
    want = rule - SHORT_BY
    reg = c.region(layer).merged()
    avoid = c.region("Activ") if layer == "GatPoly" else db.Region()
    pairs = sorted(reg.space_check(rule + 400, False, db.Metrics.Projection).each(),
                   key=lambda ep: (ep.distance(), ep.first.p1.x, ep.first.p1.y))
    for ep in pairs:
        d = ep.distance()
        e1, e2 = ep.first, ep.second
        if d < rule or e1.dx() * e2.dy() - e1.dy() * e2.dx() != 0:
            continue
        grow = d - want
        box = bump(e1, e2, grow)
        if box is None:
            continue
        if min(box.width(), box.height()) < grow or max(box.width(), box.height()) < MIN_WIDTH[layer]:
            continue
        b = db.Region(box)
        if not avoid.interacting(b).is_empty() or reg.interacting(b).count() != 1:
            continue
        grow = d - (rule - short_by)
        if grow > 0:
            c.top.shapes(c.li(layer)).insert(bump(e1, e2, grow))
        return "%s edge at (%.3f, %.3f) moved %.3f um towards its neighbour: space %.3f um, rule %s %.3f um" % (
            layer, e1.p1.x / 1e3, e1.p1.y / 1e3, grow / 1e3, (rule - short_by) / 1e3, RULE[layer], rule / 1e3)
    fail("%s: no %s edge pair to narrow" % (c.name, layer))


def lone_contact(c, net):
    l2n, r = c.netlist()
    conts = c.region("Cont")
    for island in sorted(c.region("GatPoly").merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        on = conts.interacting(db.Region(island))
        if on.count() != 1 or probe(l2n, r["GatPoly"], island).name != net:
            continue
        box = next(on.each()).bbox()
        for s in list(c.top.shapes(c.li("Cont")).each()):
            if s.bbox() == box:
                c.top.shapes(c.li("Cont")).erase(s)
        return "removed the only Cont (%.3f, %.3f) of a gate of %s" % (box.center().x / 1e3, box.center().y / 1e3, net)
    fail("%s: no gate of %s with a single contact" % (c.name, net))


def swap_labels(c, a, b):
    found = set()
    shapes = c.top.shapes(c.li("Metal1_text"))
    for s in list(shapes.each()):
        if s.is_text() and s.text.string in (a, b):
            t = s.text
            found.add(t.string)
            s.text = db.Text(b if t.string == a else a, t.trans)
    if found != {a, b}:
        fail("%s: labels %s and %s not both found" % (c.name, a, b))
    return "labels %s and %s exchanged" % (a, b)


def contacted_nets(c):
    """number of nets that reach a Cont (a cut that splits a net adds one)"""
    l2n, r = c.netlist()
    circ = l2n.netlist().top_circuit()
    return sum(1 for n in circ.each_net() if not l2n.shapes_of_net(n, r["Cont"], True).is_empty())


def cut_inner(c):
    l2n, r = c.netlist()
    before = contacted_nets(c)
    m1 = c.li("Metal1")
    wires = sorted((s.bbox() for s in c.top.shapes(m1).each()), key=lambda b: (b.left, b.bottom))
    for w in wires:
        if probe(l2n, r["Metal1"], db.Polygon(w)).name or max(w.width(), w.height()) < 2 * CUT:
            continue
        cx, cy = w.center().x, w.center().y
        cut = (db.Box(cx - CUT // 2, w.bottom, cx + CUT // 2, w.top) if w.width() >= w.height()
               else db.Box(w.left, cy - CUT // 2, w.right, cy + CUT // 2))
        old = db.Region(c.top.shapes(m1))
        c.top.shapes(m1).clear()
        c.top.shapes(m1).insert(old - db.Region(cut))
        if contacted_nets(c) == before + 1:
            return "cut a %.2f um gap across the inner-net Metal1 wire at (%.3f, %.3f)" % (CUT / 1e3, cx / 1e3, cy / 1e3)
        c.top.shapes(m1).clear()
        c.top.shapes(m1).insert(old)
    fail("%s: no inner Metal1 wire whose cut splits its net" % c.name)


def float_diode_gate(c):
    l2n, r = c.netlist()
    nwell = c.region("NWell")
    gates = (c.region("Activ") & c.region("GatPoly")).merged()
    supplies = {"VDD", "VSS"}
    for g in sorted(gates.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        b = g.bbox()
        if b.width() < LONG_GATE or not nwell.interacting(db.Region(g)).is_empty():
            continue
        gate_net = probe(l2n, r["GatPoly"], g)
        if gate_net.name in supplies:
            continue
        sd = [probe(l2n, r["sd"], db.Polygon(db.Box(x, b.bottom + 1, x + 1, b.top - 1)))
              for x in (b.left - 2, b.right + 1)]
        if not any(n is not None and n.cluster_id == gate_net.cluster_id for n in sd):
            continue
        island = c.region("GatPoly").merged().interacting(db.Region(g))
        conts = c.region("Cont").interacting(island)
        for s in list(c.top.shapes(c.li("Cont")).each()):
            if not conts.interacting(db.Region(s.bbox())).is_empty():
                c.top.shapes(c.li("Cont")).erase(s)
        return "removed %d gate Cont(s) of the diode-connected nmos l=%.2f um at (%.3f, %.3f): its gate floats" % (
            conts.count(), b.width() / 1e3, b.center().x / 1e3, b.center().y / 1e3)
    fail("%s: no long diode-connected nmos" % c.name)


KINDS = {"space": (space, 1), "lone-contact": (lone_contact, 1), "swap-labels": (swap_labels, 2),
         "cut-inner": (cut_inner, 0), "float-diode-gate": (float_diode_gate, 0)}


def main():
    if len(sys.argv) < 5 or sys.argv[4] not in KINDS or len(sys.argv) != 5 + KINDS[sys.argv[4]][1]:
        sys.exit(__doc__)
    src, name, out, kind = sys.argv[1:5]
    c = Cell(src, name)
    what = KINDS[kind][0](c, *sys.argv[5:])
    c.write(out)
    print(what)


if __name__ == "__main__":
    main()
