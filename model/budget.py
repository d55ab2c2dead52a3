"""model/budget.py: the timing budget of the architecture (section 4, Budgets)
and the margins early and late, judged apart over both supply levels.

Times are seconds. The clock's rising crossing at the strobe line's input is
the origin. The data's mean crossings at the latch input come at P + n UI
(P from the simulated data and clock arrival). An edge e (rise, fall) of the
lane clock at supply level l (hi = VDD, lo = VDD - 90 mV) samples at

    t(e, l) = c_e + S_e,l[s] + D_e,l[d] + K_e,l                            (1)

c_rise = 0, c_fall = the clock's falling crossing at the line input; S and D
the strobe and deskew tables at the trained codes s, d. K is the lane's own
branch in place: the delay from the spine's far end to the latch clock pair at
deskew code 0 in the lane (its spine tap, its latches, c2c and wires as loads,
driven by the spine's real edges), less D_e,l[0], which the deskew bench
measures from ideal 60 ps input edges into stand-in loads. The difference lies
at the line's input and output, not in its switched units, so it is taken as
the same at every code; and as the same for both edges, the mean of the rising
and falling differences at each level: the latch clock pair's driver is
AC-coupled (about 64 ns), and in the model's ~12 ns clock deck its split
between the edges has not settled (tt, VDD: +4.2 rising, +8.0 falling there,
against +8.8 and +5.9 at code 17 in a lane deck 20-45 ns after its start, at
that deck's 20 ps step ceiling), while the means agree within 1.3 ps (+6.1
against +7.4). Its place in the bit,
counted from the mean crossing before it (n chosen at VDD, kept at VDD - 90 mV
so that a droop that pushes the edge across a crossing shows as a lost margin):

    phi(e, l) = t(e, l) - P - n_e UI,   n_e = floor((t(e, hi) - P) / UI)    (2)

Each side, the lines that add linearly (random ones already combined):

    RJ   = Q sqrt(rj_host^2 + (sigma_n / k_data)^2 + (sigma_n / k_clk)^2)    (3)
    DJ   = DJ_pp / 2
    ISI  = the peak-distortion edge inside the mean crossing (model/pda.py eq. 6),
           taken at the latch input: the channel's ISI with the preamp's own
           bandwidth (the Wiener model's linear part) on it
    OFS  = shift of that edge when the threshold moves by the offset row's limit
    DUTY = lane-clock duty error from mismatch (the row's limit)
    QNT  = half a deskew step at the trained code
    APT  = latch aperture and resolution
    sum_side = RJ + DJ + ISI_side + OFS_side + DUTY + QNT + APT             (4)

The supply enters through eq. (2) at both levels (its line is printed as the
table change t(e, lo) - t(e, hi)), not as a symmetric allowance:

    margin_early = min_{e,l} phi(e, l) - sum_early                          (5)
    margin_late  = min_{e,l} (UI - phi(e, l)) - sum_late

A supply step that holds (design review E1; architecture, section 2, Loops)
moves the lane clock for tens of ns after it, which the two steady levels of
eq. (2) do not show: the latch clock driver's coupling takes its new charge
with a time constant of about 60 ns. The clock deck steps its supply down by
the droop and holds it, then up and holds it, and reads each lane-clock edge's
phase x_e(t) against the host clock's own edges from 2 to 60 ns after each
step. Its departure from the settled phase of the level held, xbar_e,l (read
in the same deck: VDD before the step down, VDD - 90 mV at the end of its
hold), wrapped into one clock period T:

    d(e, l, t) = ((x_e(t) - xbar_e,l + T/2) mod T) - T/2                    (6)

taken as the same at the trained codes as at the deck's codes 0/0 (its cause
is the driver at the line's end, not the switched units). The reads place the
edge at phi(e, l) + d(e, l, t), so eq. (5) takes, beside the two levels'
phases, their extremes, judged with the lines of the level held:

    margin_early = min(eq. 5, min_{e,l} [phi(e, l) + min_t d(e, l, t)] - sum_early)   (7)
    margin_late  = min(eq. 5, min_{e,l} [UI - phi(e, l) - max_t d(e, l, t)] - sum_late)

Counted from the phase at VDD, which the trained strobe sits on when the
supply is steady, the supply term of each edge and side is the larger of the
word-rate toggle and the held step:

    SUP_early(e) = max(0, phi(e,hi) - phi(e,lo),
                       max_l [phi(e,hi) - phi(e,l) - min_t d(e, l, t)])     (8)
    SUP_late(e)  = max(0, phi(e,lo) - phi(e,hi),
                       max_l [phi(e,l) + max_t d(e, l, t) - phi(e,hi)])

and with the same lines at both levels eq. (7) reads
margin_side = min_e [phi or UI - phi](e, hi) - SUP_side(e) - sum_side.
"""
import math

Q_1E12 = 7.03            # Q at a bit error ratio of 1e-12


def rj(q, rj_host, sigma_n, k_data, k_clk):
    """Eq. (3): random jitter each side at Q, from host RJ and voltage noise on
    data and clock through their slopes (V/s)."""
    return q * math.sqrt(rj_host ** 2 + (sigma_n / k_data) ** 2 + (sigma_n / k_clk) ** 2)


def worst(cands):
    """The smallest of {name: value}; ties go to the first name in sorted order,
    so the pick does not depend on the order the candidates come in."""
    if not cands:
        raise ValueError("no candidates")
    name = min(sorted(cands), key=lambda k: cands[k])
    return cands[name], name


def sample_times(c_fall, tables, s, d, k=None):
    """Eq. (1) for e in (rise, fall), l in (hi, lo). tables: {"strobe_ps": ...,
    "deskew_ps": ...} as the data interface (picoseconds). c_fall: one value,
    or {level: value}. k: K of eq. (1), {(e, l): seconds}, or None for none."""
    if not isinstance(c_fall, dict):
        c_fall = {"hi": c_fall, "lo": c_fall}
    out = {}
    for l in ("hi", "lo"):
        for e in ("rise", "fall"):
            c = 0.0 if e == "rise" else c_fall[l]
            out[(e, l)] = c + (tables["strobe_ps"][l][e][s]
                               + tables["deskew_ps"][l][e][d]) * 1e-12
            if k is not None:
                out[(e, l)] += k[(e, l)]
    return out


def inplace_term(far_ckl, deskew_ps):
    """K of eq. (1): {(e, l): seconds}, the lane's far end to CKL delay at
    deskew code 0, far_ckl = {l: {e: seconds}}, less the deskew table's code 0
    (picoseconds, as the data interface), the mean of both edges at each level."""
    out = {}
    for l in ("hi", "lo"):
        k = 0.5 * sum(far_ckl[l][e] - deskew_ps[l][e][0] * 1e-12 for e in ("rise", "fall"))
        out.update({("rise", l): k, ("fall", l): k})
    return out


def phases(times, p_data, ui):
    """Eq. (2). p_data: P, or {level: P at that level} (the data and clock
    paths outside the tables also move with the supply)."""
    if not isinstance(p_data, dict):
        p_data = {"hi": p_data, "lo": p_data}
    out = {}
    for e in ("rise", "fall"):
        n = math.floor((times[(e, "hi")] - p_data["hi"]) / ui)
        for l in ("hi", "lo"):
            out[(e, l)] = times[(e, l)] - p_data[l] - n * ui
    return out


def margins(ph, ui, early_lines, late_lines, held=None):
    """Eq. (4), (5), (7): (margin_early, which, margin_late, which, per-candidate
    dict). Lines are {name: seconds}, or {level: {name: seconds}} where a line
    differs between the supply levels. held: the held step's departures,
    {(e, l): (min_t d, max_t d)} of eq. (6) (held_extremes), or None."""
    def total(lines, l):
        return sum((lines[l] if l in lines else lines).values())
    early = {f"{e}_{l}": v - total(early_lines, l) for (e, l), v in ph.items()}
    late = {f"{e}_{l}": (ui - v) - total(late_lines, l) for (e, l), v in ph.items()}
    for (e, l), (dmin, dmax) in sorted((held or {}).items()):
        early[f"{e}_{l}_held"] = ph[(e, l)] + dmin - total(early_lines, l)
        late[f"{e}_{l}_held"] = ui - (ph[(e, l)] + dmax) - total(late_lines, l)
    me, we = worst(early)
    ml, wl = worst(late)
    return me, we, ml, wl, early, late


def held_departures(x, xbar, period):
    """Eq. (6): d = ((x - xbar + T/2) mod T) - T/2 for each read phase x (a
    sequence, seconds) against the settled phase xbar of the level held."""
    return [((float(v) - xbar + period / 2) % period) - period / 2 for v in x]


def held_extremes(d):
    """{(e, l): (min_t d, max_t d)} from {(e, l): departures of eq. (6)}; a key
    with no read is refused (a held step read nowhere is not a zero)."""
    out = {}
    for k, v in sorted(d.items()):
        if len(v) == 0:
            raise ValueError(f"no held-step read for {k}")
        out[k] = (float(min(v)), float(max(v)))
    return out


def supply_term(ph, held=None):
    """Eq. (8): {(e, side): (SUP, source)} for e in (rise, fall), side in
    (early, late), source "toggle", "held" or "none" (the larger wins; on a tie
    the toggle). held: {(e, l): (min_t d, max_t d)} of eq. (6), or None."""
    out = {}
    for e in ("rise", "fall"):
        p_hi, p_lo = ph[(e, "hi")], ph[(e, "lo")]
        tog = {"early": p_hi - p_lo, "late": p_lo - p_hi}
        hld = {"early": 0.0, "late": 0.0}
        for l in ("hi", "lo"):
            if held and (e, l) in held:
                dmin, dmax = held[(e, l)]
                hld["early"] = max(hld["early"], p_hi - ph[(e, l)] - dmin)
                hld["late"] = max(hld["late"], ph[(e, l)] + dmax - p_hi)
        for side in ("early", "late"):
            v = max(0.0, tog[side], hld[side])
            src = ("none" if v == 0.0 else "toggle" if v == tog[side] else "held")
            out[(e, side)] = (v, src)
    return out
