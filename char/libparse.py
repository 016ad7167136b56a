"""Minimal Liberty reader (groups, simple and complex attributes) and table look-ups,
for the view tests, the datasheets and the Verilog writer; independent of
char/liberty.py, which writes the files."""

import re

_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.complex = {}
        self.groups = []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and
                (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.sub(kind, name)
        return g[0] if g else None

    def __repr__(self):
        return f"{self.kind}({','.join(self.args)})"


def _unq(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text):
    # comments and line continuations keep their newlines: errors name the line
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    found = list(_TOK.finditer(text))
    toks = [m.group() for m in found]
    pos = 0

    def parse_group_body(g):
        nonlocal pos
        while True:
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = _unq(" ".join(val))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    sg = Group(name, args)
                    g.groups.append(sg)
                    parse_group_body(sg)
                else:
                    if toks[pos] == ";":
                        pos += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"liberty parse error near {toks[pos - 3:pos + 3]}")

    def line():
        at = found[min(pos, len(found) - 1)].start() if found else 0
        return text.count("\n", 0, at) + 1

    if toks[:2] != ["library", "("] or len(toks) < 5 or toks[3:5] != [")", "{"]:
        raise ValueError("line 1: no 'library (name) {' header")
    root = Group("library", [_unq(toks[2])])
    pos = 5   # library ( name ) {
    try:
        parse_group_body(root)
    except IndexError:
        raise ValueError(f"line {line()}: file ends inside a group") from None
    except ValueError as e:
        raise ValueError(f"line {line()}: {e}") from None
    return root


def floats(s):
    return [float(x) for x in s.replace('"', "").split(",")]


def table(g):
    """values of a table group -> list of rows (list of floats)."""
    rows = [floats(v) for v in g.complex["values"][0]]
    return rows


def read(path):
    with open(path) as f:
        return parse(f.read())


def interp(xs, x):
    """index and weight for linear interpolation/extrapolation of x in xs."""
    if len(xs) == 1:
        return 0, 0, 0.0
    i = max(0, min(len(xs) - 2, sum(1 for v in xs if v <= x) - 1))
    return i, i + 1, (x - xs[i]) / (xs[i + 1] - xs[i])


def table_at(lib, g, slew, load):
    """Value of a 1-D or 2-D Liberty table at the point (slew, load), bilinear: each variable
    takes the load if it is a capacitance and the slew otherwise (an input transition, or the
    related and the constrained pin's transitions of a constraint table)."""
    tpl = lib.one("lu_table_template", g.args[0]) if g.args else None

    def index(k):
        if k in g.complex:
            return floats(g.complex[k][0][0])
        if tpl is not None and k in tpl.complex:
            return floats(tpl.complex[k][0][0])
        return None

    def point(k):
        var = tpl.attrs.get(f"variable_{k}", "") if tpl is not None else ""
        return load if "capacitance" in var else slew
    vals = table(g)
    i1, i2 = index("index_1"), index("index_2")
    a, b, t = interp(i1, point(1))
    if i2 is None:                                  # 1-D
        row = vals[0]
        return row[a] + t * (row[b] - row[a])
    c, d, u = interp(i2, point(2))
    top = vals[a][c] + u * (vals[a][d] - vals[a][c])
    bot = vals[b][c] + u * (vals[b][d] - vals[b][c])
    return top + t * (bot - top)


def typical_arcs(lib, cell, slew, load):
    """[(related, pin, timing_type, {table: value at (slew, load)})] of a cell group."""
    out = []
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            vals = {}
            for g in t.groups:
                if g.kind in ("cell_rise", "cell_fall", "rise_transition",
                              "fall_transition", "rise_constraint", "fall_constraint"):
                    vals[g.kind] = table_at(lib, g, slew, load)
            out.append((t.attrs.get("related_pin", "").strip('"'), pin.args[0],
                        t.attrs.get("timing_type", "combinational"), vals))
    return out


def evaluate(expr, vals):
    """Liberty boolean expression: ! ' & * | + ^ ( ) 0 1, space = AND."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def e_or():
        nonlocal pos
        v = e_xor()
        while peek() in ("|", "+"):
            pos += 1
            v = v | e_xor()
        return v

    def e_xor():
        nonlocal pos
        v = e_and()
        while peek() == "^":
            pos += 1
            v = v ^ e_and()
        return v

    def e_and():
        nonlocal pos
        v = e_un()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                pos += 1
            v = v & e_un()
        return v

    def e_un():
        nonlocal pos
        t = peek()
        if t == "!":
            pos += 1
            v = 1 - e_un()
        elif t == "(":
            pos += 1
            v = e_or()
            assert peek() == ")", expr
            pos += 1
        elif t in ("0", "1"):
            pos += 1
            v = int(t)
        else:
            pos += 1
            v = vals[t]
        while peek() == "'":
            pos += 1
            v = 1 - v
        return v

    v = e_or()
    assert pos == len(toks), f"bad expression {expr}"
    return v
