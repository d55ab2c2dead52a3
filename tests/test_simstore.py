"""Tests of the store of finished ngspice runs (benches/simstore.py): what
changes a deck's key and what does not, reuse with its outputs, and the
refusal of a stored run whose file is truncated.  The decks are two-resistor
dividers run by ngspice here (a fraction of a second each)."""
import importlib.util
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("karlrx_simstore",
                                               os.path.join(ROOT, "benches", "simstore.py"))
ss = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ss)

NETLIST = """** two cells, as the netlist of a sign-off run holds them
.subckt half A B VSS
R1 A B 1k
R2 B VSS 1k
.ends
.subckt third A B VSS
R1 A B 2k
R2 B VSS 1k
.ends
.end
"""


def deck(run, raw, netlist=None):
    return f"""divider
.include {run}/header.spice
.include {netlist or run + '/cells.spice'}
V1 in 0 1.8
X1 in out 0 half
.control
op
print v(out)
write {raw} v(out)
.endc
.end
"""


def run_folder(tmp_path, name, netlist=NETLIST):
    cfg = tmp_path / "cfg"
    (cfg / "spec" / name).mkdir(parents=True)
    (cfg / ".signoff").touch()
    run = cfg / "spec" / name
    (run / "header.spice").write_text("* header\n.temp 27\n")
    (run / "cells.spice").write_text(netlist)
    return str(run)


def simulate(text, name, run, calls):
    def go():
        calls.append(run)
        # the bench's own output, which signoff writes in the same folder
        with open(os.path.join(run, "command.log"), "a") as f:
            f.write(f"output of the bench in {run}\n")
        with open(os.path.join(run, name + ".sp"), "w") as f:
            f.write(text)
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run, capture_output=True,
                           text=True)
        assert p.returncode == 0, p.stdout + p.stderr
        with open(os.path.join(run, name + ".log"), "w") as f:
            f.write(p.stdout)
        return p.stdout
    return go


def through_store(run, calls, name="div"):
    text = deck(run, os.path.join(run, name + ".raw"))
    return ss.run(text, name, run, ROOT, os.path.join(run, "header.spice"),
                  os.path.join(run, "cells.spice"), simulate(text, name, run, calls),
                  say=lambda s: None)


def key(run, netlist_path=None):
    text = deck(run, os.path.join(run, "div.raw"), netlist_path)
    return ss.Deck(text, run, ROOT, os.path.join(run, "header.spice"),
                   netlist_path or os.path.join(run, "cells.spice")).key()


def test_second_run_is_copied_with_its_outputs(tmp_path):
    a, b = run_folder(tmp_path, "a"), run_folder(tmp_path, "b")
    calls = []
    la = through_store(a, calls)
    lb = through_store(b, calls)
    assert calls == [a], "the second bench must not simulate again"
    assert "out" in lb.lower() and lb == la.replace(a, b)
    with open(os.path.join(a, "div.raw"), "rb") as fa, open(os.path.join(b, "div.raw"), "rb") as fb:
        assert fa.read() == fb.read()
    assert os.path.isfile(os.path.join(b, "div.reused"))
    # only what the deck wrote and names is copied, never the first bench's own log
    assert not os.path.exists(os.path.join(b, "command.log"))


def test_key_follows_reached_cells_only(tmp_path):
    a = run_folder(tmp_path, "a")
    k0 = key(a)
    # the unreached cell changes: same key
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.replace("R1 A B 2k", "R1 A B 3k"))
    assert key(a, str(other)) == k0
    # the reached cell changes: another key
    other.write_text(NETLIST.replace("R1 A B 1k", "R1 A B 1.1k"))
    assert key(a, str(other)) != k0
    # the header changes: another key
    with open(os.path.join(a, "header.spice"), "a") as f:
        f.write(".option seed=2\n")
    assert key(a) != k0


def test_truncated_stored_file_is_not_used(tmp_path):
    a, b = run_folder(tmp_path, "a"), run_folder(tmp_path, "b")
    calls = []
    through_store(a, calls)
    store = os.path.join(str(tmp_path), "cfg", "simstore")
    kdir = [d for d in os.listdir(store) if not d.endswith(".lock")][0]
    raw = os.path.join(store, kdir, "div.raw")
    with open(raw, "r+b") as f:
        f.truncate(os.path.getsize(raw) // 2)
    said = []
    text = deck(b, os.path.join(b, "div.raw"))
    ss.run(text, "div", b, ROOT, os.path.join(b, "header.spice"), os.path.join(b, "cells.spice"),
           simulate(text, "div", b, calls), say=said.append)
    assert calls == [a, b], "a damaged stored run must be simulated again"
    assert any("truncated" in s and "simulating it again" in s for s in said)
    # and stored again, whole
    c = run_folder(tmp_path, "c")
    through_store(c, calls)
    assert calls == [a, b]


def test_failed_run_is_not_stored(tmp_path):
    a, b = run_folder(tmp_path, "a"), run_folder(tmp_path, "b")
    calls = []

    def broken():
        calls.append(a)
        raise SystemExit(1)
    text = deck(a, os.path.join(a, "div.raw"))
    with pytest.raises(SystemExit):
        ss.run(text, "div", a, ROOT, os.path.join(a, "header.spice"),
               os.path.join(a, "cells.spice"), broken, say=lambda s: None)
    through_store(b, calls)
    assert calls == [a, b], "a failed run must leave nothing to copy"


def test_fault_run_inside_the_whole_run_finds_its_store(tmp_path):
    # signoff puts a fault's run folder, itself marked, inside the whole run's folder
    a = run_folder(tmp_path, "a")
    inner = tmp_path / "cfg" / "faults" / "f" / "run"
    (inner / "spec" / "a").mkdir(parents=True)
    (inner / ".signoff").touch()
    f = str(inner / "spec" / "a")
    for n in ("header.spice", "cells.spice"):
        shutil.copyfile(os.path.join(a, n), os.path.join(f, n))
    calls = []
    through_store(a, calls)
    through_store(f, calls)
    assert calls == [a]
    # a fault that patches the reached cell makes another key: simulated again
    g = str(inner / "spec" / "g")
    os.makedirs(g)
    shutil.copyfile(os.path.join(a, "header.spice"), os.path.join(g, "header.spice"))
    with open(os.path.join(g, "cells.spice"), "w") as fh:
        fh.write(NETLIST.replace("R1 A B 1k", "R1 A B 8k"))
    through_store(g, calls)
    assert calls == [a, g]
