#!/usr/bin/env python3
"""Every entry of a Liberty file against fresh simulations of the extracted cells.

    check_lib.py --lib <file.lib> [--netlist-dir build/extract] [--out DIR] [--jobs N]
                 [--cells a,b] [--benches delay,constraint,static,limits]

The library's independent check: its own decks, stimulus and measurements, batch ngspice on
the Magic R+C extraction <netlist-dir>/<cell>.spice, nothing from the characterizer
(char/characterize.py).  The benches, one module each:
  delay       every timing arc: cell_rise, cell_fall, rise_transition, fall_transition at
              the interior corners of its tables (combinational arcs both, clock and
              clear arcs the fast edge into the large load), output edges measured
              (timing_type, timing_sense); internal_power of every arc and of every
              clock and clear pin
  constraint  setup, hold, recovery, removal (rise and fall of the constrained pin) at one
              interior point; min_pulse_width_high / _low
  static      rise_capacitance, fall_capacitance, capacitance of every input; every
              leakage_power state and cell_leakage_power
  limits      max_capacitance and max_transition of every output against
              max_capacitance_rule
Conventions and limits are the specification's (docs/specification.md sections 5 and 6):
a value is within the limit when |lib - spice| <= check_lib_tolerance x |spice| (or, for
leakage, within leakage_floor).  The file's default operating conditions must be a built
corner of section 4 (supply, temperature, kit model section).

Every ngspice run goes to <out>/<cell>/<deck name>; --out (default build/check_lib/runs/<the
--lib path, / as _>) is locked for the whole run.  Results are kept by the hash of their deck
(common.SIM_CACHE): a damaged copy of a file re-simulates only the decks it changes.
Exit 1 naming cell, entry type, point and both values on any disagreement."""

import argparse
import collections
import concurrent.futures as cf
import fcntl
import importlib
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import common  # noqa: E402
from common import ROOT, S, TOL, Bench, LibError, Library, SimError  # noqa: E402

BENCHES = ("delay", "constraint", "static", "limits")


def check_cell(lib, cell, benches, netlist_dir, out_dir):
    """Entries of every bench for one cell."""
    bench = Bench(lib, cell, netlist_dir, out_dir)
    res = []
    for b in benches:
        res += importlib.import_module(b).entries(bench)
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist-dir", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--out", help="folder of the ngspice runs, one sub-folder per cell, locked "
                    "while this runs (default build/check_lib/runs/<--lib path, / as _>)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--cells", help="comma-separated subset")
    ap.add_argument("--benches", help=f"comma-separated subset of {','.join(BENCHES)} "
                    "(default: the specification's check_lib_benches, section 6)")
    ap.add_argument("--summary", help="JSON file: entries checked and largest deviation per "
                    "type (read by report.py)")
    a = ap.parse_args()
    try:
        lib = Library(a.lib)
    except (LibError, OSError) as e:
        print(f"check_lib: FAIL {e}")
        return 1
    benches = a.benches.split(",") if a.benches else S.words("check_lib_benches")
    unknown = set(benches) - set(BENCHES)
    if unknown:
        print(f"check_lib: FAIL no bench named {sorted(unknown)} (there are {BENCHES})")
        return 2
    cells = [c for c in lib.cells() if common.pins(c, "input") or common.pins(c, "output")]
    if a.cells:
        want = a.cells.split(",")
        unknown = set(want) - {c.args[0] for c in cells}
        if unknown:
            print(f"check_lib: FAIL {a.lib}: no cell with pins named {sorted(unknown)}")
            return 1
        cells = [c for c in cells if c.args[0] in want]
    if not cells:
        print(f"check_lib: FAIL {a.lib}: no cell with pins")
        return 1
    # storage cells take longest: they start first
    cells.sort(key=lambda c: not common.storage(c))
    out_dir = os.path.abspath(a.out or default_out(a.lib))
    print(f"check_lib: {a.lib}: {lib.section} {lib.vdd:g} V {lib.temp:g} C, {len(cells)} "
          f"cells, benches {','.join(benches)}, tolerance {100 * TOL:g} % "
          f"({S.section('check_lib_tolerance')}), runs in {out_dir}", flush=True)
    lock = claim(out_dir)
    start, cpu0 = time.time(), children_cpu()
    bad, count, worst = 0, collections.Counter(), {}
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(check_cell, lib, c, benches, a.netlist_dir, out_dir): c.args[0]
                for c in cells}
        for f in cf.as_completed(futs):
            try:
                rows = f.result()
            except (LibError, SimError, KeyError, ValueError) as e:
                rows = [common.Mismatch(futs[f], "bench", f"could not be checked: {e}")]
            for r in sorted(rows, key=lambda r: (r.kind, r.what)):
                ok = r.ok()
                bad += not ok
                count[r.kind] += 1
                # the worst entry of a type: the largest share of its limit used
                # (|lib - spice| over the larger of the relative limit and the floor)
                if isinstance(r, common.Entry):
                    used = abs(r.lib - r.sim) / max(TOL * abs(r.sim), r.floor, 1e-30)
                    if used > worst.get(r.kind, (-1,))[0]:
                        worst[r.kind] = (used, deviation(r), f"{r.cell} {r.what}")
                print(("ok   " if ok else "FAIL ") + r.text(), flush=True)
    lock.close()
    print("check_lib: entries checked per type (largest deviation):")
    for k in sorted(count):
        w = worst.get(k)
        print(f"  {k}: {count[k]}" + (f" ({w[1]}, {w[2]})" if w else ""))
    wall, cpu = time.time() - start, children_cpu() - cpu0
    print(f"check_lib: {'OK' if not bad else 'FAIL'} {a.lib}: {sum(count.values())} entries, "
          f"{bad} outside the limit; {wall:.0f} s wall, {cpu:.0f} s ngspice CPU")
    if a.summary:
        with open(a.summary, "w") as f:
            json.dump(dict(lib=os.path.basename(a.lib), corner=lib.corner, failed=bad,
                           types={k: dict(count=count[k], worst=worst.get(k)) for k in count}),
                      f, indent=1, sort_keys=True)
    return 1 if bad else 0


def deviation(r):
    """An entry's deviation as its limit reads it: relative, or absolute under a floor."""
    if TOL * abs(r.sim) >= r.floor:
        return f"{100 * abs(r.lib - r.sim) / abs(r.sim):.1f} %"
    return f"{abs(r.lib - r.sim):.3g} {r.unit} (floor {r.floor:g} {r.unit})"


def children_cpu():
    t = os.times()
    return t.children_user + t.children_system


def default_out(lib_path):
    """build/check_lib/runs/<the Liberty file's path under the work tree, / as _>: a folder
    of its own for every file checked."""
    path = os.path.abspath(lib_path)
    rel = os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path
    return os.path.join(ROOT, "build", "check_lib", "runs",
                        rel.rsplit(".", 1)[0].replace(os.sep, "_"))


def claim(out_dir):
    """Hold <out_dir>/.lock (flock) until the returned file is closed: no two check_lib runs
    write into one folder at the same time; the second waits for the first."""
    os.makedirs(out_dir, exist_ok=True)
    f = open(os.path.join(out_dir, ".lock"), "w")
    try:
        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        print(f"check_lib: {out_dir} is in use by another check_lib run; waiting for it",
              flush=True)
        fcntl.flock(f, fcntl.LOCK_EX)
    return f


if __name__ == "__main__":
    sys.exit(main())
