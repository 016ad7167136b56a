#!/usr/bin/env python3
"""Wire capacitance per micron of each routing layer, fitted to the kit's OpenRCX extraction of
a routed block: the layer RC that flow/block.tcl's parasitic estimates use while it places,
repairs and routes.

    flow/correlate_rc.py --def DEF --spef SPEF --tech-lef LEF [--in-use flow/layer_rc.tcl]
                         [--out flow/layer_rc.tcl]

Each net's extracted capacitance (its *D_NET total: the wire with its coupling, without the pin
loads) is fitted, by non-negative least squares over every signal net, to its routed length on
each layer of the DEF; the fit has no per-via or per-pin term, so the slopes carry those too,
as the estimate (length x capacitance per micron) needs them.  A layer with less than
MIN_LAYER_UM of route in the block takes the value of the layer below it.  Resistance per micron
is the tech LEF's (RESISTANCE RPERSQ over the layer's WIDTH), as OpenROAD takes it from the LEF.

It prints the fit (beside the values of --in-use) and the spread of the nets around it.  `make layer-rc` writes
flow/layer_rc.tcl from the last `make block` (its max-corner SPEF: the largest capacitance,
the corner whose slew and capacitance limits the estimates must keep); the block report prints
this run's fit beside the values in use.  A bad file is an error naming it, exit 1.
"""

import argparse
import os
import re
import sys

import numpy as np

LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
MIN_LAYER_UM = 1000.0


class InputError(Exception):
    pass


def def_lengths(path):
    """{net: {layer: routed length (um)}} of the DEF's NETS section."""
    text = open(path).read()
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not m or "\nNETS " not in text:
        raise InputError(f"{path}: no UNITS DISTANCE or NETS section: not a routed DEF")
    dbu = float(m.group(1))
    nets = text[text.index("\nNETS "):text.index("\nEND NETS")]
    out = {}
    for block in nets.split(";")[:-1]:
        name = re.search(r"-\s+(\S+)", block)
        if not name:
            continue
        lens = {}
        for seg in re.finditer(r"(?:ROUTED|NEW)\s+(\w+)\s+(.*?)(?=\s+NEW\s|\s*$)", block, re.S):
            prev, length = None, 0.0
            for x, y in re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", seg.group(2)):
                if prev is None:
                    prev = (float(x), float(y))
                    continue
                nxt = (prev[0] if x == "*" else float(x), prev[1] if y == "*" else float(y))
                length += abs(nxt[0] - prev[0]) + abs(nxt[1] - prev[1])
                prev = nxt
            lens[seg.group(1)] = lens.get(seg.group(1), 0.0) + length / dbu
        out[name.group(1).replace("\\", "")] = lens
    return out


def spef_caps(path):
    """{net: D_NET total capacitance (pF)}."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    if not unit:
        raise InputError(f"{path}: no *C_UNIT: not a SPEF")
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)", text, re.M))
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+\*?(\S+)\s+(\S+)", text, re.M):
        caps[names.get(ref, ref).replace("\\", "")] = float(total) * scale
    if not caps:
        raise InputError(f"{path}: no *D_NET")
    return caps


def lef_resistance(path):
    """{layer: resistance per micron (kohm/um, OpenROAD's unit)} of the routing layers."""
    text = open(path).read()
    out = {}
    for l in LAYERS:
        m = re.search(r"^LAYER\s+%s\s*$(.*?)^END\s+%s" % (l, l), text, re.M | re.S)
        w = m and re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", m.group(1), re.M)
        r = m and re.search(r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)", m.group(1))
        if not (w and r):
            raise InputError(f"{path}: no WIDTH or RESISTANCE RPERSQ of layer {l}")
        out[l] = float(r.group(1)) / float(w.group(1)) / 1000.0
    return out


def nnls(a, y, passes=50):
    """Non-negative least squares by active set: drop the most negative slope and refit, at
    most `passes` times."""
    free = list(range(a.shape[1]))
    coef = np.zeros(a.shape[1])
    for _ in range(passes):
        c, *_ = np.linalg.lstsq(a[:, free], y, rcond=None)
        if (c >= 0).all():
            coef[:] = 0
            coef[free] = c
            return coef
        free.pop(int(np.argmin(c)))
    raise InputError("the fit did not settle in %d passes" % passes)


def fit(lengths, caps):
    nets = sorted(n for n in caps if n in lengths and n not in ("VDD", "VSS")
                  and sum(lengths[n].values()) > 0)
    if not nets:
        raise InputError("no routed net of the DEF is in the SPEF")
    totals = {l: sum(lengths[n].get(l, 0.0) for n in nets) for l in LAYERS}
    used = [l for l in LAYERS if totals[l] >= MIN_LAYER_UM]
    if not used:
        raise InputError("no layer has %g um of route" % MIN_LAYER_UM)
    a = np.array([[lengths[n].get(l, 0.0) for l in used] for n in nets])
    y = np.array([caps[n] for n in nets])
    coef = dict(zip(used, nnls(a, y)))
    per_um, last = {}, None
    for l in LAYERS:
        if l in coef and coef[l] > 0:
            last = coef[l]
        if last is None:
            raise InputError(f"no fitted layer below {l}")
        per_um[l] = last
    pred = np.array([sum(per_um[l] * lengths[n].get(l, 0.0) for l in LAYERS) for n in nets])
    wire = sum(totals.values())
    mean = sum(per_um[l] * totals[l] for l in LAYERS) / wire
    return per_um, mean, nets, y, pred, totals


def tcl(per_um, mean, res, spef, nets):
    out = ["# Layer RC of flow/block.tcl's parasitic estimates (placement, CTS, repair, global",
           "# route): capacitance per micron fitted to the kit's OpenRCX extraction of the routed",
           "# test block by `make layer-rc` (flow/correlate_rc.py; %d nets of" % len(nets),
           "# %s), resistance per micron the tech LEF's." % os.path.basename(spef),
           "# Units: kohm/um, pF/um."]
    for l in LAYERS:
        out.append("set_layer_rc -layer %s -resistance %.4e -capacitance %.4e" % (l, res[l], per_um[l]))
    out.append("# before global routing the layer is not known: the length-weighted means")
    r = sum(res.values()) / len(res)
    out.append("set_wire_rc -signal -resistance %.4e -capacitance %.4e" % (r, mean))
    out.append("set_wire_rc -clock -resistance %.4e -capacitance %.4e" % (r, mean))
    return "\n".join(out) + "\n"


def in_use(path):
    """{layer: capacitance per micron} of a layer_rc.tcl."""
    vals = dict(re.findall(r"^set_layer_rc -layer (\w+) .*-capacitance (\S+)", open(path).read(), re.M))
    return {l: float(v) for l, v in vals.items()}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--def", dest="def_", required=True)
    ap.add_argument("--spef", required=True)
    ap.add_argument("--tech-lef", required=True)
    ap.add_argument("--in-use")
    ap.add_argument("--out")
    a = ap.parse_args()
    try:
        per_um, mean, nets, y, pred, totals = fit(def_lengths(a.def_), spef_caps(a.spef))
        res = lef_resistance(a.tech_lef)
        used = in_use(a.in_use) if a.in_use else {}
    except (OSError, InputError, ValueError) as e:
        print(f"correlate_rc: {e}", file=sys.stderr)
        sys.exit(1)
    for l in LAYERS:
        print("correlate_rc: %s %.3f fF/um (%.0f um routed)%s" % (
            l, per_um[l] * 1e3, totals[l],
            "; in use %.3f fF/um" % (used[l] * 1e3) if l in used else ""))
    big = pred > 0.02
    ratio = y[big] / pred[big]
    print("correlate_rc: %d nets, total %.2f pF extracted, %.2f pF fitted; nets over 0.02 pF: "
          "extracted / fitted 5 %% %.2f, median %.2f, 95 %% %.2f, largest %.2f"
          % (len(nets), y.sum(), pred.sum(), *np.percentile(ratio, [5, 50, 95]), ratio.max()))
    if a.out:
        with open(a.out, "w") as f:
            f.write(tcl(per_um, mean, res, a.spef, nets))
        print(f"correlate_rc: wrote {a.out}")


if __name__ == "__main__":
    main()
