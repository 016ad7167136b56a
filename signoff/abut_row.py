# Abutment test layout (KLayout Python):
#   klayout -b -r signoff/abut_row.py -rd gds_dir=build/gds -rd out=build/abut/abut_row.gds \
#           -rd cells=jw_inv_1,jw_nand2_1 [-rd double=jw_dfrbp_1,...] [-rd columns=...]
# Reads <gds_dir>/<cell>.gds (top cell = cell name), writes top cell "abut_row".
# Without columns: the whole row, sections A and B below.  With columns (a short row, e.g.
# jw_inv_1,jw_dfrbp_1/MY,jw_nand2_1: cells of -rd cells / -rd double, "/MY" flipped): those
# columns left to right, placed as in section B, then rows -1 and 2 as below.
#
# Rows are 3.78 um; a cell's origin is its lower-left corner, VSS rail at y=0.
#   row -1: MX at y=0 (VSS meets row 0 / the double cells' bottom VSS at y=0)
#   row  0: R0 / MY, y=0..3.78
#   row  1: MX / R180 with origin y=7.56 (VDD meets row 0 at 3.78)
#   row  2: R0 / MY at y=7.56 (VSS meets row 1 / the double cells' top VSS)
# Section A (rows 0, 1): an Euler circuit over (cell, R0|MY) so that every single-height
#   cell edge abuts every other single-height cell edge (left/right, all pairs, itself too);
#   row 1 holds the same circuit reversed, so other cells meet vertically.
# Section B (rows 0+1): each double-height cell, R0 and MY, beside every single-height
#   cell (column of the cell in row 0 and row 1) on both sides and both orientations,
#   then every pair of double-height cells.
# Rows -1 and 2 run over both sections, cycling through the single-height cells.
import pya

ROW = 3.78
SITE = 0.96

singles = [c for c in cells.split(",") if c]
doubles = [c for c in globals().get("double", "").split(",") if c]
columns = [c for c in globals().get("columns", "").split(",") if c]
if not singles:
    raise RuntimeError("abut_row.py: -rd cells=... is empty")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("abut_row")
width = {}
index = {}

for name in singles + doubles:
    src = pya.Layout()
    src.read("%s/%s.gds" % (gds_dir, name))
    sc = src.cell(name)
    if sc is None:
        raise RuntimeError("abut_row.py: no cell %s in %s/%s.gds" % (name, gds_dir, name))
    if abs(src.dbu - ly.dbu) > 1e-12:
        raise RuntimeError("abut_row.py: %s has dbu %g, expected 0.001" % (name, src.dbu))
    # cell width: prBoundary (189/0, else 189/4), else the Metal1 rails (8/0)
    box = None
    for ln, dt in ((189, 0), (189, 4), (8, 0)):
        li = src.find_layer(ln, dt)
        if li is not None and not sc.dbbox_per_layer(li).empty():
            box = sc.dbbox_per_layer(li)
            break
    if box is None:
        raise RuntimeError("abut_row.py: %s has no prBoundary or Metal1" % name)
    w = round(box.right, 3)
    if abs(box.left) > 1e-6 or abs(w / SITE - round(w / SITE)) > 1e-6 or w <= 0:
        raise RuntimeError("abut_row.py: %s spans x %g..%g, not 0..n*%g" % (name, box.left, w, SITE))
    c = ly.create_cell(name)
    c.copy_tree(sc)
    width[name] = w
    index[name] = c.cell_index()


def place(name, x, y, flip_x, mirror_y):
    """Place name with its boundary's lower-left at (x, y) for R0; flip_x: MY;
    mirror_y: MX about the row line y (cell occupies y-h..y)."""
    w = width[name]
    if flip_x and mirror_y:
        t = pya.DTrans(pya.DTrans.R180, x + w, y)
    elif flip_x:
        t = pya.DTrans(pya.DTrans.M90, x + w, y)
    elif mirror_y:
        t = pya.DTrans(pya.DTrans.M0, x, y)
    else:
        t = pya.DTrans(pya.DTrans.R0, x, y)
    top.insert(pya.DCellInstArray(index[name], t))
    return x + w


def euler_circuit(nodes):
    """Hierholzer on the complete directed graph with self-loops: visits every
    ordered pair (a, b) of nodes as neighbours exactly once."""
    todo = {n: list(nodes) for n in nodes}
    stack, path = [nodes[0]], []
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def section_a():
    """Section A: rows 0 and 1; returns the x where they end"""
    seq = euler_circuit([(c, f) for c in singles for f in (False, True)])
    x = 0.0
    for c, f in seq:
        x = place(c, x, 0.0, f, False)
    x1 = 0.0
    for c, f in reversed(seq):
        x1 = place(c, x1, 2 * ROW, f, True)
    assert abs(x - x1) < 1e-6
    return x


def column(c, x, f):
    """a single-height cell in row 0 and, mirrored, in row 1 above it"""
    place(c, x, 2 * ROW, f, True)
    return place(c, x, 0.0, f, False)


def section_b(x):
    """Section B: double-height cells spanning rows 0 and 1, from x on"""
    for d in doubles:
        for s in singles:
            # left of d: s R0/MY against d R0/MY; right of d: likewise (see header)
            for fs, fd in ((False, False), (False, True), (True, False), (True, True)):
                x = column(s, x, fs)
                x = place(d, x, 0.0, fd, False)
        x = column(singles[0], x, False)
    for d in doubles:
        for e in doubles:
            for fd, fe in ((False, False), (False, True), (True, False), (True, True)):
                x = place(d, x, 0.0, fd, False)
                x = place(e, x, 0.0, fe, False)
        x = column(singles[0], x, False)
    return x


def short_row(cols):
    """the columns of a short row, left to right, as section B places them"""
    x = 0.0
    for col in cols:
        name, _, orient = col.partition("/")
        if orient not in ("", "MY") or name not in width:
            raise RuntimeError("abut_row.py: column %s is not a cell of -rd cells/double [/MY]" % col)
        flip = orient == "MY"
        x = place(name, x, 0.0, flip, False) if name in doubles else column(name, x, flip)
    return x


def outer_rows(x):
    """Rows -1 and 2 over everything up to x, cycling the single-height cells (R0 then MY)"""
    cyc = [(c, f) for f in (False, True) for c in singles]
    for y, mx in ((0.0, True), (2 * ROW, False)):
        xr, i = 0.0, 0
        while xr + width[cyc[i % len(cyc)][0]] <= x + 1e-6:
            c, f = cyc[i % len(cyc)]
            xr = place(c, xr, y, f, mx)
            i += 1
        cyc = cyc[1:] + cyc[:1]  # row 2 gets a different vertical mix


x = short_row(columns) if columns else section_b(section_a())
outer_rows(x)

ly.write(out)
print("abut_row: %d single, %d double cells, %d instances, %.2f x %.2f um -> %s" % (
    len(singles), len(doubles), top.child_instances(), x, 4 * ROW, out))
