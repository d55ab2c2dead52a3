#!/usr/bin/env python3
"""Delay tables for the rtl bench: rtl/tables/<corner>.json, one a corner.

For each corner this runs the strobe and deskew benches,

    signoff sim signoff/karlrx.toml strobe --corner C
    signoff sim signoff/karlrx.toml deskew --corner C

(each a plain deck, benches/strobe.sp or benches/deskew.sp), reads each run's
per-code lines from its log under build/signoff/
(rise_hi_c00 = 812.3, fall_hi_c00, rise_lo_c00, fall_lo_c00, ... c63 for the
strobe line, c31 for the deskew line: absolute delay in ps from the line's input
crossing to its output crossing, at VDD and at VDD - 90 mV), and writes the table
with the command that made it and the sha256 of every file the delays came from:
the two bench decks, the netlists of strobe_dly and deskew, of every cell they
or the decks instance, and of every project file the decks include. The rtl
bench recomputes those hashes and fails, naming the file, when one differs
(second review, case 3).

    python3 rtl/tables/make_tables.py                 all five corners
    python3 rtl/tables/make_tables.py --corners tt    one corner
    python3 rtl/tables/make_tables.py --parse-only    read the existing logs, run nothing

A missing log, a missing or repeated code, an unparsed value or a failed run
stops it with a non-zero exit; it never writes a partial table.
"""
import argparse
import hashlib
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import tables  # noqa: E402  (the per-code line reader)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CONFIG = "signoff/karlrx.toml"
NCODES = {"strobe": 64, "deskew": 32}
BENCH_DECKS = {"strobe": "benches/strobe.sp", "deskew": "benches/deskew.sp"}
LINE_CELLS = ("strobe_dly", "deskew")
NETLIST = "build/netlists/{}.spice"


def log_path(bench, corner):
    return os.path.join(ROOT, "build", "signoff", "karlrx.sim." + bench, "spec", bench, corner, "run.log")


def parse_log(text, ncodes, where="log"):
    """Per-code delays from a bench log: {"hi": {"rise": [...], "fall": [...]}, "lo": {...}}.
    The one reader of the per-code lines is model/tables.py's parse(), which the
    model and lane benches use too; its TableError is a ValueError."""
    return tables.parse(text, ncodes, where)


def _spice_lines(path):
    """Logical lines of a SPICE file (continuations joined, comments dropped)."""
    lines = []
    with open(path) as f:
        for raw in f:
            s = raw.rstrip("\n")
            if s.lstrip().startswith("*") or not s.strip():
                continue
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
    return lines


def _instanced(path):
    """Subcircuit names instanced (X lines) and project files included by a SPICE file."""
    cells, incs = set(), set()
    for line in _spice_lines(path):
        tok = line.split()
        if not tok:
            continue
        if tok[0][0] in "xX":
            names = [t for t in tok[1:] if "=" not in t]
            if names:
                cells.add(names[-1])
        elif tok[0].lower() in (".include", ".inc") and len(tok) > 1:
            incs.add(tok[1].strip("'\""))
    return cells, incs


def source_files(root=ROOT):
    """Every file the tables' delays come from, relative to the project root."""
    todo = list(BENCH_DECKS.values()) + [NETLIST.format(c) for c in LINE_CELLS]
    seen = set()
    while todo:
        rel = todo.pop()
        if rel in seen:
            continue
        seen.add(rel)
        p = os.path.join(root, rel)
        if not os.path.exists(p):
            continue          # recorded, and reported missing by hashes()
        cells, incs = _instanced(p)
        for c in cells:
            n = NETLIST.format(c)
            if os.path.exists(os.path.join(root, n)):
                todo.append(n)
        for inc in incs:
            if "$" in inc or inc.startswith("/"):
                continue       # the kit's models, from outside the project
            cand = os.path.normpath(os.path.join(os.path.dirname(rel), inc))
            if os.path.exists(os.path.join(root, cand)):
                todo.append(cand)
            elif os.path.exists(os.path.join(root, inc)):
                todo.append(os.path.normpath(inc))
    return sorted(seen)


def sha256(path):
    """sha256 of a source file. xschem writes each subcircuit's schematic and
    symbol paths, absolute, as comments (`** sch_path: /.../cells/x.sch`,
    `** sym_path: ...`); those lines name the folder the tree was netlisted in,
    not the circuit, so they are left out (a clone elsewhere has the same
    netlists)."""
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for line in f:
            if not line.startswith((b"** sch_path:", b"** sym_path:")):
                h.update(line)
    return h.hexdigest()


def hashes(root=ROOT):
    out = {}
    for rel in source_files(root):
        p = os.path.join(root, rel)
        if not os.path.exists(p):
            raise FileNotFoundError("%s is missing (run `make netlists` first)" % rel)
        out[rel] = sha256(p)
    return out


def check_table(table, corner, root=ROOT, check_hashes=True):
    """Reasons a table can't be used (empty when it can)."""
    why = []
    keys = ("generated_by", "corner", "netlists_sha256", "strobe_ps", "deskew_ps") if check_hashes \
        else ("corner", "strobe_ps", "deskew_ps")    # the training call: tables made in the same run
    for k in keys:
        if k not in table:
            why.append("no %r" % k)
    if why:
        return why
    if table["corner"] != corner:
        why.append("made for corner %r" % table["corner"])
    for line, n in (("strobe_ps", 64), ("deskew_ps", 32)):
        for level in ("hi", "lo"):
            for edge in ("rise", "fall"):
                try:
                    row = table[line][level][edge]
                except (KeyError, TypeError):
                    why.append("%s.%s.%s missing" % (line, level, edge))
                    continue
                if len(row) != n or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in row):
                    why.append("%s.%s.%s is not %d numbers" % (line, level, edge, n))
    if check_hashes:
        listed = table["netlists_sha256"]
        try:
            now = hashes(root)
        except FileNotFoundError as e:
            return why + [str(e)]
        for rel in sorted(set(now) | set(listed)):
            if rel not in listed:
                why.append("%s is not in the table (a file the delays now come from)" % rel)
            elif rel not in now:
                why.append("%s is in the table but no longer a source of the delays" % rel)
            elif listed[rel] != now[rel]:
                why.append("%s differs from the file the table was made from (stale table)" % rel)
    return why


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--parse-only", action="store_true", help="read the existing logs, run nothing")
    ap.add_argument("--out-dir", default=os.path.join(ROOT, "rtl", "tables"))
    a = ap.parse_args(argv)
    cmd = "python3 rtl/tables/make_tables.py " + " ".join(sys.argv[1:] if argv is None else argv)
    corners = [c for c in a.corners.split(",") if c]
    for c in corners:
        if c not in CORNERS:
            print("make_tables: unknown corner %r" % c, file=sys.stderr)
            return 2
    for corner in corners:
        table = {"generated_by": cmd.strip(), "corner": corner}
        for bench in ("strobe", "deskew"):
            if not a.parse_only:
                r = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT)
                if r.returncode != 0:
                    print("make_tables: signoff sim %s --corner %s failed (exit %d)" % (bench, corner, r.returncode),
                          file=sys.stderr)
                    return 1
            lp = log_path(bench, corner)
            if not os.path.exists(lp):
                print("make_tables: no log %s" % os.path.relpath(lp, ROOT), file=sys.stderr)
                return 1
            with open(lp, errors="replace") as f:
                text = f.read()
            try:
                table[bench + "_ps"] = parse_log(text, NCODES[bench], os.path.relpath(lp, ROOT))
            except ValueError as e:
                print("make_tables: %s" % e, file=sys.stderr)
                return 1
        try:
            table["netlists_sha256"] = hashes()
        except FileNotFoundError as e:
            print("make_tables: %s" % e, file=sys.stderr)
            return 1
        out = os.path.join(a.out_dir, corner + ".json")
        with open(out + ".tmp", "w") as f:
            json.dump(table, f, indent=1)
            f.write("\n")
        os.replace(out + ".tmp", out)
        print("make_tables: wrote %s" % os.path.relpath(out, ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
