#!/usr/bin/env python3
"""reports/function.md from the result.json of every cell and corner of `make function`
(<out>/<corner>/<cell>/result.json).  A missing result is a failing row.  Exit 1 if any
row fails."""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import function  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", required=True)
    ap.add_argument("--cells", required=True)
    a = ap.parse_args()
    rows, bad, cpu = [], 0, 0.0
    for cell in a.cells.split():
        for corner in a.corners.split():
            path = os.path.join(a.out, corner, cell, "result.json")
            model = "%s %g V %g C" % function.CORNERS[corner]
            if not os.path.exists(path):
                rows.append(f"| {cell} | {model} | **FAIL** | - | - | - | no result ({path}) |")
                bad += 1
                continue
            r = json.load(open(path))
            cpu += r["cpu_s"]
            if r["margin"] is None:
                margin = "-"
            elif r["margin_unit"] == "A":
                margin = f"{r['margin'] * 1e12:.0f} pA below the leakage limit"
            else:
                vdd = function.CORNERS[corner][1]
                margin = (f"{r['margin'] * 1e3:.1f} mV (level within "
                          f"{(function.LOW * vdd - r['margin']) * 1e3:.1f} mV of its rail)")
            settle = f"{r['settle_ns']:g} ns" if r["settle_ns"] else "DC"
            note = "; ".join(r["fails"])[:300].replace("|", "/")
            bad += not r["pass"]
            rows.append(f"| {cell} | {model} | {'pass' if r['pass'] else '**FAIL**'} | "
                        f"{r['vectors']} ({r['checked']} samples) | {settle} | {margin} | {note} |")
    print("# Function after extraction (make function)\n")
    print("Each cell's Magic R+C extraction (`build/extract/<cell>.spice`) in ngspice against its "
          "Verilog model (`views/verilog/jolt_warden.v`) in iverilog on the same vector list "
          f"(`tests/function/function.py`), at the specification's function corners "
          f"({', '.join('%s = %s %g V %g C' % ((k,) + v) for k, v in function.CORNERS.items())}; "
          f"{function.S.section('function_corners')}). An output passes when it is below "
          f"{function.LOW * 100:g} % / above {function.HIGH * 100:g} % of the rail at its sample "
          f"({function.S.section('function_low')}), "
          f"taken the stated settling time after its input change; outputs carry "
          f"{function.LOAD_C}F, tie outputs also {function.TIE_LOAD_R / 1e3:g} kOhm to the "
          f"opposite rail. Fill and tap cells: every node on a rail, the rails apart, DC current "
          f"below {function.LEAK_MAX * 1e9:g} nA. Margin: the worst sample's distance from its "
          f"{function.LOW * 100:g} % / {function.HIGH * 100:g} % limit. Storage cells: the samples before the first capture or reset, "
          f"where the model's output is x, are not checked. The polymorphic cells (jw_p*) are "
          f"checked with their above-VB function; brown-out is `make brownout`.\n")
    print("| cell | corner | result | vectors | settle | worst margin | failure |")
    print("|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\n{len(rows) - bad} of {len(rows)} cell-corner runs pass; simulation CPU "
          f"{cpu:.0f} s (sum over the runs as last simulated).")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
