"""model/pda.py: peak-distortion analysis of a single-bit response.

Data symbols a_k = +-1, bit k sent over [t0 + k UI, t0 + (k+1) UI]; with the
path linear, the received differential signal is

    v(t) = sum_k a_k h(t - k UI)                                          (1)

Sampling bit 0 at the instant ts, its cursors are

    c_k(ts) = h(ts - k UI)      main cursor c_0; k > 0 precursors (bits sent
                                later), k < 0 postcursors (bits sent earlier) (2)

and the worst pattern (every other bit against bit 0) leaves the inner levels

    upper(ts) = c_0 - sum_{k != 0} |c_k|,   lower(ts) = -upper(ts)         (3)

The worst-case eye height is upper - lower = 2 (c_0 - sum |c_k|). A decision
threshold Vth (an offset) leaves the eye open at ts where

    E(ts) = c_0(ts) - sum_{k != 0} |c_k(ts)| > |Vth|                       (4)

and the eye's early and late edges t_L, t_R are the instants around the main
cursor where E(ts) = |Vth| (linear interpolation on the scan grid).

The mean transition: bit -1 = -1, bit 0 = +1, all others random with zero mean:

    m(t) = h(t) - h(t + UI)                                                (5)

its rising zero crossing t_x (before the main cursor) is the mean data crossing
(through the decision threshold where it is not zero), and dm/dt there is the
eye slope. The next mean crossing is t_x + UI. The ISI
each side is how far the worst eye's edge lies inside the mean crossings:

    isi_early = t_L - t_x,    isi_late = (t_x + UI) - t_R                  (6)
"""
import numpy as np


class PdaError(ValueError):
    """The pulse gives no open eye, or no mean crossing, where one is sought."""


class EyeClosed(PdaError):
    """The worst-case eye is closed at the threshold asked for: a result (no
    margin), not a failure to analyse."""


def cursor_indices(p, ts):
    """Every k for which ts - k UI lies inside the record (eq. 2)."""
    kmin = int(np.floor((ts - p.t[-1]) / p.ui))
    kmax = int(np.ceil((ts - p.t[0]) / p.ui))
    return range(kmin, kmax + 1)


def cursors(p, ts):
    """{k: c_k(ts)} (eq. 2)."""
    return {k: float(p.at(ts - k * p.ui)) for k in cursor_indices(p, ts)}


def worst_upper(main, others):
    """Inner upper level under the worst pattern (eq. 3): main - sum |others|.
    The order of `others` does not matter."""
    return float(main) - float(np.sum(np.abs(np.asarray(list(others), dtype=float))))


def eye_height(p, ts):
    """Worst-case eye height 2 (c_0 - sum |c_k|) at ts (eq. 3)."""
    c = cursors(p, ts)
    return 2 * worst_upper(c.pop(0), c.values())


def opening(p, ts):
    """E(ts) of eq. (4) on an array of instants: c_0 - sum_{k!=0} |c_k|."""
    ts = np.atleast_1d(np.asarray(ts, dtype=float))
    out = np.empty_like(ts)
    for i, s in enumerate(ts):
        c = cursors(p, s)
        out[i] = worst_upper(c.pop(0), c.values())
    return out


def main_cursor_time(p):
    """The instant of the largest h: the centre of the scan."""
    return float(p.t[int(np.argmax(p.h))])


def eye_edges(p, vth=0.0, step=None):
    """(t_L, t_R): the instants around the main cursor where E = |vth| (eq. 4),
    E scanned every `step` (default: the record's step) over one UI either side."""
    step = step or p.dt
    tm = main_cursor_time(p)
    ts = np.arange(tm - p.ui, tm + p.ui + step / 2, step)
    e = opening(p, ts) - abs(vth)
    i0 = int(np.argmin(np.abs(ts - tm)))
    if e[i0] <= 0:
        # the centre may not be the best instant: start from the widest opening
        i0 = int(np.argmax(e))
        if e[i0] <= 0:
            raise EyeClosed(f"the worst-case eye is closed at threshold {vth * 1e3:.1f} mV "
                           f"(best opening {e[i0] * 1e3:.2f} mV)")
    left = i0
    while left > 0 and e[left - 1] > 0:
        left -= 1
    right = i0
    while right < len(e) - 1 and e[right + 1] > 0:
        right += 1
    if left == 0 or right == len(e) - 1:
        raise PdaError("the eye does not close within one UI of the main cursor")

    def cross(a, b):
        return ts[a] + (0 - e[a]) * (ts[b] - ts[a]) / (e[b] - e[a])
    return float(cross(left - 1, left)), float(cross(right, right + 1))


def mean_crossing(p, level=0.0):
    """(t_x, slope): the rising crossing of m(t) = h(t) - h(t + UI) (eq. 5)
    through `level` (0, or a decision threshold) last before the main cursor,
    and dm/dt there (V/s)."""
    tm = main_cursor_time(p)
    t = p.t[p.t <= tm]
    m = p.at(t) - p.at(t + p.ui) - level
    idx = np.nonzero((m[:-1] < 0) & (m[1:] >= 0))[0]
    if len(idx) == 0:
        raise PdaError("the mean transition m(t) = h(t) - h(t + UI) never crosses zero "
                       "before the main cursor")
    i = idx[-1]
    tx = t[i] - m[i] * (t[i + 1] - t[i]) / (m[i + 1] - m[i])
    slope = (m[i + 1] - m[i]) / (t[i + 1] - t[i])
    return float(tx), float(slope)


def isi(p, vth=0.0):
    """(isi_early, isi_late) of eq. (6) at threshold vth, seconds."""
    tl, tr = eye_edges(p, vth)
    tx, _ = mean_crossing(p)
    return tl - tx, (tx + p.ui) - tr
