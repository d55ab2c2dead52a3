"""model/wiener.py: the preamplifier as a Wiener model (design review R10).

A linear filter with unit DC gain, then the preamp's static DC transfer curve:

    u(t) = (g * x)(t)             x: differential input, g: normalised impulse
                                  response (small-signal dynamics, DC gain 1)   (1)
    y(t) = F(u(t))                F: simulated DC transfer, vout_diff(vin_diff) (2)

g comes from a small-signal step response y_s(t) simulated at the corner
(input step at t = 0+, sampled at t_k = k dt):

    s_k = (y_s(t_k) - y_s(0)) / (y_s(end) - y_s(0)),   g_0 = s_0,
    g_k = s_k - s_(k-1)                                                       (3)

so u_n = sum_k g_k x_(n-k) on the pulse's grid. Since F is monotonic, the worst
pattern at the output is the worst pattern at u (model/pda.py eq. 3 applied to
the pulse of u), and the output's worst-case eye height is

    H_out(ts) = F(U(ts)) - F(-U(ts)),   U(ts) = c_0 - sum_{k != 0} |c_k|       (4)

with c_k the cursors of g * h. A limiting preamp therefore gives F's
saturated levels, not the gain times the linear eye (which is what peak-
distortion analysis of a linear pulse at the output would say). The decision
at the output's zero is taken at u = F^-1(0), the preamp's own systematic
input offset; the mean crossing at the output is where m_u(t) = F^-1(0).
"""
import numpy as np

from . import pda
from .pulse import Pulse


class WienerError(ValueError):
    """A transfer curve or step response the model must not use."""


class DCCurve:
    """F of eq. (2) from a simulated DC sweep (vin_diff -> vout_diff, volts)."""

    def __init__(self, vin, vout):
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
        if vin.shape != vout.shape or vin.size < 5:
            raise WienerError("DC transfer: fewer than 5 points or unequal lengths")
        if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
            raise WienerError("DC transfer: non-finite value")
        order = np.argsort(vin)
        vin, vout = vin[order], vout[order]
        if np.any(np.diff(vin) <= 0):
            raise WienerError("DC transfer: repeated input value")
        span = vout[-1] - vout[0]
        if span <= 0:
            raise WienerError("DC transfer: output does not rise with the input")
        # a limiting stage is flat at its ends: allow a fall of 0.5 % of the span
        # (solver noise), refuse anything more (not monotonic: eq. 4 needs it)
        drop = np.minimum.accumulate(vout[::-1])[::-1]
        if np.max(vout - drop) > 0.005 * span:
            raise WienerError("DC transfer: not monotonic")
        self.vin, self.vout = vin, np.maximum.accumulate(vout)

    def __call__(self, u):
        """F(u); an input outside the simulated sweep is refused."""
        u = np.asarray(u, dtype=float)
        if np.any(u < self.vin[0] - 1e-12) or np.any(u > self.vin[-1] + 1e-12):
            raise WienerError(f"input {np.min(u):.3f}..{np.max(u):.3f} V outside the DC "
                              f"sweep {self.vin[0]:.3f}..{self.vin[-1]:.3f} V")
        return np.interp(u, self.vin, self.vout)

    def zero(self):
        """F^-1(0): the input at which the output crosses zero (systematic offset)."""
        if not (self.vout[0] < 0 < self.vout[-1]):
            raise WienerError("DC transfer never crosses zero")
        i = int(np.nonzero(self.vout >= 0)[0][0])
        a, b = i - 1, i
        return float(self.vin[a] + (0 - self.vout[a]) * (self.vin[b] - self.vin[a])
                     / (self.vout[b] - self.vout[a]))

    def gain0(self):
        """dF/du at F's zero crossing (small-signal DC gain)."""
        u0 = self.zero()
        i = int(np.clip(np.searchsorted(self.vin, u0), 1, len(self.vin) - 1))
        return float((self.vout[i] - self.vout[i - 1]) / (self.vin[i] - self.vin[i - 1]))


class Linear:
    """g of eq. (1) from a small-signal step response (eq. 3)."""

    def __init__(self, t, y, dt):
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
        if t.size < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(y)):
            raise WienerError("step response: too short, unordered or non-finite")
        tg = np.arange(0.0, t[-1] - t[0] + dt / 2, dt)
        yg = np.interp(tg + t[0], t, y)
        full = yg[-1] - yg[0]
        if abs(full) <= 0:
            raise WienerError("step response: no settled change")
        s = (yg - yg[0]) / full                                               # eq. (3)
        self.dt = dt
        self.g = np.diff(np.concatenate([[0.0], s]))

    def apply(self, x):
        """u_n = sum_k g_k x_(n-k) (eq. 1); x before its first sample is 0."""
        return np.convolve(np.asarray(x, dtype=float), self.g)[:len(x)]


class Wiener:
    """The preamp: Linear then DCCurve."""

    def __init__(self, curve, linear):
        self.F, self.L = curve, linear

    def pulse_u(self, p):
        """The single-bit response at u (eq. 1); it must share the step's grid."""
        if abs(p.dt - self.L.dt) > 1e-6 * p.dt:
            raise WienerError(f"pulse step {p.dt:.3e} s differs from the step "
                              f"response grid {self.L.dt:.3e} s")
        return Pulse(p.t, self.L.apply(p.h), p.ui, p.t0, 0.0, p.meta)

    def eye_out(self, pu, ts):
        """Worst-case eye height at the output at ts (eq. 4), from the u pulse."""
        c = pda.cursors(pu, ts)
        U = pda.worst_upper(c.pop(0), c.values())
        return float(self.F(U) - self.F(-U))

    def out_threshold(self):
        """The u that the output's zero decides at: F^-1(0)."""
        return self.F.zero()
