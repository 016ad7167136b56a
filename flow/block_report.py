#!/usr/bin/env python3
"""reports/block.md from the jw_key_bank run directory.
Usage: block_report.py <block_dir> <clock_period_ns> <typ_liberty>"""
import os, re, sys, collections

d, period, lib_typ = sys.argv[1], float(sys.argv[2]), sys.argv[3]
if not os.path.isfile(lib_typ):
    sys.exit("block_report: no Liberty '%s' (views/lib holds one per corner: make char)" % lib_typ)
def rd(p, default=""):
    p = os.path.join(d, p)
    return open(p).read() if os.path.exists(p) else default

fp = dict(l.split(None, 1) for l in rd("floorplan.txt").splitlines() if l.strip())
stages = [l.split() for l in rd("stages.log").splitlines() if l.strip()]
drc = rd("drc/jw_key_bank.drc.count", "?").strip()
lvs = rd("lvs/jw_key_bank.lvs.status", "?").strip()
sta = [l.split() for l in rd("sta.txt").splitlines()[1:] if l.strip()]
cells = collections.Counter(re.findall(r"^\s*(jw_\w+)\s", rd("jw_key_bank.v"), re.M))
start = float(rd("start.secs", "0") or 0)
ends = [os.path.getmtime(os.path.join(d, f)) for f in ("drc.ok", "lvs.ok", "sta.txt")
        if os.path.exists(os.path.join(d, f))]
wall = (max(ends) - start) if start and ends else None

def spef_kclk_wire_per_sink(spef_text, sinks_per_net):
    """Largest routed wire capacitance (pF) per clock pin over the jw_pclkbuf_1 output nets of
    the corner's OpenRCX extraction (a D_NET total is the wire with its coupling, without the
    pin loads): the net that limits how many flops one buffer drives."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", spef_text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)", spef_text, re.M))
    caps = []
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", spef_text, re.M):
        name = names.get(ref.lstrip("*"), ref)
        if name.startswith("kclk"):
            caps.append(float(total) * scale)
    return max(caps) / sinks_per_net if caps else None


def user_numbers():
    """The numbers docs/using-in-a-block.md quotes: pdff per pclkbuf, the period the block
    closes at per corner, the area of a 128-bit key store."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
    import libparse
    from liberty import lef_sizes
    lef = lef_sizes(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..",
                                 "views", "lef", "jolt_warden.lef"))
    area = {c: w * h for c, (w, h) in lef.items()}
    out = []
    group = cells["jw_pdff_1"] // max(1, cells["jw_pclkbuf_1"])
    out.append("| corner | closes at (ns): %.0f ns period - flop setup WNS | jw_pdff_1 per jw_pclkbuf_1: "
               "X max_capacitance / (CLK pin + routed wire per pin, worst net) |" % period)
    out.append("|---|---|---|")
    lib_dir = os.path.dirname(lib_typ) or "."
    spefs = {c: rd("jw_key_bank_%s.spef" % c) for c, *_ in sta}
    for c, *_, flop_setup in sta:
        lib = libparse.read(os.path.join(lib_dir, c + ".lib"))
        buf = lib.one("cell", "jw_pclkbuf_1").one("pin", "X")
        pin = float(lib.one("cell", "jw_pdff_1").one("pin", "CLK").attrs["capacitance"])
        maxcap = float(buf.attrs["max_capacitance"])
        wire = spef_kclk_wire_per_sink(spefs[c], group) if spefs[c] else None
        fanout = ("%d (%.4f / (%.4f + %.4f) pF)" % (int(maxcap / (pin + wire)), maxcap, pin, wire)
                  if wire is not None else "? (no SPEF)")
        out.append("| %s | %.1f | %s |" % (c, period - float(flop_setup), fanout))
    out.append("")
    out.append("The block drives %d jw_pdff_1 from each jw_pclkbuf_1. A 128-bit key store "
               "(cell area, LEF sizes, before placement utilization):" % group)
    out.append("")
    bufs = -(-128 // group)
    out.append("- from jw_pdff_1: 128 x %.1f + %d jw_pclkbuf_1 x %.1f = **%.0f um2**"
               % (area["jw_pdff_1"], bufs, area["jw_pclkbuf_1"],
                  128 * area["jw_pdff_1"] + bufs * area["jw_pclkbuf_1"]))
    out.append("- from jw_pdlat_1 pairs (master on the inverted clock, slave on the clock): "
               "256 x %.1f + %d x (jw_pclkbuf_1 %.1f + jw_inv_1 %.1f) = **%.0f um2**"
               % (area["jw_pdlat_1"], bufs, area["jw_pclkbuf_1"], area["jw_inv_1"],
                  256 * area["jw_pdlat_1"] + bufs * (area["jw_pclkbuf_1"] + area["jw_inv_1"])))
    return out


def rcx_rules():
    """[(Liberty corner, 'extraction corner (rules)')] that flow/rcx.tcl printed in its logs."""
    out = []
    for c, *_ in sta:
        m = re.search(r"^rcx: \S+ extracted with (\S+) \((\S+)\)", rd("rcx_%s.log" % c), re.M)
        out.append((c, "%s (`%s`)" % (m.group(1), m.group(2)) if m else "? (no rcx log)"))
    return out


def derates():
    sdc = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "key_bank.sdc")).read()
    found = re.findall(r"^set_timing_derate\s+-(early|late)\b.*?\s([\d.]+)\s*$", sdc, re.M)
    return ", ".join("%s %s" % f for f in found) or "none in flow/key_bank.sdc"


o = []
o.append("# Block: jw_key_bank (4 x 32 tamper-responsive key bits)\n")
o.append("Generated by `make block` (flow/flow.mk); numbers from the last run.\n")
o.append("RTL `flow/key_bank.v`: write port (we, waddr[1:0], wdata[31:0]), registered read "
         "port (re, raddr[1:0] -> rdata[31:0]), valid[3:0] (async reset rst_n, clr). "
         "Key bits: %d explicit `jw_pdff_1`; their clock through %d explicit `jw_pclkbuf_1` "
         "(one per %d bits, driving the key flops directly: the kclk nets are dont_touch and "
         "outside CTS). Everything else synthesized by yosys onto jolt-warden cells (abc, "
         "dfflibmap onto `jw_dfrbp_1`, hilomap); CTS with `jw_buf_2/4` on clk.\n" % (
             cells["jw_pdff_1"], cells["jw_pclkbuf_1"], cells["jw_pdff_1"] // max(1, cells["jw_pclkbuf_1"])))
o.append("Sign-off notes: kit DRC `run_drc.py` with the extra rules (sg13g2_maximal) on and "
         "`--no_density` (a block this small is below the density windows' meaning), `--mp`. "
         "Kit LVS `run_lvs.py --run_mode=deep` (hierarchical; the default flat compare was stopped "
         "unfinished after 9 min of comparing), verdict read from the log (\"Netlists match\") plus the top "
         "cell present in the extracted netlist. Parasitics: the routed block extracted by "
         "OpenRCX with the kit's rules, one extraction per Liberty corner as specification "
         "section 8 pairs them (%s); the timing derates of section 8 (%s) come with the SDC. "
         "The estimates that placement, CTS and repair work with use `flow/layer_rc.tcl`, "
         "fitted to the kit's max rules (this run's fit is below).\n" % (
             ", ".join("%s: %s" % (c, r) for c, r in rcx_rules()), derates()))
o.append("Liberty for synthesis and placement: `%s`; timing at every corner's `views/lib/` "
         "file. Constraints: `flow/key_bank.sdc`, written by `make sdc` from "
         "docs/specification.md section 8.\n" % lib_typ)
o.append("| item | value |\n|---|---|")
o.append("| cells (without fill) | %s |" % fp.get("cells", "?"))
o.append("| fill cells | %s |" % fp.get("fill", "?"))
o.append("| die / core (um) | %s / %s |" % (fp.get("die_um", "?").replace(" ", " x "),
                                         fp.get("core_um", "?").replace(" ", " x ")))
o.append("| cell area (um2) | %s |" % fp.get("cell_area_um2", "?"))
o.append("| core utilization | %s |" % fp.get("utilization", "?"))
o.append("| detailed-route DRC violations | %s |" % fp.get("drt_violations", "?"))
o.append("| kit KLayout DRC (extra rules on, density off, block GDS) | %s violations |" % drc)
o.append("| kit KLayout LVS (block GDS vs routed netlist) | %s |" % lvs)
o.append("| clock period (specification section 8) | %.2f ns |" % period)
if wall is not None:
    o.append("| `make block` wall time | %.0f s |" % wall)
o.append("")
o.append("Cells: " + ", ".join("%s %d" % kv for kv in sorted(cells.items())
                          if not kv[0].startswith("jw_fill_")) + "\n")
o.append("Fill: " + ", ".join("%s %d" % kv for kv in sorted(cells.items())
                         if kv[0].startswith("jw_fill_")) + "\n")
o.append("Route checks (`flow/route_checks.py`):\n")
o.extend("- " + l for l in rd("route_checks.txt").splitlines() if l.strip())
o.append("")
o.append("Layer capacitance of the estimates: `flow/layer_rc.tcl` against this run's fit "
         "(`flow/correlate_rc.py` on the max-rules extraction):\n")
o.extend("    " + l for l in rd("layer_rc_fit.txt", "(no fit: layer_rc_fit.txt missing)\n").splitlines())
o.append("")
o.append("## Static timing (OpenSTA, routed netlist, OpenRCX parasitics per corner, derates)\n")
o.append("| corner | setup WNS (ns) | hold WNS (ns) | setup TNS (ns) | max slew violations | max capacitance violations | flop setup WNS (ns) |")
o.append("|---|---|---|---|---|---|---|")
for r in sta:
    o.append("| " + " | ".join(r) + " |")
o.append("")
o.append("## What a user asks next (measured on this run)\n")
o.extend(user_numbers())
o.append("")
o.append("## OpenROAD stage start times (s)\n")
o.append(" ".join("%s %s;" % (n, t) for n, t in stages) + "\n")
for f, what in (("drc.secs", "kit DRC"), ("lvs.secs", "kit LVS")):
    if rd(f):
        o.append("%s: %s s. " % (what, rd(f).strip()))
o.append("\n")
print("\n".join(o))
