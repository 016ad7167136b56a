"""ngspice access for the jolt-warden characterizer.

* load_subckt(): reads a cell netlist (hand CDL or Magic-extracted SPICE),
  returns the subckt text ready for ngspice plus its port list.  MOS M-lines
  of the IHP hv devices are mapped to X-instances of the PDK's
  sg13_hv_nmos / sg13_hv_pmos subcircuits (the PDK models are subckts
  wrapping the PSP OSDI model, so an M-line cannot reach them).
* Session: one long-lived ngspice (libngspice through ctypes) per process.
  run() loads a circuit, runs its analysis and returns the saved vectors
  as numpy arrays; the circuit and plots are removed afterwards so the
  session can run hundreds of benches without growing.
* Pool: a fixed set of worker processes, each holding one Session for its
  whole life; benches are handed to whichever session is free.
"""

import concurrent.futures as cf
import ctypes
import multiprocessing as mp
import os
import re
import shutil
import signal
import time

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
NGSPICE_DIR = os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice")
MODEL_DIR = os.path.join(NGSPICE_DIR, "models")
HV_LIB = os.path.join(MODEL_DIR, "cornerMOShv.lib")

HV_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
POWER = {"VDD", "VSS"}

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def si_value(tok):
    """'0.5u' -> 5e-7 (SPICE suffixes); raises ValueError if not a number."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*",
                     tok.strip().lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * (_SI[m.group(2)] if m.group(2) else 1.0)


def _logical_lines(text):
    """Join '+' continuations, drop comment lines and trailing '$'/';' comments."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        # inline comments ($ in CDL, ; in ngspice); '$[' is a CDL model ref
        line = re.sub(r"\s\$(?!\[).*$", "", line)
        line = re.sub(r"\s;.*$", "", line)
        s = line.strip()
        if not s:
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


class NetlistError(Exception):
    pass


def _map_mos(tokens, where):
    """M-line tokens -> X-line for hv PDK subckts. Lengths given without a
    unit are taken as um if they are >= 1e-3 (CDL convention), else metres."""
    name = tokens[0]
    if len(tokens) < 6:
        raise NetlistError(f"{where}: short MOS line: {' '.join(tokens)}")
    nodes = tokens[1:5]
    model = tokens[5]
    m = re.fullmatch(r"\$\[(.*)\]", model)
    if m:
        model = m.group(1)
    if model.lower() not in HV_MODELS:
        raise NetlistError(f"{where}: device {name} uses model '{model}', "
                           f"only {sorted(HV_MODELS)} are allowed")
    params = []
    for p in tokens[6:]:
        if "=" not in p:
            raise NetlistError(f"{where}: bad parameter '{p}' on {name}")
        k, v = p.split("=", 1)
        k = k.lower()
        if k == "nf":
            k = "ng"
        if k in ("w", "l"):
            val = si_value(v)
            if re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", v) and val >= 1e-3:
                v = v + "u"
        if k in ("as", "ad"):
            val = si_value(v)
            if re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", v) and val >= 1e-6:
                v = v + "p"
        if k in ("ps", "pd"):
            val = si_value(v)
            if re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", v) and val >= 1e-3:
                v = v + "u"
        params.append(f"{k}={v}")
    return " ".join(["X" + name] + nodes + [model.lower()] + params)


def load_subckt(path, cell):
    """Return (ports, text): ports as written on the .SUBCKT line of `cell`
    (original case), text = every subckt of the file, ngspice-ready."""
    with open(path) as f:
        lines = _logical_lines(f.read())
    blocks = []
    cur = None
    ports = None
    for i, line in enumerate(lines):
        toks = line.split()
        kw = toks[0].lower()
        where = f"{path}:{cell}"
        if kw == ".subckt":
            if cur is not None:
                raise NetlistError(f"{path}: nested .subckt")
            cur = [" ".join(toks)]
            pins = [t for t in toks[2:] if "=" not in t and t != "/"]
            if toks[1] == cell:
                ports = pins
            continue
        if kw == ".ends":
            if cur is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            cur.append(".ends")
            blocks.append("\n".join(cur))
            cur = None
            continue
        if cur is None:
            # top-level statements of an extracted file (.end, .option...)
            # are not part of the cell
            continue
        if kw.startswith("."):
            if kw in (".param", ".model"):
                cur.append(line)
                continue
            raise NetlistError(f"{where}: unsupported statement '{toks[0]}'")
        c = kw[0]
        if c == "m":
            cur.append(_map_mos(toks, where))
        elif c == "x":
            # already an X instance (e.g. Magic output); keep, check model
            model = [t for t in toks[1:] if "=" not in t][-1]
            if model.lower() in HV_MODELS:
                params = [t for t in toks if "=" in t]
                nodes = [t for t in toks[1:] if "=" not in t][:-1]
                mapped = _map_mos(["M"] + nodes + [model] + params, where)
                cur.append(toks[0] + mapped[2:])
            else:
                cur.append(line)
        elif c in "rcdl":
            cur.append(line)
        else:
            raise NetlistError(f"{where}: unsupported element '{toks[0]}'")
    if cur is not None:
        raise NetlistError(f"{path}: missing .ends")
    if ports is None:
        raise NetlistError(f"{path}: no .SUBCKT {cell}")
    up = [p.upper() for p in ports]
    for p in POWER:
        if p not in up:
            raise NetlistError(f"{path}: {cell} has no {p} port")
    return ports, "\n".join(blocks)


def short_resistors(text):
    """The subckt text with every R element shorted: the nodes it joins become one (a port's
    name if one of them is a port) and C elements left between one node are dropped.  For DC
    leakage solves: the extracted resistors carry only leakage currents there (their drop is
    below a nanovolt), while a sub-ohm resistor makes the solved branch currents a difference
    of node voltages near VDD, quantized at ulp(VDD) / R (a few fA)."""
    lines = text.split("\n")
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    ports = set()
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            ports |= {p for p in t[2:] if "=" not in p}
    for line in lines:
        t = line.split()
        if t and t[0][0] in "rR":
            a, b = find(t[1]), find(t[2])
            if a != b:
                if b in ports:
                    a, b = b, a
                parent[b] = a
    out = []
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("."):
            out.append(line)
            continue
        c = t[0][0].lower()
        if c == "r":
            continue
        if c in "cd":
            n1, n2 = find(t[1]), find(t[2])
            if c == "c" and n1 == n2:
                continue
            out.append(" ".join([t[0], n1, n2] + t[3:]))
        elif c == "x":
            nodes = [x for x in t[1:] if "=" not in x][:-1]
            out.append(" ".join([t[0]] + [find(x) for x in nodes] + t[1 + len(nodes):]))
        else:
            out.append(line)
    return "\n".join(out)


# ----------------------------------------------------------------- ngspice

class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int),
                ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)),
                ("vcompdata", ctypes.c_void_p), ("vlength", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SpiceError(Exception):
    pass


def find_libngspice():
    cands = [os.environ.get("LIBNGSPICE", "")]
    ng = shutil.which("ngspice")
    if ng:
        cands.append(os.path.join(os.path.dirname(os.path.dirname(ng)), "lib",
                                  "libngspice.so"))
    cands += ["/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
              "/usr/lib/libngspice.so"]
    for c in cands:
        if c and os.path.exists(c):
            return c
    raise SpiceError("libngspice.so not found (set LIBNGSPICE)")


def prepare_rundir(rundir):
    """Run dir with the kit's .spiceinit (loads the PSP OSDI models)."""
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(open(os.path.join(NGSPICE_DIR, ".spiceinit")).read() + "\n* runs go in parallel: one thread per ngspice (its OpenMP default, 2, spins a second core)\nset num_threads=1\n")
    os.environ["PDK"] = PDK          # this machine exports PDK=sky130A
    os.environ["PDK_ROOT"] = PDK_ROOT


def flat_corner_lib(section, path):
    """Write the kit's cornerMOShv.lib section `section` as a plain include
    file (its .param lines, .include with absolute paths).  ngspice re-reads
    and caches a .lib file for each circuit loaded and the parse time grows
    with every circuit in a long-lived session; a flat .include does not."""
    out, on = [], False
    with open(HV_LIB) as f:
        for line in f:
            t = line.split()
            if len(t) >= 2 and t[0].lower() == ".lib" and t[1] == section:
                on = True
                continue
            if len(t) >= 2 and t[0].lower() == ".endl" and t[1] == section:
                break
            if on:
                if t and t[0].lower() == ".include":
                    inc = t[1].strip("'\"")
                    if not os.path.isabs(inc):
                        inc = os.path.join(MODEL_DIR, inc)
                    line = f".include {inc}\n"
                out.append(line)
    if not out:
        raise SpiceError(f"{HV_LIB}: no section {section}")
    text = f"* section {section} of {HV_LIB}\n" + "".join(out)
    if not os.path.exists(path) or open(path).read() != text:
        with open(path, "w") as f:
            f.write(text)
    return path


class Session:
    """One libngspice instance, kept for the lifetime of the process."""

    def __init__(self, rundir):
        prepare_rundir(rundir)
        self.rundir = os.path.abspath(rundir)
        os.chdir(self.rundir)        # ngspice reads .spiceinit from cwd
        self.lib = ctypes.CDLL(find_libngspice())
        self.log = []
        self._cbs = (_PRINT(self._print), _PRINT(self._print), _EXIT(self._exit),
                     _BG(lambda *a: 0))
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        rc = self.lib.ngSpice_Init(self._cbs[0], self._cbs[1], self._cbs[2],
                                   None, None, self._cbs[3], None)
        if rc != 0:
            raise SpiceError("ngSpice_Init failed")
        init = "\n".join(self.log)
        if "psp103" not in init.lower() and "error" in init.lower():
            raise SpiceError("ngspice init: " + init[-2000:])
        self.nruns = 0

    def _print(self, s, ident, user):
        self.log.append(s.decode(errors="replace"))
        if len(self.log) > 5000:
            del self.log[:2500]
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.log.append(f"ngspice exit {status}")
        return 0

    def cmd(self, c):
        return self.lib.ngSpice_Command(c.encode())

    def run(self, lines, expect_tstop=None):
        """Load `lines` (a complete deck, title first, '.end' last), run it and
        return {vector name (lower case): numpy array}."""
        self.log = []
        lines = [x for l in lines for x in l.split("\n")]
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        rc = self.lib.ngSpice_Circ(arr)
        errs = [l for l in self.log if re.search(r"error|could not|unknown|not found",
                                                 l, re.I)
                and "warning" not in l.lower()]
        if rc != 0 or errs:
            self._cleanup()
            raise SpiceError("circuit load failed:\n" + "\n".join(errs or self.log[-30:]))
        self.cmd("run")
        self.nruns += 1
        errs = [l for l in self.log if re.search(
            r"timestep too small|singular|aborted|error", l, re.I)]
        plot = self.lib.ngSpice_CurPlot()
        names = []
        av = self.lib.ngSpice_AllVecs(plot)
        i = 0
        while av and av[i]:
            names.append(av[i].decode())
            i += 1
        vecs = {}
        for n in names:
            p = self.lib.ngGet_Vec_Info(n.encode())
            if not p:
                continue
            v = p.contents
            if not v.vrealdata:
                continue
            vecs[n.lower()] = np.ctypeslib.as_array(v.vrealdata, (v.vlength,)).copy()
        self._cleanup()
        if errs:
            raise SpiceError("simulation failed:\n" + "\n".join(errs[-20:]))
        if expect_tstop is not None:
            t = vecs.get("time")
            if t is None or t[-1] < expect_tstop * (1 - 1e-5):
                raise SpiceError(f"transient stopped at {t[-1] if t is not None else None}"
                                 f" < {expect_tstop}:\n" + "\n".join(lines[-4:]) + "\n" +
                                 "\n".join(self.log[-20:]))
        return vecs

    def _cleanup(self):
        self.cmd("destroy all")
        self.cmd("remcirc")


_session = None


def _worker_init(rundir):
    global _session
    # end with the corner process however it ends (PR_SET_PDEATHSIG)
    ctypes.CDLL("libc.so.6").prctl(1, signal.SIGTERM)
    _session = Session(os.path.join(rundir, f"w{os.getpid()}"))


def _wait_for_all(barrier):
    barrier.wait()


def _worker_run(attempts, expect_tstop):
    """Run the first deck of `attempts` that succeeds (the later ones are
    fallbacks, e.g. with a smaller max step); raise the first error if
    none does.  Returns (vectors, CPU seconds of the session for it, index
    of the deck that ran)."""
    first = None
    cpu = time.process_time()
    for i, lines in enumerate(attempts):
        try:
            return _session.run(lines, expect_tstop), time.process_time() - cpu, i
        except SpiceError as e:
            first = first or e
    raise first


class Pool:
    """`jobs` long-lived sessions, one per worker process (spawned: the
    libngspice state is never forked)."""

    def __init__(self, rundir, jobs):
        prepare_rundir(rundir)
        self.rundir = os.path.abspath(rundir)
        self.jobs = jobs
        self._ex = cf.ProcessPoolExecutor(jobs, mp_context=mp.get_context("spawn"),
                                          initializer=_worker_init, initargs=(self.rundir,))
        # start every worker now, from this thread: a worker's parent-death signal follows the
        # thread that started it, and the bench threads end before the pool does
        with mp.get_context("spawn").Manager() as manager:
            barrier = manager.Barrier(jobs)
            for job in [self._ex.submit(_wait_for_all, barrier) for _ in range(jobs)]:
                job.result()

    def submit(self, attempts, expect_tstop=None):
        """Future of ({vector name: array}, CPU seconds, its index) for the
        first deck of `attempts` that runs."""
        return self._ex.submit(_worker_run, attempts, expect_tstop)

    def close(self, cancel=False):
        self._ex.shutdown(wait=not cancel, cancel_futures=cancel)
