#!/usr/bin/env python3
"""Reads the transients of the digital benches and prints their figures as "name = number".

Usage: digital_check.py [DIR]          run A of benches/digital.sp (digital_a0/a1.txt: div4 and deser at
                                       VDD and VDD - 90 mV)
       digital_check.py clkdet [DIR]   run B of benches/clkdet.sp (digital_b0/b1.txt: clkdet at both levels)
DIR defaults to $SIGNOFF_DIR, else the current folder.

Run A (schedule from benches/digital_wave.py): word j is the one whose WCK rises after the spine
pair's crossing c(m_j), m_j = 6 + 4j, with the latch clock pair DELAYS[j] behind; it must hold
bit(2(m_j-4)+i) on Q(i), i = 0..7 (Q0 earliest), read at WCK's falling edge; a Q level within 20 % of
VDD of mid-rail counts as an error. A wrong word is also matched against the words one and two
lane-clock cycles earlier and later, and the shift found is printed (design review R12: the word
index must not move with the lane clock's delay). Also: WCK's shortest high and low (R6), every Q
transition's delay after the latest WCK rise, XLR's own setup and hold (design review D3): LD's
crossings at XLR's D input (the deser's LD pin, which feeds XLR's master alone) against XLR's own clock
edge (CKX falling, inside deser) of lane cycle m_j - 1, the one that must take LD
high; the largest excursion from its rail of a Q bit held over two words (a bit equal in consecutive
words, between their reads); and each block's power.
Run B: EN's rise after each start of the clock (in clock cycles), its fall after each stop (held low,
then held high), no fall while the clock runs, and the highest EN of the clkdet with a bad input.
Exits 1, printing why, when a file is missing, a line is unparsed or an expected event is absent.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import digital_wave as W   # noqa: E402  (the stimulus' own schedule)

A_COLS = ["time", "v(ck4)", "v(ckd)", "v(wck)", "v(ld)"] + [f"v(q{i})" for i in range(8)] + \
         ["v(xds.ldr)", "v(xds.g)", "v(xds.ckx)", "i(vdv)", "i(vds)", "v(vdv)"]
B_COLS = ["time", "v(ckc)", "v(enc)", "v(enf)", "i(vcd)", "v(vcd)"]


def die(msg):
    print(f"digital_check: ERROR: {msg}", file=sys.stderr)
    print(f"digital_check: ERROR: {msg}")
    sys.exit(1)


def load(path, need):
    if not os.path.isfile(path):
        die(f"missing {path}")
    with open(path) as f:
        head = f.readline().split()
        if head != need:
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


def value_at(t, v, x):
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
        e += 0.5 * (-i[k - 1] * v[k - 1] - i[k] * v[k]) * (b - a)
    return e / (t2 - t1)


def check_a(d, label):
    t = d["time"]
    vdd = max(d["v(vdv)"])
    th = vdd / 2
    if t[-1] < W.TSTOP_A - 0.5e-9:
        die(f"{label}: the run ends early, at {t[-1] * 1e9:.1f} ns")
    r = {"vdd": vdd}
    w_r = crossings(t, d["v(wck)"], th, True)
    w_f = crossings(t, d["v(wck)"], th, False)
    if len(w_r) < W.NWORDS:
        die(f"{label}: only {len(w_r)} WCK rising edges")
    highs = [min(x for x in w_f if x > a) - a for a in w_r if any(x > a for x in w_f)]
    lows = [min(x for x in w_r if x > f) - f for f in w_f if any(x > f for x in w_r)]
    r["wck_high"], r["wck_low"] = min(highs), min(lows)
    l_r = crossings(t, d["v(ld)"], th, True)
    l_f = crossings(t, d["v(ld)"], th, False)
    ck_f = crossings(t, d["v(xds.ckx)"], th, False)
    errors, checked, setups, holds, lines, bad_delays, reads = 0, 0, [], [], [], [], []
    for j, m, dly in W.words():
        cm = W.c(m)
        wr = [x for x in w_r if cm < x < cm + W.T]
        if len(wr) != 1:
            die(f"{label}: word {j}: {len(wr)} WCK rising edges within a cycle after c({m}) = {cm * 1e9:.3f} ns")
        wf = [x for x in w_f if x > wr[0]]
        if not wf:
            die(f"{label}: word {j}: no WCK falling edge")
        ts = wf[0]
        reads.append(ts)
        got = []
        amb = False
        for i in range(8):
            v = value_at(t, d[f"v(q{i})"], ts)
            got.append(1 if v > th else 0)
            amb |= abs(v - th) < 0.2 * vdd
        want = [W.bit(2 * (m - 4) + i) for i in range(8)]
        checked += 1
        shift = None
        for s_ in (0, -1, 1, -2, 2):
            if got == [W.bit(2 * (m - 4 + s_) + i) for i in range(8)]:
                shift = s_
                break
        ok = (got == want) and not amb
        if not ok:
            errors += 1
            bad_delays.append(dly)
        # XLR's sample for word j: its own clock's (CKX, the lane c2c's CK through deser's two
        # inverters) falling edge of lane cycle m - 1 (the latch clock pair falls at c(m-1) + L + T/2;
        # CKX falls after it), against the LD pulse that div4 launches in cycle m - 1 (LD rises after c(m-1))
        src_f = W.c(m - 1) + W.delay_of_cycle(m - 1) + W.T / 2
        ef = [x for x in ck_f if x > src_f]
        lr = [x for x in l_r if W.c(m - 1) < x < cm + W.T]
        if not ef or not lr:
            die(f"{label}: word {j}: no lane clock fall or no LD rise for XLR's sample")
        lf = [x for x in l_f if x > lr[0]]
        if not lf:
            die(f"{label}: word {j}: LD does not fall")
        su, ho = ef[0] - lr[0], lf[0] - ef[0]
        setups.append(su)
        holds.append(ho)
        lines.append(f"#   word {j:2d} lag {dly * 1e9:.3f} ns: {'ok ' if ok else 'ERR'} shift "
                     f"{'none' if shift is None else shift}{' (mid-rail level)' if amb else ''}, "
                     f"XLR setup/hold {su * 1e12:.0f}/{ho * 1e12:.0f} ps")
    r.update(errors=errors, checked=checked, lines=lines, bad=bad_delays)
    r["ld_setup"] = min(setups)
    r["ld_hold"] = min(holds)
    # a Q bit equal in two consecutive words: its largest distance from its rail between the two reads
    held = 0.0
    for i in range(8):
        q = d[f"v(q{i})"]
        for (j, m, _), t1, t2 in zip(W.words()[1:], reads, reads[1:]):
            b = W.bit(2 * (m - 4) + i)
            if b != W.bit(2 * (m - 8) + i):
                continue
            rail = vdd if b else 0.0
            k1 = next(k for k in range(len(t)) if t[k] >= t1)
            k = k1
            while k < len(t) and t[k] <= t2:
                held = max(held, abs(q[k] - rail))
                k += 1
    r["q_held"] = held
    qd = []
    for i in range(8):
        for x in crossings(t, d[f"v(q{i})"], th, True) + crossings(t, d[f"v(q{i})"], th, False):
            prev = [a for a in w_r if a <= x]
            if prev:
                qd.append(x - prev[-1])
    if not qd:
        die(f"{label}: Q never changes")
    r["q_min"], r["q_max"] = min(qd), max(qd)
    p1, p2 = w_r[0], w_r[-1]
    r["p_dv"] = avg_power(t, d["i(vdv)"], d["v(vdv)"], p1, p2)
    r["p_ds"] = avg_power(t, d["i(vds)"], d["v(vdv)"], p1, p2)
    return r


def check_b(d, label):
    t = d["time"]
    vdd = max(d["v(vcd)"])
    th = vdd / 2
    if t[-1] < W.TSTOP_B - 0.5e-9:
        die(f"{label}: the run ends early, at {t[-1] * 1e9:.1f} ns")
    ck_r = crossings(t, d["v(ckc)"], th, True)
    ck_f = crossings(t, d["v(ckc)"], th, False)
    if len(ck_r) < 20:
        die(f"{label}: the clock does not toggle")
    edges = sorted(ck_r + ck_f)
    segs, start = [], ck_r[0]
    for a, b in zip(edges, edges[1:]):
        if b - a > 5e-9:
            segs.append((start, a))
            start = min(x for x in ck_r if x >= b)
    segs.append((start, edges[-1]))
    if len(segs) != 2:
        die(f"{label}: {len(segs)} clock segments, the stimulus makes 2")
    en_r = crossings(t, d["v(enc)"], th, True)
    en_f = crossings(t, d["v(enc)"], th, False)
    r = {"vdd": vdd, "en_delay": [], "en_fall": []}
    for s, e in segs:
        rr = [x for x in en_r if s <= x <= e]
        if not rr:
            die(f"{label}: EN does not rise in the clock segment {s * 1e9:.1f}..{e * 1e9:.1f} ns")
        r["en_delay"].append(rr[0] - s)
        if [x for x in en_f if rr[0] < x <= e]:
            die(f"{label}: EN falls while the clock runs")
        ff = [x for x in en_f if x > e]
        if not ff:
            die(f"{label}: EN does not fall after the clock stops at {e * 1e9:.1f} ns")
        r["en_fall"].append(ff[0] - e)
    r["chatter"] = max(d["v(enf)"])
    r["p_cd"] = avg_power(t, d["i(vcd)"], d["v(vcd)"], segs[0][0] + 15e-9, segs[0][1])
    return r


def main_a(folder):
    ra = [check_a(load(os.path.join(folder, f"digital_a{k}.txt"), A_COLS), f"run A{k}") for k in (0, 1)]
    for k, r in enumerate(ra):
        print(f"# run A{k} (VDD {r['vdd']:.3f} V): words {r['checked']}, errors {r['errors']}, "
              f"WCK high/low min {r['wck_high'] * 1e12:.0f}/{r['wck_low'] * 1e12:.0f} ps, "
              f"Q after WCK {r['q_min'] * 1e9:.3f}..{r['q_max'] * 1e9:.3f} ns, "
              f"XLR setup/hold min {r['ld_setup'] * 1e12:.0f}/{r['ld_hold'] * 1e12:.0f} ps, "
              f"held Q off its rail {r['q_held'] * 1e3:.1f} mV")
        for line in r["lines"]:
            print(line)
    # the widest run of consecutive delays with no word error at either level
    bad = set(ra[0]["bad"]) | set(ra[1]["bad"])
    best, cur = (0, -1), None
    for i, dly in enumerate(W.DELAYS):
        if dly in bad:
            cur = None
            continue
        cur = (cur[0], i) if cur else (i, i)
        if cur[1] - cur[0] > best[1] - best[0]:
            best = cur
    print(f"word_errors = {ra[0]['errors'] + ra[1]['errors']}")
    print(f"words_checked = {ra[0]['checked'] + ra[1]['checked']}")
    if best[1] >= best[0]:
        print(f"delay_ok_lo_ns = {W.DELAYS[best[0]] * 1e9:.3f}")
        print(f"delay_ok_hi_ns = {W.DELAYS[best[1]] * 1e9:.3f}")
    print(f"wck_min_high_ps = {min(r['wck_high'] for r in ra) * 1e12:.1f}")
    print(f"wck_min_low_ps = {min(r['wck_low'] for r in ra) * 1e12:.1f}")
    print(f"q_after_wck_min_ns = {min(r['q_min'] for r in ra) * 1e9:.3f}")
    print(f"q_after_wck_max_ns = {max(r['q_max'] for r in ra) * 1e9:.3f}")
    print(f"xlr_setup_ps = {min(r['ld_setup'] for r in ra) * 1e12:.1f}")
    print(f"xlr_hold_ps = {min(r['ld_hold'] for r in ra) * 1e12:.1f}")
    print(f"q_held_mv = {max(r['q_held'] for r in ra) * 1e3:.1f}")
    print(f"power_div4_uw = {ra[0]['p_dv'] * 1e6:.1f}")
    print(f"power_deser_uw = {ra[0]['p_ds'] * 1e6:.1f}")


def main_b(folder):
    rb = [check_b(load(os.path.join(folder, f"digital_b{k}.txt"), B_COLS), f"run B{k}") for k in (0, 1)]
    for k, r in enumerate(rb):
        print(f"# run B{k} (VDD {r['vdd']:.3f} V): EN delay {max(r['en_delay']) * 1e9:.2f} ns, "
              f"EN fall {max(r['en_fall']) * 1e9:.2f} ns, bad-input EN max {r['chatter'] * 1e3:.1f} mV")
    print(f"en_delay_ns = {max(max(r['en_delay']) for r in rb) * 1e9:.3f}")
    print(f"en_delay_cycles = {max(max(r['en_delay']) for r in rb) / W.T:.2f}")
    print(f"en_fall_ns = {max(max(r['en_fall']) for r in rb) * 1e9:.3f}")
    print(f"chatter_en_max_mv = {max(r['chatter'] for r in rb) * 1e3:.1f}")
    print(f"power_clkdet_uw = {rb[0]['p_cd'] * 1e6:.1f}")


def main():
    args = sys.argv[1:]
    mode = "clkdet" if args[:1] == ["clkdet"] else "deser"
    if mode == "clkdet":
        args = args[1:]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", ".")
    if mode == "clkdet":
        main_b(folder)
    else:
        main_a(folder)


if __name__ == "__main__":
    main()
