#!/usr/bin/env python3
"""The symbolic cell (cells/<cell>.cell) and the hand CDL (cells/<cell>.cdl) of a cell must
describe the same circuit: the same pins, and the same devices by name with the same model,
nets (drain and source may be swapped: the device is symmetric), width and length.

Both files are written by hand; the layout comes from the .cell and LVS compares it with the
.cdl, so a difference shows up there too, but only as an LVS mismatch of the whole cell.  This
check names the device and the line of each file.

usage: signoff/cell_vs_cdl.py CELLFILE...      (the .cdl is the .cell's sibling)
       exit 0 when every pair agrees, 1 with one line per difference otherwise, 2 on bad input
"""
import os
import re
import sys

# .cell statements that carry no device (docs/cell-format.md)
CELL_KEYWORDS = {"cell", "height", "inputs", "outputs", "nets", "block", "width", "kind"}
POWER = ["VDD", "VSS"]


class InputError(Exception):
    pass


def um(text, where):
    """'0.30' or '0.30u' -> 0.30 (um), as an integer number of nm so that equal sizes compare equal"""
    m = re.fullmatch(r"([0-9]*\.?[0-9]+)(u?)", text)
    if not m:
        raise InputError(f"{where}: size '{text}' is not a number of um")
    return round(float(m.group(1)) * 1000)


def read_cell(path):
    """-> (name, outputs, inputs (each as listed), {device: (model, d, g, s, b, w_nm, l_nm, line)})"""
    name, inputs, outputs, devices = None, [], [], {}
    for n, raw in enumerate(open(path), 1):
        toks = raw.split("#", 1)[0].split()
        if not toks:
            continue
        where = f"{path}:{n}"
        if toks[0] == "mos":
            if len(toks) < 3:
                raise InputError(f"{where}: short mos line")
            kv = dict(t.split("=", 1) for t in toks[3:] if "=" in t)
            missing = [k for k in ("d", "g", "s", "b", "w", "l") if k not in kv]
            if missing:
                raise InputError(f"{where}: mos {toks[1]} lacks {' '.join(missing)}")
            if toks[1] in devices:
                raise InputError(f"{where}: device {toks[1]} named twice")
            devices[toks[1]] = (toks[2], kv["d"], kv["g"], kv["s"], kv["b"],
                                um(kv["w"], where), um(kv["l"], where), n)
        elif toks[0] == "cell":
            name = toks[1]
        elif toks[0] == "inputs":
            inputs += toks[1:]
        elif toks[0] == "outputs":
            outputs += toks[1:]
        elif toks[0] not in CELL_KEYWORDS:
            raise InputError(f"{where}: statement '{toks[0]}' is not known to this check")
    if name is None:
        raise InputError(f"{path}: no 'cell' statement")
    return name, outputs, inputs, devices


def cdl_lines(path):
    """-> [(first line number, text)] of a CDL: '+' continuations joined, comments dropped"""
    logical = []
    for n, raw in enumerate(open(path).read().splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and logical:
            logical[-1][1] += " " + s[1:]
        else:
            logical.append([n, s])
    return logical


def read_cdl(path, cell):
    """-> (ports, {device: (model, d, g, s, b, w_nm, l_nm, line)}) of .SUBCKT cell"""
    ports, devices, inside = None, {}, False
    for n, text in cdl_lines(path):
        toks = text.split()
        where = f"{path}:{n}"
        kw = toks[0].lower()
        if kw == ".subckt":
            inside = toks[1] == cell
            if inside:
                ports = [t for t in toks[2:] if "=" not in t]
        elif kw == ".ends":
            inside = False
        elif inside:
            if kw[0] != "m":
                raise InputError(f"{where}: element '{toks[0]}' is not known to this check")
            if len(toks) < 6:
                raise InputError(f"{where}: short MOS line")
            kv = dict(t.lower().split("=", 1) for t in toks[6:] if "=" in t)
            if "w" not in kv or "l" not in kv:
                raise InputError(f"{where}: {toks[0]} lacks w= or l=")
            if toks[0] in devices:
                raise InputError(f"{where}: device {toks[0]} named twice")
            devices[toks[0]] = (toks[5], toks[1], toks[2], toks[3], toks[4],
                                um(kv["w"], where), um(kv["l"], where), n)
    if ports is None:
        raise InputError(f"{path}: no .SUBCKT {cell}")
    return ports, devices


def compare(cell_path):
    """-> list of differences (strings naming both files' lines)"""
    cdl_path = cell_path[:-len(".cell")] + ".cdl"
    if not os.path.exists(cdl_path):
        raise InputError(f"{cell_path}: no hand CDL {cdl_path}")
    name, outputs, inputs, cdev = read_cell(cell_path)
    pins = outputs + inputs
    ports, ndev = read_cdl(cdl_path, name)
    diffs = []
    if sorted(pins + POWER) != sorted(ports):
        diffs.append(f"{cell_path}: pins {' '.join(sorted(pins + POWER))} but {cdl_path} .SUBCKT "
                     f"{name} has {' '.join(sorted(ports))}")
    for dev in sorted(set(cdev) | set(ndev)):
        if dev not in ndev:
            diffs.append(f"{cell_path}:{cdev[dev][-1]}: device {dev} is not in {cdl_path}")
            continue
        if dev not in cdev:
            diffs.append(f"{cdl_path}:{ndev[dev][-1]}: device {dev} is not in {cell_path}")
            continue
        a, b = cdev[dev], ndev[dev]
        what = []
        if a[0] != b[0]:
            what.append(f"model {a[0]} / {b[0]}")
        if a[2] != b[2] or a[4] != b[4] or sorted((a[1], a[3])) != sorted((b[1], b[3])):
            what.append(f"nets d g s b {' '.join(a[1:5])} / {' '.join(b[1:5])}")
        if a[5] != b[5]:
            what.append(f"w {a[5] / 1000:.2f} / {b[5] / 1000:.2f} um")
        if a[6] != b[6]:
            what.append(f"l {a[6] / 1000:.2f} / {b[6] / 1000:.2f} um")
        if what:
            diffs.append(f"{cell_path}:{a[-1]} / {cdl_path}:{b[-1]}: {dev}: {'; '.join(what)}")
    return diffs


def main(paths):
    if not paths:
        sys.exit(__doc__)
    bad = 0
    try:
        for p in paths:
            diffs = compare(p)
            for d in diffs:
                print(d)
            bad += bool(diffs)
    except (InputError, OSError) as e:
        print(f"cell_vs_cdl: {e}", file=sys.stderr)
        return 2
    print(f"cell_vs_cdl: {len(paths) - bad} of {len(paths)} cells: .cell and hand CDL describe "
          f"the same devices")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
