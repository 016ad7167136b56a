#!/usr/bin/env python3
"""A Liberty file against fresh simulations of the extracted cells.

    check_lib.py --lib <file.lib> [--netlist-dir build/extract] [--out DIR] [--jobs 3]

For every cell with delay arcs, one arc is re-simulated at one interior point of its tables
and every delay and transition table of that arc (cell_rise, cell_fall, rise_transition,
fall_transition) must agree with the file within TOL (check_lib_tolerance, specification
section 6).  This bench is separate from the
characterizer (char/characterize.py): its own decks, stimulus and measurement (waveforms read
back and crossed here), batch ngspice on the Magic R+C extraction <netlist-dir>/<cell>.spice.

What the Liberty file itself sets: supply and temperature (its default operating conditions),
the kit model section (from the operating conditions' name, a built corner of the
specification's section 4: typ -> mos_tt, slow -> mos_ss, fast -> mos_ff; it must agree with a
"(mos_xx)" in the library comment when there is one, and the file's supply and temperature
with that corner's row), the delay and slew thresholds, slew_derate_from_library and the table
indices.

Run folders: every ngspice run goes to <out>/<cell>; --out (default build/check_lib/runs/<the
--lib path, / as _>) is locked for the whole run, so a second check of the same folder waits
instead of sharing it.  A transient is bounded by a count of time points (sim.point_cap).

Arc: the first output's clock arc (rising_edge: CLK->Q, GATE->Q) for storage cells, else the
last related pin of the first output.  Point: the k-th cell (in file order) takes slew index
1 + k mod (n-2) and load index 1 + (2k+1) mod (m-2): never the first or last index.
Stimulus: linear input ramps whose threshold-to-threshold time is the table slew times the
derate; the measured output carries the table load, other outputs the smallest load.
Combinational arcs: every sensitizing vector of the other inputs (from the pin's function in
the file), each one an own cell copy with the related pin rising then falling; the tables hold
the worst vector, so the maximum over vectors is compared.  Storage arcs: the data pin is
set, then the clock (enable) pin rises at the table slew with the stored value opposite, once
for a rising and once for a falling output; asynchronous pins (clear / preset) held inactive.
Exit 1 naming cell, arc, table, point and both values on any disagreement.
"""

import argparse
import concurrent.futures as cf
import fcntl
import itertools
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sim  # noqa: E402
from sim import ROOT, SimError  # noqa: E402
import libparse  # noqa: E402  (char/, on the path through sim)
import spec  # noqa: E402  (signoff/spec.py, on the path through sim)

S = spec.load()
TOL = S.number("check_lib_tolerance") / 100
BUILT = {c["name"]: c for c in S.corners("built")}
SECTIONS = {name: c["model"] for name, c in BUILT.items()}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LEAD = 2.0                    # ns before the first edge
DATA_SLEW = 0.1               # ns, data pin of a storage cell (it settles long before the clock)


class LibError(Exception):
    pass


# ------------------------------------------------------------------ the Liberty file
class Library:
    def __init__(self, path):
        self.path = path
        try:
            self.lib = libparse.read(path)
        except ValueError as e:
            raise LibError(f"{path}: {e}") from None
        a = self.lib.attrs
        name = a.get("default_operating_conditions")
        oc = self.lib.one("operating_conditions", name) if name else None
        if oc is None:
            raise LibError(f"{path}: no operating_conditions group named by "
                           f"default_operating_conditions")
        self.vdd, self.temp = float(oc.attrs["voltage"]), float(oc.attrs["temperature"])
        corner = name.split("_")[0]
        if corner not in SECTIONS:
            raise LibError(f"{path}: operating conditions '{name}' name no corner of {SECTIONS}")
        self.section = SECTIONS[corner]
        row = BUILT[corner]
        if abs(self.vdd - row["vdd"]) > 1e-9 or abs(self.temp - row["temp"]) > 1e-9:
            raise LibError(f"{path}: operating conditions '{name}' are {self.vdd:g} V "
                           f"{self.temp:g} C, the {corner} corner of the specification (section "
                           f"{row['section']}) is {row['vdd']:g} V {row['temp']:g} C")
        said = re.findall(r"\((mos_\w+)\)", a.get("comment", ""))
        if said and said[0] != self.section:
            raise LibError(f"{path}: comment says {said[0]}, operating conditions '{name}' "
                           f"mean {self.section}")
        try:
            self.th_in = {d: float(a[f"input_threshold_pct_{d}"]) / 100 for d in ("rise", "fall")}
            self.th_out = {d: float(a[f"output_threshold_pct_{d}"]) / 100
                           for d in ("rise", "fall")}
            self.slew_lo = {d: float(a[f"slew_lower_threshold_pct_{d}"]) / 100
                            for d in ("rise", "fall")}
            self.slew_hi = {d: float(a[f"slew_upper_threshold_pct_{d}"]) / 100
                            for d in ("rise", "fall")}
        except KeyError as e:
            raise LibError(f"{path}: no library attribute {e}") from None
        self.derate = float(a.get("slew_derate_from_library", "1.0"))

    def index(self, table, k):
        key = f"index_{k}"
        if key in table.complex:
            return libparse.floats(table.complex[key][0][0])
        tpl = self.lib.one("lu_table_template", table.args[0])
        if tpl is None or key not in tpl.complex:
            raise LibError(f"{self.path}: table template {table.args[0]} has no {key}")
        return libparse.floats(tpl.complex[key][0][0])

    def ramp(self, slew, rising):
        """0-100 % time of a linear ramp whose table slew is `slew`."""
        d = "rise" if rising else "fall"
        return slew * self.derate / (self.slew_hi[d] - self.slew_lo[d])


def pick_arc(lib, cell):
    """(output pin, timing group) or None for a cell without delay arcs."""
    outs = [p for p in cell.sub("pin") if p.attrs.get("direction") == "output"]
    for out in outs:
        arcs = [t for t in out.sub("timing") if any(t.one(k) for k in TABLES)]
        if not arcs:
            continue
        edge = [t for t in arcs if t.attrs.get("timing_type") == "rising_edge"]
        return out, (edge or arcs)[-1]
    return None


def point(lib, arc, k):
    """(slew index, load index, slew ns, load pF) of the k-th cell's interior point."""
    g = arc.one("cell_rise") or arc.one("cell_fall")
    i1, i2 = lib.index(g, 1), lib.index(g, 2)
    if len(i1) < 3 or len(i2) < 3:
        raise LibError(f"{lib.path}: table {g.args[0]} has no interior point")
    i = 1 + k % (len(i1) - 2)
    j = 1 + (2 * k + 1) % (len(i2) - 2)
    return i, j, i1[i], i2[j]


# ------------------------------------------------------------------ stimulus
def pwl(lib, edges, v0, slew):
    """PWL from value v0 with edges [(t50 ns, new value)], each a linear ramp of table slew
    `slew` centred on t50."""
    pts, v = [(0.0, v0)], v0
    for t, nv in edges:
        ramp = lib.ramp(slew, nv > v)
        pts += [(t - ramp / 2, v), (t + ramp / 2, nv)]
        v = nv
    return "PWL(" + " ".join(f"{t:.6g}n {x * lib.vdd:.6g}" for t, x in pts) + ")"


def comb_copies(lib, cell, out, arc, inputs):
    """One copy per sensitizing vector: related pin rises then falls."""
    rel, func = arc.attrs["related_pin"], out.attrs.get("function")
    if not func:
        raise LibError(f"{lib.path}: {cell.args[0]} pin {out.args[0]} has no function")
    side = [p for p in inputs if p != rel]
    copies = []
    for bits in itertools.product((0, 1), repeat=len(side)):
        vals = dict(zip(side, bits))
        lo = libparse.evaluate(func, {**vals, rel: 0})
        hi = libparse.evaluate(func, {**vals, rel: 1})
        if lo != hi:
            copies.append(dict(static=vals, clock=rel, start={rel: 0},
                               edges=[(rel, 1), (rel, 0)], out_after=[hi, lo]))
    if not copies:
        raise LibError(f"{lib.path}: {cell.args[0]} {rel}->{out.args[0]}: no sensitizing vector")
    return copies


def storage_copy(lib, cell, out, arc, inputs):
    """The clock pin rises three times: stores 0 (or 1 for an inverted output), then the
    measured output rises, then falls."""
    ff, latch = cell.one("ff"), cell.one("latch")
    grp = ff or latch
    if grp is None:
        raise LibError(f"{lib.path}: {cell.args[0]}: rising_edge arc without ff or latch group")
    clock = arc.attrs["related_pin"]
    clock_expr = grp.attrs["clocked_on" if ff else "enable"]
    data_expr = grp.attrs["next_state" if ff else "data_in"]
    if clock_expr != clock or not re.fullmatch(r"\w+", data_expr):
        raise LibError(f"{lib.path}: {cell.args[0]}: unsupported storage group "
                       f"({clock_expr}, {data_expr}) for arc from {clock}")
    asyncs = [grp.attrs[k] for k in ("clear", "preset") if k in grp.attrs]
    others = [p for p in inputs if p not in (clock, data_expr)]
    static = None
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        if not any(libparse.evaluate(e, vals) for e in asyncs):
            static = vals
            break
    if static is None:
        raise LibError(f"{lib.path}: {cell.args[0]}: clear/preset cannot be made inactive")
    inverted = out.attrs.get("function") == grp.args[1]
    d_rise = 0 if inverted else 1          # data value that makes the output rise
    # Clear/preset pins start active and are released during the lead, and such a deck starts
    # from 0 V on every node (uic): ngspice can fail to find a flop's operating point (it
    # does for jw_dfrbp_1 at fast -40 C, depending only on the netlist's element order, even
    # with the clear asserted), and the clear sets a known state before the first edge.
    reset_first = [p for p in others
                   if any(libparse.evaluate(e, {**static, p: 1 - static[p]}) for e in asyncs)]
    return dict(static=static, clock=clock, data=data_expr, d_rise=d_rise,
                reset_first=reset_first)


# ------------------------------------------------------------------ measurement
def crossing(t, v, level, rising, after):
    """First time after `after` where v crosses `level` in the given direction (linear
    interpolation), or None."""
    m = t >= after
    tt, vv = t[m], v[m]
    s = (vv >= level) if rising else (vv <= level)
    k = np.argmax(s[1:] & ~s[:-1]) + 1 if np.any(s[1:] & ~s[:-1]) else None
    if k is None:
        return None
    return float(tt[k - 1] + (level - vv[k - 1]) * (tt[k] - tt[k - 1]) / (vv[k] - vv[k - 1]))


def measure(lib, t, vin, vout, t_edge, in_rising, out_rising):
    """(delay, transition) in ns of the output edge caused by the input edge at t_edge."""
    d_in, d_out = ("rise" if in_rising else "fall"), ("rise" if out_rising else "fall")
    start = (t_edge - 1.0) * 1e-9
    ti = crossing(t, vin, lib.th_in[d_in] * lib.vdd, in_rising, start)
    to = crossing(t, vout, lib.th_out[d_out] * lib.vdd, out_rising, start)
    lo, hi = lib.slew_lo[d_out] * lib.vdd, lib.slew_hi[d_out] * lib.vdd
    a = crossing(t, vout, lo if out_rising else hi, out_rising, start)
    b = crossing(t, vout, hi if out_rising else lo, out_rising, start)
    if None in (ti, to, a, b):
        return None
    return (to - ti) * 1e9, (b - a) * 1e9 / lib.derate


# ------------------------------------------------------------------ one cell
def check_cell(lib, cell, k, netlist_dir, out_dir):
    name = cell.args[0]
    out, arc = pick_arc(lib, cell)
    rel = arc.attrs["related_pin"]
    i, j, slew, load = point(lib, arc, k)
    tables = {t: libparse.table(arc.one(t))[i][j] for t in TABLES if arc.one(t)}
    # window per edge: the slowest entry of the arc's tables and the cell's constraints, x4
    slowest = max(max(max(r) for r in libparse.table(g)) for g in arc.groups
                  if g.kind in TABLES)
    for p in cell.sub("pin"):
        for t in p.sub("timing"):
            for g in t.groups:
                if g.kind.endswith("_constraint"):
                    slowest = max(slowest, max(max(r) for r in libparse.table(g)))
    win = 4 * slowest + 10.0
    inputs = [p.args[0] for p in cell.sub("pin") if p.attrs.get("direction") == "input"]
    outputs = [p.args[0] for p in cell.sub("pin") if p.attrs.get("direction") == "output"]
    netlist = os.path.join(netlist_dir, name + ".spice")
    rundir = os.path.join(out_dir, name)
    include = sim.prepare(rundir, lib.section)
    ports, text = sim.load_cell(netlist, name)
    if sorted(p for p in ports if p.upper() not in ("VDD", "VSS")) != sorted(inputs + outputs):
        raise LibError(f"{netlist}: ports {' '.join(ports)} differ from the pins of {name} "
                       f"in {lib.path}")
    small = lib.index(arc.one("cell_rise") or arc.one("cell_fall"), 2)[0]
    V = lib.vdd
    deck = [f"* check_lib {name} {rel}->{out.args[0]} ({os.path.basename(lib.path)})",
            f".include {include}", f".temp {lib.temp:g}", ".options method=gear reltol=1e-5",
            text, f"Vvdd vdd 0 {V:g}"]
    probes, events = [], []       # events: (copy, input node, t50, in rising, out rising)
    if arc.attrs.get("timing_type") == "rising_edge":
        copies = [storage_copy(lib, cell, out, arc, inputs)]
    else:
        copies = comb_copies(lib, cell, out, arc, inputs)
    for n, c in enumerate(copies):
        nodes = {"VDD": "vdd", "VSS": "0"}
        nodes.update({p: f"c{n}_{p.lower()}" for p in inputs + outputs})
        for p, v in c["static"].items():
            if p in c.get("reset_first", ()):
                deck.append(f"V{n}_{p} {nodes[p]} 0 {pwl(lib, [(LEAD / 2, v)], 1 - v, DATA_SLEW)}")
            else:
                deck.append(f"V{n}_{p} {nodes[p]} 0 {v * V:g}")
        clk = c["clock"]
        if "data" in c:
            # clock edges at LEAD+win*(1,3,5); data set in the low phases before them
            d, dr = c["data"], c["d_rise"]
            t1, t2, t3 = (LEAD + win * m for m in (1, 3, 5))
            ck = [(t1, 1), (t1 + win, 0), (t2, 1), (t2 + win, 0), (t3, 1)]
            deck.append(f"V{n}_{clk} {nodes[clk]} 0 {pwl(lib, ck, 0, slew)}")
            dd = [(t1 + 1.5 * win, dr), (t2 + 1.5 * win, 1 - dr)]
            deck.append(f"V{n}_{d} {nodes[d]} 0 {pwl(lib, dd, 1 - dr, DATA_SLEW)}")
            events += [(n, nodes[clk], t2, True, True), (n, nodes[clk], t3, True, False)]
            tstop = t3 + win
        else:
            t1, t2 = LEAD + win, LEAD + 2 * win
            deck.append(f"V{n}_{clk} {nodes[clk]} 0 {pwl(lib, [(t1, 1), (t2, 0)], 0, slew)}")
            hi, lo = c["out_after"]
            events += [(n, nodes[clk], t1, True, bool(hi)), (n, nodes[clk], t2, False, bool(lo))]
            tstop = t2 + win
        for p in outputs:
            deck.append(f"C{n}_{p} {nodes[p]} 0 {(load if p == out.args[0] else small) * 1e3:g}f")
        deck.append(sim.instance(f"X{n}", name, ports, nodes))
        probes += [nodes[clk], nodes[out.args[0]]]
    probes = sorted(set(probes))
    uic = " uic" if any(c.get("reset_first") for c in copies) else ""
    deck += [f".tran {lib.ramp(slew, True) / 50:.4g}n {tstop:.6g}n 0 {win / 200:.4g}n{uic}",
             ".control", "set wr_singlescale", "run",
             "wrdata out.txt " + " ".join(f"v({p})" for p in probes), ".endc"]
    sim.run(rundir, deck, max_points=sim.point_cap(tstop, win / 200))
    t, cols = sim.read_wrdata(os.path.join(rundir, "out.txt"), probes)
    got = {}
    for n, node, t50, in_r, out_r in events:
        m = measure(lib, t, cols[node], cols[f"c{n}_{out.args[0].lower()}"], t50, in_r, out_r)
        if m is None:
            raise SimError(f"{name}: copy {n}: no output {'rise' if out_r else 'fall'} after "
                           f"the {rel} edge at {t50:g} ns (see {rundir}/deck.sp)")
        kind = "rise" if out_r else "fall"
        got[f"cell_{kind}"] = max(got.get(f"cell_{kind}", -1e9), m[0])
        got[f"{kind}_transition"] = max(got.get(f"{kind}_transition", -1e9), m[1])
    rows = []
    for tb, lv in tables.items():
        sv = got[tb]
        err = abs(sv - lv) / abs(lv)
        rows.append((err <= TOL, f"{name} {rel}->{out.args[0]} {tb} [slew {slew:g} ns, load "
                     f"{load * 1e3:g} fF]: lib {lv:.4g} ns, spice {sv:.4g} ns "
                     f"({100 * err:.1f} %, {len(copies)} vector(s))"))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist-dir", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--out", help="folder of the ngspice runs, one sub-folder per cell, locked "
                    "while this runs (default build/check_lib/runs/<--lib path, / as _>)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--cells", help="comma-separated subset (points stay those of the full run)")
    a = ap.parse_args()
    try:
        lib = Library(a.lib)
    except (LibError, OSError) as e:
        print(f"check_lib: FAIL {e}")
        return 1
    out_dir = os.path.abspath(a.out or default_out(a.lib))
    todo = [(k, c) for k, c in enumerate(c for c in lib.lib.sub("cell") if pick_arc(lib, c))]
    if a.cells:
        want = set(a.cells.split(","))
        unknown = want - {c.args[0] for _, c in todo}
        if unknown:
            print(f"check_lib: FAIL {a.lib}: no cell with delay arcs named {sorted(unknown)}")
            return 1
        todo = [(k, c) for k, c in todo if c.args[0] in want]
    print(f"check_lib: {a.lib}: {lib.section} {lib.vdd:g} V {lib.temp:g} C, "
          f"{len(todo)} cells with delay arcs, tolerance {100 * TOL:g} % "
          f"({S.section('check_lib_tolerance')}), runs in {out_dir}", flush=True)
    lock = claim(out_dir)
    bad = 0
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        futs = {ex.submit(check_cell, lib, c, k, a.netlist_dir, out_dir): c.args[0]
                for k, c in todo}
        for f in cf.as_completed(futs):
            try:
                rows = f.result()
            except (LibError, SimError, KeyError, ValueError) as e:
                rows = [(False, f"{futs[f]}: {e}")]
            for ok, text in rows:
                bad += not ok
                print(("ok   " if ok else "FAIL ") + text, flush=True)
    if not todo:
        print(f"check_lib: FAIL {a.lib}: no cell with delay arcs")
        return 1
    lock.close()
    print(f"check_lib: {'OK' if not bad else 'FAIL'} {a.lib} ({bad} disagreement(s))")
    return 1 if bad else 0


def default_out(lib_path):
    """build/check_lib/runs/<the Liberty file's path under the work tree, / as _>: a folder
    of its own for every file checked (damaged copies of one file share its name)."""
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
