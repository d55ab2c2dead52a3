#!/usr/bin/env python3
"""benches/lane.py: the karlrx lane bench (one data lane and the clock path).

Run by signoff as a command bench, once per corner, from the project's root:
    python3 benches/lane.py lane
with SIGNOFF_HEADER (kit models and corner), SIGNOFF_NETLIST (every listed leaf
cell), SIGNOFF_DIR (the run folder: everything is written there), SIGNOFF_CORNER,
SIGNOFF_VDD and SIGNOFF_TEMP set. It writes plain ngspice decks, runs each with
`ngspice -b` on one thread, and prints the figures as "name = number".

Steps, in the order they run:
  1. codes   Until the training logic exists, the lane picks its own strobe and
             deskew codes in this run: a short probe deck of the whole lane at
             strobe 0 / deskew 16 finds the data eye centre at the preamp output
             against the lane clock; short decks of strobe_dly and deskew give
             the delay added by each code (a coarse strobe table, then the codes
             around the estimate; deskew codes 12..20); the codes chosen put
             CKL's edges nearest the eye centre (deskew trims what a strobe
             step leaves).
  2. lane    The whole deck at the corner: host (PRBS7, x^7+x^6+1, 1.6 Gb/s) ->
             pads -> channel -> pads -> lane; the host's clock pair through the
             same channel -> clkpath; codes from DC levels; IREF 100 uA sunk; the
             lane and clock-path supplies (separate sources, so energy splits)
             step down 90 mV with every rising edge of WCK, the clock that
             updates Q[7:0]. A replica of the same host subcircuit, same
             parameters and pattern, drives an ideal 100 ohm load for VOD.
  3. check   Q[7:0] read at WCK falling edges, rebuilt into the bit stream
             (Q0 earliest), aligned once against PRBS7, errors counted after
             start-up; eye, supply sensitivity, energy and launch read from the
             same run.
Any failed simulation, missing file or unparsed number ends the run non-zero.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

TRAPZ = getattr(np, "trapezoid", None) or np.trapz

UI = 625e-12                 # 1.6 Gb/s
T0 = 2.0e-9                  # host idle until here: DC start, then the first edge
EDGE = 200e-12               # linear 0-100 % ramp: 20-80 % = 120 ps
DROOP = 0.090                # the specification's supply step, V
IREF = 100e-6                # sunk from the IREF pin
N_PROBE = 30                 # bits in the code-finding probe deck: 10 data
                             # crossings and 18 CKL edges after 8 ns
N_LANE = 300                 # bits in the lane deck (189.5 ns): 33-34 words checked
                             # (the first WCK falling edge comes 20-28 ns in)
SKIP_WORDS = 1               # the first word read is discarded: it may hold bits
                             # from before the channel's data reached the latches
DESKEW_MID = 16

ROOT = os.getcwd()
LEVELS = ["lane/sampler.spice", "lane/clkrx.spice", "lane/lane.spice",
          "lane/clkpath.spice"]
BENCH_PARTS = ["bench/host.spice", "bench/chan.spice", "bench/pad.spice"]
CPU = {"s": 0.0}


def fail(msg):
    print(f"lane.py: FAILED: {msg}", file=sys.stderr)
    print(f"lane.py: FAILED: {msg}")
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


# ---------------------------------------------------------------- patterns
def prbs7(n, state=0x7F):
    """x^7 + x^6 + 1: b[k] = b[k-7] xor b[k-6]."""
    out = []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return out


def pwl(bits, idle):
    """Switch state in volts (+1 = bit 1), bit k from T0 + k*UI, ramps centred
    on the bit boundary."""
    pts = [(0.0, idle)]
    prev = idle
    for k, b in enumerate(bits):
        v = 1.0 if b else -1.0
        if v != prev:
            tk = T0 + k * UI
            pts.append((tk - EDGE / 2, prev))
            pts.append((tk + EDGE / 2, v))
            prev = v
    txt = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in pts)
    words = txt.split(" ")
    lines, cur = [], []
    for i in range(0, len(words), 2):
        cur.append(words[i] + " " + words[i + 1])
        if len(cur) == 8:
            lines.append("+ " + " ".join(cur))
            cur = []
    if cur:
        lines.append("+ " + " ".join(cur))
    return "PWL(\n" + "\n".join(lines) + "\n+ )"


def edge_times(bits, idle_bit):
    """Host switching instants (mid-ramp) of a bit sequence."""
    out, prev = [], idle_bit
    for k, b in enumerate(bits):
        if b != prev:
            out.append(T0 + k * UI)
            prev = b
    return np.array(out)


# ---------------------------------------------------------------- ngspice
def run_ngspice(deck_text, name, rundir):
    deck = os.path.join(rundir, name + ".sp")
    log = os.path.join(rundir, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    t0 = time.time()
    c0 = os.times()
    with open(log, "w") as lf:
        p = subprocess.run(["ngspice", "-b", deck], stdout=lf,
                           stderr=subprocess.STDOUT, cwd=rundir)
    c1 = os.times()
    CPU["s"] += (c1.children_user - c0.children_user) + \
        (c1.children_system - c0.children_system)
    text = open(log, errors="replace").read()
    bad = []
    for line in text.splitlines():
        low = line.lower()
        if ("error" in low or "aborted" in low or "timestep too small" in low
                or "singular matrix" in low or "no such" in low
                or "could not find" in low or "unknown subckt" in low
                or ("failed" in low and "stepping" not in low)):
            bad.append(line.strip())
    if p.returncode != 0 or bad:
        fail(f"ngspice run {name} (exit {p.returncode}) reported: "
             + "; ".join(bad[:6]) + f" (log {log})")
    print(f"note: deck {name} ran in {time.time() - t0:.1f} s wall")
    return text


def read_raw(path):
    """ngspice binary raw file (real transient data) -> {name: array}."""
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
            fail(f"{path}: complex data in a transient raw file")
        elif ln.startswith("Variables:"):
            for j in range(nvar):
                parts = head[i + 1 + j].split()
                names.append(parts[1].lower())
            i += nvar
        i += 1
    if not nvar or not npts or len(names) != nvar:
        fail(f"{path}: unreadable header")
    arr = np.frombuffer(data[k + 8:], dtype="<f8")
    if arr.size != nvar * npts:
        fail(f"{path}: {arr.size} numbers, expected {nvar * npts}")
    arr = arr.reshape(npts, nvar)
    out = {n: arr[:, j].copy() for j, n in enumerate(names)}
    if not np.all(np.isfinite(arr)):
        fail(f"{path}: non-finite values")
    return out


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


def header_lines(vdd, temp):
    lines = [f".include {need_file(env('SIGNOFF_HEADER'))}"]
    htxt = open(env("SIGNOFF_HEADER")).read().lower()
    if ".temp" not in htxt and "temp=" not in htxt:
        lines.append(f".temp {temp}")
    lines.append(f".include {need_file(env('SIGNOFF_NETLIST'))}")
    if not re.search(r"^\s*\.param\s+vdd\s*=", htxt, re.M):
        lines.append(f".param vdd={vdd}")
    return lines


# ---------------------------------------------------------------- decks
def lane_deck(title, bits, scode, dcode, vdd, temp, tstop, raw):
    """The whole lane: host -> pads -> channel -> pads -> lane, clock likewise."""
    L = [f"* {title}"] + header_lines(vdd, temp)
    for f in LEVELS + BENCH_PARTS:
        L.append(f".include {need_file(os.path.join(ROOT, f))}")
    clk = [1 if k % 2 == 0 else 0 for k in range(len(bits))]
    sn = ["vddc" if (scode >> i) & 1 else "0" for i in range(6)]
    dn = ["vddl" if (dcode >> i) & 1 else "0" for i in range(5)]
    L += [
        "* host patterns: switch state in volts, 200 ps linear ramps",
        "Vpd pd 0 " + pwl(bits, -1.0),
        "Vpc pc 0 " + pwl(clk, -1.0),
        "* host data pair and host clock pair: the same host subcircuit",
        "Xhd pd hdp hdn host",
        "Xhc pc hcp hcn host",
        "* replica of the same host, same parameters and pattern, into 100 ohm: VOD",
        "Xhr pd rp rn host",
        "Rload rp rn 100",
        "* pads (200 fF per pin) at each end of the channel",
        "Xpdh hdp hdn pad",
        "Xchd hdp hdn xdp xdn chan",
        "Xpdr xdp xdn pad",
        "Xpch hcp hcn pad",
        "Xchc hcp hcn xcp xcn chan",
        "Xpcr xcp xcn pad",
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
        f"Iref iref 0 {IREF}",
        "* clock path; strobe code pins at its supply (1) or ground (0)",
        "Xclk xcp xcn iref " + " ".join(sn) + " cks cksb wck ld nbias ndly vddc 0 clkpath",
        "* the lane under test; deskew code pins at its supply (1) or ground (0)",
        "Xlane xdp xdn cks cksb ld " + " ".join(dn)
        + " q0 q1 q2 q3 q4 q5 q6 q7 vp vn ckl cklb nbias ndly vddl 0 lane",
        "* KLU sparse solver and a 10 ps step ceiling: ~25 % less CPU than the",
        "* default solver at 5 ps on this deck, edges still resolved by the",
        "* truncation-error control (40-120 ps edges)",
        ".option klu",
        f".tran 2p {tstop * 1e9:.3f}n 0 10p",
        ".save v(pd) v(pc) v(rp) v(rn) v(xdp) v(xdn) v(xcp) v(xcn) v(vp) v(vn)"
        " v(ckl) v(cklb) v(wck) v(ld) v(vddl) v(vddc) i(vml) i(vmc)"
        " v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(cks)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        f"write {raw} v(pd) v(pc) v(rp) v(rn) v(xdp) v(xdn) v(xcp) v(xcn) v(vp)"
        " v(vn) v(ckl) v(cklb) v(wck) v(ld) v(vddl) v(vddc) i(vml) i(vmc) v(q0)"
        " v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(cks)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(L) + "\n"


def table_deck(cell, nbits, codes, tstop, vdd, temp, load_f):
    """Delay of one delay-line cell at the listed codes: one tran per code
    (alter), the mean of the rising and falling edges' delays."""
    pins = [f"c{i}" for i in range(nbits)]
    L = [f"* {cell}: delay at every code, for the lane's code choice"]
    L += header_lines(vdd, temp)
    L += [
        "Vdd vdd 0 {vdd}",
        f"Iref iref 0 {IREF}",
        "Xb iref nbias ndly vdd 0 bias",
        "* full-swing 800 MHz input pair, 40 ps edges",
        "Vck cki 0 PULSE(0 {vdd} 0.5n 40p 40p 585p 1.25n)",
        "Vckb ckib 0 PULSE({vdd} 0 0.5n 40p 40p 585p 1.25n)",
    ]
    for p in pins:
        L.append(f"V{p} {p} 0 0")
    L.append(f"X1 cki ckib cko ckob {' '.join(pins)} ndly vdd 0 {cell}")
    L.append(f"Cl1 cko 0 {load_f}")
    L.append(f"Cl2 ckob 0 {load_f}")
    L += [".control", "set num_threads=1"]
    for code in codes:
        for i, p in enumerate(pins):
            L.append(f"alter v{p} = {vdd if (code >> i) & 1 else 0}")
        L.append(f"tran 2p {tstop} 0 5p")
        L.append(f"meas tran r{code} trig v(cki) val={vdd / 2} rise=2 "
                 f"targ v(cko) val={vdd / 2} rise=2")
        L.append(f"meas tran f{code} trig v(cki) val={vdd / 2} fall=2 "
                 f"targ v(cko) val={vdd / 2} fall=2")
        L.append(f'echo "DLY {code} $&r{code} $&f{code}"')
        L.append("destroy all")
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def parse_table(text, codes, name):
    tab = {}
    for m in re.finditer(r"^DLY (\d+) (\S+) (\S+)\s*$", text, re.M):
        try:
            tab[int(m.group(1))] = (float(m.group(2)) + float(m.group(3))) / 2
        except ValueError:
            fail(f"{name} table: unparsed line {m.group(0)!r}")
    if sorted(tab) != sorted(codes):
        fail(f"{name} table: got codes {sorted(tab)}, expected {sorted(codes)}")
    if not all(np.isfinite(v) and v > 0 for v in tab.values()):
        fail(f"{name} table: non-positive or non-finite delay")
    return tab


# ---------------------------------------------------------------- analysis
def circ_mean(phases, period):
    a = 2 * np.pi * np.asarray(phases) / period
    return (math.atan2(np.mean(np.sin(a)), np.mean(np.cos(a))) / (2 * np.pi)
            * period) % period


def pair_delays(t_host, t_out, name):
    """Delay of each output edge from its host edge: the first output edge
    answers the first host edge (both start from DC), later edges are paired
    within half a UI of that delay."""
    if len(t_out) < 4 or len(t_host) < 4:
        fail(f"{name}: too few edges ({len(t_out)} out, {len(t_host)} host)")
    d0 = t_out[0] - t_host[0]
    if d0 <= 0:
        fail(f"{name}: first edge precedes the host's")
    ref = t_out - d0
    j = np.searchsorted(t_host, ref)
    j = np.clip(j, 1, len(t_host) - 1)
    jj = np.where(np.abs(t_host[j - 1] - ref) < np.abs(t_host[j] - ref), j - 1, j)
    d = t_out - t_host[jj]
    ok = np.abs(d - d0) < UI / 2
    return d, ok, d0


def main():
    if len(sys.argv) != 2 or sys.argv[1] != "lane":
        fail("usage: python3 benches/lane.py lane")
    rundir = env("SIGNOFF_DIR")
    os.makedirs(rundir, exist_ok=True)
    corner = env("SIGNOFF_CORNER")
    try:
        vdd = float(env("SIGNOFF_VDD"))
        temp = float(env("SIGNOFF_TEMP"))
    except ValueError:
        fail("SIGNOFF_VDD / SIGNOFF_TEMP are not numbers")
    for f in LEVELS + BENCH_PARTS:
        need_file(os.path.join(ROOT, f))
    print(f"note: corner {corner}, VDD {vdd} V, {temp} C, run folder {rundir}")

    bits_probe = prbs7(N_PROBE)
    bits = prbs7(N_LANE)

    # ---- 1. codes: no training logic yet, so the lane finds its own codes here
    print("note: codes are chosen by this bench's own sweep (probe deck at strobe 0,"
          " deskew 16, plus strobe_dly and deskew delay tables at this corner),"
          " not by the training logic, which does not exist yet")
    tprobe = T0 + N_PROBE * UI
    raw_p = os.path.join(rundir, "probe.raw")
    run_ngspice(lane_deck("karlrx lane probe: strobe 0, deskew 16", bits_probe, 0,
                          DESKEW_MID, vdd, temp, tprobe, raw_p), "probe", rundir)
    w = read_raw(raw_p)
    t = w["time"]
    if t[-1] < tprobe * 0.999:
        fail(f"probe deck stopped at {t[-1]:.3e} s")
    vdiff = w["v(vp)"] - w["v(vn)"]
    tx, _ = crossings(t, vdiff, 0.0)
    tc, _ = crossings(t, w["v(ckl)"], vdd / 2)
    tx = tx[tx > 8e-9]
    tc = tc[tc > 8e-9]
    if len(tx) < 8 or len(tc) < 16:
        fail(f"probe deck: {len(tx)} data crossings, {len(tc)} CKL edges after 8 ns")
    phx = circ_mean((tx - T0) % UI, UI)
    phc = circ_mean((tc - T0) % UI, UI)
    want = (phx + UI / 2 - phc) % UI
    print(f"note: probe: data crossings at phase {phx * 1e12:.1f} ps, CKL edges at "
          f"{phc * 1e12:.1f} ps: {want * 1e12:.1f} ps more clock delay centres the eye")

    # strobe: a coarse table, then the codes around the estimate; deskew: the
    # codes around its middle (it only trims what a strobe step leaves)
    coarse = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    ts = parse_table(run_ngspice(table_deck("strobe_dly", 6, coarse, "8n", vdd,
                                            temp, "240f"), "strobe_coarse",
                                 rundir), coarse, "strobe_dly")
    cs = np.array(coarse)
    dly = np.array([ts[c] - ts[0] for c in coarse])
    if np.any(np.diff(dly) <= 0):
        fail(f"strobe_dly coarse table not monotonic: {dly * 1e12}")
    k = 0
    while want + k * UI > dly[-1] and k < 3:
        k += 1
    if want + k * UI > dly[-1]:
        fail(f"strobe range {dly[-1] * 1e12:.0f} ps cannot reach {want * 1e12:.0f} ps")
    est = int(round(np.interp(want + k * UI, dly, cs)))
    fine = sorted(set(range(max(0, est - 3), min(63, est + 3) + 1)) - set(coarse))
    if fine:
        ts.update(parse_table(run_ngspice(table_deck("strobe_dly", 6, fine, "8n",
                                                     vdd, temp, "240f"),
                                          "strobe_fine", rundir), fine, "strobe_dly"))
    dcodes = list(range(DESKEW_MID - 4, DESKEW_MID + 5))
    td = parse_table(run_ngspice(table_deck("deskew", 5, dcodes, "6n", vdd, temp,
                                            "62f"), "deskew_table", rundir),
                     dcodes, "deskew")
    # every measured (strobe, deskew) pair: its added delay against the wanted
    # shift, modulo a UI (one more UI only swaps even and odd); keep pairs within
    # 3 ps of the best, then take the fewest whole UI (least delay to drift with
    # the supply), deskew nearest its middle, the smallest strobe
    cand = []
    for s in ts:
        for d in td:
            extra = (ts[s] - ts[0]) + (td[d] - td[DESKEW_MID])
            kk = max(0, int(round((extra - want) / UI)))
            cand.append((abs(extra - want - kk * UI), kk, abs(d - DESKEW_MID), s, d))
    emin = min(c[0] for c in cand)
    best = min((c[1], c[2], c[3], c[4], c[0]) for c in cand
               if c[0] <= max(emin, 3e-12))
    best = (None, best[2], best[3], best[4])
    _, scode, dcode, err = best
    print(f"note: codes chosen: strobe {scode}, deskew {dcode} (table residual "
          f"{err * 1e12:.1f} ps); strobe_dly {ts[0] * 1e12:.1f} ps at code 0, "
          f"{ts[63] * 1e12:.1f} ps at 63; deskew {td[min(td)] * 1e12:.1f}.."
          f"{td[max(td)] * 1e12:.1f} ps over codes {min(td)}..{max(td)}")

    # ---- 2. the whole lane at the corner
    tstop = T0 + N_LANE * UI
    raw = os.path.join(rundir, "lane.raw")
    run_ngspice(lane_deck(f"karlrx lane: PRBS7 1.6 Gb/s, corner {corner}, strobe "
                          f"{scode}, deskew {dcode}", bits, scode, dcode, vdd,
                          temp, tstop, raw), "lane", rundir)
    w = read_raw(raw)
    t = w["time"]
    if t[-1] < tstop * 0.999:
        fail(f"lane deck stopped at {t[-1]:.3e} s")

    # ---- 3a. words: Q[7:0] at WCK falling edges, Q0 earliest
    wf = crossings(t, w["v(wck)"], vdd / 2, "fall")
    if len(wf) < SKIP_WORDS + 8:
        fail(f"only {len(wf)} WCK falling edges: the word clock did not run")
    tw = wf[SKIP_WORDS:]
    rx = []
    mid = 0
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
        r = np.resize(np.roll(ref, -k), len(rx))
        e = int(np.sum(r != rx))
        if besterr is None or e < besterr:
            bestk, besterr = k, e
    bits_checked = len(rx)
    t_start = tw[0] - 5e-9
    print(f"note: {len(tw)} words from WCK falling edges after {SKIP_WORDS} start-up"
          f" words (first at {tw[0] * 1e9:.2f} ns); stream aligned once against "
          f"PRBS7 at offset {bestk}; {mid} Q samples at neither level")

    # ---- 3b. launch: replica host into 100 ohm
    m = t > T0
    vod = w["v(rp)"][m] - w["v(rn)"][m]
    launch = (vod.max() - vod.min()) * 1e3

    # ---- 3c. droop at the supply pins
    vl = w["v(vddl)"]
    mm = t > t_start
    hi = vl[mm] > vdd - DROOP / 2
    if hi.all() or (~hi).all():
        fail("the supply never stepped")
    droop = (np.median(vl[mm][hi]) - np.median(vl[mm][~hi])) * 1e3
    vc = w["v(vddc)"]
    droop_c = (np.median(vc[mm][vc[mm] > vdd - DROOP / 2])
               - np.median(vc[mm][vc[mm] <= vdd - DROOP / 2])) * 1e3

    # ---- 3d. delays: host clock edge -> CKL edge; host data edge -> VP-VN crossing
    clk = [1 if k % 2 == 0 else 0 for k in range(N_LANE)]
    th_c = edge_times(clk, 0)
    th_d = edge_times(bits, 0)
    # CKL edges at half the lane's own (drooped) supply, where its gates switch
    tc, crise = crossings(t, w["v(ckl)"] - w["v(vddl)"] / 2, 0.0)
    vdiff = w["v(vp)"] - w["v(vn)"]
    tx, _ = crossings(t, vdiff, 0.0)
    tpc, _ = crossings(t, w["v(xcp)"] - w["v(xcn)"], 0.0)
    tpd, _ = crossings(t, w["v(xdp)"] - w["v(xdn)"], 0.0)
    dc, okc, _ = pair_delays(th_c, tc, "CKL")
    dx, okx, _ = pair_delays(th_d, tx, "VP-VN")
    dpc, okpc, _ = pair_delays(th_c, tpc, "clock pins")
    dpd, okpd, _ = pair_delays(th_d, tpd, "data pins")
    if not (okc.all() and okx.all() and okpc.all() and okpd.all()):
        print(f"note: unpaired edges: CKL {np.sum(~okc)}, VP-VN {np.sum(~okx)}, "
              f"clock pins {np.sum(~okpc)}, data pins {np.sum(~okpd)}")
    chan_c = np.median(dpc[okpc])
    chan_d = np.median(dpd[okpd])

    def mean_supply(tend, dly, chan):
        """Mean supply seen by an edge over the on-chip part of its path: from
        its arrival at the receiver's pads (host edge + channel) to tend."""
        a = tend - max(dly - chan, 20e-12)
        m = (t >= a) & (t <= tend)
        if m.sum() < 3:
            return float(np.interp(tend, t, vl))
        return float(TRAPZ(vl[m], t[m]) / (t[m][-1] - t[m][0]))

    def slope(vbar, d, nm):
        """d(delay)/d(supply) in ps/mV: least-squares line of each edge's delay
        against the mean supply over its on-chip flight. The clock path is
        several ns long against supply levels that last 5 ns each (one WCK
        period), so most clock edges see both levels; the fit reads them all
        instead of the few that do not. The lane supply stands for both: the
        clock-path supply steps with it, from the same source waveform."""
        if len(d) < 16:
            fail(f"only {len(d)} {nm} edges for the supply sensitivity")
        if np.ptp(vbar) < 0.5 * DROOP:
            fail(f"{nm} edges saw supplies within {np.ptp(vbar) * 1e3:.1f} mV of "
                 "each other: the droop did not reach them")
        return np.polyfit(vbar - vdd, d, 1)[0] * 1e9

    sel = (tc > t_start) & okc
    rc = crise[sel]
    dcs = dc[sel]
    vc_ = np.array([mean_supply(a, b, chan_c) for a, b in zip(tc[sel], dcs)])
    selx = (tx > t_start) & okx
    dxs = dx[selx]
    vx_ = np.array([mean_supply(a, b, chan_d) for a, b in zip(tx[selx], dxs)])
    k_data = slope(vx_, dxs, "data")
    k_rise = slope(vc_[rc], dcs[rc], "CKL rising")
    k_fall = slope(vc_[~rc], dcs[~rc], "CKL falling")
    s_rise = k_rise - k_data
    s_fall = k_fall - k_data
    s_worst = max(abs(s_rise), abs(s_fall))
    ddata, drise, dfall = (k * droop * 1e-12 for k in (k_data, k_rise, k_fall))

    # ---- 3e. eye at the preamp output, sampled at the CKL edges
    dmean = np.mean(dxs)
    ts_ = tc[sel]
    idx = np.round((ts_ - T0 - dmean - UI / 2) / UI).astype(int)
    okk = (idx >= 0) & (idx < N_LANE)
    vs_ = np.interp(ts_[okk], t, vdiff)
    bs_ = np.array(bits)[idx[okk]]
    if bs_.all() or (~bs_.astype(bool)).all():
        fail("eye: samples of one level only")
    eye_h = (vs_[bs_ == 1].min() - vs_[bs_ == 0].max()) * 1e3
    eye_w = (UI - (dxs.max() - dxs.min())) * 1e12
    samp_phase = circ_mean((ts_ - T0 - dmean) % UI, UI)
    print(f"note: sampling instant {samp_phase * 1e12:.1f} ps after the mean data "
          f"crossing (eye centre at {UI / 2 * 1e12:.1f} ps)")

    # ---- 3f. energy: lane + an eighth of the clock path (bias inside it)
    me = (t > t_start)
    tt_ = t[me]
    pl = TRAPZ(w["v(vddl)"][me] * w["i(vml)"][me], tt_) / (tt_[-1] - tt_[0])
    pc = TRAPZ(w["v(vddc)"][me] * w["i(vmc)"][me], tt_) / (tt_[-1] - tt_[0])
    if pl <= 0 or pc <= 0:
        fail(f"supply power not positive: lane {pl}, clock path {pc}")
    energy = (pl + pc / 8) / 1.6e9 * 1e12

    # ---- eye data for benches/plots.py
    tg = np.arange(t_start, t[-1], 2e-12)
    np.savez_compressed(os.path.join(rundir, "eye.npz"), t=tg,
                        v=np.interp(tg, t, vdiff), ui=UI, t0=T0 + dmean,
                        samp=samp_phase, corner=corner, rundir=rundir,
                        eye_h=eye_h, eye_w=eye_w, scode=scode, dcode=dcode)

    figs = [("bit_errors", besterr, "d"), ("bits_checked", bits_checked, "d"),
            ("launch_mvppd", launch, ".1f"), ("droop_mv", droop, ".1f"),
            ("clk_data_ps_per_mv", s_worst, ".4f"),
            ("clk_data_ps_per_mv_rise", s_rise, ".4f"),
            ("clk_data_ps_per_mv_fall", s_fall, ".4f"),
            ("energy_pj_per_bit", energy, ".3f"),
            ("eye_height_mv", eye_h, ".1f"), ("eye_width_ps", eye_w, ".1f"),
            ("strobe_code", scode, "d"), ("deskew_code", dcode, "d")]
    for n, v, _ in figs:
        if v is None or not np.isfinite(v):
            fail(f"figure {n} was not measured")
    print(f"note: clock-path supply droop {droop_c:.1f} mV; lane power "
          f"{pl * 1e3:.3f} mW, clock path {pc * 1e3:.3f} mW; channel+pads "
          f"{chan_d * 1e12:.0f} ps data, {chan_c * 1e12:.0f} ps clock")
    print(f"note: delay slopes against the mean supply over each edge's on-chip "
          f"path: data {k_data:+.3f} ps/mV, CKL rising {k_rise:+.3f} ps/mV, CKL "
          f"falling {k_fall:+.3f} ps/mV (over the {droop:.1f} mV droop: data "
          f"{ddata * 1e12:+.1f} ps, CKL rising {drise * 1e12:+.1f} ps, falling "
          f"{dfall * 1e12:+.1f} ps)")
    print(f"note: ngspice CPU time {CPU['s']:.1f} s")
    try:
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import plots
        plots.eye_png(os.path.join(rundir, "eye.npz"), os.path.join(rundir, "eye.png"))
    except Exception as e:      # the eye plot is part of this bench's output
        fail(f"eye plot: {e}")
    for n, v, f in figs:
        print(f"{n} = {format(v, f)}")


if __name__ == "__main__":
    main()
