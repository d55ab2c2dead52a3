#!/usr/bin/env python3
"""benches/lane.py: the karlrx margin-model bench and the lane bench, one script.

Run by signoff as command benches, once per corner, from the project's root:
    python3 benches/lane.py model     bench `model`: blocks, tables, training, margins
    python3 benches/lane.py lane      bench `lane`: the same, then the whole deck
with SIGNOFF_HEADER (kit models and corner), SIGNOFF_NETLIST (every listed leaf
cell), SIGNOFF_DIR (the run folder: everything is written there), SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_TEMP set. It writes plain ngspice decks, runs each with
`ngspice -b` on one thread, and prints figures as "name = number". The four
long decks of `model` (the clock deck, the strobe sweep as one deck a supply
level, and the deskew sweep) depend on nothing the bench computes, so they
start together at its beginning, each its own ngspice process (at most
PARALLEL_DECKS at once), while the short front-end decks run; each step's CPU
counts its own decks' processes (os.wait4).

Steps of `model` (each prints the CPU seconds it used):
  pulse    (at VDD and at VDD - 90 mV, as the preamp step)
           host -> pads -> channel -> pads -> term -> sampler (lane clock held),
           one +1 bit from a -1 idle; the differential pulse at the preamp input
           is written as a pulse record and read back by model/pulse.py (which
           refuses a truncated, malformed or unsettled record).
  preamp   the same preamp and load, input CM as in the pulse deck: its DC
           transfer (differential sweep) and a 4 mV small-signal step: the
           Wiener model of model/wiener.py; the transistor pulse's zero
           crossings at the preamp output less the model's give the data
           path's large-signal term (the whole eye moves by it, so P does).
  clock    one deck, the supply stepped and held (design review E1): VDD for
           60 ns and its window, a step down by 90 mV held 63.6 ns with the
           VDD - 90 mV window at its end, a step up held 60 ns. Host clock
           (1010.., from the midpoint) -> pads -> channel -> pads -> clkpath at
           code 0: at each level's window the rising and falling crossings at
           the strobe line's input (the two nets that lane/clkpath.spice wires
           to strobe_dly's first two ports), settled, and the clock's slope at
           the pads; at the spine's far end the lane's clock branch (subcircuit
           lane less its deserialiser) at deskew code 0, data pair static: its
           far end to CKL delay, settled, less the deskew table's code 0 is the
           in-place term K (model/budget.py eq. 1). From 2 to 60 ns after each
           step, the lane clock's phase against the host clock's edges, as
           departures from the level's settled phase (model/budget.py eq. 6).
  tables   benches/strobe.sp and benches/deskew.sp with the header and netlist:
           their per-code lines (rise_hi_cNN ...) give the delay tables at VDD
           and VDD - 90 mV (model/tables.py), written as tables.json in the run
           folder in the structure of rtl/tables/<corner>.json.
  train    python3 rtl/train.py on those tables, host phase P - K (P = mean data
           crossing at the latch input, from the Wiener model of the pulse, less
           the clock's rising crossing at the strobe line's input; K at VDD:
           the lane's edges come K after the tables'), window W =
           the worst-case eye width at the latch input less the host's DJ.
  margins  the budget of the architecture (section 4) at the trained codes,
           early and late apart over both supply levels and the held step's
           reads (model/budget.py eq. 5-8).
`lane` goes on:
  settle   the loops' start (design review D1: no loop held by a source): an
           operating point of the settling deck (the clock path and the lane
           without its deserialiser, lane_ana, at the trained codes, the host
           clock still at CLK_STILL, the data pair idle) gives each duty loop's
           balance (the strobe line's VC = VZ = VR, the deskew line's VI = VZ =
           KD, their sense means) and the coupling's static drains; one settling
           pass of SETTLE_T (the droop toggled by the pass's own WCK, every
           loop free) gives the coupling capacitors' charge and reads how far the
           loops drift from their balance.
  lane     the whole deck at the trained codes, every loop free from that
           start (initial conditions of the operating point only): host (PRBS7, x^7+x^6+1, 1.6 Gb/s)
           -> pads -> channel -> pads -> lane; the host's clock pair through the
           same channel -> clkpath; IREF 100 uA sunk; the lane and clock-path
           supplies step down 90 mV with every rising edge of WCK. A replica of
           the same host, same parameters and pattern, drives 100 ohm for VOD.
  check    Q[7:0] read at WCK falling edges, rebuilt into the bit stream, aligned
           once against PRBS7, errors counted after start-up (which ends at the
           deserialiser's first load, LD), over every word. The timing readings
           start once the lane clock has settled (design review E4: the first
           word edge after which every CKL half period holds within 15 ps of
           625 ps; at least 127 bits must remain, or the bench fails): eye
           height at the preamp output at the lane clock's mean sampling phases
           (every bit) against the model's at the same phases, the sampling
           phases against the model's, the CKL duty, supply sensitivity (rising
           and falling lane-clock edges apart). Energy at the full supply (the
           full-supply words of the droop) and over the drooped supply, launch;
           the loops' state (VC - VR of the strobe line's duty loop at each
           supply level, the coupling gates against their bias) and the lane
           clock's duty (CKL high time less half the period) at each supply
           level, from the same run.
Each bench simulates every deck it reads, in its own run folder, every run
(architecture, section 6; design review E5): the model and lane benches run
their own pulse, preamp, clock and code-sweep decks, and share no result with
the strobe and deskew benches or with each other.
Any failed simulation, missing file or unparsed number ends the run non-zero.
"""
import glob
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from model import aperture, budget, duty, pda, pulse, tables, wiener  # noqa: E402

TRAPZ = getattr(np, "trapezoid", None) or np.trapz

UI = 625e-12                 # 1.6 Gb/s
T0 = 2.0e-9                  # host idle until here: DC start, then the first edge
EDGE = 200e-12               # linear 0-100 % ramp: 20-80 % = 120 ps
DROOP = 0.090                # the specification's supply step, V
IREF = 100e-6                # sunk from the IREF pin
DT = 1e-12                   # the model's time grid
N_LANE = 290                 # bits in the lane deck (183.25 ns). Start-up ends at
                             # the deserialiser's first load (LD): every word read
                             # at a WCK falling edge after it is compared. The
                             # first such word came at 21.0-24.6 ns at the five
                             # corners (.ci/run of 0e6e3e0, error-free at each),
                             # so 32 words (256 bits, the row asks 254) need the
                             # run to 179.6 ns; 3.6 ns more cover a strobe code
                             # far from the one trained there (~22 ps a code)
LANE_TMAX = 20e-12           # the lane deck's step ceiling. Against 10 ps (the
                             # reference, itself ~2 ps from a 5 ps run) at tt,
                             # codes 27/15: 46 % fewer Newton iterations; ps/mV
                             # within 0.002 rising and falling, eye height +0.6 %, VP-VN
                             # crossings +0.7 ps, the lane clock's edges a steady
                             # +7.3 ps (max 7.7) later; 14 ps: 30 % fewer, +2.4 ps
PULSE_TAIL = 14e-9           # pulse deck runs to T0 + this: channel ~3.6 ns, then
                             # more than the 8 ns round trip the reader asks for
T_STEP = 2.5e-9              # the preamp deck's small-signal step
DC_STEP = 0.010              # the preamp's DC sweep step, V: F is interpolated
                             # linearly, within 0.3 mV of a 2 mV sweep (ff_cold,
                             # tt); each point costs ~270 Newton iterations at
                             # ff_cold (and falls into gmin stepping at 664 of
                             # 801 points with the default itl2): 58 -> 10 CPU-s
# The clock deck: one deck whose supply steps by the droop and holds (design
# review E1; architecture, section 2, Loops, and section 6). The host clock starts
# from the midpoint at VDD, and the VDD window opens 60 ns after its first edge,
# when the duty loops of the strobe and deskew lines and the latch clock driver's
# coupling have rested from the start's kick (the clkduty bench reads its periods
# 60 ns after its start too); the crossings must have settled there (SETTLED). A
# window 3 ns after the first edge (T0 + 6.5 ns) left the lane's far end to CKL
# moving by 4.8 ps at ss_hot and 3.6 ps at ff_hot with the deskew line's duty loop
# in place. The supply then steps down by the droop at STEP_DN and holds; the lane
# clock's phase is read from 2 to 60 ns after the step (HELD_READ), and the VDD -
# 90 mV window opens 60 ns after it, at the hold's end; the supply steps up at
# STEP_UP and holds, and the phase is read from 2 to 60 ns after that step too.
CLK_WIN = {"hi": (T0 + 60.0e-9, T0 + 62.6e-9)}
SETTLED = 3e-12
# each window reads on past its end so that the latch clock pair gives at least
# two settled edges of each direction after the window opens (the far end to CKL
# at deskew code 0 takes 0.6-0.9 ns over the corners); the steps come after that
CLK_TAIL = 1.0e-9
STEP_DN = CLK_WIN["hi"][1] + CLK_TAIL
CLK_WIN["lo"] = (STEP_DN + 60.0e-9, STEP_DN + 62.6e-9)
STEP_UP = CLK_WIN["lo"][1] + CLK_TAIL
HELD_READ = (2e-9, 60e-9)    # the held step's reads, after each step
CLK_STOP = STEP_UP + HELD_READ[1] + 0.2e-9
STEP_EDGE = 60e-12           # the step's linear ramp: about the lane deck's droop edge
                             # (its toggle's 1 kohm x 30 fF, 66 ps from 10 to 90 %)
# the supply of the model's decks at each level; the pulse and preamp decks hold
# the lane clock for the latches' static load on the preamp: CKL at 0, CKLB at
# the supply, as benches/preamp.sp holds it (one latch tracks, the other
# regenerates, as at any instant in the lane)
SUPPLY = {"hi": "{vdd}", "lo": f"{{vdd-{DROOP}}}"}
LVL = ("hi", "lo")
EDGES = ("rise", "fall")
# budget inputs of the specification and the architecture (section 4)
DJ_PP = 40e-12               # host deterministic jitter, peak to peak
RJ_HOST = 4e-12              # host random jitter, rms
NOISE_V = 2e-3               # rms noise on data and on clock
OFFSET_V = 20e-3             # the offset row's limit, input-referred

# every hand-written level under lane/ (clkrx, lane, clkpath, and any
# level added there), included by every deck of this bench
LEVELS = sorted(os.path.relpath(p, ROOT) for p in glob.glob(os.path.join(ROOT, "lane",
                                                                          "*.spice")))
NEEDED_LEVELS = ["lane/clkrx.spice", "lane/lane.spice", "lane/clkpath.spice"]
BENCH_PARTS = ["board/host.spice", "board/chan.spice", "board/pad.spice"]
CPU = {}
# The long decks of `model` run side by side: the clock deck, the strobe sweep at
# VDD and at VDD - 90 mV, and the deskew sweep, each one ngspice thread. With the
# strobe sweep whole (one deck, both levels) it was the longest deck; a level a
# deck, the clock deck is.
PARALLEL_DECKS = 4
POOL = ThreadPoolExecutor(max_workers=PARALLEL_DECKS)
DECK_CPU = {}   # deck name -> CPU-s of its ngspice process (user + system, os.wait4)
STEPS = []      # the Step being run in the main thread, innermost last
PROCS = set()   # ngspice processes running


def fail(msg):
    print(f"lane.py: FAILED: {msg}", file=sys.stderr)
    print(f"lane.py: FAILED: {msg}")
    if threading.current_thread() is threading.main_thread():
        for p in list(PROCS):   # the decks this bench started ahead, still running
            p.kill()
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"environment variable {name} is not set")
    return v


def need_file(path):
    if not os.path.isfile(path):
        fail(f"missing file {path}")
    return path


class Step:
    """CPU seconds of a step: this process over the step, and the ngspice runs
    of its decks: those it ran itself, and the ones started ahead for it
    (decks=, each waited for inside the step)."""

    def __init__(self, name, decks=()):
        self.name = name
        self.decks = list(decks)

    def __enter__(self):
        self.t = os.times()
        STEPS.append(self)
        return self

    def __exit__(self, *exc):
        STEPS.remove(self)
        t = os.times()
        cpu = sum(getattr(t, k) - getattr(self.t, k) for k in ("user", "system"))
        missing = [d for d in self.decks if d not in DECK_CPU]
        if missing and exc[0] is None:
            fail(f"step {self.name}: no CPU time read for deck(s) {', '.join(missing)}")
        cpu += sum(DECK_CPU.get(d, 0.0) for d in self.decks)
        CPU[self.name] = cpu
        print(f"note: step {self.name}: {cpu:.1f} CPU-s")
        return False


# ---------------------------------------------------------------- patterns
def prbs7(n, state=0x7F):
    """x^7 + x^6 + 1: b[k] = b[k-7] xor b[k-6]."""
    out = []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return out


def pattern(name, node, bits, idle, exact=False):
    """Switch state in volts (+1 = bit 1), bit k from T0 + k*UI, linear ramps of
    EDGE centred on the bit boundary. As a behavioural source V = pwl(time, ...)
    for the long decks: a PWL voltage source sets a breakpoint at each corner
    and the simulator restarts from a tenth of a step after each, four a clock
    period (in the lane deck at tt, 40 ns at a 10 ps ceiling: 4347 timepoints
    against 4010, the same edges within 0.2 ps). exact=True gives the PWL
    voltage source, for the pulse deck (one bit: four corners), whose
    corners the model's pulse then holds exactly (with the behavioural source
    its input eye slope read 0.7 % steeper at tt)."""
    pts = [(0.0, idle)]
    prev = idle
    for k, b in enumerate(bits):
        v = 1.0 if b else -1.0
        if v != prev:
            tk = T0 + k * UI
            pts.append((tk - EDGE / 2, prev))
            pts.append((tk + EDGE / 2, v))
            prev = v
    if exact:
        words = [f"{t * 1e12:.3f}p {v:g}" for t, v in pts]
        lines = ["+ " + " ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
        return "\n".join([f"V{name} {node} 0 PWL("] + lines + ["+ )"])
    words = [f"{t * 1e12:.3f}e-12, {v:g}" for t, v in pts]
    lines = ["+ , " + ", ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
    return "\n".join([f"B{name} {node} 0 V = pwl(time"] + lines + ["+ )"])


def edge_times(bits, idle_bit):
    """Host switching instants (mid-ramp) of a bit sequence."""
    out, prev = [], idle_bit
    for k, b in enumerate(bits):
        if b != prev:
            out.append(T0 + k * UI)
            prev = b
    return np.array(out)


# ---------------------------------------------------------------- netlists
def logical_lines(path):
    out = []
    for ln in open(need_file(path)).read().splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def subckt_ports(path, name):
    for ln in logical_lines(path):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            return [t for t in tok[2:] if "=" not in t]
    fail(f"no .subckt {name} in {path}")


def instance(inst, path, name, conn, code_pins=None):
    """An instance line of subcircuit `name` as the tree defines it now: every
    port by its name from `conn` (upper case); code pins (S0.., D0..) from
    code_pins = (letter, code, high net). A port this bench does not know fails."""
    nets, nbits = [], 0
    for p in subckt_ports(path, name):
        P = p.upper()
        m = re.fullmatch(r"([A-Z])(\d+)", P)
        if code_pins and m and m.group(1) == code_pins[0]:
            bit = int(m.group(2))
            nbits = max(nbits, bit + 1)
            nets.append(code_pins[2] if (code_pins[1] >> bit) & 1 else "0")
        elif P in conn:
            nets.append(conn[P])
        else:
            fail(f"{name} ({path}) has a port {p} that this bench does not know")
    if code_pins and code_pins[1] >= (1 << nbits):
        fail(f"code {code_pins[1]} does not fit the {nbits} {code_pins[0]} pins of {name}")
    return f"{inst} " + " ".join(nets) + f" {name}"


def lane_clock_branch():
    """Subcircuit lane_clk: subcircuit lane of lane/lane.spice, ports and lines as
    the tree has them now, less its deserialiser instance (a subcircuit named
    deser; the wires on the deserialiser's pins stay). The model's clock deck puts it at the
    spine's far end: the lane's own spine tap, deskew line and latch clock pair
    with their real loads (both latches, the c2c, the wires), without the
    deserialiser's 1242 MOSFETs, which hang on the c2c's output, not on CKL."""
    path = os.path.join(ROOT, "lane/lane.spice")
    body, inside, found = [], False, False
    for ln in logical_lines(path):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == "lane"
            if inside:
                body.append(".subckt lane_clk " + " ".join(tok[2:]))
            continue
        if not inside:
            continue
        if tok[0].lower() == ".ends":
            body.append(".ends lane_clk")
            inside = False
            continue
        if tok[0][0].lower() == "x" and tok[-1].lower() == "deser":
            found = True
            continue
        if tok[0].startswith("*"):
            continue
        body.append(ln)
    if not body or body[-1] != ".ends lane_clk":
        fail("no whole subcircuit lane in lane/lane.spice")
    if not found:
        fail("subcircuit lane (lane/lane.spice) has no deser instance to leave out")
    return body


def strobe_input_nets():
    """The two nets lane/clkpath.spice wires to strobe_dly's first two ports: the
    strobe line's input, where the delay tables start."""
    inside = False
    for ln in logical_lines(os.path.join(ROOT, "lane/clkpath.spice")):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == "clkpath"
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0].lower() == "x" and tok[-1].lower() == "strobe_dly":
            return tok[1].lower(), tok[2].lower()
    fail("no strobe_dly instance in subcircuit clkpath (lane/clkpath.spice)")


# ---------------------------------------------------------------- ngspice
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$")


def run_ngspice(deck_text, name, rundir):
    """Run a deck with ngspice -b in rundir; fail the bench on a failed run."""
    deck = os.path.join(rundir, name + ".sp")
    log = os.path.join(rundir, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    t0 = time.time()
    if threading.current_thread() is threading.main_thread() and STEPS:
        STEPS[-1].decks.append(name)
    with open(log, "w") as lf:
        # ROOT: the bench decks include the levels as $ROOT/lane/..., as under signoff
        p = subprocess.Popen(["ngspice", "-b", deck], stdout=lf,
                             stderr=subprocess.STDOUT, cwd=rundir,
                             env=dict(os.environ, ROOT=ROOT))
        PROCS.add(p)
        _, status, ru = os.wait4(p.pid, 0)
        PROCS.discard(p)
        p.returncode = os.waitstatus_to_exitcode(status)
    DECK_CPU[name] = ru.ru_utime + ru.ru_stime
    text = open(log, errors="replace").read()
    bad = []
    for line in text.splitlines():
        if FIGURE_LINE.match(line):
            continue
        low = line.lower()
        if ("error" in low or "aborted" in low or "timestep too small" in low
                or "singular matrix" in low or "no such" in low
                or "could not find" in low or "unknown subckt" in low
                or ("failed" in low and "stepping" not in low)):
            bad.append(line.strip())
    if p.returncode != 0 or bad:
        fail(f"ngspice run {name} (exit {p.returncode}) reported: "
             + "; ".join(bad[:6]) + f" (log {log})")
    print(f"note: deck {name} ran in {time.time() - t0:.1f} s wall, "
          f"{DECK_CPU[name]:.1f} CPU-s")
    return text


def start_deck(deck_text, name, rundir):
    """run_ngspice in the pool: returns a future for deck_result."""
    return POOL.submit(run_ngspice, deck_text, name, rundir)


def deck_result(started):
    """The log text of a deck started ahead. A failed run (fail() in the pool)
    ends the bench here, and the decks still running are ended with it."""
    try:
        return started.result()
    except SystemExit:
        for p in list(PROCS):
            p.kill()
        raise


def read_raw(path):
    """ngspice binary raw file (real data, one plot) -> {name: array}."""
    if not os.path.isfile(path):
        fail(f"ngspice wrote no raw file {path}")
    data = open(path, "rb").read()
    k = data.find(b"Binary:\n")
    if k < 0:
        fail(f"{path}: not a binary raw file")
    head = data[:k].decode(errors="replace").splitlines()
    nvar = npts = None
    names = []
    i = 0
    while i < len(head):
        ln = head[i]
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Flags:") and "complex" in ln:
            fail(f"{path}: complex data")
        elif ln.startswith("Variables:"):
            for j in range(nvar):
                names.append(head[i + 1 + j].split()[1].lower())
            i += nvar
        i += 1
    if not nvar or not npts or len(names) != nvar:
        fail(f"{path}: unreadable header")
    arr = np.frombuffer(data[k + 8:], dtype="<f8")
    if arr.size != nvar * npts:
        fail(f"{path}: {arr.size} numbers, expected {nvar * npts}")
    arr = arr.reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        fail(f"{path}: non-finite values")
    return {n: arr[:, j].copy() for j, n in enumerate(names)}


def crossings(t, y, level, kind="both"):
    """Linear-interpolated crossing instants of y through level."""
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] >= 0) & (s[1:] < 0))[0]
    rise = s[idx + 1] > s[idx]
    tc = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    if kind == "rise":
        return tc[rise]
    if kind == "fall":
        return tc[~rise]
    return tc, rise


def crossings_hyst(t, y, h):
    """Crossing instants of y through 0 that belong to a real swing: y must go
    beyond -h and beyond +h by turns; each change of side is dated at the last
    zero crossing before it (linear interpolation). Wander about zero smaller
    than h (an AC-coupled pair at rest, a clock at its midpoint) gives none."""
    side = np.where(y > h, 1, np.where(y < -h, -1, 0))
    k = np.nonzero(side)[0]
    if len(k) < 2:
        return np.array([]), np.array([], dtype=bool)
    ch = np.nonzero(side[k][1:] != side[k][:-1])[0]
    out, rise = [], []
    for c in ch:
        a, b = k[c], k[c + 1]                 # last sample on the old side, first on the new
        seg = y[a:b + 1]
        z = np.nonzero((seg[:-1] < 0) != (seg[1:] < 0))[0]
        i = a + z[-1]
        out.append(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
        rise.append(side[b] > 0)
    return np.array(out), np.array(rise)


def header_lines(vdd, temp):
    lines = [f".include {need_file(env('SIGNOFF_HEADER'))}"]
    htxt = open(env("SIGNOFF_HEADER")).read().lower()
    if ".temp" not in htxt and "temp=" not in htxt:
        lines.append(f".temp {temp}")
    lines.append(f".include {need_file(env('SIGNOFF_NETLIST'))}")
    if not re.search(r"^\s*\.param\s+vdd\s*=", htxt, re.M):
        lines.append(f".param vdd={vdd}")
    return lines


def includes():
    return [f".include {need_file(os.path.join(ROOT, f))}" for f in LEVELS + BENCH_PARTS]


def sampler_line(inp, inn, vp, vn):
    return instance("Xsamp", env("SIGNOFF_NETLIST"), "sampler", {
        "INP": inp, "INN": inn, "CKL": "ckl", "CKLB": "cklb", "QE": "qe", "QO": "qo",
        "VP": vp, "VN": vn, "NBIAS": "nbias", "VDD": "vdd", "VSS": "0"})


# ---------------------------------------------------------------- model decks
def pulse_deck(vdd, temp, raw, sup):
    """One +1 bit from a -1 idle through host, pads, channel, pads, term, into
    the sampler with the lane clock held."""
    bits = [1, 0]                # +1 for one UI, then back to the -1 idle
    tstop = T0 + PULSE_TAIL
    L = ["* karlrx pulse deck: one bit, host to the preamp input"] + header_lines(vdd, temp)
    L += includes() + [
        f"Vdd vdd 0 {sup}",
        f"Iref iref 0 {IREF}",
        "Xb iref nbias ndly vdd 0 bias",
        pattern("pd", "pd", bits, -1.0, exact=True),
        "Xhd pd hdp hdn host",
        "Xpdh hdp hdn pad",
        "Xchd hdp hdn xdp xdn chan",
        "Xpdr xdp xdn pad",
        "Xterm xdp xdn 0 term",
        sampler_line("xdp", "xdn", "vp", "vn"),
        "Vckl ckl 0 0",
        f"Vcklb cklb 0 {sup}",
        f".tran 1p {tstop * 1e9:.3f}n 0 5p",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(xdp) v(xdn) v(vp) v(vn)",
        "run",
        f"write {raw} v(xdp) v(xdn) v(vp) v(vn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n", tstop


def preamp_deck(vdd, temp, vcm, raw_dc, raw_step, sup):
    """DC transfer (vid -0.8..0.8 V) and a -2 -> +2 mV step at T_STEP. Before
    the step the input sits at -0.3 V, then ramps to -2 mV: the regenerating
    latch starts resolved, not balanced at a metastable operating point (which
    kicks a 25 mV bump back into the preamp when the step unbalances it)."""
    L = ["* karlrx preamp deck: DC transfer and small-signal step"] + header_lines(vdd, temp)
    L += includes() + [
        f"Vdd vdd 0 {sup}",
        f"Iref iref 0 {IREF}",
        "Xb iref nbias ndly vdd 0 bias",
        f"Vcm cm 0 {vcm:.6f}",
        "Vdc vd0 0 0",
        f"Vst vid vd0 DC 0 PWL(0 -0.298 300p -0.298 500p 0 {T_STEP * 1e12:.0f}p 0 "
        f"{T_STEP * 1e12 + 1:.0f}p 4m)",
        "Ep inp cm vid 0 0.5",
        "En inn cm vid 0 -0.5",
        sampler_line("inp", "inn", "vp", "vn"),
        "Vckl ckl 0 0",
        f"Vcklb cklb 0 {sup}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"dc vdc -0.8 0.8 {DC_STEP}",
        f"write {raw_dc} v(vid) v(vp) v(vn)",
        "alter vdc dc = -0.002",
        f"tran 1p {(T_STEP + 5e-9) * 1e9:.2f}n 0 2p",
        f"write {raw_step} v(vid) v(vp) v(vn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


def held_step_supply():
    """The clock deck's supply: VDD, stepped down by the droop at STEP_DN and held,
    stepped up at STEP_UP and held (linear ramps of STEP_EDGE)."""
    pts = [(0.0, "{vdd}"), (STEP_DN, "{vdd}"), (STEP_DN + STEP_EDGE, f"{{vdd-{DROOP}}}"),
           (STEP_UP, f"{{vdd-{DROOP}}}"), (STEP_UP + STEP_EDGE, "{vdd}")]
    return "PWL(" + " ".join(f"{t * 1e9:.3f}n {v}" for t, v in pts) + ")"


def clock_deck(vdd, temp, raw, nets, tstop, sup):
    """The host clock through the channel into clkpath at strobe code 0, and at
    the spine's far end the lane's clock branch (lane_clk) at deskew code 0, its
    data pair held at a static +1 by the host through the channel: the path from
    the strobe line's input to the latch clock pair as the lane has it. sup: the
    supply source's value (held_step_supply: the held step of design review E1)."""
    nclk = int(round((tstop - T0) / UI)) + 1
    clk = [1 if k % 2 == 0 else 0 for k in range(nclk)]
    L = ["* karlrx clock deck: host clock to the latch clock pair, the supply stepped "
         "and held"] + header_lines(vdd, temp)
    L += includes() + [
        "* the slice's supply: VDD, a held step down by the droop, a held step up",
        f"Vdd vdd 0 {sup}",
        f"Iref iref 0 {IREF}",
        "* the host clock starts from the midpoint (0), not from a -1 idle: after",
        "* a long idle the channel's slow tail (baseline wander) still moved the",
        "* clock's high time at the pads by 3 ps a cycle 10 ns in, 0.3 ps at 30 ns",
        pattern("pc", "pc", clk, 0.0),
        "Xhc pc hcp hcn host",
        "Xpch hcp hcn pad",
        "Xchc hcp hcn xcp xcn chan",
        "Xpcr xcp xcn pad",
        instance("Xclk", os.path.join(ROOT, "lane/clkpath.spice"), "clkpath", {
            "CKP": "xcp", "CKN": "xcn", "IREF": "iref", "CKS": "cks", "CKSB": "cksb",
            "WCK": "wck", "LD": "ld", "NBIAS": "nbias", "NDLY": "ndly", "VDD": "vdd",
            "VSS": "0"}, ("S", 0, "vdd")),
        "* the strobe line's duty loop runs free from this deck's operating point (no",
        "* hold); the lane's clock branch at the spine's far end; data pair at a static +1",
        *lane_clock_branch(),
        pattern("pd", "pd", [1], 1.0, exact=True),
        "Xhd pd hdp hdn host",
        "Xpdh hdp hdn pad",
        "Xchd hdp hdn xdp xdn chan",
        "Xpdr xdp xdn pad",
        instance("Xlane", os.path.join(ROOT, "lane/lane.spice"), "lane", dict(
            {"INP": "xdp", "INN": "xdn", "CKS": "cks", "CKSB": "cksb", "LD": "ld",
             "VP": "vp", "VN": "vn", "CKL": "ckl", "CKLB": "cklb", "NBIAS": "nbias",
             "NDLY": "ndly", "VDD": "vdd", "VSS": "0"},
            **{f"Q{i}": "0" for i in range(8)}), ("D", 0, "vdd")).rsplit(" ", 1)[0]
        + " lane_clk",
        ".option klu",
        f".tran 2p {tstop * 1e9:.3f}n 0 10p",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save v(xcp) v(xcn) v(xclk.{nets[0]}) v(xclk.{nets[1]}) v(cks) v(cksb) v(ckl) v(cklb)",
        "run",
        f"write {raw} v(xcp) v(xcn) v(xclk.{nets[0]}) v(xclk.{nets[1]}) v(cks) v(cksb) v(ckl) v(cklb)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


LEVELS_LINE = "set levels = ( hi lo )"


def sweep_deck(path, vdd, temp, level=None):
    """A code-sweep bench deck (benches/strobe.sp, deskew.sp) with the header and
    netlist in front of it, its own title line dropped, and, as signoff does for
    a deck bench, its own copies of models and cells (.lib lines, .include of
    the kit or of build/netlists/) left out. With level (hi or lo), the deck's
    one line `set levels = ( hi lo )` names that level alone."""
    body = open(need_file(os.path.join(ROOT, path))).read().splitlines()
    if level is not None:
        at = [i for i, ln in enumerate(body) if ln.strip() == LEVELS_LINE]
        if len(at) != 1:
            fail(f"{path}: {len(at)} lines '{LEVELS_LINE}' (one is needed to run a level alone)")
        body[at[0]] = f"set levels = ( {level} )"
    keep, dropped = [], []
    for ln in body[1:]:
        low = ln.strip().lower()
        if low.startswith(".lib") or (low.startswith(".include") and (
                "sky130" in low or "build/netlists" in low or "pdk" in low)):
            dropped.append(ln.strip())
        else:
            keep.append(ln)
    if dropped:
        print(f"note: {path}: left out its own {'; '.join(dropped)}")
    return "\n".join([f"* {path} with the corner's header and netlist"]
                     + header_lines(vdd, temp) + keep) + "\n"


def sha256(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


# ---------------------------------------------------------------- the model
def edges(p, vth, tx, where):
    """The worst-case eye's edges (model/pda.py eq. 4); a closed eye is a
    result, not a failure: its edges are put at the eye's middle, so the ISI
    lines take the whole half UI and the margins go negative."""
    try:
        return pda.eye_edges(p, vth)
    except pda.EyeClosed as e:
        print(f"note: {where}: {e}")
        return tx + UI / 2, tx + UI / 2


def front_end(rundir, corner, vdd, temp, lvl):
    """Pulse and preamp decks at one supply level: the pulse record at the
    preamp input, the Wiener model, and the eye at the latch input."""
    sup = SUPPLY[lvl]
    with Step(f"pulse_{lvl}"):
        raw = os.path.join(rundir, f"pulse_{lvl}.raw")
        text, tstop = pulse_deck(vdd, temp, raw, sup)
        run_ngspice(text, f"pulse_{lvl}", rundir)
        w = read_raw(raw)
        t = w["time"]
        if t[-1] < tstop * 0.999:
            fail(f"pulse deck stopped at {t[-1]:.3e} s")
        vin = w["v(xdp)"] - w["v(xdn)"]
        vcm = float(np.mean((w["v(xdp)"] + w["v(xdn)"])[t < T0 - EDGE]) / 2)
        rec = os.path.join(rundir, f"pulse_{lvl}.txt")
        pulse.write(rec, t, vin, UI, T0, "v(xdp)-v(xdn), preamp input",
                    f"benches/lane.py pulse deck, corner {corner}, supply {lvl}, {rundir}")
        try:
            p_in = pulse.read(rec, DT)
        except pulse.PulseError as e:
            fail(f"pulse record {rec}: {e}")
        print(f"note: [{lvl}] pulse at the preamp input: main cursor "
              f"{p_in.h.max() * 1e3:.1f} mV at {(pda.main_cursor_time(p_in) - T0) * 1e12:.0f}"
              f" ps after the host edge; idle {p_in.v_idle * 1e3:.1f} mV, input CM {vcm:.3f} V")
    with Step(f"preamp_{lvl}"):
        rdc = os.path.join(rundir, f"preamp_dc_{lvl}.raw")
        rst = os.path.join(rundir, f"preamp_step_{lvl}.raw")
        run_ngspice(preamp_deck(vdd, temp, vcm, rdc, rst, sup), f"preamp_{lvl}", rundir)
        d = read_raw(rdc)
        s = read_raw(rst)
        for k in ("v(vid)", "v(vp)", "v(vn)"):
            if k not in d or k not in s:
                fail(f"preamp deck: no {k} in its raw files")
        ts_, ys = s["time"], s["v(vp)"] - s["v(vn)"]
        m = ts_ >= T_STEP
        if m.sum() < 10 or ts_[-1] < T_STEP + 4.9e-9:
            fail("preamp step run too short")
        if d["v(vid)"].min() > -0.79 or d["v(vid)"].max() < 0.79:
            fail(f"preamp DC sweep spans {d['v(vid)'].min():.3f}..{d['v(vid)'].max():.3f} V")
        if abs(s["v(vid)"][0] + 0.3) > 1e-3 or abs(np.interp(T_STEP + 0.1e-9, ts_,
                                                             s["v(vid)"]) - 2e-3) > 1e-4:
            fail("preamp step: the input is not -0.3 V at the start and +2 mV after the step")
        try:
            F = wiener.DCCurve(d["v(vid)"], d["v(vp)"] - d["v(vn)"])
            W = wiener.Wiener(F, wiener.Linear(ts_[m] - T_STEP, ys[m], DT))
            # the Wiener model against the preamp's own output in the pulse deck
            x = np.interp(p_in.t, t, vin)
            y_mod = W.F(p_in.v_idle + W.L.apply(x - p_in.v_idle))
            y_tr = np.interp(p_in.t, t, w["v(vp)"] - w["v(vn)"])
        except wiener.WienerError as e:
            fail(f"preamp Wiener model: {e}")
        sel = p_in.t > T0
        werr = float(np.max(np.abs(y_mod - y_tr)[sel]) / np.ptp(y_tr[sel]) * 100)
        # the preamp's large-signal delay that the Wiener model leaves out: the
        # transistor pulse's zero crossings at the output less the model's (its
        # linear part is the 4 mV step's; a limiting preamp crosses sooner)
        cm_, rm_ = crossings(p_in.t[sel], y_mod[sel], 0.0)
        ct_, rt_ = crossings(p_in.t[sel], y_tr[sel], 0.0)
        if len(cm_) != 2 or len(ct_) != 2 or not (rm_[0] and rt_[0]) \
                or rm_[1] or rt_[1]:
            fail(f"preamp at {lvl}: the pulse at the output does not cross zero once "
                 f"rising and once falling (model {len(cm_)}, transistors {len(ct_)})")
        wdly = float(np.mean(ct_ - cm_))
        step_gain = (ys[-1] - ys[m][0]) / 4e-3
        print(f"note: [{lvl}] preamp: DC gain {F.gain0():.2f} at u0 = {F.zero() * 1e3:+.2f} mV,"
              f" output {F.vout[0] * 1e3:.0f} / {F.vout[-1] * 1e3:.0f} mV at "
              f"{F.vin[0] * 1e3:.0f} / {F.vin[-1] * 1e3:.0f} mV in; the 4 mV step settles to"
              f" gain {step_gain:.2f}; Wiener model against the transistor pulse at the "
              f"preamp output: largest error {werr:.1f} % of its swing; its zero crossings "
              f"come {(ct_[0] - cm_[0]) * 1e12:+.1f} ps (rising) and "
              f"{(ct_[1] - cm_[1]) * 1e12:+.1f} ps (falling) after the model's: the data "
              f"path's large-signal term {wdly * 1e12:+.1f} ps")
    try:
        pu = W.pulse_u(p_in)
        u0 = W.out_threshold()
        _, k_in = pda.mean_crossing(p_in)
        tx, _ = pda.mean_crossing(pu, u0)
        tl, tr = edges(pu, abs(u0), tx, f"[{lvl}] latch input")
        tlo, tro = edges(pu, abs(u0) + OFFSET_V, tx, f"[{lvl}] latch input, offset")
        # the channel alone: the same analysis on the pulse at the preamp input
        tx_in, _ = pda.mean_crossing(p_in)
        ti_l, ti_r = edges(p_in, 0.0, tx_in, f"[{lvl}] preamp input")
        ci, cl = ti_l - tx_in, tx_in + UI - ti_r
    except (pda.PdaError, wiener.WienerError) as e:
        fail(f"peak-distortion analysis at {lvl}: {e}")
    h_c = W.eye_out(pu, 0.5 * (tl + tr))
    print(f"note: [{lvl}] model eye at the latch input: width {(tr - tl) * 1e12:.1f} ps, "
          f"height {h_c * 1e3:.1f} mV at its centre; mean crossing {(tx - T0) * 1e12:.1f} ps "
          f"after the host edge; ISI {(tl - tx) * 1e12:.1f} early, "
          f"{(tx + UI - tr) * 1e12:.1f} late (the channel alone, at the preamp input: "
          f"{ci * 1e12:.1f} and {cl * 1e12:.1f}); input eye slope {k_in * 1e-9:.3f} mV/ps")
    return dict(W=W, pu=pu, u0=u0, tx=tx, k_in=abs(k_in), tl=tl, tr=tr, tlo=tlo, tro=tro,
                werr=werr, p_in=p_in, isi_in=(ci, cl), wdly=wdly)


def clock_arrival(rundir, vdd, temp, started):
    """The clock deck, one run with the supply stepped and held (design review
    E1): at each supply level's window (VDD before the step down, VDD - 90 mV at
    the end of its hold), where they must have settled, the rising and falling
    crossings at the strobe line's input and the clock's slope at the pads; and
    the lane's own delay from the spine's far end to its latch clock pair at
    deskew code 0, rising and falling (each CKL crossing from the last far-end
    crossing of the same direction before it), over the CKL crossings from the
    window's start to CLK_TAIL after its end, which must have settled too. After
    each step, from 2 to 60 ns (HELD_READ), each CKL - CKLB crossing's phase
    against the host clock's own edges (mod one clock period), as departures
    from the settled phase of the level held, read at that level's window
    (model/budget.py eq. 6). (Two decks, one at each level from its own start,
    were used before: they show the levels, not the latch clock driver's
    coupling taking its new charge, about 60 ns, after a step that holds; the
    VDD - 90 mV window now sits 60 ns into the hold, not 60 ns after a start.)"""
    out = {}
    nets = strobe_input_nets()
    with Step("clock", decks=["clock"]):
        raw = os.path.join(rundir, "clock.raw")
        deck_result(started)   # the clock deck, started with the bench (start_long_decks)
        c = read_raw(raw)
    tc = c["time"]
    if tc[-1] < CLK_STOP * 0.999:
        fail(f"clock deck stopped at {tc[-1]:.3e} s")
    a, b = (f"v(xclk.{n})" for n in nets)
    if a not in c or b not in c:
        fail(f"clock deck: no {a} / {b} in the raw file")
    cin = c[a] - c[b]
    pads = c["v(xcp)"] - c["v(xcn)"]
    tfe, rfe = crossings_hyst(tc, c["v(cks)"] - c["v(cksb)"], 0.05)
    tck, rck = crossings_hyst(tc, c["v(ckl)"] - c["v(cklb)"], 0.2)
    xbar = {}
    for lvl in LVL:
        t1, t2 = CLK_WIN[lvl]
        tr_ = crossings(tc, cin, 0.0, "rise")
        tf_ = crossings(tc, cin, 0.0, "fall")
        tr_, tf_ = tr_[(tr_ > t1) & (tr_ < t2)], tf_[(tf_ > t1) & (tf_ < t2)]
        if len(tr_) < 2 or not np.any(tf_ > tr_[0]):
            fail(f"clock deck: {len(tr_)} rising, {len(tf_)} falling crossings at the "
                 f"strobe line's input in its window ({lvl})")
        period = float(np.mean(np.diff(tr_)))
        if abs(period - 2 * UI) > 5e-12:
            fail(f"clock at the strobe input has period {period * 1e12:.1f} ps ({lvl})")
        highs = np.array([tf_[tf_ > r][0] - r for r in tr_ if np.any(tf_ > r)])
        c_fall = float(np.mean(highs))
        # settled: the arrival (against the host's edges) and the high time
        # each stay within SETTLED of themselves over the window
        arr = (tr_ - T0) % (2 * UI)
        if np.ptp(arr) > SETTLED or np.ptp(highs) > SETTLED:
            fail(f"clock at the strobe line's input not settled in its window ({lvl}): "
                 f"arrival over {np.ptp(arr) * 1e12:.1f} ps, high time over "
                 f"{np.ptp(highs) * 1e12:.1f} ps")
        tpx, _ = crossings(tc, pads, 0.0)
        tpx = tpx[(tpx > t1) & (tpx < t2)]
        k_clk = float(np.mean(np.abs(np.interp(tpx, tc, np.gradient(pads, tc)))))
        # the lane's branch in place: far end (CKS - CKSB) -> CKL - CKLB, the
        # deskew line at code 0 with the lane's tap, latches, c2c and wires
        far_ckl, dd = {}, {}
        for e, want in (("rise", True), ("fall", False)):
            a_ = tfe[rfe == want]
            b_ = tck[(rck == want) & (tck > t1) & (tck < t2 + CLK_TAIL)]
            dd[e] = np.array([x - a_[a_ < x][-1] for x in b_ if np.any(a_ < x)])
            if len(dd[e]) < 2:
                fail(f"clock deck: {len(dd[e])} {e} crossings of the latch clock pair "
                     f"in {t1 * 1e9:.1f}-{(t2 + CLK_TAIL) * 1e9:.1f} ns ({lvl})")
            far_ckl[e] = float(np.mean(dd[e]))
            # the settled phase of the lane clock against the host clock (eq. 6)
            xbar[(e, lvl)] = circ_mean((b_ - T0) % (2 * UI), 2 * UI)
        # settled: the mean of each rising and the falling delay after it,
        # which K takes (the AC-coupled driver's split between the edges
        # drifts for tens of ns, in opposite directions)
        n_ = min(len(dd["rise"]), len(dd["fall"]))
        mid = 0.5 * (dd["rise"][:n_] + dd["fall"][:n_])
        if np.ptp(mid) > SETTLED:
            fail(f"clock deck: the lane's far end to CKL, both edges' mean, not settled "
                 f"({lvl}): over {np.ptp(mid) * 1e12:.1f} ps")
        out[lvl] = dict(t_rise=float(tr_[0]), c_fall=c_fall, k_clk=k_clk,
                        far_ckl=far_ckl)
        print(f"note: [{lvl}] clock at the strobe line's input ({nets[0]}/{nets[1]}), "
              f"window {t1 * 1e9:.1f}-{t2 * 1e9:.1f} ns: "
              f"rising {((tr_[0] - T0) % (2 * UI)) * 1e12:.1f} ps after a host rising "
              f"edge (mod 2 UI), falling {c_fall * 1e12:.1f} ps later (duty error "
              f"{(c_fall - UI) * 1e12:+.1f} ps); pad slope {k_clk * 1e-9:.3f} mV/ps; "
              f"the lane's far end to CKL at deskew code 0: rising "
              f"{far_ckl['rise'] * 1e12:.1f} ps, falling {far_ckl['fall'] * 1e12:.1f} ps "
              f"(over {np.ptp(dd['rise']) * 1e12:.1f} / {np.ptp(dd['fall']) * 1e12:.1f} ps; "
              f"their mean over {np.ptp(mid) * 1e12:.1f} ps)")
    # the lo rising crossing taken to the same host edge as the hi one
    n = round((out["lo"]["t_rise"] - out["hi"]["t_rise"]) / (2 * UI))
    out["lo"]["t_rise"] -= n * 2 * UI
    # the held step's reads (model/budget.py eq. 6): after the step down the level
    # held is lo, after the step up hi
    held, at = {}, {}
    for lvl, t_step in (("lo", STEP_DN), ("hi", STEP_UP)):
        r1, r2 = t_step + HELD_READ[0], t_step + HELD_READ[1]
        for e, want in (("rise", True), ("fall", False)):
            x_ = tck[(rck == want) & (tck >= r1) & (tck <= r2)]
            if len(x_) < 0.8 * (r2 - r1) / (2 * UI):
                fail(f"clock deck: {len(x_)} {e} crossings of the latch clock pair "
                     f"{HELD_READ[0] * 1e9:g}-{HELD_READ[1] * 1e9:g} ns after the step to "
                     f"{lvl}: the lane clock did not run through the held step")
            held[(e, lvl)] = budget.held_departures((x_ - T0) % (2 * UI), xbar[(e, lvl)],
                                                    2 * UI)
            at[(e, lvl)] = x_ - t_step
    # the VDD - 90 mV window's own settling: the phase's drift over the hold's last
    # 10 ns (a read 60 ns into the hold, while the coupling still moves)
    for (e, lvl), d in sorted(held.items()):
        d = np.array(d)
        tt_ = at[(e, lvl)]
        last = tt_ > HELD_READ[1] - 10e-9
        rate = np.polyfit(tt_[last], d[last], 1)[0] if last.sum() > 2 else float("nan")
        i_lo, i_hi = int(np.argmin(d)), int(np.argmax(d))
        print(f"note: held step to {'VDD - 90 mV' if lvl == 'lo' else 'VDD'}, CKL {e}: "
              f"{len(d)} edges {HELD_READ[0] * 1e9:g}-{HELD_READ[1] * 1e9:g} ns after it, "
              f"phase against the level's settled phase {d[i_lo] * 1e12:+.1f} ps (at "
              f"{tt_[i_lo] * 1e9:.1f} ns) .. {d[i_hi] * 1e12:+.1f} ps (at "
              f"{tt_[i_hi] * 1e9:.1f} ns); over the last 10 ns "
              f"{rate * 1e12 * 1e-9:+.3f} ps/ns")
    steady = {e: ((xbar[(e, "lo")] - xbar[(e, "hi")] + UI) % (2 * UI)) - UI for e in EDGES}
    print(f"note: the lane clock's settled phase at VDD - 90 mV (the hold's end) against "
          f"VDD (before the step) at codes 0/0: rise {steady['rise'] * 1e12:+.1f} ps, fall "
          f"{steady['fall'] * 1e12:+.1f} ps")
    out["held"] = held
    return out


# name, deck, codes, and the supply level of each deck it runs as (None: the deck whole)
SWEEPS = (("strobe", "benches/strobe.sp", 64, ("hi", "lo")),
          ("deskew", "benches/deskew.sp", 32, (None,)))


def sweep_runs(nm, levels):
    return [f"sweep_{nm}" + (f"_{l}" if l else "") for l in levels]


def start_long_decks(rundir, vdd, temp):
    """The clock deck and the code sweeps, started side by side: none reads what
    another deck or the bench computes."""
    raw = os.path.join(rundir, "clock.raw")
    started = {"clock": start_deck(clock_deck(vdd, temp, raw, strobe_input_nets(), CLK_STOP,
                                              held_step_supply()), "clock", rundir)}
    for nm, path, _, levels in SWEEPS:
        for run, lvl in zip(sweep_runs(nm, levels), levels):
            started[run] = start_deck(sweep_deck(path, vdd, temp, lvl), run, rundir)
    return started


def run_model(rundir, corner, vdd, temp):
    """Every step of bench `model`; returns what the lane step needs."""
    out = {}
    started = start_long_decks(rundir, vdd, temp)
    # ---- pulse, preamp and clock arrival at both supply levels
    fr = {l: front_end(rundir, corner, vdd, temp, l) for l in ("hi", "lo")}
    ck = clock_arrival(rundir, vdd, temp, started["clock"])
    # P at each level: the clock's rising crossing at the line input -> the
    # data's mean crossing at the latch input (both decks share the host's
    # timing; the lo crossing is the one nearest the hi crossing)
    # (the data's crossings come the preamp's large-signal term wdly after the
    # Wiener model's: the whole eye moves with them, so P takes it and the ISI
    # and offset lines, differences inside the eye, do not)
    p_lvl = {l: fr[l]["tx"] + fr[l]["wdly"] - ck[l]["t_rise"] for l in ("hi", "lo")}
    p_data = p_lvl["hi"] % UI
    p_lvl = {l: v - (p_lvl["hi"] - p_data) for l, v in p_lvl.items()}
    print(f"note: P = {p_data * 1e12:.1f} ps at VDD, {p_lvl['lo'] * 1e12:.1f} ps at "
          f"VDD - 90 mV (data {(fr['lo']['tx'] - fr['hi']['tx']) * 1e12:+.1f} ps, clock "
          f"to the line input {(ck['lo']['t_rise'] - ck['hi']['t_rise']) * 1e12:+.1f} ps)")
    out.update(fr=fr)
    eye_w = min(fr[l]["tr"] - fr[l]["tl"] for l in fr)
    # ---- delay tables
    with Step("tables", decks=[r for nm, _, _, lv in SWEEPS for r in sweep_runs(nm, lv)]):
        tabs = {}
        for nm, path, n, levels in SWEEPS:
            txt = "".join(deck_result(started[r]) for r in sweep_runs(nm, levels))
            try:
                tabs[nm] = tables.parse(txt, n, path)
            except tables.TableError as e:
                fail(f"delay table: {e}")
        netl = env("SIGNOFF_NETLIST")
        tj = {"generated_by": f"benches/lane.py model (in-run tables, corner {corner}, "
                              f"{rundir})",
              "corner": corner,
              "netlists_sha256": {netl: sha256(netl),
                                  "benches/strobe.sp": sha256("benches/strobe.sp"),
                                  "benches/deskew.sp": sha256("benches/deskew.sp")},
              "strobe_ps": tabs["strobe"], "deskew_ps": tabs["deskew"]}
        tpath = os.path.join(rundir, "tables.json")
        with open(tpath, "w") as f:
            json.dump(tj, f, indent=1)
        for nm in ("strobe", "deskew"):
            t_ = tabs[nm]
            print(f"note: {nm} table: code 0 rise {t_['hi']['rise'][0]:.1f} ps, last code "
                  f"rise {t_['hi']['rise'][-1]:.1f} ps at VDD; largest step "
                  f"{tables.max_step(t_):.1f} ps")
    # K of model/budget.py eq. (1): the lane's branch in place against the deskew table
    kin = budget.inplace_term({l: ck[l]["far_ckl"] for l in LVL}, tabs["deskew"])
    print("note: the lane's far end to CKL in place less the deskew table at code 0: "
          + ", ".join(f"{e} {l} {(ck[l]['far_ckl'][e] - tabs['deskew'][l][e][0] * 1e-12) * 1e12:+.1f}"
                      f" ps" for l in LVL for e in EDGES)
          + "; K, both edges' mean: " + ", ".join(f"{l} {kin[('rise', l)] * 1e12:+.1f} ps"
                                                  for l in LVL))
    # the training emulates the lane, whose edges come K after the tables': its
    # data are taken K earlier (K at VDD, as P is at VDD)
    k_train = kin[("rise", "hi")]
    # ---- training
    with Step("train"):
        window = max(eye_w - DJ_PP, 0.0)
        trainer = os.path.join(ROOT, "rtl/train.py")
        if not os.path.isfile(trainer):
            fail("missing file rtl/train.py (the training call of the data interface)")
        cj = os.path.join(rundir, "codes.json")
        if os.path.exists(cj):
            os.remove(cj)
        cmd = [sys.executable, "rtl/train.py", "--tables", tpath, "--phase-ps",
               f"{(p_data - k_train) * 1e12:.2f}", "--window-ps", f"{window * 1e12:.2f}",
               "--seed", "1", "--out", cj]
        print("note: training: " + " ".join(cmd[1:]))
        with open(os.path.join(rundir, "train.log"), "w") as lf:
            r = subprocess.run(cmd, cwd=ROOT, stdout=lf, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            fail(f"rtl/train.py exited {r.returncode} (log {rundir}/train.log)")
        try:
            codes = json.load(open(cj))
            status = codes["status"]
            scode = int(codes["strobe"])
            dcodes = [int(x) for x in codes["deskew"]]
            flagged = [int(x) for x in codes.get("flagged", [0] * 8)]
            words = int(codes.get("words", 0))
        except (OSError, ValueError, KeyError, TypeError) as e:
            fail(f"codes.json from rtl/train.py unreadable: {e}")
        if status not in ("trained", "timeout") or len(dcodes) != 8 \
                or not 0 <= scode < 64 or not all(0 <= x < 32 for x in dcodes):
            fail(f"codes.json out of range: {codes}")
        dcode = dcodes[0]
        print(f"note: training status {status}: strobe {scode}, deskew {dcodes}, "
              f"flagged {flagged}, {words} words checked after training")
    # ---- margins
    times = budget.sample_times({l: ck[l]["c_fall"] for l in LVL},
                                {"strobe_ps": tabs["strobe"], "deskew_ps": tabs["deskew"]},
                                scode, dcode, kin)
    ph = budget.phases(times, p_lvl, UI)
    rj = {l: budget.rj(budget.Q_1E12, RJ_HOST, NOISE_V, fr[l]["k_in"], ck[l]["k_clk"])
          for l in LVL}
    qnt = tables.max_step(tabs["deskew"], dcode) * 1e-12 / 2
    # the duty line (model/duty.py): mismatch is not run in this bench; the
    # systematic duty is in the rising and falling tables and crossings
    try:
        duty_s, duty_src = duty.line(duty.row_limit_ps(ROOT))
    except duty.DutyError as e:
        fail(f"duty line: {e}")
    print(f"note: duty line {duty_s * 1e12:.1f} ps each side, from {duty_src}")
    # the aperture line (model/aperture.py): the latch_aperture row's limit where it is met
    try:
        apt_s, apt_src = aperture.line(aperture.row_limit_ps(ROOT), corner)
    except aperture.ApertureError as e:
        fail(f"aperture line: {e}")
    print(f"note: aperture line {apt_s * 1e12:.1f} ps each side, from {apt_src}")
    early, late = {}, {}
    for l in LVL:
        f = fr[l]
        common = {"dj": DJ_PP / 2, "rj": rj[l], "duty": duty_s, "quant": qnt,
                  "aperture": apt_s}
        early[l] = dict(common, isi=f["tl"] - f["tx"], offset=f["tlo"] - f["tl"])
        late[l] = dict(common, isi=f["tx"] + UI - f["tr"], offset=f["tr"] - f["tro"])
    # the held step's reads (model/budget.py eq. 6-8) beside the word-rate toggle
    try:
        held = budget.held_extremes(ck["held"])
    except ValueError as e:
        fail(f"held step: {e}")
    sup = budget.supply_term(ph, held)
    me, we, ml, wl, all_e, all_l = budget.margins(ph, UI, early, late, held)
    tab_supply = {e: times[(e, "lo")] - times[(e, "hi")] for e in EDGES}
    ph_supply = {e: ph[(e, "lo")] - ph[(e, "hi")] for e in EDGES}
    ckl_duty = {l: (times[("fall", l)] - times[("rise", l)]) - UI for l in LVL}
    for l in LVL:
        print(f"note: [{l}] budget each side (ps): host DJ {DJ_PP / 2 * 1e12:.1f}; RJ "
              f"{rj[l] * 1e12:.1f} (Q {budget.Q_1E12}, host {RJ_HOST * 1e12:.0f} ps rms, "
              f"{NOISE_V * 1e3:.0f} mV rms at {fr[l]['k_in'] * 1e-9:.3f} mV/ps data, "
              f"{ck[l]['k_clk'] * 1e-9:.3f} mV/ps clock); ISI {early[l]['isi'] * 1e12:.1f} "
              f"early / {late[l]['isi'] * 1e12:.1f} late (PDA); offset {OFFSET_V * 1e3:.0f}"
              f" mV: {early[l]['offset'] * 1e12:.1f} / {late[l]['offset'] * 1e12:.1f}; CKL "
              f"duty {duty_s * 1e12:.1f} (mismatch, model/duty.py; systematic "
              f"{ckl_duty[l] * 1e12:+.1f}, in the phases); quantisation {qnt * 1e12:.1f}; "
              f"aperture {apt_s * 1e12:.1f}; sum {sum(early[l].values()) * 1e12:.1f} "
              f"early, {sum(late[l].values()) * 1e12:.1f} late")
    print(f"note: supply, VDD - 90 mV against VDD: tables at the trained codes rise "
          f"{tab_supply['rise'] * 1e12:+.1f} ps, fall {tab_supply['fall'] * 1e12:+.1f} ps; "
          f"sampling phase against the data rise {ph_supply['rise'] * 1e12:+.1f} ps, "
          f"fall {ph_supply['fall'] * 1e12:+.1f} ps (judged through the phases)")
    for (e, l), v in sorted(ph.items()):
        print(f"note: {e} edge at {l}: {v * 1e12:.1f} ps after the mean crossing, "
              f"margin early {all_e[f'{e}_{l}'] / UI:.3f} UI, late "
              f"{all_l[f'{e}_{l}'] / UI:.3f} UI")
    for (e, l), (dmin, dmax) in sorted(held.items()):
        print(f"note: held step to {l}, {e} edge: {dmin * 1e12:+.1f} .. {dmax * 1e12:+.1f} ps "
              f"from the level's settled phase: {(ph[(e, l)] + dmin) * 1e12:.1f} .. "
              f"{(ph[(e, l)] + dmax) * 1e12:.1f} ps after the mean crossing, margin early "
              f"{all_e[f'{e}_{l}_held'] / UI:.3f} UI, late {all_l[f'{e}_{l}_held'] / UI:.3f} UI")
    for (e, side), (v, src) in sorted(sup.items()):
        print(f"note: supply term, {e} edge, {side}: {v * 1e12:.1f} ps ({src}; model/budget.py "
              f"eq. 8)")
    print(f"note: worst early: {we}; worst late: {wl}")
    if duty_s * 1e12 > duty.row_limit_ps(ROOT):
        lim = duty.row_limit_ps(ROOT) * 1e-12
        me9, _, ml9, _, _, _ = budget.margins(
            ph, UI, {l: dict(early[l], duty=lim) for l in LVL},
            {l: dict(late[l], duty=lim) for l in LVL}, held)
        print(f"note: not judged: with the duty line at the row's limit ({lim * 1e12:g} ps) "
              f"the margins would read early {me9 / UI:.4f} UI, late {ml9 / UI:.4f} UI")
    h = fr["hi"]
    np.savez_compressed(os.path.join(rundir, "model.npz"),
                        t=h["pu"].t, hu=h["pu"].h, hu_lo=fr["lo"]["pu"].h, ui=UI,
                        tx=h["tx"], tx_lo=fr["lo"]["tx"], u0=h["u0"], offset=OFFSET_V,
                        ph=np.array([ph[k] for k in sorted(ph)]),
                        phn=np.array([f"{e}_{l}" for e, l in sorted(ph)]),
                        sum_early=max(sum(early[l].values()) for l in LVL),
                        sum_late=max(sum(late[l].values()) for l in LVL),
                        me=me, ml=ml, corner=corner, rundir=rundir,
                        scode=scode, dcode=dcode, status=status)
    # the held step's worst phase excursion: the largest |d| of eq. (6) over both
    # steps, both edges and every read from 2 to 60 ns after the step
    held_worst = max(max(abs(a), abs(b)) for a, b in held.values())
    isi_e = max(early[l]["isi"] for l in LVL)
    isi_l = max(late[l]["isi"] for l in LVL)
    ofs_e = max(early[l]["offset"] for l in LVL)
    ofs_l = max(late[l]["offset"] for l in LVL)
    rjw = max(rj.values())
    figs = [("margin_early_ui", me / UI, ".4f"), ("margin_late_ui", ml / UI, ".4f"),
            ("budget_dj_ps", DJ_PP / 2 * 1e12, ".1f"), ("budget_rj_ps", rjw * 1e12, ".1f"),
            ("budget_isi_early_ps", isi_e * 1e12, ".1f"),
            ("budget_isi_late_ps", isi_l * 1e12, ".1f"),
            ("isi_input_early_ps", max(fr[l]["isi_in"][0] for l in LVL) * 1e12, ".1f"),
            ("isi_input_late_ps", max(fr[l]["isi_in"][1] for l in LVL) * 1e12, ".1f"),
            ("budget_offset_early_ps", ofs_e * 1e12, ".1f"),
            ("budget_offset_late_ps", ofs_l * 1e12, ".1f"),
            ("budget_duty_ps", duty_s * 1e12, ".1f"),
            ("budget_quant_ps", qnt * 1e12, ".1f"),
            ("budget_supply_rise_ps", tab_supply["rise"] * 1e12, ".1f"),
            ("budget_supply_fall_ps", tab_supply["fall"] * 1e12, ".1f"),
            ("phase_supply_rise_ps", ph_supply["rise"] * 1e12, ".1f"),
            ("phase_supply_fall_ps", ph_supply["fall"] * 1e12, ".1f"),
            ("held_step_phase_ps", held_worst * 1e12, ".1f"),
            ("held_step_early_ps", -min(v[0] for v in held.values()) * 1e12, ".1f"),
            ("held_step_late_ps", max(v[1] for v in held.values()) * 1e12, ".1f"),
            ("supply_early_ps", max(sup[(e, "early")][0] for e in EDGES) * 1e12, ".1f"),
            ("supply_late_ps", max(sup[(e, "late")][0] for e in EDGES) * 1e12, ".1f"),
            ("budget_aperture_ps", apt_s * 1e12, ".1f"),
            ("preamp_large_signal_ps", 0.5 * (fr["hi"]["wdly"] + fr["lo"]["wdly"]) * 1e12,
             ".1f"),
            ("inplace_k_hi_ps", kin[("rise", "hi")] * 1e12, ".1f"),
            ("inplace_k_lo_ps", kin[("rise", "lo")] * 1e12, ".1f"),
            ("ckl_duty_hi_ps", ckl_duty["hi"] * 1e12, ".1f"),
            ("ckl_duty_lo_ps", ckl_duty["lo"] * 1e12, ".1f"),
            ("phase_ps", p_data * 1e12, ".1f"), ("window_ps", window * 1e12, ".1f"),
            ("model_eye_width_ps", eye_w * 1e12, ".1f"),
            ("wiener_pulse_error_pct", max(fr[l]["werr"] for l in LVL), ".1f"),
            ("strobe_code", scode, "d"), ("deskew_code", dcode, "d"),
            ("trained", 1 if status == "trained" else 0, "d"),
            ("train_flagged_lanes", sum(1 for x in flagged if x), "d"),
            ("train_words", words, "d")]
    for n, v, _ in figs:
        if v is None or not np.isfinite(v):
            fail(f"figure {n} was not measured")
    out.update(figs=figs, scode=scode, dcode=dcode, ph=ph, p_data=p_data, times=times)
    return out


# ---------------------------------------------------------------- the lane
# The loops of the IP and the nodes that hold each one's state (design review D1:
# every loop runs free, started from its settled state by initial conditions found
# in the same run). Paths below the deck's instances Xclk (clkpath) and Xlane (lane,
# whose analogue part is Xana).
STB_LOOP = {"vc": "xstb.vc", "vr": "xstb.vr", "vz": "xstb.xdcc.vz",
            "fp": "xstb.xdcc.fp", "fn": "xstb.xdcc.fn"}                  # under Xclk
CPL_NODES = {"ga": "xdsk.ga", "gb": "xdsk.gb", "vb": "xdsk.xout.vb",
             "xa": "xdsk.xout.xa", "xb": "xdsk.xout.xb",
             # the deskew line's own duty loop (dsk_dcc): its integrator VZ behind
             # RZ from VI, balanced when VI = KD (the actuator's reference), and
             # its sense means SP, SN
             "dvz": "xdsk.xdcc.vz", "dvi": "xdsk.xdcc.vi", "dkd": "xdsk.xdcc.kd",
             "dsp": "xdsk.xdcc.sp", "dsn": "xdsk.xdcc.sn",
             "dlp": "xdsk.xdcc.lp", "dln": "xdsk.xdcc.ln"}            # under the lane's Xana
SETTLE_T = 40e-9             # a settling pass's length (see settle): the clock reaches
                             # the strobe line's duty sensor about 8 ns in
SETTLE_WIN = 10e-9           # its two closing windows, one droop period (two words) each
SETTLE_PASSES = 1            # a second pass, started from the first's closing window,
                             # moved the capacitors' start by 3-14 mV over the corners
                             # (make lane-cm on commits a3a0446 and c9540bd), while the
                             # whole deck's own gate GA moves by 54-85 mV during its run
                             # (tt, ss_hot); with two passes every lane figure at tt and
                             # ss_hot held within 0.0001 ps/mV, 0.01 mV of VC - VR and
                             # 0.1 ps of CKL duty, and the settle step took 42-48 CPU-s
                             # more (design failures, the run time of the model and lane
                             # benches)
CLK_STILL = -0.25            # the forwarded clock's still level before its first edge
                             # (switch state). At the midpoint (0) the clock path's
                             # current-mode stages balance at the operating point, and
                             # the duty loop's first moves after t = 0 flipped the still
                             # line: lane-clock edges at 1.0, 2.4, 3.6 and 5.1 ns, before
                             # the clock reached the pads (design-time deck at tt, the
                             # strobe line's redesigned loop); a start 5 mV off the
                             # loop's balance left the coupling's drains at 1.02/1.80 V
                             # in one deck and 1.39/1.43 V in another. A quarter of the
                             # swing rests every stage on one side, the same in every
                             # deck of the run, with a quarter of the channel's slow tail
                             # that a still -1 leaves (the clock deck's note). The deck
                             # checks its own static drains against the passes'
STATIC_TOL = 0.020           # V
LANE_VCM = float(os.environ.get("KARLRX_LANE_VCM", "1.2"))
                             # the host's common mode in the whole deck and the settling
                             # pass: the specification's 1.2 V; the common-mode runs
                             # outside CI (make lane-cm) set 1.0 and 1.4 V


def droop_lines():
    """The slice supplies: lane (vddl, current through Vml) and clock path (vddc,
    Vmc), both stepping down by the droop with every rising WCK edge (a bench
    toggle flip-flop on WCK, starting at the full supply)."""
    return [
        "* slice supplies: lane and clock path apart; both step down by the",
        "* droop with every rising WCK edge (a bench toggle flip-flop on WCK)",
        "Btm 0 tm I = 1m*(1-v(tq)-v(tm))*0.5*(1-tanh(50*(v(wck)-{vdd}/2)))",
        "Ctm tm 0 10f",
        "Rtm tm 0 1G",
        "Bts 0 ts I = 1m*(v(tm)-v(ts))*0.5*(1+tanh(50*(v(wck)-{vdd}/2)))",
        "Cts ts 0 10f",
        "Rts ts 0 1G",
        "Btq tq0 0 V = 0.5*(1+tanh(20*(v(ts)-0.5)))",
        "Rtq tq0 tq 1k",
        "Ctq tq 0 30f",
        f"Bvl vls 0 V = {{vdd}} - {DROOP}*v(tq)",
        "Vml vls vddl 0",
        f"Bvc vcs 0 V = {{vdd}} - {DROOP}*v(tq)",
        "Vmc vcs vddc 0",
    ]


def host_lines(bits, clk, clk_idle, vcm):
    """Host data and clock through pads and channel to xdp/xdn and xcp/xcn."""
    h = f" vcm={vcm:g}"
    return [
        "* host patterns: switch state in volts, 200 ps linear ramps",
        pattern("pd", "pd", bits, -1.0) if any(bits) else "Vpd pd 0 -1",
        pattern("pc", "pc", clk, clk_idle),
        f"Xhd pd hdp hdn host{h}",
        f"Xhc pc hcp hcn host{h}",
        "Xpdh hdp hdn pad",
        "Xchd hdp hdn xdp xdn chan",
        "Xpdr xdp xdn pad",
        "Xpch hcp hcn pad",
        "Xchc hcp hcn xcp xcn chan",
        "Xpcr xcp xcn pad",
    ]


def clkpath_line(scode, sup):
    return instance("Xclk", os.path.join(ROOT, "lane/clkpath.spice"), "clkpath", {
        "CKP": "xcp", "CKN": "xcn", "IREF": "iref", "CKS": "cks", "CKSB": "cksb",
        "WCK": "wck", "LD": "ld", "NBIAS": "nbias", "NDLY": "ndly", "VDD": sup,
        "VSS": "0"}, ("S", scode, sup))


def lane_ana_line(inst, dcode, sup):
    return instance(inst, os.path.join(ROOT, "lane/lane.spice"), "lane_ana", {
        "INP": "xdp", "INN": "xdn", "CKS": "cks", "CKSB": "cksb", "QE": "qe", "QO": "qo",
        "CKD": "ckd", "CKDB": "ckdb", "VP": "vp", "VN": "vn", "CKL": "ckl",
        "CKLB": "cklb", "NBIAS": "nbias", "NDLY": "ndly", "VDD": sup, "VSS": "0"},
        ("D", dcode, sup))


def loop_probes(lane_path):
    """The loops' state nodes as saved vectors, keyed as in STB_LOOP / CPL_NODES."""
    p = {k: f"v(xclk.{n})" for k, n in STB_LOOP.items()}
    p.update({k: f"v({lane_path}.{n})" for k, n in CPL_NODES.items()})
    return p


def settle_deck(title, scode, dcode, vdd, temp, raw, ic):
    """A settling pass: the same clock path at the trained strobe code and the
    lane without its deserialiser (lane_ana, the same level the lane instances) at
    the trained deskew code, the same host clock (from its still level) through the
    same channel, the data pair at the host's idle, the same droop toggled by the
    pass's own WCK; every loop free, from the operating point with the initial
    conditions ic. The deserialiser and the data
    pattern are left out: they load neither loop (the deserialiser hangs on the
    c2c's output)."""
    L = [f"* {title}"] + header_lines(vdd, temp) + includes()
    clk = [1 if k % 2 == 0 else 0 for k in range(int(SETTLE_T / UI) + 2)]
    pr = loop_probes("xana")
    probes = " ".join(list(pr.values()) + ["v(vddl)", "v(ckl)", "v(cklb)", "v(wck)"])
    L += host_lines([], clk, CLK_STILL, LANE_VCM) + droop_lines() + [
        f"Iref iref 0 {IREF}",
        clkpath_line(scode, "vddc"),
        lane_ana_line("Xana", dcode, "vddl"),
        "* the deserialiser's wires on the c2c's and latches' outputs, as in lane",
        "CWD1 ckd 0 15f",
        "CWD2 ckdb 0 15f",
        "CWQ1 qe 0 9f",
        "CWQ2 qo 0 9f",
    ] + ic_lines(pr, ic) + tran_control(SETTLE_T, probes, raw)
    return "\n".join(L) + "\n"


def ic_lines(pr, ic):
    """Initial conditions of the operating point (ngspice holds an .ic net at its
    value there and lets it go at t = 0) for the loops' state nets: the strobe
    line's duty loop at its balance (VC = VZ = VR, its sense means FP = FN at the
    spine head's mean level: the state of a line without mismatch, cells/stb_dcc's
    note), the coupling gates GA and GB."""
    if not ic:
        return []
    return [f".ic {pr['vz']}={ic['vr']:.6f} {pr['vc']}={ic['vr']:.6f}",
            f".ic {pr['fp']}={ic['sm']:.6f} {pr['fn']}={ic['sm']:.6f}",
            f".ic {pr['dvz']}={ic['kd']:.6f} {pr['dvi']}={ic['kd']:.6f}",
            f".ic {pr['dsp']}={ic['lm']:.6f} {pr['dsn']}={ic['lm']:.6f}",
            f".ic {pr['ga']}={ic['ga']:.6f} {pr['gb']}={ic['gb']:.6f}"]


def pass_reading(raw):
    """One settling pass read over its two closing windows (W1, W2, one droop
    period each): the strobe loop integrator's start and drift rate (the change
    of its mean from W1 to W2), and over W2 each coupling capacitor's voltage
    against its gate's settled mean (drain's mean - VB's mean) and the loop
    figures."""
    w = read_raw(raw)
    t = w["time"]
    pr = loop_probes("xana")
    for k, n in pr.items():
        if n not in w:
            fail(f"settling pass: no {n} in its raw file")
    if t[-1] < SETTLE_T * 0.999:
        fail(f"settling pass stopped at {t[-1]:.3e} s")
    w1 = (t > t[-1] - 2 * SETTLE_WIN) & (t <= t[-1] - SETTLE_WIN)
    w2 = t > t[-1] - SETTLE_WIN

    def mean(y, sel):
        if sel.sum() < 3:
            fail("settling pass: too few points in a window")
        return float(TRAPZ(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    vz = w[pr["vz"]]
    return {"vz": float(vz[0]), "vz_rate": (mean(vz, w2) - mean(vz, w1)) / SETTLE_WIN,
            "vcvr": mean(w[pr["vc"]] - w[pr["vr"]], w2),
            "ga_vb": mean(w[pr["ga"]] - w[pr["vb"]], w2),
            "dvi_kd": mean(w[pr["dvi"]] - w[pr["dkd"]], w2),
            "dvz_rate": (mean(w[pr["dvz"]], w2) - mean(w[pr["dvz"]], w1)) / SETTLE_WIN,
            "gb_vb": mean(w[pr["gb"]] - w[pr["vb"]], w2),
            "cap_a": mean(w[pr["xa"]] - w[pr["vb"]], w2),
            "cap_b": mean(w[pr["xb"]] - w[pr["vb"]], w2)}


def static_start(rundir, corner, scode, dcode, vdd, temp):
    """The deck's static start: an operating point of the settling pass's deck
    with no initial conditions, the clock still at CLK_STILL. It
    gives the coupling's drains XA, XB and VB, the strobe loop's reference VR and
    its sense means FP, FN."""
    pr = loop_probes("xana")
    deck = settle_deck(f"karlrx lane static start: corner {corner}", scode, dcode, vdd, temp,
                       "", None)
    a = deck.index(".option klu")
    names = ("xa", "xb", "vb", "vr", "fp", "fn", "dkd", "dlp", "dln")
    deck = deck[:a] + "\n".join([
        ".option klu", ".control", "set num_threads=1", "op",
        "print " + " ".join(pr[k] for k in names), "quit", ".endc", ".end"]) + "\n"
    txt = run_ngspice(deck, "settle_op", rundir)
    out = {}
    for k in names:
        m = re.search(re.escape(pr[k]) + r"\s*=\s*([-+0-9.eE]+)", txt)
        if not m:
            fail(f"static start: no {pr[k]} printed")
        out[k] = float(m.group(1))
    return out


def settle(rundir, corner, scode, dcode, vdd, temp):
    """The loops' start for the whole deck, found in this run. The static start
    (static_start: an operating point of the settling pass's deck, the clock
    still at CLK_STILL) gives the strobe line's duty loop its balance, VC = VZ
    = VR and FP = FN at the spine head's mean level, the settled state of a line
    without mismatch (cells/stb_dcc's note); the passes read how far it drifts
    from there (VZ's rate and VC - VR over the closing windows, printed).
    The latch clock driver's coupling holds its state as the coupling
    capacitors' charge, which settles with the bias's slow time constant (tens
    to hundreds of ns). The first pass's start assumes that, settled, no mean
    current flows in the gate resistors, so that each gate's mean is VB's and
    each capacitor holds its drain's mean less VB's mean (the deskew line's duty
    loop steers a mean current into the gates, so this is an estimate: design
    failures, the lane deck with every loop free). The first pass starts the capacitors as a balanced clock leaves them
    (the drains' static mid-level less VB), each further pass (SETTLE_PASSES)
    from the one before's closing window, and the whole deck from the last's:
    at the static start each gate is its drain's static level less its
    capacitor's voltage."""
    s0 = static_start(rundir, corner, scode, dcode, vdd, temp)
    mid = 0.5 * (s0["xa"] + s0["xb"]) - s0["vb"]
    ic = {"vr": s0["vr"], "sm": 0.5 * (s0["fp"] + s0["fn"]), "kd": s0["dkd"],
          "lm": 0.5 * (s0["dlp"] + s0["dln"]), "ga": s0["xa"] - mid, "gb": s0["xb"] - mid}
    reads = []
    for k in range(SETTLE_PASSES):
        raw = os.path.join(rundir, f"settle{k + 1}.raw")
        run_ngspice(settle_deck(f"karlrx lane settling pass {k + 1}: corner {corner}, strobe "
                                f"{scode}, deskew {dcode} (trained)", scode, dcode, vdd,
                                temp, raw, ic), f"settle{k + 1}", rundir)
        r = pass_reading(raw)
        reads.append(r)
        ic = dict(ic, ga=s0["xa"] - r["cap_a"], gb=s0["xb"] - r["cap_b"])
    print(f"note: static start (clock still at {CLK_STILL:+g}): the coupling's drains "
          f"{s0['xa']:.4f} / {s0['xb']:.4f} V, VB {s0['vb']:.4f} V; the strobe loop's VR "
          f"{s0['vr']:.4f} V, sense means {s0['fp']:.4f} / {s0['fn']:.4f} V")
    for k, r in enumerate(reads):
        print(f"note: settling pass {k + 1} ({SETTLE_T * 1e9:.0f} ns): the strobe loop from "
              f"its balance drifts {r['vz_rate'] * 1e-6:+.3f} mV/ns over the last "
              f"{2 * SETTLE_WIN * 1e9:.0f} ns, VC - VR {r['vcvr'] * 1e3:+.2f} mV; the deskew "
              f"line's loop drifts {r['dvz_rate'] * 1e-6:+.3f} mV/ns, VI - KD "
              f"{r['dvi_kd'] * 1e3:+.2f} mV; coupling "
              f"gates against VB {r['ga_vb'] * 1e3:+.2f} / {r['gb_vb'] * 1e3:+.2f} mV, "
              f"capacitors {r['cap_a']:.4f} / {r['cap_b']:.4f} V")
    print(f"note: the whole deck's start: strobe loop VZ = VC = VR = {ic['vr']:.4f} V, FP = "
          f"FN = {ic['sm']:.4f} V; deskew loop VZ = VI = KD = {ic['kd']:.4f} V, SP = SN = "
          f"{ic['lm']:.4f} V; GA {ic['ga']:.4f} V, GB {ic['gb']:.4f} V")
    ic["xa0"], ic["xb0"] = s0["xa"], s0["xb"]
    return ic


def lane_deck(title, bits, scode, dcode, vdd, temp, tstop, raw, st):
    """The whole lane: host -> pads -> channel -> pads -> lane, clock likewise;
    every loop free from the settled state st of the settling pass."""
    L = [f"* {title}"] + header_lines(vdd, temp) + includes()
    clk = [1 if k % 2 == 0 else 0 for k in range(len(bits))]
    pr = loop_probes("xlane.xana")
    probes = ("v(pd) v(pc) v(rp) v(rn) v(xdp) v(xdn) v(xcp) v(xcn) v(vp) v(vn) v(ckl)"
              " v(cklb) v(wck) v(ld) v(vddl) v(vddc) i(vml) i(vmc) v(q0) v(q1) v(q2)"
              " v(q3) v(q4) v(q5) v(q6) v(q7) " + " ".join(pr.values()))
    L += [
        f"* the forwarded clock starts from a still level of {CLK_STILL:g} (a quarter of its",
        "* swing below the midpoint), as in the settling passes: every current-mode stage",
        "* rests on one side, the same in every deck of the run (the start from the host's",
        "* idle and its settling is the start-up run's, make lane-startup)",
    ] + host_lines(bits, clk, CLK_STILL, LANE_VCM) + [
        "* replica of the same host, same parameters and pattern, into 100 ohm: VOD",
        f"Xhr pd rp rn host vcm={LANE_VCM:g}",
        "Rload rp rn 100",
    ] + droop_lines() + [
        f"Iref iref 0 {IREF}",
        "* clock path; strobe code pins at its supply (1) or ground (0)",
        clkpath_line(scode, "vddc"),
        "* the lane under test; deskew code pins at its supply (1) or ground (0)",
        instance("Xlane", os.path.join(ROOT, "lane/lane.spice"), "lane", dict(
            {"INP": "xdp", "INN": "xdn", "CKS": "cks", "CKSB": "cksb", "LD": "ld",
             "VP": "vp", "VN": "vn", "CKL": "ckl", "CKLB": "cklb", "NBIAS": "nbias",
             "NDLY": "ndly", "VDD": "vddl", "VSS": "0"},
            **{f"Q{i}": f"q{i}" for i in range(8)}), ("D", dcode, "vddl")),
        "* every loop free, started from its settled state found by this run's settling",
        "* passes: the strobe line's duty loop's integrator (VZ and VC), the",
        "* latch clock driver's coupling gates where the capacitors' settled charge",
        "* puts them at the static start (initial conditions of the operating point only)",
    ] + ic_lines(pr, st) + [
        f"* KLU sparse solver and a {LANE_TMAX * 1e12:g} ps step ceiling",
    ] + tran_control(tstop, probes, raw)
    return "\n".join(L) + "\n"


def tran_control(tstop, probes, raw):
    """The end of every whole-lane deck: the transient (2 ps print step, the
    LANE_TMAX step ceiling) and a control block that runs it on one thread and
    writes only the probed vectors to the raw file."""
    return [
        ".option klu",
        f".tran 2p {tstop * 1e9:.3f}n 0 {LANE_TMAX * 1e12:g}p",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "* keep only the probed vectors, not every node of the deck",
        f"save {probes}",
        "run",
        f"write {raw} {probes}",
        "quit",
        ".endc",
        ".end",
    ]


def circ_mean(phases, period):
    a = 2 * np.pi * np.asarray(phases) / period
    return (math.atan2(np.mean(np.sin(a)), np.mean(np.cos(a))) / (2 * np.pi)
            * period) % period


def pair_delays(t_host, t_out, name, t_from):
    """Delay of each output edge from its host edge: the first output edge
    answers the first host edge (both start from DC), which fixes the whole
    number of UIs; the pairing window (half a UI either side) is then centred
    on the delays of the edges after t_from (the circular mean, modulo a UI).
    The first edge alone may come out of the start-up a fraction of a UI off
    (the latch clock pair's first edges at ss_cold: a whole-deck run put the
    settled delays 312 ps from it, on the window's boundary, and its edges fell
    to two host edges 625 ps apart by the supply level)."""
    if len(t_out) < 4 or len(t_host) < 4:
        fail(f"{name}: too few edges ({len(t_out)} out, {len(t_host)} host)")
    d0 = t_out[0] - t_host[0]
    if d0 <= 0:
        fail(f"{name}: first edge precedes the host's")

    def pair(dref):
        ref = t_out - dref
        j = np.clip(np.searchsorted(t_host, ref), 1, len(t_host) - 1)
        jj = np.where(np.abs(t_host[j - 1] - ref) < np.abs(t_host[j] - ref), j - 1, j)
        return t_out - t_host[jj]

    d = pair(d0)
    late = t_out > t_from
    if late.sum() < 4:
        fail(f"{name}: too few edges after {t_from * 1e9:.2f} ns ({late.sum()})")
    c = circ_mean(d[late] - d0, UI)
    d0 += c - UI if c > UI / 2 else c
    d = pair(d0)
    ok = np.abs(d - d0) < UI / 2
    return d, ok, d0


def run_lane(rundir, corner, vdd, temp, mod):
    scode, dcode = mod["scode"], mod["dcode"]
    bits = prbs7(N_LANE)
    if abs(LANE_VCM - 1.2) > 1e-9:
        print(f"note: host common mode {LANE_VCM:g} V in the settling pass and the whole "
              f"deck (the model's decks keep 1.2 V)")
    with Step("settle"):
        st = settle(rundir, corner, scode, dcode, vdd, temp)
    with Step("lane"):
        tstop = T0 + N_LANE * UI
        raw = os.path.join(rundir, "lane.raw")
        run_ngspice(lane_deck(f"karlrx lane: PRBS7 1.6 Gb/s, corner {corner}, strobe "
                              f"{scode}, deskew {dcode} (trained)", bits, scode, dcode,
                              vdd, temp, tstop, raw, st), "lane", rundir)
    with Step("check"):
        figs = check_lane(raw, bits, tstop, corner, vdd, mod, rundir, st)
    try:
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import plots
        plots.eye_png(os.path.join(rundir, "eye.npz"), os.path.join(rundir, "eye.png"))
    except Exception as e:      # the eye plot is part of this bench's output
        fail(f"eye plot: {e}")
    return figs


CKL_SETTLED = 15e-12         # the lane clock has settled once every half period
                             # holds within this of UI (design review E4: +-133 ps
                             # 20-30 ns into the lane deck at tt, within +-15 ps
                             # only after 60 ns)
MIN_TIMING_BITS = 127        # bits after the settling that the timing readings need:
                             # one PRBS7 period, so that the eyes see every pattern


def ckl_settled(tc, tw, t_start, tstop):
    """Where the lane's timing readings start (design review E4): the first word
    edge (WCK falling, in tw) at or after the last CKL - CKLB crossing (tc) that
    ends a half period more than CKL_SETTLED from UI. Returns (t_read, (min, max)
    of the half periods less UI that end after t_read, the same over those that
    end after t_start). Too few settled bits left, or none, fails the bench."""
    hp = np.diff(tc) - UI
    end = tc[1:]
    bad = np.nonzero(np.abs(hp) > CKL_SETTLED)[0]
    t_set = end[bad[-1]] if len(bad) else tc[0]
    later = tw[tw >= t_set]
    if len(later) == 0 or (tstop - later[0]) / UI < MIN_TIMING_BITS:
        fail(f"the lane clock's half periods hold within +-{CKL_SETTLED * 1e12:.0f} ps of "
             f"{UI * 1e12:.0f} ps only from {t_set * 1e9:.2f} ns: "
             f"{max(0.0, (tstop - t_set) / UI):.0f} bits remain, fewer than the "
             f"{MIN_TIMING_BITS} the timing readings need")
    t_read = float(max(later[0], t_start))
    r = end > t_read
    a = end > t_start
    if r.sum() < 2 or a.sum() < 2:
        fail("too few lane-clock half periods after the start-up")
    return t_read, (float(hp[r].min()), float(hp[r].max())), \
        (float(hp[a].min()), float(hp[a].max()))


def check_lane(raw, bits, tstop, corner, vdd, mod, rundir, st=None):
    """The lane deck's figures from its raw file (words, errors, launch, droop,
    supply sensitivity, eyes against the model, energy)."""
    scode, dcode = mod["scode"], mod["dcode"]
    w = read_raw(raw)
    t = w["time"]
    if t[-1] < tstop * 0.999:
        fail(f"lane deck stopped at {t[-1]:.3e} s")
    # ---- words: Q[7:0] at WCK falling edges, Q0 earliest
    wf = crossings(t, w["v(wck)"], vdd / 2, "fall")
    ld = crossings(t, w["v(ld)"], vdd / 2, "rise")
    if len(ld) == 0:
        fail("LD never rose: the deserialiser never loaded a word")
    tw = wf[wf > ld[0]]
    if len(tw) < 8:
        fail(f"only {len(tw)} WCK falling edges after the first load: the word clock "
             f"did not run")
    rx, mid = [], 0
    for tk in tw:
        for q in range(8):
            vq = float(np.interp(tk, t, w[f"v(q{q})"]))
            vs = float(np.interp(tk, t, w["v(vddl)"]))
            if abs(vq - vs / 2) < 0.3 * vs:
                mid += 1
                rx.append(-1)          # neither level: counted as an error
            else:
                rx.append(1 if vq > vs / 2 else 0)
    rx = np.array(rx)
    ref = np.array(prbs7(127 + 7))[:127]
    bestk, besterr = None, None
    for k in range(127):
        e = int(np.sum(np.resize(np.roll(ref, -k), len(rx)) != rx))
        if besterr is None or e < besterr:
            bestk, besterr = k, e
    bits_checked = len(rx)
    # the droop, energy and loop readings start at the first compared word's WCK
    # edge; the timing readings (ps/mV, phases, duty, eyes) once the lane clock
    # has settled (t_read, below; design review E4)
    t_start = tw[0]
    print(f"note: {len(tw)} words from WCK falling edges after the first load (LD at "
          f"{ld[0] * 1e9:.2f} ns; first word at {tw[0] * 1e9:.2f} ns); stream aligned once against "
          f"PRBS7 at offset {bestk}; {mid} Q samples at neither level")
    # ---- launch: replica host into 100 ohm
    m = t > T0
    vod = w["v(rp)"][m] - w["v(rn)"][m]
    launch = (vod.max() - vod.min()) * 1e3
    # ---- droop at the supply pins
    vl = w["v(vddl)"]
    mm = t > t_start
    hi = vl[mm] > vdd - DROOP / 2
    if hi.all() or (~hi).all():
        fail("the supply never stepped")
    droop = (np.median(vl[mm][hi]) - np.median(vl[mm][~hi])) * 1e3
    # ---- delays: host clock edge -> CKL edge; host data edge -> VP-VN crossing
    clk = [1 if k % 2 == 0 else 0 for k in range(len(bits))]
    th_c = edge_times(clk, 0)
    th_d = edge_times(bits, 0)
    # the lane clock's edges: crossings of the pair CKL - CKLB
    # The latch clock pair is AC-coupled in the deskew line's last stage; before
    # the clock arrives it rests on the side of the still clock (CLK_STILL), and
    # the clock pins' difference at a quarter of its swing. Their edges are
    # crossings of a real swing (hysteresis of 0.2 V on CKL - CKLB, which
    # swings about +-0.9 V, and 50 mV on the pins, about +-0.2 V).
    tc, crise = crossings_hyst(t, w["v(ckl)"] - w["v(cklb)"], 0.2)
    vdiff = w["v(vp)"] - w["v(vn)"]
    tx, _ = crossings(t, vdiff, 0.0)
    tpc, _ = crossings_hyst(t, w["v(xcp)"] - w["v(xcn)"], 0.05)
    tpd, _ = crossings(t, w["v(xdp)"] - w["v(xdn)"], 0.0)
    if len(tpc) == 0 or len(tc) == 0:
        fail("the forwarded clock never reached the clock pins or the latch clock pair")
    # ---- the lane clock settled (design review E4): the timing readings (ps/mV,
    # the sampling phases, the duty, the eyes) start at the first word edge after
    # which every half period of CKL - CKLB holds within CKL_SETTLED of UI, to the
    # run's end; the errors above are counted over every word from the first load
    t_read, hp_read, hp_all = ckl_settled(tc, tw, t_start, tstop)
    print(f"note: the lane clock's half periods hold within +-{CKL_SETTLED * 1e12:.0f} ps "
          f"of {UI * 1e12:.0f} ps from {t_read * 1e9:.2f} ns: timing read over the "
          f"{int(np.sum(tw > t_read))} words after it ({(tstop - t_read) / UI:.0f} bits), "
          f"half periods {UI * 1e12 + hp_read[0] * 1e12:.1f}..{UI * 1e12 + hp_read[1] * 1e12:.1f}"
          f" ps there; over every compared word (from {t_start * 1e9:.2f} ns) "
          f"{UI * 1e12 + hp_all[0] * 1e12:.1f}..{UI * 1e12 + hp_all[1] * 1e12:.1f} ps")
    dc, okc, _ = pair_delays(th_c, tc, "CKL", t_read)
    dx, okx, _ = pair_delays(th_d, tx, "VP-VN", t_read)
    dpc, okpc, _ = pair_delays(th_c, tpc, "clock pins", t_read)
    dpd, okpd, _ = pair_delays(th_d, tpd, "data pins", t_read)
    if not (okc.all() and okx.all() and okpc.all() and okpd.all()):
        print(f"note: unpaired edges: CKL {np.sum(~okc)}, VP-VN {np.sum(~okx)}, "
              f"clock pins {np.sum(~okpc)}, data pins {np.sum(~okpd)}")
    chan_c = np.median(dpc[okpc])
    chan_d = np.median(dpd[okpd])

    def mean_supply(tend, dly, chan):
        """Mean lane supply over an edge's on-chip flight: from its arrival at
        the receiver's pads (host edge + channel) to tend."""
        a = tend - max(dly - chan, 20e-12)
        m_ = (t >= a) & (t <= tend)
        if m_.sum() < 3:
            return float(np.interp(tend, t, vl))
        return float(TRAPZ(vl[m_], t[m_]) / (t[m_][-1] - t[m_][0]))

    def slope(vbar, d, nm):
        """d(delay)/d(supply), ps/mV: least-squares line of each edge's delay
        against the mean supply over its on-chip flight (the clock path can
        outlast one supply level, so most edges see both)."""
        if len(d) < 16:
            fail(f"only {len(d)} {nm} edges for the supply sensitivity")
        if np.ptp(vbar) < 0.5 * DROOP:
            fail(f"{nm} edges saw supplies within {np.ptp(vbar) * 1e3:.1f} mV of "
                 "each other: the droop did not reach them")
        return np.polyfit(vbar - vdd, d, 1)[0] * 1e9

    sel = (tc > t_read) & okc
    rc, dcs = crise[sel], dc[sel]
    vc_ = np.array([mean_supply(a, b, chan_c) for a, b in zip(tc[sel], dcs)])
    selx = (tx > t_read) & okx
    dxs = dx[selx]
    vx_ = np.array([mean_supply(a, b, chan_d) for a, b in zip(tx[selx], dxs)])
    k_data = slope(vx_, dxs, "data")
    k_rise = slope(vc_[rc], dcs[rc], "CKL rising")
    k_fall = slope(vc_[~rc], dcs[~rc], "CKL falling")
    s_rise, s_fall = k_rise - k_data, k_fall - k_data
    s_worst = max(abs(s_rise), abs(s_fall))
    # ---- eye at the preamp output
    # (a) at the lane clock's own sampling instants (each CKL edge, at
    # whichever supply level it came): what the latches were given
    dmean = float(np.mean(dxs))
    ts_ = tc[sel]
    idx = np.round((ts_ - T0 - dmean - UI / 2) / UI).astype(int)
    okk = (idx >= 0) & (idx < len(bits))
    vs_ = np.interp(ts_[okk], t, vdiff)
    bs_ = np.array(bits)[idx[okk]]
    if bs_.all() or (~bs_.astype(bool)).all():
        fail("eye: samples of one level only")
    eye_s = vs_[bs_ == 1].min() - vs_[bs_ == 0].max()
    eye_w = (UI - (dxs.max() - dxs.min())) * 1e12
    # (b) against the model: at fixed phases after the mean data crossing,
    # every bit after start-up, so both sides see the same instants (the
    # CKL edges move with the droop; the model's eye is for a fixed phase).
    # The phases: the lane clock's mean rising and falling sampling phases.
    ph_r = circ_mean((ts_[rc] - T0 - dmean) % UI, UI)
    ph_f = circ_mean((ts_[~rc] - T0 - dmean) % UI, UI)

    def eye_at(ph):
        """min over ones - max over zeros of VP - VN at T0 + dmean + k UI + ph."""
        k = np.arange(len(bits))
        tk = T0 + dmean + k * UI + ph
        o = (tk > t_read) & (tk < t[-1])
        v = np.interp(tk[o], t, vdiff)
        b = np.array(bits)[k[o]]
        return float(v[b == 1].min() - v[b == 0].max())

    def model_at(ph):
        """The model's worst-case eye at the output, worst of both levels."""
        return min(f["W"].eye_out(f["pu"], f["tx"] + ph) for f in mod["fr"].values())

    try:
        pairs = [(eye_at(ph), model_at(ph)) for ph in (ph_r, ph_f, UI / 2)]
    except wiener.WienerError as e:
        fail(f"model eye at the lane's sampling phase: {e}")
    # judged at the phase (rising or falling) where the lane's eye is smaller
    eye_h, h_mod = min(pairs[:2])
    if eye_h <= 0:
        fail(f"the lane's eye is closed ({eye_h * 1e3:.1f} mV) at its own sampling "
             f"phases")
    err_pct = abs(h_mod - eye_h) / eye_h * 100
    # the model's sampling phases (tables + P) against the lane's: the lane's
    # CKL edges come at both supply levels, so against the mean of the
    # model's phases at VDD and VDD - 90 mV (the tables are measured on the
    # benches' loads; the lane has its own)
    pm = {e: {l: mod["ph"][(e, l)] for l in LVL} for e in EDGES}
    pm_mean = {e: 0.5 * (pm[e]["hi"] + pm[e]["lo"]) for e in EDGES}
    ph_err = max(abs(ph_r - pm_mean["rise"]), abs(ph_f - pm_mean["fall"]))
    print(f"note: lane sampling phase after the mean data crossing at the preamp "
          f"output: rising {ph_r * 1e12:.1f} ps, falling {ph_f * 1e12:.1f} ps; the "
          f"model (tables + P) put them at {pm['rise']['hi'] * 1e12:.1f} / "
          f"{pm['rise']['lo'] * 1e12:.1f} ps (VDD / VDD - 90 mV) and "
          f"{pm['fall']['hi'] * 1e12:.1f} / {pm['fall']['lo'] * 1e12:.1f} ps")
    print(f"note: eye height at the preamp output (lane / model, mV): at the rising "
          f"phase {pairs[0][0] * 1e3:.1f} / {pairs[0][1] * 1e3:.1f}, falling "
          f"{pairs[1][0] * 1e3:.1f} / {pairs[1][1] * 1e3:.1f}, eye centre (UI/2) "
          f"{pairs[2][0] * 1e3:.1f} / {pairs[2][1] * 1e3:.1f}; at the CKL edges' own "
          f"instants (both supply levels) {eye_s * 1e3:.1f}; data crossing after the "
          f"host edge: lane {dmean * 1e12:.1f} ps, model "
          f"{(mod['fr']['hi']['tx'] - T0) * 1e12:.1f} ps")
    # ---- energy: lane + an eighth of the clock path (bias inside it)
    # (a) at the full supply (1.80 V at tt): the charge drawn over the full-supply
    # halves of the droop, each taken from the supply's midpoint crossing on its way
    # up to the one on its way down (a whole word: the droop toggles on WCK), so
    # the supply step's capacitive charge, half of it on each side of a midpoint
    # crossing, comes in at one end and goes back at the other; times VDD.
    # (b) the run's average over the drooped supply (mean about VDD - 45 mV).
    me = t > t_start
    tt_ = t[me]
    pl = TRAPZ(w["v(vddl)"][me] * w["i(vml)"][me], tt_) / (tt_[-1] - tt_[0])
    pc = TRAPZ(w["v(vddc)"][me] * w["i(vmc)"][me], tt_) / (tt_[-1] - tt_[0])
    if pl <= 0 or pc <= 0:
        fail(f"supply power not positive: lane {pl}, clock path {pc}")
    energy_droop = (pl + pc / 8) / 1.6e9 * 1e12
    sup_up = crossings(t, vl, vdd - DROOP / 2, "rise")
    sup_dn = crossings(t, vl, vdd - DROOP / 2, "fall")
    q_l = q_c = t_hi = 0.0
    n_win = 0
    for a in sup_up[sup_up > t_start]:
        b = sup_dn[sup_dn > a]
        if len(b) == 0:
            break
        b = b[0]
        m_ = (t >= a) & (t <= b)
        tw_ = np.concatenate(([a], t[m_], [b]))
        q_l += TRAPZ(np.interp(tw_, t, w["i(vml)"]), tw_)
        q_c += TRAPZ(np.interp(tw_, t, w["i(vmc)"]), tw_)
        t_hi += b - a
        n_win += 1
    if n_win < 4:
        fail(f"only {n_win} full-supply windows for the energy at VDD")
    energy = vdd * (q_l + q_c / 8) / t_hi / 1.6e9 * 1e12
    print(f"note: energy at the full supply ({vdd:g} V): {n_win} full-supply words "
          f"({t_hi * 1e9:.2f} ns), lane {vdd * q_l / t_hi * 1e3:.3f} mW, clock path "
          f"{vdd * q_c / t_hi * 1e3:.3f} mW; over the drooped supply "
          f"{energy_droop:.3f} pJ/bit")
    # ---- the loops, every one free (design review D1): the strobe line's duty
    # loop (VC - VR at each supply level; the drift of its integrator, VZ, from the
    # first to the last 20 ns after start-up, shows whether it started settled),
    # the latch clock driver's coupling (each gate's mean against VB), and the
    # lane clock's duty at each supply level: each CKL high time (CKL - CKLB
    # rising to falling crossing) less half the period, the level by the mean
    # supply over both edges' flight
    pr = loop_probes("xlane.xana")
    for k, n in pr.items():
        if n not in w:
            fail(f"lane deck: no {n} in its raw file")
    if st is not None:
        # the coupling's start holds only if this deck's operating point left the
        # clock path as the settling passes' did
        dxa, dxb = w[pr["xa"]][0] - st["xa0"], w[pr["xb"]][0] - st["xb0"]
        print(f"note: the deck's static drains against the settling passes': "
              f"{dxa * 1e3:+.1f} / {dxb * 1e3:+.1f} mV")
        if max(abs(dxa), abs(dxb)) > STATIC_TOL:
            fail(f"the deck's operating point left the coupling's drains {dxa * 1e3:+.1f} / "
                 f"{dxb * 1e3:+.1f} mV from the settling passes' (more than "
                 f"{STATIC_TOL * 1e3:.0f} mV): its start is not theirs")
    lvl_hi = vl > vdd - DROOP / 2

    def wmean(y, sel):
        if sel.sum() < 3:
            fail("too few points for a loop figure")
        return float(np.mean(y[sel]))

    vcvr = w[pr["vc"]] - w[pr["vr"]]
    vcvr_hi = wmean(vcvr, mm & lvl_hi) * 1e3
    vcvr_lo = wmean(vcvr, mm & ~lvl_hi) * 1e3
    vcvr_min, vcvr_max = vcvr[mm].min() * 1e3, vcvr[mm].max() * 1e3
    win = 20e-9
    vz = w[pr["vz"]]
    first = (t > t_start) & (t < t_start + win)
    last = t > t[-1] - win
    vz_drift = (wmean(vz, last) - wmean(vz, first)) * 1e3
    dvk = w[pr["dvi"]] - w[pr["dkd"]]
    dvk_hi = wmean(dvk, mm & lvl_hi) * 1e3
    dvk_lo = wmean(dvk, mm & ~lvl_hi) * 1e3
    dvk_min, dvk_max = dvk[mm].min() * 1e3, dvk[mm].max() * 1e3
    dvz_drift = (wmean(w[pr["dvz"]], last) - wmean(w[pr["dvz"]], first)) * 1e3
    ga_off = wmean(w[pr["ga"]] - w[pr["vb"]], mm) * 1e3
    gb_off = wmean(w[pr["gb"]] - w[pr["vb"]], mm) * 1e3
    ga_drift = (wmean(w[pr["ga"]] - w[pr["vb"]], last)
                - wmean(w[pr["ga"]] - w[pr["vb"]], first)) * 1e3
    tcs, vcs_ = tc[sel], vc_
    highs = {"hi": [], "lo": []}
    for i in np.nonzero(rc)[0]:
        j = i + 1
        if j >= len(tcs) or rc[j]:
            continue
        a_hi, b_hi = vcs_[i] > vdd - DROOP / 2, vcs_[j] > vdd - DROOP / 2
        if a_hi == b_hi:
            highs["hi" if a_hi else "lo"].append(tcs[j] - tcs[i] - UI)
    for l in LVL:
        if len(highs[l]) < 8:
            fail(f"only {len(highs[l])} CKL high times at the {l} supply level")
    duty = {l: float(np.mean(highs[l])) * 1e12 for l in LVL}
    print(f"note: loops free: strobe line VC - VR {vcvr_hi:+.2f} mV at VDD, {vcvr_lo:+.2f} mV"
          f" at VDD - 90 mV (range {vcvr_min:+.2f}..{vcvr_max:+.2f} mV), its integrator "
          f"moved {vz_drift:+.2f} mV from the first to the last {win * 1e9:.0f} ns after "
          f"start-up; the deskew line's loop VI - KD {dvk_hi:+.2f} / {dvk_lo:+.2f} mV (range "
          f"{dvk_min:+.2f}..{dvk_max:+.2f}), its integrator moved {dvz_drift:+.2f} mV; "
          f"latch clock driver's gates against VB {ga_off:+.2f} / {gb_off:+.2f} mV"
          f" (GA moved {ga_drift:+.2f} mV); CKL duty {duty['hi']:+.1f} ps at VDD "
          f"({len(highs['hi'])} high times, {np.min(highs['hi']) * 1e12:+.1f}.."
          f"{np.max(highs['hi']) * 1e12:+.1f}), {duty['lo']:+.1f} ps at VDD - 90 mV "
          f"({len(highs['lo'])}, {np.min(highs['lo']) * 1e12:+.1f}.."
          f"{np.max(highs['lo']) * 1e12:+.1f})")
    tg = np.arange(t_read, t[-1], 2e-12)
    np.savez_compressed(os.path.join(rundir, "eye.npz"), t=tg,
                        v=np.interp(tg, t, vdiff), ui=UI, t0=T0 + dmean,
                        samp=ph_r, corner=corner, rundir=rundir,
                        eye_h=eye_s * 1e3, eye_w=eye_w, scode=scode, dcode=dcode)
    print(f"note: lane power {pl * 1e3:.3f} mW, clock path {pc * 1e3:.3f} mW; "
          f"channel+pads {chan_d * 1e12:.0f} ps data, {chan_c * 1e12:.0f} ps clock;"
          f" delay slopes data {k_data:+.3f}, CKL rising {k_rise:+.3f}, falling "
          f"{k_fall:+.3f} ps/mV")
    figs = [("bit_errors", besterr, "d"), ("bits_checked", bits_checked, "d"),
            ("launch_mvppd", launch, ".1f"), ("droop_mv", droop, ".1f"),
            ("clk_data_ps_per_mv", s_worst, ".4f"),
            ("clk_data_ps_per_mv_rise", s_rise, ".4f"),
            ("clk_data_ps_per_mv_fall", s_fall, ".4f"),
            ("eye_height_error_pct", err_pct, ".2f"),
            ("eye_height_mv", eye_h * 1e3, ".1f"),
            ("model_eye_height_mv", h_mod * 1e3, ".1f"),
            ("eye_height_sampled_mv", eye_s * 1e3, ".1f"),
            ("eye_width_ps", eye_w, ".1f"),
            ("phase_model_error_ps", ph_err * 1e12, ".1f"),
            ("ckl_half_period_spread_ps", max(abs(x) for x in hp_read) * 1e12, ".1f"),
            ("ckl_half_period_spread_all_ps", max(abs(x) for x in hp_all) * 1e12, ".1f"),
            ("timing_from_ns", t_read * 1e9, ".2f"),
            ("timing_bits", (tstop - t_read) / UI, ".0f"),
            ("energy_pj_per_bit", energy, ".3f"),
            ("energy_droop_avg_pj_per_bit", energy_droop, ".3f"),
            ("stb_vc_vr_hi_mv", vcvr_hi, ".2f"), ("stb_vc_vr_lo_mv", vcvr_lo, ".2f"),
            ("stb_vc_vr_min_mv", vcvr_min, ".2f"), ("stb_vc_vr_max_mv", vcvr_max, ".2f"),
            ("stb_vz_drift_mv", vz_drift, ".2f"),
            ("dsk_vi_kd_hi_mv", dvk_hi, ".2f"), ("dsk_vi_kd_lo_mv", dvk_lo, ".2f"),
            ("dsk_vi_kd_min_mv", dvk_min, ".2f"), ("dsk_vi_kd_max_mv", dvk_max, ".2f"),
            ("dsk_vz_drift_mv", dvz_drift, ".2f"),
            ("cpl_ga_vb_mv", ga_off, ".2f"), ("cpl_gb_vb_mv", gb_off, ".2f"),
            ("cpl_ga_drift_mv", ga_drift, ".2f"),
            ("ckl_duty_lane_hi_ps", duty["hi"], ".1f"),
            ("ckl_duty_lane_lo_ps", duty["lo"], ".1f")]
    for n, v, _ in figs:
        if v is None or not np.isfinite(v):
            fail(f"figure {n} was not measured")
    return figs


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        fail("usage: python3 benches/lane.py model|lane")
    which = sys.argv[1]
    rundir = os.path.abspath(env("SIGNOFF_DIR"))
    os.makedirs(rundir, exist_ok=True)
    corner = env("SIGNOFF_CORNER")
    try:
        vdd = float(env("SIGNOFF_VDD"))
        temp = float(env("SIGNOFF_TEMP"))
    except ValueError:
        fail("SIGNOFF_VDD / SIGNOFF_TEMP are not numbers")
    for f in NEEDED_LEVELS + BENCH_PARTS + ["benches/strobe.sp", "benches/deskew.sp"]:
        need_file(os.path.join(ROOT, f))
    print(f"note: bench {which}, corner {corner}, VDD {vdd} V, {temp} C, run folder {rundir}")
    mod = run_model(rundir, corner, vdd, temp)
    figs = list(mod["figs"])
    if which == "lane":
        figs += run_lane(rundir, corner, vdd, temp, mod)
    for n, v, f in figs:
        print(f"{n} = {format(v, f)}")
    for k, v in CPU.items():
        print(f"cpu_{k}_s = {v:.1f}")
    print(f"cpu_total_s = {sum(CPU.values()):.1f}")


if __name__ == "__main__":
    main()
