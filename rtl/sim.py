"""Runs karlrx_core under cocotb on Icarus with the behavioural lanes
(tests/rtl/cocotb_karlrx.py): shared by the rtl bench (rtl/bench.py) and the
training call (rtl/train.py). One simulator process at a time."""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
TESTS = os.path.join(ROOT, "tests", "rtl")
SOURCES = ["gearbox.sv", "prbs7_gen.sv", "prbs7_chk.sv", "udiv.sv", "win_rec.sv", "train_seq.sv",
           "code_slew.sv", "regs.sv", "karlrx_core.sv"]


def sources():
    return [os.path.join(RTL, s) for s in SOURCES]


BENCH_SOURCES = [os.path.join(TESTS, "tb_karlrx.sv")]


def run_cases(cases, tables, workdir, log_file=None, build_dir=None):
    """Run the cases in one simulator process; return one result per case, in
    order, None for a case that left no result (a crash or a time-out)."""
    from cocotb_tools.runner import get_runner
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    results = os.path.join(workdir, "results.jsonl")
    if os.path.exists(results):
        os.remove(results)
    cfg = os.path.join(workdir, "config.json")
    with open(cfg, "w") as f:
        json.dump({"cases": cases, "tables": tables, "results": results}, f)
    runner = get_runner("icarus")
    build = build_dir or os.path.join(ROOT, "build", "rtl", "sim_build")
    runner.build(sources=sources() + BENCH_SOURCES, hdl_toplevel="tb_karlrx", build_dir=build,
                 build_args=["-g2012"], timescale=("1ps", "1ps"),
                 log_file=os.path.join(workdir, "build.log"))
    env = {"KARLRX_CONFIG": cfg}
    if TESTS not in sys.path:          # the runner passes sys.path on as PYTHONPATH
        sys.path.insert(0, TESTS)
    try:
        runner.test(test_module="cocotb_karlrx", hdl_toplevel="tb_karlrx", build_dir=build,
                    test_dir=workdir, extra_env=env, log_file=log_file,
                    results_xml=os.path.join(workdir, "results.xml"))
    except SystemExit:
        pass
    except Exception as e:       # the caller counts the missing results
        print("simulation failed: %r" % (e,), file=sys.stderr)
    got = {}
    if os.path.exists(results):
        with open(results) as f:
            for line in f:
                r = json.loads(line)
                got[r["name"]] = r
    return [got.get(c["name"]) for c in cases]
