"""model/pulse.py: the pulse record of one bit, written by benches/lane.py from
its pulse deck and read back by the margin model.

A record is plain text:

    # karlrx pulse record 1
    # ui_s = 6.25e-10         one unit interval
    # t0_s = 2e-09            host switching instant that starts the bit (mid-ramp)
    # node = v(xdp)-v(xdn)    what was recorded (free text)
    # run = ...               the run that made it (free text)
    # points = N
    t_s v_V                   N lines, time strictly increasing
    # end

The host sits at symbol -1 from DC, sends +1 for one UI from t0, then -1 again.
With the channel linear, the record is v(t) = v_idle + 2 h(t), where h is the
response to one bit of unit symbol amplitude (symbols +-1):

    h(t) = (v(t) - v_idle) / 2                                            (1)

v_idle is the mean of the record before t0 (host idle, settled from DC).

Refusals (PulseError): no magic line, a key missing or not a number, a line that
is not two numbers, a point count that differs from the header, no end line
(truncated), time not strictly increasing, a non-finite value, a record that
starts after t0 or holds fewer than 4 points before it, and an unsettled tail:
the record must run on for at least SETTLE_S (the cable's round trip, ~8 ns)
past the main cursor (the peak of |h|), and over its last TAIL_S the pulse must
lie within SETTLE_FRAC of that peak:

    t_end - t_peak >= SETTLE_S,   max |h(t)| over t_end - TAIL_S .. t_end
                                  <= SETTLE_FRAC * |h(t_peak)|            (2)
"""
import math

import numpy as np

MAGIC = "# karlrx pulse record 1"
SETTLE_S = 8e-9          # the cable's round trip: 2 x 3.3 ns of line, connectors, pads
TAIL_S = 1e-9            # the stretch at the end of the record that must be quiet
SETTLE_FRAC = 0.02       # of the main cursor


class PulseError(ValueError):
    """A pulse record that the model must not use."""


class Pulse:
    """A single-bit response h(t) on a uniform time grid (eq. 1)."""

    def __init__(self, t, h, ui, t0, v_idle=0.0, meta=None):
        self.t = np.asarray(t, dtype=float)
        self.h = np.asarray(h, dtype=float)
        self.ui, self.t0, self.v_idle = float(ui), float(t0), float(v_idle)
        self.meta = dict(meta or {})
        self.dt = float(self.t[1] - self.t[0])

    def at(self, ts):
        """h(ts), linear interpolation; zero outside the record (before the bit
        the channel is idle; after it the tail has settled, eq. 2)."""
        return np.interp(ts, self.t, self.h, left=0.0, right=0.0)


def write(path, t, v, ui, t0, node, run):
    """Write a record (the format above) of v(t) sampled at t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    lines = [MAGIC, f"# ui_s = {ui:.9g}", f"# t0_s = {t0:.9g}", f"# node = {node}",
             f"# run = {run}", f"# points = {len(t)}"]
    lines += [f"{a:.6e} {b:.9e}" for a, b in zip(t, v)]
    lines.append("# end")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def parse(text, dt=1e-12):
    """Read a record; returns a Pulse on a uniform grid of step dt (1 ps unless
    given). Refuses what the docstring lists."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != MAGIC:
        raise PulseError("not a karlrx pulse record (first line)")
    keys, rows, ended = {}, [], False
    for no, line in enumerate(lines[1:], start=2):
        s = line.strip()
        if not s:
            continue
        if ended:
            raise PulseError(f"line {no}: text after '# end'")
        if s == "# end":
            ended = True
            continue
        if s.startswith("#"):
            if "=" in s:
                k, v = s[1:].split("=", 1)
                keys[k.strip()] = v.strip()
            continue
        tok = s.split()
        if len(tok) != 2:
            raise PulseError(f"line {no}: malformed point {s!r}")
        try:
            rows.append((float(tok[0]), float(tok[1])))
        except ValueError:
            raise PulseError(f"line {no}: malformed point {s!r}")
    if not ended:
        raise PulseError("truncated: no '# end' line")
    num = {}
    for k in ("ui_s", "t0_s", "points"):
        if k not in keys:
            raise PulseError(f"header key {k} missing")
        try:
            num[k] = float(keys[k])
        except ValueError:
            raise PulseError(f"header key {k} is not a number: {keys[k]!r}")
    if len(rows) != int(num["points"]):
        raise PulseError(f"truncated or edited: {len(rows)} points, the header says "
                         f"{int(num['points'])}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise PulseError("non-finite value in the record")
    t, v = a[:, 0], a[:, 1]
    if np.any(np.diff(t) <= 0):
        raise PulseError("time is not strictly increasing")
    ui, t0 = num["ui_s"], num["t0_s"]
    if not (ui > 0 and math.isfinite(ui)):
        raise PulseError(f"ui_s = {ui} is not a positive time")
    before = t < t0
    if before.sum() < 4 or t[0] > t0:
        raise PulseError("the record holds fewer than 4 points before t0 (idle level)")
    v_idle = float(np.mean(v[before]))
    tg = np.arange(t[0], t[-1] + dt / 2, dt)
    h = (np.interp(tg, t, v) - v_idle) / 2                              # eq. (1)
    k = int(np.argmax(np.abs(h)))
    peak = abs(h[k])
    if peak <= 0:
        raise PulseError("the record is flat: no pulse")
    if tg[-1] - tg[k] < SETTLE_S:
        raise PulseError(f"unsettled: the record ends {(tg[-1] - tg[k]) * 1e9:.2f} ns after "
                         f"the main cursor, less than the cable's round trip "
                         f"({SETTLE_S * 1e9:.0f} ns)")
    tail = np.abs(h[tg >= tg[-1] - TAIL_S]).max()
    if tail > SETTLE_FRAC * peak:                                        # eq. (2)
        raise PulseError(f"unsettled: the last {TAIL_S * 1e9:.0f} ns reach "
                         f"{tail / peak * 100:.1f} % of the main cursor (limit "
                         f"{SETTLE_FRAC * 100:.0f} %)")
    return Pulse(tg, h, ui, t0, v_idle, keys)


def read(path, dt=1e-12):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise PulseError(f"cannot read {path}: {e}")
    return parse(text, dt)
