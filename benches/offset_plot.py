#!/usr/bin/env python3
"""benches/offset_plot.py: the offset bench's 30 mismatch samples at tt, one plot.

Reads each sample's run log of `make offset` (build/offset/spec/offset/tt_sample_N/run.log,
benches/offset.sp) and writes doc/offset_tt.png (a generated file: this script made it; its
title names the run by the commit of the checkout that holds the run folder). Per sample:
latch_e's and latch_o's input-referred offset (preamp and latch, mean of the up and down
staircases' flip points) and the preamp's own offset (VP - VN's zero crossing); the title gives
the worst |threshold| (offset_mv, the locked row's figure) and the standard deviation
sqrt(sum (x - mean)^2 / (n - 1)) of each signed figure, as signoff's sigma rows take it.
Exits non-zero, writing nothing, when a log or one of its figures is missing or unparsed.

    python3 benches/offset_plot.py [--run build/offset]
"""
import argparse
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plots import run_name  # noqa: E402

SAMPLES = 30
NAMES = ("offset_mv", "offset_e_mv", "offset_o_mv", "offset_pre_mv", "offset_latch_mv",
         "offset_latch_o_mv")


def read(run):
    figs = {k: [] for k in NAMES}
    for n in range(1, SAMPLES + 1):
        log = os.path.join(run, "spec", "offset", f"tt_sample_{n}", "run.log")
        if not os.path.exists(log):
            sys.exit(f"offset_plot.py: no log for sample {n}: {log}")
        text = open(log, errors="replace").read()
        for k in NAMES:
            m = re.search(rf"^{k} = (\S+)\s*$", text, re.M)
            try:
                figs[k].append(float(m.group(1)))
            except (AttributeError, ValueError):
                sys.exit(f"offset_plot.py: sample {n}: {k} missing or unparsed in {log}")
    return figs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="build/offset", help="the out folder of `make offset`")
    ap.add_argument("--out", default="doc/offset_tt.png")
    a = ap.parse_args()
    f = read(a.run)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sd = {k: statistics.stdev(v) for k, v in f.items()}
    x = range(1, SAMPLES + 1)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(x, f["offset_e_mv"], "o", ms=4, color="tab:blue", label="latch_e, total")
    ax.plot(x, f["offset_o_mv"], "s", ms=4, mfc="none", color="tab:orange",
            label="latch_o, total")
    ax.plot(x, f["offset_pre_mv"], "_", ms=9, mew=1.5, color="k",
            label="preamp alone (VP - VN zero)")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("mismatch sample (signoff's fixed seeds), tt, 1.8 V, 27 C")
    ax.set_ylabel("input-referred offset (mV)")
    ax.set_xlim(0, SAMPLES + 1)
    ax.set_title(
        f"sampler offset, 30 samples: worst |threshold| {max(f['offset_mv']):g} mV (row: at most "
        f"20); sigma total {sd['offset_e_mv']:.2f}/{sd['offset_o_mv']:.2f},\n"
        f"preamp {sd['offset_pre_mv']:.2f}, latch through the gain {sd['offset_latch_mv']:.2f}/"
        f"{sd['offset_latch_o_mv']:.2f} mV (e/o; R9: 5, 3.5, 3.5)\n"
        f"run: make offset, {run_name(os.path.join(a.run, 'spec', 'table.md'))}", fontsize=7)
    ax.legend(fontsize=6, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out)
    plt.close(fig)
    print(f"offset_plot.py: {a.out} from {a.run}")


if __name__ == "__main__":
    main()
