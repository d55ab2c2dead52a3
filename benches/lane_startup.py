#!/usr/bin/env python3
"""benches/lane_startup.py: the start-up run (design review D4), outside CI.

The clock path and one lane's analogue part (lane_ana of lane/lane.spice: term,
sampler, deskew line, c2c; the deserialiser left out, it loads no loop) in
transistors, through the same host, pads and channel as the lane bench, at a
steady supply (VDD, no droop). The forwarded clock pair is still (the host at its
-1 level) from the start, then starts at T_CLK; the data pair carries PRBS7 from
the same instant. Every loop starts from the deck's own operating point with the
clock still, as in the product (no initial condition: this is the start itself).
It prints when the lane clock CKL and each loop have settled, against the time
of the logic's first count: EN's rise + the start-up hold (the HOLD register's
reset value, HOLD_DEFAULT in rtl/regs.sv: 128 logic cycles of 10 ns, 1.28 us) +
M_SETTLE settling words of train_seq (rtl/train_seq.sv) at 5 ns a word.

Settled: from that instant on, each CKL rising edge's phase against the host
clock (mod one clock period) and each CKL high time stay within SETTLED (3 ps,
the lane bench's settling tolerance for the clock deck) of their means over the
run's last 50 ns; the strobe loop's VC (its mean over each clock period) within
2 mV of its closing mean; each coupling gate's mean against VB within 1 mV of its
closing value (the gates' resting offset under the deskew line's loop); the
deskew line's loop's VI - KD (its mean over each clock period) within 2 mV of
its closing mean. A quantity not settled within the run is printed as such and
the run fails after its figures. Run by `make lane-startup` through signoff/lane_runs.toml (bench
lane_startup), which supplies SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_TEMP as for the lane bench.
"""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane as L  # noqa: E402  (benches/lane.py: decks, parsers, the loops' nodes)

T_CLK = 20e-9                # the clock pair still until here
T_RUN = 700e-9               # the run's length (the coupling's start-up is about 0.3 us)
TAIL = 50e-9                 # closing window: the settled values
SETTLED = 3e-12
WORD = 8 * L.UI
LOGIC_CYCLE = 2 * WORD       # the logic clock is WCK / 2: 10 ns (100 MHz)


def hold_s():
    """train_seq's start-up hold after EN (design review D4): the HOLD register's
    reset value in logic cycles (rtl/regs.sv) times the logic clock's period."""
    txt = open(L.need_file(os.path.join(ROOT, "rtl/regs.sv"))).read()
    m = re.search(r"HOLD_DEFAULT\s*=\s*16'd(\d+)", txt)
    if not m:
        L.fail("no HOLD_DEFAULT parameter in rtl/regs.sv")
    return int(m.group(1)) * LOGIC_CYCLE


def m_settle():
    txt = open(L.need_file(os.path.join(ROOT, "rtl/train_seq.sv"))).read()
    m = re.search(r"parameter\s+int\s+M_SETTLE\s*=\s*(\d+)", txt)
    if not m:
        L.fail("no M_SETTLE parameter in rtl/train_seq.sv")
    return int(m.group(1))


def deck(scode, dcode, vdd, temp, raw):
    n_still = int(round((T_CLK - L.T0) / L.UI))
    n = int(round((T_RUN - L.T0) / L.UI))
    clk = [0] * n_still + [1 if k % 2 == 0 else 0 for k in range(n - n_still)]
    bits = [0] * n_still + L.prbs7(n - n_still)
    pr = L.loop_probes("xana")
    probes = " ".join(list(pr.values()) + ["v(xcp)", "v(xcn)", "v(ckl)", "v(cklb)",
                                           "v(wck)", "v(xclk.en)", "v(pc)"])
    D = [f"* karlrx start-up run: clock path and lane_ana, strobe {scode}, deskew {dcode},"
         f" the clock pair still until {T_CLK * 1e9:g} ns"] + L.header_lines(vdd, temp)
    D += L.includes() + L.host_lines(bits, clk, -1.0, L.LANE_VCM) + [
        "* steady supply: the start-up alone, no droop",
        "Vl vddl 0 {vdd}",
        "Vc vddc 0 {vdd}",
        f"Iref iref 0 {L.IREF}",
        L.clkpath_line(scode, "vddc"),
        L.lane_ana_line("Xana", dcode, "vddl"),
        "* the deserialiser's wires on the c2c's and latches' outputs, as in lane",
        "CWD1 ckd 0 15f",
        "CWD2 ckdb 0 15f",
        "CWQ1 qe 0 9f",
        "CWQ2 qo 0 9f",
    ] + L.tran_control(T_RUN, probes, raw)
    return "\n".join(D) + "\n"


def settle_time(tk, y, tol, t_end):
    """The instant after which y (sampled at tk) stays within tol of its mean
    over the closing window; the last sample's time if it never leaves."""
    ref = float(np.mean(y[tk > t_end - TAIL]))
    bad = np.nonzero(np.abs(y - ref) > tol)[0]
    if len(bad) == 0:
        return float(tk[0]), ref
    if bad[-1] + 1 >= len(tk):
        return float("nan"), ref
    return float(tk[bad[-1] + 1]), ref


def main():
    rundir = os.path.abspath(L.env("SIGNOFF_DIR"))
    os.makedirs(rundir, exist_ok=True)
    corner = L.env("SIGNOFF_CORNER")
    vdd, temp = float(L.env("SIGNOFF_VDD")), float(L.env("SIGNOFF_TEMP"))
    scode = int(os.environ.get("KARLRX_STROBE", "25"))
    dcode = int(os.environ.get("KARLRX_DESKEW", "17"))
    print(f"note: start-up run, corner {corner}, strobe {scode}, deskew {dcode} "
          f"(KARLRX_STROBE / KARLRX_DESKEW), run folder {rundir}")
    raw = os.path.join(rundir, "startup.raw")
    with L.Step("startup"):
        L.run_ngspice(deck(scode, dcode, vdd, temp, raw), "startup", rundir)
    w = L.read_raw(raw)
    t = w["time"]
    if t[-1] < T_RUN * 0.999:
        L.fail(f"start-up run stopped at {t[-1]:.3e} s")
    t_end = t[-1]
    en = L.crossings(t, w["v(xclk.en)"], vdd / 2, "rise")
    if len(en) == 0:
        L.fail("EN never rose")
    t_en = float(en[0])
    t_count = t_en + hold_s() + m_settle() * WORD
    # the lane clock: CKL - CKLB crossings of a real swing
    tc, rise = L.crossings_hyst(t, w["v(ckl)"] - w["v(cklb)"], 0.2)
    tc = np.asarray(tc)
    if len(tc) < 40:
        L.fail(f"only {len(tc)} lane-clock edges")
    tr = tc[rise]
    period = 2 * L.UI
    ph = (tr - T_CLK) % period
    ph = (ph - np.median(ph[tr > t_end - TAIL]) + period / 2) % period - period / 2
    highs_t, highs = [], []
    for i in np.nonzero(rise)[0]:
        if i + 1 < len(tc) and not rise[i + 1]:
            highs_t.append(tc[i])
            highs.append(tc[i + 1] - tc[i] - L.UI)
    highs_t, highs = np.array(highs_t), np.array(highs)
    t_ph, _ = settle_time(tr, ph, SETTLED, t_end)
    t_du, du_ref = settle_time(highs_t, highs, SETTLED, t_end)
    # the loops, as means over each clock period
    pr = L.loop_probes("xana")
    grid = np.arange(T_CLK, t_end - period, period)

    def pmean(y):
        return np.array([np.mean(y[(t >= a) & (t < a + period)]) for a in grid])

    vc = pmean(w[pr["vc"]])
    vcvr = pmean(w[pr["vc"]] - w[pr["vr"]])
    dvi = pmean(w[pr["dvi"]] - w[pr["dkd"]])
    ga = pmean(w[pr["ga"]] - w[pr["vb"]])
    gb = pmean(w[pr["gb"]] - w[pr["vb"]])
    t_vc, _ = settle_time(grid, vc, 2e-3, t_end)
    t_dv, _ = settle_time(grid, dvi, 2e-3, t_end)
    t_ga, ga_ref = settle_time(grid, ga, 1e-3, t_end)
    t_gb, gb_ref = settle_time(grid, gb, 1e-3, t_end)
    t_ckl = max(t_ph, t_du)
    t_all = max(t_ckl, t_vc, t_dv, t_ga, t_gb)
    print(f"note: EN rose at {t_en * 1e9:.2f} ns; the logic's first count at "
          f"{t_count * 1e9:.1f} ns (EN + {hold_s() * 1e9:.0f} ns hold + {m_settle()} words); "
          f"the run ends at {t_end * 1e9:.1f} ns")
    print(f"note: CKL phase settled (within {SETTLED * 1e12:.0f} ps) at {t_ph * 1e9:.1f} ns, "
          f"high time at {t_du * 1e9:.1f} ns (duty {du_ref * 1e12:+.1f} ps over the last "
          f"{TAIL * 1e9:.0f} ns); strobe loop VC within 2 mV at {t_vc * 1e9:.1f} ns (VC - VR "
          f"{vcvr[-1] * 1e3:+.2f} mV at the end); the deskew line's loop VI - KD within 2 mV at "
          f"{t_dv * 1e9:.1f} ns ({dvi[-1] * 1e3:+.2f} mV at the end); coupling gates within 1 mV at "
          f"{t_ga * 1e9:.1f} / {t_gb * 1e9:.1f} ns (closing {ga_ref * 1e3:+.2f} / "
          f"{gb_ref * 1e3:+.2f} mV against VB)")
    np.savez_compressed(os.path.join(rundir, "startup.npz"), tr=tr, ph=ph, ht=highs_t,
                        hi=highs, grid=grid, vcvr=vcvr, ga=ga, gb=gb, t_en=t_en,
                        t_count=t_count, t_clk=T_CLK)
    figs = [("t_clock_start_ns", T_CLK * 1e9, ".1f"), ("t_en_ns", t_en * 1e9, ".2f"),
            ("t_first_count_ns", t_count * 1e9, ".1f"),
            ("t_ckl_phase_settled_ns", t_ph * 1e9, ".1f"),
            ("t_ckl_duty_settled_ns", t_du * 1e9, ".1f"),
            ("t_stb_loop_settled_ns", t_vc * 1e9, ".1f"),
            ("t_dsk_loop_settled_ns", t_dv * 1e9, ".1f"),
            ("t_cpl_ga_settled_ns", t_ga * 1e9, ".1f"),
            ("t_cpl_gb_settled_ns", t_gb * 1e9, ".1f"),
            ("t_all_settled_ns", t_all * 1e9, ".1f"),
            ("settled_before_count_ns", (t_count - t_all) * 1e9, ".1f"),
            ("ckl_duty_settled_ps", du_ref * 1e12, ".1f"),
            ("stb_vc_vr_end_mv", vcvr[-1] * 1e3, ".2f"),
            ("run_end_ns", t_end * 1e9, ".1f")]
    unsettled = [n for n, v, _ in figs if not np.isfinite(v)]
    for n, v, f in figs:
        if np.isfinite(v):
            print(f"{n} = {format(v, f)}")
    for k, v in L.CPU.items():
        print(f"cpu_{k}_s = {v:.1f}")
    if unsettled:
        L.fail(f"not settled within the run ({T_RUN * 1e9:.0f} ns): {', '.join(unsettled)}")


if __name__ == "__main__":
    main()
