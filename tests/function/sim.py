"""Batch ngspice for the post-layout checks (function.py, check_lib.py): one deck per run
directory, the cell instantiated through the port NAMES of its netlist, waveforms written
by `wrdata` and read back here.  Netlist parsing and the kit set-up (.spiceinit, corner
include file) come from char/spice.py.

A run is bounded by counts, never by seconds: a transient stops after at most
point_cap(tstop, max step) time points (ngspice `stop after N` before `run`), an operating
point after ngspice's own iteration limits (ITL1 Newton iterations, then its gmin and source
stepping, each a fixed number of steps), and a step that cannot converge ends the run with
"timestep too small".  A run stopped by the cap fails with a message naming the cap."""

import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.append(os.path.join(ROOT, "signoff"))      # last: signoff/report.py is not ours
import spice  # noqa: E402
import spec  # noqa: E402,F401  signoff/spec.py, the reader of docs/specification.md

# Time points a transient may take: POINTS_PER_MAX_STEP x (tstop / max step) + POINTS_EXTRA.
# A finished run of these benches takes at most 1.8 x tstop / max step (the edges add points
# between the max-step ones; measured over make function and make check-lib-all): the cap is
# 11 x that, reached only by a run that keeps cutting its step without ending (a hung or
# looping simulation).
POINTS_PER_MAX_STEP = 20
POINTS_EXTRA = 1000


class SimError(Exception):
    pass


def prepare(rundir, section):
    """Run dir with the kit's .spiceinit; returns the flat include file of model section
    `section` (mos_tt, mos_ss, ...) written there."""
    spice.prepare_rundir(rundir)
    return spice.flat_corner_lib(section, os.path.join(rundir, f"hv_{section}.lib"))


def load_cell(netlist, cell):
    """(ports, ngspice subckt text) of `cell` in `netlist`; a clear error naming the file."""
    if not os.path.isfile(netlist):
        raise SimError(f"{netlist}: no such netlist")
    try:
        return spice.load_subckt(netlist, cell)
    except spice.NetlistError as e:
        raise SimError(str(e)) from None


def instance(name, cell, ports, nodes):
    """X-line connecting every port by name: nodes = {port name: circuit node}."""
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise SimError(f"{cell}: netlist port(s) {' '.join(missing)} not driven by the bench")
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}"


def point_cap(tstop, maxstep):
    """The most time points a transient of this length and max step may take."""
    return POINTS_PER_MAX_STEP * math.ceil(tstop / maxstep) + POINTS_EXTRA


def run(rundir, deck, max_points=None, strict_op=False):
    """Write deck.sp (list of lines, '.end' appended) and run batch ngspice in rundir;
    returns its stdout.  The deck's .control block gets `stop after max_points` before its
    commands (a transient deck must give max_points, from point_cap()) and ends in `quit`
    (without it batch ngspice runs the deck's analysis a second time after the block).  Any
    error line, a non-zero exit or a run stopped by the cap raises SimError, and so, with
    strict_op, does an operating point that ngspice found only by its transient fallback."""
    deck = list(deck)
    if ".control" not in deck or ".endc" not in deck:
        raise SimError("deck without a .control ... .endc block")
    if max_points is None and any(l.lower().startswith((".tran", "tran ")) for l in deck):
        raise SimError("a transient deck needs max_points (sim.point_cap)")
    if max_points is not None:
        deck.insert(deck.index(".control") + 1, f"stop after {int(max_points)}")
    end = len(deck) - 1 - deck[::-1].index(".endc")
    deck.insert(end, "quit")
    path = os.path.join(rundir, "deck.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck + [".end", ""]))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True,
                       text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(rundir, "ngspice.log"), "w") as f:
        f.write(log)
    if "condition met: stop" in log:
        raise SimError(f"ngspice on {path}: stopped at the cap of {int(max_points)} time points "
                       f"({POINTS_PER_MAX_STEP} x tstop / max step + {POINTS_EXTRA}, "
                       "tests/function/sim.py) before the end of the transient")
    if strict_op and "Transient op started" in log:
        # Newton, gmin and source stepping all failed and ngspice took a transient's end
        # instead: no operating point of the deck's own
        raise SimError(f"ngspice on {path}: the operating point did not converge (gmin and "
                       "source stepping failed; ngspice fell back to a transient)")
    errors = [l for l in log.splitlines()
              if any(k in l.lower() for k in ("error", "timestep too small", "singular matrix",
                                              "unknown subckt", "could not find"))]
    if r.returncode != 0 or errors:
        raise SimError(f"ngspice on {path} (exit {r.returncode}):\n" +
                       "\n".join((errors or log.splitlines())[-15:]))
    return r.stdout


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with `set wr_singlescale`:
    returns (time, {name: values})."""
    if not os.path.exists(path):
        raise SimError(f"{path}: ngspice wrote no waveforms")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}
