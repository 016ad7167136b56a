#!/usr/bin/env python3
"""The one list of what the specification promises and the library does not have yet.

    signoff/unmet.py [--spec FILE] [--reports DIR] [--out FILE]   write the list
    signoff/unmet.py [--spec FILE] --check                         exit 1 while the list holds a row

Drawn from docs/specification.md (signoff/spec.py): every figure of sections 7 and 9 (and the
library figures of sections 8 and 10) not met, every cell and view of section 10, corner of
section 4 and fault of section 11 not built or not caught yet; each row names its section.
Targets come from the specification, measurements from the reports their make targets
regenerate (never typed here); a figure whose report is missing or unreadable is unmet ("not
measured").

The catalogue must agree with the library: a cell marked built that the LEF does not have, a
LEF cell the catalogue does not list or lists as planned, a built corner without its Liberty
file or a Liberty file of no built corner is an error (exit 2, naming the specification line),
not a row: the specification would be wrong, not the library late.
"""

import argparse
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spec as specmod  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, ".."))
LEF = os.path.join(ROOT, "views", "lef", "jolt_warden.lef")
LIB_DIR = os.path.join(ROOT, "views", "lib")
REPORTS = os.path.join(ROOT, "reports")


class CatalogueError(Exception):
    pass


def report(name):
    with open(os.path.join(REPORTS, name)) as f:
        return f.read()


def use_reports(folder):
    """Read the measurements from another folder of reports (a copy, in the tests)."""
    global REPORTS
    REPORTS = folder


def md_cells(line):
    """The cell strings of one markdown table line."""
    return [c.strip() for c in line.strip().strip("|").split("|")]


def md_table(text, first_col_header):
    """(header cells, rows) of the first markdown table whose header starts with the name;
    (None, []) when there is none."""
    head, rows = None, []
    for line in text.splitlines():
        if head is None:
            if line.startswith("|") and md_cells(line)[0] == first_col_header:
                head = md_cells(line)
            continue
        if not line.startswith("|"):
            break
        if not set(line) <= set("|-: "):
            rows.append(md_cells(line))
    return head, rows


def md_rows(text, first_col_header):
    """Rows (lists of cell strings) of the markdown table whose header starts with the name."""
    return md_table(text, first_col_header)[1]


def lef_macros():
    with open(LEF) as f:
        return re.findall(r"^MACRO (\S+)", f.read(), flags=re.M)


def fmt(x):
    return "%g" % x


# ---- measurements: each returns (value text, number) and raises when it cannot read one -----

def holding_current():
    m = re.search(r"Worst holding current: ([\d.]+) uA", report("tamper_iddq.md"))
    return f"{m.group(1)} uA per bit", float(m.group(1))


def brownout_rows(wave, cells, corners=None):
    rows = [r for r in md_rows(report("brownout.md"), "wave")
            if r[0] == wave and r[1] in cells and (corners is None or r[2] in corners)]
    if not rows:
        raise ValueError(f"no {wave} rows in reports/brownout.md")
    return rows


def reaction(wave, cells, corners=None):
    """Worst reaction (ns) of a brown-out wave over the cells and corners of brownout.md."""
    def measure():
        rows = brownout_rows(wave, cells, corners)
        if any(r[6] in ("", "-", "none", "never") for r in rows):
            return f"no reaction in {sum(r[6] in ('', '-', 'none', 'never') for r in rows)} " \
                   f"of {len(rows)} cases", float("inf")
        worst = max(rows, key=lambda r: float(r[6]))
        data = worst[4] if "=" in worst[4] else f"D={worst[4]}"
        return (f"{float(worst[6]):.1f} ns ({worst[1]}, {worst[2]}, {worst[3]} C, {data}; "
                f"{len(rows)} cases)", float(worst[6]))
    return measure


def brownout_verdicts():
    """Cases of brownout.md that failed (false trigger, no reaction, no recovery)."""
    rows = [r for r in md_rows(report("brownout.md"), "wave")]
    if not rows:
        raise ValueError("no rows in reports/brownout.md")
    bad = [r for r in rows if r[7] != "yes"]
    return f"{len(rows) - len(bad)} of {len(rows)} cases pass", len(bad)


def recovery():
    rows = [r for r in md_rows(report("brownout.md"), "wave") if r[1] != "jw_pclkbuf_1"]
    if not rows:
        raise ValueError("no storage rows in reports/brownout.md")
    bad = [r for r in rows if not r[8].startswith("Q=0 Q_N=1")]
    return f"{len(rows) - len(bad)} of {len(rows)} cases end at Q=0 Q_N=1", len(bad)


def threshold_table():
    """VB per (corner, temperature) from the table of threshold_spread.md."""
    text = report("threshold_spread.md")
    head = next(l for l in text.splitlines() if l.startswith("| corner |"))
    temps = [float(c.split()[0]) for c in head.strip().strip("|").split("|")[1:]]
    out = {}
    for r in md_rows(text, "corner"):
        for t, v in zip(temps, r[1:]):
            out[(r[0], t)] = float(v)
    return out


def montecarlo():
    rows = md_rows(report("montecarlo.md"), "VDD")
    out = {}
    for r in rows:
        v = float(r[0].split()[0])
        out[v] = (int(r[1]), float(re.search(r"\(([\d.]+) %\)", r[2]).group(1)))
    return out


def ci_time():
    m = re.search(r"Whole `make test`: \*\*(\d+) s wall \(([\d.]+) min\), (\d+) CPU-min\*\*",
                  report("ci_time.md"))
    return float(m.group(2)), float(m.group(3))


def gen_time():
    m = re.search(r"whole library: ([\d.]+) s", report("gen_bench.md"))
    return f"{m.group(1)} s", float(m.group(1))


def char_wall():
    m = re.search(r"Rebuilt from nothing in \*\*(\d+) s\*\* wall", report("views_check.md"))
    return f"{m.group(1)} s (make views-check)", float(m.group(1))


def fo4_ratio():
    m = re.search(r"FO4 delay .*ratio ([\d.]+)", report("compare_kit.md"))
    return f"{m.group(1)}x", float(m.group(1))


def cells_in_block():
    text = report("block.md")
    used = set(re.findall(r"\b(jw_\w+) \d+", "\n".join(
        l for l in text.splitlines() if l.startswith(("Cells:", "Fill:")))))
    lib = lef_macros()
    missing = [c for c in lib if c not in used]
    gone = f" (missing: {' '.join(missing)})" if missing else ""
    return f"{len(lib) - len(missing)} of {len(lib)}{gone}", len(missing)


def faults_caught():
    """kind -> (cases, caught) from reports/faults.md."""
    out = {}
    for r in md_rows(report("faults.md"), "id"):
        n, k = out.get(r[1], (0, 0))
        out[r[1]] = (n + 1, k + (r[7] == "yes"))
    if not out:
        raise ValueError("no rows in reports/faults.md")
    return out


# ---- the list --------------------------------------------------------------------------------

class Ledger:
    def __init__(self):
        self.unmet, self.met = [], []

    def figure(self, section, name, target, measure, cmd, ok):
        try:
            text, value = measure()
            good = ok(value)
        except (OSError, AttributeError, ValueError, IndexError, KeyError, TypeError):
            text, good = "not measured", False
        (self.met if good else self.unmet).append((f"{section}", name, target, text, cmd))

    def missing(self, section, name, target, text, cmd):
        self.unmet.append((f"{section}", name, target, text, cmd))


def tamper_figures(S, L):
    sec = lambda k: S.entry(k).section  # noqa: E731
    vb_min, vb_max, pts = S.number("vb_min"), S.number("vb_max"), int(S.number("vb_points"))

    models = [c["model"] for c in S.corners()]
    temps = S.numbers("tamper_temperatures")

    def vb():
        table = threshold_table()
        want = [(m, t) for m in models for t in temps]
        missing = [f"{m} {fmt(t)} C" for m, t in want if (m, t) not in table]
        vals = [table[k] for k in want if k in table]
        text = f"{min(vals):.3f} .. {max(vals):.3f} V over {len(vals)} corner x T points"
        if missing:
            text += f" (missing: {', '.join(missing)})"
        return text, (min(vals), max(vals), len(vals), len(missing))
    L.figure(sec("vb_min"), "brown-out threshold VB at every cornerMOShv corner and temperature",
             f"inside {fmt(vb_min)} .. {fmt(vb_max)} V at {pts} points", vb, "make threshold-spread",
             lambda v: v[0] > vb_min and v[1] < vb_max and v[2] == pts and v[3] == 0)

    need, n_mc = S.number("montecarlo_pass"), int(S.number("montecarlo_instances"))
    v_d, v_r = S.number("montecarlo_destroy_vdd"), S.number("montecarlo_retain_vdd")

    def mc():
        m = montecarlo()
        (nd, pd), (nr, pr) = m[v_d], m[v_r]
        return (f"{pd:.1f} % of {nd} destroyed at {fmt(v_d)} V, {pr:.1f} % of {nr} retained at "
                f"{fmt(v_r)} V", (nd, pd, nr, pr))
    L.figure(sec("montecarlo_pass"), "Monte Carlo (kit mismatch): destroyed and retained",
             f"{fmt(need)} % of >= {n_mc} instances at {fmt(v_d)} V and {fmt(v_r)} V", mc,
             "make montecarlo",
             lambda v: v[0] >= n_mc and v[2] >= n_mc and v[1] >= need and v[3] >= need)

    storage = ("jw_pdlat_1", "jw_pdff_1")
    ramp = S.number("ramp_reaction_max")
    L.figure(sec("ramp_reaction_max"),
             f"slow-ramp reaction of {' / '.join(storage)} ({fmt(S.number('ramp_time'))} us ramp)",
             f"<= {fmt(ramp)} us", reaction("ramp", storage), "make brownout",
             lambda v: v <= ramp * 1000.0)
    dip = S.number("dip_reaction_max")
    L.figure(sec("dip_reaction_max"),
             f"dip reaction of {' / '.join(storage)} / jw_pclkbuf_1 ({fmt(S.number('dip_width'))} ns "
             f"dip to {fmt(S.number('dip_level'))} V)", f"<= {fmt(dip)} ns",
             reaction("dip", storage + ("jw_pclkbuf_1",)), "make brownout", lambda v: v <= dip)
    aim = S.number("dip_reaction_aim")
    L.figure(sec("dip_reaction_aim"), f"dip reaction of {' / '.join(storage)} at mos_ss (aim)",
             f"< {fmt(aim)} ns", reaction("dip", storage, ("mos_ss",)), "make brownout",
             lambda v: v < aim)
    L.figure(sec("dip_reaction_aim"), "dip reaction of jw_pclkbuf_1 at mos_ss, X held at 0 (aim)",
             f"< {fmt(aim)} ns", reaction("dip", ("jw_pclkbuf_1",), ("mos_ss",)), "make brownout",
             lambda v: v < aim)
    L.figure(sec("no_reaction_vdd"),
             f"every brown-out case: no reaction at VDD >= {fmt(S.number('no_reaction_vdd'))} V, "
             "destroyed in time, recovered", "all cases pass", brownout_verdicts, "make brownout",
             lambda v: v == 0)
    L.figure(sec("recovery_state"), "state after VDD returns",
             f"{S.value('recovery_state')} in every case", recovery, "make brownout",
             lambda v: v == 0)
    lim, aim_i = S.number("holding_current_max"), S.number("holding_current_aim")
    L.figure(sec("holding_current_max"), "static current of a key bit holding its data (typ)",
             f"<= {fmt(lim)} uA", holding_current, "make tamper-iddq", lambda v: v <= lim)
    L.figure(sec("holding_current_aim"), "static current of a key bit holding its data (aim)",
             f"<= {fmt(aim_i)} uA", holding_current, "make tamper-iddq", lambda v: v <= aim_i)


def budget_figures(S, L):
    sec = lambda k: S.entry(k).section  # noqa: E731
    wall, cpu = S.number("ci_wall_max"), S.number("test_cpu_max")

    def ci_wall():
        w, _ = ci_time()
        return f"{w:.1f} min (reports/ci_time.md)", w

    def ci_cpu():
        _, c = ci_time()
        return f"{c:.0f} CPU-min (reports/ci_time.md)", c
    L.figure(sec("ci_wall_max"), "`.ci/run` on a clean clone, 8 cores", f"<= {fmt(wall)} min",
             ci_wall, "bash .ci/run", lambda v: v <= wall)
    L.figure(sec("test_cpu_max"), "`make test` CPU time on a clean clone", f"<= {fmt(cpu)} CPU-min",
             ci_cpu, "bash .ci/run", lambda v: v <= cpu)
    gen = S.number("generation_max")
    L.figure(sec("generation_max"), "whole-library generation (jwgen, median of 5)",
             f"< {fmt(gen)} s", gen_time, "make bench", lambda v: v < gen)
    char = S.number("char_cold_max")
    L.figure(sec("char_cold_max"),
             "cold extraction and characterization, every cell, three corners, 8 cores",
             f"<= {fmt(char)} s", char_wall, "make views-check", lambda v: v <= char)


def library_figures(S, L):
    fo4 = S.number("fo4_ratio_max")
    L.figure(S.entry("fo4_ratio_max").section, "FO4 delay ratio jw_inv_1 / sg13g2_inv_1 (typ Liberty)",
             f"< {fmt(fo4)}", fo4_ratio, "make datasheets", lambda v: v < fo4)
    L.figure(S.entry("cells_in_block").section, "library cells placed and routed in the test block",
             S.value("cells_in_block"), cells_in_block, "make block", lambda v: v == 0)


def catalogue(S, L):
    """Cells, views, corners and faults: planned ones are rows; built ones must exist."""
    errors = []
    lef = lef_macros()
    rows = S.rows("cell")
    listed = {r["cell"]: r for r in rows}
    for r in rows:
        where = f"{S.path}:{r['_line']}"
        if r["status"] == "built" and r["cell"] not in lef:
            errors.append(f"{where}: {r['cell']} is marked built, but views/lef/jolt_warden.lef "
                          "has no such cell")
        elif r["status"] == "planned" and r["cell"] in lef:
            errors.append(f"{where}: {r['cell']} is in the library but marked planned")
        elif r["status"] == "planned":
            L.missing(r["_section"], f"cell {r['cell']}: {r['function']}", "built and proven",
                      "not built", "make library")
        elif r["status"] != "built":
            errors.append(f"{where}: {r['cell']}: status '{r['status']}' is neither built nor planned")
    for cell in lef:
        if cell not in listed:
            errors.append(f"{S.path}: {cell} is in views/lef/jolt_warden.lef but not in the "
                          "cell catalogue (section 10)")

    libs = {os.path.basename(p) for p in glob.glob(os.path.join(LIB_DIR, "jolt_warden_*.lib"))}
    for c in S.corners():
        name = c["liberty"]
        where = f"{S.path}:{c['line']}: corner {c['name']}"
        if c["status"] == "built":
            if name not in libs:
                errors.append(f"{where} is marked built, but views/lib/{name} does not exist")
            libs.discard(name)
        elif c["status"] == "planned":
            if name in libs:
                errors.append(f"{where} is marked planned, but views/lib/{name} exists")
            L.missing(c["section"], f"Liberty corner {c['name']} ({c['model']} "
                      f"{fmt(c['vdd'])} V {fmt(c['temp'])} C)", "characterized, proven",
                      "not built", "make char")
        else:
            errors.append(f"{where}: status '{c['status']}' is neither built nor planned")
    for name in sorted(libs):
        errors.append(f"{S.path}: views/lib/{name} belongs to no built corner of section 4")
    for r in S.rows("level-shifter corner"):
        if r["status"] == "planned":
            L.missing(r["_section"], f"level-shifter corner {r['level-shifter corner']} (VDDL "
                      f"{r['vddl [v]']} V, cornerMOSlv {r['lv models']})", "characterized, proven",
                      "not built", "make char")

    for r in S.rows("view"):
        if r["status"] == "planned":
            L.missing(r["_section"], f"view: {r['view']} ({r['what']})", "built", "not built",
                      "make")

    try:
        caught = faults_caught()
    except (OSError, ValueError):
        caught = None
    for r in S.rows("fault"):
        label = f"fault {r['fault']}: {r['damage']}"
        if r["status"] == "planned":
            L.missing(r["_section"], label, f"planted, caught by {r['caught by']}", "not planted",
                      r["planted by"])
        elif r["planted by"] == "make faults":
            n, k = caught.get(r["fault"], (0, 0)) if caught else (0, 0)
            if caught is None:
                L.missing(r["_section"], label, "every case caught", "not measured", "make faults")
            elif n == 0 or k < n:
                L.missing(r["_section"], label, "every case caught",
                          f"{k} of {n} cases caught", "make faults")
    return errors


def evaluate(S):
    L = Ledger()
    errors = catalogue(S, L)
    tamper_figures(S, L)
    budget_figures(S, L)
    library_figures(S, L)
    L.unmet.sort(key=lambda r: int(r[0]))
    return L, errors


def draw(S):
    """(text of reports/unmet.md, ledger, catalogue errors) from the specification and the
    reports in REPORTS."""
    L, errors = evaluate(S)
    by_section = {}
    for r in L.unmet:
        by_section[int(r[0])] = by_section.get(int(r[0]), 0) + 1
    lines = ["# Not met yet", "",
             "What docs/specification.md promises and the library does not have yet: every figure "
             "of sections 7 and 9 (and the library figures of sections 8 and 10) not met, every "
             "cell, view, corner and fault not built or not caught. Generated by `make unmet` "
             "(signoff/unmet.py) from the specification and the reports the named commands "
             "regenerate; `.ci/run` draws it again after it has written reports/ci_time.md, so "
             "the list it prints holds that run's times, and `make release` refuses while it "
             "holds a row.",
             "",
             f"Rows: {len(L.unmet)} (" + ", ".join(f"section {s}: {n}" for s, n in
                                                   sorted(by_section.items())) + ")."
             if L.unmet else "Rows: 0.",
             "", "| section | item | target | measured | measured by |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(r)} |" for r in L.unmet]
    lines += ["", f"Met: {len(L.met)} figures" + (
        " (" + "; ".join(f"section {r[0]}, {r[1]}: {r[3]}" for r in L.met) + ")" if L.met else "")
        + "."]
    return "\n".join(lines) + "\n", L, errors


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", default=None, help="the specification (docs/specification.md)")
    ap.add_argument("--reports", default=REPORTS, help="folder of the reports read (reports/)")
    ap.add_argument("--out", default=None, help="the list (default: unmet.md in --reports)")
    ap.add_argument("--check", action="store_true",
                    help="exit 1 while the list holds a row (make release)")
    a = ap.parse_args()
    use_reports(a.reports)
    out = a.out or os.path.join(a.reports, "unmet.md")
    try:
        S = specmod.load(a.spec)
        text, L, errors = draw(S)
    except specmod.SpecError as e:
        print(f"unmet: {e}", file=sys.stderr)
        sys.exit(2)
    if errors:
        for e in errors:
            print(f"unmet: catalogue error: {e}", file=sys.stderr)
        sys.exit(2)
    if a.check:
        for r in L.unmet:
            print(f"unmet: section {r[0]}: {r[1]}: {r[3]} (target {r[2]})")
        sys.exit(1 if L.unmet else 0)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    print(f"unmet: {len(L.unmet)} rows -> {out}")


if __name__ == "__main__":
    main()
