#!/usr/bin/env python3
"""Brown-out / tamper characterisation of the jolt-warden polymorphic cells.

Every operating point and limit comes from docs/specification.md (signoff/spec.py): the
corners and temperatures from section 4 (CORNERS, TEMPS, TYP below), the tamper figures from
section 7; the reports cite the section of each limit.  Every number is measured on the Magic
R+C extracted netlists build/extract/<cell>.spice (override with --netlist CELL=PATH).
Subcommands (each is a make target, see tamper.mk):

  run.py threshold-spread  VB of jw_pnornand_1 at every cornerMOShv corner of the corner table
                           x tamper_temperatures (5 x 3: vb_points); retention at vb_max and
                           destruction at vb_min of jw_pdlat_1 / jw_pdff_1 at every point
  run.py brownout          typ and slow models (mos_tt, mos_ss) at every tamper temperature: slow
                           ramp and dip on latch, flop, clock buffer; reaction time;
                           deterministic recovery (Q=0 after the dip)
  run.py montecarlo        kit mismatch models (<typ model>_mismatch) at the typ corner,
                           montecarlo_instances latches
  run.py iddq              static current holding 0/1 at the typ corner (mos_tt 3.3 V 25 C)
  run.py vb-sweep          gating-NMOS width sweep, each point generated + extracted, typ
                           temperature
  run.py check --cell C    brown-out ramp + dip at the typ corner on one tamper cell's --netlist
                           (make check-tamper)

One single-threaded ngspice session per corner x temperature (x wave / MC seed), sessions in parallel,
results cached by the sha256 of the deck (which includes the netlist text) under build/tamper/.
Every deck runs with gmin = tamper_gmin and no other leak (OPTIONS); a deck that starts from an
operating point finds it from a shunted starting guess (op_guess).
Exit status is non-zero on any failed assertion.
"""
import argparse, concurrent.futures as cf, hashlib, json, os, re, shutil, subprocess, sys, tempfile, time
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff"))
import spice  # noqa: E402  the kit .spiceinit of a run dir
import spec  # noqa: E402  signoff/spec.py, the reader of docs/specification.md

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
S = spec.load()
_UNIT = {"V": 1.0, "mV": 1e-3, "uA": 1e-6, "ns": 1e-9, "us": 1e-6, "S": 1.0, "%": 1.0, "": 1.0}


def _value(key):
    """a number of the specification in SI units (V, A, s; % stays %)"""
    e = S.entry(key)
    if e.unit not in _UNIT:
        raise spec.SpecError("%s:%d: '%s' in %s, a unit run.py does not know" % (S.path, e.line, key, e.unit))
    return S.number(key) * _UNIT[e.unit]


def _degrees(t):
    if t != int(t):
        raise spec.SpecError("%s: temperature %g C: the tamper benches take whole degrees" % (S.path, t))
    return int(t)


def _cite(key):
    return S.section(key)


# Operating points (specification section 4).  CORNERS: the models of every row of the corner
# table, built or planned (the tamper spread runs them all); TEMPS: tamper_temperatures; TYP:
# (model, VDD, temperature) of the typ row, where every single-corner bench runs.
CORNERS = list(dict.fromkeys(c["model"] for c in S.corners()))
TEMPS = [_degrees(t) for t in S.numbers("tamper_temperatures")]
TYP = (S.corner("typ")["model"], S.corner("typ")["vdd"], _degrees(S.corner("typ")["temp"]))
SLOW_MODEL = S.corner("slow")["model"]
BUILT_MODELS = [c["model"] for c in S.corners("built")]
VDD_NOM = _value("vdd_nominal")          # where every supply waveform starts (section 3)
# Limits (specification section 7)
VB_MIN, VB_MAX = _value("vb_min"), _value("vb_max")
VB_POINTS = int(S.number("vb_points"))
VB_RES = _value("vb_resolution")         # the four sweeps of a VB point agree within this (vb_verdict)
# Solver options of every deck: gmin is tamper_gmin, and nothing else leaks (no rshunt).  The
# gating node g is set by picoampere currents; ngspice's default gmin (1e-12 S) or a 1 TOhm
# rshunt on every node adds a leak of that size and moves the DC VB by up to 100 mV.
GMIN = _value("tamper_gmin")
GMIN_CHECK = GMIN / 10
OPTIONS = ".option reltol=1e-3 abstol=1e-12 gmin=%g method=gear" % GMIN
V_RETAIN, V_DESTROY = _value("montecarlo_retain_vdd"), _value("montecarlo_destroy_vdd")
MC_N = int(S.number("montecarlo_instances"))
MC_PASS = _value("montecarlo_pass")      # percent destroyed at V_DESTROY and retained at V_RETAIN
V_NO_REACT = _value("no_reaction_vdd")   # no cell reacts while VDD is at or above this
IDDQ_MAX, IDDQ_AIM = _value("holding_current_max"), _value("holding_current_aim")
REACT_MAX = _value("dip_reaction_max")   # destroyed within this of VB on the dip (clock buffer: dip and ramp)
REACT_AIM = _value("dip_reaction_aim")   # aim at the slow corner
REACT_RAMP = _value("ramp_reaction_max")  # latch/flop on the slow ramp
RAMP_TIME, DIP_WIDTH, DIP_LEVEL = _value("ramp_time"), _value("dip_width"), _value("dip_level")
HI, LO = S.number("function_high"), S.number("function_low")   # logic levels, of VDD (section 6)


def _state(key):
    """the bit a state `Q=<b>, Q_N=<not b>` of the specification stands for"""
    e = S.entry(key)
    m = re.match(r"^Q=([01]),\s*Q_N=([01])$", e.text)
    if not m or m.group(1) == m.group(2):
        raise spec.SpecError("%s:%d: '%s' is '%s', not a state 'Q=0, Q_N=1' or 'Q=1, Q_N=0'" % (S.path, e.line, key, e.text))
    return int(m.group(1))


RECOVERY = _state("recovery_state")     # Q of every storage cell after VDD returns (Q_N the other)
REC_TEXT = "Q=%d Q_N=%d" % (RECOVERY, 1 - RECOVERY)
BUILD = os.environ.get("JW_TAMPER_BUILD") or os.path.join(ROOT, "build", "tamper")   # run cache + artefacts
FAILS = []
T0 = time.time()


def log(*a):
    print("[%5.0fs]" % (time.time() - T0), *a, flush=True)


def check(ok, msg):
    print(("PASS  " if ok else "FAIL  ") + msg, flush=True)
    if not ok:
        FAILS.append(msg)


# ------------------------------------------------------------------ netlists
def load_netlist(path, cell):
    """netlist text for ngspice (kit M-lines -> X-lines) and the port list."""
    lines = []
    for l in open(path).read().splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        else:
            lines.append(l)
    out, ports = [], None
    for l in lines:
        t = l.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            ports = [p for p in t[2:] if "=" not in p]
        if t and t[0][0] in "Mm" and len(t) >= 6 and re.match(r"sg13_hv_[np]mos$", t[5], re.I):
            l = "X" + l.lstrip()
        out.append(l)
    if ports is None:
        sys.exit("%s: no .SUBCKT %s" % (path, cell))
    return "\n".join(out) + "\n", ports


class Nets:
    def __init__(s, over):
        s.over = dict(x.split("=", 1) for x in over)
        s.cache = {}

    def get(s, cell):
        if cell not in s.cache:
            p = s.over.get(cell, os.path.join(ROOT, "build", "extract", cell + ".spice"))
            if not os.path.exists(p):
                sys.exit("%s missing: run `make extract` first" % p)
            s.cache[cell] = load_netlist(p, cell) + (p,)
        return s.cache[cell]

    def inst(s, cell, name, conn):
        """instance by port NAME (Magic writes ports in label order)"""
        _, ports, _ = s.get(cell)
        return "X%s %s %s" % (name, " ".join(conn[p.upper()] for p in ports), cell)


def header(corner, nets, cells, options=OPTIONS):
    h = [".lib %s/cornerMOShv.lib %s" % (MODELS, corner)]
    for c in cells:
        h.append(nets.get(c)[0])
    h.append(options)
    return "\n".join(h)


class Run(dict):
    """the output files of one ngspice run (name -> array) and the text of its log"""

    def __init__(self, arrays, log):
        dict.__init__(self, arrays)
        self.log = log


def ngspice(deck, tag, outs, op_temp=None, pseudo_fails=False):
    """run a deck (cached by its sha256); returns a Run: {out-name: array, or the text of a
    .txt} and .log.  op_temp: the deck starts from an operating point (op, tran) at this
    temperature, found from op_guess; it must be a DC solution of its own (pseudo_fails)"""
    if op_temp is not None:
        deck, pseudo_fails = op_guess(deck, tag, op_temp), True
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    d = os.path.join(BUILD, "runs", tag + "_" + key)
    if os.path.exists(os.path.join(d, "ok")):
        log("cached", tag)
    else:
        # several make targets (threshold-spread, brownout, ...) may need the same deck at the
        # same time: each runs in a private directory, the first to finish publishes it
        os.makedirs(os.path.dirname(d), exist_ok=True)
        work = tempfile.mkdtemp(prefix=os.path.basename(d) + ".", dir=os.path.dirname(d))
        spice.prepare_rundir(work)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
        text = deck.replace("{DIR}", work)
        for attempt in range(3):
            # a large max step occasionally ends in "timestep too small" right after a latch
            # flips; then the same deck is rerun with the max step divided by 4 (at most twice)
            open(os.path.join(work, "deck.sp"), "w").write(text)
            r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True, text=True)
            open(os.path.join(work, "log"), "w").write(r.stdout + r.stderr)
            bad = [o for o in outs if not os.path.exists(os.path.join(work, o))]
            pseudo = pseudo_fails and "Transient op started" in r.stdout + r.stderr
            failed = bad or pseudo or re.search(r"timestep too small|aborted|simulation interrupted",
                                                r.stdout + r.stderr, re.I)
            m = re.search(r"^(\s*tran \S+ \S+ 0 )(\d*\.?\d+)(n|p|u)\s*$", text, re.M)
            if not (failed and not pseudo and re.search(r"timestep too small", r.stdout + r.stderr, re.I) and m):
                break
            for o in outs:
                if os.path.exists(os.path.join(work, o)):
                    os.remove(os.path.join(work, o))
            new = "%s%g%s" % (m.group(1), float(m.group(2)) / 4, m.group(3))
            log("retry %s: timestep too small, max step %s%s -> %s" % (tag, m.group(2), m.group(3), new.split()[-1]))
            text = re.sub(r"^\s*tran \S+ \S+ 0 \S+\s*$", lambda _: new, text, count=1, flags=re.M)
        if failed:
            tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-15:])
            raise RuntimeError("ngspice failed (%s%s%s): see %s/log\n%s" % (
                tag, ", missing " + " ".join(bad) if bad else "",
                ", its operating point only by ngspice's pseudo-transient (no DC solution)" if pseudo else "",
                work, tail))
        open(os.path.join(work, "ok"), "w").write("")
        try:
            os.rename(work, d)
        except OSError:             # another process published the same deck first
            shutil.rmtree(work)
        log("ran", tag)
    return Run({o: open(os.path.join(d, o)).read() if o.endswith(".txt") else np.loadtxt(os.path.join(d, o))
                for o in outs}, open(os.path.join(d, "log")).read())


# The operating point a deck starts from.  Without a leak on its nodes, ngspice seldom finds the
# operating point of a storage-cell deck by itself: Newton, gmin and source stepping fail on the
# nodes that only leakage holds, and its last resort, a 10 us pseudo-transient ("Transient op"),
# ends before the picoampere gating node has settled (milliseconds at -40 C), or fails.  So the
# deck's operating point is first solved with a 1 TOhm shunt on every node (OP_GUESS_SHUNTS[0]),
# where ngspice finds it, and that solution is only the deck's starting guess (.nodeset): from
# there Newton solves the circuit without the shunt.  The shunt's own solution is far from the
# circuit's (up to 1.65 V on a node that only leakage holds); the solution from the guess is
# the circuit's: op_check solves it from a second guess, with a 100x stronger shunt, and the two
# must agree within tamper_op_agree at every node.  A deck that still needs the pseudo-transient
# fails (ngspice()).
OP_GUESS_SHUNTS = (1e12, 1e10)          # ohm
OP_AGREE = _value("tamper_op_agree")


def op_nodes(text):
    """{node: V as ngspice printed it} of `print all` after an op: node voltages, not branch
    currents or device-internal nodes"""
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and "#" not in name:
            out[name.strip()] = value.strip()
    return out


def op_deck(deck, temp, extra):
    """the deck's circuit with `extra` lines, solved for its operating point at temp"""
    return "%s\n%s\n.control\noption temp=%s\nop\nprint all > {DIR}/op.txt\n.endc\n.end\n" % (
        deck[:deck.index("\n.control")], extra, temp)


def shunt_op(deck, tag, temp, shunt):
    """{node: V}: the deck's operating point with a shunt on every node (op_nodes)"""
    nodes = op_nodes(ngspice(op_deck(deck, temp, ".option rshunt=%g" % shunt), "%s_opguess%g" % (tag, shunt),
                             ["op.txt"])["op.txt"])
    if not nodes:
        raise RuntimeError("%s: the operating point with rshunt=%g gave no node voltages" % (tag, shunt))
    return nodes


def nodeset(guess):
    return "\n".join(".nodeset v(%s)=%s" % kv for kv in guess.items())


def op_guess(deck, tag, temp, shunt=OP_GUESS_SHUNTS[0]):
    """the deck with its starting guess (.nodeset lines): its operating point with the shunt"""
    guess = shunt_op(deck, tag, temp, shunt)
    return deck.replace("\n.control", "\n" + nodeset(guess) + "\n.control", 1)


def op_check(deck, tag, temp):
    """the deck's operating point as ngspice() solves it (op_guess), from both guesses: the
    largest difference over its nodes [V] and the node"""
    ops = []
    for shunt in OP_GUESS_SHUNTS:
        guided = op_deck(op_guess(deck, tag, temp, shunt), temp, "")
        ops.append(op_nodes(ngspice(guided, "%s_opfrom%g" % (tag, shunt), ["op.txt"], pseudo_fails=True)["op.txt"]))
    return op_diff(*ops)


def op_diff(a, b):
    """the largest difference [V] between two operating points (op_nodes) and its node"""
    return max((abs(float(a[n]) - float(b[n])), n) for n in a)


def op_agreed(what, diff, node):
    """op_check's verdict, checked: the operating point of `what` the same from both guesses"""
    ok = diff <= OP_AGREE
    check(ok, "operating point of %s the same from both guesses: %.3f mV at most (%s; tamper_op_agree %g mV, %s)"
          % (what, 1e3 * diff, node, 1e3 * OP_AGREE, _cite("tamper_op_agree")))
    return ok


def pool(fn, items, jobs):
    with cf.ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(fn, items))


def cross(x, y, lvl, falling=True, start=0.0):
    m = x >= start
    x, y = x[m], y[m]
    idx = np.where((y[:-1] >= lvl) & (y[1:] < lvl))[0] if falling else np.where((y[:-1] <= lvl) & (y[1:] > lvl))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return x[i] + (lvl - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


# ------------------------------------------------------------------ VB (DC)
# VB is a DC property, so it must not depend on how the solver reaches it.  Every point is swept
# upward and downward twice: with the benches' OPTIONS, and bare, with no option but a 10x
# smaller gmin (every other one at ngspice's default, so an aid added to OPTIONS is absent
# there).  The four agree within vb_resolution, or the point fails (no one of them is picked).
# Where a leak holds the DC solution (a larger gmin, an rshunt) the upward sweep keeps the old
# state up to 100 mV longer.
VB_OPTIONS = {"bench": OPTIONS, "bare": ".option gmin=%g" % GMIN_CHECK}
VB_SWEEPS = (("up", "bench"), ("down", "bench"), ("up", "bare"), ("down", "bare"))
VB_RANGE = (0.6, 3.6, 0.8)          # upward from, top, downward to [V]
VB_STEP = 0.005
# a sweep point that ngspice could not solve at all: Newton, gmin and source stepping and its
# last resort, a pseudo-transient ("Transient op"), all failed.  A point the pseudo-transient
# solved is kept (at -40 C and small gmin some are); a wrong one there would be one sweep's
# alone and part the four sweeps, which the verdict catches.
NOT_CONVERGED = re.compile(r"transient op failed|DC solution failed|iteration limit reached|"
                           r"no convergence|singular matrix|timestep too small", re.I)


def vb_control(temps, opts, probes):
    """the .control lines of the upward and the downward sweep at every temperature"""
    lo, top, down_to = VB_RANGE
    sweep = {"up": "%g %g %g" % (lo, top, VB_STEP), "down": "%g %g %g" % (top, down_to, -VB_STEP)}
    L = ["foreach t %s" % " ".join(str(t) for t in temps), "  option temp=$t"]
    for way in ("up", "down"):
        L += ["  dc vdd %s" % sweep[way], "  wrdata {DIR}/%s %s" % (vb_file("{$t}", way, opts), probes)]
    return "\n".join(L + ["end"])


def vb_file(t, way, opts):
    return "vb_%s_%s_%s.dat" % (t, way, opts)


VB_DECK = """* VB of jw_pnornand_1: DC sweeps of VDD, A=1 (=VDD), B=0; VB = highest VDD where Y >= VDD/2
{HDR}
vdd VDD 0 3.3
vss VSS 0 0
ea A 0 VDD 0 1
vb B 0 0
{X}
.control
{CONTROL}
.endc
.end
"""


def vb_from(d):
    """the highest VDD at which Y >= VDD/2, interpolated to where Y = VDD/2 above it (columns
    VDD, Y, in either sweep order); nan if Y is below VDD/2 everywhere or still above it at the
    top of the sweep"""
    d = d[np.argsort(d[:, 0], kind="stable")]
    x, y = d[:, 0], d[:, 1]
    s = y - x / 2
    above = np.where(s >= 0)[0]
    if not len(above) or above[-1] == len(x) - 1:
        return float("nan")
    i = above[-1]
    return float(x[i] + (x[i + 1] - x[i]) * s[i] / (s[i] - s[i + 1]))


def vb_verdict(sweeps, converged=True):
    """VB of one point from its four sweeps {(way, options): VB}: (the upward sweep with the
    bench's options, None) when they agree within vb_resolution, else (that value, why not)"""
    vals = [sweeps[k] for k in VB_SWEEPS]
    vb = sweeps[VB_SWEEPS[0]]
    if not converged:
        return vb, "ngspice did not converge at some sweep point"
    if not all(np.isfinite(vals)):
        return vb, "no threshold in the %s" % ", ".join("%s sweep %s" % k for k, v in zip(VB_SWEEPS, vals)
                                                         if not np.isfinite(v))
    way = max(abs(sweeps[("up", o)] - sweeps[("down", o)]) for o in VB_OPTIONS)
    opts = max(abs(sweeps[(w, "bench")] - sweeps[(w, "bare")]) for w in ("up", "down"))
    why = []
    if way > VB_RES:
        why.append("upward and downward sweeps %.1f mV apart" % (1e3 * way))
    if opts > VB_RES:
        why.append("the bench's options and bare gmin %g S %.1f mV apart" % (GMIN_CHECK, 1e3 * opts))
    return vb, ("; ".join(why) + " (vb_resolution %g mV, %s)" % (1e3 * VB_RES, _cite("vb_resolution"))
                if why else None)


def vb_runs(decks, tag, temps, copies=1):
    """run the decks {options: deck} (vb_control's sweeps of `copies` gates): {t: [{(way,
    options): VB} of each copy]}, and whether ngspice converged throughout"""
    out, conv = {t: [{} for _ in range(copies)] for t in temps}, True
    for o, deck in decks.items():
        r = ngspice(deck, "%s_%s" % (tag, o), [vb_file(t, w, o) for t in temps for w in ("up", "down")])
        conv = conv and not NOT_CONVERGED.search(r.log)
        for t in temps:
            for w in ("up", "down"):
                for i in range(copies):
                    out[t][i][(w, o)] = vb_from(r[vb_file(t, w, o)][:, [0, 2 * i + 1]])
    return out, conv


def settled(what, sweeps, converged):
    """vb_verdict of one point, checked (a point whose sweeps disagree fails the bench)"""
    vb, why = vb_verdict(sweeps, converged)
    check(why is None, "VB %s %.3f V settled (%s)" % (what, vb, why or "four sweeps within %g mV" % (1e3 * VB_RES)))
    return vb, why


def vb_sweeps(nets, corner, temps=TEMPS, tag=""):
    """{t: {(way, options): VB}} of the extracted gate, and whether ngspice converged throughout"""
    X = nets.inst("jw_pnornand_1", "dut", dict(A="A", B="B", Y="Y", VDD="VDD", VSS="VSS"))
    decks = {o: VB_DECK.format(HDR=header(corner, nets, ["jw_pnornand_1"], line), X=X,
                               CONTROL=vb_control(temps, o, "v(Y)")) for o, line in VB_OPTIONS.items()}
    runs, conv = vb_runs(decks, "vb%s_%s" % (tag, corner), temps)
    return {t: runs[t][0] for t in temps}, conv


class VBs(dict):
    """{t: VB} of one corner; .sweeps {t: {(way, options): VB}} behind each, .why {t: None or
    why the point is not settled}"""

    def __init__(self, sweeps):
        dict.__init__(self)
        self.sweeps, self.why = sweeps, {}


def vb_corner(nets, corner, temps=TEMPS, tag=""):
    """VBs {t: VB}; a point whose sweeps disagree fails the bench (check)"""
    sw, conv = vb_sweeps(nets, corner, temps, tag)
    out = VBs(sw)
    for t in temps:
        out[t], out.why[t] = settled("%s%s %d C" % (tag + " " if tag else "", corner, t), sw[t], conv)
    return out


# ------------------------------------------------------------------ storage cells under a supply waveform
def seq_deck(nets, corner, temps, waves, tstop, tstep, cells=("jw_pdlat_1", "jw_pdff_1"), clkbuf=False, extra="", tmax=None):
    """one deck: for every supply waveform w and data d an own supply VDD_w and copies of the
    cells; the bit is written at VDD_NOM (GATE pulse / CLK rising edge) before the waveform starts
    at 300 ns; afterwards GATE = CLK = 0.  Inputs are rail-referenced to their own supply."""
    L, outs, probes = [], [], []
    for wi, w in enumerate(waves):
        v = "V%d" % wi
        L.append("vs%d %s 0 %s" % (wi, v, w))
        L.append("bg%d G%d 0 v=v(gw)*v(%s)" % (wi, wi, v))
        L.append("bk%d K%d 0 v=v(kw)*v(%s)" % (wi, wi, v))
        for dv in (0, 1):
            L.append("bd%d_%d D%d_%d 0 v=%d*v(%s)" % (wi, dv, wi, dv, dv, v))
            for c in cells:
                n = "%s_%d_%d" % ("L" if c == "jw_pdlat_1" else "F", wi, dv)
                ck = "GATE" if c == "jw_pdlat_1" else "CLK"
                L.append(nets.inst(c, n, {"D": "D%d_%d" % (wi, dv), ck: ("G%d" if ck == "GATE" else "K%d") % wi,
                                         "Q": "Q" + n, "Q_N": "QN" + n, "VDD": v, "VSS": "0"}))
                probes += ["v(Q%s)" % n, "v(QN%s)" % n]
        if clkbuf:
            L.append(nets.inst("jw_pclkbuf_1", "C_%d" % wi, {"A": v, "X": "X%d" % wi, "VDD": v, "VSS": "0"}))
            L.append("cx%d X%d 0 5f" % (wi, wi))
            probes.append("v(X%d)" % wi)
        probes.append("v(%s)" % v)
    ctl = ["foreach t %s" % " ".join(str(t) for t in temps), "  option temp=$t",
           "  tran %s %s 0 %s" % (tstep, tstop, tmax or tstep), "  wrdata {DIR}/tr_{$t}.dat %s" % " ".join(probes), "end"]
    deck = "* storage cells under supply waveforms\n%s\nvgw gw 0 pwl(0 0 50n 0 51n 1 150n 1 151n 0)\n" \
           "vkw kw 0 pwl(0 0 100n 0 101n 1 200n 1 201n 0)\n%s\n%s\n.control\n%s\n.endc\n.end\n" % (
               header(corner, nets, list(cells) + (["jw_pclkbuf_1"] if clkbuf else [])), "\n".join(L), extra, "\n".join(ctl))
    return deck, probes, ["tr_%d.dat" % t for t in temps]


class Waves(dict):
    """Probe name -> samples; names compare case-insensitively, as ngspice's do."""

    def __getitem__(self, name):
        return dict.__getitem__(self, name.lower())


def unpack(d, probes):
    x = d[:, 0]
    return x, Waves({p[2:-1].lower(): d[:, 2 * i + 1] for i, p in enumerate(probes)})


# ------------------------------------------------------------------ verdicts on measured values
# Pure functions: measured numbers in, verdict out.  The benches below call them on what they
# measured, tests/tamper/test_tamper_gates.py on made-up values just inside and just past each
# limit (tests/cases/tamper_gates.txt), so both exercise the same comparisons.
def holds(dv, q, qn, vdd):
    """Q and Q_N hold the bit dv at supply vdd (function_low / function_high of VDD, section 6)"""
    return (q > HI * vdd and qn < LO * vdd) if dv else (q < LO * vdd and qn > HI * vdd)


def destroyed(q, qn, vdd):
    """the forbidden state Q = Q_N = 1 at supply vdd"""
    return q > HI * vdd and qn > HI * vdd


def spread_verdict(vbs):
    """the threshold spread on {(corner, T): VB}: [(term, why)], each naming its point.  Terms:
    vb_points (the number of points; a point of CORNERS x TEMPS missing, or one too many) and
    window (VB strictly between vb_min and vb_max; nan, no threshold, fails)"""
    out = []
    want = [(c, t) for c in CORNERS for t in TEMPS]
    if len(vbs) != VB_POINTS or set(vbs) != set(want):
        out.append(("vb_points", "%d points where vb_points is %d%s%s" % (
            len(vbs), VB_POINTS, "".join("; no VB at %s %d C" % ct for ct in want if ct not in vbs),
            "".join("; %s %d C is no point of the spread" % ct for ct in vbs if ct not in want))))
    for (c, t), vb in vbs.items():
        if not VB_MIN < vb:
            out.append(("window", "%s %d C: VB %.3f V not above vb_min %g V" % (c, t, vb, VB_MIN)))
        elif not vb < VB_MAX:
            out.append(("window", "%s %d C: VB %.3f V not below vb_max %g V" % (c, t, vb, VB_MAX)))
    return out


def hold_verdict(finals):
    """retention at HOLD_LEVELS[0] (vb_max) and destruction at HOLD_LEVELS[1] (vb_min) from the
    final levels {(cell: "latch" / "flop", corner, T, level index, D): (Q, Q_N, VDD)}: the cases
    that fail, each named, in the order of finals"""
    bad = []
    for (k, c, t, wi, dv), (q, qn, vdd) in finals.items():
        ok = holds(dv, q, qn, vdd) if wi == 0 else destroyed(q, qn, vdd)
        if not ok:
            bad.append("%s %s %dC D=%d VDD=%.2f: Q=%.2f Q_N=%.2f" % (k, c, t, dv, HOLD_LEVELS[wi], q, qn))
    return bad


def mc_tally(finals):
    """the Monte Carlo finals [(VDD level, instance, D, Q, Q_N)]: ({level: [total, ok, flipped,
    other]}, the instances not ok [(level, instance, D, Q, Q_N)]); ok is destroyed at
    montecarlo_destroy_vdd, holding D at montecarlo_retain_vdd (levels of that VDD)"""
    st = {V_DESTROY: [0, 0, 0, 0], V_RETAIN: [0, 0, 0, 0]}
    bad = []
    for V, name, dv, q, qn in finals:
        s = st[V]
        s[0] += 1
        if destroyed(q, qn, V) if V == V_DESTROY else holds(dv, q, qn, V):
            s[1] += 1
            continue
        bad.append((V, name, dv, q, qn))
        if (q > qn) != bool(dv):
            s[2] += 1
        else:
            s[3] += 1
    return st, bad


def mc_verdict(st, bad):
    """the Monte Carlo pass on mc_tally's tallies: [(term, why)], each naming the level and the
    instances.  Terms: montecarlo_instances (at least that many per level), destroy and retain
    (montecarlo_pass percent of them ok)"""
    out = []
    short = ["%d at %g V" % (s[0], V) for V, s in st.items() if s[0] < MC_N]
    if short:
        out.append(("montecarlo_instances", "%s where montecarlo_instances is %d" % ("; ".join(short), MC_N)))
    for term, V in (("destroy", V_DESTROY), ("retain", V_RETAIN)):
        s = st[V]
        if not s[0] or not 100.0 * s[1] / s[0] >= MC_PASS:
            out.append((term, "%s at %g V: %d of %d (%s)" % (
                "destroyed" if term == "destroy" else "retained", V, s[1], s[0],
                "; ".join("instance %s D=%d Q=%.3f Q_N=%.3f" % (n, dv, q, qn)
                          for lv, n, dv, q, qn in bad if lv == V) or "no instance")))
    return out


def iddq_current_ok(i):
    """a holding current below holding_current_max"""
    return i < IDDQ_MAX


def iddq_verdict(holding, vdd):
    """the storage cells' static current at supply vdd, {(cell, D): (I, Q, Q_N)}: {(cell, D):
    why} of the bits that fail (current not below holding_current_max, or not holding D)"""
    out = {}
    for (cell, dv), (i, q, qn) in holding.items():
        why = []
        if not iddq_current_ok(i):
            why.append("%.3f uA not below %g uA" % (1e6 * i, 1e6 * IDDQ_MAX))
        if not holds(dv, q, qn, vdd):
            why.append("Q=%.3f Q_N=%.3f not holding %d at %g V" % (q, qn, dv, vdd))
        if why:
            out[(cell, dv)] = "; ".join(why)
    return out


# ------------------------------------------------------------------ tests
# retention just above the VB window, destruction just below it (section 7: VB must lie between
# vb_min and vb_max, a key bit keeps its data above VB and destroys itself below)
HOLD_LEVELS = (VB_MAX, VB_MIN)


def hold_deck(nets, corner, temp):
    """latch and flop, both data, VDD from VDD_NOM to each of HOLD_LEVELS: (deck, probes, outs).
    One session per corner x temperature; max step 20 ns: the states are static, edges are pwl
    breakpoints (was 2 ns: 10x slower)"""
    waves = ["pwl(0 %g 300n %g 1.3u %g)" % (VDD_NOM, VDD_NOM, lv) for lv in HOLD_LEVELS]
    return seq_deck(nets, corner, [temp], waves, "3.3u", "2n", tmax="20n")


def t_threshold_spread(a, nets):
    log("threshold-spread: VB on extracted jw_pnornand_1 + retention/destruction on extracted latch/flop")
    vbs = dict(zip(CORNERS, pool(lambda c: vb_corner(nets, c), CORNERS, a.jobs)))
    def hold(ct):
        c, t = ct
        deck, probes, outs = hold_deck(nets, c, t)
        return ngspice(deck, "hold_%s_%d" % (c, t), outs, op_temp=t), probes, op_check(deck, "hold_%s_%d" % (c, t), t)
    cts = [(c, t) for c in CORNERS for t in TEMPS]
    hold_runs = dict(zip(cts, pool(hold, cts, a.jobs)))
    for (c, t), (_, _, (diff, node)) in hold_runs.items():
        op_agreed("the %s %d C deck" % (c, t), diff, node)
    op_worst = max(d for _, _, d in hold_runs.values())
    allv = [vbs[c][t] for c in CORNERS for t in TEMPS]
    finals = {}
    for c in CORNERS:
        for t in TEMPS:
            r, probes, _ = hold_runs[(c, t)]
            x, v = unpack(r["tr_%d.dat" % t], probes)
            for wi, vt in enumerate(HOLD_LEVELS):
                for dv in (0, 1):
                    for k in ("L", "F"):
                        n = "%s_%d_%d" % (k, wi, dv)
                        finals[("latch" if k == "L" else "flop", c, t, wi, dv)] = (
                            v["q" + n][-1], v["qn" + n][-1], v["v%d" % wi][-1])
    bad = hold_verdict(finals)
    lo, hi = min(allv), max(allv)
    npts, ncases = len(allv), len(allv) * 8
    md = ["# Brown-out threshold spread (`make threshold-spread`)", "",
          "VB = highest VDD at which Y of the **extracted** jw_pnornand_1 (A=1, B=0) is at or above VDD/2,",
          "from a DC sweep of VDD upward (%g..%g V, %g mV steps, interpolated); kit cornerMOShv.lib, options"
          % (VB_RANGE[0], VB_RANGE[1], 1e3 * VB_STEP),
          "`%s` (gmin = tamper_gmin, no other leak)." % OPTIONS,
          "Corners: every row of the corner table, built or planned, at each of tamper_temperatures (%s)."
          % _cite("tamper_temperatures"), "",
          "| corner | %s |" % " | ".join("%d C" % t for t in TEMPS), "|---|%s" % ("---|" * len(TEMPS))]
    for c in CORNERS:
        md.append("| %s | %s |" % (c, " | ".join("%.3f" % vbs[c][t] for t in TEMPS)))
    md += ["", "min %.3f V, max %.3f V, spread %.3f V over %d points; margins: %.0f mV above vb_min = %g V,"
           " %.0f mV below vb_max = %g V (%s)." % (lo, hi, hi - lo, npts, 1e3 * (lo - VB_MIN), VB_MIN,
                                                  1e3 * (VB_MAX - hi), VB_MAX, _cite("vb_min")), "",
           "Settling (%s): each point is also swept downward (%g..%g V), and both ways again bare, with"
           % (_cite("vb_resolution"), VB_RANGE[1], VB_RANGE[2]),
           "no option but gmin %g S (every other at ngspice's default); the four VB must agree within" % GMIN_CHECK,
           "vb_resolution = %g mV.  Largest difference of the four [mV]:" % (1e3 * VB_RES), "",
           "| spread [mV] | %s |" % " | ".join("%d C" % t for t in TEMPS), "|---|%s" % ("---|" * len(TEMPS))]
    for c in CORNERS:
        md.append("| %s | %s |" % (c, " | ".join("%.2f" % (1e3 * (max(vbs[c].sweeps[t].values()) - min(vbs[c].sweeps[t].values())))
                                                  for t in TEMPS)))
    unsettled = [(c, t) for c in CORNERS for t in TEMPS if vbs[c].why[t]]
    md += ["", "**%s**" % ("all %d points settled" % npts if not unsettled else "not settled: " + ", ".join(
               "%s %d C" % ct for ct in unsettled)), "",
           "Retention (VDD ramped %g -> %g V in 1 us, held 2 us) and destruction (-> %g V: Q = Q_N = 1)"
           % (VDD_NOM, VB_MAX, VB_MIN),
           "of the extracted jw_pdlat_1 and jw_pdff_1, both data values, GATE/CLK = 0, at all %d points: " % npts
           + ("**all %d cases pass**." % ncases if not bad else "**%d of %d fail**: %s" % (len(bad), ncases, "; ".join(bad))),
           "", "Each of these decks starts from its operating point, solved without a shunt from the operating point",
           "with a %g TOhm shunt on every node; solved from a second guess (a %g GOhm shunt) it differs by at most"
           % (OP_GUESS_SHUNTS[0] / 1e12, OP_GUESS_SHUNTS[1] / 1e9),
           "%.3f mV at any node of any of the %d decks (%s, tamper_op_agree %g mV, %s)." % (
               1e3 * op_worst[0], npts, op_worst[1], 1e3 * OP_AGREE, _cite("tamper_op_agree"))]
    open(os.path.join(ROOT, "reports", "threshold_spread.md"), "w").write("\n".join(md) + "\n")
    print("\n".join(md[next(i for i, l in enumerate(md) if l.startswith("| corner |")):-3]))
    for b in bad:
        print("   ", b)
    spread = spread_verdict({(c, t): vbs[c][t] for c in CORNERS for t in TEMPS})
    count = [why for term, why in spread if term == "vb_points"]
    window = [why for term, why in spread if term == "window"]
    check(not count, "%d corner x temperature points, vb_points = %d (%s)%s" % (
        npts, VB_POINTS, _cite("vb_points"), "".join(": " + w for w in count)))
    check(not window, "VB in (%g, %g) V at every corner/T (%s): %.3f..%.3f%s" % (
        VB_MIN, VB_MAX, _cite("vb_min"), lo, hi, "".join("; " + w for w in window)))
    check(not bad, "retention at %g V and destruction at %g V, latch+flop, %d points x 2 data" % (VB_MAX, VB_MIN, npts))
    json.dump({"%s/%d" % (c, t): vbs[c][t] for c in CORNERS for t in TEMPS},
              open(os.path.join(BUILD, "vb.json"), "w"), indent=1)
    return vbs


# The two supply waves of section 7, from VDD_NOM after the bit is written (300 ns):
#   ramp: down to dip_level over ramp_time, RAMP_HOLD there, back over ramp_time;
#   dip:  down to dip_level in DIP_EDGE, dip_width there, back in DIP_EDGE.
# Each is followed by a tail in which the cell recovers.  (wave, tstop, max step): max steps
# 20 ns on the ramp (77 mV/us), 0.25 ns on the dip (3 ns edges; the pwl corners are
# breakpoints anyway).  Checked against 5 ns / 0.05 ns: reaction times agree within 0.3 ns
# (dip) and 10 ns (ramp, reactions of 1.4..3 us), final states equal.
WAVE_START = 300e-9
RAMP_HOLD, RAMP_TAIL = 5e-6, 4.7e-6
DIP_EDGE, DIP_TAIL = 3e-9, 394e-9


def _t(x):
    """a time for a pwl: ns below 1 us, else us, at most 6 significant digits"""
    return "%gn" % round(x * 1e9, 6) if x < 1e-6 else "%gu" % round(x * 1e6, 6)


def _pwl(points):
    return "pwl(0 %g %s)" % (VDD_NOM, " ".join("%s %g" % (_t(t), v) for t, v in points))


def brownout_waves():
    t0 = WAVE_START
    r1, r2, r3 = t0 + RAMP_TIME, t0 + RAMP_TIME + RAMP_HOLD, t0 + 2 * RAMP_TIME + RAMP_HOLD
    d1, d2, d3 = t0 + DIP_EDGE, t0 + DIP_EDGE + DIP_WIDTH, t0 + 2 * DIP_EDGE + DIP_WIDTH
    ramp = _pwl([(t0, VDD_NOM), (r1, DIP_LEVEL), (r2, DIP_LEVEL), (r3, VDD_NOM)])
    dip = _pwl([(t0, VDD_NOM), (d1, DIP_LEVEL), (d2, DIP_LEVEL), (d3, VDD_NOM)])
    return {"ramp": (ramp, _t(r3 + RAMP_TAIL), "20n"), "dip": (dip, _t(d3 + DIP_TAIL), "0.25n")}


BROWNOUT_WAVES = brownout_waves()
STORAGE = (("L", "jw_pdlat_1"), ("F", "jw_pdff_1"))


def brownout_bench(nets, corner, wave, temp, cells, clkbuf):
    """one session: the storage cells (both data values) and/or the clock buffer under a wave"""
    w = BROWNOUT_WAVES[wave]
    deck, probes, outs = seq_deck(nets, corner, [temp], [w[0]], w[1], w[2], cells=cells, clkbuf=clkbuf)
    tag = "brownout_%s_%s_%d" % (wave, corner, temp) + ("" if clkbuf and len(cells) == 2 else "_" + "_".join(
        list(cells) + (["jw_pclkbuf_1"] if clkbuf else [])))
    return ngspice(deck, tag, outs, op_temp=temp), probes


def brownout_judge(x, v, w, c, t, vb, cells, clkbuf):
    """the brown-out assertions on one bench's waves (check() each); returns the report rows"""
    rows = []
    vdd = v["v0"]
    tc = cross(x, vdd, vb, True)
    tup = cross(x, vdd, vb, False, start=tc)
    for k, cell in STORAGE:
        if cell not in cells:
            continue
        for dv in (0, 1):
            n = "%s_0_%d" % (k, dv)
            q, qn = v["q" + n], v["qn" + n]
            both = (x >= tc) & (q > HI * vdd) & (qn > HI * vdd)
            tr = (x[both][0] - tc) if both.any() else None
            okd = tr is not None and tr < (REACT_MAX if w == "dip" else REACT_RAMP)
            pre = (x > 250e-9) & (x < tc) & (vdd >= V_NO_REACT)
            okpre = (q[pre] > HI * vdd[pre]).all() if dv else (q[pre] < LO * vdd[pre]).all()
            # after recovery: fixed value Q=0, Q_N=1 whatever the old data (recovery_state)
            qf, qnf, vf = q[-1], qn[-1], vdd[-1]
            okrec = holds(RECOVERY, qf, qnf, vf)
            rows.append((w, cell, c, t, dv, vb, tr, okd and okpre and okrec,
                         REC_TEXT if okrec else "Q=%.1f Q_N=%.1f (**not** Q=%d)" % (qf, qnf, RECOVERY)))
            check(okpre and okd, "%s %s %s %dC D=%d: data kept above VB, Q=Q_N=1 %s%s" % (
                w, cell, c, t, dv, "after %.1f ns" % (tr * 1e9) if tr is not None else "NEVER",
                "" if okpre else " (FALSE TRIGGER: data lost while VDD >= %g V)" % V_NO_REACT))
            check(okrec, "%s %s %s %dC D=%d: recovers to %s (got Q=%.2f Q_N=%.2f)" % (
                w, cell, c, t, dv, REC_TEXT, qf, qnf))
    if not clkbuf:
        return rows
    X = v["x0"]
    # clock buffer: A = 1 throughout.  It has its own threshold, which may sit a few mV above
    # the gate's VB: then X falls just before VDD crosses VB (negative reaction), which is
    # fine as long as it does not trigger while VDD >= no_reaction_vdd (3.0 V).  Search the
    # falling edge from the moment VDD leaves that range.
    t30 = cross(x, vdd, V_NO_REACT, True)
    oper = (x > 250e-9) & (x < t30)
    okop = bool((X[oper] > HI * vdd[oper]).all())
    # reaction: X below 0.1 VDD (the same level the hold check uses; it was 0.33 V absolute,
    # i.e. 12 % of VDD near VB, so the hold check failed at its own first sample); the
    # hold check (X < 0.1 VDD) runs from that moment until VDD is back above VB (the DC VB
    # of the gate, on the rising side too), and X must be < 0.1 of dip_level + 50 mV while VDD
    # is at or below that level after it.
    tx = cross(x, X / np.maximum(vdd, 1e-3), LO, True, start=t30)
    held = (x >= (tx if tx is not None else x[-1])) & (x <= (tup or x[-1])) & (vdd < vb)
    xmax = float((X[held] / vdd[held]).max()) if held.any() else 1.0
    rx = (tx - tc) if tx is not None else None
    lim = REACT_MAX         # the clock must stop within 100 ns on a dip and on a ramp alike
    low_level = DIP_LEVEL + 0.05
    low = vdd <= low_level
    oklow = tx is not None and low.any() and (X[low & (x >= tx)] < LO * low_level).all()
    # the buffer's own dynamic thresholds: VDD where X goes below / comes back above 0.1 VDD
    txr = cross(x, X / np.maximum(vdd, 1e-3), LO, False, start=tx) if tx is not None else None
    vxf = float(np.interp(tx, x, vdd)) if tx is not None else float("nan")
    vxr = float(np.interp(txr, x, vdd)) if txr is not None else float("nan")
    okx = okop and rx is not None and rx < lim and xmax < LO and oklow
    rows.append((w, "jw_pclkbuf_1", c, t, 1, vb, rx, okx, "X<=%.2f VDD below VB; X=0 for VDD %.3f (fall) .. %.3f (rise)" % (xmax, vxf, vxr)))
    check(okx, "%s jw_pclkbuf_1 %s %dC A=1: X passes A for VDD >= %g V%s, held at 0 below VB=%.3f (reaction %s, "
          "max X/VDD %.2f; X=0 from VDD %.3f falling to %.3f rising)" % (
        w, c, t, V_NO_REACT, "" if okop else " (FALSE TRIGGER)", vb, "%.1f ns" % (rx * 1e9) if rx is not None else "none",
        xmax, vxf, vxr))
    return rows


def t_brownout(a, nets):
    corners = list(dict.fromkeys([TYP[0], SLOW_MODEL]))      # the typ and slow rows' models
    log("brownout: extracted latch/flop/clock buffer, %s, ramp + dip" % " + ".join(corners))
    vbs = dict(zip(corners, pool(lambda c: vb_corner(nets, c), corners, a.jobs)))
    # one session per corner x wave x temperature (12), ramps first (the longest ones)
    jobs = [(c, w, t) for w in ("ramp", "dip") for c in corners for t in TEMPS]
    cells = tuple(c for _, c in STORAGE)
    res = dict(zip(jobs, pool(lambda cwt: brownout_bench(nets, *cwt, cells, True), jobs, a.jobs)))
    rows, plots = [], []
    for (c, w, t), (r, probes) in res.items():
        x, v = unpack(r["tr_%d.dat" % t], probes)
        rows += brownout_judge(x, v, w, c, t, vbs[c][t], cells, True)
        if a.plots:
            plots.append((w, c, t, x, v))
    slope = (VDD_NOM - DIP_LEVEL) / RAMP_TIME          # V/s
    md = ["# Brown-out benches (`make brownout`)", "",
          "Extracted (Magic R+C) jw_pdlat_1, jw_pdff_1, jw_pclkbuf_1 at %s, each at %s C (%s); data written"
          % (" and ".join(corners), ", ".join(str(t) for t in TEMPS), _cite("tamper_temperatures")),
          "at %g V, then GATE = CLK = 0 (clock buffer: A = 1).  Waves (%s): ramp: %g -> %g V in %g us, %g us at"
          % (VDD_NOM, _cite("ramp_time"), VDD_NOM, DIP_LEVEL, RAMP_TIME * 1e6, RAMP_HOLD * 1e6),
          "%g V, back to %g V in %g us.  dip: %g -> %g V in %g ns, %g ns at %g V, %g ns back.  Reaction = time from"
          % (DIP_LEVEL, VDD_NOM, RAMP_TIME * 1e6, VDD_NOM, DIP_LEVEL, DIP_EDGE * 1e9, DIP_WIDTH * 1e9, DIP_LEVEL,
             DIP_EDGE * 1e9),
          "VDD crossing VB (extracted jw_pnornand_1 at the same corner/T) to Q and Q_N both > %g VDD" % HI,
          "(clock buffer: X < %g VDD; negative = X fell slightly before VDD reached the gate's VB, the" % LO,
          "buffer's own threshold being a few mV higher; X must still pass A = 1 for VDD >= %g V)." % V_NO_REACT,
          "'after' = state at the end, after VDD is back at %g V (required: Q = %d, Q_N = %d whatever D was)."
          % (VDD_NOM, RECOVERY, 1 - RECOVERY),
          "Limits (%s): dip %g ns (aim %g ns at %s); ramp: latch/flop %g us (= %.0f mV of the %.0f mV/us ramp), "
          "clock buffer %g ns; no reaction at VDD >= %g V." % (
              _cite("dip_reaction_max"), REACT_MAX * 1e9, REACT_AIM * 1e9, SLOW_MODEL, REACT_RAMP * 1e6,
              1e3 * REACT_RAMP * slope, 1e-3 * slope, REACT_MAX * 1e9, V_NO_REACT),
          "Max time step 0.25 ns (dip) / 20 ns (ramp).", "",
          "| wave | cell | corner | T | D | VB [V] | reaction [ns] | pass | after |", "|---|---|---|---|---|---|---|---|---|"]
    for (w, cell, c, t, dv, vb, tr, ok, rec) in sorted(rows, key=lambda r: (r[0], r[1], r[2], r[3], r[4])):
        md.append("| %s | %s | %s | %d | %s | %.3f | %s | %s | %s |" % (
            w, cell, c, t, dv if cell != "jw_pclkbuf_1" else "A=1", vb, "%.1f" % (tr * 1e9) if tr is not None else "-",
            "yes" if ok else "**NO**", rec))
    ss = [r[6] for r in rows if r[0] == "dip" and r[2] == SLOW_MODEL and r[1] != "jw_pclkbuf_1" and r[6] is not None]
    md += ["", "Worst dip reaction at %s (latch/flop): %.1f ns (aim %g ns)." % (
               SLOW_MODEL, max(ss) * 1e9 if ss else float("nan"), REACT_AIM * 1e9),
           "", "pass = data kept above VB, forbidden state reached within the limit, recovery to %s" % REC_TEXT,
           "(clock buffer: no false trigger at VDD >= %g V, reaction within the limit, X < %g VDD until VDD is" % (
               V_NO_REACT, LO),
           "back above VB).  **%d of %d rows fail.**" % (sum(1 for r in rows if not r[7]), len(rows))]
    open(os.path.join(ROOT, "reports", "brownout.md"), "w").write("\n".join(md) + "\n")
    if plots:
        plot(plots)


def plot(plots):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = os.path.join(BUILD, "plots")
    os.makedirs(d, exist_ok=True)
    for (w, c, t, x, v) in plots:
        f, ax = plt.subplots(4, 1, sharex=True, figsize=(9, 8))
        for i, (k, lab) in enumerate((("L_0_0", "latch D=0"), ("L_0_1", "latch D=1"), ("F_0_1", "flop D=1"))):
            ax[i].plot(x * 1e6, v["v0"], "k:", label="VDD")
            ax[i].plot(x * 1e6, v["q" + k], label="Q")
            ax[i].plot(x * 1e6, v["qn" + k], "--", label="Q_N")
            ax[i].set_title(lab, fontsize=8)
            ax[i].legend(fontsize=7)
        ax[3].plot(x * 1e6, v["v0"], "k:", x * 1e6, v["x0"])
        ax[3].set_title("clock buffer A=1: X", fontsize=8)
        ax[3].set_xlabel("us")
        f.savefig(os.path.join(d, "%s_%s_%d.png" % (w, c, t)), dpi=90)
        plt.close(f)
    log("plots in", d)


IDDQ_DECK = """* iddq: {CELL} holding D={DV}, {VDD} V {MODEL} {TEMP} C
{HDR}
vdd VDD 0 {VDD}
bd D 0 v={DV}*v(VDD)
vkw kw 0 {KW}
bk CK 0 v=v(kw)*v(VDD)
{X}
.control
option temp={TEMP}
tran 2n 3u 0 20n
wrdata {DIR}/i.dat i(vdd) v(Q) v(QN)
.endc
.end
"""

COMB_IDDQ_DECK = """* iddq of the stateless cells, one supply per input combination, {VDD} V {MODEL} {TEMP} C
{HDR}
{X}
.control
option temp={TEMP}
op
print {P}
wrdata {DIR}/op.dat {P}
.endc
.end
"""


def t_iddq(a, nets):
    """static supply current at the typ corner (model, VDD, temperature of the specification's
    typ row), extracted netlists: the storage cells holding 0 and 1 (data written by a GATE/CLK
    pulse, current averaged over 2.5..3 us), and the stateless gates at every input combination
    (operating point)."""
    model, vdd, temp = TYP
    jobs = [(cell, dv) for cell in ("jw_pdlat_1", "jw_pdff_1") for dv in (0, 1)]

    def one(j):
        cell, dv = j
        ck = "GATE" if cell == "jw_pdlat_1" else "CLK"
        X = nets.inst(cell, "d", {"D": "D", ck: "CK", "Q": "Q", "Q_N": "QN", "VDD": "VDD", "VSS": "0"})
        deck = IDDQ_DECK.format(CELL=cell, DV=dv, HDR=header(model, nets, [cell]), X=X, DIR="{DIR}",
                                VDD="%g" % vdd, MODEL=model, TEMP=temp,
                                KW="pwl(0 0 50n 0 51n 1 150n 1 151n 0)" if ck == "GATE" else "pwl(0 0 100n 0 101n 1 200n 1 201n 0)")
        return ngspice(deck, "iddq_%s_%d" % (cell, dv), ["i.dat"], op_temp=temp)["i.dat"]
    L, P, combos = [], [], []
    for cell, pins in (("jw_pnornand_1", ("A", "B")), ("jw_pclkbuf_1", ("A",))):
        for k in range(2 ** len(pins)):
            bits = [(k >> (len(pins) - 1 - j)) & 1 for j in range(len(pins))]
            n = "%s_%d" % ("nn" if cell == "jw_pnornand_1" else "cb", k)
            L.append("v%s s%s 0 %g" % (n, n, vdd))
            conn = {"VDD": "s" + n, "VSS": "0", "Y": "y" + n, "X": "y" + n}
            conn.update({p: ("s" + n if b else "0") for p, b in zip(pins, bits)})
            L.append(nets.inst(cell, n, conn))
            P.append("i(v%s)" % n)
            combos.append((cell, " ".join("%s=%d" % (p, b) for p, b in zip(pins, bits))))
    cdeck = COMB_IDDQ_DECK.format(HDR=header(model, nets, ["jw_pnornand_1", "jw_pclkbuf_1"]), X="\n".join(L),
                                  P=" ".join(P), DIR="{DIR}", VDD="%g" % vdd, MODEL=model, TEMP=temp)
    out = pool(lambda j: one(j) if j else ngspice(cdeck, "iddq_comb", ["op.dat"], op_temp=temp)["op.dat"], jobs + [None], a.jobs)
    res, rows, holding = {}, [], {}
    for (cell, dv), d in zip(jobs, out[:-1]):
        m = d[:, 0] > 2.5e-6
        holding[(cell, dv)] = (-float(np.mean(d[m, 1])), d[-1, 3], d[-1, 5])
    failing = iddq_verdict(holding, vdd)
    for (cell, dv), (i, q, qn) in holding.items():
        res["%s D=%d" % (cell, dv)] = i
        rows.append((cell, "holding %d (Q=%.2f Q_N=%.2f)" % (dv, q, qn), i))
        check((cell, dv) not in failing, "static current %s holding %d, %g V %s %d C (extracted): %.3f uA (limit %g uA, %s)%s" % (
            cell, dv, vdd, model, temp, i * 1e6, IDDQ_MAX * 1e6, _cite("holding_current_max"),
            ": " + failing[(cell, dv)] if (cell, dv) in failing else ""))
    op = np.atleast_2d(out[-1])[0]
    for k, (cell, lab) in enumerate(combos):
        i = -float(op[2 * k + 1])
        res["%s %s" % (cell, lab)] = i
        rows.append((cell, lab, i))
    json.dump(res, open(os.path.join(BUILD, "iddq.json"), "w"), indent=1)
    md = ["# Static supply current (`make tamper-iddq`)", "",
          "Magic R+C extracted netlists, typ corner (%s): %g V, %s, %d C.  Storage cells: bit written by a"
          % (_cite("function_corners"), vdd, model, temp),
          "GATE / CLK pulse, then GATE = CLK = 0, current averaged over 2.5..3 us.  Stateless cells: operating",
          "point at every input combination.  Requirement (%s): holding latch/flop < %g uA per bit, aim %g uA."
          % (_cite("holding_current_max"), IDDQ_MAX * 1e6, IDDQ_AIM * 1e6), "",
          "| cell | state | I(VDD) [uA] |", "|---|---|---|"]
    md += ["| %s | %s | %.3f |" % (c, s_, 1e6 * i) for c, s_, i in rows]
    hold = [i for c, s_, i in rows if s_.startswith("holding")]
    md += ["", "Worst holding current: %.3f uA per bit (limit %g uA: %s; aim %g uA: %s; %s)." % (
        1e6 * max(hold), IDDQ_MAX * 1e6, "met" if iddq_current_ok(max(hold)) else "**NOT met**", IDDQ_AIM * 1e6,
        "met" if max(hold) < IDDQ_AIM else "not met", _cite("holding_current_max"))]
    open(os.path.join(ROOT, "reports", "tamper_iddq.md"), "w").write("\n".join(md) + "\n")
    print("\n".join(md[6:]))
    return res


MC_DECK = """* Monte Carlo (kit mismatch models): {N} extracted latches, D alternating, supply {V}
.lib {MODELS}/cornerMOShv.lib {MODEL}_mismatch
{NET}
{OPTIONS} seed={SEED}
vdd VDD 0 pwl(0 {VDD} 300n {VDD} {TR} {V})
vgw gw 0 pwl(0 0 50n 0 51n 1 150n 1 151n 0)
bg G 0 v=v(gw)*v(VDD)
bd1 D1 0 v=v(VDD)
{X}
.control
option temp={TEMP}
tran 2n {TSTOP} 0 {TMAX}
wrdata {DIR}/mc.dat {P}
.endc
.end
"""


MC_TR, MC_TSTOP = "0.8u", "1.8u"   # supply ramps from the typ VDD to the level in 0.5 us, held 1 us

MCVB_DECK = """* Monte Carlo VB spread: {N} extracted jw_pnornand_1 (A=1, B=0), own mismatch each
.lib {MODELS}/cornerMOShv.lib {MODEL}_mismatch
{NET}
{OPTIONS} seed={SEED}
vdd VDD 0 {VDD}
{X}
.control
{CONTROL}
.endc
.end
"""


def mc_vb(a, nets, n=25, seeds=(2000, 2001)):
    """VB of n mismatch copies of the extracted gate per seed: proves that every instance
    (and every seed) draws its own device mismatch, and gives the VB sigma."""
    net = nets.get("jw_pnornand_1")[0]
    X = [nets.inst("jw_pnornand_1", "v%d" % i, dict(A="VDD", B="0", Y="y%d" % i, VDD="VDD", VSS="0")) for i in range(n)]
    P = " ".join("v(y%d)" % i for i in range(n))
    t = TYP[2]

    def seed(sd):
        # one deck per option set; a seed draws the same mismatch whatever the options
        decks = {o: MCVB_DECK.format(N=n, MODELS=MODELS, NET=net, SEED=sd, X="\n".join(X), OPTIONS=line,
                                     MODEL=TYP[0], VDD="%g" % TYP[1], CONTROL=vb_control([t], o, P))
                 for o, line in VB_OPTIONS.items()}
        runs, conv = vb_runs(decks, "mcvb_%d" % sd, [t], copies=n)
        return [settled("Monte Carlo seed %d copy %d" % (sd, i), runs[t][i], conv)[0] for i in range(n)]
    return pool(seed, seeds, a.jobs)


def t_montecarlo(a, nets):
    N = a.mc_per_deck
    nd = (a.mc + N - 1) // N
    net = nets.get("jw_pdlat_1")[0]
    jobs = []
    for V in (V_DESTROY, V_RETAIN):
        for k in range(nd):
            X, P = [], []
            for i in range(N):
                dv = i % 2
                X.append(nets.inst("jw_pdlat_1", "m%d" % i, {"D": "D1" if dv else "0", "GATE": "G", "Q": "q%d" % i,
                                                               "Q_N": "qn%d" % i, "VDD": "VDD", "VSS": "0"}))
                P += ["v(q%d)" % i, "v(qn%d)" % i]
            deck = MC_DECK.format(N=N, V=V, MODELS=MODELS, NET=net, SEED=1000 + k, X="\n".join(X), OPTIONS=OPTIONS,
                                  P=" ".join(P), DIR="{DIR}", TMAX=a.mc_tmax, TR=MC_TR, TSTOP=MC_TSTOP,
                                  MODEL=TYP[0], VDD="%g" % TYP[1], TEMP=TYP[2])
            jobs.append((V, k, deck))
    log("montecarlo: %d decks x %d latches (%s_mismatch, %d C)" % (len(jobs), N, TYP[0], TYP[2]))
    vbs = mc_vb(a, nets)
    res = pool(lambda j: ngspice(j[2], "mc_%g_%d" % (j[0], j[1]), ["mc.dat"], op_temp=TYP[2])["mc.dat"], jobs, a.jobs)
    finals = []     # (level, instance: number (seed, name), D, Q, Q_N)
    for (V, k, _), d in zip(jobs, res):
        last = d[-1]
        for i in range(N):
            finals.append((V, "%d (seed %d m%d)" % (k * N + i, 1000 + k, i), i % 2,
                           last[2 * (2 * i) + 1], last[2 * (2 * i + 1) + 1]))
    st, mc_bad = mc_tally(finals)   # {level: [total, ok, flipped, other]}
    verdict = dict(mc_verdict(st, mc_bad))
    allvb = np.array([v for s_ in vbs for v in s_])
    mu, sg = float(np.nanmean(allvb)), float(np.nanstd(allvb, ddof=1))
    distinct = [len(set(np.round(s_, 4))) for s_ in vbs]
    same_across = sum(abs(x - y) < 1e-4 for x, y in zip(vbs[0], vbs[1]))
    d_, r_ = st[V_DESTROY], st[V_RETAIN]
    md = ["# Monte Carlo (`make montecarlo`)", "",
          "Kit mismatch models (`%s_mismatch` of cornerMOShv.lib: per-device delvto/factuo/dw/dl by" % TYP[0],
          "agauss) at the typ corner (%s): %d C, extracted (Magic R+C) jw_pdlat_1; %d independent latch"
          % (_cite("function_corners"), TYP[2], N),
          "instances per deck (each instance draws its own mismatch), %d decks (seeds 1000..) per supply level;" % nd,
          "D = 0/1 alternating, written at %g V, GATE = 0, VDD ramped to the level in 0.5 us and held 1 us" % TYP[1],
          "(max step %s).  The same seeds are used at both levels, so both rows are the same %d latch samples."
          % (a.mc_tmax, N * nd),
          "Pass (%s): at least %d instances, %g %% destroyed at %g V and %g %% retained at %g V."
          % (_cite("montecarlo_pass"), MC_N, MC_PASS, V_DESTROY, MC_PASS, V_RETAIN), "",
          "| VDD | points | destroyed (Q=Q_N=1) / retained | flipped | other |", "|---|---|---|---|---|",
          "| %.2f V | %d | %d destroyed (%.1f %%) | %d | %d |" % (V_DESTROY, d_[0], d_[1], 100.0 * d_[1] / d_[0], d_[2], d_[3]),
          "| %.2f V | %d | %d retained (%.1f %%) | %d | %d |" % (V_RETAIN, r_[0], r_[1], 100.0 * r_[1] / r_[0], r_[2], r_[3]),
          "", "Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch, Section V.D (Table IV): 91 % destruction at VDD/2 (45 nm, 200 points).", "",
          "Mismatch is really drawn per device and per instance: VB of %d extracted jw_pnornand_1 copies"
          % len(allvb), "(2 decks x %d, seeds %s, A=1 B=0, DC sweep, %s_mismatch %d C): mean %.3f V, sigma %.1f mV,"
          % (len(vbs[0]), "2000/2001", TYP[0], TYP[2], mu, 1e3 * sg),
          "min %.3f V, max %.3f V; distinct values per deck %s of %d; copies equal across the two seeds: %d."
          % (float(np.nanmin(allvb)), float(np.nanmax(allvb)), "/".join(map(str, distinct)), len(vbs[0]), same_across),
          "Worst-case margins at 3 sigma (%s %d C only): %.0f mV above %g V, %.0f mV below %g V."
          % (TYP[0], TYP[2], 1e3 * (mu - 3 * sg - V_DESTROY), V_DESTROY, 1e3 * (V_RETAIN - mu - 3 * sg), V_RETAIN)]
    open(os.path.join(ROOT, "reports", "montecarlo.md"), "w").write("\n".join(md) + "\n")
    print("\n".join(md[9:]))
    check(sg > 5e-3 and min(distinct) > len(vbs[0]) // 2 and same_across < len(vbs[0]) // 2,
          "mismatch varies between instances and seeds (VB sigma %.1f mV)" % (1e3 * sg))
    def why(term):
        return ": " + verdict[term] if term in verdict else ""
    check("montecarlo_instances" not in verdict, ">= %d Monte Carlo points per level (montecarlo_instances, %s): %d / %d%s"
          % (MC_N, _cite("montecarlo_instances"), d_[0], r_[0], why("montecarlo_instances")))
    check("destroy" not in verdict, "destruction at %g V >= %g %% (%s): %.1f %% (%d/%d)%s" % (
        V_DESTROY, MC_PASS, _cite("montecarlo_pass"), 100.0 * d_[1] / d_[0], d_[1], d_[0], why("destroy")))
    check("retain" not in verdict, "retention at %g V >= %g %% (%s): %.1f %% (%d/%d)%s" % (
        V_RETAIN, MC_PASS, _cite("montecarlo_pass"), 100.0 * r_[1] / r_[0], r_[1], r_[0], why("retain")))


def gating_netlist(w, n):
    """the extraction of jw_pnornand_1 with both gating devices w um per finger x n fingers:
    gating_variant.py of the hand-written cell -> jwgen -> Magic extraction, under
    build/vb_sweep/ (kept while the cell file and jwgen are the same)"""
    jwgen = os.path.join(ROOT, "gen", "target", "release", "jwgen")
    rules = os.path.join(ROOT, "tech", "sg13g2_hv.rules")
    d = os.path.join(ROOT, "build", "vb_sweep", "w%.2fx%d" % (w, n))
    os.makedirs(d, exist_ok=True)
    subprocess.run([sys.executable, os.path.join(HERE, "gating_variant.py"), "--cell", "jw_pnornand_1",
                    "--outdir", d, "--wg", str(w), "--ngf", str(n)], check=True, capture_output=True)
    cellf, cdl = os.path.join(d, "jw_pnornand_1.cell"), os.path.join(d, "jw_pnornand_1.cdl")
    key = hashlib.sha256(open(cellf, "rb").read() + open(jwgen, "rb").read()).hexdigest()
    stamp = os.path.join(d, "extract.key")
    spice = os.path.join(d, "ext", "jw_pnornand_1.spice")
    if not (os.path.exists(stamp) and open(stamp).read() == key and os.path.exists(spice)):
        subprocess.run([jwgen, "--rules", rules, "--gds-dir", os.path.join(d, "gds"), cellf], check=True,
                       capture_output=True, cwd=ROOT)
        subprocess.run([os.path.join(ROOT, "signoff", "extract_cell.sh"), os.path.join(d, "gds", "jw_pnornand_1.gds"),
                        "jw_pnornand_1", os.path.join(d, "ext"), cdl], check=True, capture_output=True)
        open(stamp, "w").write(key)
    log("extracted wg=%.2f x%d" % (w, n))
    return spice


def t_vb_sweep(a, nets):
    """gating pair width sweep; every point: gating_variant.py of the hand-written cell -> jwgen ->
    Magic extraction -> DC"""
    pts = [(w, n) for n in (1, 2) for w in (0.30, 0.36, 0.42, 0.48, 0.52)]

    def one(p):
        w, n = p
        nn = Nets(["jw_pnornand_1=" + gating_netlist(w, n)])
        return {c: vb_corner(nn, c, [temp], tag="sw%.2fx%d" % (w, n))[temp] for c in models}
    # the built corners' models (typ first), all at the typ temperature
    models, temp = list(dict.fromkeys([TYP[0]] + BUILT_MODELS)), TYP[2]
    res = dict(zip(pts, pool(one, pts, a.jobs)))
    wt = np.array([w * n for (w, n) in pts])
    vt = np.array([res[p][TYP[0]] for p in pts])
    o = np.argsort(wt)
    fit = np.polyfit(wt[o], vt[o], 1)
    fit1 = np.polyfit(1 / wt[o], vt[o], 1)
    res_lin = np.sqrt(np.mean((np.polyval(fit, wt[o]) - vt[o]) ** 2))
    res_inv = np.sqrt(np.mean((np.polyval(fit1, 1 / wt[o]) - vt[o]) ** 2))
    md = ["# VB vs gating-NMOS width (`make vb-sweep`)", "",
          "Both gating devices (MNG2, gating NMOS, and MNG3, the threshold-drop NMOS that drives its gate)",
          "sized together: w per finger x fingers.  Every point: `gating_variant.py --wg W --ngf N` -> jwgen ->",
          "Magic R+C extraction -> DC sweep (VB = highest VDD where Y(A=1,B=0) crosses VDD/2), %d C (the typ" % temp,
          "corner's temperature, %s), the models of the built corners." % _cite("function_corners"), "",
          "| w/finger [um] | fingers | total W [um] | %s |" % " | ".join("VB " + c for c in models),
          "|---|---|---|%s" % ("---|" * len(models))]
    for i in o:
        p = pts[i]
        md.append("| %.2f | %d | %.2f | %s |" % (p[0], p[1], wt[i], " | ".join("%.3f" % res[p][c] for c in models)))
    md += ["", "Linear fit VB = %.3f %+.3f*W (rms %.0f mV); VB = a + b/W fit: a=%.3f b=%.3f (rms %.0f mV)." % (
        fit[1], fit[0], 1e3 * res_lin, fit1[1], fit1[0], 1e3 * res_inv),
           "Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch, Section IV.F (Fig. 9), reports VB falling near-linearly as the gating width grows (45 nm);",
           "here VB falls with W too, with slope %.0f mV/um over %.2f..%.2f um (context, not a pass mark).  The shipped cells use" % (
               1e3 * fit[0], wt.min(), wt.max()),
           "the width of their hand-written files (cells/jw_pnornand_1.cell and .cdl)."]
    open(os.path.join(ROOT, "reports", "vb_sweep.md"), "w").write("\n".join(md) + "\n")
    print("\n".join(md[6:]))
    check(all(np.isfinite(vt)), "VB found at every sweep point")


TAMPER_CELLS = {"jw_pdlat_1": (("jw_pdlat_1",), False), "jw_pdff_1": (("jw_pdff_1",), False),
                "jw_pclkbuf_1": ((), True)}


def t_check(a, nets):
    """`make check-tamper`: the brown-out assertions (ramp and dip at the typ corner's model and
    temperature) on one cell's netlist (--netlist CELL=PATH), against VB of the library's
    extracted jw_pnornand_1"""
    if a.cell not in TAMPER_CELLS:
        sys.exit("check: --cell must be one of %s" % " ".join(TAMPER_CELLS))
    cells, clkbuf = TAMPER_CELLS[a.cell]
    model, _, temp = TYP
    log("check %s (%s): ramp + dip, %s %d C" % (a.cell, nets.get(a.cell)[2], model, temp))
    vb = vb_corner(nets, model, [temp])[temp]
    waves = ["ramp", "dip"]
    res = pool(lambda w: brownout_bench(nets, model, w, temp, cells, clkbuf), waves, a.jobs)
    for w, (r, probes) in zip(waves, res):
        x, v = unpack(r["tr_%d.dat" % temp], probes)
        brownout_judge(x, v, w, model, temp, vb, cells, clkbuf)


TESTS = {"threshold-spread": t_threshold_spread, "brownout": t_brownout, "montecarlo": t_montecarlo,
         "iddq": t_iddq, "vb-sweep": t_vb_sweep, "check": t_check}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("tests", nargs="+", choices=list(TESTS))
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("--mc", type=int, default=MC_N,
                    help="Monte Carlo latches per level (default montecarlo_instances; the check asks for that many)")
    ap.add_argument("--mc-per-deck", type=int, default=10)
    ap.add_argument("--mc-tmax", default="20n", help="max time step of the Monte Carlo transients")
    ap.add_argument("--plots", action="store_true")
    ap.add_argument("--cell", help="check: the tamper cell whose --netlist is checked")
    a = ap.parse_args()
    os.makedirs(BUILD, exist_ok=True)
    nets = Nets(a.netlist)
    for t in a.tests:
        TESTS[t](a, nets)
    if FAILS:
        print("%d FAILED" % len(FAILS))
        sys.exit(1)
    print("all passed")


if __name__ == "__main__":
    main()
