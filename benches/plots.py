#!/usr/bin/env python3
"""benches/plots.py: the eye of VP-VN at the preamp output, folded on two UI,
and the margin model's scan of the worst-case eye against the sampling phase.

benches/lane.py saves eye.npz (bench lane) and model.npz (benches model and
lane) in its run folder. `python3 benches/plots.py --corner tt` (run by `make
lane`) finds the newest lane run folder of that corner under build/signoff/ and
writes doc/eye_tt.png; `--margin` writes doc/margin_tt.png from the newest
model.npz instead (generated files: this script made them; each title names
the run by the commit of the checkout that holds the run folder, and says so
when that checkout has uncommitted changes).
"""
import argparse
import glob
import os
import subprocess
import sys

import numpy as np


def run_name(npz):
    """The run that wrote npz, for a title: the commit of the git checkout
    holding its run folder (marked when tracked files differ from it at
    plotting time) and the folder inside that checkout; never the checkout's
    own location."""
    d = os.path.dirname(os.path.abspath(npz))

    def git(*args):
        return subprocess.run(["git", "-C", d, *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        top, commit = git("rev-parse", "--show-toplevel"), git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        sys.exit(f"plots.py: {npz} lies in no git checkout, so its run has no commit to name")
    return (f"commit {commit}" + (" with uncommitted changes" if dirty else "")
            + f", {os.path.relpath(d, top)}")


def eye_png(npz, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.load(npz)
    ui = float(d["ui"])
    t, v = d["t"], d["v"] * 1e3
    # time from the mean data crossing, folded on two UI, eye centre in the middle
    ph = ((t - float(d["t0"]) + ui / 2) % (2 * ui)) - ui / 2
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    brk = np.nonzero(np.diff(ph) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, brk), np.split(v, brk)):
        ax.plot(seg_t * 1e12, seg_v, color="tab:blue", lw=0.4, alpha=0.35)
    for k in (0, 1):
        ax.axvline((float(d["samp"]) + k * ui) * 1e12, color="tab:red", lw=0.8,
                   ls="--")
    ax.set_xlabel("time from mean data crossing (ps); dashed: CKL sampling")
    ax.set_ylabel("VP - VN (mV)")
    run = run_name(npz)
    ax.set_title(f"preamp output eye, corner {d['corner']}: height at the CKL edges "
                 f"{float(d['eye_h']):.0f} mV, width {float(d['eye_w']):.0f} ps\n"
                 f"run: benches/lane.py lane, {run}", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def margin_png(npz, out, label=""):
    """Worst-case opening E = c0 - sum|ck| of the model's pulse at the latch
    input (model/pda.py eq. 4) against the sampling instant, at VDD and VDD -
    90 mV, with the trained sampling instants and the budget each side."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sys.path.insert(0, os.getcwd())
    from model import pda
    from model.pulse import Pulse
    d = np.load(npz)
    ui = float(d["ui"])
    import textwrap
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for key, tx, lab, col in (("hu", "tx", "VDD", "tab:blue"),
                              ("hu_lo", "tx_lo", "VDD - 90 mV", "tab:orange")):
        p = Pulse(d["t"], d[key], ui, 0.0)
        t0 = float(d[tx])
        ts = np.arange(t0 - 0.1 * ui, t0 + 1.1 * ui, 2e-12)
        ax.plot((ts - t0) * 1e12, pda.opening(p, ts) * 1e3, color=col, lw=1.2,
                label=f"worst-case opening, {lab}")
    off = (abs(float(d["u0"])) + float(d["offset"])) * 1e3
    ax.axhline(off, color="grey", lw=0.8, ls=":", label="offset row's limit")
    ax.axhline(0, color="k", lw=0.5)
    for ph, nm in zip(d["ph"], d["phn"]):
        ax.axvline(float(ph) * 1e12, color="tab:red" if "rise" in str(nm) else "tab:green",
                   lw=0.9, ls="--" if "lo" in str(nm) else "-")
    for x in (0, ui):
        ax.axvline(x * 1e12, color="k", lw=0.6)
    se, sl = float(d["sum_early"]) * 1e12, float(d["sum_late"]) * 1e12
    ax.axvspan(0, se, color="tab:red", alpha=0.08)
    ax.axvspan(ui * 1e12 - sl, ui * 1e12, color="tab:red", alpha=0.08)
    ax.set_xlabel("sampling instant after the mean data crossing at the latch input (ps)\n"
                  "lines: lane clock rising (red), falling (green), at VDD (solid) and "
                  "VDD - 90 mV (dashed);\nshaded: budget each side (DJ, RJ, ISI, offset, "
                  "duty, quantisation, aperture)", fontsize=7)
    ax.set_ylabel("opening at the latch input, u (mV)")
    ax.set_title(f"margin scan, corner {d['corner']}: early {float(d['me']) / ui:.3f} UI, "
                 f"late {float(d['ml']) / ui:.3f} UI; strobe {int(d['scode'])}, deskew "
                 f"{int(d['dcode'])} ({d['status']})\nrun: benches/lane.py, "
                 f"{run_name(npz)}"
                 + ("\n" + "\n".join(textwrap.wrap(label, 100)) if label else ""),
                 fontsize=7)
    ax.legend(fontsize=6, loc="lower center")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--margin", action="store_true",
                    help="the model's margin scan (model.npz) instead of the lane's eye")
    ap.add_argument("--out")
    ap.add_argument("--npz", help="this run's file instead of the newest of the corner")
    ap.add_argument("--label", default="", help="a line added to the title (what the "
                    "run used, where it is not the project's own benches)")
    a = ap.parse_args()
    name = "model.npz" if a.margin else "eye.npz"
    found = [(0, a.npz)] if a.npz else []
    for npz in ([] if a.npz else glob.glob(f"build/signoff/**/{name}", recursive=True)):
        if str(np.load(npz)["corner"]) == a.corner:
            found.append((os.path.getmtime(npz), npz))
    if not found:
        sys.exit(f"plots.py: no {name} at corner {a.corner} under build/signoff/")
    npz = max(found)[1]
    if a.margin:
        out = a.out or f"doc/margin_{a.corner}.png"
        margin_png(npz, out, a.label)
    else:
        out = a.out or f"doc/eye_{a.corner}.png"
        eye_png(npz, out)
    print(f"plots.py: {out} from {npz}")


if __name__ == "__main__":
    main()
