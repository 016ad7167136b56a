#!/usr/bin/env python3
"""reports/ci_time.md from the recipe timing log that `make test` writes under .ci/run
(JW_TIMING_LOG, one line per recipe line: target, start, end, CPU s, exit code, make level).

    ci_time.py LOG T0 T1 CPU_TOTAL NPROC [STATUS]

STATUS is `make test`'s exit code (0 when not given).  A failed run's whole time is written as
failed, not as a figure: reports/unmet.md, drawn again from this file at the end of .ci/run,
then says the CI budget was not measured instead of quoting a run that did not finish.

Recipe lines of the top make (MAKELEVEL 1 in their environment) are grouped into stages by
their target; a line's CPU includes everything it ran (sub-makes, simulators), so nested
lines are not counted again. Stages overlap (make -j): 'start' to 'end' is a stage's span,
'busy' the summed line times. `make faults` starts its entry points (check-cell, check-lef,
check-tamper) as fresh makes, which log at level 1 too: their rows are inside 'faults'.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402

# target -> stage, first match wins; check-lib has a row per corner (its CPU per corner)
STAGES = [(r"^build/check_lib/%s\.ok$" % re.escape(c["liberty"][:-len(".lib")]),
           "check-lib, %s corner (every Liberty entry re-simulated)" % c["name"])
          for c in spec.load().corners("built")] + [
    (r"^gen/target/|^build/library\.stamp$|^tech/", "library (jwgen)"),
    (r"/drc\.ok$", "kit DRC per cell"),
    (r"/lvs(_context)?\.ok$", "kit LVS per cell"),
    (r"abut", "abutment row DRC"),
    (r"^build/extract/", "Magic extraction"),
    (r"^build/flow/orfs|^orfs", "ORFS block"),
    (r"^build/flow/|^block|^place-test", "block (OpenROAD, kit DRC/LVS, STA)"),
    (r"^build/check_lib|^check-lib", "check-lib self-test (damaged Liberty copies)"),
    (r"^build/function|^function", "function after extraction"),
    (r"views-check", "views-check (extraction and characterization from nothing, byte compare)"),
    (r"^views-test", "views-test (OpenSTA, yosys, Verilog truth tables)"),
    (r"^build/char|^char|^datasheets", "datasheets"),
    (r"^faults|^build/faults", "faults"),
    (r"^(brownout|threshold-spread|montecarlo|vb-sweep|vb-converge|tamper-iddq)$", "tamper proofs"),
]


def stage(target):
    for pat, name in STAGES:
        if re.search(pat, target):
            return name
    return target


def main(log, t0, t1, cpu_total, nproc, status):
    rows = {}
    lines = open(log) if os.path.exists(log) else []
    for line in lines:
        target, start, end, cpu, rc, level = line.rstrip("\n").split("\t")
        if level != "1" or target == "$(shell)":  # recipes of the top make see MAKELEVEL 1
            continue
        r = rows.setdefault(stage(target), [float("inf"), 0.0, 0.0, 0.0, 0])
        r[0] = min(r[0], float(start))
        r[1] = max(r[1], float(end))
        r[2] += float(end) - float(start)
        r[3] += float(cpu)
        r[4] += 1
    out = ["# CI time (`bash .ci/run` on a clean clone)", "",
           "Written by `.ci/run` (signoff/ci_time.py) from the recipe timing log of `make test`.",
           "Stages run side by side (make -j%s); 'start' and 'end' count from the start of the run. "
           "check-cell, check-lef and check-tamper are the entry points `make faults` runs: their "
           "time is inside the faults row too." % nproc,
           "", "| stage | recipe lines | start (s) | end (s) | busy wall (s) | CPU (s) |",
           "|---|---|---|---|---|---|"]
    for name, (s, e, busy, cpu, n) in sorted(rows.items(), key=lambda kv: kv[1][1]):
        out.append("| %s | %d | %.0f | %.0f | %.0f | %.0f |" % (name, n, s - t0, e - t0, busy, cpu))
    if status == 0:
        out += ["", "Whole `make test`: **%.0f s wall (%.1f min), %.0f CPU-min**." % (
            t1 - t0, (t1 - t0) / 60, cpu_total / 60)]
    else:
        out += ["", "Whole `make test`: **failed (exit %d)** after %.0f s wall, %.0f CPU-min: "
                "no budget figure." % (status, t1 - t0, cpu_total / 60)]
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4]), sys.argv[5],
         int(sys.argv[6]) if len(sys.argv) > 6 else 0)
