"""Input pin capacitance and leakage of a cell re-simulated (specification section 5:
pin_capacitance_rule, capacitance_slew, leakage_rule, leakage_converged; section 6:
leakage_floor).

States: every combination of the inputs; a storage cell adds its stored value (the output
whose function is the ff / latch state), fixed where the cell forces it (clear or preset
asserted, latch enable open), free otherwise.

Capacitance: one copy for every input pin, edge and state of the others in which that pin
starts at the edge's first value, each with its own sources; every output carries the first
load index.  The pin's source ramps at capacitance_slew from a settled state; its charge over
the ramp (the 0-100 % time of the linear edge) divided by VDD is the copy's capacitance, the
largest over the states the pin's rise_capacitance / fall_capacitance, their mean its
capacitance.

Leakage: the power drawn from VDD and the inputs at 1, read where it returns, at the 0 V
sources (VSS and the inputs at 0) of the copy: by KCL it is the same current, and a current
read at a source of VDD is a difference of node voltages near VDD over the extraction's
sub-ohm rail resistors, rounded to steps of a few fA (one double-precision step of 3.3 V
over 0.18 ohm), while near 0 V it keeps its digits.  Every state is solved twice: abstol and
gmin 1e-15 (A, S), then both 10x smaller, with outputs open.  Two solutions that differ by
more than leakage_converged, or that draw negative power (no operating point: ngspice falls
back to a transient when Newton fails), leave the state unresolved (a Mismatch naming cell,
corner and state).

Combinational cell: every state a copy in one deck, solved as an operating point; the
capacitance copies in one deck from its operating point, their edges at one time.

Storage cell: every copy in a deck of its own (copies in one deck share every time step that
any of them needs).
  Power-up: a copy starts from 0 V everywhere (an operating point that always converges)
  and powers up with clear and preset released, the clock off (the latch closed) and the
  data 0, held for LONGEST_PHASE; the stored output and its complement must end at opposite
  rails (within SETTLE of VDD).  The shortest doubled FIRST_PHASE in which they got there is
  the first write phase tried (the polymorphic cells hold both outputs at 0 for several ns).
  Write: from the powered-up voltages, the data set to the stored value, the clock edge (the
  enable opened), the clock (enable) as the state has it, then data, clear and preset as the
  state has them, one phase apart (steps that change nothing left out), and one phase to
  settle.  The phase doubles, up to LONGEST_PHASE, until the stored output and its
  complement read back at their rails at the end; the next state starts from the phase this
  one needed.  A state never written is a Mismatch.
  Leakage: each solution is a hold: from the written voltages, pinned with .ic (without uic
  ngspice solves the first point with those nets held, then lets them go, so the transient
  starts consistent, in the written state: an operating point seeded there can converge to
  the other stored state or a metastable point, or not at all), inputs constant, a
  transient of HOLD at the solution's tolerances, long enough for nets left floating (stack
  and dynamic nodes) to reach the level their leakage gives them.  The current is read at
  its end, and at its middle as evidence that the capacitive currents have died out (the
  two agree within leakage_converged, else the state is unresolved).  The stored output and
  its complement must still sit at their rails at the end of both holds: a flipped or
  metastable state is a Mismatch, not a number.
  Capacitance: each copy starts from its state's voltages at the end of its last hold.
"""

import itertools
import re

import numpy as np

from common import Entry, Mismatch, S, SimError, integral, libparse, released, storage

POWER_UP = 1.0          # ns: a storage copy powers up at this time
FIRST_PHASE = 2.0       # ns, first write phase: above the clock->Q of the plain flop
LONGEST_PHASE = FIRST_PHASE * 2 ** 6    # ns: six doublings at most
PHASE_STEPS = 10        # max step of a write = phase / this: the phases are static once the
                        # outputs have switched; the ramps' corners are breakpoints and the
                        # edges get their own steps
# power-up and writes at ngspice's own reltol: a write only has to land in its state, the
# holds and capacitance decks start from its end at their own tolerances (1e-5 moves the end
# voltages of a jw_pdff_1 write by 4 mV and takes three times the CPU)
WRITE_OPTIONS = "method=gear reltol=1e-3"
SETTLE = 0.02           # of VDD: a stored output has settled when this close to its rail
LEAD = 1.0              # ns from the powered-up state to a write's first step
CAP_LEAD = 0.1          # ns from the start of a capacitance deck to its ramp: the start is
                        # a settled state (an operating point, or a held state pinned by .ic)
CAP_TAIL = 0.02         # ns simulated after the ramp
CAP_MAXSTEP = 0.02      # ns, capacitance decks: 30 steps or more over the ramp (the charge
                        # moves by 1e-3 of itself from 0.02 to 0.05 ns)
HOLD = 1e9              # ns (1 s) a written state is held before its current is read: a
                        # net held by little more than the model's 1e-15 S between drain and
                        # source (section 6, leakage_floor) on a few fF settles in fractions
                        # of a second (jw_dfrbp_1 at typ: every state within 0.1 % of its
                        # end current by 0.25 s)
HOLD_STEPS = 8          # max step of the hold = HOLD / this; it has no edges, its first
                        # step is HOLD_FIRST_STEP and ngspice doubles steps as it settles
HOLD_RELTOL = 1e-5      # of the hold: 1e-6 moves no held current by more than 1e-5 of
                        # itself (jw_dfrbp_1) and takes up to 10x the CPU
HOLD_TRTOL = 50         # of the hold (ngspice's default 7): the truncation error of a settled
                        # net is its Newton noise, which kept a jw_dfrbp_1 hold at the slow
                        # corner at 40 us steps (25000 points for 1 s); a hold only needs its
                        # end, which this does not move (474.688 pW either way)
HOLD_FIRST_STEP = 0.01  # ns: the nets next to the pinned ones settle in picoseconds
LEAK_TOL = (1e-15, 1e-16)   # abstol [A] = gmin [S] of the two leakage solutions
LEAK_VNTOL = 1e-9       # V, both solutions: a nanovolt moves a subthreshold current by 3e-8 of
                        # itself


def floor_pw():
    """leakage_floor in pW, 0 while the specification holds no number there."""
    v = S.value("leakage_floor")
    return v if isinstance(v, float) else 0.0


# ------------------------------------------------------------------ states
class Cell:
    """What the benches need to know of a cell: its inputs, its stored value (the output pin
    whose function is the ff / latch state), that value's complement output if any, and how
    to write and force the value."""

    def __init__(self, bench):
        self.bench, self.inputs = bench, bench.inputs
        st = storage(bench.cell)
        self.stored = None
        if st:
            grp, clock, data, _ = st
            self.latch = grp.kind == "latch"
            self.clock_expr, self.data_expr = clock, data
            self.clear = grp.attrs.get("clear")
            self.preset = grp.attrs.get("preset")
            self.clock, self.data = self.one_pin(clock), self.one_pin(data)
            outs = {p.attrs.get("function", "").strip('"'): p.args[0]
                    for p in bench.cell.sub("pin") if p.attrs.get("direction") == "output"}
            if grp.args[0] not in outs:
                raise ValueError(f"{bench.name}: no output pin has function {grp.args[0]}")
            self.stored = outs[grp.args[0]]
            self.complement = outs.get(grp.args[1]) if len(grp.args) > 1 else None
            self.idle = released(bench.cell, st)

    def one_pin(self, expr):
        names = set(re.findall(r"[A-Za-z_]\w*", expr))
        if len(names) != 1 or not names <= set(self.inputs):
            raise ValueError(f"{self.bench.name}: '{expr}' is not one input pin")
        return names.pop()

    def forced(self, vals):
        """Stored value a state of the inputs forces, or None when it keeps any."""
        clear = self.clear and libparse.evaluate(self.clear, vals)
        preset = self.preset and libparse.evaluate(self.preset, vals)
        if clear and preset:
            raise ValueError(f"{self.bench.name}: clear and preset both asserted in {vals}")
        if clear or preset:
            return 0 if clear else 1
        if self.latch and libparse.evaluate(self.clock_expr, vals):
            return libparse.evaluate(self.data_expr, vals)
        return None

    def states(self):
        """Every state: {input: 0/1, and the stored output: 0/1 for a storage cell}."""
        out = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            vals = dict(zip(self.inputs, bits))
            if not self.stored:
                out.append(vals)
                continue
            f = self.forced(vals)
            out += [{**vals, self.stored: q} for q in ((0, 1) if f is None else (f,))]
        return out

    def rails(self, state):
        """{output: logic value} the stored value of `state` puts on the stored output and
        its complement (none for a combinational cell)."""
        if not self.stored:
            return {}
        q = state[self.stored]
        return {self.stored: q, **({self.complement: 1 - q} if self.complement else {})}

    def on(self):
        """The clock (enable) value that stores (opens)."""
        return next(v for v in (0, 1) if libparse.evaluate(self.clock_expr, {self.clock: v}))

    def powered(self):
        """Input values while a storage copy powers up: clear and preset released, the clock
        off (the latch closed), the data 0."""
        data_0 = next(v for v in (0, 1) if not libparse.evaluate(self.data_expr,
                                                                 {self.data: v}))
        return {**self.idle, self.data: data_0, self.clock: 1 - self.on()}

    def steps(self, state):
        """[{input: value}] that take a powered-up storage copy (inputs at powered()) to
        `state`, one a phase apart: the data set to the stored value, the clock edge (the
        enable opened), the clock (enable) as the state has it, then data, clear and preset
        as the state has them; steps that change nothing are left out."""
        data_q = next(v for v in (0, 1) if libparse.evaluate(self.data_expr, {self.data: v})
                      == state[self.stored])
        now, out = self.powered(), []
        for step in ({self.data: data_q}, {self.clock: self.on()},
                     {self.clock: state[self.clock]},
                     {p: state[p] for p in self.inputs if p != self.clock}):
            change = {p: v for p, v in step.items() if now[p] != v}
            if change:
                out.append(change)
                now.update(change)
        return out

    def off_rail(self, state, volts):
        """{output: volts} of the stored output and its complement where they do not sit
        within SETTLE of the rails `state` gives them; volts maps output pins to voltages."""
        vdd = self.bench.lib.vdd
        return {o: volts[o] for o, v in self.rails(state).items()
                if abs(volts[o] - v * vdd) > SETTLE * vdd}


def label(state):
    return "&".join(("" if v else "!") + p for p, v in state.items())


def volts_text(volts):
    return ", ".join(f"{o} = {v:.3g} V" for o, v in volts.items())


# ------------------------------------------------------------------ one copy of the cell
def node(pin, k):
    return f"{pin.lower()}_{k}"


def copy_lines(bench, k, supply, inputs, load=None):
    """Copy k: its own VDD source vs<k> (value text `supply`), VSS source vg<k> at 0 V,
    input sources v<k>_<pin> (inputs: pin -> value text), every output loaded with `load`
    pF (open when None), and the instance."""
    lines = [f"vs{k} vdd_{k} 0 {supply}", f"vg{k} vss_{k} 0 0"]
    lines += [f"v{k}_{p.lower()} {node(p, k)} 0 {value}" for p, value in inputs.items()]
    if load is not None:
        lines += [f"c{k}_{o.lower()} {node(o, k)} 0 {load * 1e3:.6g}f" for o in bench.outputs]
    lines.append(bench.instance(str(k), {"VSS": f"vss_{k}", **{
        p: node(p, k) for p in bench.inputs + bench.outputs}}))
    return lines


def held_inputs(bench, state, edge=None):
    """Input source values holding `state`; edge = (pin, t50 ns) moves that pin away from
    its state value at capacitance_slew."""
    lib = bench.lib
    return {p: lib.pwl(state[p], [(edge[1], 1 - state[p])] if edge and p == edge[0] else [],
                       S.number("capacitance_slew")) for p in bench.inputs}


def start_lines(k, start):
    """.ic of copy k at given voltages start = ({net: V}, {output: V}): its transient
    starts there (module docstring)."""
    nets, outs = start
    return [f".ic v(x{k}.{n})={v:.9g}" for n, v in nets.items()] + \
        [f".ic v({node(o, k)})={v:.9g}" for o, v in outs.items()]


# ------------------------------------------------------------------ writing a stored value
def net_probes(bench, k):
    """{probe: (kind, name)} of every internal net and output of copy k."""
    out = {f"v(x{k}.{n.lower()})": ("net", n.lower()) for n in subckt_nets(bench)}
    out.update({f"v({node(o, k)})": ("out", o) for o in bench.outputs})
    return out


def end_state(probes, cols):
    """({net: V}, {output: V}) at the last time point."""
    nets, outs = {}, {}
    for p, (kind, name) in probes.items():
        (nets if kind == "net" else outs)[name] = float(cols[p][-1])
    return nets, outs


def doubled(run, phase):
    """(phase, result) of the first run(phase) that is not None, the phase doubling from
    `phase` up to LONGEST_PHASE; (None, the last run's off-rail outputs) when none is.
    run(phase) returns (result or None, {output: V} off its rail)."""
    while True:
        result, off = run(phase)
        if result is not None:
            return phase, result
        if phase >= LONGEST_PHASE:
            return None, off
        phase *= 2


def power_up(bench, cell):
    """(phase, ({net: V}, {output: V})) of copy 0 powered up from 0 V everywhere (an
    operating point that always converges) with its inputs at cell.powered() and held for
    LONGEST_PHASE: the voltages at the end, where the stored output and its complement must
    sit at opposite rails, and the shortest doubled FIRST_PHASE in which they got there (the
    polymorphic cells hold both outputs at 0 for several ns after power-up), the first phase
    the writes try; (None, {output: V}) when they never get there."""
    lib, slew = bench.lib, S.number("capacitance_slew")
    probes = net_probes(bench, 0)
    inputs = {p: lib.pwl(0, [(POWER_UP, v)], slew) for p, v in cell.powered().items()}
    lines = bench.head(f"powered up, {LONGEST_PHASE:g} ns", options=WRITE_OPTIONS)
    lines += copy_lines(bench, 0, lib.pwl(0, [(POWER_UP, 1)], slew), inputs)
    t, cols = bench.tran("power_up", lines, list(probes), POWER_UP + LONGEST_PHASE,
                         maxstep=LONGEST_PHASE / PHASE_STEPS, tstep=0.002)
    start = end_state(probes, cols)
    q = int(start[1][cell.stored] > lib.vdd / 2)
    off = cell.off_rail({cell.stored: q}, start[1])
    if off:
        return None, off
    settled = 0.0       # ns after power-up
    for o, v in cell.rails({cell.stored: q}).items():
        away = np.nonzero(np.abs(cols[f"v({node(o, 0)})"] - v * lib.vdd) > SETTLE * lib.vdd)[0]
        if len(away):   # the last point is on the rail: away[-1] + 1 is a point
            settled = max(settled, t[away[-1] + 1] * 1e9 - POWER_UP)
    phase = FIRST_PHASE
    while phase < settled:
        phase *= 2
    return phase, start


def write_state(bench, cell, k, state, powered, phase):
    """(phase, ({net: V}, {output: V})) of copy k, from its powered-up voltages, written to
    `state` (outputs open) with the shortest phase, doubled from `phase`, after which the
    stored output and its complement read back at their rails; (None, {output: V}) when no
    phase does."""
    lib, slew = bench.lib, S.number("capacitance_slew")
    probes = net_probes(bench, k)
    steps = cell.steps(state)

    def run(phase):
        edges = {p: [(LEAD + n * phase, step[p]) for n, step in enumerate(steps) if p in step]
                 for p in cell.inputs}
        inputs = {p: lib.pwl(v, edges[p], slew) for p, v in cell.powered().items()}
        lines = bench.head(f"state {label(state)} written, phase {phase:g} ns",
                           options=WRITE_OPTIONS)
        lines += copy_lines(bench, k, f"{lib.vdd:g}", inputs) + start_lines(k, powered)
        t, cols = bench.tran(f"write_{k}_{phase:g}", lines, list(probes),
                             LEAD + len(steps) * phase, maxstep=phase / PHASE_STEPS,
                             tstep=0.002)
        start = end_state(probes, cols)
        off = cell.off_rail(state, start[1])
        return (None if off else start), off

    return doubled(run, phase)


def subckt_nets(bench):
    """One node of every internal net of the extracted subckt (Magic names a net's device
    terminals <net>.t<k>, its branch points <net>.n<k>): the base name where the netlist has
    it, else the first of its nodes."""
    nodes = set()
    for line in bench.subckt.splitlines():
        tok = line.split()
        if tok and tok[0][0].upper() in "XRC":
            nodes.update(tok[1:5] if tok[0][0].upper() == "X" else tok[1:3])
    ports = {p.lower() for p in bench.ports}
    by_net = {}
    for n in sorted(nodes):
        base = n.split(".")[0]
        if base.lower() not in ports:
            by_net.setdefault(base, []).append(n)
    return sorted(base if base in group else group[0] for base, group in by_net.items())


# ------------------------------------------------------------------ capacitance
def first_load(bench):
    """The first load index of the cell's delay tables."""
    for p in bench.cell.sub("pin"):
        for t in p.sub("timing"):
            for k in ("cell_rise", "cell_fall"):
                if t.one(k):
                    return bench.lib.index(t.one(k), 2)[0]
    raise ValueError(f"{bench.name}: no delay table gives a load index")


def capacitance_copies(cell):
    """[(pin, rising, state)]: every input pin, edge and state of the others in which the
    pin starts at the edge's first value."""
    return [(pin, rising, state) for pin in cell.inputs for rising in (True, False)
            for state in cell.states() if state[pin] == (0 if rising else 1)]


def capacitances(bench, cell, deck, copies, starts):
    """{k: pF, or {output: V} of a stored value off its rail before the edge} of the copies
    {k: (pin, rising, state)} in the deck named `deck`; starts: {k: held voltages} of
    storage copies."""
    lib, slew = bench.lib, S.number("capacitance_slew")
    widest = max(lib.ramp(slew, r) for r in (True, False))
    t50 = CAP_LEAD + widest / 2            # every copy's edge centred here
    tstop = t50 + widest / 2 + CAP_TAIL
    lines = bench.head(f"input pin capacitance ({deck})")
    probes = []
    for k, (pin, rising, state) in copies.items():
        lines += copy_lines(bench, k, f"{lib.vdd:g}", held_inputs(bench, state, (pin, t50)),
                            first_load(bench))
        lines += start_lines(k, starts[k]) if k in starts else []
        probes.append(f"i(v{k}_{pin.lower()})")
        probes += [f"v({node(o, k)})" for o in (cell.rails(state) if k in starts else ())]
    t, cols = bench.tran(deck, lines, probes, tstop, maxstep=CAP_MAXSTEP,
                         tstep=0.002)
    out = {}
    for k, (pin, rising, state) in copies.items():
        r = lib.ramp(slew, rising)
        a, b = (t50 - r / 2) * 1e-9, (t50 + r / 2) * 1e-9
        before = {o: float(np.interp(a, t, cols[f"v({node(o, k)})"]))
                  for o in (cell.rails(state) if k in starts else ())}
        off = cell.off_rail(state, before) if before else {}
        if off:
            out[k] = off
            continue
        charge = -integral(t, cols[f"i(v{k}_{pin.lower()})"], a, b)
        out[k] = (charge if rising else -charge) / lib.vdd * 1e12
    return out


def capacitance_entries(bench, cell, held_at):
    """held_at: {state label: held voltages or the text of its problem} of a storage
    cell's states."""
    copies = dict(enumerate(capacitance_copies(cell)))
    caps = {}
    if cell.stored:     # one copy a deck, from its held state
        for k, (pin, rising, state) in copies.items():
            start = held_at[label(state)]
            caps.update({k: start} if isinstance(start, str) else
                        capacitances(bench, cell, f"capacitance_{k}", {k: copies[k]},
                                     {k: start}))
    else:               # one deck: every copy's edge comes at the same time
        caps = capacitances(bench, cell, "capacitance", copies, {})
    worst, least, out = {}, {}, []
    for k, (pin, rising, state) in copies.items():
        attr = "rise_capacitance" if rising else "fall_capacitance"
        c = caps[k]
        if isinstance(c, str):
            out.append(Mismatch(bench.name, attr, f"{pin} in {label(state)}: {c}"))
            continue
        if isinstance(c, dict):
            out.append(Mismatch(bench.name, attr, f"{pin} in {label(state)}: the stored value "
                                f"left its rails before the edge ({volts_text(c)})"))
            continue
        if (pin, rising) not in worst or c > worst[(pin, rising)][0]:
            worst[(pin, rising)] = (c, state)
        if (pin, rising) not in least or c < least[(pin, rising)][0]:
            least[(pin, rising)] = (c, state)
    for pin in cell.inputs:
        grp = bench.cell.one("pin", pin)
        both = []
        for rising, attr in ((True, "rise_capacitance"), (False, "fall_capacitance")):
            if (pin, rising) not in worst:
                continue
            c, state = worst[(pin, rising)]
            lc, lstate = least[(pin, rising)]
            both.append(c)
            out.append(value_entry(bench, grp, attr,
                                   f"{pin}, worst state {label(others_of(state, pin)) or '-'} "
                                   f"(least {lc:.5g} pF, {label(others_of(lstate, pin)) or '-'})",
                                   c, "pF"))
        if len(both) == 2:
            out.append(value_entry(bench, grp, "capacitance", pin, sum(both) / 2, "pF"))
    return out


def others_of(state, pin):
    """The state of the inputs other than pin (and a stored value)."""
    return {p: v for p, v in state.items() if p != pin}


def value_entry(bench, grp, attr, what, sim, unit, floor=0.0):
    if attr not in grp.attrs:
        return Mismatch(bench.name, attr, f"{what}: not in the Liberty file")
    return Entry(bench.name, attr, what, float(grp.attrs[attr]), sim, unit, floor)


# ------------------------------------------------------------------ leakage
def hold_options(tol):
    """Options of a hold at abstol = gmin = tol (gear: the trapezoidal rule rings from point
    to point at the hold's long steps)."""
    return (f"method=gear trtol={HOLD_TRTOL:g} reltol={HOLD_RELTOL:g} abstol={tol:g} "
            f"vntol={LEAK_VNTOL:g} gmin={tol:g}")


def returned_probes(cell, k, state):
    """Currents of copy k's 0 V sources: VSS and the inputs the state holds at 0."""
    return [f"i(vg{k})"] + [f"i(v{k}_{p.lower()})" for p in cell.inputs if state[p] == 0]


def hold(bench, cell, k, state, start, tol):
    """(pW at the end of the hold, pW at its middle, ({net: V}, {output: V}) at its end) of
    copy k held in `state` from the voltages `start`, in a deck of its own, at tolerance
    tol."""
    lib = bench.lib
    lines = bench.head(f"state {label(state)} held, abstol {tol:g}", options=hold_options(tol))
    lines += copy_lines(bench, k, f"{lib.vdd:g}", held_inputs(bench, state))
    lines += start_lines(k, start)
    back, probes = returned_probes(cell, k, state), net_probes(bench, k)
    t, cols = bench.tran(f"hold_{k}_{tol:g}", lines, back + list(probes), HOLD,
                         maxstep=HOLD / HOLD_STEPS, tstep=HOLD_FIRST_STEP)
    current = sum(cols[p] for p in back) * lib.vdd * 1e12
    return (float(current[-1]), float(np.interp(HOLD / 2 * 1e-9, t, current)),
            end_state(probes, cols))


def judged(cell, state, held):
    """(pW at abstol LEAK_TOL[0], at LEAK_TOL[1]) of a storage state from its holds [(end pW,
    middle pW, end voltages)] at those tolerances, or the text of its problem: a stored
    value off its rails at the end, or a current still moving between middle and end."""
    conv = S.number("leakage_converged") / 100
    for tol, (end, middle, (_, outs)) in zip(LEAK_TOL, held):
        off = cell.off_rail(state, outs)
        if off:
            return (f"the stored value was not held at abstol {tol:g} ({volts_text(off)} at "
                    f"the end)")
        if abs(end - middle) > conv * abs(end):
            return (f"unresolved, the hold at abstol {tol:g} still moves: {middle:.6g} pW at "
                    f"its middle, {end:.6g} pW at its end")
    return tuple(end for end, _, _ in held)


def combinational_states(bench, cell, states):
    """Per state: (pW at abstol LEAK_TOL[0], at LEAK_TOL[1]) or the text of its problem.
    Each state in a deck of its own, first as an operating point seeded (.nodeset) with
    every net's voltage at the end of a power-up into the state (settled_state); where
    ngspice finds none (a node only leakage drives: the one between jw_nor2_2's series pmos
    at the fast corner), as a hold from those voltages (judged as a storage state's).
    Operating points first: at abstol 1e-16 A a hold cannot settle the currents of the
    devices on the VDD rail, resolved to a few fA, and cuts its step until the run stops
    (jw_nand2_1 at typ)."""
    lib = bench.lib
    solved = []
    for k, state in enumerate(states):
        seed = settled_state(bench, cell, k, state)
        probes = returned_probes(cell, k, state)
        try:
            pw = []
            for tol in LEAK_TOL:
                lines = bench.head(f"leakage {label(state)}, abstol {tol:g}", options=(
                    f"reltol=1e-6 abstol={tol:g} vntol={LEAK_VNTOL:g} gmin={tol:g}"))
                lines += copy_lines(bench, k, f"{lib.vdd:g}", held_inputs(bench, state))
                lines += nodeset_lines(k, seed)
                vals = bench.op(f"leakage_{k}_{tol:g}", lines, probes)
                pw.append(sum(vals[p] for p in probes) * lib.vdd * 1e12)
            solved.append(tuple(pw))
        except SimError as op_failed:
            try:
                held = [hold(bench, cell, k, state, seed, tol) for tol in LEAK_TOL]
                solved.append(judged(cell, state, held))
            except SimError as e:
                solved.append(f"unresolved: {op_failed}; as a hold: {e}")
    return solved


def settled_state(bench, cell, k, state):
    """({net: V}, {output: V}) of copy k at the end of a power-up from 0 V everywhere into
    `state` (supply and inputs ramped at POWER_UP), held LONGEST_PHASE."""
    lib, slew = bench.lib, S.number("capacitance_slew")
    probes = net_probes(bench, k)
    inputs = {p: lib.pwl(0, [(POWER_UP, state[p])], slew) for p in bench.inputs}
    lines = bench.head(f"powered up into {label(state)}", options=WRITE_OPTIONS)
    lines += copy_lines(bench, k, lib.pwl(0, [(POWER_UP, 1)], slew), inputs)
    t, cols = bench.tran(f"settle_{k}", lines, list(probes), POWER_UP + LONGEST_PHASE,
                         maxstep=LONGEST_PHASE / PHASE_STEPS, tstep=0.002)
    return end_state(probes, cols)


def nodeset_lines(k, start):
    """.nodeset of copy k at given voltages start = ({net: V}, {output: V}): the first guess
    of its operating point."""
    nets, outs = start
    return [f".nodeset v(x{k}.{n})={v:.9g}" for n, v in nets.items()] + \
        [f".nodeset v({node(o, k)})={v:.9g}" for o, v in outs.items()]


def storage_states(bench, cell, states):
    """([per state: (pW at abstol LEAK_TOL[0], at LEAK_TOL[1]) or the text of its problem],
    {state label: ({net: V}, {output: V}) at the end of its last hold, or the text of its
    problem}).  The write phase of a state starts at the one the state before it needed."""
    up_phase, powered = power_up(bench, cell)
    if up_phase is None:
        problem = (f"the copy never powered up into a stored value ({volts_text(powered)} "
                   f"after the longest power-up)")
        return [problem] * len(states), {label(s): problem for s in states}
    solved, held_at, phase = [], {}, up_phase
    for k, state in enumerate(states):
        needed, start = write_state(bench, cell, k, state, powered, phase)
        if needed is None:
            problem = (f"the stored value was not written ({volts_text(start)} at the end of "
                       f"the longest write)")
            solved.append(problem)
            held_at[label(state)] = problem
            continue
        phase = needed
        held = [hold(bench, cell, k, state, start, tol) for tol in LEAK_TOL]
        solved.append(judged(cell, state, held))
        held_at[label(state)] = solved[-1] if isinstance(solved[-1], str) else held[-1][2]
    return solved, held_at


def leakage_entries(bench, cell, states, solved):
    """solved: per state, (pW at abstol LEAK_TOL[0], at LEAK_TOL[1]) or a problem text."""
    conv = S.number("leakage_converged") / 100
    floor, out = floor_pw(), []
    power, bad = {}, set()
    for k, state in enumerate(states):
        where = f"{label(state)} at the {bench.lib.corner} corner"
        if isinstance(solved[k], str):
            out.append(Mismatch(bench.name, "leakage_power", f"{where}: {solved[k]}"))
            bad.add(k)
            continue
        p1, p2 = solved[k]
        power[k] = p2
        if min(p1, p2) < -LEAK_TOL[-1] * bench.lib.vdd * 1e12:
            # a cell draws power: a negative one is no operating point (ngspice falls back
            # to a transient when Newton fails, jw_nor2_2 at the fast corner)
            out.append(Mismatch(bench.name, "leakage_power",
                                f"{where}: unresolved, negative power {p1:.6g} pW at abstol "
                                f"{LEAK_TOL[0]:g}, {p2:.6g} pW at {LEAK_TOL[1]:g}"))
            bad.add(k)
        elif abs(p1 - p2) > conv * abs(p2):
            out.append(Mismatch(bench.name, "leakage_power",
                                f"{where}: unresolved, {p1:.6g} pW at abstol "
                                f"{LEAK_TOL[0]:g}, {p2:.6g} pW at {LEAK_TOL[1]:g}"))
            bad.add(k)
    matched = set()
    for grp in bench.cell.sub("leakage_power"):
        when = grp.attrs.get("when", "").strip('"')
        hits = [k for k, s in enumerate(states) if not when or libparse.evaluate(when, s)]
        matched.update(hits if when else ())
        if when and len(hits) != 1:
            out.append(Mismatch(bench.name, "leakage_power",
                                f"when {when} names {len(hits)} states, not one"))
            continue
        if "value" not in grp.attrs:
            out.append(Mismatch(bench.name, "leakage_power", f"{when or '-'}: no value"))
            continue
        if bad & set(hits):
            continue
        sim = float(np.mean([power[k] for k in hits]))
        both = "; ".join(f"{solved[k][0]:.6g} / {solved[k][1]:.6g}" for k in hits)
        out.append(Entry(bench.name, "leakage_power", f"{when or '-'} (solutions {both} "
                         f"pW)", float(grp.attrs["value"]), sim, "pW", floor))
    if any(grp.attrs.get("when") for grp in bench.cell.sub("leakage_power")):
        out += [Mismatch(bench.name, "leakage_power", f"{label(s)}: no leakage_power group")
                for k, s in enumerate(states) if k not in matched]
    if bad:
        out.append(Mismatch(bench.name, "cell_leakage_power",
                            f"not checked: {len(bad)} of its {len(states)} states unresolved"))
    else:
        out.append(value_entry(bench, bench.cell, "cell_leakage_power",
                               f"mean of {len(states)} states",
                               float(np.mean(list(power.values()))), "pW", floor))
    return out


# ------------------------------------------------------------------ the bench
def entries(bench):
    if not bench.inputs and not bench.outputs:
        return []
    cell = Cell(bench)
    states = cell.states()
    if cell.stored:
        solved, held_at = storage_states(bench, cell, states)
    else:
        solved, held_at = combinational_states(bench, cell, states), {}
    out = leakage_entries(bench, cell, states, solved)
    if cell.inputs:
        out += capacitance_entries(bench, cell, held_at)
    return out


if __name__ == "__main__":
    # this bench alone: the driver's command line with --benches static
    import os
    import sys
    # this folder first: common.py puts tests/function ahead of it on the path
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import check_lib
    sys.argv += ["--benches", "static"]
    sys.exit(check_lib.main())
