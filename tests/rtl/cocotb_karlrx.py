"""cocotb test of karlrx_core (train_seq inside) with eight behavioural lanes.

Run by rtl/bench.py (the rtl bench) and rtl/train.py (the training call), never
directly: the cases, the delay tables and the results file come in the JSON file
named by $KARLRX_CONFIG. Each case's result is appended to the results file as
soon as it is decided, so a crash leaves the cases not run missing (the caller
counts those as failures). Every case also checks, on every word clock while EN
is high, that no code moves by more than one LSB (design review R6), and every
training case, that the first word the training counts after the clock starts
was sampled at least 1 us after that start (the start-up hold, design review D4).
"""
import json
import os
import random
import sys
import time

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lanes import NL, Lanes  # noqa: E402

WCK_PS = 5000            # word clock 200 MHz
A_CTRL, A_STATUS, A_STROBE, A_TIMEOUT, A_TRAIN, A_HOLD = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
MS_COUNT = 3             # train_seq's measurement state that counts a word's errors
PIPE_NS = 40             # four logic clocks: the lanes' bytes to the checker's error flag
HOLD_MIN_NS = 1000       # the start-up hold, at least 1 us (design review D4)
A_DESKEW, A_ERR, A_WIN, A_FINE = 0x20, 0x40, 0x60, 0x80
TRAIN_STATES = {"S_SWP_WAIT": "sweep", "S_REF_WAIT": "refine", "S_CHK_WAIT": "check"}


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.lanes = None
        self.j = 0
        self.prev = None
        self.slew_faults = []
        self.x_faults = 0
        self.running = False
        self.trace = None
        self.t_on = None          # when the word clock last started (ns)
        self.first_count = None   # ns from t_on to the sampling of the first word counted
        self.garble_ns = 0        # every lane errs while the clock has run less than this
        self.garble_rng = None
        self.garbled = 0          # logic clocks whose words were garbled
        self.garbled_until = 0.0  # ns from t_on to the end of the last bytes garbled

    # ---- clock and EN, as clkdet and div4 give them
    async def power_off(self):
        dut = self.dut
        if self.clock is not None:
            self.clock.stop()
            self.clock = None
        dut.wck.value = 0
        await Timer(20, "ns")             # clkdet: EN falls within 20 ns of the clock stopping
        self.check_no_move_before_en_fall()
        dut.en.value = 0
        self.running = False
        self.prev = None
        await Timer(20, "ns")

    def check_no_move_before_en_fall(self):
        if self.prev is None:
            return
        try:
            s = int(self.dut.strobe.value)
            ds = unpack(int(self.dut.deskew.value), 5)
        except ValueError:
            self.x_faults += 1
            return
        if (s, ds) != self.prev:
            self.slew_faults.append("codes moved while the clock was stopped and EN still high")

    async def power_on(self, lanes):
        dut = self.dut
        self.lanes = lanes
        self.j = 0
        self.prev = None
        dut.en.value = 1
        await Timer(1, "ns")
        self.clock = Clock(dut.wck, WCK_PS, unit="ps")
        self.clock.start(start_high=False)
        self.t_on = cocotb.utils.get_sim_time("ns")
        self.first_count = None
        self.running = True

    async def drive(self):
        """Every logic clock (two word clocks): read the codes, check their slew,
        give each lane's next two bytes (the wrapper presents one a word clock).
        The code flops change only on this edge, so the slew is checked here.
        Until the first count after the clock's start, it also watches the
        measurement: the values read here are those before the edge, so an edge
        that sees MS_COUNT counts a word, whose earliest byte was given here
        four logic clocks before (wrapper, gearbox, word register, checker).
        While the clock has run less than garble_ns (plus the one logic clock
        the bytes take to be presented), every byte of every lane is XORed with
        a random nonzero mask, from a seeded generator of its own (so that the
        lanes' own draws are the same as without it): every lane errs."""
        dut = self.dut
        ms = dut.dut.u_train.ms
        while True:
            await RisingEdge(dut.lclk)
            now = cocotb.utils.get_sim_time("ns") if self.t_on is not None else 0.0
            if self.first_count is None and self.t_on is not None:
                try:
                    if int(ms.value) == MS_COUNT:
                        self.first_count = now - PIPE_NS - self.t_on
                except ValueError:
                    pass
            try:
                s = int(dut.strobe.value)
                ds = unpack(int(dut.deskew.value), 5)
            except ValueError:
                self.x_faults += 1
                continue
            if self.prev is not None:
                ps, pd = self.prev
                if abs(s - ps) > 1 or any(abs(a - b) > 1 for a, b in zip(ds, pd)):
                    self.slew_faults.append("word %d: strobe %d->%d deskew %s->%s" % (self.j, ps, s, pd, ds))
            self.prev = (s, ds)
            q = 0
            if self.lanes is not None:
                for i in range(NL):
                    q |= self.lanes.word2(i, self.j, s, ds[i]) << (16 * i)
                if self.garble_ns and now - self.t_on < self.garble_ns + 2 * WCK_PS / 1000:
                    g = self.garble_rng
                    for k in range(2 * NL):
                        q ^= g.randrange(1, 256) << (8 * k)
                    self.garbled += 1
                    self.garbled_until = now + 2 * WCK_PS / 1000 - self.t_on
            dut.q2.value = q
            self.j += 2

    async def tracer(self):
        """Record every setting the training judged (for the training-trace plot)."""
        tr = self.dut.dut.u_train
        while True:
            await RisingEdge(tr.meas_done)
            await FallingEdge(self.dut.lclk)
            if self.trace is None:
                continue
            try:
                st = int(tr.state.value)
                self.trace.append({
                    "state": st,
                    "sweep": int(tr.sweep.value),
                    "strobe": int(self.dut.strobe.value),
                    "deskew": unpack(int(self.dut.deskew.value), 5),
                    "pass": [int(tr.meas_pass.value) >> i & 1 for i in range(NL)],
                })
            except ValueError:
                pass

    # ---- APB on the exported logic clock
    async def apb(self, addr, data=None):
        dut = self.dut
        await FallingEdge(dut.lclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0 if data is None else 1
        dut.paddr.value = addr
        dut.pwdata.value = 0 if data is None else data
        await FallingEdge(dut.lclk)
        dut.penable.value = 1
        await FallingEdge(dut.lclk)
        v = int(dut.prdata.value)
        err = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if err:
            raise RuntimeError("APB error at address 0x%02x" % addr)
        return v

    async def wait_verdict(self, max_lclk):
        dut = self.dut
        t0 = cocotb.utils.get_sim_time("ns")
        await First(RisingEdge(dut.trained), RisingEdge(dut.timed_out),
                    Timer(max_lclk * 2 * WCK_PS, "ps"))
        await FallingEdge(dut.lclk)
        return int(dut.trained.value), int(dut.timed_out.value), cocotb.utils.get_sim_time("ns") - t0

    async def status(self):
        st = await self.apb(A_STATUS)
        s = (await self.apb(A_STROBE)) & 0x3F
        ds = [(await self.apb(A_DESKEW + 4 * i)) & 0x1F for i in range(NL)]
        return {"busy": st & 1, "trained": st >> 1 & 1, "timed_out": st >> 2 & 1,
                "flags": st >> 8 & 0xFF, "attempts": st >> 16 & 0xFF, "strobe": s, "deskew": ds}

    async def windows(self):
        out = []
        for i in range(NL):
            w = await self.apb(A_WIN + 4 * i)
            f = await self.apb(A_FINE + 4 * i)
            out.append({"left8": w & 0x7FF, "right8": w >> 16 & 0x7FF, "whole": w >> 31 & 1,
                        "fine_l": f & 0x1F, "fine_r": f >> 8 & 0x1F,
                        "fine_lk": f >> 16 & 1, "fine_rk": f >> 17 & 1})
        tr = await self.apb(A_TRAIN)
        return out, {"d8": tr & 0x7FF, "hw8": tr >> 16 & 0x7FF}


def unpack(v, w):
    return [(v >> (w * i)) & ((1 << w) - 1) for i in range(NL)]


def flags_list(f):
    return [f >> i & 1 for i in range(NL)]


def make_lanes(cfg, case):
    tab = cfg["tables"][case["corner"]]
    return Lanes(tab, case.get("phase_ps", 0.0), case.get("skews_ps"), case.get("window_ps", 500.0),
                 case.get("seed", 1), case.get("modes"))


async def train_case(b, cfg, case):
    """Bring the slice up, let the training run to its verdict, and judge it."""
    lanes = make_lanes(cfg, case)
    b.slew_faults, b.x_faults = [], 0
    await b.power_off()
    b.trace = [] if case.get("trace") else None
    b.garble_ns = case.get("garble_ns", 0)
    b.garble_rng = random.Random("garble-%s" % case.get("seed", 1))
    b.garbled, b.garbled_until = 0, 0.0
    await b.power_on(lanes)
    probe = {}
    if case.get("probe_hold_ns"):
        async def read_hold():
            await Timer(case["probe_hold_ns"], "ns")
            st = await b.apb(A_STATUS)
            probe.update({"t_ns": cocotb.utils.get_sim_time("ns") - b.t_on, "holding": st >> 3 & 1,
                          "busy": st & 1, "hold_cycles": await b.apb(A_HOLD)})
        cocotb.start_soon(read_hold())
    if "timeout_cycles" in case:
        await b.apb(A_TIMEOUT, case["timeout_cycles"])
    t_max = case.get("timeout_cycles", 16384)
    trained, timed_out, sim_ns = await b.wait_verdict(t_max + 4096)
    if timed_out:                 # the codes return to the last check's, one LSB a clock
        for _ in range(80):
            await RisingEdge(b.dut.lclk)
    st = await b.status()
    wins, train = await b.windows()
    res = {"status": "trained" if trained else ("timeout" if timed_out else "none"),
           "strobe": st["strobe"], "deskew": st["deskew"], "flagged": flags_list(st["flags"]),
           "attempts": st["attempts"], "train_ns": sim_ns, "windows": wins, **train,
           "first_count_ns": None if b.first_count is None else round(b.first_count, 1)}
    if b.garble_ns:
        res["garbled_cycles"] = b.garbled
        res["garbled_until_ns"] = round(b.garbled_until, 1)
        b.garble_ns = 0
    if probe:
        res["probe"] = probe
    ok_model, margin = lanes.judge(st["strobe"], st["deskew"])
    res["lanes_agree"] = ok_model
    res["margin_ps"] = round(margin, 1)
    if timed_out:
        good = [i for i in range(NL) if not st["flags"] >> i & 1 and lanes.modes[i] == "prbs"]
        ok_good, m_good = lanes.judge(st["strobe"], st["deskew"], good) if good else (False, 0.0)
        res["unflagged_agree"] = ok_good
        res["unflagged_margin_ps"] = round(m_good, 1)
    if trained:
        # words checked after training: clear the counters, run, read them back
        await b.apb(A_CTRL, 0x201)
        n0 = b.j
        for _ in range(64):
            await RisingEdge(b.dut.lclk)
        errs = [await b.apb(A_ERR + 4 * i) for i in range(NL)]
        res["errors_after"] = errs
        res["words"] = (b.j - n0) // 2
    if case.get("trace"):
        res["trace"] = b.trace
    res["slew_faults"] = b.slew_faults[:5]
    res["x_faults"] = b.x_faults
    return res


def judge(case, res):
    """Whether a case met its expectation, and why not."""
    why = []
    if res.get("slew_faults"):
        why.append("a code moved by more than one LSB: %s" % res["slew_faults"][0])
    if "first_count_ns" in res:
        fc = res["first_count_ns"]
        if fc is None:
            why.append("the training counted no word after the clock started")
        elif fc < HOLD_MIN_NS:
            why.append("the first word counted was sampled %.0f ns after the clock started, inside the %d ns "
                       "start-up hold" % (fc, HOLD_MIN_NS))
    if res.get("x_faults"):
        why.append("codes unknown (X) on %d word clocks" % res["x_faults"])
    exp = case["expect"]
    if exp == "trained":
        if res["status"] != "trained":
            why.append("no training: status %s, flagged %s" % (res["status"], res["flagged"]))
        else:
            if not res["lanes_agree"]:
                why.append("trained, but the lanes' samples are not all inside their windows on the same bits")
            if any(res.get("errors_after", [1])):
                why.append("errors after training: %s" % res.get("errors_after"))
            if any(res["flagged"]):
                why.append("trained with lanes flagged %s" % res["flagged"])
    elif exp == "timeout":
        want = case["flag"]
        if res["status"] != "timeout":
            why.append("expected a time-out, got %s" % res["status"])
        elif res["flagged"] != want:
            why.append("flagged %s, expected %s" % (res["flagged"], want))
        elif not res.get("unflagged_agree"):
            why.append("the lanes not flagged are not all inside their windows on the same bits at the codes left")
    elif exp == "no_pass":
        if res["status"] == "trained":
            why.append("trained with stuck lanes")
        want = case.get("flag")
        if want is not None and res["flagged"] != want:
            why.append("flagged %s, expected %s" % (res["flagged"], want))
    return why


async def clock_cases(b, cfg, case):
    """Clock absent at reset; stopping mid-sweep and returning (design review R7)."""
    dut = b.dut
    why = []
    lanes = make_lanes(cfg, case)
    b.slew_faults, b.x_faults = [], 0
    if case["kind"] == "clock_absent":
        await b.power_off()
        edges = {"n": 0}

        async def count():
            while True:
                await RisingEdge(dut.lclk)
                edges["n"] += 1
        cnt = cocotb.start_soon(count())
        await Timer(2, "us")                   # no clock, EN low
        cnt.cancel()
        if edges["n"]:
            why.append("the logic clock ran %d times with no word clock" % edges["n"])
        if int(dut.strobe.value) != 0 or int(dut.deskew.value) != 0:
            why.append("codes not at 0 while held in reset")
        if int(dut.trained.value) or int(dut.timed_out.value):
            why.append("a verdict while held in reset")
    else:   # stop mid-sweep, then return
        await b.power_off()
        await b.power_on(lanes)
        for _ in range(700):                   # well inside sweep A
            await RisingEdge(dut.lclk)
        s_before = int(dut.strobe.value)
        await b.power_off()                    # the forwarded clock stops; EN falls 20 ns later
        if s_before == 0:
            why.append("the sweep had not started when the clock stopped")
        await Timer(1, "us")
        if int(dut.trained.value) or int(dut.timed_out.value) or int(dut.strobe.value) != 0:
            why.append("state kept through the stop: trained %s timed_out %s strobe %s" % (
                dut.trained.value, dut.timed_out.value, dut.strobe.value))
        res = {"strobe_at_stop": s_before}
    # the clock returns: training must close
    r = await train_case(b, cfg, dict(case, expect="trained"))
    why += judge(dict(case, expect="trained"), r)
    r["why"] = why
    return r


async def startup_errors_case(b, cfg, case):
    """Every lane errs for the first garble_ns after the clock starts (the latch
    clock and the duty loop still settling, design review D4): the training must
    close at the same codes, and record the same windows, as from the same start
    without those errors."""
    why = []
    ref = await train_case(b, cfg, dict(case, garble_ns=0))
    why += ["without the errors: " + w for w in judge(dict(case, expect="trained"), ref)]
    r = await train_case(b, cfg, case)
    why += judge(dict(case, expect="trained"), r)
    if r.get("garbled_until_ns", 0) < case["garble_ns"]:
        why.append("the lanes erred only until %s ns after the clock started, %s wanted" % (
            r.get("garbled_until_ns"), case["garble_ns"]))
    if (r["strobe"], r["deskew"]) != (ref["strobe"], ref["deskew"]):
        why.append("codes strobe %s deskew %s, without the errors strobe %s deskew %s" % (
            r["strobe"], r["deskew"], ref["strobe"], ref["deskew"]))
    if (r["windows"], r["d8"], r["hw8"]) != (ref["windows"], ref["d8"], ref["hw8"]):
        why.append("the recorded windows differ from those without the errors")
    r["without_errors"] = {k: ref[k] for k in ("status", "strobe", "deskew", "train_ns", "first_count_ns")}
    r["why"] = why
    return r


async def clock_return_hold_case(b, cfg, case):
    """The clock stops in sweep B, at its strobe code 20, and returns: the
    start-up hold runs again (STATUS reads it running and HOLD reads the default
    128 logic cycles 0.5 us after the return), the first word counted after the
    return is sampled at least 1 us after it, and the training closes."""
    dut = b.dut
    tr = dut.dut.u_train
    why = []
    lanes = make_lanes(cfg, case)
    b.slew_faults, b.x_faults = [], 0
    await b.power_off()
    await b.power_on(lanes)
    first = None
    for _ in range(4000):
        await RisingEdge(dut.lclk)
        if first is None and b.first_count is not None:
            first = b.first_count
        try:
            if int(tr.sweep.value) == 1 and int(tr.code.value) >= 20 and int(dut.strobe.value) == int(tr.code.value):
                break
        except ValueError:
            pass
    s_before, sw_before = int(dut.strobe.value), int(tr.sweep.value)
    if first is None or first < HOLD_MIN_NS:
        why.append("at the first start, the first word counted was sampled %s ns after it" % first)
    if sw_before != 1 or s_before < 20:
        why.append("sweep B had not reached strobe code 20 after 4000 logic clocks (sweep %d, strobe %d)" % (
            sw_before, s_before))
    await b.power_off()
    await Timer(1, "us")
    r = await train_case(b, cfg, dict(case, expect="trained", probe_hold_ns=500))
    why += judge(dict(case, expect="trained"), r)
    pr = r.get("probe", {})
    if pr.get("holding") != 1 or pr.get("busy") != 0 or pr.get("hold_cycles") != 128:
        why.append("0.5 us after the return the status read %s, expected the hold running (128 cycles) "
                   "and no training" % pr)
    r.update({"strobe_at_stop": s_before, "sweep_at_stop": sw_before, "first_count_at_start_ns": first})
    r["why"] = why
    return r


async def manual_case(b, cfg, case):
    """Manual codes go through code_slew too; loopback self-test with clean checkers."""
    dut = b.dut
    lanes = make_lanes(cfg, case)
    b.slew_faults, b.x_faults = [], 0
    await b.power_off()
    await b.power_on(lanes)
    await b.apb(A_CTRL, 0x0)                  # training off
    await b.apb(A_STROBE, 63 << 8)
    for i in range(NL):
        await b.apb(A_DESKEW + 4 * i, 31 << 8)
    await b.apb(A_CTRL, 0x2)                  # manual
    for _ in range(80):
        await RisingEdge(dut.lclk)
    why = []
    st = await b.status()
    if st["strobe"] != 63 or st["deskew"] != [31] * NL:
        why.append("manual codes not reached: %s %s" % (st["strobe"], st["deskew"]))
    await b.apb(A_STROBE, 0)
    for _ in range(80):
        await RisingEdge(dut.lclk)
    st = await b.status()
    if st["strobe"] != 0:
        why.append("manual strobe 0 not reached: %s" % st["strobe"])
    # loopback: the checkers read prbs7_gen; clear, run, read the counts
    await b.apb(A_CTRL, 0x206)
    for _ in range(100):
        await RisingEdge(dut.lclk)
    errs = [await b.apb(A_ERR + 4 * i) for i in range(NL)]
    if any(errs):
        why.append("loopback self-test counted errors %s" % errs)
    if b.slew_faults:
        why.append("a code moved by more than one LSB: %s" % b.slew_faults[0])
    return {"status": "manual", "why": why, "loopback_errors": errs}


@cocotb.test()
async def run_cases(dut):
    cfg_path = os.environ["KARLRX_CONFIG"]
    with open(cfg_path) as f:
        cfg = json.load(f)
    out = cfg["results"]
    dut.en.value = 0
    dut.wck.value = 0
    dut.q2.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    b = Bench(dut)
    cocotb.start_soon(b.drive())
    cocotb.start_soon(b.tracer())
    for case in cfg["cases"]:
        t0 = time.process_time()
        try:
            if case["kind"] in ("clock_absent", "clock_stop"):
                res = await clock_cases(b, cfg, case)
                why = res.pop("why")
            elif case["kind"] == "startup_errors":
                res = await startup_errors_case(b, cfg, case)
                why = res.pop("why")
            elif case["kind"] == "clock_return_hold":
                res = await clock_return_hold_case(b, cfg, case)
                why = res.pop("why")
            elif case["kind"] == "manual":
                res = await manual_case(b, cfg, case)
                why = res.pop("why")
            else:
                res = await train_case(b, cfg, case)
                why = judge(case, res) if "expect" in case else []
        except Exception as e:                       # a crash is a failed case, never a skip
            res, why = {"status": "crash"}, ["crash: %r" % (e,)]
        res.update({"name": case["name"], "corner": case.get("corner"), "kind": case["kind"],
                    "ok": not why, "why": why, "cpu_s": round(time.process_time() - t0, 2)})
        with open(out, "a") as f:
            f.write(json.dumps(res) + "\n")
        dut._log.info("%s: %s %s", case["name"], "ok" if not why else "FAIL", "; ".join(why))
