#!/usr/bin/env python3
"""One-page datasheets (HTML) for every jolt-warden cell, and the committed indexes.

    char/datasheet.py --out build/datasheets --layouts DIR [--plots DIR]
    char/datasheet.py --compare-kit reports/compare_kit.md

Everything is read from the committed views and reports: views/lib/*.lib (the built
corners of docs/specification.md, section 4), views/lef/jolt_warden.lef, reports/threshold_spread.md and reports/brownout.md for
the tamper cells; layout pictures come from char/render_layout.py, brown-out plots from
`make brownout` (build/tamper/plots).  Writes build/datasheets/<cell>.html, index.html and
reports/datasheets.md.  Typical point: input slew 0.2 ns, load 10 fF.
"""

import argparse
import html
import itertools
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
REPORTS = os.path.join(ROOT, "reports")
sys.path.insert(0, HERE)
sys.path.append(os.path.join(ROOT, "signoff"))
import cells as C  # noqa: E402
import libparse  # noqa: E402
from liberty import lef_sizes  # noqa: E402
import spec  # noqa: E402  signoff/spec.py, the reader of docs/specification.md

S = spec.load()
# (corner, Liberty file, conditions): the built corners of the specification (section 4)
CORNERS = [(c["name"], c["liberty"], f"{c['model']} {c['vdd']:.2f} V {c['temp']:g} C")
           for c in S.corners("built")]
TYP = S.corner("typ")
TYP_SLEW, TYP_LOAD = 0.2, 0.010       # ns, pF
TAMPER = ("jw_pnornand_1", "jw_pclkbuf_1", "jw_pdlat_1", "jw_pdff_1")
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
# The kit cell of the same function and drive is the jolt-warden name with the kit's prefix
# (jw_nand2_1 -> sg13g2_nand2_1): cell names follow the kit's (context only: 1.2 V thin oxide).
KIT_PREFIX = "sg13g2_"


# ---- Liberty look-ups ----------------------------------------------------------------

def worst_delay(lib, cell):
    """Largest 50 % delay at the typical point over the cell's delay arcs (ns), or None."""
    ds = [max(v.get("cell_rise", 0), v.get("cell_fall", 0))
          for (_, _, tt, v) in libparse.typical_arcs(lib, cell, TYP_SLEW, TYP_LOAD)
          if tt in ("combinational", "rising_edge", "falling_edge")
          and ("cell_rise" in v or "cell_fall" in v)]
    return max(ds) if ds else None


def fo4_delay(lib, cell, pin="A", out="Y"):
    """Fanout-of-4 delay (ns) of an inverting or buffering cell: load = 4 x its own input
    capacitance, input slew = the cell's own output transition at that load (iterated to a
    fixed point), delay = mean of the rise and fall 50 % delays."""
    cin = float(cell.one("pin", pin).attrs["capacitance"])
    arc = next(t for t in cell.one("pin", out).sub("timing")
               if t.attrs.get("related_pin", "").strip('"') == pin)
    tab = {g.kind: g for g in arc.groups}
    load, slew = 4 * cin, TYP_SLEW
    for _ in range(50):
        new = 0.5 * (libparse.table_at(lib, tab["rise_transition"], slew, load) +
                     libparse.table_at(lib, tab["fall_transition"], slew, load))
        if abs(new - slew) < 1e-6:
            break
        slew = new
    return 0.5 * (libparse.table_at(lib, tab["cell_rise"], slew, load) +
                  libparse.table_at(lib, tab["cell_fall"], slew, load))


# ---- tamper figures from the committed reports -----------------------------------------

def threshold_spread():
    """{(corner, temp): VB} and (min, max, spread) from reports/threshold_spread.md."""
    vb, temps = {}, []
    path = os.path.join(REPORTS, "threshold_spread.md")
    if not os.path.exists(path):
        return vb
    for line in open(path):
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols and cols[0] == "corner":
            temps = [int(c.split()[0]) for c in cols[1:]]
        elif temps and not line.startswith("|"):
            break               # the end of the VB table; the report's other tables hold no VB
        elif cols and cols[0].startswith("mos_") and temps:
            for t, v in zip(temps, cols[1:]):
                vb[(cols[0], t)] = float(v)
    return vb


def brownout_rows(cell):
    """Rows of reports/brownout.md for one cell: (wave, corner, T, data, VB, reaction, pass)."""
    path = os.path.join(REPORTS, "brownout.md")
    rows = []
    if not os.path.exists(path):
        return rows
    for line in open(path):
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) >= 8 and cols[1] == cell:
            rows.append(cols[:8])
    return rows


# ---- page parts ----------------------------------------------------------------------

def symbol_svg(name, ins, outs):
    n = max(len(ins), len(outs), 1)
    h = 30 + 24 * n
    s = [f'<svg xmlns="http://www.w3.org/2000/svg" width="260" height="{h}">',
         f'<rect x="70" y="10" width="120" height="{h - 20}" fill="#f4f4ff" stroke="#000"/>',
         f'<text x="130" y="{h / 2 + 4}" font-size="11" text-anchor="middle">'
         f'{html.escape(name)}</text>']
    for k, p in enumerate(ins):
        y = 10 + (h - 20) * (k + 1) / (len(ins) + 1)
        s.append(f'<line x1="30" y1="{y}" x2="70" y2="{y}" stroke="#000"/>'
                 f'<text x="26" y="{y + 4}" font-size="12" text-anchor="end">{p}</text>')
    for k, p in enumerate(outs):
        y = 10 + (h - 20) * (k + 1) / (len(outs) + 1)
        s.append(f'<line x1="190" y1="{y}" x2="230" y2="{y}" stroke="#000"/>'
                 f'<text x="234" y="{y + 4}" font-size="12">{p}</text>')
    s.append("</svg>")
    return "".join(s)


def truth_table(cell, ins, outs):
    info = C.CELLS[cell]
    kind = info["kind"]
    if kind == "comb":
        rows = []
        for bits in itertools.product((0, 1), repeat=len(ins)):
            v = dict(zip(ins, bits))
            rows.append(list(bits) + [C.eval_function(info["functions"][o], v) for o in outs])
        return ins + outs, rows
    if kind == "tie":
        return outs, [[C.eval_function(info["functions"][o], {}) for o in outs]]
    q, qn = info["q"], info["qn"]
    head = [p for p in ins] + [q] + ([qn] if qn else [])
    if kind == "latch":
        en, d = info["enable"], info["d"]
        rows = []
        for dv in (0, 1):
            r = {en: "1", d: str(dv), q: str(dv), qn: str(1 - dv)}
            rows.append([r.get(p, "x") for p in head])
        r = {en: "0", d: "x", q: "Q (hold)", qn: "!Q"}
        rows.append([r.get(p, "x") for p in head])
        return head, rows
    clk, d, clr = info["clk"], info["d"], info.get("clear_b")
    rows = []
    if clr:
        r = {clr: "0", clk: "x", d: "x", q: "0", qn: "1"}
        rows.append([r.get(p, "x") for p in head])
    for dv in (0, 1):
        r = {clr: "1", clk: "&#8593;", d: str(dv), q: str(dv), qn: str(1 - dv)}
        rows.append([r.get(p, "x") for p in head])
    r = {clr: "1", clk: "0/1/&#8595;", d: "x", q: "Q (hold)", qn: "!Q"}
    rows.append([r.get(p, "x") for p in head])
    return head, rows


def html_table(head, rows):
    h = "".join(f"<th>{c}</th>" for c in head)
    b = "".join("<tr>" + "".join(f"<td>{c}</td>" for c in r) + "</tr>" for r in rows)
    return f"<table><tr>{h}</tr>{b}</table>"


def fmt(x, nd=3):
    return "-" if x is None else f"{x:.{nd}f}"


CSS = ("body{font-family:sans-serif;font-size:13px;max-width:1000px;margin:1em auto}"
       "table{border-collapse:collapse;margin:0.3em 0}td,th{border:1px solid #999;"
       "padding:1px 6px;text-align:right}h1{font-size:20px}h2{font-size:15px;"
       "margin:0.8em 0 0.2em}.row{display:flex;gap:2em;align-items:flex-start}"
       "img{border:1px solid #ccc;max-width:480px}")


def page(cell, libs, sizes, layouts, plots, vb):
    typ = libs["typ"]
    lc = {k: lib.one("cell", cell) for k, lib in libs.items()}
    pins = lc["typ"].sub("pin")
    ins = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
    outs = [p.args[0] for p in pins if p.attrs.get("direction") == "output"]
    kind = C.CELLS[cell]["kind"]
    w, h = sizes.get(cell, (0, 0))
    desc = {"comb": "combinational", "tie": "tie cell", "phys": "physical only",
            "latch": "latch", "flop": "flip-flop"}[kind]
    dont_use = lc["typ"].attrs.get("dont_use") == "true"
    p = [f"<!doctype html><html><head><meta charset='utf-8'><title>{cell}</title>"
         f"<style>{CSS}</style></head><body>",
         f"<h1>{cell} <small>({desc}{', dont_use: explicit instances only' if dont_use else ''})"
         f"</small></h1>",
         f"<p>Size {w:.2f} x {h:.2f} um = {w * h:.2f} um<sup>2</sup>; "
         f"3.3 V thick-oxide (sg13_hv_nmos / sg13_hv_pmos), IHP SG13G2. Figures from the "
         f"post-layout (Magic R+C) Liberty views; typical point: slew {TYP_SLEW} ns, "
         f"load {TYP_LOAD * 1000:.0f} fF.</p><div class='row'>"]
    p.append("<div><h2>Symbol</h2>" + symbol_svg(cell, ins, outs) + "</div>")
    if kind != "phys":
        p.append("<div><h2>Function</h2>" + html_table(*truth_table(cell, ins, outs)) + "</div>")
    if cell in layouts:
        p.append(f"<div><h2>Layout</h2><img src='{layouts[cell]}'></div>")
    p.append("</div>")
    if ins:
        rows = []
        for pn in ins:
            rows.append([pn] + [fmt(1000 * float(lc[k].one("pin", pn).attrs["capacitance"]), 2)
                                for k, _, _ in CORNERS])
        p.append("<h2>Input capacitance (fF)</h2>" +
                 html_table(["pin"] + [k for k, _, _ in CORNERS], rows))
    arc_rows = {}
    for k, _, _ in CORNERS:
        for rel, pin, tt, v in libparse.typical_arcs(libs[k], lc[k], TYP_SLEW, TYP_LOAD):
            key = (rel, pin, tt)
            arc_rows.setdefault(key, {})[k] = v
    delay_rows, cons_rows = [], []
    for (rel, pin, tt), per in arc_rows.items():
        if any("cell_rise" in v or "cell_fall" in v for v in per.values()):
            row = [f"{rel} &#8594; {pin}", tt]
            for k, _, _ in CORNERS:
                v = per.get(k, {})
                row += [f"{fmt(v.get('cell_rise'))} / {fmt(v.get('cell_fall'))}",
                        f"{fmt(v.get('rise_transition'))} / {fmt(v.get('fall_transition'))}"]
            delay_rows.append(row)
        else:
            row = [f"{pin} vs {rel}", tt]
            for k, _, _ in CORNERS:
                v = per.get(k, {})
                row.append(f"{fmt(v.get('rise_constraint'))} / {fmt(v.get('fall_constraint'))}")
            cons_rows.append(row)
    if delay_rows:
        head = ["arc", "type"]
        for k, _, _ in CORNERS:
            head += [f"{k} delay r/f (ns)", f"{k} transition r/f (ns)"]
        p.append("<h2>Delay and transition</h2>" + html_table(head, delay_rows))
    if cons_rows:
        p.append("<h2>Timing checks (ns, rise / fall of the constrained pin; "
                 "related slew 0.2 ns)</h2>" +
                 html_table(["check", "type"] + [k for k, _, _ in CORNERS], cons_rows))
    leak = [[k, label, fmt(float(lc[k].attrs.get("cell_leakage_power", 0)) / 1e3, 3)]
            for k, _, label in CORNERS]
    p.append("<h2>Leakage (mean over input states)</h2>" +
             html_table(["corner", "conditions", "nW"], leak))
    if cell in TAMPER:
        p.append(tamper_section(cell, vb, plots))
    p.append("</body></html>")
    return "\n".join(p)


def tamper_section(cell, vb, plots):
    s = ["<h2>Brown-out (tamper) behaviour</h2>"]
    if vb:
        temps = sorted({t for (_, t) in vb})
        corners = sorted({c for (c, _) in vb})
        rows = [[c] + [f"{vb[(c, t)]:.3f}" for t in temps] for c in corners]
        vals = list(vb.values())
        s.append(f"<p>Brown-out threshold VB (extracted jw_pnornand_1, A=1 B=0, output at "
                 f"VDD/2 on a DC sweep): {min(vals):.3f} .. {max(vals):.3f} V, spread "
                 f"{max(vals) - min(vals):.3f} V. Data kept for VDD &#8805; "
                 f"{S.number('vb_max'):g} V; Q = Q_N = 1 (latch, flop) or X = 0 (clock buffer) "
                 f"for VDD &#8804; {S.number('vb_min'):g} V ({S.section('vb_min')}).</p>")
        s.append(html_table(["corner"] + [f"{t} C" for t in temps], rows))
    rows = brownout_rows(cell)
    if rows:
        s.append("<p>Transient brown-out benches (reaction = VDD crossing VB to the destroyed "
                 "state; reports/brownout.md):</p>")
        s.append(html_table(["wave", "cell", "corner", "T", "data", "VB (V)",
                             "reaction (ns)", "pass"], rows))
    pics = [f for f in sorted(os.listdir(plots)) if f.endswith(".png")] if plots and \
        os.path.isdir(plots) else []
    if cell in ("jw_pdlat_1", "jw_pdff_1", "jw_pclkbuf_1") and pics:
        pick = [f for f in pics if f"{TYP['model']}_{TYP['temp']:g}." in f]
        for f in pick:
            s.append(f"<p>{html.escape(f)}</p><img src='{os.path.join(plots, f)}'>")
    elif cell != "jw_pnornand_1":
        s.append("<p>(brown-out waveforms: run <code>make brownout</code> first)</p>")
    return "\n".join(s)


# ---- kit comparison --------------------------------------------------------------------

def compare_kit(libs, sizes, out):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    kit = libparse.read(os.path.join(pdk, KIT_LIB))
    ksizes = lef_sizes(os.path.join(pdk, KIT_LEF))
    lines = ["# jolt-warden beside the kit's 1.2 V cells (context only)", "",
             "Generated by `make datasheets` (char/datasheet.py). Worst 50 % delay over the "
             f"cell's delay arcs at input slew {TYP_SLEW} ns and load {TYP_LOAD * 1000:.0f} fF "
             "(bilinear in each Liberty's tables), typical corners: jolt-warden "
             "`jolt_warden_typ_3p30V_25C` (3.3 V thick oxide, post-layout) and the kit's "
             "`sg13g2_stdcell_typ_1p20V_25C` (1.2 V thin oxide); areas from the LEFs. The "
             "3.3 V cells are expected to be larger and slower. Every jolt-warden cell whose "
             f"name with the kit's prefix (`{KIT_PREFIX}`) names a kit cell is listed.", "",
             "| jolt-warden | area (um2) | delay (ns) | kit cell | area (um2) | delay (ns) "
             "| area ratio | delay ratio |", "|---|---|---|---|---|---|---|---|"]
    area_ratios = []
    for jc in libs["typ"].sub("cell"):
        jw = jc.args[0]
        kc = KIT_PREFIX + jw[len("jw_"):]
        kcell = kit.one("cell", kc)
        if kcell is None:
            continue
        ja = sizes[jw][0] * sizes[jw][1]
        ka = ksizes[kc][0] * ksizes[kc][1]
        area_ratios.append(ja / ka)
        jd, kd = worst_delay(libs["typ"], jc), worst_delay(kit, kcell)
        dratio = f"{jd / kd:.2f}" if jd and kd else "-"
        lines.append(f"| {jw} | {ja:.1f} | {fmt(jd)} | {kc} | {ka:.1f} | {fmt(kd)} | "
                     f"{ja / ka:.2f} | {dratio} |")
    jfo4 = fo4_delay(libs["typ"], libs["typ"].one("cell", "jw_inv_1"))
    kfo4 = fo4_delay(kit, kit.one("cell", "sg13g2_inv_1"))
    lines += ["", f"Mean area ratio over the {len(area_ratios)} cells above: "
              f"{sum(area_ratios) / len(area_ratios):.2f}", "",
              "FO4 delay (load 4 x own input capacitance, input slew = own output transition, "
              f"mean of rise and fall): jw_inv_1 {jfo4 * 1000:.1f} ps, sg13g2_inv_1 "
              f"{kfo4 * 1000:.1f} ps, ratio {jfo4 / kfo4:.2f}"]
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "datasheets"))
    ap.add_argument("--layouts", help="folder of <cell>.png (char/render_layout.py)")
    ap.add_argument("--plots", default=os.path.join(ROOT, "build", "tamper", "plots"))
    ap.add_argument("--index", default=os.path.join(ROOT, "reports", "datasheets.md"))
    ap.add_argument("--compare-kit", default=os.path.join(ROOT, "reports", "compare_kit.md"))
    ap.add_argument("--reports", default=None,
                    help="folder of the tamper reports read (default reports/; a copy in the tests)")
    a = ap.parse_args()
    global REPORTS
    REPORTS = a.reports or REPORTS
    libs = {k: libparse.read(os.path.join(ROOT, "views", "lib", f)) for k, f, _ in CORNERS}
    sizes = lef_sizes(os.path.join(ROOT, "views", "lef", "jolt_warden.lef"))
    vb = threshold_spread()
    layouts = {}
    if a.layouts and os.path.isdir(a.layouts):
        layouts = {f[:-4]: os.path.relpath(os.path.join(a.layouts, f), a.out)
                   for f in os.listdir(a.layouts) if f.endswith(".png")}
    plots = os.path.relpath(a.plots, a.out) if os.path.isdir(a.plots) else None
    os.makedirs(a.out, exist_ok=True)
    cells = [c.args[0] for c in libs["typ"].sub("cell")]
    index = ["# Datasheets", "",
             "Generated by `make datasheets` (char/datasheet.py) from views/lib, views/lef and "
             "the tamper reports; pages under build/datasheets/ (not committed). Delay: worst "
             f"50 % delay over the cell's arcs at slew {TYP_SLEW} ns, load "
             f"{TYP_LOAD * 1000:.0f} fF. Leakage: mean over input states.", "",
             "| cell | area (um2) | max input cap typ (fF) | delay typ / slow / fast (ns) "
             "| leakage typ (nW) | VB (V) |", "|---|---|---|---|---|---|"]
    vbs = list(vb.values())
    for cell in cells:
        text = page(cell, libs, sizes, layouts,
                    os.path.join(a.out, plots) if plots else None, vb)
        with open(os.path.join(a.out, cell + ".html"), "w") as f:
            f.write(text)
        lc = {k: libs[k].one("cell", cell) for k in libs}
        caps = [float(p.attrs["capacitance"]) for p in lc["typ"].sub("pin")
                if p.attrs.get("direction") == "input"]
        w, h = sizes.get(cell, (0, 0))
        dl = " / ".join(fmt(worst_delay(libs[k], lc[k])) for k, _, _ in CORNERS)
        vbtxt = (f"{min(vbs):.3f} .. {max(vbs):.3f}" if cell in TAMPER and vbs else "")
        index.append(f"| {cell} | {w * h:.2f} | {fmt(1000 * max(caps), 2) if caps else '-'} | "
                     f"{dl} | {float(lc['typ'].attrs.get('cell_leakage_power', 0)) / 1e3:.4g} "
                     f"| {vbtxt} |")
    with open(os.path.join(a.out, "index.html"), "w") as f:
        f.write("<!doctype html><html><body><h1>jolt-warden datasheets</h1><ul>" +
                "".join(f"<li><a href='{c}.html'>{c}</a></li>" for c in cells) +
                "</ul></body></html>\n")
    with open(a.index, "w") as f:
        f.write("\n".join(index) + "\n")
    compare_kit(libs, sizes, a.compare_kit)
    print(f"datasheets: {len(cells)} pages in {a.out}; {a.index}; {a.compare_kit}")


if __name__ == "__main__":
    main()
