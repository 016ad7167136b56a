#!/usr/bin/env python3
"""Storage-cell functional bench on the Magic-extracted (R+C) netlists.

    python3 char/storage/bench.py [--expect-fail] [--extract build/extract]
                                  [--out build/char/storage] [--report reports/storage_bench.md]

For jw_dlhq_1 (D latch, transparent while GATE=1) and jw_dfrbp_1 (rising-edge
DFF, active-low async reset) at the typ corner of the specification (section 4:
mos_tt, 3.3 V, 25 C; MODEL, VDD, TEMP below): drive the extracted cell
(instantiated by port NAME, from its .subckt line) with 0.2 ns PWL edges and
5 fF output loads, run ngspice in batch, and check
  * levels at sample points: a 1 is > function_high x VDD, a 0 is < function_low x VDD
    (specification section 6: 0.9 and 0.1);
  * hold windows: the same bound over a whole interval (no glitch through it);
and report D->Q (transparent), CLK->Q and RESET_B->Q delays at 50 % as
information.  Exit status 1 on any failed check.

--expect-fail inverts one expectation per cell (the "canary" check); the run
then succeeds only if exactly those canaries fail and everything else passes,
which shows the bench is able to fail.  No report is written in that mode.

Run artefacts (rendered decks, .spiceinit, wrdata tables, logs) go under
build/char/storage/<cell>/.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff"))
import spice  # noqa: E402  the kit .spiceinit of a run dir
import spec as spec_doc  # noqa: E402  signoff/spec.py, the reader of docs/specification.md

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
NGSPICE_DIR = os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice")
MODELS = os.path.join(NGSPICE_DIR, "models")

S = spec_doc.load()
TYP = S.corner("typ")              # the typ row of the specification's corner table (section 4)
MODEL = TYP["model"]
VDD = TYP["vdd"]
TEMP = TYP["temp"]
SLEW = 0.2e-9          # 0-100 % input edge time
HI = S.number("function_high") * VDD     # a logic 1 must be above this (section 6)
LO = S.number("function_low") * VDD      # a logic 0 must be below this
NS = 1e-9


# --------------------------------------------------------------------------
# stimulus: per signal an initial value and a list of (t_ns, value) edges
def pwl(initial, edges):
    pts = [(0.0, initial)]
    v = initial
    for t, nv in sorted(edges):
        if nv == v:
            continue
        pts.append((t * NS, v))
        pts.append((t * NS + SLEW, nv))
        v = nv
    return " ".join(f"{t:.4e} {x * VDD:g}" for t, x in pts)


# A check is (kind, label, node, expected, t0[, t1]) with kind 'at' or 'hold'.
# Delays are (label, input, t_edge_ns, output): first 50 % crossing of input
# at/after the edge, then the first 50 % crossing of output after that.
DLHQ = {
    "cell": "jw_dlhq_1",
    "deck": "dlhq.sp",
    "tstop": 72,
    "signals": {
        "GATE": (1, [(20, 0), (40, 1), (45, 0), (65, 1)]),
        "D": (0, [(5, 1), (10, 0), (15, 1), (25, 0), (30, 1), (35, 0),
                  (50, 1), (55, 0), (60, 1)]),
    },
    "checks": [
        ("at", "transparent: D 0->1, GATE=1", "Q", 1, 9),
        ("at", "transparent: D 1->0, GATE=1", "Q", 0, 14),
        ("at", "transparent: D 0->1 again", "Q", 1, 19),
        ("hold", "hold 1: GATE=0, D toggles 1-0-1-0", "Q", 1, 20.5, 40),
        ("at", "hold 1 sample (D=0)", "Q", 1, 39),
        ("at", "reopen GATE=1 with D=0", "Q", 0, 44),
        ("hold", "hold 0: GATE=0, D toggles 0-1-0-1", "Q", 0, 45.5, 65),
        ("at", "hold 0 sample (D=1)", "Q", 0, 64),
        ("at", "reopen GATE=1 with D=1", "Q", 1, 69),
    ],
    "canary": "hold 1 sample (D=0)",
    "delays": [
        ("D->Q rise (transparent)", "D", 5, "Q"),
        ("D->Q fall (transparent)", "D", 10, "Q"),
        ("GATE->Q fall (reopen)", "GATE", 40, "Q"),
        ("GATE->Q rise (reopen)", "GATE", 65, "Q"),
    ],
}

DFRBP = {
    "cell": "jw_dfrbp_1",
    "deck": "dfrbp.sp",
    "tstop": 62,
    # CLK period 10 ns, rising edges at 5, 15, 25, 35, 45, 55.
    "signals": {
        "CLK": (0, [(5, 1), (10, 0), (15, 1), (20, 0), (25, 1), (30, 0),
                    (35, 1), (40, 0), (45, 1), (50, 0), (55, 1)]),
        # D=1 captured at 5; changes on the falling edge (10) and while CLK=0;
        # D=0 captured at 15; toggles while CLK=1 and at the falling edge (20);
        # D=1 from then on.
        "D": (1, [(10, 0), (11.5, 1), (12.5, 0), (13.5, 1), (14, 0),
                  (16.5, 1), (17.5, 0), (18.5, 1), (19.5, 0), (20, 1)]),
        # reset while CLK=1 (27..29.5), reset while CLK=0 (42..47, spans the
        # rising edge at 45 and is released while CLK=1).
        "RESET_B": (1, [(27, 0), (29.5, 1), (42, 0), (47, 1)]),
    },
    "checks": [
        ("at", "capture D=1 at rising CLK", "Q", 1, 8),
        ("at", "  Q_N = !Q after capture 1", "Q_N", 0, 8),
        ("hold", "keep 1: D changes at CLK fall and while CLK=0", "Q", 1, 8, 15),
        ("at", "capture D=0 at rising CLK", "Q", 0, 18),
        ("at", "  Q_N = !Q after capture 0", "Q_N", 1, 18),
        ("hold", "keep 0: D toggles while CLK=1 and at CLK fall", "Q", 0, 18, 25),
        ("at", "capture D=1 (before reset)", "Q", 1, 26.5),
        ("at", "reset, CLK=1, no edge: Q", "Q", 0, 29),
        ("at", "reset, CLK=1, no edge: Q_N", "Q_N", 1, 29),
        ("hold", "release RESET_B while CLK=1: Q stays 0", "Q", 0, 29, 35),
        ("at", "capture D=1 after reset", "Q", 1, 38),
        ("at", "  Q_N = !Q after capture", "Q_N", 0, 38),
        ("at", "reset, CLK=0, no edge: Q", "Q", 0, 44.5),
        ("at", "reset, CLK=0, no edge: Q_N", "Q_N", 1, 44.5),
        ("hold", "reset dominates rising CLK (D=1)", "Q", 0, 44, 47),
        ("hold", "release RESET_B while CLK=1: Q stays 0 ", "Q", 0, 47, 55),
        ("at", "recovery: capture D=1", "Q", 1, 58),
        ("at", "  Q_N = !Q after recovery", "Q_N", 0, 58),
    ],
    "canary": "reset, CLK=0, no edge: Q",
    "delays": [
        ("CLK->Q rise", "CLK", 5, "Q"),
        ("CLK->Q fall", "CLK", 15, "Q"),
        ("CLK->Q_N fall", "CLK", 5, "Q_N"),
        ("CLK->Q_N rise", "CLK", 15, "Q_N"),
        ("RESET_B->Q fall (CLK=1)", "RESET_B", 27, "Q"),
        ("RESET_B->Q fall (CLK=0)", "RESET_B", 42, "Q"),
    ],
}


# --------------------------------------------------------------------------
def subckt_ports(netlist, cell):
    with open(netlist) as f:
        text = f.read()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text,
                  re.MULTILINE | re.IGNORECASE)
    if not m:
        raise SystemExit(f"{netlist}: no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def instance(netlist, cell, wanted):
    """X line that connects the extracted cell's ports by name."""
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(wanted):
        raise SystemExit(f"{cell}: extracted ports {ports} != expected {sorted(wanted)}")
    return f"xdut {' '.join(ports)} {cell}"


def run_cell(spec, extract_dir, out_root):
    cell = spec["cell"]
    netlist = os.path.abspath(os.path.join(extract_dir, f"{cell}.spice"))
    if not os.path.exists(netlist):
        raise SystemExit(f"missing {netlist}: run `make extract` (or make {netlist})")
    run_dir = os.path.join(out_root, cell)
    os.makedirs(run_dir, exist_ok=True)
    spice.prepare_rundir(run_dir)
    ports = list(spec["signals"]) + ["VDD", "VSS"] + \
        sorted({c[2] for c in spec["checks"]})
    with open(os.path.join(HERE, spec["deck"])) as f:
        deck = f.read()
    subs = {
        "MODELS": MODELS, "MODEL": MODEL, "TEMP": f"{TEMP:g}", "NETLIST": netlist,
        "VDD": f"{VDD:g}",
        "SLEW": f"{SLEW * 1e9:g} ns", "XDUT": instance(netlist, cell, ports),
        "TSTEP": "5p", "TSTOP": f"{spec['tstop']}n", "TMAX": "20p",
        "OUT": "waves.txt",
    }
    for sig, (init, edges) in spec["signals"].items():
        subs[f"PWL_{sig}"] = pwl(init, edges)
    deck = re.sub(r"\{(\w+)\}", lambda m: subs[m.group(1)], deck)
    with open(os.path.join(run_dir, "bench.sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
    t0 = time.time()
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "bench.sp"], cwd=run_dir, env=env,
                             stdout=log, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    wave = os.path.join(run_dir, "waves.txt")
    if rc != 0 or not os.path.exists(wave):
        raise SystemExit(f"{cell}: ngspice failed (rc={rc}), see {run_dir}/ngspice.log")
    return load_waves(wave), dt


def load_waves(path):
    with open(path) as f:
        head = f.readline().split()
        cols = {h: [] for h in head}
        for line in f:
            vals = line.split()
            if len(vals) != len(head):
                continue
            for h, v in zip(head, vals):
                cols[h].append(float(v))
    out = {"t": cols[head[0]]}
    for h in head[1:]:
        m = re.fullmatch(r"v\((\w+)\)", h, re.IGNORECASE)
        out[m.group(1).upper() if m else h] = cols[h]
    return out


def value_at(w, node, t):
    ts, vs = w["t"], w[node]
    lo, hi = 0, len(ts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    if ts[hi] == ts[lo]:
        return vs[lo]
    return vs[lo] + (vs[hi] - vs[lo]) * (t - ts[lo]) / (ts[hi] - ts[lo])


def window(w, node, t0, t1):
    vs = [v for t, v in zip(w["t"], w[node]) if t0 <= t <= t1]
    vs += [value_at(w, node, t0), value_at(w, node, t1)]
    return min(vs), max(vs)


def crossing(w, node, t_from, t_to=None):
    ts, vs = w["t"], w[node]
    half = VDD / 2
    for i in range(1, len(ts)):
        if ts[i] < t_from:
            continue
        if t_to is not None and ts[i - 1] > t_to:
            break
        a, b = vs[i - 1] - half, vs[i] - half
        if a == 0:
            if ts[i - 1] >= t_from:
                return ts[i - 1]
        elif a * b < 0:
            return ts[i - 1] + (ts[i] - ts[i - 1]) * a / (a - b)
    return None


def evaluate(spec, w, expect_fail):
    rows, ok_all, canary_failed = [], True, False
    for chk in spec["checks"]:
        kind, label, node, exp = chk[:4]
        is_canary = expect_fail and label == spec["canary"]
        if is_canary:
            exp = 1 - exp
        if kind == "at":
            t = chk[4]
            v = value_at(w, node, t * NS)
            ok = v > HI if exp else v < LO
            when, meas = f"{t:g}", f"{v:.3f}"
        else:
            t0, t1 = chk[4], chk[5]
            vmin, vmax = window(w, node, t0 * NS, t1 * NS)
            ok = vmin > HI if exp else vmax < LO
            when = f"{t0:g}-{t1:g}"
            meas = f"min {vmin:.3f}" if exp else f"max {vmax:.3f}"
        if is_canary:
            canary_failed = not ok
            label += " [INVERTED]"
        elif not ok:
            ok_all = False
        rows.append((label, node, exp, when, meas, ok))
    delays = []
    for label, inp, tev, outn in spec["delays"]:
        ti = crossing(w, inp, tev * NS - SLEW)
        to = crossing(w, outn, ti, ti + 5 * NS) if ti is not None else None
        delays.append((label, None if to is None else (to - ti)))
    return rows, ok_all, canary_failed, delays


def table(cell, rows):
    lines = [f"| check ({cell}) | node | exp | t [ns] | V | result |",
             "|---|---|---|---|---|---|"]
    for label, node, exp, when, meas, ok in rows:
        lines.append(f"| {label.strip()} | {node} | {exp} | {when} | {meas} | "
                     f"{'pass' if ok else 'FAIL'} |")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--extract", default=os.path.join(REPO, "build", "extract"))
    ap.add_argument("--out", default=os.path.join(REPO, "build", "char", "storage"))
    ap.add_argument("--report", default=os.path.join(REPO, "reports", "storage_bench.md"))
    ap.add_argument("--expect-fail", action="store_true",
                    help="invert one expectation per cell; succeed only if it fails")
    args = ap.parse_args()
    out_root = os.path.join(args.out, "expect_fail" if args.expect_fail else "nominal")

    specs = [DLHQ, DFRBP]
    t_all = time.time()
    with ThreadPoolExecutor(len(specs)) as ex:
        results = list(ex.map(lambda s: run_cell(s, args.extract, out_root), specs))

    md = ["# Storage-cell bench on extracted netlists",
          "",
          f"Generated by `char/storage/bench.py` (`make storage-bench`). Magic R+C "
          f"extraction, typ corner ({S.section('function_corners')}): {VDD:g} V, {MODEL}, "
          f"{TEMP:g} C, input edges {SLEW * 1e9:g} ns, "
          f"5 fF on each output. A 1 is > {HI:.2f} V, a 0 is < {LO:.2f} V "
          f"(at a sample time, or over a whole hold window; {S.section('function_low')}).", ""]
    status = 0
    for spec, (w, dt) in zip(specs, results):
        rows, ok_all, canary_failed, delays = evaluate(spec, w, args.expect_fail)
        cell = spec["cell"]
        print(f"\n== {cell}  (ngspice {dt:.1f} s)")
        for label, node, exp, when, meas, ok in rows:
            print(f"  {'ok  ' if ok else 'FAIL'} {label:48s} {node:4s} exp {exp} "
                  f"@{when:>9s} ns  {meas}")
        for label, d in delays:
            print(f"  info {label:30s} {'n/a' if d is None else f'{d * 1e12:7.1f} ps'}")
        if args.expect_fail:
            good = ok_all and canary_failed
            print(f"  self-check: inverted '{spec['canary']}' "
                  f"{'FAILED as required' if canary_failed else 'PASSED -- bench cannot fail!'}"
                  f"{'' if ok_all else '; other checks failed too'}")
        else:
            good = ok_all and all(d is not None for _, d in delays)
        if not good:
            status = 1
        md += table(cell, rows) + ["",
                                   "| delay (50 % -> 50 %) | ps |", "|---|---|"]
        md += [f"| {l} | {'n/a' if d is None else f'{d * 1e12:.1f}'} |" for l, d in delays]
        md += ["", f"{cell}: {'PASS' if good else 'FAIL'} (ngspice {dt:.1f} s)", ""]

    mode = "expect-fail self-check" if args.expect_fail else "bench"
    print(f"\nstorage {mode}: {'PASS' if status == 0 else 'FAIL'} "
          f"({time.time() - t_all:.1f} s wall)")
    if not args.expect_fail:
        os.makedirs(os.path.dirname(args.report), exist_ok=True)
        with open(args.report, "w") as f:
            f.write("\n".join(md))
        print(f"wrote {os.path.relpath(args.report, REPO)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
