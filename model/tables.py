"""model/tables.py: the per-code delay printout of the strobe and deskew
benches, read into the delay-table structure of the data interface.

Each bench prints one line per code, edge and supply level:

    rise_hi_c00 = 812.3      input rising crossing -> output rising, at VDD, ps
    fall_lo_c31 = 1190.4     falling, at VDD - 90 mV

and the table is  T[level][edge][code]  in ps, level in (hi, lo), edge in
(rise, fall), codes 0 .. n-1, every one present exactly once, finite and
positive. Anything else is refused (TableError).
"""
import re

import numpy as np

LINE = re.compile(r"^\s*(rise|fall)_(hi|lo)_c(\d+)\s*=\s*(\S+)\s*$", re.M)


class TableError(ValueError):
    """A code-sweep printout that does not give a whole table."""


def parse(text, ncodes, name):
    seen = {}
    for m in LINE.finditer(text):
        edge, lvl, code, val = m.group(1), m.group(2), int(m.group(3)), m.group(4)
        try:
            v = float(val)
        except ValueError:
            raise TableError(f"{name}: unparsed value in {m.group(0).strip()!r}")
        key = (lvl, edge, code)
        if key in seen and seen[key] != v:
            raise TableError(f"{name}: {edge}_{lvl}_c{code:02d} printed twice with "
                             f"different values")
        seen[key] = v
    tab = {}
    for lvl in ("hi", "lo"):
        tab[lvl] = {}
        for edge in ("rise", "fall"):
            row = []
            for c in range(ncodes):
                if (lvl, edge, c) not in seen:
                    raise TableError(f"{name}: no line {edge}_{lvl}_c{c:02d}")
                row.append(seen[(lvl, edge, c)])
            a = np.array(row)
            if not np.all(np.isfinite(a)) or np.any(a <= 0):
                raise TableError(f"{name}: {edge} at {lvl}: non-finite or non-positive delay")
            tab[lvl][edge] = row
    extra = [k for k in seen if k[2] >= ncodes]
    if extra:
        raise TableError(f"{name}: codes beyond {ncodes - 1} printed: {sorted(extra)[:3]}")
    return tab


def max_step(tab, code=None):
    """Largest step between adjacent codes (ps), over both levels and edges;
    with `code`, only the steps into and out of that code."""
    out = 0.0
    for lvl in tab.values():
        for row in lvl.values():
            d = np.abs(np.diff(row))
            if code is not None:
                d = d[max(0, code - 1):code + 1]
            out = max(out, float(d.max()))
    return out
