"""SYNTHESISED delay tables, for developing the logic only.

These tables are not simulated: they are made here from the architecture's
design targets for the current-mode lines (section 4, "Delay lines"), so that the
rtl bench can be developed while the strobe and deskew lines are being designed.
They are never written to rtl/tables/ and never stand for a corner's tables: the
bench reads rtl/tables/<corner>.json (made by rtl/tables/make_tables.py from the
strobe and deskew benches) and fails when those are missing or stale; only with
--synth-tables does it use these instead, and it then says so in every line.

Each line: code-0 delay plus switched units, the low code bits binary and the
upper bits thermometer-coded, every unit with a seeded mismatch (steps stay
positive); the falling edge a few ps off the rising (duty error); at VDD - 90 mV
every delay longer by its ps/mV times 90 mV, growing with the code. The fast
corners sit at the targets' edges: strobe range 1.17 ns, deskew range 0.33 ns,
their sum 1.5 ns.
"""
import random

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

# code-0 delay, mean step (ps), ps/mV at code 0 and at full code, duty offset (ps)
TARGETS = {
    "tt":      dict(s0=520.0, ss=22.0, d0=180.0, ds=13.0, sp=(0.06, 0.12), dp=(0.04, 0.08), duty=3.0),
    "ss_hot":  dict(s0=660.0, ss=27.5, d0=228.0, ds=16.0, sp=(0.08, 0.15), dp=(0.05, 0.10), duty=4.0),
    "ss_cold": dict(s0=640.0, ss=26.5, d0=220.0, ds=15.5, sp=(0.08, 0.15), dp=(0.05, 0.10), duty=-4.0),
    "ff_hot":  dict(s0=430.0, ss=18.7, d0=150.0, ds=10.8, sp=(0.05, 0.10), dp=(0.03, 0.06), duty=2.0),
    "ff_cold": dict(s0=420.0, ss=18.6, d0=146.0, ds=10.7, sp=(0.05, 0.10), dp=(0.03, 0.06), duty=-2.0),
}


def _line(rng, ncode, nbin, d0, step, ppmv, duty):
    nthermo = (ncode >> nbin) - 1
    unit = 1 << nbin
    wbin = [(1 << b) * step * (1 + rng.gauss(0, 0.04)) for b in range(nbin)]
    wthm = [unit * step * (1 + rng.gauss(0, 0.03)) for _ in range(nthermo)]
    out = {"hi": {"rise": [], "fall": []}, "lo": {"rise": [], "fall": []}}
    for c in range(ncode):
        low, high = c & (unit - 1), c >> nbin
        dly = d0 + sum(w for b, w in enumerate(wbin) if low >> b & 1) + sum(wthm[:high])
        frac = c / (ncode - 1)
        droop = 90.0 * (ppmv[0] + (ppmv[1] - ppmv[0]) * frac)
        fall_off = duty * (1 + 0.3 * frac)
        out["hi"]["rise"].append(round(dly, 2))
        out["hi"]["fall"].append(round(dly + fall_off, 2))
        out["lo"]["rise"].append(round(dly + droop, 2))
        out["lo"]["fall"].append(round(dly + fall_off + droop, 2))
    return out


def synth_tables(corner, seed=7):
    """A table set with the interface's structure, marked as synthesised."""
    t = TARGETS[corner]
    rng = random.Random("%s-%d" % (corner, seed))
    return {
        "generated_by": "SYNTHESISED by tests/rtl/synth_tables.py from the architecture's design targets (not simulated)",
        "synthesised": True,
        "corner": corner,
        "netlists_sha256": {},
        "strobe_ps": _line(rng, 64, 3, t["s0"], t["ss"], t["sp"], t["duty"]),
        "deskew_ps": _line(rng, 32, 2, t["d0"], t["ds"], t["dp"], t["duty"] * 0.5),
    }
