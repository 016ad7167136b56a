#!/usr/bin/env python3
"""check_lef.py <lef> [--gds-dir build/gds]: does a LEF describe the built layouts?

For every MACRO of the LEF, against <gds-dir>/<macro>.gds:
  * SIZE equals the cell boundary (prBoundary 189/0, from the origin);
  * the pin names equal the GDS labels (Metal1 text 8/25);
  * every pin's shapes equal the GDS Metal1 of the net its label names (nets joined through
    Metal1, Via1 and Metal2, and through Cont and GatPoly: the poly bridges that carry nets
    under the middle rail of a double-height cell); a signal pin's shapes also equal the GDS pin layer (8/2) of
    that net, and a power pin's shapes cover its pin-layer rail;
  * OBS Metal1 equals the GDS Metal1 of the nets that are not pins, OBS Metal2 all Metal2;
  * every signal pin has at least min_access_points (specification section 6; docs/template.md
    "Pin access") access points: Metal1 grid nodes
    (x = 0.48 k, y = 0.21 + 0.42 j) covered by the pin's shapes, with no Metal2 on that column
    at the node or one track above or below.
Every disagreement is printed with the LEF file and line; exit 1 if there is any, 0 otherwise.
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MIN_ACCESS = int(spec.load().number("min_access_points"))
DBU = 0.001
# the kit's layer map (libs.tech/klayout/tech/sg13g2.map)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, PR_BOUNDARY = (19, 0), (10, 0), (189, 0)
GATPOLY, CONT = (5, 0), (6, 0)
PITCH_X, PITCH_Y, TRACK_Y0 = 480, 420, 210      # gen/src/template.rs
POWER = ("VDD", "VSS")


class Macro:
    def __init__(self, name, line):
        self.name, self.line = name, line
        self.size = None            # (w, h) in nm, line
        self.pins = {}              # name -> {"line": n, "layers": {layer: [(polygon, line)]}}
        self.obs = {}               # layer -> [(polygon, line)]
        self.obs_line = line


def nm(tok, where):
    try:
        return int(round(float(tok) * 1000))
    except ValueError:
        sys.exit("%s: expected a number, got '%s'" % (where, tok))


def parse_lef(path):
    """MACROs with SIZE, PIN ports and OBS (RECT and POLYGON shapes) and their line numbers."""
    macros, m, pin, in_obs, layer = [], None, None, False, None
    for ln, raw in enumerate(open(path), 1):
        where = "%s:%d" % (path, ln)
        w = raw.split("#")[0].replace(";", " ; ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            m, pin, in_obs = Macro(w[1], ln), None, False
            macros.append(m)
        elif m is None:
            continue
        elif w[0] == "SIZE":
            m.size = (nm(w[1], where), nm(w[3], where), ln)
        elif w[0] == "PIN":
            pin = w[1]
            m.pins[pin] = {"line": ln, "layers": {}}
        elif w[0] == "OBS":
            in_obs, pin, m.obs_line = True, None, ln
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] in ("RECT", "POLYGON"):
            toks = w[1:w.index(";")] if ";" in w else w[1:]
            if toks[:1] == ["MASK"]:
                toks = toks[2:]
            nums = [nm(t, where) for t in toks]
            if len(nums) < 4 or len(nums) % 2:
                sys.exit("%s: malformed %s" % (where, w[0]))
            pts = [db.Point(nums[i], nums[i + 1]) for i in range(0, len(nums), 2)]
            shape = db.Polygon(db.Box(pts[0], pts[1])) if w[0] == "RECT" else db.Polygon(pts)
            if in_obs:
                m.obs.setdefault(layer, []).append((shape, ln))
            elif pin is not None:
                m.pins[pin]["layers"].setdefault(layer, []).append((shape, ln))
            else:
                sys.exit("%s: %s outside a PIN or OBS" % (where, w[0]))
        elif w[0] == "END":
            if len(w) > 1 and w[1] == pin:
                pin = None
            elif len(w) > 1 and w[1] == m.name:
                m, pin, in_obs = None, None, False
            elif in_obs:
                in_obs = False
    return macros


def region(shapes):
    r = db.Region()
    for s, _ in shapes:
        r.insert(s)
    return r.merged()


def gds_nets(path, cell):
    """{net name: {"m1": Region, "pin": Region}}, unnamed nets' Metal1, all Metal2, boundary."""
    ly = db.Layout()
    ly.read(path)
    top = ly.cell(cell)
    if top is None:
        raise ValueError("%s has no cell %s" % (path, cell))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    li = {k: ly.find_layer(*k) for k in (METAL1, METAL1_PIN, METAL1_TEXT, VIA1, METAL2, PR_BOUNDARY,
                                          GATPOLY, CONT)}

    def layer(k):
        return db.Region(top.begin_shapes_rec(li[k])) if li[k] is not None else db.Region()
    m1 = l2n.make_polygon_layer(li[METAL1], "m1") if li[METAL1] is not None else l2n.make_layer("m1")
    m1pin = l2n.make_polygon_layer(li[METAL1_PIN], "m1pin") if li[METAL1_PIN] is not None else l2n.make_layer("m1pin")
    via1 = l2n.make_polygon_layer(li[VIA1], "via1") if li[VIA1] is not None else l2n.make_layer("via1")
    m2 = l2n.make_polygon_layer(li[METAL2], "m2") if li[METAL2] is not None else l2n.make_layer("m2")
    txt = l2n.make_text_layer(li[METAL1_TEXT], "txt") if li[METAL1_TEXT] is not None else l2n.make_layer("txt")
    # Poly joins only what is one net (a gate and its contact, a bridge): Activ stays out, so
    # a transistor's source and drain are not joined through its diffusion.
    poly = l2n.make_polygon_layer(li[GATPOLY], "poly") if li[GATPOLY] is not None else l2n.make_layer("poly")
    cont = l2n.make_polygon_layer(li[CONT], "cont") if li[CONT] is not None else l2n.make_layer("cont")
    for a in (m1, m1pin, via1, m2, poly, cont):
        l2n.connect(a)
    l2n.connect(m1, cont)
    l2n.connect(cont, poly)
    l2n.connect(m1, m1pin)
    l2n.connect(m1, via1)
    l2n.connect(via1, m2)
    l2n.connect(m1, txt)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    named, unnamed = {}, db.Region()
    for net in circ.each_net():
        shapes = l2n.shapes_of_net(net, m1, True)
        if net.name:
            if net.name in named:       # one name on two unconnected pieces: keep both
                named[net.name]["m1"] += shapes
                named[net.name]["pin"] += l2n.shapes_of_net(net, m1pin, True)
            else:
                named[net.name] = {"m1": shapes, "pin": l2n.shapes_of_net(net, m1pin, True)}
        else:
            unnamed += shapes
    labels = sorted({s.text.string for s in top.each_shape(li[METAL1_TEXT]) if s.is_text()}) \
        if li[METAL1_TEXT] is not None else []
    return named, unnamed.merged(), layer(METAL2).merged(), layer(PR_BOUNDARY).bbox(), labels


def differ(a, b):
    """'' if the regions are equal, else the area (um^2) only in a and only in b."""
    a, b = a.merged(), b.merged()
    if (a ^ b).is_empty():
        return ""
    return "%.4f um^2 only in the LEF, %.4f um^2 only in the GDS" % (
        (a - b).area() * DBU * DBU, (b - a).area() * DBU * DBU)


def access_points(pin, m2, w, h):
    """grid nodes covered by the pin with no Metal2 on their column within one track"""
    n = 0
    for k in range(1, (w - 1) // PITCH_X + 1):
        x = k * PITCH_X
        for j in range(0, (h - TRACK_Y0) // PITCH_Y + 1):
            y = TRACK_Y0 + j * PITCH_Y
            if not pin.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).is_empty():
                near = db.Region(db.Box(x, y - PITCH_Y, x + 1, y + PITCH_Y + 1))
                if m2.interacting(near).is_empty():
                    n += 1
    return n


def check_macro(lef, m, gds_dir):
    errs = []

    def err(line, msg):
        errs.append("%s:%d: %s: %s" % (lef, line, m.name, msg))
    path = os.path.join(gds_dir, m.name + ".gds")
    if not os.path.exists(path):
        err(m.line, "no built layout %s" % path)
        return errs
    try:
        nets, unnamed_m1, m2, bnd, labels = gds_nets(path, m.name)
    except ValueError as e:
        err(m.line, str(e))
        return errs
    if m.size is None:
        err(m.line, "no SIZE")
    elif (bnd.left, bnd.bottom, bnd.right, bnd.top) != (0, 0, m.size[0], m.size[1]):
        err(m.size[2], "SIZE %.3f BY %.3f, GDS boundary %s" % (m.size[0] * DBU, m.size[1] * DBU, bnd.to_dtype(DBU)))
    if sorted(m.pins) != labels:
        err(m.line, "pins %s, GDS labels %s" % (" ".join(sorted(m.pins)), " ".join(labels)))
    pin_m1 = db.Region()
    for name, p in sorted(m.pins.items()):
        other = sorted(set(p["layers"]) - {"Metal1"})
        if other:
            err(p["line"], "pin %s on layer(s) %s, the cells' pins are Metal1 only" % (name, " ".join(other)))
        lef_shape = region(p["layers"].get("Metal1", []))
        if name not in nets:
            continue                  # reported with the label list
        g = nets[name]
        pin_m1 += g["m1"]
        d = differ(lef_shape, g["m1"])
        if d:
            err(p["line"], "pin %s shapes differ from the GDS Metal1 of net %s: %s" % (name, name, d))
        if name in POWER:
            if not (g["pin"] - lef_shape).is_empty():
                err(p["line"], "pin %s does not cover its GDS pin-layer rail" % name)
            continue
        d = differ(lef_shape, g["pin"])
        if d:
            err(p["line"], "pin %s shapes differ from the GDS pin layer (8/2) of net %s: %s" % (name, name, d))
        if m.size is not None:
            n = access_points(lef_shape, region(m.obs.get("Metal2", [])), m.size[0], m.size[1])
            if n < MIN_ACCESS:
                err(p["line"], "pin %s has %d on-grid access point%s (min_access_points %d)" % (
                    name, n, "" if n == 1 else "s", MIN_ACCESS))
    obs_m1 = db.Region()
    for name, g in nets.items():
        if name not in m.pins:
            obs_m1 += g["m1"]
    obs_m1 += unnamed_m1
    for layer, want in (("Metal1", obs_m1), ("Metal2", m2)):
        d = differ(region(m.obs.get(layer, [])), want)
        if d:
            err(m.obs_line, "OBS %s differs from the GDS: %s" % (layer, d))
    for layer in sorted(set(m.obs) - {"Metal1", "Metal2"}):
        err(m.obs_line, "OBS on layer %s, the cells have Metal1 and Metal2 only" % layer)
    return errs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lef")
    ap.add_argument("--gds-dir", default=os.path.join(ROOT, "build", "gds"))
    a = ap.parse_args()
    if not os.path.exists(a.lef):
        sys.exit("check-lef: no file %s" % a.lef)
    macros = parse_lef(a.lef)
    if not macros:
        sys.exit("check-lef: %s has no MACRO" % a.lef)
    errs = []
    for m in macros:
        e = check_macro(a.lef, m, a.gds_dir)
        errs += e
        print("%-16s %s" % (m.name, "ok" if not e else "%d problem(s)" % len(e)))
    for e in errs:
        print(e, file=sys.stderr)
    print("check-lef %s: %d macros, %s" % (a.lef, len(macros), "PASS" if not errs else "FAIL (%d problems)" % len(errs)))
    sys.exit(1 if errs else 0)


if __name__ == "__main__":
    main()
