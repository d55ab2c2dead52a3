#!/usr/bin/env python3
"""benches/clkduty_mc.py: the CKL duty under mismatch, run outside CI (`make clkduty-mc`).

Runs the clkduty bench's deck (benches/clkduty.sp: the whole clock path from the
clock pads to the latches' clock pair, every loop free in every sample) as the
30-sample mismatch run of row clkduty_mismatch at tt, through its own
configuration signoff/clkduty_mc.toml:

    signoff sim signoff/clkduty_mc.toml clkduty --corner tt -j J --out build/clkduty_mc

That configuration's bench `clkduty` is this script's --bench mode, a command
bench: it takes benches/clkduty.sp unchanged but for its one free-run line
(`let tfree = 100e-9`, the CI bench's nominal read), which it sets to TFREE, so
each sample's two periods are read once its loops rest; it puts the sample's
header and netlist in front, runs ngspice on one thread in the run folder, and
prints the deck's figures and drift lines. A mismatched sample starts from a
nominal line's balance and needs far more than 60 ns: at 60 ns the loops of the
worst samples were still moving (75.25 ps read on commit 2b49fba), while a free
run of 400 ns of sample 3 at the full codes settled to -1.0 ps within 1 ps by
250-300 ns (design-time deck, the failures' record).

It then reads each sample's run log (duty_c0_ps, duty_full_ps, duty_err_abs_ps, and
the bench's `clkduty:` lines on each loop's drift) and writes the generated note
doc/clkduty_mc.md: the commit, every sample's figures, the worst, and the row's
verdict against its limit (9 ps). A missed limit is recorded, not hidden; a
sample that gives no figure is recorded as void. It exits non-zero when the
simulation cannot run or a log is missing or unparsed, and never writes a
partial note.

    python3 benches/clkduty_mc.py [-j 4]
    python3 benches/clkduty_mc.py --parse-only --commit HASH   re-read the last run in
                                   build/clkduty_mc, which ran on commit HASH (named by the caller)

The commit is read before the run starts, so the note names the commit the run
ran on, not one made while it ran.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/clkduty_mc.toml"
OUT = "build/clkduty_mc"
NOTE = "doc/clkduty_mc.md"
LIMIT_PS = 9.0
DECK = "benches/clkduty.sp"
FREE_LINE = "let tfree = 100e-9"
TFREE = 300e-9               # the loops' free run before the measured periods, here
SAMPLES = 30
FIG = re.compile(r"^(duty_c0_ps|duty_full_ps|duty_err_abs_ps)\s*=\s*(\S+)\s*$", re.M)


def fail(msg):
    print("clkduty_mc: " + msg, file=sys.stderr)
    sys.exit(1)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":!" + NOTE], cwd=ROOT).returncode
    return head + (" (with uncommitted changes)" if dirty else "") if head else "unknown"


def read_sample(n):
    # a command bench's output is its command.log
    log = os.path.join(ROOT, OUT, "spec", "clkduty", "tt_sample_%d" % n, "command.log")
    if not os.path.exists(log):
        fail("no log for sample %d: %s" % (n, os.path.relpath(log, ROOT)))
    text = open(log, errors="replace").read()
    figs = {}
    for name, val in FIG.findall(text):
        try:
            figs[name] = float(val)
        except ValueError:
            fail("sample %d: unparsed %s = %s" % (n, name, val))
    drift = [l.strip() for l in text.splitlines() if l.startswith("clkduty: code set")]
    return figs, drift


def bench():
    """The command bench of signoff/clkduty_mc.toml: benches/clkduty.sp with its
    free run set to TFREE, the sample's header and netlist in front of it."""
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            fail("--bench runs under signoff: %s is not set" % k)
    rundir = os.environ["SIGNOFF_DIR"]
    src = os.path.join(ROOT, DECK)
    if not os.path.isfile(src):
        fail("missing deck %s" % DECK)
    body = open(src).read().splitlines()
    if sum(1 for l in body if l.strip() == FREE_LINE) != 1:
        fail("%s: the line '%s' is not there exactly once" % (DECK, FREE_LINE))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[k]):
            fail("missing %s file %s" % (k, os.environ[k]))
    deck = ["* %s, the loops' free run %.0f ns (benches/clkduty_mc.py --bench)"
            % (DECK, TFREE * 1e9),
            ".include " + os.environ["SIGNOFF_HEADER"],
            ".include " + os.environ["SIGNOFF_NETLIST"]]
    for l in body[1:]:
        if l.strip() == FREE_LINE:
            l = "let tfree = %.6g" % TFREE
        deck.append(l.replace("$ROOT/", ROOT + "/"))
    path = os.path.join(rundir, "clkduty_settled.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", path], cwd=rundir, capture_output=True, text=True)
    sys.stdout.write(p.stdout)
    sys.stderr.write(p.stderr)
    if p.returncode != 0:
        fail("ngspice exited %d on %s" % (p.returncode, path))
    if not re.search(r"^duty_err_abs_ps\s*=\s*\S+", p.stdout, re.M):
        fail("no duty_err_abs_ps printed by %s" % path)
    return 0


def main():
    if sys.argv[1:] == ["--bench"]:
        return bench()
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("-j", type=int, default=4, help="cores signoff may use")
    ap.add_argument("--parse-only", action="store_true", help="read the last run, run nothing")
    ap.add_argument("--commit", help="with --parse-only: the commit the last run ran on")
    a = ap.parse_args()
    cmd = ["signoff", "sim", CONFIG, "clkduty", "--corner", "tt", "-j", str(a.j), "--out", OUT]
    if a.parse_only:
        if not a.commit:
            fail("--parse-only needs --commit, the commit the run in %s ran on" % OUT)
        ran_on, status = a.commit + " (named when the run was re-read)", "not recorded (re-read)"
    else:
        ran_on = commit()
        r = subprocess.run(cmd, cwd=ROOT)
        status = "%d" % r.returncode
    # signoff sim exits non-zero when a row is missed; the samples' logs tell
    # a missed limit from a run that could not be made
    rows, worst, void, drifts = [], None, [], []
    for n in range(1, SAMPLES + 1):
        figs, drift = read_sample(n)
        drifts += ["- sample %d: %s" % (n, d[len("clkduty: "):]) for d in drift]
        if "duty_err_abs_ps" not in figs:
            void.append(n)
            rows.append("| %d | | | | void (no figure: see its log) |" % n)
            continue
        e = figs["duty_err_abs_ps"]
        worst = e if worst is None or e > worst else worst
        rows.append("| %d | %.2f | %.2f | %.2f | %s |" % (
            n, figs.get("duty_c0_ps", float("nan")), figs.get("duty_full_ps", float("nan")), e,
            "met" if e <= LIMIT_PS else "missed"))
    met = sum(1 for r_ in rows if r_.endswith("| met |"))
    verdict = "met" if worst is not None and not void and worst <= LIMIT_PS else "unmet"
    lines = [
        "# CKL duty under mismatch (row clkduty_mismatch)",
        "",
        "Generated by `python3 benches/clkduty_mc.py` (`make clkduty-mc`); do not edit by hand.",
        "Run: `%s` on commit %s, exit status %s." % (" ".join(cmd), ran_on, status),
        "",
        "The clkduty bench's deck at tt, 30 mismatch samples (signoff's fixed seeds), every loop",
        "free in every sample, its two periods read after a free run of %.0f ns (the CI bench reads" % (TFREE * 1e9),
        "the nominal corners after 100 ns): CKL high time less half the period at codes 0/0 and",
        "63/31, and the larger magnitude of the two against the row's limit of %.0f ps. Each" % LIMIT_PS,
        "sample's drift lines (each loop's integrator and the coupling gates over the two measured",
        "periods) follow the table.",
        "",
        "Verdict: **%s**; worst %s ps; %d of %d samples within the limit; void samples: %s." % (
            verdict, "%.2f" % worst if worst is not None else "none", met, SAMPLES,
            ", ".join(map(str, void)) if void else "none"),
        "",
        "| sample | codes 0/0 (ps) | codes 63/31 (ps) | magnitude (ps) | against 9 ps |",
        "|---|---|---|---|---|",
    ] + rows + ["", "Drift over the two measured periods, as each sample's log prints it:", ""] \
        + drifts + [""]
    with open(os.path.join(ROOT, NOTE), "w") as f:
        f.write("\n".join(lines))
    print("clkduty_mc: %s, worst %s ps, %d of %d within %.0f ps; written %s" % (
        verdict, worst, met, SAMPLES, LIMIT_PS, NOTE))
    return 0


if __name__ == "__main__":
    sys.exit(main())
