"""Tests of the channel generator (model/channel.py) and its bench's refusals
(benches/channel.py).  No ngspice run here: the bench's figures come from
signoff's run of bench `channel`."""
import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("karlrx_channel", os.path.join(ROOT, "model", "channel.py"))
ch = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ch)


@pytest.fixture(scope="module")
def design():
    return ch.design()


def test_loss_target_at_800mhz(design):
    # the row channel_loss is 3.9 .. 4.1 dB: hold the ladder to 4.0 +- 0.1 dB
    loss = float(design.loss_db(np.array([800e6]))[0])
    assert abs(loss - 4.0) < 0.1


def test_loss_monotonic_in_frequency(design):
    f = np.linspace(1e6, 2e9, 2000)
    loss = design.loss_db(f)
    assert np.all(np.diff(loss) > 0), "insertion loss must grow with frequency to 2 GHz"


def test_write_and_reread(design, tmp_path):
    text = ch.netlist(design, "python3 model/channel.py --write x.spice")
    p = tmp_path / "chan.spice"
    p.write_text(text)
    elems = ch.read_netlist(p.read_text())
    assert len(elems) == int(text.split("* elements: ")[1].split()[0])
    # the parsed netlist, solved by nodal analysis, loses what the ABCD cascade says
    f = np.array([100e6, 800e6, 1.6e9])
    mna = -20 * np.log10(np.abs(ch.mna_s21(elems, f)))
    assert np.allclose(mna, design.loss_db(f), atol=1e-3)


def test_committed_netlist_is_current(design):
    # board/chan.spice is a generated file: it must be what the generator writes now
    with open(os.path.join(ROOT, "board", "chan.spice")) as fh:
        committed = fh.read()
    assert committed == ch.netlist(design, "python3 model/channel.py --write board/chan.spice")


def test_truncated_netlist_refused(design):
    text = ch.netlist(design, "cmd")
    cut = text[: len(text) // 2]
    with pytest.raises(ch.ChannelError, match="truncated"):
        ch.read_netlist(cut)
    # cut just before .ends: every element line is whole, the count still catches it
    lines = text.splitlines()
    short = "\n".join(lines[:-3] + lines[-2:])
    with pytest.raises(ch.ChannelError, match="truncated"):
        ch.read_netlist(short)


def test_malformed_netlist_refused(design):
    text = ch.netlist(design, "cmd")
    with pytest.raises(ch.ChannelError, match="malformed"):
        ch.read_netlist(text.replace("Z0=50 ", "Z0=fifty ", 1))
    with pytest.raises(ch.ChannelError, match="first line"):
        ch.read_netlist("* hand-written\n" + text)


@pytest.mark.parametrize("target", [0.05, 60.0, float("nan")])
def test_impossible_target_refused(target):
    # 0.05 dB: the DC resistance alone loses 1.2 / 100 Np = 0.104 dB;
    # 60 dB: beyond the ladder's reach (branches scaled x3)
    with pytest.raises(ch.ChannelError):
        ch.design(target)


def test_cli_errors_exit_nonzero(design, tmp_path):
    bad = tmp_path / "cut.spice"
    bad.write_text(ch.netlist(design, "cmd")[:5000])
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "channel.py"), "--check", str(bad)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "error" in r.stderr
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "channel.py"), "--target-db", "0.01",
                        "--check", str(bad)], capture_output=True, text=True)
    assert r.returncode == 1 and "below" in r.stderr


def test_hand_worked_numbers():
    # 1) A series 10 ohm resistor in a 50 ohm line: ABCD [[1, 10], [0, 1]],
    #    S21 = 2 / (A + B/Z0 + C Z0 + D) = 2 / (1 + 0.2 + 0 + 1) = 0.90909,
    #    loss = -20 log10(0.90909) = 0.8279 dB.
    (a, b), (c, d) = ch.abcd_series(np.array([10.0 + 0j]))
    s21 = 2 / (a + b / 50 + c * 50 + d)
    assert abs(abs(s21[0]) - 0.909091) < 1e-6
    assert abs(-20 * math.log10(abs(s21[0])) - 0.8279) < 1e-4
    # 2) One skin branch, R = 10 ohm parallel L with its corner at 100 MHz
    #    (L = 10 / (2 pi 1e8) = 15.915 nH). At the corner w L = R, so
    #    Z = j w L R / (R + j w L) = R j / (1 + j) = R (1 + j) / 2 = 5 + 5j ohm.
    r, l = np.array([10.0]), np.array([10.0 / (2 * math.pi * 1e8)])
    z = ch.z_loss(np.array([1e8]), r, l)[0]
    assert abs(z - (5 + 5j)) < 1e-9
    # 3) Eq. (4): a symmetric T cell, series Z/2, shunt Y = Z / Z0^2, series Z/2, with
    #    Z = 5 + 5j: Z^2 = 50j, so its image impedance is Z0 sqrt(1 + Z Y / 4)
    #    = Z0 sqrt(1 + 50j / 10000) = Z0 (1 + 0.0025j): Gamma = 0.0025j / 2 = 0.00125 at the
    #    image, and a section of loss |Z| / Z0 = 0.14 reflects at most about twice that.
    zz = np.array([5 + 5j])
    m = ch.cascade(ch.abcd_series(zz / 2), ch.abcd_shunt(zz / 2500), ch.abcd_series(zz / 2))
    (a, b), (c, d) = m
    s11 = (a + b / 50 - c * 50 - d) / (a + b / 50 + c * 50 + d)
    assert abs(s11[0]) < 2e-3


def _run_bench(cwd):
    env = dict(os.environ, SIGNOFF_DIR=str(cwd))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "channel.py")], cwd=cwd,
                          env=env, capture_output=True, text=True)


def test_bench_refuses_missing_channel(tmp_path):
    r = _run_bench(tmp_path)
    assert r.returncode != 0 and "missing" in r.stderr and "loss_db" not in r.stdout


def test_bench_refuses_truncated_channel(tmp_path, design):
    (tmp_path / "board").mkdir()
    (tmp_path / "board" / "chan.spice").write_text(ch.netlist(design, "cmd")[:3000])
    r = _run_bench(tmp_path)
    assert r.returncode != 0 and "truncated" in r.stderr and "loss_db" not in r.stdout


def test_header_names_its_own_target(tmp_path):
    # a ladder made for another target says so, and records the option it was made with
    out = tmp_path / "chan5.spice"
    assert ch.main(["--write", str(out), "--target-db", "5"]) == 0
    head = out.read_text().splitlines()[:8]
    assert any(ln.startswith("* Command:") and ln.endswith("--target-db 5") for ln in head)
    assert any(ln.startswith("* target 5.000 dB") for ln in head)
    assert not any("target 4.000 dB" in ln for ln in head)
