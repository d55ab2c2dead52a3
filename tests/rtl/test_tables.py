"""Tests of the delay-table generator's reader and the rtl bench's table check
(rtl/tables/make_tables.py), on small fake logs and a fake project tree; and of
the behavioural lanes' PRBS7 against the logic's recursion. No simulator here."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
_spec = importlib.util.spec_from_file_location("make_tables", os.path.join(ROOT, "rtl", "tables", "make_tables.py"))
mt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mt)


def fake_log(ncodes, drop=None, extra=""):
    """A bench log as ngspice prints it: summary figures, per-code lines, noise."""
    lines = ["Circuit: * karlrx strobe_dly bench", "step_ps = 2.2e+01", "code 3 rise_ps 12 fall_ps 13"]
    for level, off in (("hi", 0.0), ("lo", 9.0)):
        for c in range(ncodes):
            for edge, de in (("rise", 0.0), ("fall", 3.0)):
                name = "%s_%s_c%02d" % (edge, level, c)
                if name == drop:
                    continue
                lines.append("%s = %.6e" % (name, 500.0 + 20.0 * c + off + de))
    return "\n".join(lines) + "\n" + extra


def test_parse_full_log():
    t = mt.parse_log(fake_log(64), 64)
    assert len(t["hi"]["rise"]) == 64 and len(t["lo"]["fall"]) == 64
    assert t["hi"]["rise"][0] == pytest.approx(500.0)
    assert t["lo"]["fall"][63] == pytest.approx(500.0 + 20 * 63 + 9 + 3)


def test_parse_missing_code_fails():
    with pytest.raises(ValueError, match="no line fall_lo_c17"):
        mt.parse_log(fake_log(32, drop="fall_lo_c17"), 32)


def test_parse_conflicting_repeat_fails():
    with pytest.raises(ValueError, match="twice"):
        mt.parse_log(fake_log(32, extra="rise_hi_c05 = 1.0\n"), 32)


def test_parse_unparsed_value_fails():
    with pytest.raises(ValueError, match="unparsed"):
        mt.parse_log(fake_log(32, extra="rise_hi_c07 = failed\n"), 32)


def test_parse_code_beyond_line_fails():
    with pytest.raises(ValueError, match="beyond"):
        mt.parse_log(fake_log(32, extra="rise_hi_c40 = 1.0\n"), 32)


def fake_tree(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "netlists").mkdir(parents=True)
    (tmp_path / "lane").mkdir()
    (tmp_path / "benches" / "strobe.sp").write_text(
        "* strobe bench\n.include ../lane/clkpath.spice\nXbias iref nbias ndly vdd 0 bias\n"
        "Xdut cki ckib cko ckob s0 s1 s2 s3 s4 s5 ndly vdd 0 strobe_dly\n")
    (tmp_path / "benches" / "deskew.sp").write_text("* deskew bench\nXdut a b c d e f g h i j k l deskew\n")
    (tmp_path / "lane" / "clkpath.spice").write_text("* clock path\n")
    nl = tmp_path / "build" / "netlists"
    nl.joinpath("strobe_dly.spice").write_text(".subckt strobe_dly a b\nx1 a b\n+ n1 sdly_unit W=1\n.ends\n")
    nl.joinpath("sdly_unit.spice").write_text(".subckt sdly_unit a b n\n.ends\n")
    nl.joinpath("deskew.spice").write_text(".subckt deskew a b\nX2 a b dsk_unit\n.ends\n")
    nl.joinpath("dsk_unit.spice").write_text(".subckt dsk_unit a b\n.ends\n")
    nl.joinpath("bias.spice").write_text(".subckt bias a b c\n.ends\n")
    nl.joinpath("latch.spice").write_text(".subckt latch a b\n.ends\n")     # not a source
    return tmp_path


def good_table(root):
    return {"generated_by": "test", "corner": "tt", "netlists_sha256": mt.hashes(str(root)),
            "strobe_ps": mt.parse_log(fake_log(64), 64), "deskew_ps": mt.parse_log(fake_log(32), 32)}


def test_sources_follow_instances_and_includes(tmp_path):
    root = fake_tree(tmp_path)
    files = mt.source_files(str(root))
    assert "build/netlists/sdly_unit.spice" in files          # instanced through a continuation line
    assert "build/netlists/dsk_unit.spice" in files
    assert "build/netlists/bias.spice" in files                # instanced by the bench
    assert "lane/clkpath.spice" in files                       # included by the bench
    assert "build/netlists/latch.spice" not in files


def test_check_table_passes_when_current(tmp_path):
    root = fake_tree(tmp_path)
    assert mt.check_table(good_table(root), "tt", str(root)) == []


def test_check_table_names_the_stale_file(tmp_path):
    root = fake_tree(tmp_path)
    tab = good_table(root)
    (root / "build" / "netlists" / "dsk_unit.spice").write_text(".subckt dsk_unit a b\n* resized\n.ends\n")
    why = mt.check_table(tab, "tt", str(root))
    assert len(why) == 1 and "build/netlists/dsk_unit.spice" in why[0] and "stale" in why[0]


def test_check_table_new_source_file(tmp_path):
    root = fake_tree(tmp_path)
    tab = good_table(root)
    (root / "build" / "netlists" / "deskew.spice").write_text(".subckt deskew a b\nX2 a b dsk_unit\nX3 a b latch\n.ends\n")
    why = mt.check_table(tab, "tt", str(root))
    assert any("latch.spice is not in the table" in w for w in why)


def test_check_table_malformed(tmp_path):
    root = fake_tree(tmp_path)
    tab = good_table(root)
    tab["deskew_ps"]["lo"]["rise"] = tab["deskew_ps"]["lo"]["rise"][:31]
    assert any("deskew_ps.lo.rise" in w for w in mt.check_table(tab, "tt", str(root)))
    del tab["strobe_ps"]
    assert mt.check_table(tab, "tt", str(root)) == ["no 'strobe_ps'"]
    assert mt.check_table(json.loads(json.dumps(good_table(root))), "ss_hot", str(root)) == ["made for corner 'tt'"]


def test_check_table_missing_netlist(tmp_path):
    root = fake_tree(tmp_path)
    tab = good_table(root)
    os.remove(root / "build" / "netlists" / "strobe_dly.spice")
    why = mt.check_table(tab, "tt", str(root))
    assert why and "strobe_dly.spice" in " ".join(why)


def test_lanes_prbs_is_the_logic_recursion():
    import sys
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from lanes import PRBS, PRBS_INT
    assert len(PRBS) == 127 and sum(PRBS) == 64                # a maximal-length sequence
    for n in range(7, 127):
        assert PRBS[n] == PRBS[n - 6] ^ PRBS[n - 7]
    for n in range(0, 127 * 3):
        assert (PRBS_INT >> n) & 1 == PRBS[n % 127]
