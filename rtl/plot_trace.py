#!/usr/bin/env python3
"""Training-trace plot: one training run of karlrx_core under cocotb (the rtl
bench's lanes) at one corner, drawn as each lane's passing codes over the joined
strobe sweep (sweep A at deskew 0, sweep B at deskew 31 shifted by the measured
deskew range), the window of the chosen bit, and the codes training left.

    python3 rtl/plot_trace.py --corner tt [--synth-tables] [--out doc/training_tt.png]

With --synth-tables it uses tables SYNTHESISED from the design targets
(tests/rtl/synth_tables.py), and says so in the title; without, the corner's
rtl/tables/<corner>.json, checked as the bench checks it.
"""
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
sys.path.insert(0, os.path.join(ROOT, "rtl", "tables"))
sys.path.insert(0, os.path.join(ROOT, "tests", "rtl"))
import make_tables  # noqa: E402
import sim  # noqa: E402
from bench import seeded_skews  # noqa: E402


def run_name():
    """The commit of this checkout, for the title (marked when tracked files
    differ from it at plotting time); never the checkout's location."""
    def git(*args):
        return subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        sys.exit("plot_trace: %s is no git checkout, so the run has no commit to name" % ROOT)
    return "commit %s%s" % (commit, " with uncommitted changes" if dirty else "")


def state_index(name):
    """Position of a state in train_seq's state enum (the trace records its value)."""
    src = open(os.path.join(ROOT, "rtl", "train_seq.sv")).read()
    m = re.search(r"typedef enum logic \[\d+:0\] \{([^}]*)\} state_t;", src)
    names = [n.strip() for n in m.group(1).replace("\n", " ").split(",")]
    return names.index(name)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--synth-tables", action="store_true")
    ap.add_argument("--phase-ps", type=float, default=312.5)
    ap.add_argument("--window-ps", type=float, default=500.0)
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "training_tt.png"))
    a = ap.parse_args()
    if a.synth_tables:
        from synth_tables import synth_tables
        tab = synth_tables(a.corner)
    else:
        path = os.path.join(ROOT, "rtl", "tables", a.corner + ".json")
        tab = json.load(open(path))
        why = make_tables.check_table(tab, a.corner)
        if why:
            sys.exit("plot_trace: %s: %s" % (path, "; ".join(why)))
    skews = seeded_skews(a.corner, 8)
    case = {"name": "trace", "kind": "train", "corner": a.corner, "phase_ps": a.phase_ps,
            "skews_ps": skews, "window_ps": a.window_ps, "seed": 108, "trace": True}
    work = os.path.join(ROOT, "build", "rtl", "trace")
    res = sim.run_cases([case], {a.corner: tab}, work, log_file=os.path.join(work, "sim.log"))[0]
    if res is None:
        sys.exit("plot_trace: the simulation gave no result")
    with open(os.path.join(work, "trace.json"), "w") as f:
        json.dump(res, f)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = res["d8"] / 8.0
    sweep = state_index("S_SWP_WAIT")
    fig, ax = plt.subplots(figsize=(9, 4.8))
    for t in res["trace"]:
        if t["state"] != sweep:
            continue
        x = t["strobe"] + (d if t["sweep"] else 0.0)
        for i, p in enumerate(t["pass"]):
            if p:
                y = i + (0.12 if t["sweep"] else -0.12)
                ax.add_patch(plt.Rectangle((x - 0.5, y - 0.1), 1.0, 0.2,
                                           color="tab:blue" if not t["sweep"] else "tab:green", lw=0))
    s = res["strobe"]
    for i in range(8):
        w = res["windows"][i]
        if w["whole"]:
            ax.plot([w["left8"] / 8, w["right8"] / 8], [i + 0.32, i + 0.32], color="0.3", lw=1)
        ax.plot(s + res["deskew"][i] * d / 31.0, i, marker="v", color="tab:red", ms=8)
    ax.axvline(s, color="tab:red", ls="--", lw=1)
    ax.set_xlim(-1, 64 + d + 1)
    ax.set_ylim(-0.6, 7.6)
    ax.set_yticks(range(8))
    ax.set_yticklabels(["lane %d (%+.0f ps)" % (i, skews[i]) for i in range(8)])
    ax.set_xlabel("joined sweep position, strobe codes (sweep B shifted by the measured deskew range %.1f codes)" % d)
    src = "SYNTHESISED delay tables (design targets, not simulated)" if a.synth_tables else "delay tables rtl/tables/%s.json" % a.corner
    ax.set_title("karlrx training trace at %s, %s\nhost phase %.1f ps, window %.0f ps: passing codes at deskew 0 (blue) "
                 "and 31 (green),\nchosen bit's window (grey), strobe %d (dashed) and each lane's deskew (red): %s"
                 "\nrun: rtl/plot_trace.py --corner %s, %s"
                 % (a.corner, src, a.phase_ps, a.window_ps, s, res["status"], a.corner, run_name()),
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=110)
    print("plot_trace: wrote %s (%s, strobe %d, deskew %s)" % (os.path.relpath(a.out, ROOT), res["status"], s, res["deskew"]))


if __name__ == "__main__":
    main()
