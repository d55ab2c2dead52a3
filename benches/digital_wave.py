#!/usr/bin/env python3
"""Stimulus of the digital bench (benches/digital.sp) and the clock detector's (benches/clkdet.sp):
writes benches/digital_wave.inc (run A) and benches/clkdet_wave.inc (run B, beside it).

Usage: python3 benches/digital_wave.py [OUT]   (OUT defaults to benches/digital_wave.inc)

The generated file is committed with this generator; benches/digital_check.py imports the same
schedule (WORDS, delay_of_cycle, bit) to know what each word must hold.

Run A (div4 and deser): the shared clock CKS (div4's clock, standing for the c2c at the spine's head)
runs from T0 for NCYC cycles of 1.25 ns; EN rises mid-cycle after c(2), so the counter's first WCK rise
is at c(6) and word j is loaded on the edge of cycle m_j = 6 + 4j (WCK rises at c(m_j)). The lane's
deserialiser clock CKD lags CKS by d(k) in cycle k: word j sees DELAYS[j] from cycle 4j + 3 to cycle
4j + 6, so its LD sample (cycle m_j - 1) and its load (cycle m_j) both see it. DELAYS: 32 evenly spaced
delays from 0.52 to 1.27 ns: the deskew line's span of CKL behind the spine pair's crossing at the
lane's tap (0.539-1.234 ns over codes 0..31, five corners, both supply levels: deskew bench, run a4 of
the deskew part), plus up to 40 ps and less 20 ps for the spine's propagation from its head (where
div4's c2c sits) to the lane's tap and for the two c2c outputs' different loads. div4's clock and the
deserialiser's clock come through the same c2c cell on the same levels, so the c2c delays cancel.
QE/QO are the latches' outputs as their contract gives them (decision valid from CK rise + 575 ps to
CK fall + 550 ps), in CKD's time: CKD is CKL through the lane's c2c, 172-264 ps over the five corners
and both levels (clkrx bench, c2c delay from 0.05/0.95 V), taken as 150-290 ps for its duty error.
So the decision of cycle k is valid from CKD's edge + 0.425 ns (575 - 150 ps) to CKD's edge + 0.885 ns
(1175 - 290 ps) and is the complement of the bit elsewhere: the capture at CKD's falling edge (even)
or next rising edge (odd) has 200 ps of setup and 260 ps of hold, no more.

Run B (clkdet): a second clock CKC runs 28 cycles from T0, stops held low, restarts on a whole cycle
21.5 ns later, runs 14 cycles and stops held high. A second clkdet sees a bad input: mid-rail to 30 ns,
mid-rail with uniform noise of +-0.2 V in 50 ps steps (fixed seed) to 60 ns, then runts of 0.4 Vpp at
800 MHz. Every source here is 0..1 and scaled by the supply in the deck.
"""
import os
import random
import sys

T = 1.25e-9           # clock period
T0 = 2.0e-9           # 50 % point of the first rising edge of CKS and CKC
EDGE = 40e-12         # clock ramps, 0-100 %
DEDGE = 30e-12        # data ramps
NWORDS = 32
# span of CKD's lag behind CKS: the deskew line puts CKL 0.539-1.234 ns behind the crossing of the
# spine pair at the lane's tap (codes 0..31, five corners, VDD and VDD - 90 mV); the lane's c2c and
# div4's c2c at the spine head are the same cell on the same levels, so their delays cancel; the
# spine's propagation from its head to the far tap (eight 10 ohm / 20 fF sections) and the two c2c
# outputs' different loads are allowed for by 20 ps below and 40 ps above: 0.52 to 1.27 ns.
SPAN_LO, SPAN_HI = 0.52e-9, 1.27e-9
DELAYS = [SPAN_LO + i * (SPAN_HI - SPAN_LO) / (NWORDS - 1) for i in range(NWORDS)]
M0 = 6                # first cycle whose edge raises WCK
NCYC = M0 + 4 * NWORDS        # the last word loads at c(M0 + 4 * 31) and is read at WCK's fall two cycles later
T_EN = T0 + 2 * T + 0.6e-9     # EN (run A) crosses mid-rail here
# latch contract (latch rows): decision from CK rise + 575 ps to CK fall + 550 ps = CK rise + 1175 ps.
# CKD = CKL through the lane's c2c: 172-264 ps over the five corners and both levels (clkrx bench,
# c2c delay from 0.05/0.95 V), taken as 150-290 ps to cover its duty error on the falling edge.
LATCH_CQ, LATCH_HOLD_END = 0.575e-9, 1.175e-9
C2C_MIN, C2C_MAX = 0.150e-9, 0.290e-9
WIN_LO, WIN_HI = LATCH_CQ - C2C_MIN, LATCH_HOLD_END - C2C_MAX
BITS_BEFORE = 0.25e-9  # the bit in flight changes this long before its CKD edge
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
    """CKD's lag behind CKS in cycle k (word j owns cycles 4j+3 .. 4j+6)."""
    j = (k - 3) // 4
    return DELAYS[min(max(j, 0), NWORDS - 1)]


def c(k):
    return T0 + k * T


def words():
    """(j, m_j, delay) of every checked word."""
    return [(j, M0 + 4 * j, DELAYS[j]) for j in range(NWORDS)]


def clock_pts(rises, end):
    """0/1 PWL of a clock with 50 % rising points `rises` (each high for T/2)."""
    pts = [(0.0, 0)]
    for r in rises:
        f = r + T / 2
        pts += [(r - EDGE / 2, 0), (r + EDGE / 2, 1), (f - EDGE / 2, 1), (f + EDGE / 2, 0)]
    pts.append((end, 0))
    return pts


def data_pts(edges, values, end):
    """0/1 PWL of QE or QO: for each CKD edge e with decision v: !v from e - BITS_BEFORE, v over the
    valid window, !v after it, until the next bit."""
    pts = [(0.0, 1 - values[0])]
    level = 1 - values[0]

    def step(t, v):
        nonlocal level
        if v != level:
            pts.extend([(t - DEDGE / 2, level), (t + DEDGE / 2, v)])
            level = v
    for e, v in zip(edges, values):
        step(e - BITS_BEFORE, 1 - v)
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
    cks = clock_pts([c(k) for k in cyc], TSTOP_A + 5e-9)
    ckd_r = [c(k) + delay_of_cycle(k) for k in cyc]
    ckd = clock_pts(ckd_r, TSTOP_A + 5e-9)
    qe = data_pts(ckd_r, [bit(2 * k) for k in cyc], TSTOP_A + 5e-9)
    qo = data_pts([r + T / 2 for r in ckd_r], [bit(2 * k + 1) for k in cyc], TSTOP_A + 5e-9)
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
        f.write(f"* run A: {NCYC} cycles from {T0 * 1e9:.1f} ns, words m_j = {M0} + 4j, CKD delays "
                f"{DELAYS[0] * 1e9:.3f} .. {DELAYS[-1] * 1e9:.3f} ns in {NWORDS} steps; run ends {TSTOP_A * 1e9:.2f} ns\n")
        f.write(fmt("Vpcks", "pcks", cks))
        f.write(fmt("Vpckd", "pckd", ckd))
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
