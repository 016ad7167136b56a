#!/usr/bin/env python3
"""reports/check_lib.md from the summaries check_lib.py writes (--summary), one per corner:
the entries checked per type and the largest deviation from the re-simulation.

    report.py SUMMARY.json...
"""

import json
import sys

import common


def main(paths):
    runs = [json.load(open(p)) for p in paths]
    out = ["# Liberty entries against the independent re-simulation", "",
           "Written by `make check-lib-all` (tests/libcheck/report.py) from "
           "tests/libcheck/check_lib.py on each committed corner: every entry checked, on the "
           "Magic R+C extraction, by the library's own benches. Limit: %g %% "
           "(check_lib_tolerance, %s), leakage within %s pW and internal energy within %s pJ "
           "(leakage_floor, energy_floor); the worst entry of a type is the one that uses most of its limit (above 1.00 it fails). Entry types without a deviation are statements "
           "checked in kind (timing_sense, timing_type, max_transition)." % (
               100 * common.TOL, common.S.section("check_lib_tolerance"),
               common.S.value("leakage_floor"), common.S.value("energy_floor")), ""]
    for r in runs:
        out += [f"## {r['corner']} ({r['lib']}): {sum(t['count'] for t in r['types'].values())} "
                f"entries, {r['failed']} outside the limit", "",
                "| entry type | checked | largest deviation (share of its limit) | where |",
                "|---|---|---|---|"]
        for k, t in sorted(r["types"].items()):
            w = t["worst"]
            out.append(f"| {k} | {t['count']} | "
                       f"{'%s (%.2f)' % (w[1], w[0]) if w else ''} | {w[2] if w else ''} |")
        out.append("")
    print("\n".join(out).rstrip())


if __name__ == "__main__":
    main(sys.argv[1:])
