#!/usr/bin/env python3
"""The training call: runs karlrx_core (train_seq inside) under cocotb on Icarus
with eight behavioural lanes made from one delay table, and writes the codes it
leaves.

    python3 rtl/train.py --tables T.json --phase-ps P [--skews-ps a,b,...(8)]
                         [--window-ps W] [--seed N] --out codes.json

P is the time from a rising crossing of the clock at the strobe line's input to
a data transition at the latch input (data on both clock edges, UI 625 ps);
lane i's data are shifted by skews[i]; a lane samples a bit correctly when its
sampling edge lies inside the window of width W centred in the bit, at the
supply level of its word (words alternate hi/lo). codes.json:

    {"status": "trained" | "timeout", "strobe": 23, "deskew": [16, ...8],
     "flagged": [0, ...8], "words": N, "window_ps": W, ...}

"words" is the number of 16-bit words a lane gave after training, checked
error-free by the logic's own checkers (0 when training did not close). The
table's structure is checked (corner, strobe_ps, deskew_ps), not its
generator or netlist hashes: the model bench makes its tables in the same run. Exits non-zero on any failure to run (a missing or
malformed table, a crash), writing nothing.
"""
import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
sys.path.insert(0, os.path.join(ROOT, "rtl", "tables"))
import make_tables  # noqa: E402
import sim  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description="the SystemVerilog training on one delay table")
    ap.add_argument("--tables", required=True)
    ap.add_argument("--phase-ps", type=float, required=True)
    ap.add_argument("--skews-ps", default="0,0,0,0,0,0,0,0")
    ap.add_argument("--window-ps", type=float, default=500.0)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.tables) as f:
            tab = json.load(f)
    except (OSError, ValueError) as e:
        print("train: cannot read the table %s: %s" % (a.tables, e), file=sys.stderr)
        return 2
    corner = tab.get("corner", "table")
    why = make_tables.check_table(tab, corner, check_hashes=False)
    if why:
        print("train: table %s unusable: %s" % (a.tables, "; ".join(why)), file=sys.stderr)
        return 2
    try:
        skews = [float(v) for v in a.skews_ps.split(",")]
    except ValueError:
        print("train: --skews-ps must be eight numbers", file=sys.stderr)
        return 2
    if len(skews) != 8:
        print("train: --skews-ps must be eight numbers, got %d" % len(skews), file=sys.stderr)
        return 2
    out = os.path.abspath(a.out)
    work = os.path.join(os.path.dirname(out), "train_work")
    case = {"name": "train", "kind": "train", "corner": corner, "phase_ps": a.phase_ps,
            "skews_ps": skews, "window_ps": a.window_ps, "seed": a.seed}
    res = sim.run_cases([case], {corner: tab}, work, log_file=os.path.join(work, "sim.log"),
                        build_dir=os.path.join(work, "sim_build"))[0]
    if res is None or res.get("status") not in ("trained", "timeout"):
        print("train: the simulation gave no verdict (see %s)" % os.path.join(work, "sim.log"), file=sys.stderr)
        return 1
    codes = {"status": res["status"], "strobe": res["strobe"], "deskew": res["deskew"],
             "flagged": res["flagged"], "words": res.get("words", 0) if res["status"] == "trained" else 0,
             "window_ps": a.window_ps, "phase_ps": a.phase_ps, "skews_ps": skews,
             "errors_after": res.get("errors_after"), "attempts": res.get("attempts"),
             "train_ns": res.get("train_ns"), "slew_faults": res.get("slew_faults", []),
             "made_by": "rtl/train.py (karlrx_core under cocotb on Icarus)"}
    with open(out, "w") as f:
        json.dump(codes, f, indent=1)
        f.write("\n")
    print("train: %s strobe %d deskew %s flagged %s" % (codes["status"], codes["strobe"], codes["deskew"],
                                                        codes["flagged"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
