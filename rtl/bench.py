#!/usr/bin/env python3
"""The rtl bench: the SystemVerilog logic, linted, synthesised and run under
cocotb with eight behavioural lanes at every corner's delay tables.

    python3 rtl/bench.py                     the bench (run by signoff as bench `rtl`)
    python3 rtl/bench.py --synth-tables      development only: SYNTHESISED tables
                                             (tests/rtl/synth_tables.py), said in every line
    python3 rtl/bench.py --corners tt --no-synth   while designing

Prints, as figures: failures (failed or missing cases, and corners whose tables
are missing, malformed or stale), trained_corners, timeout_corners, cases,
lint_warnings, inferred_latches. Each failed case is listed with its reason.

Cases at every corner's tables (rtl/tables/<corner>.json, checked against the
current netlists and bench decks by their sha256):
  - host phase over a whole UI in 16 steps, each with pair skews within
    +-150 ps drawn from a fixed seed, and two phases with the skews at +-150 ps
    alternating: training must close, every lane inside its window at both
    supply levels on the same bits, no errors after training;
  - one lane skewed by 1.2 ns early, another by 1.2 ns late: time-out with
    exactly that lane flagged; the same phase and skews without the 1.2 ns
    must close.
At the typical corner's tables: the clock absent at reset; the clock stopping
mid-sweep and returning; all-zero lanes, all-one lanes, one lane stuck at 0 and
one stuck at 1 never pass (the single stuck lane flagged alone); manual codes
through the slew limiter and the loopback self-test; and the start-up hold
(design review D4): every lane erring for the first 0.4 us after the clock
starts, where the training must reach the same codes and windows as from the
same start without the errors (at a host phase where four lanes' windows open
at strobe code 0, so a false early edge would show), and the clock stopping in
sweep B and returning, where the hold must run again. Every case checks, on
every logic clock, that no code moves by more than one LSB, and every training,
that the first word it counts was sampled at least 1 us after the clock started.
A corner is trained when all its closing cases pass, and counts as a time-out
corner when both skewed cases pass and the same corner closes without them.
"""
import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
sys.path.insert(0, os.path.join(ROOT, "rtl", "tables"))
sys.path.insert(0, os.path.join(ROOT, "tests", "rtl"))
import make_tables  # noqa: E402
import sim  # noqa: E402

CORNERS = make_tables.CORNERS
UI = 625.0
WINDOW_PS = 500.0          # the model's widest sampling window (a parameter: --window-ps)
PHASES = 16
SKEW_PS = 150.0
SKEWED_PS = 1200.0
NL = 8


def seeded_skews(corner, k):
    rng = random.Random("skews-%s-%d" % (corner, k))
    return [round(rng.uniform(-SKEW_PS, SKEW_PS), 1) for _ in range(NL)]


def corner_cases(corner, window):
    cases = []
    for k in range(PHASES):
        cases.append({"name": "%s_phase%02d" % (corner, k), "kind": "train", "corner": corner,
                      "phase_ps": round(k * UI / PHASES, 2), "skews_ps": seeded_skews(corner, k),
                      "window_ps": window, "seed": 100 + k, "expect": "trained", "group": "close"})
    for k in (3, 11):
        sk = [SKEW_PS if i % 2 else -SKEW_PS for i in range(NL)]
        cases.append({"name": "%s_phase%02d_skew_pm150" % (corner, k), "kind": "train", "corner": corner,
                      "phase_ps": round(k * UI / PHASES, 2), "skews_ps": sk,
                      "window_ps": window, "seed": 200 + k, "expect": "trained", "group": "close"})
    for lane, sign, k, tag in ((2, -1, 5, "early"), (5, 1, 12, "late")):
        sk = seeded_skews(corner, 50 + k)
        bad = list(sk)
        bad[lane] = sign * SKEWED_PS
        flag = [1 if i == lane else 0 for i in range(NL)]
        cases.append({"name": "%s_lane%d_%s_1p2ns" % (corner, lane, tag), "kind": "train", "corner": corner,
                      "phase_ps": round(k * UI / PHASES, 2), "skews_ps": bad, "window_ps": window,
                      "seed": 300 + k, "expect": "timeout", "flag": flag, "group": "skewed"})
        cases.append({"name": "%s_lane%d_%s_without" % (corner, lane, tag), "kind": "train", "corner": corner,
                      "phase_ps": round(k * UI / PHASES, 2), "skews_ps": sk, "window_ps": window,
                      "seed": 300 + k, "expect": "trained", "group": "without"})
    return cases


def misc_cases(corner, window):
    base = {"corner": corner, "phase_ps": 200.0, "skews_ps": seeded_skews(corner, 99), "window_ps": window}
    out = [
        dict(base, name="clock_absent_at_reset", kind="clock_absent", seed=401),
        dict(base, name="clock_stops_mid_sweep_and_returns", kind="clock_stop", seed=402),
        dict(base, name="manual_codes_and_loopback", kind="manual", seed=403),
        dict(base, name="startup_errors_0p4us_same_codes", kind="startup_errors", garble_ns=400, seed=404),
        dict(base, name="clock_stops_in_sweep_b_hold_again", kind="clock_return_hold", seed=405),
    ]
    for name, modes, flag in (
            ("all_lanes_zero", ["stuck0"] * NL, [1] * NL),
            ("all_lanes_one", ["stuck1"] * NL, [1] * NL),
            ("lane3_stuck_zero", ["prbs"] * 3 + ["stuck0"] + ["prbs"] * 4, [0, 0, 0, 1, 0, 0, 0, 0]),
            ("lane6_stuck_one", ["prbs"] * 6 + ["stuck1"] + ["prbs"], [0, 0, 0, 0, 0, 0, 1, 0])):
        out.append(dict(base, name=name, kind="train", modes=modes, seed=410, expect="no_pass", flag=flag,
                        timeout_cycles=8192))
    return out


def lint():
    """Verilator -Wall warnings (None if it could not run)."""
    if not shutil.which("verilator"):
        return None, "verilator not on PATH"
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "karlrx_core"] + sim.sources(),
                       capture_output=True, text=True, cwd=ROOT)
    n = len(re.findall(r"^%Warning", r.stderr, re.M))
    errs = len(re.findall(r"^%Error(?!: Exiting due to)", r.stderr, re.M))
    if errs:
        return None, "verilator errors: " + r.stderr.strip().splitlines()[0]
    return n, r.stderr


def synth(workdir):
    """Yosys (read_slang): inferred latches after proc, and the cell count."""
    if not shutil.which("yosys"):
        return None, None, "yosys not on PATH"
    os.makedirs(workdir, exist_ok=True)
    lat = os.path.join(workdir, "latches.txt")
    stat = os.path.join(workdir, "stat.txt")
    script = ("read_slang %s --top karlrx_core; proc; "
              "tee -q -o %s select -count t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              "synth -top karlrx_core; tee -q -o %s stat" % (" ".join(sim.sources()), lat, stat))
    r = subprocess.run(["yosys", "-q", "-l", os.path.join(workdir, "yosys.log"), "-p", script],
                       capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0 or not os.path.exists(lat) or not os.path.exists(stat):
        return None, None, "yosys failed (exit %d): %s" % (r.returncode, (r.stderr or r.stdout).strip()[-300:])
    m = re.search(r"(\d+)\s+objects", open(lat).read())
    c = re.search(r"^\s*(\d+)\s+cells\s*$", open(stat).read(), re.M)
    if not m or not c:
        return None, None, "yosys report not parsed"
    return int(m.group(1)), int(c.group(1)), ""


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--synth-tables", action="store_true",
                    help="development only: SYNTHESISED tables instead of rtl/tables/")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--window-ps", type=float, default=WINDOW_PS)
    ap.add_argument("--no-synth", action="store_true", help="skip Yosys (while designing; figure not printed)")
    ap.add_argument("--no-misc", action="store_true", help="skip the typical-corner cases (while designing)")
    ap.add_argument("--only", default="", help="run only cases whose name contains this")
    ap.add_argument("--results", default=os.path.join(ROOT, "build", "rtl", "results.json"))
    a = ap.parse_args(argv)
    t0 = time.time()
    c0 = time.process_time() + sum(os.times()[2:4])
    note = " (SYNTHESISED tables, development only)" if a.synth_tables else ""
    failures = []          # (name, reason)
    corners = [c for c in a.corners.split(",") if c]

    n_lint, lint_text = lint()
    if n_lint is None:
        failures.append(("lint", lint_text))
    elif n_lint:
        print("lint: %d verilator -Wall warnings" % n_lint)
    latches, cells = None, None
    if not a.no_synth:
        latches, cells, why = synth(os.path.join(ROOT, "build", "rtl", "yosys"))
        if latches is None:
            failures.append(("synthesis", why))
        else:
            print("synthesis: %d cells after synth -top karlrx_core, %d inferred latches" % (cells, latches))

    tables = {}
    for corner in corners:
        if a.synth_tables:
            from synth_tables import synth_tables
            tables[corner] = synth_tables(corner)
            continue
        path = os.path.join(ROOT, "rtl", "tables", corner + ".json")
        rel = os.path.relpath(path, ROOT)
        if not os.path.exists(path):
            failures.append(("tables_" + corner, "%s is missing (run rtl/tables/make_tables.py)" % rel))
            continue
        try:
            with open(path) as f:
                tab = json.load(f)
        except (ValueError, OSError) as e:
            failures.append(("tables_" + corner, "%s is not readable JSON: %s" % (rel, e)))
            continue
        why = make_tables.check_table(tab, corner)
        if why:
            failures.append(("tables_" + corner, "%s: %s" % (rel, "; ".join(why))))
            continue
        tables[corner] = tab

    results = []
    runs = [(c, corner_cases(c, a.window_ps)) for c in corners if c in tables]
    misc_corner = "tt" if "tt" in tables else (next(iter(tables)) if tables else None)
    if misc_corner and not a.no_misc:
        runs.append((misc_corner + "_misc", misc_cases(misc_corner, a.window_ps)))
    for tag, cases in runs:
        if a.only:
            cases = [c for c in cases if a.only in c["name"]]
        if not cases:
            continue
        work = os.path.join(ROOT, "build", "rtl", "run_" + tag)
        got = sim.run_cases(cases, tables, work, log_file=os.path.join(work, "sim.log"))
        for case, res in zip(cases, got):
            if res is None:
                res = {"name": case["name"], "ok": False, "why": ["no result: the simulation stopped (see %s)"
                                                                   % os.path.relpath(os.path.join(work, "sim.log"), ROOT)]}
            res["group"] = case.get("group")
            res["corner"] = case.get("corner")
            res.pop("trace", None)
            results.append(res)
            if not res["ok"]:
                failures.append((res["name"], "; ".join(res["why"])))
            print("case %-36s %s%s" % (res["name"], "ok  " if res["ok"] else "FAIL",
                                       ("  " + "; ".join(res["why"])) if not res["ok"] else
                                       "  %s strobe %s deskew %s margin %s ps" % (
                                           res.get("status"), res.get("strobe"), res.get("deskew"),
                                           res.get("margin_ps"))))

    trained, timeouts = 0, 0
    for corner in corners:
        rs = [r for r in results if r.get("corner") == corner]
        close = [r for r in rs if r["group"] in ("close", "without")]
        skew = [r for r in rs if r["group"] == "skewed"]
        n_close = len([c for c in corner_cases(corner, a.window_ps) if c["group"] in ("close", "without")])
        if corner in tables and len(close) == n_close and all(r["ok"] for r in close) and not a.only:
            trained += 1
            if len(skew) == 2 and all(r["ok"] for r in skew):
                timeouts += 1

    os.makedirs(os.path.dirname(a.results), exist_ok=True)
    with open(a.results, "w") as f:
        json.dump({"synthesised_tables": a.synth_tables, "results": results, "failures": failures}, f, indent=1)

    for name, why in failures:
        print("failure: %s: %s" % (name, why))
    cpu = time.process_time() + sum(os.times()[2:4]) - c0
    print("run: %d cases in %.0f s wall, %.0f CPU-s (bench and simulator)%s" % (len(results), time.time() - t0, cpu, note))
    print("failures = %d" % len(failures))
    print("trained_corners = %d" % trained)
    print("timeout_corners = %d" % timeouts)
    print("cases = %d" % len(results))
    if n_lint is not None:
        print("lint_warnings = %d" % n_lint)
    if latches is not None:
        print("inferred_latches = %d" % latches)
    return 0


if __name__ == "__main__":
    sys.exit(main())
