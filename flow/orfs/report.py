#!/usr/bin/env python3
"""reports/orfs_block.md from an ORFS run of flow/orfs/config.mk (make orfs-block).

usage: report.py <work>          Markdown report on stdout
       report.py --check <work>  exit 1 unless the run is clean: zero detailed-route DRC
                                 violations (ORFS), zero global-route overflow on every routing
                                 layer (flow/route_checks.py),
                                 no pin without access point, every library cell in the
                                 final DEF, zero kit KLayout DRC violations, kit LVS match,
                                 the jolt-warden hook checks passed, no negative slack
<work> is ORFS's WORK_HOME (build/orfs).
"""
import collections
import glob
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import route_checks  # noqa: E402

SUB = "ihp-sg13g2/jw_key_bank/base"


def read(path, default=None):
    try:
        with open(path) as f:
            return f.read()
    except OSError:
        return default


def collect(work):
    r = {}
    logs, rpts, res = (os.path.join(work, d, SUB) for d in ("logs", "reports", "results"))
    m = json.loads(read(os.path.join(logs, "6_report.json"), "{}"))
    r["metrics"] = m
    route = json.loads(read(os.path.join(logs, "5_2_route.json"), "{}"))
    r["drt_metric"] = route.get("detailedroute__route__drc_errors")
    drc_rpt = read(os.path.join(rpts, "5_route_drc.rpt"))
    r["drt_rpt"] = None if drc_rpt is None else len(re.findall(r"violation type", drc_rpt))
    # cells by master, from the final DEF
    cells = collections.Counter()
    in_comp = False
    for line in (read(os.path.join(res, "6_final.def"), "") or "").splitlines():
        if line.startswith("COMPONENTS"):
            in_comp = True
        elif line.startswith("END COMPONENTS"):
            break
        elif in_comp:
            t = line.split()
            if len(t) >= 3 and t[0] == "-":
                cells[t[2]] += 1
    r["cells"] = cells
    # global-route overflow, pin access, library cells present (flow/route_checks.py)
    try:
        r["overflow"] = route_checks.global_route(read(os.path.join(logs, "5_1_grt.log"), ""))
    except ValueError as e:
        r["overflow"] = str(e)
    try:
        r["pin_access"] = route_checks.pin_access(read(os.path.join(logs, "5_2_route.log"), ""))
    except ValueError as e:
        r["pin_access"] = str(e)
    lef = read(os.path.join(work, "lib", "jolt_warden.lef"), "")
    r["missing_cells"] = [c for c in route_checks.lef_macros(lef) if c not in cells]
    r["lvs"] = (read(os.path.join(work, "lvs", "jw_key_bank.lvs.status"), "") or "").strip() or None
    # per-corner slack (flow/orfs/final_post.tcl)
    slack = {}
    key = None
    for line in (read(os.path.join(rpts, "jw_corner_slack.txt"), "") or "").splitlines():
        mm = re.match(r"== corner (\S+) (max|min)", line)
        if mm:
            key = (mm.group(1), mm.group(2))
            continue
        mm = re.match(r"(\S+)\s+(-?[0-9.]+)$", line.strip())
        if mm and key:
            slack.setdefault(key, {})[mm.group(1)] = float(mm.group(2))
    r["slack"] = slack
    # hook checks
    hook = []
    for log in sorted(glob.glob(os.path.join(logs, "*.log"))):
        for line in read(log, "").splitlines():
            if line.startswith(("jolt-warden:", "double-height check:")):
                hook.append((os.path.basename(log), line))
    r["hook"] = hook
    r["errors"] = [l for log in sorted(glob.glob(os.path.join(logs, "*.log")))
                   for l in read(log, "").splitlines() if l.startswith("ERROR: ")]
    # stage run times from the logs ("Elapsed time: M:SS.ss")
    stages = []
    for log in sorted(glob.glob(os.path.join(logs, "[0-9]_*.log"))):
        for line in read(log, "").splitlines():
            mm = re.match(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", line)
            if mm:
                h, mi, s = mm.groups()
                t = int(h or 0) * 3600 + int(mi) * 60 + float(s)
                stages.append((os.path.basename(log)[:-4], t))
    r["stages"] = stages
    def secs(name):
        v = read(os.path.join(work, name))
        return int(v) if v and v.strip().isdigit() else None
    start, end = secs("start.secs"), secs("flow_end.secs")
    r["flow_wall"] = end - start if start and end else None
    r["drc_wall"] = secs("drc.secs")
    cnt = read(os.path.join(work, "drc", "jw_key_bank.drc.count"))
    r["kdrc"] = int(cnt) if cnt and cnt.strip().isdigit() else None
    r["kdrc_rules"] = (read(os.path.join(work, "drc", "jw_key_bank.drc.rules"), "") or "").splitlines()[1:]
    r["period"] = (read(os.path.join(res, "clock_period.txt"), "") or "").strip()
    return r


def problems(r):
    p = []
    if r["drt_metric"] != 0 or r["drt_rpt"] != 0:
        p.append(f"detailed-route DRC: metric {r['drt_metric']}, report {r['drt_rpt']}")
    if r["kdrc"] != 0:
        p.append(f"kit KLayout DRC: {r['kdrc']}")
    if r["lvs"] != "match":
        p.append(f"kit LVS: {r['lvs']}")
    if isinstance(r["overflow"], str):
        p.append(r["overflow"])
    else:
        p += [f"{layer} {name}: {value}" for layer, name, value, ok in r["overflow"][2]
              if ok is False]
    if isinstance(r["pin_access"], str):
        p.append(r["pin_access"])
    elif r["pin_access"][0] or r["pin_access"][1]:
        p.append(f"pins without access point: {r['pin_access'][0]} standard-cell, "
                 f"{r['pin_access'][1]} macro")
    if r["missing_cells"]:
        p.append("library cells missing from the block: " + " ".join(r["missing_cells"]))
    if r["errors"]:
        p.append("hook errors: " + "; ".join(r["errors"]))
    if not any("tamper clock nets drive all" in l for _, l in r["hook"]):
        p.append("tamper-clock check did not run")
    if len(r["slack"]) == 0:
        p.append("no per-corner slack")
    for k, groups in r["slack"].items():
        if min(groups.values()) < 0:
            p.append(f"negative slack at {k}")
    return p


def fmt(v, f="{}"):
    return "n/a" if v is None else f.format(v)


def report(r):
    m = r["metrics"]
    fill = {k: v for k, v in r["cells"].items() if k.startswith("jw_fill")}
    logic = {k: v for k, v in r["cells"].items() if not k.startswith("jw_fill")}
    out = []
    w = out.append
    w("# ORFS block: jw_key_bank (2 x 32 key bits) through OpenROAD-flow-scripts")
    w("")
    w("Generated by `make orfs-block` (flow/flow.mk, flow/orfs/report.py) from the last run; "
      "design config `flow/orfs/config.mk` on ORFS's `ihp-sg13g2` platform "
      "(`$FLOW_HOME/Makefile ... finish`, WORK_HOME `build/orfs`).")
    w("")
    w("RTL `flow/key_bank.v` with 2 words (VERILOG_TOP_PARAMS). Key bits are explicit `jw_pdff_1`, clocked by explicit "
      "`jw_pclkbuf_1` (tamper clock nets dont_touch, CTS on `clk` only); the key-check logic "
      "instantiates every other cell. Power grid: the platform's own `pdn.tcl`. "
      f"Clock period {float(r['period']) / 1000 if r['period'] else 'n/a'} ns.")
    w("")
    w("| item | value |")
    w("|---|---|")
    w(f"| cells (without fill) | {sum(logic.values())} |")
    w(f"| fill cells | {sum(fill.values())} |")
    w(f"| die / core area (um2) | {fmt(m.get('finish__design__die__area'), '{:.0f}')} / "
      f"{fmt(m.get('finish__design__core__area'), '{:.0f}')} |")
    w(f"| cell area without fill (um2) | {fmt(m.get('finish__design__instance__area__stdcell'), '{:.1f}')} |")
    w(f"| core utilization | {fmt(m.get('finish__design__instance__utilization'), '{:.3f}')} |")
    w(f"| rows (jw_hv_site / jw_hv_site_2h) | {fmt(m.get('finish__design__rows:jw_hv_site'))} / "
      f"{fmt(m.get('finish__design__rows:jw_hv_site_2h'))} |")
    w(f"| detailed-route DRC violations (ORFS: metric / 5_route_drc.rpt) | "
      f"{fmt(r['drt_metric'])} / {fmt(r['drt_rpt'])} |")
    w(f"| kit KLayout DRC on ORFS's 6_final.gds (extra rules on, `--no_density`) | "
      f"{fmt(r['kdrc'])} violations |")
    w(f"| kit KLayout LVS (6_final.gds against the final netlist, deep mode) | {fmt(r['lvs'])} |")
    ov = r["overflow"]
    w("| global-route overflow on the routing layers | " + (ov if isinstance(ov, str) else
      ", ".join(f"{layer} {over}" for layer, _, _, over in ov[1] if layer in ov[0])) + " |")
    pa = r["pin_access"]
    w("| pins without access point | " + (pa if isinstance(pa, str) else
      f"{pa[0]} of {pa[2]} standard-cell pins, {pa[1]} macro pins") + " |")
    w("| library cells missing from the block | " +
      (" ".join(r["missing_cells"]) or "none") + " |")
    w(f"| ORFS flow wall time (synth to finish, 8 cores, shared machine) | {fmt(r['flow_wall'])} s |")
    w(f"| kit DRC wall time | {fmt(r['drc_wall'])} s |")
    w("")
    if r["kdrc_rules"]:
        w("Kit DRC by rule: " + ", ".join(l.strip() for l in r["kdrc_rules"]))
        w("")
    w("`--no_density`: a 0.1 mm2 block is below the meaning of the density windows.")
    w("")
    w("## Worst slack at each corner (ORFS final stage, OpenRCX SPEF)")
    w("")
    w("| corner | setup WNS (ns) | hold WNS (ns) |")
    w("|---|---|---|")
    for corner in dict.fromkeys(c for c, _ in r["slack"]):
        s = r["slack"].get((corner, "max"), {})
        h = r["slack"].get((corner, "min"), {})
        w(f"| {corner} | {fmt(min(s.values()) if s else None, '{:.2f}')} | "
          f"{fmt(min(h.values()) if h else None, '{:.2f}')} |")
    w("")
    w("Corners: typ = jolt_warden_typ_3p30V_25C, slow = slow_3p00V_125C, fast = fast_3p60V_m40C.")
    w("")
    w("Cells: " + ", ".join(f"{k} {v}" for k, v in sorted(logic.items())))
    w("")
    w("Fill: " + ", ".join(f"{k} {v}" for k, v in sorted(fill.items())))
    w("")
    w("## jolt-warden checks in the ORFS hooks")
    w("")
    for log, line in r["hook"]:
        w(f"- `{log}`: {line}")
    w("")
    w("## ORFS stage times (s)")
    w("")
    w("; ".join(f"{n} {t:.1f}" for n, t in r["stages"]))
    w("")
    p = problems(r)
    w("Status: " + ("clean" if not p else "NOT clean: " + "; ".join(p)))
    return "\n".join(out) + "\n"


def main():
    if sys.argv[1] == "--check":
        p = problems(collect(sys.argv[2]))
        for x in p:
            print("orfs-block:", x)
        sys.exit(1 if p else 0)
    sys.stdout.write(report(collect(sys.argv[1])))


if __name__ == "__main__":
    main()
