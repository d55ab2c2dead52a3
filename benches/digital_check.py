#!/usr/bin/env python3
"""Reads the four transients of benches/digital.sp (digital_run0..3.txt, written by its wrdata lines)
and prints the bench's figures as "name = number".

Usage: digital_check.py [DIR]   (DIR defaults to $SIGNOFF_DIR, else the current folder)

Per run (lane clock dsk = 0.55 and 1.3 ns behind CKS at VDD, then both at VDD - 90 mV):
  - clock segments from CKS's own edges (gaps > 5 ns are stops); EN rise after each start's first CKS
    rising edge, EN fall after each stop's last CKS edge;
  - WCK high and low times, every pulse (a runt shows as a short one);
  - every WCK falling edge while CKS runs: Q[7:0] sampled there against the pattern. The word whose
    WCK rises after CKS rising edge c(m) must hold bit(2(m-4)+i) on Q(i), i = 0..7 (Q0 earliest), where
    bit(2n) / bit(2n+1) = d(2n mod 32) / d(2n+1 mod 32) are the even / odd bits of lane-clock cycle n;
    a Q level within 30 % of VDD of mid-rail at the sample counts as an error;
  - every Q transition's delay after the latest WCK rise (0.3 to 1.5 ns wanted), from the first WCK
    rise on (before it, the holding flops only settle from their power-up state);
  - LD against the lane clock: the one CKL rising edge (at the deser pin) inside each LD pulse that
    lies wholly in a running clock segment, its distance from LD's rise (ld_setup) and to LD's fall
    (ld_hold), both at mid-rail;
  - power of each cell (average over the running part of the first segment);
  - EN of the second clkdet, whose input is floating, then noisy, then runts (must stay low).
Exits 1, printing why, when a file is missing, a line is unparsed or an expected event is absent.
"""
import math
import os
import sys

RUNS = [("dsk 0.55 ns, VDD", 0.55e-9, 2), ("dsk 1.3 ns, VDD", 1.3e-9, 1),
        ("dsk 0.55 ns, VDD-90mV", 0.55e-9, 2), ("dsk 1.3 ns, VDD-90mV", 1.3e-9, 1)]   # label, lane clock delay, clock segments
TPER = 1.25e-9
NEEDED = ["time", "v(cks)", "v(ckl)", "v(en)", "v(wck)", "v(ld)"] + [f"v(q{i})" for i in range(8)] + \
         ["i(vcd)", "i(vdv)", "i(vds)", "v(vcd)", "v(enf)"]


def die(msg):
    print(f"digital_check: ERROR: {msg}", file=sys.stderr)
    print(f"digital_check: ERROR: {msg}")
    sys.exit(1)


PATTERN = "01000100111010010111011101111000"   # d(j), j = 0..31, repeating: the deck's Vbe/Vbo


def bit(j):
    return int(PATTERN[j % 32])


def load(path):
    if not os.path.isfile(path):
        die(f"missing {path}")
    with open(path) as f:
        head = f.readline().split()
        if head != NEEDED:
            die(f"{path}: unexpected columns {head}")
        cols = [[] for _ in head]
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(head):
                die(f"{path}:{n}: {len(parts)} fields, expected {len(head)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                die(f"{path}:{n}: unparsed line")
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 1000:
        die(f"{path}: only {len(cols[0])} time points (simulation cut short?)")
    return dict(zip(head, cols))


def crossings(t, v, th, rising):
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if (rising and a < th <= b) or (not rising and a > th >= b):
            out.append(t[k - 1] + (th - a) * (t[k] - t[k - 1]) / (b - a))
    return out


def value_at(t, v, x, hint=[0]):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def avg_power(t, i, v, t1, t2):
    e = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], t1), min(t[k], t2)
        if b <= a:
            continue
        p0 = -i[k - 1] * v[k - 1]
        p1 = -i[k] * v[k]
        e += 0.5 * (p0 + p1) * (b - a)
    return e / (t2 - t1)


def check_run(d, label, dsk_set, nseg=2):
    t = d["time"]
    vdd = max(d["v(vcd)"])
    th = vdd / 2
    res = {}
    ck_r = crossings(t, d["v(cks)"], th, True)
    ck_f = crossings(t, d["v(cks)"], th, False)
    cl_r = crossings(t, d["v(ckl)"], th, True)
    if len(ck_r) < 20 or not cl_r:
        die(f"{label}: CKS/CKL do not toggle")
    dsk = cl_r[0] - ck_r[0]
    if abs(dsk - dsk_set) > 5e-12:
        die(f"{label}: lane clock delay {dsk * 1e12:.1f} ps, expected {dsk_set * 1e12:.0f} ps")
    edges = sorted(ck_r + ck_f)
    # segments of a running clock
    segs = []
    start = ck_r[0]
    for a, b in zip(edges, edges[1:]):
        if b - a > 5e-9:
            segs.append((start, a))
            start = min(x for x in ck_r if x >= b)
    segs.append((start, edges[-1]))
    if len(segs) != nseg:
        die(f"{label}: {len(segs)} clock segments, the deck makes {nseg}")
    c0 = ck_r[0]
    en_r = crossings(t, d["v(en)"], th, True)
    en_f = crossings(t, d["v(en)"], th, False)
    res["en_delay"] = []
    res["en_fall"] = []
    for s, e in segs:
        rr = [x for x in en_r if s <= x <= e]
        if not rr:
            die(f"{label}: EN does not rise in the clock segment {s * 1e9:.1f}..{e * 1e9:.1f} ns")
        res["en_delay"].append(rr[0] - s)
        ff = [x for x in en_f if x > e]
        if not ff:
            die(f"{label}: EN does not fall after the clock stops at {e * 1e9:.1f} ns")
        res["en_fall"].append(ff[0] - e)
        if [x for x in en_f if rr[0] < x <= e]:
            die(f"{label}: EN falls while the clock runs")
    w_r = crossings(t, d["v(wck)"], th, True)
    w_f = crossings(t, d["v(wck)"], th, False)
    if len(w_r) < 3:
        die(f"{label}: only {len(w_r)} WCK rising edges")
    highs = [min(x for x in w_f if x > r) - r for r in w_r if any(x > r for x in w_f)]
    lows = [min(x for x in w_r if x > f) - f for f in w_f if any(x > f for x in w_r)]
    res["wck_high"] = min(highs)
    res["wck_low"] = min(lows)
    # LD retime: the lane clock's rising edge must fall inside each LD pulse exactly once
    l_r = crossings(t, d["v(ld)"], th, True)
    l_f = crossings(t, d["v(ld)"], th, False)
    setups, holds = [], []
    for lr in l_r:
        after = [x for x in l_f if x > lr]
        if not after:
            continue
        lf = after[0]
        if not [sg for sg in segs if sg[0] < lr and lf < sg[1]]:
            continue   # a pulse cut by a clock stop (it ends only when EN clears div4)
        inside = [x for x in cl_r if lr < x < lf]
        if len(inside) != 1:
            die(f"{label}: {len(inside)} lane-clock rising edges inside the LD pulse at {lr * 1e9:.2f} ns")
        setups.append(inside[0] - lr)
        holds.append(lf - inside[0])
    if not setups:
        die(f"{label}: no whole LD pulse")
    res["ld_setup"], res["ld_hold"] = min(setups), min(holds)
    # words
    errors = checked = 0
    misses = []
    for tf in w_f:
        seg = [s for s in segs if s[0] < tf < s[1]]
        if not seg:
            continue
        tr = max(x for x in w_r if x < tf)
        cm = max(x for x in ck_r if x <= tr)
        m = round((cm - c0) / TPER)
        checked += 1
        bad = 0
        got = []
        for i in range(8):
            v = value_at(t, d[f"v(q{i})"], tf)
            want = bit(2 * (m - 4) + i)
            g = 1 if v > th else 0
            got.append(g)
            if abs(v - th) < 0.2 * vdd or g != want:
                bad = 1
        if bad:
            errors += 1
            misses.append(f"at {tf * 1e9:.2f} ns, cycle {m}: got {got} want {[bit(2 * (m - 4) + i) for i in range(8)]}")
    res["errors"], res["checked"], res["misses"] = errors, checked, misses
    # Q timing after WCK rise (transitions while the clock runs, after the first WCK rise)
    qd = []
    for i in range(8):
        for x in crossings(t, d[f"v(q{i})"], th, True) + crossings(t, d[f"v(q{i})"], th, False):
            prev = [r for r in w_r if r <= x]
            if not prev:
                continue   # power-up: the holding flops settle once the lane clock starts
            qd.append(x - prev[-1])
    if not qd:
        die(f"{label}: Q never changes")
    res["q_min"], res["q_max"] = min(qd), max(qd)
    # power over the whole WCK periods of the first clock segment
    p1 = w_r[0]
    p2 = max(r for r in w_r if r < segs[0][1])
    if p2 - p1 < 10e-9:
        die(f"{label}: too short a window for power")
    res["p_cd"] = avg_power(t, d["i(vcd)"], d["v(vcd)"], p1, p2)
    res["p_dv"] = avg_power(t, d["i(vdv)"], d["v(vcd)"], p1, p2)
    res["p_ds"] = avg_power(t, d["i(vds)"], d["v(vcd)"], p1, p2)
    if t[-1] < (95e-9 if nseg == 2 else 58e-9):
        die(f"{label}: the run ends early, at {t[-1] * 1e9:.1f} ns")
    res["chatter"] = max(d["v(enf)"])
    res["vdd"] = vdd
    return res


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    out = []
    for k, (label, dsk, nseg) in enumerate(RUNS):
        r = check_run(load(os.path.join(folder, f"digital_run{k}.txt")), label, dsk, nseg)
        out.append(r)
        print(f"# run {k} ({label}, VDD {r['vdd']:.3f} V): words {r['checked']}, errors {r['errors']}, "
              f"EN delay {max(r['en_delay']) * 1e9:.2f} ns, EN fall {max(r['en_fall']) * 1e9:.2f} ns, "
              f"WCK high/low min {r['wck_high'] * 1e12:.0f}/{r['wck_low'] * 1e12:.0f} ps, "
              f"Q after WCK {r['q_min'] * 1e9:.3f}..{r['q_max'] * 1e9:.3f} ns")
        for msg in r["misses"]:
            print(f"#   miss: {msg}")
    print(f"word_errors = {sum(r['errors'] for r in out)}")
    print(f"words_checked = {sum(r['checked'] for r in out)}")
    print(f"en_delay_ns = {max(max(r['en_delay']) for r in out) * 1e9:.3f}")
    print(f"en_delay_cycles = {max(max(r['en_delay']) for r in out) / TPER:.2f}")
    print(f"en_fall_ns = {max(max(r['en_fall']) for r in out) * 1e9:.3f}")
    print(f"wck_min_high_ps = {min(r['wck_high'] for r in out) * 1e12:.1f}")
    print(f"wck_min_low_ps = {min(r['wck_low'] for r in out) * 1e12:.1f}")
    print(f"q_after_wck_min_ns = {min(r['q_min'] for r in out) * 1e9:.3f}")
    print(f"q_after_wck_max_ns = {max(r['q_max'] for r in out) * 1e9:.3f}")
    print(f"ld_setup_ps = {min(r['ld_setup'] for r in out) * 1e12:.1f}")
    print(f"ld_hold_ps = {min(r['ld_hold'] for r in out) * 1e12:.1f}")
    print(f"chatter_en_max_mv = {max(r['chatter'] for r in out) * 1e3:.1f}")
    print(f"power_clkdet_uw = {out[0]['p_cd'] * 1e6:.1f}")
    print(f"power_div4_uw = {out[0]['p_dv'] * 1e6:.1f}")
    print(f"power_deser_uw = {out[0]['p_ds'] * 1e6:.1f}")


if __name__ == "__main__":
    main()
