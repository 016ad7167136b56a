#!/usr/bin/env python3
"""signoff/canon_spice.py: the canonical form must not depend on Magic's node numbers or
element order, must tell different circuits apart, and must reject what it cannot read.

    python3 tests/extract/test_canon_spice.py

Netlists are made here in Magic's form (X devices, then R and C between <net>.t<k> /
<net>.n<k> nodes), then renumbered and shuffled at random (fixed seeds); every copy must
give the same bytes.  Also nets that colour refinement cannot split (all-equal resistor
rings, eight identical parallel branches), which go through the tie-breaking search.
"""

import os
import random
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
CANON = os.path.join(HERE, "..", "..", "signoff", "canon_spice.py")
CELL = "jw_test"


def netlist(devices, elements):
    out = ["* NGSPICE file created from jw_test.ext - technology: ihp-sg13g2",
           f".subckt {CELL} A Y VDD VSS"]
    out += [f"X{i} {' '.join(ns)} {model}" for i, (ns, model) in enumerate(devices)]
    out += [f"{t}{i} {a} {b} {v}" for i, (t, a, b, v) in enumerate(elements)]
    return "\n".join(out + [".ends"]) + "\n"


def inverter_like(rng, branches=6):
    """A cell-like netlist: two devices, R networks on every net, coupling and ground C;
    values from a short list so that equal values are common."""
    dev = [(["Y.t0", "A.t0", "VSS.t0", "VSS.t1"], "sg13_hv_nmos w=0.5u l=0.45u"),
           (["Y.t1", "A.t0", "VDD.t0", "VDD.t1"], "sg13_hv_pmos w=0.86u l=0.4u")]
    el = []
    for net, ts in (("Y", 2), ("A", 1), ("VDD", 2), ("VSS", 2)):
        inner = [f"{net}.n{k}" for k in range(branches)]
        ends = [net] + [f"{net}.t{k}" for k in range(ts)]
        for k, n in enumerate(inner):
            el.append(("R", n, ends[k % len(ends)], rng.choice(["8.5", "17.0", "0.001"])))
            el.append(("R", n, inner[(k + 1) % len(inner)], rng.choice(["8.5", "0.352"])))
            el.append(("C", n, "VSS", rng.choice(["0.1f", "0.2f"]) + " $ **FLOATING"))
    el += [("C", "A", "Y", "0.0358f"), ("C", "Y", "VDD", "0.0729f")]
    return dev, el


def symmetric():
    """Nets refinement cannot split: a ring of six equal resistors next to two rings of
    three (every node alike to refinement, but a node of the six-ring is not a node of a
    three-ring: the search must try both), and eight identical parallel branches between
    Y.t0 and Y (8! orders without the automorphism pruning)."""
    dev = [(["Y.t0", "A", "VSS", "VSS"], "sg13_hv_nmos w=0.5u l=0.45u")]
    el = []
    for k in range(6):
        el.append(("R", f"VDD.n{k}", f"VDD.n{(k + 1) % 6}", "1.0"))
    for base in (6, 9):
        for k in range(3):
            el.append(("R", f"VDD.n{base + k}", f"VDD.n{base + (k + 1) % 3}", "1.0"))
    for k in range(8):
        el.append(("R", "Y.t0", f"Y.n{k}", "5.0"))
        el.append(("R", f"Y.n{k}", "Y", "5.0"))
        el.append(("C", f"Y.n{k}", "VSS", "0.1f"))
    return dev, el


def scrambled(dev, el, rng):
    """The same circuit as Magic might write it on another run: other numbers for the
    renamed nodes of each net, another element order, nodes of an element swapped."""
    nodes = {n for ns, _ in dev for n in ns} | {n for _, a, b, _ in el for n in (a, b)}
    groups = {}
    for n in nodes:
        if "." in n:
            net, num = n.rsplit(".", 1)
            groups.setdefault((net, num[0]), []).append(n)
    rename = {n: n for n in nodes}
    for (net, kind), members in groups.items():
        numbers = list(range(len(members)))
        rng.shuffle(numbers)
        rename.update({n: f"{net}.{kind}{k}" for n, k in zip(sorted(members), numbers)})
    dev = [([rename[n] for n in ns], model) for ns, model in dev]
    el = [(t, *(rng.sample([rename[a], rename[b]], 2)), v) for t, a, b, v in el]
    rng.shuffle(el)
    return dev, el


def canon(text):
    # No time limit: canon_spice.py bounds itself by count.  Its tie-breaking search stops with
    # a named error past its MAX_LEAVES complete node orders, and each colour refinement
    # ends when a round splits no class (at most one round per node), so a netlist that would
    # blow the search up fails rather than hangs.
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
        f.write(text)
    try:
        r = subprocess.run([sys.executable, CANON, f.name, CELL], capture_output=True, text=True)
    finally:
        os.unlink(f.name)
    return r.returncode, r.stdout, r.stderr.strip()


def main():
    failures = []

    def check(ok, what):
        print(("ok   " if ok else "FAIL ") + what)
        if not ok:
            failures.append(what)

    rng = random.Random(12)
    for name, (dev, el) in (("cell-like nets", inverter_like(rng)), ("symmetric nets", symmetric())):
        rc, ref, err = canon(netlist(dev, el))
        check(rc == 0 and ref, f"{name}: canonical form written ({err or 'no error'})")
        outs = {canon(netlist(*scrambled(dev, el, random.Random(seed))))[1] for seed in range(12)}
        check(outs == {ref}, f"{name}: 12 renumbered, reordered copies give the same bytes "
                             f"({len(outs)} distinct)")

    dev, el = inverter_like(random.Random(12))
    ref = canon(netlist(dev, el))[1]
    # different circuits must stay different
    moved = list(el)
    t, a, b, v = moved[0]
    moved[0] = (t, a, "VDD.n3" if b != "VDD.n3" else "VDD.n2", v)
    check(canon(netlist(dev, moved))[1] != ref, "one resistor moved to another node: differs")
    revalued = list(el)
    revalued[5] = revalued[5][:3] + ("99.0",)
    check(canon(netlist(dev, revalued))[1] != ref, "one resistor value changed: differs")
    swapped = [(ns[:1] + ["Y.t1"] + ns[2:], m) if i == 0 else (ns, m) for i, (ns, m) in enumerate(dev)]
    check(canon(netlist(swapped, el))[1] != ref, "one device terminal moved: differs")

    # what it cannot read: file and line named, non-zero exit, nothing written
    text = netlist(dev, el).replace("R3 ", "L3 ", 1)
    line = text.splitlines().index(next(x for x in text.splitlines() if x.startswith("L3 "))) + 1
    rc, out, err = canon(text)
    check(rc != 0 and out == "" and f":{line}: element L3" in err,
          f"an inductor is refused naming its line ({err})")
    rc, out, err = canon(netlist(dev, el).replace(".ends\n", ""))
    check(rc != 0 and out == "" and "no complete .subckt" in err, f"a cut file is refused ({err})")

    print(f"test_canon_spice: {'OK' if not failures else 'FAIL: ' + '; '.join(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
