#!/usr/bin/env python3
"""Stimulus of the digital bench (benches/digital.sp) and the clock detector's (benches/clkdet.sp):
writes benches/digital_wave.inc (run A) and benches/clkdet_wave.inc (run B, beside it).

Usage: python3 benches/digital_wave.py [OUT]   (OUT defaults to benches/digital_wave.inc)

The generated file is committed with this generator; benches/digital_check.py imports the same
schedule (WORDS, delay_of_cycle, bit) to know what each word must hold.

Run A (div4 and deser, each clocked through its own c2c cell): the spine pair (div4's c2c input, standing for
the strobe line's output at the spine head: VDD and VDD - 0.42 V) crosses at c(k) = T0 + k T for NCYC cycles of
1.25 ns; EN rises mid-cycle after c(2), so the counter's first WCK rise follows c(6), and word j is the one whose
WCK rises after c(m_j), m_j = 6 + 4j. The latch clock pair (the lane's c2c input, standing for the deskew line's
output, VSS-referenced at 0.10/0.76 V) crosses L(k) after c(k) in cycle k: word j sees DELAYS[j] from cycle 4j + 3
to cycle 4j + 6, so its LD sample (cycle m_j - 1) and its load (cycle m_j) both see it. DELAYS: 32 evenly spaced
lags from 0.52 to 1.27 ns: the deskew line's span of CKL behind the spine pair's crossing at the lane's tap
(0.539-1.234 ns over codes 0..31, five corners, both supply levels: deskew bench, run a4 of the deskew part),
plus up to 40 ps for the spine's propagation from its head (where div4's c2c sits) to the lane's tap and 20 ps
below the span. The two c2c cells are in the deck, each on its own input levels and its own load, so their
different delays (the spine's c2c is the slower, clkrx bench) are simulated, not assumed.
Input edges: linear ramps of 130 ps (spine pair, about 80 ps 20-80 %) and 283.3 ps (latch clock pair, 170 ps
20-80 %: the latch clock driver's slowest edge over the five corners, 169.7 ps at ff_hot; design review E3), both
0-100 %. The latch clock pair's levels are the driver's lowest high level (0.764 V at the crossing ss_cold_rclow)
under interface 3's highest low level (0.10 V), 0.10/0.76 V (E3).
QE/QO are the latches' outputs as their contract gives them, in CKL's own time: the decision taken on a CKL
edge is valid from that edge + 575 ps to the edge + 1175 ps (CK fall + 550 ps), and is the complement of the bit
outside that window, until the next decision's window opens. The capture on the lane's c2c output (CKL
plus the c2c's 160-330 ps) then has what the latch really gives it, with no allowance for the c2c's delay.

Run B (clkdet): a second clock CKC runs 28 cycles from T0, stops held low, restarts on a whole cycle
21.5 ns later, runs 14 cycles and stops held high. A second clkdet sees a bad input: mid-rail to 30 ns,
mid-rail with uniform noise of +-0.2 V in 50 ps steps (fixed seed) to 60 ns, then runts of 0.4 Vpp at
800 MHz. Every source here is 0..1; the decks map it: EN, QE/QO, CKC and the bad input scaled by the supply, the
spine pair to VDD and VDD - 0.42 V, the latch clock pair to 0.10 and 0.76 V.
"""
import os
import random
import sys

T = 1.25e-9           # clock period
T0 = 2.0e-9           # 50 % point of the first rising edge of CKS and CKC
EDGE = 40e-12         # clock ramps of run B (full swing), 0-100 %
EDGE_S = 130e-12      # spine pair ramps, 0-100 % (current mode, about 80 ps 20-80 %)
EDGE_L = 170e-12 / 0.6  # latch clock pair ramps, 0-100 % (170 ps 20-80 %, the driver's slowest, E3)
DEDGE = 30e-12        # data ramps
NWORDS = 32
# span of CKL's lag behind the spine pair at its head: the deskew line puts CKL 0.539-1.234 ns behind
# the crossing of the spine pair at the lane's tap (codes 0..31, five corners, VDD and VDD - 90 mV);
# the spine's propagation from its head to the far tap (eight 10 ohm / 20 fF sections) is allowed for
# by 40 ps above, and the span reaches 20 ps below the deskew line's least: 0.52 to 1.27 ns.
SPAN_LO, SPAN_HI = 0.52e-9, 1.27e-9
DELAYS = [SPAN_LO + i * (SPAN_HI - SPAN_LO) / (NWORDS - 1) for i in range(NWORDS)]
M0 = 6                # first cycle whose edge raises WCK
NCYC = M0 + 4 * NWORDS        # the last word loads at c(M0 + 4 * 31) and is read at WCK's fall two cycles later
T_EN = T0 + 2 * T + 0.6e-9     # EN (run A) crosses mid-rail here
# latch contract (latch rows): decision from CK rise + 575 ps to CK fall + 550 ps = CK rise + 1175 ps,
# in CKL's time (the bench's latch clock pair is CKL itself)
LATCH_CQ, LATCH_HOLD_END = 0.575e-9, 1.175e-9
WIN_LO, WIN_HI = LATCH_CQ, LATCH_HOLD_END
TSTOP_A = T0 + NCYC * T + 1.0e-9
PATTERN = "01000100111010010111011101111000"   # d(j), j = 0..31, repeating
# run B
STOP1 = 28            # cycles before the first stop (held low)
REST = 21.5e-9        # restart this long after the first stop's falling edge ... on a whole cycle
RUN2 = 14             # cycles after the restart, then held high
TSTOP_B = 100e-9
SEED = 7


def bit(j):
    return int(PATTERN[j % 32])


def delay_of_cycle(k):
    """CKL's lag behind the spine pair in cycle k (word j owns cycles 4j+3 .. 4j+6)."""
    j = (k - 3) // 4
    return DELAYS[min(max(j, 0), NWORDS - 1)]


def c(k):
    return T0 + k * T


def words():
    """(j, m_j, delay) of every checked word."""
    return [(j, M0 + 4 * j, DELAYS[j]) for j in range(NWORDS)]


def clock_pts(rises, end, edge=EDGE):
    """0/1 PWL of a clock with 50 % rising points `rises` (each high for T/2), ramps `edge` 0-100 %."""
    pts = [(0.0, 0)]
    for r in rises:
        f = r + T / 2
        pts += [(r - edge / 2, 0), (r + edge / 2, 1), (f - edge / 2, 1), (f + edge / 2, 0)]
    pts.append((end, 0))
    return pts


def data_pts(edges, values, end):
    """0/1 PWL of QE or QO: for each CKL edge e with decision v: v over the valid window
    [e + WIN_LO, e + WIN_HI], !v after it, until the next decision's window opens."""
    pts = [(0.0, 1 - values[0])]
    level = 1 - values[0]

    def step(t, v):
        nonlocal level
        if v != level:
            pts.extend([(t - DEDGE / 2, level), (t + DEDGE / 2, v)])
            level = v
    for e, v in zip(edges, values):
        step(e + WIN_LO, v)
        step(e + WIN_HI, 1 - v)
    pts.append((end, level))
    return pts


def fmt(name, node, pts):
    words_ = [f"{t * 1e9:.4f}n {v:.4g}" for t, v in pts]
    lines, cur = [], ""
    for w in words_:
        if len(cur) + len(w) > 110:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + w
    lines.append(cur)
    return f"{name} {node} 0 PWL(" + "\n+ ".join(lines) + ")\n"


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "digital_wave.inc")
    cyc = range(NCYC)
    cks = clock_pts([c(k) for k in cyc], TSTOP_A + 5e-9, EDGE_S)
    ckl_r = [c(k) + delay_of_cycle(k) for k in cyc]
    ckl = clock_pts(ckl_r, TSTOP_A + 5e-9, EDGE_L)
    qe = data_pts(ckl_r, [bit(2 * k) for k in cyc], TSTOP_A + 5e-9)
    qo = data_pts([r + T / 2 for r in ckl_r], [bit(2 * k + 1) for k in cyc], TSTOP_A + 5e-9)
    en = [(0.0, 0), (T_EN - EDGE / 2, 0), (T_EN + EDGE / 2, 1), (TSTOP_A + 5e-9, 1)]
    # run B clock: STOP1 cycles, held low, restart on the grid, RUN2 cycles, held high
    r1 = [c(k) for k in range(STOP1)]
    k2 = STOP1 + int(round(REST / T)) + 1
    r2 = [c(k) for k in range(k2, k2 + RUN2)]
    ckc = clock_pts(r1 + r2, c(k2 + RUN2))
    thigh = c(k2 + RUN2)
    ckc = ckc[:-1] + [(thigh - EDGE / 2, 0), (thigh + EDGE / 2, 1), (TSTOP_B + 5e-9, 1)]
    # bad input of the second clkdet (offset about mid-rail added in the deck)
    rng = random.Random(SEED)
    bad = [(0.0, 0.0), (30e-9, 0.0)]
    t = 30e-9 + 50e-12
    while t < 60e-9:
        bad.append((t, rng.uniform(-0.2, 0.2) / 1.8))
        t += 50e-12
    bad.append((60e-9 + 50e-12, 0.0))
    k = 0
    while True:
        r = 60.5e-9 + k * T
        if r + T > TSTOP_B:
            break
        f = r + T / 2
        bad += [(r - EDGE / 2, -0.2 / 1.8), (r + EDGE / 2, 0.2 / 1.8), (f - EDGE / 2, 0.2 / 1.8), (f + EDGE / 2, -0.2 / 1.8)]
        k += 1
    bad.append((TSTOP_B + 5e-9, -0.2 / 1.8))
    with open(out, "w") as f:
        f.write("* Generated by benches/digital_wave.py (python3 benches/digital_wave.py); edit the generator, not this file.\n")
        f.write(f"* run A: {NCYC} cycles from {T0 * 1e9:.1f} ns, words m_j = {M0} + 4j, CKL lags "
                f"{DELAYS[0] * 1e9:.3f} .. {DELAYS[-1] * 1e9:.3f} ns in {NWORDS} steps; run ends {TSTOP_A * 1e9:.2f} ns\n")
        f.write(fmt("Vpcks", "pcks", cks))
        f.write(fmt("Vpckl", "pckl", ckl))
        f.write(fmt("Vpqe", "pqe", qe))
        f.write(fmt("Vpqo", "pqo", qo))
        f.write(fmt("Vpen", "pen", en))
    # the clock detector's deck (benches/clkdet.sp) has its own file: a PWL corner is a breakpoint of the
    # time step even where nothing is connected, so neither deck carries the other's sources
    outb = os.path.join(os.path.dirname(os.path.abspath(out)), "clkdet_wave.inc")
    with open(outb, "w") as f:
        f.write("* Generated by benches/digital_wave.py (python3 benches/digital_wave.py); edit the generator, not this file.\n")
        f.write(f"* run B: clock {STOP1} cycles from {T0 * 1e9:.1f} ns, held low, restart, {RUN2} cycles, held high; "
                f"bad input: mid-rail, noise from 30 ns, runts from 60 ns; run ends {TSTOP_B * 1e9:.1f} ns\n")
        f.write(fmt("Vpckc", "pckc", ckc))
        f.write(fmt("Vpbad", "pbad", bad))
    print(f"wrote {out} (run A, to {TSTOP_A * 1e9:.2f} ns) and {outb} (run B, to {TSTOP_B * 1e9:.1f} ns)")


if __name__ == "__main__":
    main()
