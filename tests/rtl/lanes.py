"""Eight behavioural lanes made from a corner's delay tables, for the rtl bench
and the training call (rtl/train.py).

The host sends the same PRBS7 stream (x^7 + x^6 + 1) on every lane, data on both
edges of its 800 MHz clock (UI 625 ps). Times are taken from a rising crossing of
the clock at the strobe line's input: a data transition reaches lane i's latch
input at P + n * UI + skew_i, so bit n of lane i occupies

    [P + n*UI + skew_i,  P + (n+1)*UI + skew_i].

Lane i's sampling edges in clock cycle k are

    rising:  k*TCK        + strobe[level]["rise"][s] + deskew[level]["rise"][d_i]
    falling: k*TCK + UI   + strobe[level]["fall"][s] + deskew[level]["fall"][d_i]

(the tables' absolute delays, line input to latch clock). A sample is correct
when its edge lies inside the window of width W centred in the bit it falls in;
outside the window it takes the neighbouring bit's value on the nearer side when
that equals its own, and is random (seeded) when it does not: a transition lies
inside the sampler's uncertainty.

Word j (the deserialiser's byte j, Q0 earliest) holds the samples of clock cycles
4j..4j+3 (rising, falling, rising, ...), the divider's word boundary, common to
all lanes. The supply steps down by 90 mV in step with the word clock, so byte j
uses the "hi" tables when j is even and the "lo" tables when j is odd.
"""
import math
import random

UI = 625.0
TCK = 2 * UI
NL = 8


def prbs7_sequence():
    """One period (127 bits) of x[n] = x[n-6] ^ x[n-7], from seven ones."""
    x = [1] * 7
    while len(x) < 127:
        x.append(x[-6] ^ x[-7])
    return x


PRBS = prbs7_sequence()
# The sequence repeated as one integer, bit n at position n: a byte of
# consecutive bits is one shift and a mask.
PRBS_INT = sum(b << n for n, b in enumerate(PRBS * 40))


class Lanes:
    def __init__(self, tables, phase_ps, skews_ps=None, window_ps=500.0, seed=1,
                 modes=None):
        self.t = tables
        self.p = float(phase_ps)
        self.skews = [float(v) for v in (skews_ps if skews_ps is not None else [0.0] * NL)]
        if len(self.skews) != NL:
            raise ValueError("eight skews are needed, got %d" % len(self.skews))
        self.w = float(window_ps)
        self.rng = random.Random(seed)
        self.modes = list(modes) if modes else ["prbs"] * NL   # "prbs", "stuck0", "stuck1"
        self._plans = {}

    def edge_ps(self, s, d, level, edge):
        return self.t["strobe_ps"][level][edge][s] + self.t["deskew_ps"][level][edge][d]

    def sample(self, lane, s, d, level, p):
        """Where sample p (0..7) of a word lands: (bit offset within the word's
        stream, in window, side of the nearer neighbour, distance inside the window in ps)."""
        c, fall = divmod(p, 2)
        t = c * TCK + (UI if fall else 0.0) + self.edge_ps(s, d, level, "fall" if fall else "rise")
        u = (t - self.p - self.skews[lane]) / UI
        m = math.floor(u)
        frac = u - m
        inside = self.w / 2.0 - abs(frac - 0.5) * UI
        return m, inside >= 0.0, (-1 if frac < 0.5 else 1), inside

    def plan_raw(self, lane, s, d, level):
        return tuple(self.sample(lane, s, d, level, p)[:3] for p in range(8))

    def _shifts(self, pl):
        """A plan as (even-bit shift, odd-bit shift, out-of-window samples)."""
        ke = pl[0][0]
        ko = pl[1][0]
        regular = all(m == p + (ke if p % 2 == 0 else ko - 1) for p, (m, _, _) in enumerate(pl))
        bad = tuple((p, m, nb) for p, (m, ok, nb) in enumerate(pl) if not ok)
        return ke, ko - 1, regular, bad

    def byte(self, lane, j, s, d):
        mode = self.modes[lane]
        if mode == "stuck0":
            return 0x00
        if mode == "stuck1":
            return 0xFF
        level = "hi" if j % 2 == 0 else "lo"
        key = (lane, s, d, level)
        sh = self._plans.get(key)
        if sh is None:
            sh = self._shifts(self.plan_raw(lane, s, d, level))
            self._plans[key] = sh
        ke, ko, regular, bad = sh
        base = 8 * (j % 127) + 127 * 8      # keeps every shift positive
        if regular:
            v = ((PRBS_INT >> (base + ke)) & 0x55) | ((PRBS_INT >> (base + ko)) & 0xAA)
        else:
            v = 0
            for p, (m, _, _) in enumerate(self.plan_raw(lane, s, d, level)):
                v |= PRBS[(8 * j + m) % 127] << p
        for p, m, nb in bad:
            b = PRBS[(8 * j + m) % 127]
            if PRBS[(8 * j + m + nb) % 127] != b:
                v = (v & ~(1 << p)) | (self.rng.getrandbits(1) << p)
        return v

    def word2(self, lane, j, s, d):
        """Bytes j and j + 1 of a lane at the same codes, as {j + 1, j}."""
        return self.byte(lane, j, s, d) | (self.byte(lane, j + 1, s, d) << 8)

    def judge(self, s, deskews, lanes=None):
        """The codes as the lanes see them: every sample of every lane (or of the
        lanes given) in its window at both supply levels, all on the same bits;
        the smallest distance inside a window (ps) over lanes, samples and levels."""
        offsets = set()
        worst = float("inf")
        ok = True
        for i in (range(NL) if lanes is None else lanes):
            offs = []
            for level in ("hi", "lo"):
                for p in range(8):
                    m, inside, _, dist = self.sample(i, s, deskews[i], level, p)
                    ok = ok and inside
                    worst = min(worst, dist)
                    offs.append(m)
            offsets.add(tuple(offs))
        return ok and len(offsets) == 1, worst
