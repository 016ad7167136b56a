#!/usr/bin/env python3
"""Reader of docs/specification.md, the one source of the library's numbers.

    signoff/spec.py value KEY [--spec FILE]          print one value (lists space-separated)
    signoff/spec.py corner NAME FIELD [--spec FILE]  print one field of a corner row
    signoff/spec.py check [--spec FILE]              parse the whole document; exit 1 on an error

The document is Markdown.  Each numbered section (`## N. Title`) holds prose and tables.  A
table whose header starts with `key | value | unit` holds named values: the key (in
backticks), the value and its unit; a key is stated once in the whole document.  Any other
table is a list of rows, found by its first header word (`corner`, `cell`, `view`, `fault`).

Values: a number gives a float; numbers separated by commas give a list of floats; anything
else is text.  Python code imports this module (`import spec; S = spec.load()`); Make, shell
and Tcl ask the command line.
"""

import argparse
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DEFAULT = os.path.join(ROOT, "docs", "specification.md")

_SECTION = re.compile(r"^## (\d+)\. (.+)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpecError(Exception):
    """A malformed specification; the message names the file and line."""


class Entry:
    def __init__(self, key, text, unit, section, line):
        self.key, self.text, self.unit, self.section, self.line = key, text, unit, section, line

    @property
    def value(self):
        return parse_value(self.text)


def parse_value(text):
    text = text.strip().strip("`")
    if _NUMBER.match(text):
        return float(text)
    parts = [p.strip() for p in text.split(",")]
    if len(parts) > 1 and all(_NUMBER.match(p) for p in parts):
        return [float(p) for p in parts]
    return text


def _cells(line):
    """The cells of a table line; `\\|` is a literal bar inside a cell."""
    inner = line.strip()[1:]
    if inner.endswith("|") and not inner.endswith("\\|"):
        inner = inner[:-1]
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", inner)]


def _plain(cell):
    return cell.strip().strip("`").strip()


class Spec:
    def __init__(self, path):
        self.path = path
        self.entries = {}       # key -> Entry
        self.tables = {}        # first header word -> list of row dicts (plus _section, _line)
        self.sections = {}      # number -> title
        self._read()

    def _err(self, line, msg):
        raise SpecError(f"{self.path}:{line}: {msg}")

    def _read(self):
        try:
            with open(self.path) as f:
                lines = f.read().splitlines()
        except OSError as e:
            raise SpecError(f"{self.path}: cannot read: {e.strerror}")
        section = None
        i = 0
        while i < len(lines):
            m = _SECTION.match(lines[i])
            if m:
                section = int(m.group(1))
                if section in self.sections:
                    self._err(i + 1, f"section {section} appears twice")
                self.sections[section] = m.group(2).strip()
                i += 1
                continue
            if not lines[i].startswith("|"):
                i += 1
                continue
            start = i
            block = []
            while i < len(lines) and lines[i].startswith("|"):
                block.append((i + 1, lines[i]))
                i += 1
            if section is None:
                self._err(start + 1, "table before the first numbered section")
            self._table(section, block)

    def _table(self, section, block):
        (hline, header), rows = block[0], block[1:]
        names = [_plain(c).lower() for c in _cells(header)]
        if not rows or not set(rows[0][1]) <= set("|-: "):
            self._err(hline, "table header without a |---| line under it")
        rows = rows[1:]
        if names[:3] == ["key", "value", "unit"]:
            for ln, text in rows:
                cols = _cells(text)
                if len(cols) != len(names):
                    self._err(ln, f"{len(cols)} columns where the header has {len(names)}")
                key = _plain(cols[0])
                if not re.match(r"^[a-z][a-z0-9_]*$", key):
                    self._err(ln, f"key '{key}' is not a lower-case name")
                if key in self.entries:
                    self._err(ln, f"key '{key}' stated twice (first at line "
                                  f"{self.entries[key].line})")
                if not _plain(cols[1]):
                    self._err(ln, f"key '{key}' has no value")
                self.entries[key] = Entry(key, _plain(cols[1]), _plain(cols[2]), section, ln)
            return
        kind = names[0]
        if kind in self.tables:
            self._err(hline, f"a second table of '{kind}' rows (first at line "
                             f"{self.tables[kind][0]['_line'] - 1 if self.tables[kind] else '?'})")
        out = []
        for ln, text in rows:
            cols = _cells(text)
            if len(cols) != len(names):
                self._err(ln, f"{len(cols)} columns where the header has {len(names)}")
            row = {n: _plain(c) for n, c in zip(names, cols)}
            row["_section"], row["_line"] = section, ln
            out.append(row)
        self.tables[kind] = out

    # ---- queries ---------------------------------------------------------------------------
    def entry(self, key):
        if key not in self.entries:
            raise SpecError(f"{self.path}: no value '{key}'")
        return self.entries[key]

    def value(self, key):
        return self.entry(key).value

    def number(self, key):
        v = self.value(key)
        if not isinstance(v, float):
            e = self.entry(key)
            raise SpecError(f"{self.path}:{e.line}: '{key}' is '{e.text}', not a number")
        return v

    def numbers(self, key):
        v = self.value(key)
        if isinstance(v, float):
            return [v]
        if not isinstance(v, list):
            e = self.entry(key)
            raise SpecError(f"{self.path}:{e.line}: '{key}' is '{e.text}', not a list of numbers")
        return v

    def words(self, key):
        return self.entry(key).text.replace(",", " ").split()

    def rows(self, kind):
        if kind not in self.tables:
            raise SpecError(f"{self.path}: no table of '{kind}' rows")
        return self.tables[kind]

    def section(self, key):
        """'section N' of a value, for reports that cite where a limit comes from."""
        return f"specification section {self.entry(key).section}"

    def corner(self, name):
        """One corner row: name, model, vdd (float), temp (float), status, the tag the
        library's names use and the Liberty file name (views/lib/<liberty>)."""
        for r in self.rows("corner"):
            if r["corner"] == name:
                return corner_of(r, self.path)
        raise SpecError(f"{self.path}: no corner '{name}'")

    def corners(self, status=None):
        return [corner_of(r, self.path) for r in self.rows("corner")
                if status is None or r["status"] == status]

    def extraction(self):
        """{corner name: its row of section 8's extraction table}: one row per built corner,
        each row naming a corner row."""
        names = {r["corner"] for r in self.rows("corner")}
        out = {}
        for r in self.rows("extraction"):
            name = r["liberty corner"]
            if name not in names:
                self._err(r["_line"], f"extraction row of '{name}', which is no corner row")
            if name in out:
                self._err(r["_line"], f"corner {name} has a second extraction row")
            out[name] = r
        for c in self.corners("built"):
            if c["name"] not in out:
                self._err(c["line"], f"built corner {c['name']} has no extraction row in section 8")
        return out


def corner_of(row, path):
    def num(field):
        text = row[field]
        if not _NUMBER.match(text):
            raise SpecError(f"{path}:{row['_line']}: corner {row['corner']}: {field} '{text}' "
                            "is not a number")
        return float(text)
    vdd, temp = num("vdd [v]"), num("t [c]")
    tag = "%s_%sV_%sC" % (row["corner"], ("%.2f" % vdd).replace(".", "p"),
                          ("m%d" % -temp) if temp < 0 else "%d" % temp)
    return dict(name=row["corner"], model=row["models"], vdd=vdd, temp=temp,
                status=row["status"], tag=tag, liberty="jolt_warden_%s.lib" % tag,
                section=row["_section"], line=row["_line"])


def load(path=None):
    return Spec(path or os.environ.get("JW_SPEC") or DEFAULT)


def copy_with(key, value, dest, src=None):
    """dest written as a copy of the specification (src, default the one in force) whose row
    `key` holds value instead: the damaged copies of the self-checks, read through JW_SPEC.
    A SpecError when src has no such row."""
    src = src or load().path
    text, n = re.subn(r"^(\| `%s` \| )[^|]*( \|)" % re.escape(key),
                      lambda m: m.group(1) + value + m.group(2), open(src).read(), flags=re.M)
    if n != 1:
        raise SpecError("%s: no row `%s` to change" % (src, key))
    with open(dest, "w") as f:
        f.write(text)
    return dest


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=None)
    sub = ap.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("value")
    v.add_argument("key")
    c = sub.add_parser("corner")
    c.add_argument("name")
    c.add_argument("field", choices=("model", "vdd", "temp", "tag", "liberty", "status"))
    sub.add_parser("check")
    a = ap.parse_args()
    try:
        s = load(a.spec)
        if a.cmd == "value":
            val = s.value(a.key)
            print(" ".join("%g" % x for x in val) if isinstance(val, list)
                  else ("%g" % val if isinstance(val, float) else val))
        elif a.cmd == "corner":
            val = s.corner(a.name)[a.field]
            print("%g" % val if isinstance(val, float) else val)
        else:
            s.extraction()
            print(f"{s.path}: {len(s.entries)} values, "
                  + ", ".join(f"{len(r)} {k} rows" for k, r in sorted(s.tables.items()))
                  + f" in {len(s.sections)} sections")
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
