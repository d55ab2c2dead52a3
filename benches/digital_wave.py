#!/usr/bin/env python3
"""Stimulus of the digital bench (benches/digital.sp): writes benches/digital_wave.inc.

Usage: python3 benches/digital_wave.py [OUT]   (OUT defaults to benches/digital_wave.inc)

The generated file is committed with this generator; benches/digital_check.py imports the same
schedule (WORDS, delay_of_cycle, bit) to know what each word must hold.

Run A (div4 and deser): the shared clock CKS (div4's clock, standing for the c2c at the spine's head)
runs from T0 for NCYC cycles of 1.25 ns; EN rises mid-cycle after c(2), so the counter's first WCK rise
is at c(6) and word j is loaded on the edge of cycle m_j = 6 + 4j (WCK rises at c(m_j)). The lane's
deserialiser clock CKD lags CKS by d(k) in cycle k: word j sees DELAYS[j] from cycle 4j + 3 to cycle
4j + 6, so its LD sample (cycle m_j - 1) and its load (cycle m_j) both see it. DELAYS: 32 evenly spaced
delays from 0.25 to 1.25 ns, the assumed span of the deskew line (0.15 to 0.85 ns over codes 0..31 and
corners) plus the lane's c2c (0.1 to 0.4 ns); the deskew line's own figures were not available.
QE/QO are the latches' outputs as their contract gives them, in CKD's time: the decision of cycle k is
valid from CKD's edge + 0.475 ns to CKD's edge + 0.775 ns (latch clock-to-output 575 ps less the
smallest c2c lag, 0.1 ns; valid until CK fall + 550 ps, less the largest c2c lag, 0.4 ns) and is the
complement of the bit elsewhere, so a capture outside that window errs: the capture at CKD's falling
edge (even) or next rising edge (odd) has 150 ps of setup and of hold, no more.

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
DELAYS = [0.25e-9 + i * 1.0e-9 / (NWORDS - 1) for i in range(NWORDS)]
M0 = 6                # first cycle whose edge raises WCK
NCYC = M0 + 4 * NWORDS + 4
T_EN = T0 + 2 * T + 0.6e-9     # EN (run A) crosses mid-rail here
WIN_LO, WIN_HI = 0.475e-9, 0.775e-9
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
        f.write(fmt("Vpckc", "pckc", ckc))
        f.write(fmt("Vpbad", "pbad", bad))
    print(f"wrote {out}: run A to {TSTOP_A * 1e9:.2f} ns, run B to {TSTOP_B * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
