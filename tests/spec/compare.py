"""The comparison of `make test-spec`: the project's files against docs/specification.md.

compare(files) reads the specification through signoff/spec.py and returns a Report: one
Check per item compared, each with its failures (file, line, specification key, message).
`files` names every input (Files.project() gives the committed ones), so that
tests/spec/test_spec.py can run the same comparison with one file replaced by a damaged copy.

A value the specification states is compared for equality (within 1e-9 relative: a number
written differently but equal passes, one just past in either direction fails); a limit
(min_access_points) is compared as the limit it is.
"""

import bisect
import csv
import glob
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "signoff"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402
import write_sdc  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def rel(path):
    p = os.path.relpath(os.path.abspath(path), ROOT)
    return path if p.startswith("..") else p


def same(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def fmt(v):
    if isinstance(v, (list, tuple)):
        return "(" + ", ".join(fmt(x) for x in v) + ")"
    return format(v, ".12g") if isinstance(v, float) else str(v)


# ------------------------------------------------------------------ report
class Failure:
    def __init__(self, path, line, key, msg):
        self.path, self.line, self.key, self.msg = rel(path) if path else "", line, key, msg

    def __str__(self):
        where = self.path + (":%d" % self.line if self.line else "")
        return f"{where}: [{self.key}] {self.msg}"


class Check:
    def __init__(self, report, name):
        self.report, self.name, self.failures, self.note = report, name, [], ""

    def fail(self, path, line, key, msg):
        self.failures.append(Failure(path, line, key, msg))

    def equal(self, path, line, key, what, found, want, unit=""):
        """found == want (numbers within 1e-9, or text, or tuples of them)."""
        if isinstance(want, (list, tuple)):
            ok = (isinstance(found, (list, tuple)) and len(found) == len(want) and
                  all(same(a, b) if isinstance(b, float) and isinstance(a, (int, float))
                      else a == b for a, b in zip(found, want)))
        elif isinstance(want, float):
            ok = isinstance(found, (int, float)) and same(float(found), want)
        else:
            ok = found == want
        if not ok:
            u = " " + unit if unit else ""
            self.fail(path, line, key, f"{what} {fmt(found)}{u}, specification {fmt(want)}{u}")
        return ok

    def __enter__(self):
        return self

    def __exit__(self, et, e, tb):
        if et is not None and issubclass(et, (spec.SpecError, ParseError)):
            self.fail(getattr(e, "path", ""), getattr(e, "line", 0), "parse", str(e))
            self.report.checks.append(self)
            return True
        self.report.checks.append(self)
        return False


class Report:
    def __init__(self):
        self.checks = []

    def check(self, name):
        return Check(self, name)

    @property
    def failures(self):
        return [f for c in self.checks for f in c.failures]


class ParseError(Exception):
    def __init__(self, path, line, msg):
        super().__init__(f"{rel(path)}:{line}: {msg}")
        self.path, self.line = path, line


# ------------------------------------------------------------------ inputs
class Files:
    """Every input of the comparison, by role."""
    ROLES = ("spec", "key_bank_sdc", "orfs_sdc", "extraction_tcl", "rcx_tcl", "sta_tcl", "libs",
             "lef", "tracks", "rules", "gds", "pin_access", "function_py", "tamper_py",
             "storage_py", "cdls")

    def __init__(self, **kw):
        for r in self.ROLES:
            setattr(self, r, kw.get(r))

    @classmethod
    def project(cls):
        j = lambda *p: os.path.join(ROOT, *p)   # noqa: E731
        libs = sorted(set(glob.glob(j("views", "lib", "*.lib")) +
                          glob.glob(j("views", "lib", "**", "*.lib"), recursive=True)))
        return cls(spec=j("docs", "specification.md"), key_bank_sdc=j(write_sdc.KEY_BANK),
                   orfs_sdc=j(write_sdc.ORFS), extraction_tcl=j(write_sdc.EXTRACTION),
                   rcx_tcl=j("flow", "rcx.tcl"), sta_tcl=j("flow", "sta.tcl"), libs=libs, lef=j("views", "lef", "jolt_warden.lef"),
                   tracks=j("tech", "tracks.tcl"), rules=j("tech", "sg13g2_hv.rules"),
                   gds=j("build", "gds", "jw_inv_1.gds"), pin_access=j("reports", "pin_access.csv"),
                   function_py=j("tests", "function", "function.py"),
                   tamper_py=j("char", "tamper", "run.py"), storage_py=j("char", "storage", "bench.py"),
                   cdls=sorted(glob.glob(j("cells", "*.cdl"))))

    def copy(self, **kw):
        f = Files(**{r: getattr(self, r) for r in self.ROLES})
        for k, v in kw.items():
            setattr(f, k, v)
        return f

    def role_of(self, path):
        """(role, index in a list role (libs, cdls) or None) of a project path."""
        a = os.path.abspath(os.path.join(ROOT, path))
        for r in self.ROLES:
            v = getattr(self, r)
            if isinstance(v, list):
                if a in [os.path.abspath(x) for x in v]:
                    return r, [os.path.abspath(x) for x in v].index(a)
            elif v and os.path.abspath(v) == a:
                return r, None
        return None, None


# ------------------------------------------------------------------ Liberty
class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs, self.complex, self.groups = {}, {}, []

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    @property
    def name(self):
        return self.args[0] if self.args else ""


_LTOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


_LIBERTY = {}


def file_key(path):
    st = os.stat(path)
    return (os.path.abspath(path), st.st_mtime_ns, st.st_size)


def read_liberty(path):
    """Liberty groups with the line of every group and attribute (cached by file and mtime:
    the damaged runs re-read only the damaged copy)."""
    key = file_key(path)
    if key not in _LIBERTY:
        _LIBERTY[key] = _read_liberty(path)
    return _LIBERTY[key]


def _read_liberty(path):
    with open(path) as f:
        text = f.read()
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    nl = [i for i, c in enumerate(text) if c == "\n"]
    toks = [(m.group(), bisect.bisect_right(nl, m.start()) + 1) for m in _LTOK.finditer(text)]
    unq = lambda t: t[1:-1] if t.startswith('"') else t   # noqa: E731
    pos = 0

    def err(msg):
        raise ParseError(path, toks[min(pos, len(toks) - 1)][1] if toks else 1, msg)

    def body(g):
        nonlocal pos
        while True:
            if pos >= len(toks):
                err("file ends inside group %s" % g.kind)
            t, ln = toks[pos]
            if t == "}":
                pos += 1
                return
            pos += 1
            if pos >= len(toks):
                err("file ends after '%s'" % t)
            if toks[pos][0] == ":":
                pos += 1
                val = []
                while pos < len(toks) and toks[pos][0] != ";":
                    val.append(unq(toks[pos][0]))
                    pos += 1
                pos += 1
                g.attrs[t] = (" ".join(val), ln)
            elif toks[pos][0] == "(":
                pos += 1
                args = []
                while pos < len(toks) and toks[pos][0] != ")":
                    if toks[pos][0] != ",":
                        args.append(unq(toks[pos][0]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos][0] == "{":
                    pos += 1
                    sg = Group(t, args, ln)
                    g.groups.append(sg)
                    body(sg)
                else:
                    if pos < len(toks) and toks[pos][0] == ";":
                        pos += 1
                    g.complex.setdefault(t, []).append((args, ln))
            else:
                err("unexpected '%s' after '%s'" % (toks[pos][0], t))

    if [t for t, _ in toks[:2]] != ["library", "("] or len(toks) < 5 or \
            [t for t, _ in toks[3:5]] != [")", "{"]:
        raise ParseError(path, 1, "no 'library (name) {' header")
    root = Group("library", [unq(toks[2][0])], toks[0][1])
    pos = 5
    body(root)
    return root


def lib_number(path, g, attr, c, key, what=None):
    """An attribute's number, or a failure naming it."""
    if attr not in g.attrs:
        c.fail(path, g.line, key, f"{what or attr}: missing in {g.kind} ({g.name})")
        return None, g.line
    text, ln = g.attrs[attr]
    try:
        return float(text), ln
    except ValueError:
        c.fail(path, ln, key, f"{what or attr} '{text}' is not a number")
        return None, ln


def floats(text):
    return [float(x) for x in text.replace('"', "").split(",") if x.strip()]


INDEX_OF_VARIABLE = {
    "input_net_transition": "slew_index",
    "input_transition_time": "slew_index",
    "total_output_net_capacitance": "load_index",
    "related_pin_transition": "constraint_index",
    "constrained_pin_transition": "constraint_index",
}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def check_libs(S, files, rep):
    libs = files.libs
    built = S.corners("built")
    by_tag = {c["tag"]: c for c in S.corners()}
    spec_path = S.path

    # one file per built corner, none for another
    found = {}
    with rep.check("Liberty files: one per built corner of section 4") as c:
        for p in libs:
            m = re.match(r"^jolt_warden_(.+)\.lib$", os.path.basename(p))
            tag = m.group(1) if m else None
            corner = by_tag.get(tag)
            if corner is None:
                c.fail(p, 0, "corners", "belongs to no corner of section 4 (jolt_warden_<corner>_"
                       "<VDD>V_<T>C.lib of a built row)")
            elif corner["status"] != "built":
                c.fail(p, 0, "corner %s" % corner["name"],
                       "a Liberty of corner %s, which is %s" % (corner["name"], corner["status"]))
            else:
                found.setdefault(corner["name"], []).append(p)
        for corner in built:
            n = len(found.get(corner["name"], []))
            if n != 1:
                c.fail(spec_path, corner.get("line", 0), "corner %s" % corner["name"],
                       "built corner has %d Liberty files (%s), not one" % (
                           n, ", ".join(rel(p) for p in found.get(corner["name"], [])) or
                           "none: views/lib/%s" % corner["liberty"]))
        c.note = ", ".join("%s %s" % (k, rel(v[0])) for k, v in sorted(found.items()))

    for name, paths in sorted(found.items()):
        for p in paths:
            check_lib(S, p, S.corner(name), rep)


def check_lib(S, p, corner, rep):
    name, tag = corner["name"], corner["tag"]
    short = os.path.basename(p)
    try:
        lib = read_liberty(p)
    except (OSError, ParseError) as e:
        with rep.check(f"{short}: readable") as c:
            c.fail(p, getattr(e, "line", 0), "parse", str(e))
        return

    with rep.check(f"{short}: library name, comment, operating conditions of corner {name} "
                   f"({corner['model']}, {fmt(corner['vdd'])} V, {fmt(corner['temp'])} C)") as c:
        c.equal(p, lib.line, "corner %s" % name, "library name", lib.name, "jolt_warden_" + tag)
        comment, ln = lib.attrs.get("comment", ("", lib.line))
        models = re.findall(r"\((mos_\w+)\)", comment)
        c.equal(p, ln, "corner %s models" % name, "process corner in the comment", 
                models[0] if len(models) == 1 else (models or "none"), corner["model"])
        ocs = lib.sub("operating_conditions")
        if len(ocs) != 1:
            c.fail(p, lib.line, "corner %s" % name, "%d operating_conditions groups, not one" % len(ocs))
        for oc in ocs:
            c.equal(p, oc.line, "corner %s" % name, "operating_conditions name", oc.name, tag)
            v, ln = lib_number(p, oc, "voltage", c, "corner %s VDD" % name)
            if v is not None:
                c.equal(p, ln, "corner %s VDD" % name, "operating_conditions voltage", v,
                        corner["vdd"], "V")
            t, ln = lib_number(p, oc, "temperature", c, "corner %s T" % name)
            if t is not None:
                c.equal(p, ln, "corner %s T" % name, "operating_conditions temperature", t,
                        corner["temp"], "C")
            d, ln = lib.attrs.get("default_operating_conditions", ("", lib.line))
            c.equal(p, ln, "corner %s" % name, "default_operating_conditions", d, oc.name)
        v, ln = lib_number(p, lib, "nom_voltage", c, "corner %s VDD" % name)
        if v is not None:
            c.equal(p, ln, "corner %s VDD" % name, "nom_voltage", v, corner["vdd"], "V")
        t, ln = lib_number(p, lib, "nom_temperature", c, "corner %s T" % name)
        if t is not None:
            c.equal(p, ln, "corner %s T" % name, "nom_temperature", t, corner["temp"], "C")
        maps = {a[0]: (a[1] if len(a) > 1 else "", ln) for a, ln in lib.complex.get("voltage_map", [])}
        rails = {"VDD": ("corner %s VDD" % name, corner["vdd"]), "VSS": ("vss", S.number("vss"))}
        for net, (key, want) in rails.items():
            if net not in maps:
                c.fail(p, lib.line, key, "no voltage_map (%s, ...)" % net)
                continue
            text, ln = maps[net]
            try:
                c.equal(p, ln, key, "voltage_map %s" % net, float(text), want, "V")
            except ValueError:
                c.fail(p, ln, key, "voltage_map %s '%s' is not a number" % (net, text))

    with rep.check(f"{short}: units, thresholds, slew_derate, default_max_transition (section 5)") as c:
        for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                    "pulling_resistance_unit"):
            if key not in lib.attrs:
                c.fail(p, lib.line, key, f"{key} missing")
            else:
                text, ln = lib.attrs[key]
                c.equal(p, ln, key, key, text, S.value(key))
        cap = lib.complex.get("capacitive_load_unit")
        if not cap:
            c.fail(p, lib.line, "capacitive_load_unit", "capacitive_load_unit missing")
        else:
            args, ln = cap[0]
            c.equal(p, ln, "capacitive_load_unit", "capacitive_load_unit", "".join(args),
                    S.value("capacitive_load_unit"))
        thresholds = [("delay_threshold", "%s_threshold_pct_%s" % (io, rf))
                      for io in ("input", "output") for rf in ("rise", "fall")]
        thresholds += [("slew_%s_threshold" % lu, "slew_%s_threshold_pct_%s" % (lu, rf))
                       for lu in ("lower", "upper") for rf in ("rise", "fall")]
        thresholds += [("slew_derate", "slew_derate_from_library"),
                       ("max_transition", "default_max_transition")]
        for key, attr in thresholds:
            v, ln = lib_number(p, lib, attr, c, key)
            if v is not None:
                c.equal(p, ln, key, attr, v, S.number(key))

    templates = {}
    with rep.check(f"{short}: table templates' indices (slew_index, load_index, constraint_index)") as c:
        for kind in ("lu_table_template", "power_lut_template"):
            for t in lib.sub(kind):
                templates[t.name] = t
                check_indices(S, p, t, t, c, "%s (%s)" % (kind, t.name))
        if not templates:
            c.fail(p, lib.line, "slew_index", "no lu_table_template / power_lut_template")
        # a table that states its own index is held to the same (tables in cells)
        for cell in lib.sub("cell"):
            for pin in cell.sub("pin"):
                for g in tables_of(pin):
                    if "index_1" in g.complex or "index_2" in g.complex:
                        tpl = templates.get(g.name)
                        if tpl is None:
                            c.fail(p, g.line, "slew_index", "%s (%s) of %s/%s: no template" % (
                                g.kind, g.name, cell.name, pin.name))
                        else:
                            check_indices(S, p, g, tpl, c, "%s of %s/%s" % (g.kind, cell.name, pin.name),
                                          drive=drive_of(S, cell.name))

    dmt, _ = lib.attrs.get("default_max_transition", (None, 0))
    npins, ninherit = 0, 0
    with rep.check(f"{short}: max_transition of every pin (section 5 max_transition)") as c:
        for cell in lib.sub("cell"):
            for pin in cell.sub("pin"):
                npins += 1
                if "max_transition" not in pin.attrs:
                    # a pin without its own value has default_max_transition (checked above)
                    ninherit += 1
                    continue
                v, ln = lib_number(p, pin, "max_transition", c, "max_transition")
                if v is not None:
                    c.equal(p, ln, "max_transition", "%s/%s max_transition" % (cell.name, pin.name),
                            v, S.number("max_transition"), "ns")
        c.note = "%d pins, %d of them by default_max_transition %s" % (npins, ninherit, dmt)

    nout = 0
    limit = S.number("max_transition")
    with rep.check(f"{short}: max_capacitance of every output = the largest load, up to the last "
                   "load index, at which its own transition tables stay at or below "
                   "max_transition (section 5 max_capacitance_rule)") as c:
        for cell in lib.sub("cell"):
            for pin in cell.sub("pin"):
                dirn = pin.attrs.get("direction", ("", 0))[0]
                tabs = [g for t in pin.sub("timing") for g in t.groups if g.kind in DELAY_TABLES]
                if dirn != "output" and not tabs:
                    continue
                if not tabs:
                    if "max_capacitance" in pin.attrs:
                        v, ln = pin.attrs["max_capacitance"]
                        c.fail(p, ln, "max_capacitance_rule", "%s/%s has max_capacitance %s but "
                               "no timing table to take it from" % (cell.name, pin.name, v))
                    continue
                nout += 1
                loads = set()
                trans = []
                for g in tabs:
                    idx = load_index_of(g, templates)
                    if idx is None:
                        c.fail(p, g.line, "max_capacitance_rule", "%s (%s) of %s/%s has no load "
                               "index" % (g.kind, g.name, cell.name, pin.name))
                        continue
                    loads.add(tuple(idx))
                    if g.kind.endswith("_transition"):
                        rows = table_rows(g, templates, idx)
                        if rows is None:
                            c.fail(p, g.line, "max_capacitance_rule", "%s of %s/%s: values are "
                                   "not a slew x load table" % (g.kind, cell.name, pin.name))
                        else:
                            trans.append(rows)
                if len(loads) > 1:
                    c.fail(p, pin.line, "max_capacitance_rule", "%s/%s: its tables have "
                           "different load indices %s" % (cell.name, pin.name, sorted(loads)))
                if "max_capacitance" not in pin.attrs:
                    c.fail(p, pin.line, "max_capacitance_rule", "%s/%s has timing tables but no "
                           "max_capacitance" % (cell.name, pin.name))
                    continue
                v, ln = lib_number(p, pin, "max_capacitance", c, "max_capacitance_rule")
                if v is None or len(loads) != 1:
                    continue
                idx = list(loads.pop())
                if not trans:
                    c.fail(p, pin.line, "max_capacitance_rule", "%s/%s has no transition table "
                           "to take max_capacitance from" % (cell.name, pin.name))
                    continue
                want = max_load_rule(idx, [r for t in trans for r in t], limit)
                if want is None:
                    c.fail(p, ln, "max_capacitance_rule", "%s/%s: a transition is above "
                           "max_transition %s ns at the first load index" % (
                               cell.name, pin.name, fmt(limit)))
                elif abs(v - want) > 5e-6 * want:
                    # the file writes 6 significant digits
                    c.fail(p, ln, "max_capacitance_rule", "%s/%s max_capacitance %s pF, the rule "
                           "gives %s pF from its transition tables" % (
                               cell.name, pin.name, fmt(v), format(want, ".6g")))
        c.note = "%d outputs with timing tables" % nout


def table_rows(g, templates, loads):
    """The rows of a 2-D table as lists over its load index (a table whose load variable is
    index_1 is transposed), or None."""
    tpl = templates.get(g.name)
    vals = g.complex.get("values")
    if tpl is None or not vals:
        return None
    try:
        rows = [floats(x) for x in vals[0][0]]
    except ValueError:
        return None
    if tpl.attrs.get("variable_1", ("", 0))[0] == "total_output_net_capacitance":
        rows = [list(r) for r in zip(*rows)]
    if not rows or any(len(r) != len(loads) for r in rows):
        return None
    return rows


def max_load_rule(loads, rows, limit):
    """Section 5 max_capacitance_rule: the largest load in [first, last load index] at which
    every row (a transition over the load index, linear between index points) is at or below
    limit; None if none is."""
    best = None
    for k in range(len(loads) - 1):
        l0, l1 = loads[k], loads[k + 1]
        lo, hi = 0.0, 1.0
        for r in rows:
            a, b = r[k], r[k + 1]
            if a == b:
                if a > limit:
                    hi = -1.0
            elif b > a:
                hi = min(hi, (limit - a) / (b - a))
            else:
                lo = max(lo, (limit - a) / (b - a))
        if lo <= hi:
            best = l1 if hi >= 1.0 else l0 + hi * (l1 - l0)
    return best


def tables_of(pin):
    out = []
    for t in pin.sub("timing") + pin.sub("internal_power"):
        out.extend(g for g in t.groups if g.args)
    return out


def drive_of(S, cell):
    for r in S.rows("cell"):
        if r["cell"] == cell:
            try:
                return float(r["drive"])
            except ValueError:
                return None
    return None


def check_indices(S, p, g, tpl, c, what, drive=None):
    for k in (1, 2, 3):
        var = tpl.attrs.get("variable_%d" % k, (None, 0))[0]
        if var is None:
            continue
        key = INDEX_OF_VARIABLE.get(var)
        if key is None:
            c.fail(p, tpl.line, "slew_index", "%s: variable_%d '%s' is none of %s" % (
                what, k, var, ", ".join(sorted(INDEX_OF_VARIABLE))))
            continue
        idx = g.complex.get("index_%d" % k)
        if not idx:
            if g is tpl:
                c.fail(p, g.line, key, "%s: no index_%d" % (what, k))
            continue
        args, ln = idx[0]
        try:
            vals = floats(",".join(args))
        except ValueError:
            c.fail(p, ln, key, "%s index_%d is not a list of numbers" % (what, k))
            continue
        want = S.numbers(key)
        if key == "load_index" and drive and g is not tpl and len(vals) == len(want) and \
                all(same(a, b * drive) for a, b in zip(vals, want)):
            continue        # a drive-N cell's load index scaled by N (section 5)
        c.equal(p, ln, key, "%s index_%d (%s)" % (what, k, var), vals, want)


def load_index_of(g, templates):
    tpl = templates.get(g.name)
    if tpl is None:
        return None
    for k in (1, 2, 3):
        if tpl.attrs.get("variable_%d" % k, ("", 0))[0] == "total_output_net_capacitance":
            src = g.complex.get("index_%d" % k) or tpl.complex.get("index_%d" % k)
            if not src:
                return None
            try:
                return floats(",".join(src[0][0]))
            except ValueError:
                return None
    return None


# ------------------------------------------------------------------ SDC
def tcl_words(text, path, ln):
    """Split one Tcl command into words, keeping [..] {..} "..." whole."""
    words, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
            continue
        j, depth, start = i, 0, i
        while j < n:
            ch = text[j]
            if ch in "[{":
                depth += 1
            elif ch in "]}":
                depth -= 1
                if depth < 0:
                    raise ParseError(path, ln, "unbalanced '%s'" % ch)
            elif ch.isspace() and depth == 0:
                break
            j += 1
        if depth:
            raise ParseError(path, ln, "unbalanced brackets")
        words.append(text[start:j])
        i = j
    return words


class Objects:
    """A set of ports: all inputs less some names, all outputs, named ports, or clocks."""
    def __init__(self, kind, names=()):
        self.kind, self.names = kind, frozenset(names)

    def __repr__(self):
        return "%s(%s)" % (self.kind, " ".join(sorted(self.names)))


def tcl_value(word, env, path, ln):
    if word.startswith("{") and word.endswith("}"):
        return word[1:-1]
    if word.startswith("$"):
        if word[1:] not in env:
            raise ParseError(path, ln, "variable %s not set" % word)
        return env[word[1:]]
    if word.startswith("[") and word.endswith("]"):
        w = tcl_words(word[1:-1], path, ln)
        cmd, args = w[0], w[1:]
        if cmd == "expr":
            expr = " ".join(args)
            expr = expr[1:-1] if expr.startswith("{") else expr

            def var(m):
                v = env.get(m.group(1))
                if not isinstance(v, float):
                    raise ParseError(path, ln, "expr: $%s is not a number" % m.group(1))
                return repr(v)
            expr = re.sub(r"\$(\w+)", var, expr)
            if not re.match(r"^[\d.eE+\-*/() ]+$", expr):
                raise ParseError(path, ln, "expr '%s' is not arithmetic" % expr)
            return float(eval(expr, {"__builtins__": {}}))
        if cmd in ("get_ports", "get_clocks"):
            names = " ".join(tcl_value(a, env, path, ln) for a in args).split()
            return Objects("ports" if cmd == "get_ports" else "clocks", names)
        if cmd == "all_inputs" and not args:
            return Objects("inputs_less")
        if cmd == "all_outputs" and not args:
            return Objects("outputs")
        if cmd == "delete_from_list" and len(args) == 2:
            a, b = (tcl_value(x, env, path, ln) for x in args)
            if isinstance(a, Objects) and a.kind == "inputs_less" and \
                    isinstance(b, Objects) and b.kind == "ports":
                return Objects("inputs_less", a.names | b.names)
        raise ParseError(path, ln, "command [%s] not understood" % " ".join(w))
    try:
        return float(word)
    except ValueError:
        return word


# options that take no value, per command (every other option takes the next word)
SDC_FLAGS = {"set_timing_derate": ("-early", "-late", "-rise", "-fall", "-clock", "-data",
                                   "-net_delay", "-cell_delay", "-cell_check")}


def read_sdc(path):
    """[(line, command, positional values, {option: value})], env of `set` variables."""
    with open(path) as f:
        raw = f.read().splitlines()
    env, env_line, cmds = {}, {}, []
    for ln, line in enumerate(raw, 1):
        t = line.strip()
        if not t or t.startswith("#"):
            continue
        w = tcl_words(t, path, ln)
        if w[0] == "set" and len(w) == 3:
            env[w[1]] = tcl_value(w[2], env, path, ln)
            env_line[w[1]] = ln
            cmds.append((ln, "set", [w[1], env[w[1]]], {}))
            continue
        pos, opts, i = [], {}, 1
        flags = SDC_FLAGS.get(w[0], ()) + ("-add",)
        while i < len(w):
            if re.match(r"^-[a-z_]+$", w[i]):
                if w[i] in flags:
                    opts[w[i]] = True
                    i += 1
                    continue
                if i + 1 >= len(w):
                    raise ParseError(path, ln, "option %s without a value" % w[i])
                opts[w[i]] = tcl_value(w[i + 1], env, path, ln)
                if w[i + 1].startswith("$") and w[i + 1][1:] in env_line:
                    opts[w[i] + ".set_at"] = (w[i + 1], env_line[w[i + 1][1:]])
                i += 2
            else:
                pos.append(tcl_value(w[i], env, path, ln))
                i += 1
        cmds.append((ln, w[0], pos, opts))
    return cmds, raw


def orfs_abc_period(raw):
    """The period ORFS takes for abc: its sed on the first line that sets clk_period or has
    a -period option (flow/scripts/variables.mk, ABC_CLOCK_PERIOD_IN_PS)."""
    for ln, line in enumerate(raw, 1):
        m = re.match(r"^set\s+clk_period\s+(\S+)", line) or re.search(r"-period\s+(\S+)", line)
        if m:
            return ln, m.group(1)
    return None, None


def check_sdc(S, path, role, rep):
    short = rel(path)
    port = S.value("clock_port")
    period_spec = S.number("clock_period")
    with rep.check(f"{short}: clock, delays, transitions and load against section 8") as c:
        try:
            cmds, raw = read_sdc(path)
        except OSError as e:
            c.fail(path, 0, "sdc", "cannot read: %s" % e.strerror)
            return
        clocks = [x for x in cmds if x[1] == "create_clock"]
        if len(clocks) != 1:
            c.fail(path, clocks[1][0] if len(clocks) > 1 else 0, "clock_port",
                   "%d create_clock commands, not one" % len(clocks))
        clock_name, period = None, None
        for ln, _, pos, opts in clocks[:1]:
            clock_name = opts.get("-name")
            period = opts.get("-period")
            tgt = pos[0] if pos else None
            ports = sorted(tgt.names) if isinstance(tgt, Objects) and tgt.kind == "ports" else tgt
            c.equal(path, ln, "clock_port", "create_clock port", ports, [port])
            if not isinstance(period, float):
                c.fail(path, ln, "clock_period", "create_clock -period %s is not a number" % period)
                period = None
            else:
                var = opts.get("-period.set_at")
                c.equal(path, var[1] if var else ln, "clock_period", "create_clock -period" +
                        (" (%s, set here)" % var[0] if var else ""), period, period_spec, "ns")
        if role == write_sdc.ORFS:
            ln, text = orfs_abc_period(raw)
            try:
                v = float(text)
            except (TypeError, ValueError):
                c.fail(path, ln or 0, "clock_period", "ORFS's abc period (first 'set clk_period' "
                       "or '-period' line) is '%s', not a number" % text)
            else:
                c.equal(path, ln, "clock_period", "ORFS's abc period (first 'set clk_period' or "
                        "'-period' line)", v, period_spec, "ns")

        def on_clock(ln, key, tgt):
            if not (isinstance(tgt, Objects) and tgt.kind == "clocks" and tgt.names == {clock_name}):
                c.fail(path, ln, key, "applies to %s, not the clock %s" % (tgt, clock_name))

        derates = {}
        seen = {k: 0 for k in ("clock_uncertainty", "clock_transition", "input_transition",
                               "output_load", "input_delay", "output_delay")}
        in_cover, in_less, out_cover = set(), None, False
        for ln, cmd, pos, opts in cmds:
            if cmd in ("set", "create_clock"):
                continue
            val = pos[0] if pos else None
            tgt = pos[1] if len(pos) > 1 else None
            if cmd in ("set_clock_uncertainty", "set_clock_transition"):
                key = cmd[4:]
                seen[key] += 1
                c.equal(path, ln, key, cmd, val, S.number(key), "ns")
                on_clock(ln, key, tgt)
            elif cmd == "set_input_transition":
                seen["input_transition"] += 1
                c.equal(path, ln, "input_transition", cmd, val, S.number("input_transition"), "ns")
                if not (isinstance(tgt, Objects) and tgt.kind == "inputs_less" and not tgt.names):
                    c.fail(path, ln, "input_transition", "applies to %s, not [all_inputs]" % tgt)
            elif cmd == "set_load":
                seen["output_load"] += 1
                c.equal(path, ln, "output_load", cmd, val, S.number("output_load"), "pF")
                if not (isinstance(tgt, Objects) and tgt.kind == "outputs"):
                    c.fail(path, ln, "output_load", "applies to %s, not [all_outputs]" % tgt)
            elif cmd in ("set_input_delay", "set_output_delay"):
                seen[cmd[4:]] += 1
                if not isinstance(val, float) or not period:
                    c.fail(path, ln, "io_delay", "%s %s: not a number of the period" % (cmd, val))
                else:
                    c.equal(path, ln, "io_delay", "%s as a multiple of the period" % cmd,
                            val / period, S.number("io_delay"))
                if opts.get("-clock") != clock_name:
                    c.fail(path, ln, "io_delay", "%s -clock %s, not %s" % (cmd, opts.get("-clock"),
                                                                           clock_name))
                if cmd == "set_output_delay":
                    if isinstance(tgt, Objects) and tgt.kind == "outputs":
                        out_cover = True
                    else:
                        c.fail(path, ln, "io_delay", "set_output_delay on %s, not [all_outputs]" % tgt)
                elif isinstance(tgt, Objects) and tgt.kind == "inputs_less":
                    in_less = tgt.names if in_less is None else in_less & tgt.names
                elif isinstance(tgt, Objects) and tgt.kind == "ports":
                    in_cover |= tgt.names
                else:
                    c.fail(path, ln, "io_delay", "set_input_delay on %s" % tgt)
            elif cmd in ("set_timing_derate", "unset_timing_derate"):
                derate_command(c, path, ln, cmd, pos, opts, derates)
            else:
                c.fail(path, ln, "sdc", "command %s is not one section 8 asks for" % cmd)
        check_derates(S, c, path, derates)
        for key, n in seen.items():
            if n == 0:
                c.fail(path, 0, "io_delay" if key.endswith("_delay") else key,
                       "no set_%s" % key)
        # every input but the clock (rst_n included) has an input delay; the clock has none
        if seen["input_delay"]:
            missing = (in_less or frozenset()) - in_cover - {port} if in_less is not None else None
            if in_less is None:
                c.fail(path, 0, "io_delay", "no set_input_delay on [all_inputs] less the clock")
            elif missing:
                c.fail(path, 0, "io_delay", "inputs without an input delay: %s" % " ".join(sorted(missing)))
            if port in in_cover or (in_less is not None and port not in in_less):
                c.fail(path, 0, "io_delay", "an input delay on the clock port %s" % port)
        if seen["output_delay"] and not out_cover:
            c.fail(path, 0, "io_delay", "no set_output_delay on [all_outputs]")
    with rep.check(f"{short}: equals a regeneration by `make sdc`") as c:
        for ln, keys, have, want in write_sdc.compare(S, role, path):
            c.fail(path, ln, ", ".join(keys) or "header",
                   "differs from `make sdc`: '%s', regenerated '%s'" % (have, want))


# Every delay a derate of section 8 covers, as OpenSTA keys set_timing_derate: early or late,
# cell or net delay, clock or data path, rise or fall.
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")


def derate_command(c, path, ln, cmd, pos, opts, derates):
    """Apply one set_timing_derate / unset_timing_derate of an SDC to `derates`
    {(early|late, type, path, edge): (value, line)} as OpenSTA does: no -clock/-data is both
    paths, no -rise/-fall both edges, none of -cell_delay/-net_delay/-cell_check both delay
    types; unset_timing_derate puts every factor back to 1."""
    if cmd == "unset_timing_derate":
        for el in ("early", "late"):
            for k in [(el, t, p, e) for t in DERATE_TYPES for p in DERATE_PATHS for e in DERATE_EDGES]:
                derates[k] = (1.0, ln)
        return
    els = [el for el in ("early", "late") if opts.get("-" + el)]
    key = "derate_" + (els[0] if len(els) == 1 else "early, derate_late")
    if len(els) != 1:
        c.fail(path, ln, key, "set_timing_derate with %s: one of -early and -late, not %s"
               % ("both" if els else "neither", "both" if els else "neither"))
        return
    if len(pos) != 1:
        c.fail(path, ln, key, "set_timing_derate on %s: section 8 derates every cell and net"
               % " ".join(str(x) for x in pos[1:]))
        return
    if opts.get("-cell_check"):
        c.fail(path, ln, key, "set_timing_derate -cell_check: section 8 derates delays, not checks")
        return
    val = pos[0]
    if not isinstance(val, float):
        c.fail(path, ln, key, "set_timing_derate %s is not a number" % val)
        return
    types = [t for t in DERATE_TYPES if opts.get("-" + t)] or list(DERATE_TYPES)
    paths = [p for p in DERATE_PATHS if opts.get("-" + p)] or list(DERATE_PATHS)
    edges = [e for e in DERATE_EDGES if opts.get("-" + e)] or list(DERATE_EDGES)
    for t in types:
        for p in paths:
            for e in edges:
                derates[(els[0], t, p, e)] = (val, ln)


def check_derates(S, c, path, derates):
    """Every delay carries derate_early and derate_late of section 8 once the file is read."""
    for el in ("early", "late"):
        key = "derate_" + el
        want = S.number(key)
        wrong = {}
        for t in DERATE_TYPES:
            for p in DERATE_PATHS:
                for e in DERATE_EDGES:
                    val, ln = derates.get((el, t, p, e), (1.0, 0))
                    if not same(val, want):
                        wrong.setdefault((val, ln), []).append("%s %s %s" % (t, p, e))
        for (val, ln), what in sorted(wrong.items(), key=lambda kv: kv[0][1]):
            where = ("set here" if ln else "no set_timing_derate -%s covers them" % el)
            c.fail(path, ln, key, "%s derate %s on %s (%s), specification %s"
                   % (el, fmt(val), ", ".join(what), where, fmt(want)))


# ------------------------------------------------------------------ the block flow's Tcl
FLOW_TRACE = os.path.join(HERE, "flow_trace.tcl")


def kit_rules(name):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.normpath(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "librelane", "openrcx", name))


def trace(script, env, back):
    """Run a flow script under tests/spec/flow_trace.tcl: ([(file, line, command, [args])],
    end) with end 'exit N' or 'error MESSAGE'; `back` maps the trace copies' paths to the
    files they stand for."""
    p = subprocess.run(["tclsh", FLOW_TRACE, script], capture_output=True, text=True,
                       env=dict(os.environ, **env))
    calls, end = [], "error: no end of trace (tclsh exit %d) %s" % (p.returncode, p.stderr[-300:])
    for line in p.stdout.splitlines():
        f = line.split("\t")
        if f[0] == "call" and len(f) >= 4:
            path = back.get(os.path.normpath(f[1]), f[1])
            calls.append((path, int(f[2]), f[3], f[4].split("\x1f") if len(f) > 4 and f[4] else []))
        elif f[0] in ("exit", "error"):
            end = " ".join(f)
    return calls, end


def check_flow(S, files, rep):
    """Section 8 as the block flow uses it.  flow/extraction.tcl (written by `make sdc`) pairs
    each built Liberty corner with its extraction corner and the kit's OpenRCX rules.  Then
    flow/rcx.tcl and flow/sta.tcl run against recording stand-ins of the tool commands
    (tests/spec/flow_trace.tcl): rcx.tcl must extract each corner with extract_parasitics and
    that corner's rules (no wire estimate), sta.tcl must time each corner on the SPEF rcx.tcl
    wrote for it, read flow/key_bank.sdc (whose derates check_sdc compares), and set no
    derate of its own."""
    short = rel(files.extraction_tcl)
    pairs = None
    with rep.check(f"{short}: equals a regeneration by `make sdc`") as c:
        pairs = {lib: (ext, rules) for lib, ext, rules in write_sdc.extraction_pairs(S)}
        for ln, keys, have, want in write_sdc.compare(S, write_sdc.EXTRACTION, files.extraction_tcl):
            c.fail(files.extraction_tcl, ln, ", ".join(keys) or "header",
                   "differs from `make sdc`: '%s', regenerated '%s'" % (have, want))
    if pairs is None:
        return
    with rep.check(f"{short}: extraction corner and rules of each Liberty corner against "
                   "section 8") as c:
        p = subprocess.run(["tclsh"], input='source {%s}\nforeach {k v} $jw_extraction '
                           "{puts \"$k\\t[join $v \\t]\"}\n" % files.extraction_tcl,
                           capture_output=True, text=True)
        if p.returncode:
            c.fail(files.extraction_tcl, 0, "extraction", "tclsh: " + p.stderr.strip()[-300:])
            table = {}
        else:
            table = {f[0]: tuple(f[1:]) for f in (l.split("\t") for l in p.stdout.splitlines())}
        text = open(files.extraction_tcl).read().splitlines()
        for lib, want in sorted(pairs.items()):
            ln = next((i for i, t in enumerate(text, 1) if re.search(r"\b%s\b" % lib, t)), 0)
            c.equal(files.extraction_tcl, ln, "extraction " + want[0],
                    "%s: extraction corner and rules" % lib, table.get(lib), want)
        for lib in sorted(set(table) - set(pairs)):
            c.fail(files.extraction_tcl, 0, "extraction", "%s is no built Liberty corner" % lib)
    # The scripts are traced against the table they read: a table that differs from section 8
    # fails above, in the table; a script that strays from the table fails below, in the script.
    # A table without a row for every built corner stops both scripts: that is its failure.
    if not table or set(table) != set(pairs) or any(len(v) != 2 for v in table.values()):
        return

    key = (tuple(sorted(table.items())),
           tuple((p, open(p).read()) for p in (files.extraction_tcl, files.rcx_tcl, files.sta_tcl,
                                               files.key_bank_sdc)))
    if key not in _TRACED:
        part = Report()
        trace_flow(files, table, part)
        _TRACED[key] = [(c.name, c.failures) for c in part.checks]
    for name, failures in _TRACED[key]:
        with rep.check(name) as c:
            c.failures.extend(failures)


# the traces of one set of flow files: damaged copies of other files trace the same scripts
_TRACED = {}


def trace_flow(files, table, rep):
    """Run flow/rcx.tcl for every corner of `table` and flow/sta.tcl under the stand-ins, in a
    copy of the flow's Tcl (the files of `files` in the place of the project's)."""
    with tempfile.TemporaryDirectory(prefix="jw-flow-trace-") as tmp:
        flow = os.path.join(tmp, "flow")
        out = os.path.join(tmp, "out")
        os.makedirs(flow)
        os.makedirs(out)
        back = {}
        for name, src in (("common.tcl", os.path.join(ROOT, "flow", "common.tcl")),
                          ("extraction.tcl", files.extraction_tcl), ("rcx.tcl", files.rcx_tcl),
                          ("sta.tcl", files.sta_tcl), ("key_bank.sdc", files.key_bank_sdc)):
            shutil.copyfile(src, os.path.join(flow, name))
            back[os.path.normpath(os.path.join(flow, name))] = src
        base = {"JW_ROOT": tmp, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
        spef_of = {}
        with rep.check(f"{rel(files.rcx_tcl)}: each corner extracted by OpenRCX with the rules "
                       "flow/extraction.tcl pairs with it") as c:
            for lib, (ext, rules) in sorted(table.items()):
                key = "extraction " + ext
                calls, end = trace(os.path.join(flow, "rcx.tcl"), dict(
                    base, ODB=os.path.join(tmp, "jw_key_bank.odb"), CORNER=lib, OUT=out), back)
                if end != "exit 0":
                    c.fail(files.rcx_tcl, 0, key, "%s: the script ends with '%s'" % (lib, end))
                ex = [x for x in calls if x[2] == "extract_parasitics"]
                for path, ln, cmd, args in calls:
                    if cmd in ("estimate_parasitics", "set_wire_rc", "set_layer_rc", "read_spef"):
                        c.fail(path, ln, key, "%s: %s: parasitics not from OpenRCX" % (lib, cmd))
                if len(ex) != 1:
                    c.fail(files.rcx_tcl, ex[1][1] if len(ex) > 1 else 0, key,
                           "%s: %d extract_parasitics calls, not one" % (lib, len(ex)))
                for path, ln, cmd, args in ex:
                    used = args[args.index("-ext_model_file") + 1] \
                        if "-ext_model_file" in args[:-1] else "no -ext_model_file"
                    if os.path.normpath(used) != kit_rules(rules):
                        c.fail(path, ln, key, "%s extracted with %s, flow/extraction.tcl %s"
                               % (lib, used, kit_rules(rules)))
                sp = [x for x in calls if x[2] == "write_spef"]
                if len(sp) != 1:
                    c.fail(files.rcx_tcl, 0, key, "%s: %d write_spef calls, not one" % (lib, len(sp)))
                elif ex and calls.index(sp[0]) < calls.index(ex[0]):
                    c.fail(sp[0][0], sp[0][1], key, "%s: SPEF written before the extraction" % lib)
                else:
                    spef_of[lib] = os.path.normpath(sp[0][3][-1])
                    open(spef_of[lib], "a").close()
        with rep.check(f"{rel(files.sta_tcl)}: each corner timed on its own extraction, with the "
                       "SDC's derates") as c:
            # the Liberty files flow.mk hands the script: one per built corner (jwf-liberty)
            libs = [os.path.join(ROOT, "views", "lib", lib + ".lib") for lib in sorted(table)]
            calls, end = trace(os.path.join(flow, "sta.tcl"), dict(
                base, STA_LIBS=" ".join(libs), NETLIST=os.path.join(tmp, "jw_key_bank.v"),
                SPEF_DIR=out, STA_OUT=os.path.join(tmp, "sta.txt")), back)
            if end != "exit 0":
                c.fail(files.sta_tcl, 0, "extraction", "the script ends with '%s'" % end)
            read = {}
            for path, ln, cmd, args in calls:
                if cmd == "read_spef":
                    corner = args[args.index("-corner") + 1] if "-corner" in args[:-1] else "(all)"
                    read.setdefault(corner, []).append((path, ln, os.path.normpath(args[-1])))
                elif cmd in ("set_wire_rc", "set_layer_rc", "estimate_parasitics"):
                    c.fail(path, ln, "extraction", "%s: parasitics not from OpenRCX" % cmd)
            for corner in sorted(set(read) - set(table)):
                for path, ln, f in read[corner]:
                    c.fail(path, ln, "extraction", "read_spef for '%s', no built corner" % corner)
            for lib, (ext, _) in sorted(table.items()):
                got = read.get(lib, [])
                if len(got) != 1:
                    c.fail(got[1][0] if len(got) > 1 else files.sta_tcl,
                           got[1][1] if len(got) > 1 else 0, "extraction " + ext,
                           "%s: %d read_spef calls, not one" % (lib, len(got)))
                for path, ln, f in got[:1]:
                    if f != spef_of.get(lib):
                        c.fail(path, ln, "extraction " + ext, "%s timed on %s, not on its own "
                               "extraction %s" % (lib, rel(f), spef_of.get(lib, "(none)")))
            sdcs = [x for x in calls if x[2] == "read_sdc"]
            both = "derate_early, derate_late"
            if [os.path.normpath(x[3][-1]) for x in sdcs] != [os.path.join(flow, "key_bank.sdc")]:
                c.fail(sdcs[0][0] if sdcs else files.sta_tcl, sdcs[0][1] if sdcs else 0, both,
                       "reads %s, not flow/key_bank.sdc alone: its derates are not applied"
                       % (", ".join(rel(back.get(os.path.normpath(x[3][-1]), x[3][-1]))
                                    for x in sdcs) or "no SDC"))
            for path, ln, cmd, args in calls:
                if cmd in ("set_timing_derate", "unset_timing_derate") and \
                        os.path.abspath(path) != os.path.abspath(files.key_bank_sdc):
                    key = ("derate_early" if "-early" in args else
                           "derate_late" if "-late" in args else both)
                    c.fail(path, ln, key, "%s %s outside flow/key_bank.sdc: section 8's "
                           "derates are the SDC's" % (cmd, " ".join(args)))


# ------------------------------------------------------------------ LEF, tracks, rules
def read_lef(path):
    sites, macros = {}, {}
    site = macro = pin = None
    obs = False
    with open(path) as f:
        for ln, raw in enumerate(f, 1):
            w = raw.split("#")[0].replace(";", " ").split()
            if not w:
                continue
            if macro is None:
                if w[0] == "SITE" and site is None:
                    site = {"name": w[1], "line": ln}
                elif site is not None and w[0] == "SIZE":
                    site.update(w=float(w[1]), h=float(w[3]), size_line=ln)
                elif site is not None and w[0] == "END":
                    sites[site["name"]] = site
                    site = None
                elif w[0] == "MACRO":
                    macro = {"name": w[1], "line": ln, "pins": {}, "site": None}
                continue
            if pin is None and w[0] == "END" and len(w) > 1 and w[1] == macro["name"]:
                macros[macro["name"]] = macro
                macro, obs = None, False
            elif w[0] == "PIN" and pin is None:
                pin = {"name": w[1], "line": ln, "use": None, "dir": None, "rects": []}
                layer = None
            elif pin is not None and w[0] == "END" and len(w) > 1 and w[1] == pin["name"]:
                macro["pins"][pin["name"]] = pin
                pin = None
            elif w[0] == "OBS":
                obs = True
            elif w[0] == "END" and len(w) == 1:
                if pin is None:
                    obs = False
            elif pin is None and not obs and w[0] == "SIZE":
                macro.update(w=float(w[1]), h=float(w[3]), size_line=ln)
            elif pin is None and not obs and w[0] == "SITE":
                macro["site"] = w[1]
            elif pin is not None:
                if w[0] == "USE":
                    pin["use"] = w[1]
                elif w[0] == "DIRECTION":
                    pin["dir"] = w[1]
                elif w[0] == "LAYER":
                    layer = w[1]
                elif w[0] == "RECT":
                    pin["rects"].append((layer, [float(x) for x in w[1:5]], ln))
    return sites, macros


def check_lef(S, files, rep):
    p = files.lef
    short = rel(p)
    try:
        sites, macros = read_lef(p)
    except (OSError, ValueError, IndexError) as e:
        with rep.check(f"{short}: readable") as c:
            c.fail(p, 0, "parse", str(e))
        return None
    sw = S.number("site_width")
    heights = {S.value("site"): ("row_height", S.number("row_height")),
               S.value("site_2h"): ("double_row_height", S.number("double_row_height"))}
    with rep.check(f"{short}: SITEs {' and '.join(heights)} (section 2 site_width, row heights)") as c:
        for name, (hkey, h) in heights.items():
            s = sites.get(name)
            if s is None or "w" not in s:
                c.fail(p, 0, "site" if hkey == "row_height" else "site_2h", "no SITE %s with a SIZE" % name)
                continue
            c.equal(p, s["size_line"], "site_width", "SITE %s width" % name, s["w"], sw, "um")
            c.equal(p, s["size_line"], hkey, "SITE %s height" % name, s["h"], h, "um")
        for name, s in sites.items():
            if name not in heights:
                c.fail(p, s["line"], "site", "SITE %s is neither site nor site_2h" % name)
    with rep.check(f"{short}: every MACRO on a SITE, its width whole sites, its height the site's") as c:
        for m in macros.values():
            if m["site"] not in heights:
                c.fail(p, m["line"], "site", "%s on SITE %s" % (m["name"], m["site"]))
                continue
            hkey, h = heights[m["site"]]
            c.equal(p, m["size_line"], hkey, "%s height" % m["name"], m["h"], h, "um")
            n = round(m["w"] / sw)
            if n < 1 or not same(m["w"], n * sw):
                c.fail(p, m["size_line"], "site_width", "%s width %s is not a whole number of "
                       "%s um sites" % (m["name"], fmt(m["w"]), fmt(sw)))
        c.note = "%d macros" % len(macros)
    rail_nets = S.words("rail_nets")
    rw, rh = S.number("rail_width"), S.number("row_height")
    nrails = 0
    with rep.check(f"{short}: Metal1 rails {'/'.join(rail_nets)} (section 2 rail_width), "
                   "centred on the cell edges") as c:
        for m in macros.values():
            lines = [k * rh for k in range(int(round(m["h"] / rh)) + 1)]
            edge_cover = {0: [], len(lines) - 1: []}
            for net in rail_nets:
                pin = m["pins"].get(net)
                if pin is None:
                    c.fail(p, m["line"], "rail_nets", "%s has no pin %s" % (m["name"], net))
                    continue
                for layer, (x0, y0, x1, y1), ln in pin["rects"]:
                    if layer != "Metal1" or (x1 - x0) <= (y1 - y0):
                        continue
                    on = [k for k, y in enumerate(lines) if abs((y0 + y1) / 2 - y) < 0.05]
                    if not on and not (y0 <= lines[0] <= y1 or y0 <= lines[-1] <= y1):
                        continue
                    nrails += 1
                    c.equal(p, ln, "rail_width", "%s %s rail width" % (m["name"], net), y1 - y0,
                            rw, "um")
                    if not on or not same((y0 + y1) / 2, lines[on[0]]):
                        c.fail(p, ln, "rail_width", "%s %s rail y %s .. %s is not centred on a "
                               "cell edge" % (m["name"], net, fmt(y0), fmt(y1)))
                    for k in on:
                        if k in edge_cover:
                            edge_cover[k].append((x0, x1))
            for k, spans in edge_cover.items():
                x = 0.0
                for x0, x1 in sorted(spans):
                    if x0 <= x + 1e-6:
                        x = max(x, x1)
                if x < m["w"] - 1e-6:
                    c.fail(p, m["line"], "rail_width", "%s: no full-width rail on its %s edge" % (
                        m["name"], "bottom" if k == 0 else "top"))
        c.note = "%d rail rectangles" % nrails
    return macros


def check_tracks(S, files, rep):
    p = files.tracks
    want = {("Metal1", "-y_pitch"): "metal1_track_pitch", ("Metal1", "-y_offset"): "metal1_track_offset",
            ("Metal2", "-x_pitch"): "metal2_track_pitch", ("Metal2", "-x_offset"): "metal2_track_offset"}
    with rep.check(f"{rel(p)}: Metal1 / Metal2 track pitch and offset (section 2)") as c:
        seen = set()
        with open(p) as f:
            for ln, line in enumerate(f, 1):
                w = line.split("#")[0].split()
                if len(w) < 2 or w[0] != "make_tracks":
                    continue
                opts = dict(zip(w[2::2], w[3::2]))
                for (layer, opt), key in want.items():
                    if w[1] != layer:
                        continue
                    seen.add((layer, opt))
                    try:
                        v = float(opts.get(opt))
                    except (TypeError, ValueError):
                        c.fail(p, ln, key, "make_tracks %s %s '%s' is not a number" % (layer, opt, opts.get(opt)))
                        continue
                    c.equal(p, ln, key, "make_tracks %s %s" % (layer, opt), v, S.number(key), "um")
        for (layer, opt), key in want.items():
            if (layer, opt) not in seen:
                c.fail(p, 0, key, "no make_tracks %s %s" % (layer, opt))


def check_rules(S, files, rep):
    p = files.rules
    with rep.check(f"{rel(p)}: hv_nmos / hv_pmos l_min (section 1)") as c:
        seen = {}
        with open(p) as f:
            for ln, line in enumerate(f, 1):
                w = line.split("#")[0].split()
                if len(w) == 2 and w[0] in ("hv_nmos.l_min", "hv_pmos.l_min"):
                    key = w[0].replace(".", "_")
                    seen[key] = True
                    try:
                        c.equal(p, ln, key, w[0], float(w[1]), S.number(key), "um")
                    except ValueError:
                        c.fail(p, ln, key, "%s '%s' is not a number" % (w[0], w[1]))
        for key in ("hv_nmos_l_min", "hv_pmos_l_min"):
            if key not in seen:
                c.fail(p, 0, key, "no %s" % key.replace("_l_min", ".l_min"))


def klayout_python():
    for cand in (os.environ.get("JW_KLAYOUT_PYTHON"), "/opt/eda/bin/python"):
        if cand and os.path.exists(cand):
            return [cand, os.path.join(HERE, "gds_layers.py")]
    return None


_GDS = {}


def check_gds(S, files, rep):
    p = files.gds
    if not p or not os.path.exists(p):
        return "skipped: %s not built" % rel(p or "build/gds/jw_inv_1.gds")
    with rep.check(f"{rel(p)}: NWell bottom, pSD band bottom and top (section 2)") as c:
        cmd = klayout_python()
        if cmd is None:
            cmd = ["klayout", "-b", "-r", os.path.join(HERE, "gds_layers.py"), "-rd", "gds=" + p]
        else:
            cmd = cmd + [p]
        key = file_key(p)
        if key not in _GDS:
            r = subprocess.run(cmd, capture_output=True, text=True)
            try:
                _GDS[key] = json.loads(r.stdout.strip().splitlines()[-1])
            except (ValueError, IndexError):
                c.fail(p, 0, "nwell_bottom", "cannot read the layers: %s" % (r.stderr.strip()[-300:]))
                return
        d = _GDS[key]
        if not d["nwell"]:
            c.fail(p, 0, "nwell_bottom", "no NWell")
        else:
            c.equal(p, 0, "nwell_bottom", "NWell bottom", min(b for b, _ in d["nwell"]),
                    S.number("nwell_bottom"), "um")
        if len(d["psd_band"]) != 1:
            c.fail(p, 0, "psd_bottom", "%d pSD shapes touch NWell, not one band" % len(d["psd_band"]))
        else:
            (b, t), = d["psd_band"]
            c.equal(p, 0, "psd_bottom", "pSD band bottom", b, S.number("psd_bottom"), "um")
            c.equal(p, 0, "psd_top", "pSD band top", t, S.number("psd_top"), "um")
    return None


def check_pin_access(S, files, macros, rep):
    p = files.pin_access
    need = S.number("min_access_points")
    rails = set(S.words("rail_nets"))
    with rep.check(f"{rel(p)}: every signal pin has at least min_access_points (section 6)") as c:
        rows = {}
        with open(p) as f:
            for ln, r in enumerate(csv.DictReader(f), 2):
                if r["pin"] in rails:
                    continue
                try:
                    n = int(r["access_points"])
                except (TypeError, ValueError):
                    c.fail(p, ln, "min_access_points", "%s/%s: '%s' is not a count" % (
                        r.get("cell"), r.get("pin"), r.get("access_points")))
                    continue
                rows[(r["cell"], r["pin"])] = (n, ln)
        if not rows:
            c.fail(p, 0, "min_access_points", "no signal pins")
            return
        (mcell, mpin), (n, ln) = min(rows.items(), key=lambda kv: kv[1][0])
        if n < need:
            for (cl, pn), (k, l2) in sorted(rows.items(), key=lambda kv: kv[1][1]):
                if k < need:
                    c.fail(p, l2, "min_access_points", "%s/%s has %d access points, below %s" % (
                        cl, pn, k, fmt(need)))
        for m in (macros or {}).values():
            for pn, pin in m["pins"].items():
                if pn not in rails and pin["use"] in (None, "SIGNAL", "CLOCK") and \
                        (m["name"], pn) not in rows:
                    c.fail(p, 0, "min_access_points", "%s/%s of the LEF has no row" % (m["name"], pn))
        c.note = "minimum %d (%s/%s) over %d signal pins" % (n, mcell, mpin, len(rows))


# ------------------------------------------------------------------ benches
_MODULES = {}


def load_module(path, project_path):
    """Import a bench module from `path` (a copy may sit elsewhere: the directories of the
    project's own file are put on sys.path for its imports)."""
    key = os.path.abspath(path)
    if key in _MODULES:
        return _MODULES[key]
    d = os.path.dirname(os.path.abspath(project_path))
    extra = [d, os.path.dirname(d), os.path.join(ROOT, "signoff"), os.path.join(ROOT, "char")]
    old = list(sys.path)
    sys.path[:0] = extra
    name = "jw_test_spec_%d" % len(_MODULES)
    try:
        spec_ = importlib.util.spec_from_file_location(name, path)
        mod = importlib.util.module_from_spec(spec_)
        spec_.loader.exec_module(mod)
    except BaseException as e:      # an import that exits or raises is a failure, not a crash
        mod = e
    finally:
        sys.path[:] = old + [x for x in sys.path if x not in old and x not in extra]
    _MODULES[key] = mod
    return mod


def def_line(path, name):
    """Line of the last module-level assignment to `name` (the one that holds)."""
    found = 0
    try:
        with open(path) as f:
            for ln, line in enumerate(f, 1):
                if re.match(r"^(\w+\s*,\s*)*%s\s*(,\s*\w+\s*)*[:=]" % re.escape(name), line):
                    found = ln
    except OSError:
        pass
    return found


def check_benches(S, files, rep):
    project = Files.project()
    typ = S.corner("typ")
    typ_point = (typ["model"], typ["vdd"], typ["temp"])
    models = [c["model"] for c in S.corners()]
    names = {c["name"]: c for c in S.corners()}

    def attr(c, mod, path, name):
        if isinstance(mod, BaseException):
            c.fail(path, 0, "bench", "import failed: %s: %s" % (type(mod).__name__, mod))
            return None
        if not hasattr(mod, name):
            c.fail(path, 0, "bench", "has no %s: the module must expose %s (specification "
                   "section 4)" % (name, name))
            return None
        return getattr(mod, name)

    def point(v):
        try:
            m, vdd, t = v
            return (m, float(vdd), float(t))
        except (TypeError, ValueError):
            return v

    p = files.function_py
    with rep.check(f"{rel(p)}: CORNERS = section 4 function_corners at their rows") as c:
        mod = load_module(p, project.function_py)
        v = attr(c, mod, p, "CORNERS")
        if v is not None:
            ln = def_line(p, "CORNERS")
            want = S.words("function_corners")
            if not isinstance(v, dict):
                c.fail(p, ln, "function_corners", "CORNERS is %s, not name -> (model, vdd, temp)" % type(v).__name__)
            else:
                c.equal(p, ln, "function_corners", "CORNERS names", sorted(v), sorted(want))
                for n in want:
                    if n in v and n in names:
                        cn = names[n]
                        c.equal(p, ln, "corner %s" % n, "CORNERS[%s]" % n, point(v[n]),
                                (cn["model"], cn["vdd"], cn["temp"]))
                    elif n not in names:
                        c.fail(S.path, S.entry("function_corners").line, "function_corners",
                               "%s is no corner of section 4" % n)

    p = files.tamper_py
    with rep.check(f"{rel(p)}: CORNERS (every cornerMOShv corner), TEMPS, TYP (section 4)") as c:
        mod = load_module(p, project.tamper_py)
        v = attr(c, mod, p, "CORNERS")
        if v is not None:
            ln = def_line(p, "CORNERS")
            items = list(v.values()) if isinstance(v, dict) else list(v)
            got = []
            for x in items:
                x = x[0] if isinstance(x, (tuple, list)) else x
                got.append(names[x]["model"] if x in names else x)
            c.equal(p, ln, "corner models", "CORNERS models", sorted(got), sorted(models))
        v = attr(c, mod, p, "TEMPS")
        if v is not None:
            try:
                got = sorted(float(x) for x in v)
            except (TypeError, ValueError):
                got = v
            c.equal(p, def_line(p, "TEMPS"), "tamper_temperatures", "TEMPS", got,
                    sorted(S.numbers("tamper_temperatures")), "C")
        v = attr(c, mod, p, "TYP")
        if v is not None:
            c.equal(p, def_line(p, "TYP"), "corner typ", "TYP", point(v), typ_point)

    p = files.storage_py
    with rep.check(f"{rel(p)}: MODEL, VDD, TEMP = the typ row (section 4)") as c:
        mod = load_module(p, project.storage_py)
        for name, want, key, unit in (("MODEL", typ["model"], "corner typ models", ""),
                                      ("VDD", typ["vdd"], "corner typ VDD", "V"),
                                      ("TEMP", typ["temp"], "corner typ T", "C")):
            v = attr(c, mod, p, name)
            if v is not None:
                if isinstance(want, float):
                    try:
                        v = float(v)
                    except (TypeError, ValueError):
                        pass
                c.equal(p, def_line(p, name), key, name, v, want, unit)


# ------------------------------------------------------------------ the specification itself
def check_spec(S, rep):
    with rep.check(f"{rel(S.path)}: figures the specification ties together") as c:
        e = S.entry("max_transition")
        c.equal(S.path, e.line, "max_transition", "max_transition against the last slew_index",
                S.number("max_transition"), S.numbers("slew_index")[-1], "ns")
        e = S.entry("double_row_height")
        c.equal(S.path, e.line, "double_row_height", "double_row_height against 2 x row_height",
                S.number("double_row_height"), 2 * S.number("row_height"), "um")
        e = S.entry("row_height")
        c.equal(S.path, e.line, "row_height", "row_height against 9 Metal1 pitches",
                S.number("row_height"), 9 * S.number("metal1_track_pitch"), "um")
        e = S.entry("site_width")
        c.equal(S.path, e.line, "site_width", "site_width against 2 Metal2 pitches",
                S.number("site_width"), 2 * S.number("metal2_track_pitch"), "um")
        names = {r["corner"] for r in S.rows("corner")}
        e = S.entry("function_corners")
        for n in S.words("function_corners"):
            if n not in names:
                c.fail(S.path, e.line, "function_corners", "%s is no corner row" % n)
        if "typ" not in names:
            c.fail(S.path, 0, "corner typ", "no typ corner row")
        # the Liberty corners sit at the supply's nominal, lowest and highest VDD (section 3)
        for name, key in (("typ", "vdd_nominal"), ("slow", "vdd_min"), ("fast", "vdd_max")):
            if name in names:
                row = S.corner(name)
                c.equal(S.path, row["line"], key, "corner %s VDD against %s" % (name, key),
                        row["vdd"], S.number(key), "V")


def check_devices(S, files, rep):
    """Section 1: core cells use only the core (hv) devices, at or above their minimum L; lv
    devices only in a level-shifter cell (jw_ls*) supplied from VDDL."""
    core, lv = S.words("core_devices"), S.words("lv_devices")
    lmin = {"sg13_hv_nmos": S.number("hv_nmos_l_min"), "sg13_hv_pmos": S.number("hv_pmos_l_min")}
    for p in files.cdls:
        cell = os.path.basename(p)[:-len(".cdl")]
        with rep.check(f"{rel(p)}: devices (section 1)") as c:
            with open(p) as f:
                for ln, line in enumerate(f, 1):
                    w = line.split()
                    if not w or not w[0][:1].upper() == "M":
                        continue
                    model = w[5] if len(w) > 5 else ""
                    if model in lv and cell.startswith("jw_ls") and "VDDL" in w[1:5]:
                        continue
                    if model not in core:
                        c.fail(p, ln, "core_devices", "%s: model %s is not one of %s" % (
                            w[0], model, ", ".join(core)))
                        continue
                    m = re.search(r"\bl=([\d.]+)u?", line)
                    if m and float(m.group(1)) < lmin[model] - 1e-9:
                        c.fail(p, ln, "hv_nmos_l_min" if "nmos" in model else "hv_pmos_l_min",
                               "%s: l=%s um, below %s's %g um" % (w[0], m.group(1), model,
                                                                 lmin[model]))


# ------------------------------------------------------------------ all
def compare(files):
    """Report of every check on `files`."""
    rep = Report()
    try:
        S = spec.load(files.spec)
    except spec.SpecError as e:
        with rep.check("specification readable") as c:
            c.fail("", 0, "spec", str(e))
        return rep
    for check in (lambda: check_spec(S, rep),
                  lambda: check_sdc(S, files.key_bank_sdc, write_sdc.KEY_BANK, rep),
                  lambda: check_sdc(S, files.orfs_sdc, write_sdc.ORFS, rep),
                  lambda: check_flow(S, files, rep),
                  lambda: check_libs(S, files, rep)):
        check()
    macros = check_lef(S, files, rep)
    check_tracks(S, files, rep)
    check_rules(S, files, rep)
    check_devices(S, files, rep)
    rep.gds_note = check_gds(S, files, rep)
    check_pin_access(S, files, macros, rep)
    check_benches(S, files, rep)
    return rep
