"""What every bench of the independent Liberty check shares: the Liberty file read as a
corner of the specification, one cell's extracted netlist wired into decks, ngspice runs with
a cache keyed by the deck, and the Entry that a bench returns for the verdict.

The benches (delay.py, constraint.py, static.py, limits.py) build their own decks and measure
their own waveforms; nothing here comes from the characterizer (char/characterize.py)."""

import fcntl
import hashlib
import itertools
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tests", "function"))
import sim  # noqa: E402  batch ngspice, netlist loading, time-point cap
from sim import SimError  # noqa: E402,F401
import libparse  # noqa: E402  (char/, on the path through sim)
import spec  # noqa: E402  (signoff/spec.py, on the path through sim)

S = spec.load()
TOL = S.number("check_lib_tolerance") / 100
BUILT = {c["name"]: c for c in S.corners("built")}
# every simulation result, keyed by the deck it came from: damaged copies of a Liberty file
# re-simulate nothing that their decks share with the file they came from
SIM_CACHE = os.path.join(ROOT, "build", "check_lib", "sims")


class LibError(Exception):
    pass


# ------------------------------------------------------------------ the Liberty file
class Library:
    """A Liberty file as one built corner of the specification (section 4): supply,
    temperature and kit model section from its default operating conditions, which must
    equal that corner's row; thresholds, slew derate and table indices from the file."""

    def __init__(self, path):
        self.path = path
        try:
            self.lib = libparse.read(path)
        except (ValueError, IndexError) as e:
            raise LibError(f"{path}: {e}") from None
        a = self.lib.attrs
        name = a.get("default_operating_conditions")
        oc = self.lib.one("operating_conditions", name) if name else None
        if oc is None:
            raise LibError(f"{path}: no operating_conditions group named by "
                           f"default_operating_conditions")
        self.vdd, self.temp = float(oc.attrs["voltage"]), float(oc.attrs["temperature"])
        corner = name.split("_")[0]
        if corner not in BUILT:
            raise LibError(f"{path}: operating conditions '{name}' name no built corner of the "
                           f"specification ({', '.join(BUILT)})")
        row = BUILT[corner]
        self.corner, self.section = corner, row["model"]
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

    def cells(self):
        return self.lib.sub("cell")

    def index(self, table, k):
        """index_k of a table group: its own, else its template's."""
        key = f"index_{k}"
        if key in table.complex:
            return libparse.floats(table.complex[key][0][0])
        tpl = (self.lib.one("lu_table_template", table.args[0]) or
               self.lib.one("power_lut_template", table.args[0]))
        if tpl is None or key not in tpl.complex:
            raise LibError(f"{self.path}: table template {table.args[0]} has no {key}")
        return libparse.floats(tpl.complex[key][0][0])

    def ramp(self, slew, rising):
        """0-100 % time of a linear ramp whose table slew is `slew` (ns)."""
        d = "rise" if rising else "fall"
        return slew * self.derate / (self.slew_hi[d] - self.slew_lo[d])

    def pwl(self, v0, edges, slew):
        """ngspice PWL source value: logic v0 (0/1), then edges [(t50 ns, logic value)] or
        [(t50, value, own slew)], each a linear ramp of table slew `slew` (or its own)
        centred on its t50."""
        pts, v = [(0.0, v0)], v0
        for t, nv, *own in edges:
            if nv == v:
                continue
            r = self.ramp(own[0] if own else slew, nv > v)
            if t - r / 2 < pts[-1][0] - 1e-9:
                raise ValueError(f"overlapping ramps at {t:g} ns")
            pts += [(t - r / 2, v), (t + r / 2, nv)]
            v = nv
        if len(pts) == 1:
            return f"{v0 * self.vdd:g}"
        return "PWL(" + " ".join(f"{t:.6g}n {x * self.vdd:.6g}" for t, x in pts) + ")"


def pins(cell, direction):
    return [p.args[0] for p in cell.sub("pin") if p.attrs.get("direction") == direction]


def storage(cell):
    """(group, clock pin, data pin, [async expressions]) of a cell's ff or latch group, or
    None for a combinational cell."""
    ff, latch = cell.one("ff"), cell.one("latch")
    grp = ff or latch
    if grp is None:
        return None
    clock = grp.attrs["clocked_on" if ff else "enable"]
    data = grp.attrs["next_state" if ff else "data_in"]
    asyncs = [grp.attrs[k] for k in ("clear", "preset") if k in grp.attrs]
    return grp, clock, data, asyncs


def released(cell, st):
    """Values of the input pins other than clock and data that leave the asynchronous pins
    (clear, preset) of storage group st (from storage()) inactive."""
    _, clock, data, asyncs = st
    named = set(re.findall(r"[A-Za-z_]\w*", f"{clock} {data}"))
    rest = [p for p in pins(cell, "input") if p not in named]
    for bits in itertools.product((0, 1), repeat=len(rest)):
        vals = dict(zip(rest, bits))
        if not any(libparse.evaluate(e, vals) for e in asyncs):
            return vals
    raise ValueError(f"{cell.args[0]}: its clear / preset cannot be made inactive")


# ------------------------------------------------------------------ verdict
@dataclass
class Entry:
    """One Liberty value beside its re-simulation.  `kind` names the entry type (the
    Liberty attribute or table: cell_rise, setup_rising rise_constraint, leakage_power, ...);
    `what` says where (pins, state, table point).  Within the limit when
    |lib - sim| <= max(TOL x |sim|, floor)."""
    cell: str
    kind: str
    what: str
    lib: float
    sim: float
    unit: str
    floor: float = 0.0

    def ok(self):
        return abs(self.lib - self.sim) <= max(TOL * abs(self.sim), self.floor)

    def text(self):
        if TOL * abs(self.sim) >= self.floor:
            off = f"{100 * abs(self.lib - self.sim) / abs(self.sim):.1f} %"
        else:       # the floor is the limit here: say the difference, not a ratio to ~0
            off = f"{abs(self.lib - self.sim):.3g} {self.unit}"
        fl = f", floor {self.floor:g} {self.unit}" if self.floor else ""
        return (f"{self.cell} {self.kind} {self.what}: lib {self.lib:.5g} {self.unit}, "
                f"spice {self.sim:.5g} {self.unit} ({off}{fl})")


@dataclass
class Fact:
    """A Liberty statement checked in kind, not in size (a timing_sense against the measured
    edges, a table that must exist): `holds` says whether the simulation bears it out."""
    cell: str
    kind: str
    what: str
    holds: bool = True

    def ok(self):
        return self.holds

    def text(self):
        return f"{self.cell} {self.kind} {self.what}"


def Mismatch(cell, kind, what):
    """A Fact the simulation contradicts: always a failure."""
    return Fact(cell, kind, what, False)


# ------------------------------------------------------------------ one cell on ngspice
class Bench:
    """One cell of one Liberty file on its extracted netlist.  Decks are built from
    head() + the bench's own lines; tran() and op() run them in <out>/<name> (one folder a
    run) unless the same deck ran before (SIM_CACHE)."""

    def __init__(self, lib, cell, netlist_dir, out_dir):
        self.lib, self.cell = lib, cell
        self.name = cell.args[0]
        self.inputs, self.outputs = pins(cell, "input"), pins(cell, "output")
        netlist = os.path.join(netlist_dir, self.name + ".spice")
        self.ports, self.subckt = sim.load_cell(netlist, self.name)
        signal = sorted(p for p in self.ports if p.upper() not in ("VDD", "VSS"))
        if signal != sorted(self.inputs + self.outputs):
            raise LibError(f"{netlist}: ports {' '.join(self.ports)} differ from the pins of "
                           f"{self.name} in {lib.path}")
        self.out_dir = os.path.join(out_dir, self.name)

    def instance(self, tag, nodes):
        """X line of copy `tag`; nodes maps pins to circuit nodes, VDD/VSS default to the
        copy's own supply node vdd_<tag> and ground."""
        full = {"VDD": f"vdd_{tag}", "VSS": "0", **nodes}
        return sim.instance(f"X{tag}", self.name, self.ports, full)

    def head(self, title, options="method=gear reltol=1e-5"):
        # the corner, not the file: a damaged copy of the file shares the deck (and its cache)
        return [f"* {self.name}: {title} ({self.lib.corner} corner)",
                "@INCLUDE@", f".temp {self.lib.temp:g}", f".options {options}", self.subckt]

    def tran(self, name, lines, probes, tstop, maxstep, tstep=None, uic=False):
        """Transient of lines (from head()) to tstop ns with max step maxstep ns; returns
        (time s, {probe: samples}) for probes like 'v(a)' or 'i(vdd_0)'."""
        tstep = tstep or maxstep / 10
        deck = list(lines) + [
            f".tran {tstep:.4g}n {tstop:.6g}n 0 {maxstep:.4g}n" + (" uic" if uic else ""),
            ".control", "set wr_singlescale", "run", "wrdata out.txt " + " ".join(probes),
            ".endc"]
        t, cols = self._run(name, deck, probes, sim.point_cap(tstop, maxstep))
        return t, cols

    def op(self, name, lines, probes):
        """Operating point of lines; returns {probe: value}.  One that ngspice finds only
        by its transient fallback is a SimError."""
        deck = list(lines) + [".control", "op",
                              "print " + " ".join(probes) + " > out.txt", ".endc"]
        return self._run(name, deck, probes, None, op=True)

    def _run(self, name, deck, probes, cap, op=False):
        key_text = "\n".join(deck).replace("@INCLUDE@", f"* models {self.lib.section}")
        key = hashlib.sha256(key_text.encode()).hexdigest()[:32]
        cache = os.path.join(SIM_CACHE, key[:2], key + ".npz")
        os.makedirs(os.path.dirname(cache), exist_ok=True)
        with open(cache + ".lock", "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)      # a second run of the same deck waits for it
            if not os.path.exists(cache):
                rundir = os.path.join(self.out_dir, name)
                include = sim.prepare(rundir, self.lib.section)
                deck = [l.replace("@INCLUDE@", f".include {include}") for l in deck]
                sim.run(rundir, deck, max_points=cap, strict_op=op)
                if op:
                    vals = read_print(os.path.join(rundir, "out.txt"), probes)
                    arrays = {f"p{k}": np.array([vals[p]]) for k, p in enumerate(probes)}
                else:
                    t, cols = sim.read_wrdata(os.path.join(rundir, "out.txt"), probes)
                    arrays = {"t": t, **{f"p{k}": cols[p] for k, p in enumerate(probes)}}
                tmp = cache + ".tmp.npz"
                np.savez(tmp, **arrays)
                os.replace(tmp, cache)
        z = np.load(cache)
        if op:
            return {p: float(z[f"p{k}"][0]) for k, p in enumerate(probes)}
        return z["t"], {p: z[f"p{k}"] for k, p in enumerate(probes)}


def read_print(path, probes):
    """Values of an ngspice `print a b c > file` of an operating point."""
    if not os.path.exists(path):
        raise SimError(f"{path}: ngspice wrote no values")
    vals = {}
    for line in open(path):
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    missing = [p for p in probes if p.lower() not in vals]
    if missing:
        raise SimError(f"{path}: no value of {' '.join(missing)}")
    return {p: vals[p.lower()] for p in probes}


# ------------------------------------------------------------------ waveforms
def crossing(t, v, level, rising, after, before=None):
    """First time (s) in [after, before] where v crosses level in the given direction
    (linear interpolation), or None."""
    m = (t >= after) & (t <= before if before is not None else True)
    tt, vv = t[m], v[m]
    s = (vv >= level) if rising else (vv <= level)
    hit = np.nonzero(s[1:] & ~s[:-1])[0]
    if not len(hit):
        return None
    k = hit[0] + 1
    return float(tt[k - 1] + (level - vv[k - 1]) * (tt[k] - tt[k - 1]) / (vv[k] - vv[k - 1]))


def integral(t, y, a, b):
    """Integral of samples y(t) from a to b (s), trapezoids, ends interpolated."""
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)
