#!/usr/bin/env python3
"""Checks of a routed jolt-warden block that OpenROAD only reports.

    route_checks.py --log openroad.log --def block.def --lef views/lef/jolt_warden.lef

- global route: the layers that carry global routing are the block's routing layers (GRT's
  "Min routing layer" to "Max routing layer"); each of them has routing resource in the last
  "Final congestion report" of global_route -verbose, and zero total overflow.  A layer outside
  them (Metal1, which only the cells use) has no resource: it is named as such, and neither
  checked nor counted as a pass; demand or overflow on it is a failure;
- pin access: no standard-cell pin without an access point (#stdCellPinNoAp of
  detailed_route -verbose 1), and no macro pin either;
- every cell of the library LEF is instantiated in the routed DEF.
A summary the log lacks is an error (a check that found nothing to read must not pass).
Prints one line per check and exits 1 if any fails.
"""

import argparse
import re
import sys


def congestion(log):
    """[(layer, resource, demand, total overflow)] of the last 'Final congestion report'."""
    starts = [m.end() for m in re.finditer(r"Final congestion report:", log)]
    if not starts:
        raise ValueError("no 'Final congestion report' (global_route -verbose) in the log")
    rows = []
    for line in log[starts[-1]:].splitlines()[3:]:
        m = re.match(r"(\w+)\s+(\d+)\s+(\d+)\s+[\d.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)", line)
        if not m:
            break
        rows.append((m.group(1), int(m.group(2)), int(m.group(3)), int(m.group(6))))
    if not rows:
        raise ValueError("the last 'Final congestion report' has no layer rows")
    return rows


def routing_layers(log, layers):
    """The layers from GRT's last 'Min routing layer' to its 'Max routing layer', in the
    report's order."""
    def last(what):
        vals = re.findall(r"%s routing layer: (\w+)" % what, log)
        if not vals:
            raise ValueError(f"no '{what} routing layer' (global_route) in the log")
        return vals[-1]
    lo, hi = last("Min"), last("Max")
    if lo not in layers or hi not in layers or layers.index(lo) > layers.index(hi):
        raise ValueError(f"routing layers {lo} to {hi} are not rows of the congestion report")
    return layers[layers.index(lo):layers.index(hi) + 1]


def global_route(log):
    """(routing layers, [(layer, resource, demand, overflow)], [(layer, check, value, ok)]):
    every routing layer of the block must have resource and no overflow; a layer outside them
    gets ok None (not checked) when it has no resource, demand or overflow, a failure when it
    has."""
    rows = congestion(log)
    used = routing_layers(log, [r[0] for r in rows])
    verdicts = []
    for layer, resource, demand, over in rows:
        if layer in used and resource == 0:
            verdicts.append((layer, "global-route resource", "0 on a routing layer of the block",
                             False))
        elif layer in used:
            verdicts.append((layer, "global-route overflow",
                             f"{over} (resource {resource}, demand {demand})", over == 0))
        elif resource or demand or over:
            verdicts.append((layer, "global routing", f"resource {resource}, demand {demand}, "
                             f"overflow {over} on a layer that is not a routing layer of the "
                             "block", False))
        else:
            verdicts.append((layer, "no global-routing resource",
                             "not a routing layer of the block: not checked", None))
    return used, rows, verdicts


def pin_access(log):
    """(#stdCellPinNoAp, #macroNoAp, #stdCellPinCnt) of the last pin-access summary."""
    def last(key):
        vals = re.findall(r"^#%s\s*=\s*(\d+)" % key, log, flags=re.M)
        if not vals:
            raise ValueError(f"no '#{key}' pin-access summary (detailed_route -verbose 1) in the log")
        return int(vals[-1])
    return last("stdCellPinNoAp"), last("macroNoAp"), last("stdCellPinCnt")


def def_masters(text):
    comp = text[text.index("\nCOMPONENTS"):text.index("\nEND COMPONENTS")]
    return set(re.findall(r"^\s*-\s+\S+\s+(\S+)", comp, flags=re.M))


def lef_macros(text):
    return re.findall(r"^MACRO\s+(\S+)", text, flags=re.M)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--log", required=True)
    ap.add_argument("--def", dest="def_", required=True)
    ap.add_argument("--lef", required=True)
    a = ap.parse_args()
    log = open(a.log).read()
    failed = []

    def check(name, ok, text):
        print(f"route-checks: {name}: {text} -> {'ok' if ok else 'FAIL'}")
        if not ok:
            failed.append(name)

    try:
        used, _, verdicts = global_route(log)
        print("route-checks: layers that carry global routing: %s to %s" % (used[0], used[-1]))
        for layer, name, value, ok in verdicts:
            if ok is None:
                print(f"route-checks: {layer}: {name} ({value})")
            else:
                check(f"{layer} {name}", ok, value)
        no_ap, macro_no_ap, pins = pin_access(log)
        check("pins without access point", no_ap == 0 and macro_no_ap == 0,
              f"{no_ap} of {pins} standard-cell pins, {macro_no_ap} macro pins")
    except ValueError as e:
        check(f"{a.log}", False, str(e))
    used = def_masters(open(a.def_).read())
    missing = [m for m in lef_macros(open(a.lef).read()) if m not in used]
    check("library cells in the routed block", not missing,
          "all present" if not missing else "missing " + " ".join(missing))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
