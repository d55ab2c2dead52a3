#!/usr/bin/env python3
"""benches/plots.py: the eye of VP-VN at the preamp output, folded on two UI.

benches/lane.py saves eye.npz in its run folder and calls eye_png() there.
`python3 benches/plots.py --corner tt` (run by `make lane`) finds the newest
lane run folder of that corner under build/signoff/ and writes docs/eye_tt.png
(a generated file: this script made it; the title names the run).
"""
import argparse
import glob
import os
import sys

import numpy as np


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
    run = os.path.relpath(str(d["rundir"]))
    ax.set_title(f"preamp output eye, corner {d['corner']}: height "
                 f"{float(d['eye_h']):.0f} mV, width {float(d['eye_w']):.0f} ps\n"
                 f"run: benches/lane.py lane in {run}", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out")
    a = ap.parse_args()
    found = []
    for npz in glob.glob("build/signoff/**/eye.npz", recursive=True):
        if str(np.load(npz)["corner"]) == a.corner:
            found.append((os.path.getmtime(npz), npz))
    if not found:
        sys.exit(f"plots.py: no lane run at corner {a.corner} under build/signoff/")
    npz = max(found)[1]
    out = a.out or f"docs/eye_{a.corner}.png"
    eye_png(npz, out)
    print(f"plots.py: {out} from {npz}")


if __name__ == "__main__":
    main()
