"""NWell and pSD of one cell's GDS, for tests/spec/compare.py (specification section 2).

Run by KLayout's Python (`klayout -b -r tests/spec/gds_layers.py -rd gds=FILE`) or any Python
with the klayout module (`python gds_layers.py FILE`).  Prints one JSON object (um):
  nwell: [[bottom, top], ...] of the merged NWell polygons' boxes,
  psd_band: [[bottom, top], ...] of the merged pSD polygons that touch NWell (the pmos band,
            not the strip around the substrate tie under VSS).
Layers: IHP SG13G2 layer table, NWell 31/0, pSD 14/0 (gen/src/geom.rs draws the same).

`python gds_layers.py --damage IN OUT LAYER EDGE DELTA` (tests/spec/test_spec.py's damaged
copies): OUT is IN with the bottom or top EDGE of every shape of LAYER (e.g. 31/0) moved by
DELTA um (negative: down).
"""
import json
import sys

try:
    import klayout.db as db
except ImportError:      # KLayout's own interpreter
    import pya as db

NWELL, PSD = (31, 0), (14, 0)


def boxes(region, dbu):
    return sorted([round(p.bbox().bottom * dbu, 6), round(p.bbox().top * dbu, 6)]
                  for p in region.each())


def measure(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()

    def region(ld):
        li = ly.find_layer(*ld)
        r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        r.merge()
        return r
    nwell, psd = region(NWELL), region(PSD)
    return {"cell": top.name, "nwell": boxes(nwell, ly.dbu),
            "psd_band": boxes(psd.interacting(nwell), ly.dbu)}


def damage(src, out, layer, edge, delta):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    L, D = (int(x) for x in layer.split("/"))
    li = ly.layer(L, D)
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    d = int(round(float(delta) / ly.dbu))
    # bottom down / top up: the union with a copy moved by DELTA; bottom up / top down: the overlap
    grow = (edge == "bottom" and d < 0) or (edge == "top" and d > 0)
    r = (r + r.moved(0, d)) if grow else (r & r.moved(0, d))
    r.merge()
    for cell in ly.each_cell():
        cell.shapes(li).clear()
    top.shapes(li).insert(r)
    ly.write(out)


if __name__ == "__main__":
    if len(sys.argv) == 7 and sys.argv[1] == "--damage":
        damage(*sys.argv[2:])
        sys.exit(0)
    try:
        path = gds  # noqa: F821  (klayout -rd gds=...)
    except NameError:
        path = sys.argv[1]
    print(json.dumps(measure(path)))
