#!/usr/bin/env python3
"""benches/table.py: the results table of README.md and doc/datasheet.md,
written from one signoff run (`make table`).

Reads RUN/spec/values.csv (row, where, value, unit, netlist; a row with a
statistic over mismatch samples has it there as "CORNER, sigma of N samples"),
RUN/report.json (the verdict and each row's status) and the sample folders of
mismatch rows, of a finished `signoff run`, and writes a
table of every row at every corner between the markers
<!-- results: begin --> and <!-- results: end --> of each file named. The table
is generated: edit this script, not the table. A missing or unreadable run is an
error, never an empty table.

    python3 benches/table.py build/signoff/karlrx "signoff run signoff/karlrx.toml, 2026-12-20" README.md doc/datasheet.md
"""
import csv
import glob
import json
import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def die(msg):
    print(f"table.py: {msg}", file=sys.stderr)
    sys.exit(1)


def limits(paths):
    """name -> {figure, min, max, unit, corners, stretch} of every [[spec]] table of the configuration
    and of the limits file it includes (read as plain TOML text)."""
    out, cur = {}, None
    for f in paths:
        if not os.path.isfile(f):
            die(f"missing {f}")
        for line in open(f):
            line = line.strip()
            if line.startswith("["):
                if cur and "name" in cur:
                    out[cur["name"]] = cur
                cur = {} if line == "[[spec]]" else None
                continue
            m = re.match(r'^(name|figure|min|max|unit|corners|stretch|samples|statistic)\s*=\s*(.+)$', line)
            if m and cur is not None:
                cur[m.group(1)] = m.group(2).strip().strip('"')
        if cur and "name" in cur:
            out[cur["name"]] = cur
        cur = None
    return out


def from_logs(run, figure, corner):
    """A figure's value as its bench printed it ("name = number") in the run's
    folder of that bench and corner, for rows that gave no value at some other
    corner (signoff then records none for the row)."""
    bench, name = figure.split(".", 1)
    return read_figure(os.path.join(run, "spec", bench, corner), name)


def read_figure(d, name):
    for log in ("command.log", "post.log", "run.log"):
        f = os.path.join(d, log)
        if os.path.isfile(f):
            for line in open(f, errors="replace"):
                m = re.match(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", line)
                if m:
                    try:
                        return float(m.group(1))
                    except ValueError:
                        die(f"{f}: unparsed line {line.strip()!r}")
    return None


def from_samples(run, figure, corner, n):
    """A mismatch row's figures from its n sample folders (CORNER_sample_K):
    the values found and how many samples printed none."""
    bench, name = figure.split(".", 1)
    vals, void = [], 0
    for k in range(1, n + 1):
        d = os.path.join(run, "spec", bench, f"{corner}_sample_{k}")
        if not os.path.isdir(d):
            die(f"missing {d}: the row asks {n} samples")
        v = read_figure(d, name)
        # a sample whose simulator reported an error gave no value (signoff
        # counts it so), even where the bench printed a figure before it
        failed = any(line.startswith("Error") for log in ("run.log", "command.log")
                     if os.path.isfile(os.path.join(d, log))
                     for line in open(os.path.join(d, log), errors="replace"))
        if v is None or failed:
            void += 1
        else:
            vals.append(v)
    return vals, void


def main():
    if len(sys.argv) < 4:
        die("usage: table.py RUN_FOLDER 'how the run was made' FILE...")
    run, how, files = sys.argv[1], sys.argv[2], sys.argv[3:]
    vals = os.path.join(run, "spec", "values.csv")
    rep = os.path.join(run, "report.json")
    for f in (vals, rep):
        if not os.path.isfile(f):
            die(f"missing {f}: run `signoff run signoff/karlrx.toml` first")
    report = json.load(open(rep))
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    # the project's own rows live in the parts' files that signoff/karlrx.toml includes
    lim = limits(["signoff/karlrx.limits.toml", "signoff/karlrx.toml"]
                 + sorted(glob.glob("signoff/parts/*.toml")))
    table = {}
    stats = {}   # row -> corner -> (statistic, value) as signoff computed it over the samples
    units = {}
    with open(vals) as f:
        rd = csv.DictReader(f)
        for r in rd:
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                die(f"{vals}: unparsed value {r!r}")
            # "tt", "tt sample 3", ..., or "tt, sigma of 30 samples" (a row's statistic)
            m = re.match(r"^(\w+), (\S+) of \d+ samples$", r["where"])
            if m:
                stats.setdefault(r["row"], {})[m.group(1)] = (m.group(2), v)
            else:
                where = r["where"].split()[0]
                table.setdefault(r["row"], {}).setdefault(where, []).append(v)
            units[r["row"]] = r["unit"]
    if not table:
        die(f"{vals} holds no figure")
    lines = [BEGIN,
             f"Generated by `benches/table.py` from the run: {how}; verdict: "
             f"{report.get('verdict', '?')}. Each cell is the value at that corner; for a "
             "row with a mismatch run it is the row's statistic over the samples as signoff "
             "computed it (sigma, named in the cell), or, where every sample must hold, the "
             "worst sample; a blank cell is "
             "no figure (the bench gave none there, or the row is judged at fewer "
             "corners). Values of rows that gave no value at some corner are read "
             "from the bench's own log at each corner; status is signoff's, per row.", "",
             "| row | limit | unit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in lim.items():
        fig, lo, hi = row.get("figure"), row.get("min"), row.get("max")
        only = re.findall(r'"?([a-z_]+)"?', row.get("corners", "").strip("[]"))
        lt = " to ".join(x for x in (lo and f"≥ {lo}", hi and f"≤ {hi}") if x)
        cells = []
        for c in CORNERS:
            v = table.get(name, {}).get(c)
            note = ""
            if only and c not in only:
                w = None
            elif row.get("samples") and fig and os.path.isdir(os.path.join(
                    run, "spec", fig.split(".")[0], f"{c}_sample_1")):
                # a mismatch row: its statistic where it has one, else the worst of
                # its sample folders (every sample must hold); voids counted
                sv, void = from_samples(run, fig, c, int(row["samples"]))
                note = f" ({void} of {row['samples']} samples void)" if void else ""
                if row.get("statistic"):
                    st_v = stats.get(name, {}).get(c)
                    if st_v is None:
                        die(f"{vals}: row {name} has statistic {row['statistic']} but no such value at {c}")
                    if st_v[0] != row["statistic"]:
                        die(f"{vals}: row {name} at {c} holds a {st_v[0]}, its row asks {row['statistic']}")
                    w = st_v[1]
                    note = f" ({st_v[0]})" + note
                else:
                    w = (max(sv) if hi and not lo else min(sv)) if sv else None
            elif v:
                w = max(v) if hi and not lo else min(v)
            else:
                w = from_logs(run, fig, c) if fig else None
            cells.append(("" if w is None else f"{w:.4g}") + note)
        unit = units.get(name) or row.get("unit", "")
        it = items.get(name, {})
        st = it.get("status", "stretch: printed, gates nothing" if row.get("stretch") == "true" else "not judged")
        if it.get("pending"):
            st += " (pending)"
        lines.append(f"| {name} | {lt} | {unit} | "
                     + " | ".join(cells) + f" | {st} |")
    lines.append(END)
    block = "\n".join(lines)
    for f in files:
        if not os.path.isfile(f):
            die(f"missing {f}")
        s = open(f).read()
        if BEGIN not in s or END not in s:
            die(f"{f} has no {BEGIN} ... {END} markers")
        a, b = s.index(BEGIN), s.index(END) + len(END)
        open(f, "w").write(s[:a] + block + s[b:])
        print(f"table.py: wrote the results table of {f}")


if __name__ == "__main__":
    main()
