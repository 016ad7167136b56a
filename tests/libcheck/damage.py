#!/usr/bin/env python3
"""Damaged copies of a Liberty file, one entry of one cell changed, for the check's
self-test (tests/cases/libcheck_damage.txt).

    damage.py <in.lib> <out.lib> <cell> <path> <operation> [argument]
    damage.py <in.lib> <out.lib> <cell> halve-delay     (the cell's first cell_rise table)

<path> names a group or attribute inside the cell, '/'-separated steps, each
`kind`, `kind(arg)` or `kind[attribute=value]` (the first group that matches), the last step
a simple attribute or a table group:
    pin(Y)/timing[related_pin=A]/cell_rise        pin(A)/rise_capacitance
    leakage_power[when=!A&!B]/value               cell_leakage_power
Operations:
    scale F          every number of the attribute or table times F
    swap OTHER       exchange the values of the table with the sibling table OTHER
                     (cell_rise <-> cell_fall), or the attribute with the same attribute of
                     the group at path OTHER (two leakage_power groups' `when`)
    set VALUE        the attribute becomes VALUE (timing_sense)
    copy FROM        the table takes the values of the table at path FROM
Everything else stays byte for byte; an unknown cell or path is an error naming it."""

import re
import sys


class DamageError(Exception):
    pass


def block_end(text, start):
    """Index just past the '}' that closes the '{' at or after start."""
    i = text.index("{", start)
    depth = 0
    while i < len(text):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise DamageError("unbalanced braces")


def children(text, lo, hi):
    """[(kind, args, span start, span end)] of the groups and attributes directly inside
    text[lo:hi] (lo just past the opening brace)."""
    out, i = [], lo
    pat = re.compile(r'\s*([A-Za-z_][\w]*)\s*(\(([^)]*)\))?\s*([{:;])')
    while i < hi:
        m = pat.match(text, i)
        if not m or m.start(1) >= hi:
            break
        kind, args, sep = m.group(1), (m.group(3) or "").strip().strip('"'), m.group(4)
        if sep == "{":
            end = block_end(text, m.start(4))
        else:
            end = text.index(";", m.end(4) - 1) + 1 if sep == ":" else m.end(4)
        out.append((kind, args, m.start(1), end))
        i = end
    return out


def attribute(text, lo, hi, name):
    for kind, _, a, b in children(text, lo, hi):
        if kind == name and text[a:b].rstrip().endswith(";") and "{" not in text[a:b]:
            return a, b
    return None


def find(text, lo, hi, step):
    m = re.fullmatch(r"(\w+)(?:\(([^)]*)\))?(?:\[(\w+)=([^\]]*)\])?", step)
    if not m:
        raise DamageError(f"bad path step '{step}'")
    kind, arg, key, val = m.groups()
    for k, args, a, b in children(text, lo, hi):
        if k != kind:
            continue
        if arg is not None and args != arg:
            continue
        if key is not None:
            if "{" not in text[a:b]:
                continue
            inner = text.index("{", a) + 1
            at = attribute(text, inner, b - 1, key)
            if at is None or value_of(text[at[0]:at[1]]) != val:
                continue
        return a, b
    raise DamageError(f"no '{step}'")


def value_of(attr_text):
    return attr_text.split(":", 1)[1].strip().rstrip(";").strip().strip('"')


def locate(text, cell, path):
    m = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), text)
    if not m:
        raise DamageError(f"no cell {cell}")
    lo, hi = m.end(), block_end(text, m.start()) - 1
    a = b = None
    for n, step in enumerate(path.split("/")):
        try:
            a, b = find(text, lo, hi, step)
        except DamageError as e:
            raise DamageError(f"{cell}: {e} in {path}") from None
        if "{" in text[a:b] and n < len(path.split("/")) - 1:
            lo, hi = text.index("{", a) + 1, b - 1
    return a, b


NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def numbers_span(text, a, b):
    """Span of what holds the numbers: a table's values (...) or a simple attribute's value."""
    if "{" in text[a:b]:
        m = re.search(r"values\s*\((.*?)\)\s*;", text[a:b], re.S)
        if not m:
            raise DamageError("table without values")
        return a + m.start(1), a + m.end(1)
    c = text.index(":", a) + 1
    return c, text.index(";", c)


def scale(s, f):
    return NUM.sub(lambda m: f"{float(m.group()) * f:.6g}", s)


def damage(text, cell, path, op, arg):
    a, b = locate(text, cell, path)
    if op == "scale":
        x, y = numbers_span(text, a, b)
        return text[:x] + scale(text[x:y], float(arg)) + text[y:]
    if op == "set":
        c = text.index(":", a) + 1
        return text[:c] + f" {arg}" + text[text.index(';', c):]
    if op in ("swap", "copy"):
        if op == "swap" and "/" not in arg:
            other = path.rsplit("/", 1)[0] + "/" + arg
        else:
            other = arg
        p, q = locate(text, cell, other)
        if "{" in text[a:b]:
            x, y = numbers_span(text, a, b)
            u, v = numbers_span(text, p, q)
        else:
            name = path.rsplit("/", 1)[-1]
            x, y = numbers_span(text, *attribute_in(text, a, b, name))
            u, v = numbers_span(text, *attribute_in(text, p, q, name))
        mine, theirs = text[x:y], text[u:v]
        if op == "copy":
            return text[:x] + theirs + text[y:]
        first, second = sorted([(x, y, theirs), (u, v, mine)])
        return (text[:first[0]] + first[2] + text[first[1]:second[0]] + second[2] +
                text[second[1]:])
    raise DamageError(f"unknown operation '{op}'")


def attribute_in(text, a, b, name):
    """An attribute's span, given either the attribute itself or the group holding it."""
    if "{" not in text[a:b]:
        return a, b
    at = attribute(text, text.index("{", a) + 1, b - 1, name)
    if at is None:
        raise DamageError(f"no attribute {name}")
    return at


def first_delay(text, cell):
    """Path of the cell_rise table of the cell's first output timing group that has one."""
    m = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), text)
    if not m:
        raise DamageError(f"no cell {cell}")
    lo, hi = m.end(), block_end(text, m.start()) - 1
    for kind, pin, pa, pb in children(text, lo, hi):
        if kind != "pin" or "{" not in text[pa:pb]:
            continue
        inner = text.index("{", pa) + 1
        for k, _, ta, tb in children(text, inner, pb - 1):
            if k == "timing" and re.search(r"\bcell_rise\s*\(", text[ta:tb]):
                rel = attribute(text, text.index("{", ta) + 1, tb - 1, "related_pin")
                return f"pin({pin})/timing[related_pin={value_of(text[rel[0]:rel[1]])}]/cell_rise"
    raise DamageError(f"{cell}: no cell_rise table")


def damaged(text, cell, edits):
    """text with every edit (path, operation, argument) of damage() made in turn; an edit
    that changes nothing is a DamageError."""
    for path, op, arg in edits:
        new = damage(text, cell, path, op, arg)
        if new == text:
            raise DamageError(f"{cell} {path} {op} {arg or ''} changes nothing")
        text = new
    return text


def main(argv):
    if len(argv) == 5 and argv[4] == "halve-delay":
        src, dst, cell = argv[1:4]
        try:
            text = open(src).read()
            path = first_delay(text, cell)
        except (OSError, DamageError) as e:
            print(f"damage.py: {src}: {e}", file=sys.stderr)
            return 1
        argv = [argv[0], src, dst, cell, path, "scale", "0.5"]
        print(f"{dst}: {cell} {path} halved")
    if len(argv) not in (6, 7):
        print(__doc__, file=sys.stderr)
        return 2
    src, dst, cell, path, op = argv[1:6]
    arg = argv[6] if len(argv) == 7 else None
    try:
        new = damaged(open(src).read(), cell, [(path, op, arg)])
    except (OSError, DamageError, ValueError) as e:
        print(f"damage.py: {src}: {e}", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
