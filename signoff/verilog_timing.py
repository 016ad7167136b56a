#!/usr/bin/env python3
"""Every path delay and timing-check limit of the Verilog models is the typical Liberty entry it
comes from (specification section 6: `verilog_slew`, `verilog_load`, `verilog_timing_rule`,
`verilog_tolerance`), and every delay arc, constraint and pulse width of that Liberty has its
specify statement.

char/verilog.py writes the models from the Liberty; `make views-check` rebuilds them with the
same writer, so a fault of the writer (rise and fall exchanged, a table read at the wrong point,
the hold value in the setup's place) would be rebuilt byte for byte.  This check reads the two
files on its own: the Verilog's specify blocks with its own parser, the Liberty tables with its
own look-up (each table variable at the point the specification gives it), and the mapping from
a specify statement to its Liberty groups from the rule as the specification words it.

usage: signoff/verilog_timing.py [--verilog F] [--lib F]
       exit 0 when every value holds, 1 with one line per difference (file:line: cell statement:
       what differs), 2 on bad input (a file that cannot be read, a malformed specification)
"""
import argparse
import bisect
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
import spec  # noqa: E402
import libparse  # noqa: E402  (the group tree only: tables are read here)

VERILOG = os.path.join(ROOT, "views", "verilog", "jolt_warden.v")

# Liberty table variables: which coordinate of the point each one takes
SLEW_VARIABLES = ("input_net_transition", "input_transition_time",
                  "related_pin_transition", "constrained_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CHECK_KINDS = ("setup", "hold", "recovery", "removal")


class InputError(Exception):
    """a file or a value this check cannot read; the message names it"""


class Point:
    """the specification's point, tolerance and typical Liberty"""

    def __init__(self):
        try:
            S = spec.load()
            self.slew = S.number("verilog_slew")                 # ns
            self.load = S.number("verilog_load")                 # pF
            self.tolerance = S.number("verilog_tolerance") / 1000.0   # ps -> ns
            self.liberty = os.path.join(ROOT, "views", "lib", S.corner("typ")["liberty"])
        except spec.SpecError as e:
            raise InputError(str(e))


# ---- the Verilog models ------------------------------------------------------------------

class Statement:
    """one specify statement: a path (src, edge, dst, rise, fall) or a timing check
    (kind, events, limit)"""

    def __init__(self, cell, line, text):
        self.cell, self.line, self.text = cell, line, text
        self.kind = None          # 'path' or a check name
        self.edge = self.src = self.dst = None
        self.rise = self.fall = self.limit = None
        self.events = []          # [(edge or None, pin)] of a check

    def name(self):
        return f"{self.cell} {self.text}"


_PATH = re.compile(r"^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*[+-]?\s*(\*>|=>)\s*"
                   r"(?:\(\s*(\w+)\s*[+-]?:\s*[^)]*\)|(\w+))\s*\)\s*=\s*(.+)$")
_CHECK = re.compile(r"^\$(\w+)\s*\((.*)\)$")
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(text, where):
    text = text.strip()
    if not _NUM.match(text):
        raise ValueError(f"'{text}' is not a number ({where})")
    return float(text)


def _event(text):
    m = re.match(r"^(?:(posedge|negedge)\s+)?(\w+)$", text.strip())
    if not m:
        raise ValueError(f"event '{text.strip()}' is not 'posedge|negedge pin' or a pin")
    return m.group(1), m.group(2)


def parse_statement(cell, line, text):
    """a Statement, or ValueError naming what this check does not read"""
    st = Statement(cell, line, text)
    m = _PATH.match(text)
    if m:
        st.kind, st.edge, st.src = "path", m.group(1), m.group(2)
        st.dst = m.group(4) or m.group(5)
        value = m.group(6).strip()
        if value.startswith("(") and value.endswith(")"):
            value = value[1:-1]
        vals = [_number(v, "path delay") for v in value.split(",")]
        if len(vals) == 1:
            vals = vals * 2
        if len(vals) != 2:
            raise ValueError(f"{len(vals)} delays: this check reads one (rise = fall) or two "
                             "(rise, fall)")
        st.rise, st.fall = vals
        return st
    m = _CHECK.match(text)
    if not m:
        raise ValueError("neither a module path nor a timing check")
    st.kind = m.group(1)
    args = [a.strip() for a in m.group(2).split(",")]
    if st.kind in CHECK_KINDS:
        if len(args) < 3:
            raise ValueError(f"${st.kind} with {len(args)} arguments")
        st.events = [_event(args[0]), _event(args[1])]
        st.limit = _number(args[2], "limit")
    elif st.kind == "width":
        if len(args) < 2:
            raise ValueError(f"$width with {len(args)} arguments")
        st.events = [_event(args[0])]
        if st.events[0][0] is None:
            raise ValueError("$width of a pin without an edge")
        st.limit = _number(args[1], "limit")
    else:
        raise ValueError(f"${st.kind} is not a check of `verilog_timing_rule`")
    return st


def read_models(path):
    """({cell: (line of its module, [Statement])}, [(line, error)], header text)"""
    try:
        text = open(path).read()
    except OSError as e:
        raise InputError(f"{path}: {e.strerror}")
    lines = text.split("\n")
    header = "\n".join(ln for ln in lines[:20] if ln.startswith("//"))
    models, errors = {}, []
    cell = None
    in_specify = False
    pending, pending_line = "", 0
    for n, raw in enumerate(lines, 1):
        code = raw.split("//")[0].strip()
        m = re.match(r"^module\s+(\w+)", code)
        if m:
            cell = m.group(1)
            models[cell] = (n, [])
            continue
        if code.startswith("endmodule"):
            cell = None
            continue
        if code == "specify":
            in_specify = True
            continue
        if code == "endspecify":
            in_specify = False
            continue
        if not in_specify or not code:
            continue
        if not pending:
            pending_line = n
        pending += (" " if pending else "") + code
        if not pending.endswith(";"):
            continue
        statement = re.sub(r"\s+", " ", pending[:-1]).strip()
        pending = ""
        try:
            models[cell][1].append(parse_statement(cell, pending_line, statement))
        except ValueError as e:
            errors.append((pending_line, f"{cell} {statement}: {e}"))
    return models, errors, header


# ---- the Liberty --------------------------------------------------------------------------

class Liberty:
    def __init__(self, path):
        try:
            self.root = libparse.read(path)
        except (OSError, ValueError) as e:
            raise InputError(f"{path}: {e}")
        self.path = path
        self.templates = {g.args[0]: g for g in self.root.sub("lu_table_template") if g.args}

    def cells(self):
        return {g.args[0]: g for g in self.root.sub("cell")}

    def value(self, table, slew, load):
        """the table at the point: each variable takes the slew or the load, by its name;
        linear between index points (and past the last two)"""
        tpl = self.templates.get(table.args[0]) if table.args else None
        axes = []
        for k in ("1", "2"):
            var = tpl.attrs.get(f"variable_{k}") if tpl is not None else None
            idx = (table.complex.get(f"index_{k}") or
                   (tpl.complex.get(f"index_{k}") if tpl is not None else None))
            if var is None and idx is None:
                continue
            if var in SLEW_VARIABLES:
                x = slew
            elif var in LOAD_VARIABLES:
                x = load
            else:
                raise InputError(f"{self.path}: table {table.kind} ({table.args}) has variable "
                                 f"'{var}', which `verilog_timing_rule` does not place")
            if idx is None:
                raise InputError(f"{self.path}: table {table.kind} has no index_{k}")
            axes.append((libparse.floats(idx[0][0]), x))
        rows = [libparse.floats(r) for r in table.complex["values"][0]]
        if len(axes) == 1:
            return _linear(axes[0][0], rows[0], axes[0][1])
        if len(axes) != 2:
            raise InputError(f"{self.path}: table {table.kind} with {len(axes)} variables")
        (xs, x), (ys, y) = axes
        return _linear(xs, [_linear(ys, row, y) for row in rows], x)


def _linear(xs, vs, x):
    if len(xs) == 1:
        return vs[0]
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return vs[i] + (x - xs[i]) * (vs[i + 1] - vs[i]) / (xs[i + 1] - xs[i])


def _related(timing):
    return timing.attrs.get("related_pin", "").replace('"', "").split()


def _type(timing):
    return timing.attrs.get("timing_type", "combinational")


def active_edge(timing):
    """the edge of the related pin that makes a clear / preset group's output change, or None
    for either: a clear forces the output low, a preset high; positive_unate moves the output
    with the input"""
    sense = timing.attrs.get("timing_sense", "non_unate")
    if sense == "non_unate":
        return None
    output_rises = _type(timing) == "preset"
    return "posedge" if output_rises == (sense == "positive_unate") else "negedge"


def path_groups(cell, st):
    """pin dst's timing groups related to src that a path of st's edge describes"""
    pin = cell.one("pin", st.dst)
    out = []
    for t in (pin.sub("timing") if pin is not None else []):
        if st.src not in _related(t):
            continue
        tt = _type(t)
        if st.edge is None:
            ok = tt == "combinational"
        elif tt in ("clear", "preset"):
            ok = active_edge(t) in (None, st.edge)
        else:
            ok = tt == {"posedge": "rising_edge", "negedge": "falling_edge"}[st.edge]
        if ok:
            out.append(t)
    return out


def check_groups(cell, st):
    """(constrained pin, its edge, reference pin, the Liberty type its edge gives, the groups
    of that type in the constrained pin related to the reference); type and groups None when
    the reference has no edge"""
    if st.kind == "hold":
        (edge, ref), (data_edge, data) = st.events
    else:                       # setup: data first; recovery, removal: the released pin first
        (data_edge, data), (edge, ref) = st.events
    if edge is None:
        return data, data_edge, ref, None, None
    want = f"{st.kind}_{'rising' if edge == 'posedge' else 'falling'}"
    pin = cell.one("pin", data)
    groups = [t for t in (pin.sub("timing") if pin is not None else [])
              if ref in _related(t) and _type(t) == want]
    return data, data_edge, ref, want, groups


def _tables(groups, kind):
    return [g for t in groups for g in t.groups if g.kind == kind]


# ---- the comparison -----------------------------------------------------------------------

def expected(cell, st, lib, pt):
    """what `verilog_timing_rule` makes of a statement: {'rise', 'fall'} of a path, {'limit',
    'raw'} of a check (raw: before a negative constraint is written 0), with 'entry' naming the
    Liberty entry; a str saying what the Liberty lacks"""
    def at(table):
        return lib.value(table, pt.slew, pt.load)

    if st.kind == "path":
        groups = path_groups(cell, st)
        if not groups:
            return (f"the Liberty has no {'combinational' if st.edge is None else st.edge} arc "
                    f"of {st.dst} related to {st.src}")
        out = {"entry": f"the largest of {st.dst}'s "
                        f"{' / '.join(sorted({_type(t) for t in groups}))} groups related to "
                        f"{st.src}"}
        for key, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
            tabs = _tables(groups, table)
            out[key] = max(at(g) for g in tabs) if tabs else 0.0
        return out
    if st.kind == "width":
        edge, p = st.events[0]
        attr = "min_pulse_width_" + ("high" if edge == "posedge" else "low")
        pin = cell.one("pin", p)
        if pin is None or attr not in pin.attrs:
            return f"the Liberty has no {attr} on {p}"
        v = float(pin.attrs[attr])
        return {"limit": v, "raw": v, "entry": f"{attr} of {p}"}
    data, data_edge, ref, ttype, groups = check_groups(cell, st)
    if groups is None:
        return f"a ${st.kind} without an edge of its reference pin {ref}"
    tables = {"posedge": ["rise_constraint"], "negedge": ["fall_constraint"]}.get(
        data_edge, ["rise_constraint", "fall_constraint"])
    tabs = [g for k in tables for g in _tables(groups, k)]
    entry = f"{' or '.join(tables)} of {data}'s {ttype} group related to {ref}"
    if not tabs:
        return f"the Liberty has no {entry}"
    if len(tables) == 2:
        entry = f"the larger of {' and '.join(tables)} of {data}'s {ttype} group related to {ref}"
    raw = max(at(g) for g in tabs)
    return {"limit": max(0.0, raw), "raw": raw, "entry": entry}


def compare(models, lib, pt):
    """[(line, message)] of every value that is not its Liberty entry, and every Liberty entry
    without its statement; counts of modules, paths and checks"""
    found, counts = [], {"modules": 0, "paths": 0, "checks": 0}
    cells = lib.cells()
    tol = pt.tolerance + 1e-9

    def off(v, want):
        return abs(v - want) > tol

    for name, (mline, stmts) in models.items():
        counts["modules"] += 1
        cell = cells.get(name)
        for st in stmts:
            counts["paths" if st.kind == "path" else "checks"] += 1
            want = expected(cell, st, lib, pt) if cell is not None else \
                f"the Liberty has no cell {name}"
            if isinstance(want, str):
                found.append((st.line, f"{st.name()}: {want}"))
            elif st.kind == "path":
                got = {"rise": st.rise, "fall": st.fall}
                bad = [k for k in ("rise", "fall") if off(got[k], want[k])]
                if bad:
                    what = "; ".join(f"{k} {got[k]:.4f} ns, Liberty cell_{k} {want[k]:.4f} ns"
                                     for k in bad)
                    if len(bad) == 2 and not off(st.rise, want["fall"]) \
                            and not off(st.fall, want["rise"]):
                        what = "rise and fall exchanged: " + what
                    found.append((st.line, f"{st.name()}: {what} ({want['entry']})"))
            elif off(st.limit, want["limit"]):
                clamp = (f", from {want['raw']:.4f} ns: a negative constraint is written 0"
                         if want["raw"] < 0 else "")
                found.append((st.line, f"{st.name()}: limit {st.limit:.4f} ns, Liberty "
                              f"{want['limit']:.4f} ns ({want['entry']}{clamp})"))
        if cell is not None:
            found += [(mline, m) for m in missing(name, cell, stmts)]
    for name, cell in cells.items():
        if name not in models and any(missing(name, cell, [])):
            found.append((1, f"{name}: the Liberty has timing for it, the Verilog no module"))
    return found, counts


def missing(name, cell, stmts):
    """the Liberty entries of a cell that no statement stands for"""
    out = []
    paths = [s for s in stmts if s.kind == "path"]
    for pin in cell.sub("pin"):
        p = pin.args[0]
        for t in pin.sub("timing"):
            tt = _type(t)
            rel = " ".join(_related(t))
            if tt in DELAY_TYPES:
                if not any(g.kind in ("cell_rise", "cell_fall") for g in t.groups):
                    continue
                if not any(t in path_groups(cell, s) for s in paths if s.dst == p):
                    out.append(f"{name}: Liberty {tt} arc of {p} related to {rel} has no "
                               "specify path")
                continue
            kind = tt.rsplit("_", 1)[0]
            if kind not in CHECK_KINDS or not tt.endswith(("_rising", "_falling")):
                out.append(f"{name}: Liberty timing_type {tt} of {p} is not in "
                           "`verilog_timing_rule`")
                continue
            if not any(s.kind == kind and t in (check_groups(cell, s)[4] or []) for s in stmts):
                out.append(f"{name}: Liberty {tt} of {p} related to {rel} has no ${kind}")
        for side, edge in (("high", "posedge"), ("low", "negedge")):
            if f"min_pulse_width_{side}" in pin.attrs and not any(
                    s.kind == "width" and s.events[0] == (edge, p) for s in stmts):
                out.append(f"{name}: Liberty min_pulse_width_{side} of {p} has no "
                           f"$width({edge} {p}, ...)")
    return out


def check_header(header, pt):
    """the point the file says it holds must be the specification's"""
    m = re.search(r"slew\s+([\d.]+)\s*ns,\s*load\s+([\d.]+)\s*fF", header)
    if not m:
        return ["the header does not say at which slew and load (\"slew X ns, load Y fF\") "
                "its values were read"]
    slew, load = float(m.group(1)), float(m.group(2)) / 1000.0
    if abs(slew - pt.slew) > 1e-9 or abs(load - pt.load) > 1e-12:
        return [f"the header says slew {m.group(1)} ns, load {m.group(2)} fF; specification "
                f"section 6 gives {pt.slew:g} ns, {pt.load * 1000:g} fF"]
    return []


def run(verilog, liberty=None):
    """(findings as 'file:line: message' lines, summary line); InputError on bad input"""
    pt = Point()
    lib = Liberty(liberty or pt.liberty)
    models, errors, header = read_models(verilog)
    if not models:
        raise InputError(f"{verilog}: no module")
    found, counts = compare(models, lib, pt)
    found += [(1, m) for m in check_header(header, pt)] + errors
    rel = os.path.relpath(verilog)
    lines = [f"{rel}:{n}: {m}" for n, m in sorted(found, key=lambda f: f[0])]
    summary = (f"{counts['modules']} modules, {counts['paths']} paths, {counts['checks']} timing "
               f"checks against {os.path.basename(lib.path)} at slew {pt.slew:g} ns, load "
               f"{pt.load * 1000:g} fF, within {pt.tolerance * 1000:g} ps")
    return lines, summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--verilog", default=VERILOG)
    ap.add_argument("--lib", default=None,
                    help="default: the typical corner's Liberty in views/lib")
    a = ap.parse_args(argv)
    try:
        lines, summary = run(a.verilog, a.lib)
    except InputError as e:
        print(f"verilog-timing: {e}", file=sys.stderr)
        return 2
    for ln in lines:
        print(ln)
    if lines:
        print(f"verilog-timing: FAIL, {len(lines)} differences ({summary})")
        return 1
    print(f"verilog-timing: OK, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
