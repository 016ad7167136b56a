# KLayout Python: LVS harness for a device-less cell (fill, tap).
# The kit deck drops circuits without devices (rfmos_model_mapping.lvs purges them before
# pins exist), so jw_fill_* / jw_tap cannot be compared alone. This puts the cell between
# two jw_inv_1 in a row, flattens it, renames the inverters' labels (A1/Y1 left, A2/Y2
# right) and writes the matching CDL: a short, open rail or stray net in the middle cell
# then shows up as a mismatch.  The CDL instantiates the middle cell from its own schematic
# (copied in): the deck purges it, device-less, but the LVS step checks its .SUBCKT's port
# order (signoff/port_order.py) as it does every library cell's.
# klayout -b -r lvs_context.py -rd gds_dir=DIR -rd cell=NAME -rd out=DIR [-rd gds=FILE] [-rd cdl=FILE]
# (gds: the middle cell's layout, default DIR/NAME.gds; cdl: its schematic, default
# cells/NAME.cdl; the inverters always come from DIR and cells/jw_inv_1.cdl)
import os
import sys

import pya

signoff = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, signoff)
import port_order  # noqa: E402

ly = pya.Layout()
ly.dbu = 0.001
ly.read(os.path.join(gds_dir, "jw_inv_1.gds"))
ly.read(globals().get("gds") or os.path.join(gds_dir, cell + ".gds"))
inv = ly.cell("jw_inv_1")
mid = ly.cell(cell)
top_name = "ctx_" + cell
top = ly.create_cell(top_name)
inv_w = inv.bbox_per_layer(ly.layer(189, 0)).width()
x = 0
for c in (inv, mid, inv):
    top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(x, 0)))
    x += c.bbox_per_layer(ly.layer(189, 0)).width()
top.flatten(True)
text_layer = ly.layer(8, 25)
shapes = top.shapes(text_layer)
for s in list(shapes.each()):
    t = s.text
    if t.string in ("A", "Y"):
        side = "1" if t.x < inv_w else "2"
        s.text = pya.Text(t.string + side, t.trans)
ly.write(os.path.join(out, top_name + ".gds"))

with open(os.path.join(port_order.CELLS_DIR, "jw_inv_1.cdl")) as f:
    body = [l for l in f.read().splitlines() if l.strip().upper().startswith("M")]
with open(globals().get("cdl") or os.path.join(port_order.CELLS_DIR, cell + ".cdl")) as f:
    mid_cdl = f.read().rstrip()
lines = ["* context harness: jw_inv_1 | %s | jw_inv_1" % cell, ".SUBCKT %s Y1 A1 Y2 A2 VDD VSS" % top_name]
for side in ("1", "2"):
    for l in body:
        w = l.split()
        nets = [n + side if n in ("A", "Y") else n for n in w[1:5]]
        lines.append(" ".join([w[0] + "_" + side] + nets + w[5:]))
lines.append("X_%s %s %s" % (cell, " ".join(port_order.reference(cell)), cell))
lines.append(".ENDS")
lines.append(mid_cdl)
with open(os.path.join(out, top_name + ".cdl"), "w") as f:
    f.write("\n".join(lines) + "\n")
