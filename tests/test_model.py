"""Tests of the margin model (model/pulse.py, pda.py, wiener.py, budget.py,
tables.py) on hand-worked cases. No ngspice run here: the model's figures come
from signoff's runs of benches `model` and `lane` (benches/lane.py)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import aperture, budget, duty, pda, pulse, tables, wiener  # noqa: E402

# ---- The hand-worked pulse.
# UI = 600 ps (half a UI = 300 ps, a whole number of 1 ps steps). h is
# piecewise linear with knots every half UI, n = 0 .. 8 from t0:
#     n :  0    1    2    3    4    5    6     7    8
#     h :  0   .05  .20  .30  .18  .06  .03  -.01   0      (volts)
# Sampling at knot n, the cursors are h(n + 2j) (eq. 2 of model/pda.py).
#   At n = 3: main .30; others h(1) = .05, h(5) = .06, h(7) = -.01 (h(-1) = h(9) = 0)
#     sum |others| = .12, inner level .18, eye height 2 x .18 = .36 V.
#   E(n) = main - sum|others|: E(2) = .20 - (.18 + .03) = -.01;
#     E(3) = .18; E(4) = .18 - (.20 + .03) = -.05.
#   Left edge: on n = 2 .. 2.75 every cursor keeps its sign (h(n+4) crosses zero
#     at n = 2.75), so E is linear there with slope
#     dE/dn = .10 (main) - .05 (h(n-2)) + .12 (h(n+2) falls) + .04 (h(n+4) falls)
#           = .21 per half UI;  E = 0 at n = 2 + .01/.21 = 2.047619
#     -> t_L = t0 + 2.047619 x 300 = t0 + 614.29 ps.
#   Right edge: on n = 3 .. 4, dE/dn = -.12 - .15 + .03 + .01 = -.23,
#     E = 0 at n = 3 + .18/.23 = 3.782609 -> t_R = t0 + 1134.78 ps.
#   Eye width 520.50 ps.
#   Mean transition m(n) = h(n) - h(n+2): m(1) = .05 - .30 = -.25,
#     m(2) = .20 - .18 = .02, linear between: zero at n = 1 + .25/.27 = 1.925926
#     -> t_x = t0 + 577.78 ps; slope .27 V / 300 ps = 0.9 mV/ps.
#   ISI early = t_L - t_x = 36.51 ps; ISI late = t_x + 600 - t_R = 42.99 ps.
#   Threshold 20 mV: E = .02 at n = 2 + .03/.21 = 2.142857 (t0 + 642.86 ps,
#     28.57 ps later than at 0) and n = 3 + .16/.23 = 3.695652 (t0 + 1108.70 ps,
#     26.09 ps earlier).
UI = 600e-12
T0 = 2e-9
KNOTS = [0, .05, .20, .30, .18, .06, .03, -.01, 0]


def hand_pulse(scale=1.0, dt=1e-12):
    t = np.arange(T0 - 1e-9, T0 + 12e-9, dt)
    n = (t - T0) / (UI / 2)
    h = scale * np.interp(n, np.arange(len(KNOTS)), KNOTS, left=0.0, right=0.0)
    return pulse.Pulse(t, h, UI, T0)


def test_pda_hand_pulse_eye_height_at_main_cursor():
    p = hand_pulse()
    ts = T0 + 3 * UI / 2
    c = pda.cursors(p, ts)
    assert c[0] == pytest.approx(0.30, abs=1e-9)
    assert c[1] == pytest.approx(0.05, abs=1e-9)       # precursor: the bit after
    assert c[-1] == pytest.approx(0.06, abs=1e-9)      # first postcursor
    assert c[-2] == pytest.approx(-0.01, abs=1e-9)
    assert pda.eye_height(p, ts) == pytest.approx(0.36, abs=1e-9)


def test_pda_hand_pulse_edges_crossing_isi():
    p = hand_pulse()
    tl, tr = pda.eye_edges(p, 0.0)
    assert (tl - T0) * 1e12 == pytest.approx(614.29, abs=0.05)
    assert (tr - T0) * 1e12 == pytest.approx(1134.78, abs=0.05)
    tx, k = pda.mean_crossing(p)
    assert (tx - T0) * 1e12 == pytest.approx(577.78, abs=0.05)
    assert k * 1e-9 == pytest.approx(0.9, rel=1e-3)    # mV/ps
    e, l = pda.isi(p)
    assert e * 1e12 == pytest.approx(36.51, abs=0.05)
    assert l * 1e12 == pytest.approx(42.99, abs=0.05)
    tlo, tro = pda.eye_edges(p, 0.020)
    assert (tlo - tl) * 1e12 == pytest.approx(28.57, abs=0.05)
    assert (tr - tro) * 1e12 == pytest.approx(26.09, abs=0.05)
    # a negative offset closes the eye as much as a positive one (eq. 4: |Vth|)
    assert pda.eye_edges(p, -0.020) == pytest.approx((tlo, tro), abs=1e-15)


def test_pda_closed_eye_is_refused():
    # main .30 against .33 of ISI: closed everywhere
    t = np.arange(T0 - 1e-9, T0 + 12e-9, 1e-12)
    n = (t - T0) / (UI / 2)
    h = np.interp(n, np.arange(9), [0, .2, .25, .30, .25, .2, .1, .05, 0], left=0, right=0)
    with pytest.raises(pda.EyeClosed):
        pda.eye_edges(pulse.Pulse(t, h, UI, T0), 0.0)


# ---- Worst-case picks fed in both orders.
def test_worst_upper_does_not_depend_on_cursor_order():
    others = [0.05, -0.01, 0.06, 0.0, -0.002]
    assert pda.worst_upper(0.3, others) == pytest.approx(0.3 - 0.122)
    assert pda.worst_upper(0.3, others[::-1]) == pda.worst_upper(0.3, others)


def test_worst_pick_both_orders_and_ties():
    a = {"rise_hi": 0.30, "fall_lo": 0.12, "rise_lo": 0.25, "fall_hi": 0.12}
    b = dict(reversed(list(a.items())))
    assert budget.worst(a) == budget.worst(b) == (0.12, "fall_hi")


def test_margins_hand_case_both_orders():
    # UI 625 ps; rising edge 300 ps after the mean crossing at VDD, 340 ps at
    # VDD - 90 mV (the droop slows the clock); falling 310 / 330 ps.
    # Early lines sum to 100 ps, late lines to 110 ps.
    # early = min(300, 340, 310, 330) - 100 = 200 ps (rise_hi) = 0.32 UI
    # late  = min(325, 285, 315, 295) - 110 = 175 ps (rise_lo) = 0.28 UI
    ui = 625e-12
    ph = {("rise", "hi"): 300e-12, ("rise", "lo"): 340e-12,
          ("fall", "hi"): 310e-12, ("fall", "lo"): 330e-12}
    early = {"dj": 20e-12, "rj": 30e-12, "isi": 50e-12}
    late = {"dj": 20e-12, "rj": 30e-12, "isi": 60e-12}
    r1 = budget.margins(ph, ui, early, late)
    r2 = budget.margins(dict(reversed(list(ph.items()))), ui,
                        dict(reversed(list(early.items()))), late)
    for r in (r1, r2):
        assert r[0] / ui == pytest.approx(0.32)
        assert r[1] == "rise_hi"
        assert r[2] / ui == pytest.approx(0.28)
        assert r[3] == "rise_lo"


def test_phases_keep_the_bit_across_the_droop():
    # clock edge at 600 ps after P at VDD and 650 ps at VDD - 90 mV: the droop
    # pushes it past the next mean crossing; eq. (2) keeps n from VDD, so the
    # drooped phase reads 650 ps (late margin negative), not 25 ps
    ui = 625e-12
    tab = {"strobe_ps": {"hi": {"rise": [500.0], "fall": [500.0]},
                         "lo": {"rise": [550.0], "fall": [550.0]}},
           "deskew_ps": {"hi": {"rise": [100.0], "fall": [100.0]},
                         "lo": {"rise": [100.0], "fall": [100.0]}}}
    times = budget.sample_times(ui, tab, 0, 0)
    ph = budget.phases(times, 0.0, ui)
    assert ph[("rise", "hi")] == pytest.approx(600e-12)
    assert ph[("rise", "lo")] == pytest.approx(650e-12)


def test_rj_line_hand_worked():
    # host 4 ps rms; 2 mV rms at 1.1 mV/ps on data and on clock: 1.818 ps each;
    # sigma = sqrt(16 + 2 x 3.306) = 4.755 ps; x 7.03 = 33.43 ps (architecture:
    # 4.7 ps rms, 33 ps)
    r = budget.rj(7.03, 4e-12, 2e-3, 1.1e9, 1.1e9)
    assert r * 1e12 == pytest.approx(33.43, abs=0.01)


# ---- The hand-worked Wiener case (design review R10).
# Input: the hand pulse above. Linear part: a step response that ramps from 0
# to 1 over 300 ps (half a UI): g is a 300 ps average, so at each knot
#   u(n) = (h(n-1) + h(n)) / 2:
#     n :  1     2     3     4    5     6     7     8      9
#     u : .025  .125  .25   .24  .12   .045  .01  -.005    0
# Sampling at n = 3: main .25, others u(1) = .025, u(5) = .12, u(7) = .01,
#   u(9) = 0 -> U = .25 - .155 = .095 V.
# F: gain 4 to +-50 mV in, flat at +-0.2 V beyond (a hard limiter):
#   eye out = F(.095) - F(-.095) = .2 - (-.2) = 0.40 V,
#   while linear PDA at the output would say 4 x 2 x .095 = 0.76 V (+90 %).
# Scaled by 0.1 the pulse stays linear: U = .0095, eye = 4 x .019 = 0.076 V.
# A soft curve (+-.25 V at +-.1 V in, +-.3 V at +-.4 V): F(.095) = .2375, 0.475 V.
LIMITER = ([-0.4, -0.1, -0.05, 0.05, 0.1, 0.4], [-0.2, -0.2, -0.2, 0.2, 0.2, 0.2])
SOFT = ([-0.4, -0.1, 0.0, 0.1, 0.4], [-0.3, -0.25, 0.0, 0.25, 0.3])


def ramp_linear(dt=1e-12):
    t = np.arange(0, 2e-9, dt)
    return wiener.Linear(t, np.clip(t / 300e-12, 0, 1), dt)


@pytest.mark.parametrize("curve,scale,expect", [
    (LIMITER, 1.0, 0.40), (LIMITER, 0.1, 0.076), (SOFT, 1.0, 0.475)])
def test_wiener_hand_case(curve, scale, expect):
    w = wiener.Wiener(wiener.DCCurve(*curve), ramp_linear())
    pu = w.pulse_u(hand_pulse(scale))
    ts = T0 + 3 * UI / 2
    c = pda.cursors(pu, ts)
    # the 1 ps rectangle sum of the 300 ps average is within 0.5 ps x slope
    assert c[0] == pytest.approx(0.25 * scale, abs=1e-3 * scale)
    assert c[-1] == pytest.approx(0.12 * scale, abs=1e-3 * scale)
    assert w.eye_out(pu, ts) == pytest.approx(expect, rel=0.01)


def test_wiener_limiting_eye_is_below_linear_pda_at_output():
    w = wiener.Wiener(wiener.DCCurve(*LIMITER), ramp_linear())
    pu = w.pulse_u(hand_pulse())
    ts = T0 + 3 * UI / 2
    linear_out = w.F.gain0() * pda.eye_height(pu, ts)
    assert linear_out == pytest.approx(0.76, rel=0.01)
    assert w.eye_out(pu, ts) < 0.55 * linear_out


def test_dc_curve_refusals():
    with pytest.raises(wiener.WienerError):
        wiener.DCCurve([-0.2, -0.1, 0, 0.1, 0.2], [-0.2, 0.1, 0.0, 0.1, 0.2])   # not monotonic
    f = wiener.DCCurve(*LIMITER)
    with pytest.raises(wiener.WienerError):
        f(0.5)                                  # outside the simulated sweep
    assert f.zero() == pytest.approx(0.0, abs=1e-12)
    assert f.gain0() == pytest.approx(4.0)


# ---- The pulse record: a good one is read, a truncated one must fail.
def settled_record(tmp_path, tail_ns=12.0, ring=0.0):
    t = np.arange(0, T0 + tail_ns * 1e-9, 5e-12)
    h = np.interp(t, T0 + np.arange(9) * UI / 2, KNOTS, left=0, right=0)
    h = h + ring * np.sin(2 * np.pi * t / 1e-9) * (t > T0 + 3e-9)
    v = -0.3 + 2 * h
    path = tmp_path / "p.txt"
    pulse.write(str(path), t, v, UI, T0, "test", "tests/test_model.py")
    return path


def test_pulse_record_reads_back(tmp_path):
    p = pulse.read(str(settled_record(tmp_path)), 1e-12)
    assert p.v_idle == pytest.approx(-0.3)
    assert p.h.max() == pytest.approx(0.30, abs=1e-9)
    assert pda.eye_height(p, T0 + 3 * UI / 2) == pytest.approx(0.36, abs=1e-6)


def test_truncated_pulse_file_fails(tmp_path):
    path = settled_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")    # cut mid-record
    with pytest.raises(pulse.PulseError, match="truncated"):
        pulse.read(str(path))


def test_pulse_file_with_points_missing_fails(tmp_path):
    path = settled_record(tmp_path)
    lines = path.read_text().splitlines()
    del lines[100:110]                                             # '# end' still there
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulse.PulseError, match="truncated or edited"):
        pulse.read(str(path))


def test_malformed_pulse_file_fails(tmp_path):
    path = settled_record(tmp_path)
    lines = path.read_text().splitlines()
    lines[50] = "1.0e-10 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulse.PulseError, match="malformed"):
        pulse.read(str(path))
    path.write_text("not a pulse\n")
    with pytest.raises(pulse.PulseError):
        pulse.read(str(path))


def test_unsettled_pulse_file_fails(tmp_path):
    # ends 3 ns after the bit: short of the cable's 8 ns round trip
    with pytest.raises(pulse.PulseError, match="unsettled"):
        pulse.read(str(settled_record(tmp_path, tail_ns=3.0)))
    # long enough, but still ringing at 10 % of the main cursor
    with pytest.raises(pulse.PulseError, match="unsettled"):
        pulse.read(str(settled_record(tmp_path, ring=0.03)))


# ---- The per-code printout of the code-sweep benches (a small fake log).
FAKE_LOG = """Circuit: strobe sweep
step_ps = 21.0
""" + "".join(f"rise_{l}_c{c:02d} = {800 + 20 * c + (9 if l == 'lo' else 0)}.5\n"
              f"fall_{l}_c{c:02d} = {805 + 20 * c + (9 if l == 'lo' else 0)}.0\n"
              for l in ("hi", "lo") for c in range(4)) + "ngspice-45 done\n"


def test_table_parser_fake_log():
    t = tables.parse(FAKE_LOG, 4, "fake")
    assert t["hi"]["rise"] == [800.5, 820.5, 840.5, 860.5]
    assert t["lo"]["fall"] == [814.0, 834.0, 854.0, 874.0]
    assert tables.max_step(t) == pytest.approx(20.0)


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("fall_lo_c02 = 854.0\n", ""),                 # a code missing
    lambda s: s + "rise_hi_c01 = 821.5\n",                             # printed twice
    lambda s: s.replace("rise_hi_c03 = 860.5", "rise_hi_c03 = nan"),   # not a delay
    lambda s: s.replace("rise_hi_c03 = 860.5", "rise_hi_c03 = 8x0"),   # not a number
    lambda s: s + "rise_hi_c04 = 880.5\n",                             # beyond the codes
])
def test_table_parser_refusals(edit):
    with pytest.raises(tables.TableError):
        tables.parse(edit(FAKE_LOG), 4, "fake")


def test_margins_lines_per_supply_level():
    # the phases of the hand case above, the falling edge at VDD - 90 mV 1 ps
    # earlier (329 ps), and the ISI at VDD - 90 mV 30 ps larger each side:
    # early = min(300 - 100, 340 - 130, 310 - 100, 329 - 130) = 199 ps (fall_lo,
    # 1 ps clear of rise_hi's 200: no floating-point tie, whose outcome moved
    # with `sum`'s compensated addition in Python 3.12); late = min(325 - 110,
    # 285 - 140, 315 - 110, 296 - 140) = 145 ps (rise_lo)
    ui = 625e-12
    ph = {("rise", "hi"): 300e-12, ("rise", "lo"): 340e-12,
          ("fall", "hi"): 310e-12, ("fall", "lo"): 329e-12}
    early = {"hi": {"dj": 20e-12, "rj": 30e-12, "isi": 50e-12},
             "lo": {"dj": 20e-12, "rj": 30e-12, "isi": 80e-12}}
    late = {"hi": {"dj": 20e-12, "rj": 30e-12, "isi": 60e-12},
            "lo": {"dj": 20e-12, "rj": 30e-12, "isi": 90e-12}}
    me, we, ml, wl, _, _ = budget.margins(ph, ui, early, late)
    assert me == pytest.approx(199e-12) and we == "fall_lo"
    assert ml == pytest.approx(145e-12) and wl == "rise_lo"


# ---- The supply term (model/budget.py eq. 6-8): the larger of the word-rate
# toggle and the held step.
def test_supply_term_takes_the_larger_of_toggle_and_held_step():
    # UI 625 ps. Phases (ps after the mean crossing): rising 300 at VDD, 304 at
    # VDD - 90 mV; falling 310 and 306. The held step's departures from the level
    # held (eq. 6), min .. max: rising -2..+1 after the step down (reads 302..305),
    # -3..+1 after the step up (297..301); falling +1..+2 (307..308) and -2..+2
    # (308..312). Eq. (8), against the phase at VDD:
    #   rise early: toggle 300 - 304 = -4, held max(300-304+2, 300-300+3) = 3 -> 3 held
    #   rise late:  toggle 4, held max(304+1-300, 300+1-300) = 5              -> 5 held
    #   fall early: toggle 310 - 306 = 4, held max(310-306-1, 310-310+2) = 3  -> 4 toggle
    #   fall late:  toggle -4, held max(306+2-310, 310+2-310) = 2            -> 2 held
    # Lines 100 ps early, 110 late at both levels (eq. 7):
    #   early = min(300 - 3, 310 - 4) - 100 = 197 ps (rise_hi_held: 300 - 3)
    #   late  = min(625 - 300 - 5, 625 - 310 - 2) - 110 = 203 ps (fall_hi_held: 312)
    # against 200 and 205 with the toggle alone.
    ui, p = 625e-12, 1e-12
    ph = {("rise", "hi"): 300 * p, ("rise", "lo"): 304 * p,
          ("fall", "hi"): 310 * p, ("fall", "lo"): 306 * p}
    held = {("rise", "lo"): (-2 * p, 1 * p), ("rise", "hi"): (-3 * p, 1 * p),
            ("fall", "lo"): (1 * p, 2 * p), ("fall", "hi"): (-2 * p, 2 * p)}
    sup = budget.supply_term(ph, held)
    for key, (v, src) in {("rise", "early"): (3, "held"), ("rise", "late"): (5, "held"),
                          ("fall", "early"): (4, "toggle"),
                          ("fall", "late"): (2, "held")}.items():
        assert sup[key][0] == pytest.approx(v * p) and sup[key][1] == src
    early = {"dj": 20 * p, "rj": 30 * p, "isi": 50 * p}
    late = {"dj": 20 * p, "rj": 30 * p, "isi": 60 * p}
    for h in (held, dict(reversed(list(held.items())))):
        me, we, ml, wl, _, _ = budget.margins(ph, ui, early, late, h)
        assert me == pytest.approx(197 * p) and we == "rise_hi_held"
        assert ml == pytest.approx(203 * p) and wl == "fall_hi_held"
    # the toggle alone, as before the held step was read
    me, we, ml, wl, _, _ = budget.margins(ph, ui, early, late)
    assert me == pytest.approx(200 * p) and we == "rise_hi"
    assert ml == pytest.approx(205 * p) and wl == "fall_hi"
    tog = budget.supply_term(ph)
    assert tog[("rise", "early")] == (0.0, "none")
    assert tog[("fall", "early")][0] == pytest.approx(4 * p)
    assert tog[("fall", "early")][1] == "toggle"


def test_held_departures_wrap_into_one_period():
    # eq. (6), T = 1250 ps: a read at 1245 ps against a settled 5 ps is 10 ps
    # early, not 1240 ps late; one at 20 ps is 15 ps late
    d = budget.held_departures([1245e-12, 20e-12, 5e-12], 5e-12, 1250e-12)
    assert d == pytest.approx([-10e-12, 15e-12, 0.0], abs=1e-18)
    assert budget.held_extremes({("rise", "lo"): d}) == (
        {("rise", "lo"): pytest.approx((-10e-12, 15e-12), abs=1e-18)})


def test_held_step_read_nowhere_is_refused():
    with pytest.raises(ValueError):
        budget.held_extremes({("rise", "lo"): [1e-12], ("fall", "lo"): []})


def test_phases_with_p_per_level():
    # P moves 10 ps later at VDD - 90 mV (the data path slows): the drooped
    # phase is 10 ps less than with one P
    ui = 625e-12
    tab = {"strobe_ps": {"hi": {"rise": [500.0], "fall": [500.0]},
                         "lo": {"rise": [550.0], "fall": [550.0]}},
           "deskew_ps": {"hi": {"rise": [100.0], "fall": [100.0]},
                         "lo": {"rise": [100.0], "fall": [100.0]}}}
    times = budget.sample_times({"hi": ui, "lo": ui}, tab, 0, 0)
    ph = budget.phases(times, {"hi": 300e-12, "lo": 310e-12}, ui)
    assert ph[("rise", "hi")] == pytest.approx(300e-12)
    assert ph[("rise", "lo")] == pytest.approx(340e-12)
    assert ph[("fall", "lo")] == pytest.approx(340e-12)


# ---- The duty line (model/duty.py, eq. 1): the row's limit only while the row
# is met, otherwise the last recorded run's worst.
def test_duty_line_takes_the_limit_only_while_the_row_is_met():
    met = {"run": "run A", "met": True, "worst_ps": 7.5, "conditions": "c"}
    unmet = {"run": "run B", "met": False, "worst_ps": 237.2, "conditions": "c"}
    v, src = duty.line(9.0, met)
    assert v == pytest.approx(9e-12) and "limit" in src and "run A" in src
    v, src = duty.line(9.0, unmet)
    assert v == pytest.approx(237.2e-12) and "run B" in src and "237.2" in src


@pytest.mark.parametrize("rec", [
    {"run": "r", "met": True, "worst_ps": 12.0, "conditions": "c"},    # met, yet over the limit
    {"run": "r", "met": "yes", "worst_ps": 5.0, "conditions": "c"},    # not a truth value
    {"run": "r", "met": False, "worst_ps": float("nan"), "conditions": "c"},
    {"run": "r", "met": False, "conditions": "c"},                     # no figure
])
def test_duty_line_refusals(rec):
    with pytest.raises(duty.DutyError):
        duty.line(9.0, rec)


def test_duty_row_limit_read_from_its_definition(tmp_path):
    assert duty.row_limit_ps(ROOT) == pytest.approx(9.0)
    (tmp_path / "signoff/parts").mkdir(parents=True)
    (tmp_path / duty.ROW_FILE).write_text('[[spec]]\nname = "other"\nmax = 3\nunit = "ps"\n')
    with pytest.raises(duty.DutyError):
        duty.row_limit_ps(str(tmp_path))
    with pytest.raises(duty.DutyError):
        duty.row_limit_ps(str(tmp_path / "nowhere"))


def test_duty_record_in_the_source_is_whole():
    v, src = duty.line(duty.row_limit_ps(ROOT))
    assert v > 0 and duty.LAST_RUN["run"] in src


# ---- The aperture line (model/aperture.py, eq. 1): at the model's corner, the
# latch_aperture row's limit while the row is met there, otherwise the last
# recorded run's figure there; a corner without a figure is refused.
REC = {"run": "run A", "by_corner_ps": {"tt": 7.0, "ss_hot": 29.0, "ss_cold": 1000.0},
       "conditions": "c"}


def test_aperture_line_takes_the_limit_where_the_row_is_met():
    v, src = aperture.line(10.0, "tt", REC)
    assert v == pytest.approx(10e-12) and "limit" in src and "run A" in src


def test_aperture_line_takes_the_record_where_the_row_is_unmet():
    v, src = aperture.line(10.0, "ss_hot", REC)
    assert v == pytest.approx(29e-12) and "run A" in src and "29" in src
    # the bench's failure marker (no aperture found) is taken as it stands: the margins fail
    v, src = aperture.line(10.0, "ss_cold", REC)
    assert v == pytest.approx(1000e-12) and "unmet" in src


@pytest.mark.parametrize("corner, rec", [
    ("tt", {"run": "r", "by_corner_ps": {"tt": None}, "conditions": "c"}),   # no figure
    ("ff_hot", REC),                                                          # corner not recorded
    ("tt", {"run": "r", "by_corner_ps": {"tt": float("nan")}, "conditions": "c"}),
    ("tt", {"run": "r", "by_corner_ps": {"tt": -1.0}, "conditions": "c"}),   # negative span
    ("tt", {"run": "r", "by_corner_ps": {"tt": True}, "conditions": "c"}),   # not a figure
    ("tt", {"run": "r", "conditions": "c"}),                                  # no figures
])
def test_aperture_line_refusals(corner, rec):
    with pytest.raises(aperture.ApertureError):
        aperture.line(10.0, corner, rec)


def test_aperture_row_limit_read_from_its_definition(tmp_path):
    assert aperture.row_limit_ps(ROOT) == pytest.approx(10.0)
    (tmp_path / "signoff/parts").mkdir(parents=True)
    # a file without the row, and one where the row has no limit in ps, are refused
    (tmp_path / aperture.ROW_FILE).write_text('[[spec]]\nname = "other"\nmax = 3\nunit = "ps"\n')
    with pytest.raises(aperture.ApertureError):
        aperture.row_limit_ps(str(tmp_path))
    (tmp_path / aperture.ROW_FILE).write_text('[[spec]]\nname = "latch_aperture"\nmin = 3\nunit = "ps"\n')
    with pytest.raises(aperture.ApertureError):
        aperture.row_limit_ps(str(tmp_path))
    with pytest.raises(aperture.ApertureError):
        aperture.row_limit_ps(str(tmp_path / "nowhere"))


def test_aperture_record_in_the_source_gives_tt():
    v, src = aperture.line(aperture.row_limit_ps(ROOT), "tt")
    assert v > 0 and aperture.LAST_RUN["run"] in src


def test_inplace_term_moves_every_code_alike():
    # the lane's far end to CKL at deskew code 0 reads 695 / 698 ps at VDD and
    # 700 / 703 at VDD - 90 mV, the deskew table 691 / 692 and 694 / 695 at
    # code 0: +4 / +6 and +6 / +8 ps, K = their means, +5 at VDD and +7 ps at
    # VDD - 90 mV, added to eq. (1) at every code and both edges
    tab = {"strobe_ps": {"hi": {"rise": [500.0, 520.0], "fall": [501.0, 521.0]},
                         "lo": {"rise": [505.0, 525.0], "fall": [506.0, 526.0]}},
           "deskew_ps": {"hi": {"rise": [691.0, 704.0], "fall": [692.0, 705.0]},
                         "lo": {"rise": [694.0, 707.0], "fall": [695.0, 708.0]}}}
    far = {"hi": {"rise": 695e-12, "fall": 698e-12}, "lo": {"rise": 700e-12, "fall": 703e-12}}
    k = budget.inplace_term(far, tab["deskew_ps"])
    assert k[("rise", "hi")] == pytest.approx(5e-12)
    assert k[("fall", "hi")] == pytest.approx(5e-12)
    assert k[("rise", "lo")] == pytest.approx(7e-12)
    assert k[("fall", "lo")] == pytest.approx(7e-12)
    t0 = budget.sample_times(625e-12, tab, 1, 1)
    t1 = budget.sample_times(625e-12, tab, 1, 1, k)
    for key in t0:
        assert t1[key] - t0[key] == pytest.approx(k[key])
    assert t1[("fall", "hi")] == pytest.approx((625 + 521 + 705 + 5) * 1e-12)
