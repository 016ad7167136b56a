#!/usr/bin/env python3
"""Every figure a document quotes against the source it names, as that source is now.

    signoff/doc_figures.py [--reports DIR] [FILE...]      check (make docs-check); exit 1 on a difference
    signoff/doc_figures.py --write [FILE...]              rewrite the figures blocks (make docs)

Default FILEs: README.md, char/README.md and docs/*.md but the specification (the source of
the limits).  What is checked:

* Figures blocks.  A measured figure in a document stands in a block written by a command:

      <!-- figures: KIND ARGS -->
      ... (written by `make docs` from the source of KIND) ...
      <!-- end figures -->

  The check writes every block again from its source and names each line that differs (file,
  line, block, source, the document's text and the source's).  KINDS below says which source
  each kind reads: the LEF, the reports of the tamper targets, the hand CDL, the sizing bench,
  the specification's corner table.
  A table of a kind's header outside a block (one copied by hand) is compared with the source
  too, and is an error even where its figures agree: nothing would keep it current.
* Limits.  A limit of docs/specification.md quoted with its value, "`key` (value unit" or
  "key = value unit", must give the specification's value and unit.
* Quoted files.  A fenced block after `<!-- quotes: FILE -->` holds Make assignments of FILE:
  each must be the file's (its own variables expanded; JW and JW_ORFS are set by hand).
* Generated reports.  reports/unmet.md, area.md, datasheets.md and compare_kit.md are drawn
  from other files by fast commands: each must equal what its command draws from the sources
  now (reports/unmet.md quotes reports/ci_time.md: a list drawn before the run's times fails).
"""

import argparse
import difflib
import glob
import hashlib
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import spec as specmod  # noqa: E402
import unmet as unmetmod  # noqa: E402
from unmet import md_cells  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "char"))
from liberty import lef_sizes  # noqa: E402  (the LEF reader the datasheets use)

LEF = os.path.join(ROOT, "views", "lef", "jolt_warden.lef")
BEGIN = re.compile(r"^<!-- figures: (\S+)((?: [^ ]+)*) -->\s*$")
END = "<!-- end figures -->"
QUOTES = re.compile(r"^<!-- quotes: (\S+) -->\s*$")


class DocError(Exception):
    """Input the check cannot read: a source missing, a block without its end, a bad kind."""


# ---- markdown helpers ------------------------------------------------------------------------

def norm(line):
    """A line as compared: table cells without their padding, no trailing blanks."""
    s = line.rstrip()
    if s.startswith("|"):
        return "| " + " | ".join(md_cells(s)) + " |"
    return s


def md_table(text, first):
    """(header cells, rows) of the first table of text whose header starts with `first`."""
    head, rows = unmetmod.md_table(text, first)
    if head is None:
        raise DocError(f"no table headed '{first}'")
    return head, rows


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
           ["| " + " | ".join(r) + " |" for r in rows]


def num(x, digits):
    return f"{x:.{digits}f}"


# ---- the sources -------------------------------------------------------------------------------

class Sources:
    """The files figures come from, read once.  `reports` may be a copy (the tests)."""

    def __init__(self, root=ROOT, reports=None):
        self.root = root
        self.reports = reports or os.path.join(root, "reports")
        self._cache = {}
        self.spec = specmod.load(os.path.join(root, "docs", "specification.md"))

    def read(self, rel, where=None):
        path = os.path.join(where or self.root, rel)
        if path not in self._cache:
            try:
                with open(path) as f:
                    self._cache[path] = f.read()
            except OSError as e:
                raise DocError(f"{os.path.relpath(path, self.root)}: cannot read: {e.strerror}")
        return self._cache[path]

    def report(self, name):
        return self.read(name, self.reports)

    def vm(self):
        """Switching points from char/sizing/vm.py, run once in build/docs/vm (cached by the
        hash of the bench and the hand CDL it reads)."""
        if "vm" in self._cache:
            return self._cache["vm"]
        ins = [os.path.join(self.root, "char", "sizing", f) for f in ("vm.py", "check_cdl.py")] + \
            sorted(glob.glob(os.path.join(self.root, "cells", "*.cdl"))) + \
            [os.path.join(self.root, "docs", "specification.md")]
        h = hashlib.sha256()
        for p in ins:
            h.update(os.path.relpath(p, self.root).encode() + open(p, "rb").read())
        run = os.path.join(self.root, "build", "docs", "vm")
        stamp = os.path.join(run, "vm.out")
        if not (os.path.exists(stamp) and open(stamp).readline().strip() == h.hexdigest()):
            os.makedirs(run, exist_ok=True)
            r = subprocess.run([sys.executable, ins[0], run], capture_output=True, text=True)
            if r.returncode != 0:
                raise DocError(f"char/sizing/vm.py failed: {r.stderr.strip()[-300:]}")
            with open(stamp + ".tmp", "w") as f:
                f.write(h.hexdigest() + "\n" + r.stdout)
            os.replace(stamp + ".tmp", stamp)
        out = []
        for line in open(stamp).read().splitlines()[1:]:
            m = re.match(r"^\s+n ([\d.]+)/([\d.]+)\s+p ([\d.]+)/([\d.]+) x(\d+) : ([-\d.na]+) V", line)
            if m:
                out.append((f"unit scan n {m.group(1)}/{m.group(2)}, p {m.group(3)}/{m.group(4)} "
                            f"x{m.group(5)}", m.group(6)))
                continue
            m = re.match(r"^\s+(jw_\S+)\s+(\S+)( \(input stage\))?\s+: ([-\d.na]+) V", line)
            if m:
                out.append((f"{m.group(1)} input {m.group(2).replace(',', '=')}"
                            f"{', input stage' if m.group(3) else ''}", m.group(4)))
        if not out:
            raise DocError("char/sizing/vm.py printed no switching point")
        bad = [n for n, v in out if v == "nan"]
        if bad:
            raise DocError(f"char/sizing/vm.py found no switching point for {', '.join(bad)}")
        self._cache["vm"] = out
        return out


# ---- the kinds of figures block: (source named in the block, its lines) ---------------------

def k_lef_area(src, args):
    sizes = lef_sizes(LEF)
    if not args:
        raise DocError("lef-area names no cell")
    rows = []
    for c in args:
        if c not in sizes:
            raise DocError(f"lef-area: views/lef/jolt_warden.lef has no MACRO {c}")
        w, h = sizes[c]
        rows.append([c, f"{w:.2f} x {h:.2f}", f"{w * h:.1f}"])
    return table(["cell", "size [um]", "area [um2]"], rows)


def threshold(src):
    text = src.report("threshold_spread.md")
    head, rows = md_table(text, "corner")
    temps = [float(c.split()[0]) for c in head[1:]]
    vb = {(r[0], t): float(v) for r in rows for t, v in zip(temps, r[1:])}
    return head, rows, temps, vb, text


def k_vb_spread(src, args):
    S = src.spec
    head, rows, temps, vb, text = threshold(src)
    typ = S.corner("typ")
    lo, hi = min(vb.values()), max(vb.values())
    vb_min, vb_max = S.number("vb_min"), S.number("vb_max")
    _, spread_rows = md_table(text, "spread [mV]")
    settle = max(float(v) for r in spread_rows for v in r[1:])
    m = re.search(r"all (\d+) cases pass", text)
    kept = f"all {m.group(1)} cases pass" if m else "not all cases pass (reports/threshold_spread.md)"
    key = (typ["model"], typ["temp"])
    if key not in vb:
        raise DocError(f"reports/threshold_spread.md has no VB at {typ['model']} {typ['temp']:g} C")
    return table(head, rows) + [
        "",
        f"- typical ({typ['model']}, {typ['temp']:g} C): **{vb[key]:.3f} V**",
        f"- range {lo:.3f} .. {hi:.3f} V (spread {1000 * (hi - lo):.0f} mV) over {len(vb)} "
        f"corner x temperature points",
        f"- margins: {1000 * (lo - vb_min):.0f} mV above `vb_min` ({vb_min:g} V), "
        f"{1000 * (vb_max - hi):.0f} mV below `vb_max` ({vb_max:g} V)",
        f"- largest difference of the four sweeps of a point: {settle:.2f} mV "
        f"(`vb_resolution` ({S.number('vb_resolution'):g} mV))",
        f"- retention at `vb_max` and destruction at `vb_min`, jw_pdlat_1 and jw_pdff_1, both "
        f"data values, every point: {kept}"]


def k_vb_ramps(src, args):
    head, rows = md_table(src.report("vb_converge.md"), "corner")
    cols = [i for i, h in enumerate(head) if h.startswith(("down", "up"))]
    worst = max(((abs(float(r[i])), r, head[i]) for r in rows for i in cols), key=lambda x: x[0])
    fails = sum(r[-1] != "yes" for r in rows)
    return [f"- slow VDD ramps against the bench, {len(rows)} points x {len(cols)} ramps: within "
            f"{worst[0]:.1f} mV (worst {worst[1][0]} {worst[1][1]} C, {worst[2]}); "
            f"{len(rows) - fails} of {len(rows)} points pass"]


def k_vb_sweep(src, args):
    text = src.report("vb_sweep.md")
    head, rows = md_table(text, "w/finger [um]")
    col = head.index("VB mos_tt")
    first, last = rows[0], rows[-1]
    lin = re.search(r"Linear fit VB = ([\d.]+) ([-+][\d.]+)\*W \(rms (\d+) mV\)", text)
    inv = re.search(r"VB = a \+ b/W fit: a=([\d.]+) b=([\d.]+) \(rms (\d+) mV\)", text)
    if not (lin and inv):
        raise DocError("reports/vb_sweep.md: no fit lines")
    return [f"- VB (mos_tt, 25 C): {float(first[col]):.3f} V at W = {first[2]} um, "
            f"{float(last[col]):.3f} V at W = {last[2]} um ({len(rows)} widths)",
            f"- VB = a + b/W: a = {inv.group(1)} V, b = {inv.group(2)} V um (rms {inv.group(3)} mV); "
            f"a straight line: rms {lin.group(3)} mV"]


def brownout_rows(src):
    _, rows = md_table(src.report("brownout.md"), "wave")
    return rows


def span(vals, digits):
    lo, hi = min(vals), max(vals)
    return num(lo, digits) if lo == hi else f"{num(lo, digits)} .. {num(hi, digits)}"


def k_brownout(src, args):
    rows = brownout_rows(src)
    groups = {}
    for r in rows:
        groups.setdefault((r[1], r[0], r[2]), []).append(r)
    out = []
    for (cell, wave, corner), rs in sorted(groups.items()):
        react = [float(r[6]) for r in rs]
        after = "-" if cell == "jw_pclkbuf_1" else \
            f"{sum(r[8].startswith('Q=0 Q_N=1') for r in rs)} of {len(rs)}"
        out.append([cell, wave, corner, span(react, 1), str(len(rs)),
                    f"{sum(r[7] == 'yes' for r in rs)} of {len(rs)}", after])
    lines = table(["cell", "wave", "corner", "reaction [ns]", "cases", "pass",
                   "Q=0 Q_N=1 after"], out)
    buf = [r for r in rows if r[1] == "jw_pclkbuf_1" and r[0] == "ramp"]
    if buf:
        stop, release = [], []
        for r in buf:
            m = re.search(r"X=0 for VDD ([\d.]+) \(fall\) \.\. ([\d.]+) \(rise\)", r[8])
            if not m:
                raise DocError(f"reports/brownout.md: clock-buffer ramp row without its X=0 span: {r}")
            stop.append(1000 * (float(m.group(1)) - float(r[5])))
            release.append(float(m.group(2)))
        lines += ["", f"- jw_pclkbuf_1 on the ramp: X stops {span(stop, 0)} mV above VB on the way "
                      f"down and is released at {span(release, 3)} V on the way up"]
    return lines


def k_montecarlo(src, args):
    text = src.report("montecarlo.md")
    _, rows = md_table(text, "VDD")
    out = [f"- {r[0]}: {r[2]} of {r[1]} instances; flipped {r[3]}, other {r[4]}" for r in rows]
    m = re.search(r"VB of (\d+) extracted jw_pnornand_1 copies.*?mean ([\d.]+) V, sigma ([\d.]+) mV,"
                  r"\s+min ([\d.]+) V, max ([\d.]+) V", text, re.S)
    if not m:
        raise DocError("reports/montecarlo.md: no VB line of the mismatch copies")
    out.append(f"- VB of {m.group(1)} jw_pnornand_1 copies: mean {m.group(2)} V, sigma "
               f"{m.group(3)} mV, {m.group(4)} .. {m.group(5)} V")
    return out


def k_iddq(src, args):
    text = src.report("tamper_iddq.md")
    head, rows = md_table(text, "cell")
    m = re.search(r"Worst holding current: ([\d.]+) uA", text)
    if not m:
        raise DocError("reports/tamper_iddq.md: no worst holding current")
    S = src.spec
    return table(head, rows) + [
        "", f"- worst holding current {m.group(1)} uA per bit: `holding_current_max` "
            f"({S.number('holding_current_max'):g} uA), `holding_current_aim` "
            f"({S.number('holding_current_aim'):g} uA)"]


def cdl_devices(src, cell):
    text = src.read(os.path.join("cells", cell + ".cdl"))
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Mm" and len(t) >= 6:
            kv = dict(x.split("=", 1) for x in t[6:] if "=" in x)
            out.append((t[0], t[5], kv.get("w", "?").rstrip("u"), kv.get("l", "?").rstrip("u")))
    if not out:
        raise DocError(f"cells/{cell}.cdl: no device")
    return out


def stem(name):
    """Device family of a CDL name, its leading capitals: MNL0_3 -> MNL, MPH1m0 -> MPH,
    MNG22m -> MNG, MPCsx -> MPC."""
    return re.match(r"[A-Z]+", name).group(0)


def k_cdl_sizes(src, args):
    if not args:
        raise DocError("cdl-sizes names no cell")
    groups = {}
    for cell in args:
        for name, model, w, l in cdl_devices(src, cell):
            g = groups.setdefault((stem(name), model.replace("sg13_hv_", ""), w, l), {})
            g[cell] = g.get(cell, 0) + 1
    rows = [[f"{s}*", m, w, l] + [str(g.get(c, "")) for c in args]
            for (s, m, w, l), g in sorted(groups.items())]
    return table(["devices", "model", "w [um]", "l [um]"] + [f"{c}" for c in args], rows)


def k_corners(src, args):
    rows = [[f"{c['name']}", f"`{c['model']}`", f"{c['vdd']:.2f} V", f"{c['temp']:g} C",
             c["liberty"]] for c in src.spec.corners("built")]
    return table(["corner", "models", "VDD", "T", "Liberty (views/lib/)"], rows)


def k_vm(src, args):
    return table(["netlist", "VM [V]"], [[n, v] for n, v in src.vm()])


# kind -> (source, writer, header of its table or None, args from a hand-copied table's keys)
KINDS = {
    "lef-area": ("views/lef/jolt_warden.lef (`make library`)", k_lef_area,
                 "| cell | size [um] | area [um2] |", lambda keys: keys),
    "vb-spread": ("reports/threshold_spread.md (`make threshold-spread`)", k_vb_spread,
                  None, None),
    "vb-ramps": ("reports/vb_converge.md (`make vb-converge`)", k_vb_ramps, None, None),
    "vb-sweep": ("reports/vb_sweep.md (`make vb-sweep`)", k_vb_sweep, None, None),
    "brownout": ("reports/brownout.md (`make brownout`)", k_brownout,
                 "| cell | wave | corner | reaction [ns] | cases | pass | Q=0 Q_N=1 after |",
                 lambda keys: []),
    "montecarlo": ("reports/montecarlo.md (`make montecarlo`)", k_montecarlo, None, None),
    "iddq": ("reports/tamper_iddq.md (`make tamper-iddq`)", k_iddq,
             "| cell | state | I(VDD) [uA] |", lambda keys: []),
    "cdl-sizes": ("cells/<cell>.cdl (hand CDL)", k_cdl_sizes, None, None),
    "vm": ("char/sizing/vm.py (ngspice DC, typ corner)", k_vm, "| netlist | VM [V] |",
           lambda keys: []),
    "corners": ("docs/specification.md section 4, the built corners", k_corners,
                "| corner | models | VDD | T | Liberty (views/lib/) |", lambda keys: []),
}


def vb_header(src):
    try:
        return norm("| " + " | ".join(threshold(src)[0]) + " |")
    except DocError:
        return None


def render(src, kind, args):
    if kind not in KINDS:
        raise DocError(f"unknown figures kind '{kind}' (kinds: {', '.join(sorted(KINDS))})")
    source, writer, _, _ = KINDS[kind]
    return [f"*Written by `make docs` from {source}.*", ""] + writer(src, args)


# ---- the checks --------------------------------------------------------------------------------

def blocks(lines, path):
    """[(kind, args, first line index, end index)] of the figures blocks of a document."""
    out, i = [], 0
    while i < len(lines):
        m = BEGIN.match(lines[i])
        if m:
            j = i + 1
            while j < len(lines) and lines[j].strip() != END:
                if BEGIN.match(lines[j]):
                    raise DocError(f"{path}:{j + 1}: a figures block inside the block of line {i + 1}")
                j += 1
            if j == len(lines):
                raise DocError(f"{path}:{i + 1}: figures block without '{END}'")
            out.append((m.group(1), m.group(2).split(), i, j))
            i = j
        i += 1
    return out


def clip(a, b, width=70):
    """The two texts cut to the part around their first difference, when long."""
    if max(len(a), len(b)) <= 2 * width:
        return a, b
    i = next((k for k, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    lo = max(0, i - width // 2)
    cut = lambda t: ("..." if lo else "") + t[lo:lo + width] + ("..." if lo + width < len(t) else "")  # noqa: E731
    return cut(a), cut(b)


def compare(path, first_line, label, have, want):
    """Messages for the lines of `have` (document, from first_line) that differ from `want`:
    a changed line with the source's, a line the source does not give, one it gives that is
    missing."""
    msgs = []
    hn, wn = [norm(x) for x in have], [norm(x) for x in want]
    sm = difflib.SequenceMatcher(a=hn, b=wn, autojunk=False)
    for op, a0, a1, b0, b1 in sm.get_opcodes():
        if op == "equal":
            continue
        if op == "replace" and a1 - a0 == b1 - b0:
            for k in range(a1 - a0):
                h, w = clip(hn[a0 + k], wn[b0 + k])
                msgs.append(f"{path}:{first_line + a0 + k}: {label}: the document says \"{h}\", "
                            f"the source gives \"{w}\"")
            continue
        msgs += [f"{path}:{first_line + k}: {label}: the document says \"{hn[k]}\", which the "
                 f"source does not give" for k in range(a0, a1)]
        msgs += [f"{path}:{first_line + a0}: {label}: the source gives \"{wn[k]}\", missing from "
                 f"the document" for k in range(b0, b1)]
    return msgs


def check_blocks(src, path, lines):
    msgs = []
    for kind, args, i, j in blocks(lines, path):
        label = f"figures {kind}{' ' + ' '.join(args) if args else ''} ({KINDS.get(kind, ('?',))[0]})"
        want = render(src, kind, args)
        msgs += compare(path, i + 2, label, lines[i + 1:j], want)
    return msgs


def hand_tables(src, path, lines):
    """Tables headed like a kind's table outside its block: compared with the source, and an
    error either way (no command keeps them current)."""
    inside = set()
    for _, _, i, j in blocks(lines, path):
        inside.update(range(i, j + 1))
    heads = {norm(h): k for k, (_, _, h, _) in KINDS.items() if h}
    vbh = vb_header(src)
    if vbh:
        heads[vbh] = "vb-spread"
    msgs, i = [], 0
    while i < len(lines):
        if i in inside or not lines[i].startswith("|") or norm(lines[i]) not in heads or \
                (i > 0 and lines[i - 1].startswith("|")):
            i += 1
            continue
        kind = heads[norm(lines[i])]
        j = i
        while j < len(lines) and lines[j].startswith("|"):
            j += 1
        have = lines[i:j]
        keys = [md_cells(x)[0] for x in have[2:]]
        msgs.append(f"{path}:{i + 1}: a table of figures {kind} ({KINDS[kind][0]}) outside a "
                    f"figures block: copied by hand, nothing keeps it current (`make docs` "
                    f"writes it inside '<!-- figures: {kind} ... -->')")
        if kind == "vb-spread":
            head, rows, _, _, _ = threshold(src)
            want = table(head, rows)
        else:
            want = KINDS[kind][1](src, KINDS[kind][3](keys))
        wrows = {md_cells(x)[0]: x for x in want[2:]}
        for k, x in enumerate(have[2:]):
            key = md_cells(x)[0]
            if key not in wrows:
                msgs.append(f"{path}:{i + 3 + k}: figures {kind}: row {key}: the source has no such row")
            elif norm(x) != norm(wrows[key]):
                msgs.append(f"{path}:{i + 3 + k}: figures {kind}: row {key}: the document says "
                            f"\"{norm(x)}\", the source gives \"{norm(wrows[key])}\"")
        i = j
    return msgs


LIMIT = re.compile(r"(`?)\b([a-z][a-z0-9_]*)\b\1(?: \(| = )([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                   r"(?: ?([A-Za-z%][A-Za-z-]*))?")


def check_limits(src, path, lines):
    """Limits quoted with their value; a quote may wrap onto the next line."""
    msgs = []
    S = src.spec
    text = "\n".join(lines)
    flat = re.sub(r"\n[ \t]*", " ", text)      # a line break and its indent: one blank
    for m in LIMIT.finditer(flat):
        key = m.group(2)
        if key not in S.entries:
            continue
        e = S.entries[key]
        try:
            want = S.number(key)
        except (specmod.SpecError, ValueError, TypeError):
            continue
        got, unit = float(m.group(3)), m.group(4) or ""
        want_unit = e.unit.split()[0] if e.unit else ""
        if abs(got - want) > 1e-9 * max(abs(want), 1e-30) or (want_unit and unit != want_unit):
            n = line_of(text, m.start())
            msgs.append(f"{path}:{n}: limit {key}: the document says \"{m.group(0)}\", "
                        f"specification section {e.section} gives {e.text} {e.unit}".rstrip())
    return msgs


def line_of(text, pos):
    """Line (1-based) of text at which position pos of its joined form (check_limits) lies."""
    i = j = 0
    line = 1
    while j < pos and i < len(text):
        if text[i] == "\n":
            line += 1
            i += 1
            while i < len(text) and text[i] in " \t":
                i += 1
            j += 1
            continue
        i += 1
        j += 1
    return line


def make_vars(text):
    """Make assignments of a file (the first of each name), continuation lines joined."""
    out = {}
    for line in text.replace("\\\n", " ").splitlines():
        m = re.match(r"^\s*(?:override\s+)?(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(?::=|\?=|=)\s*(.*)$",
                     line)
        if m and m.group(1) not in out:
            out[m.group(1)] = re.sub(r"\s+#.*$", "", m.group(2)).strip()
    return out


def expand(value, defs, keep=("JW", "JW_ORFS")):
    for _ in range(10):
        new = re.sub(r"\$\(([A-Za-z_][A-Za-z0-9_]*)\)",
                     lambda m: m.group(0) if m.group(1) in keep or m.group(1) not in defs
                     else defs[m.group(1)], value)
        if new == value:
            break
        value = new
    return " ".join(value.split())


def check_quotes(src, path, lines):
    msgs = []
    for n, line in enumerate(lines):
        m = QUOTES.match(line)
        if not m:
            continue
        if n + 1 >= len(lines) or not lines[n + 1].startswith("```"):
            raise DocError(f"{path}:{n + 1}: '<!-- quotes: ... -->' not followed by a fenced block")
        defs = make_vars(src.read(m.group(1)))
        k = n + 2
        while k < len(lines) and not lines[k].startswith("```"):
            for var, val in make_vars(lines[k]).items():
                if var in ("JW", "JW_ORFS"):
                    continue
                if var not in defs:
                    msgs.append(f"{path}:{k + 1}: {var}: not set in {m.group(1)}, the file quoted")
                elif expand(val, defs) != expand(defs[var], defs):
                    msgs.append(f"{path}:{k + 1}: {var}: the document says \"{expand(val, defs)}\", "
                                f"{m.group(1)} sets \"{expand(defs[var], defs)}\"")
            k += 1
    return msgs


def generated_reports(src):
    """Messages for the reports drawn by fast commands that differ from a fresh draw."""
    msgs = []
    rep = os.path.relpath(src.reports, src.root)
    unmetmod.use_reports(src.reports)
    text, _, errors = unmetmod.draw(src.spec)
    if errors:
        msgs += [f"{rep}/unmet.md: catalogue error: {e}" for e in errors]
    msgs += compare(f"{rep}/unmet.md", 1, "signoff/unmet.py (make unmet) from the reports now",
                    src.report("unmet.md").splitlines(), text.splitlines())
    with tempfile.TemporaryDirectory() as tmp:
        kit_lef = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                               "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
        r = subprocess.run([sys.executable, os.path.join(src.root, "signoff", "area.py"), LEF, kit_lef],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise DocError(f"signoff/area.py failed: {r.stderr.strip()[-300:]}")
        msgs += compare(f"{rep}/area.md", 1, "signoff/area.py (make reports)",
                        src.report("area.md").splitlines(), r.stdout.splitlines())
        r = subprocess.run([sys.executable, os.path.join(src.root, "char", "datasheet.py"),
                            "--out", tmp, "--index", os.path.join(tmp, "datasheets.md"),
                            "--compare-kit", os.path.join(tmp, "compare_kit.md"),
                            "--reports", src.reports], capture_output=True, text=True)
        if r.returncode != 0:
            raise DocError(f"char/datasheet.py failed: {r.stderr.strip()[-300:]}")
        for name in ("datasheets.md", "compare_kit.md"):
            msgs += compare(f"{rep}/{name}", 1, "char/datasheet.py (make datasheets)",
                            src.report(name).splitlines(), open(os.path.join(tmp, name)).read().splitlines())
    return msgs


def default_docs(root=ROOT):
    docs = [os.path.join(root, "README.md"), os.path.join(root, "char", "README.md")]
    docs += [p for p in sorted(glob.glob(os.path.join(root, "docs", "*.md")))
             if os.path.basename(p) != "specification.md"]
    return docs


def check(src, docs, reports=True):
    """Every message of every document (and, with reports, the generated reports)."""
    msgs = []
    for p in docs:
        rel = os.path.relpath(p, src.root)
        try:
            lines = open(p).read().splitlines()
        except OSError as e:
            raise DocError(f"{rel}: cannot read: {e.strerror}")
        msgs += check_blocks(src, rel, lines)
        msgs += hand_tables(src, rel, lines)
        msgs += check_limits(src, rel, lines)
        msgs += check_quotes(src, rel, lines)
    if reports:
        msgs += generated_reports(src)
    return msgs


def write(src, docs):
    changed = []
    for p in docs:
        lines = open(p).read().splitlines()
        rel = os.path.relpath(p, src.root)
        out, last = [], 0
        for kind, args, i, j in blocks(lines, rel):
            out += lines[last:i + 1] + render(src, kind, args)
            last = j
        out += lines[last:]
        if out != lines:
            tmp = p + ".tmp"
            with open(tmp, "w") as f:
                f.write("\n".join(out) + "\n")
            os.replace(tmp, p)
            changed.append(rel)
        hand = hand_tables(src, rel, out)
        if hand:
            raise DocError("\n".join(hand))
    return changed


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("docs", nargs="*", help="documents (default: README.md, char/README.md, docs/*.md)")
    ap.add_argument("--write", action="store_true", help="rewrite the figures blocks (make docs)")
    ap.add_argument("--reports", help="folder of the reports (default reports/)")
    ap.add_argument("--no-reports", action="store_true",
                    help="the documents only, not the generated reports")
    a = ap.parse_args()
    docs = [os.path.abspath(d) for d in a.docs] or default_docs()
    try:
        src = Sources(reports=os.path.abspath(a.reports) if a.reports else None)
        if a.write:
            changed = write(src, docs)
            print(f"docs: {len(changed)} documents rewritten" +
                  (f" ({', '.join(changed)})" if changed else ""))
            return 0
        msgs = check(src, docs, reports=not a.no_reports)
    except (DocError, specmod.SpecError) as e:
        print(f"doc-figures: {e}", file=sys.stderr)
        return 2
    for m in msgs:
        print(f"doc-figures: {m}")
    n = len(docs)
    if msgs:
        print(f"doc-figures: FAIL, {len(msgs)} figures differ from their sources "
              f"({n} documents; `make docs` rewrites the blocks, `make unmet` the list)")
        return 1
    print(f"doc-figures: OK, {n} documents" + ("" if a.no_reports else " and the generated reports")
          + " agree with their sources")
    return 0


if __name__ == "__main__":
    sys.exit(main())
