"""model/aperture.py: the budget's aperture line (architecture, section 4,
"latch aperture and resolution"; section 6; design review E3).

The line is the latch's aperture and resolution at the model's corner C: the
span of data-edge positions about the latch clock's rising crossing inside
which the latch does not capture the bit of the edge's side in time for both
previous decisions (row latch_aperture, the latch bench, at the latch clock
driver's slowest edge and interface 3's lowest high level, 0.85 V, which the
deskew rows hold the driver to at the five corners; the worse of VDD and
VDD - 90 mV). The driver's lower level at a crossing (0.764 V at
ss_cold_rclow) is judged by the latch bench's own rows (latch_*_low), not by
the model, which runs at the five corners. The model bench does not run the latch bench (no bench reads
another's figures), so the line comes from the row's definition and a
recorded run of it:

    APT(C) = the row's limit               while the row is met at C        (1)
    APT(C) = LAST_RUN's figure at C         otherwise

The row holds at every corner and the latch bench measures each corner
apart, so the rule is read at the model's own corner: a corner where the
recorded run is met gives the limit, one where it is unmet gives the
recorded figure, and a corner the record lacks is refused. Where the run
found no aperture (an end of a search gave the wrong decision: the latch
gave no decision in time), the record holds the bench's failure marker,
1000 ps, and the line takes it as it stands: the margins then fail there,
as they must, while the bench's other figures are still printed. LAST_RUN,
below, is the one place that names the last recorded run of the row, with
its figures and the conditions it ran under. A new recorded run replaces
LAST_RUN as a whole; nothing else in the model changes. The line enters each
side of the budget once, whole: an edge inside the span may be taken for
either bit, so the span is lost to the side the edge comes from.
"""
import math
import os
import tomllib

# The last recorded run of the latch_aperture row: the latch bench at the five corners.
LAST_RUN = {
    "run": ("signoff sim signoff/karlrx.toml latch --corner C, C = tt, ss_hot, ss_cold, "
            "ff_hot, ff_cold, on commit ec99200"),
    # latch.aperture_ps per corner, ps (the worse of VDD and VDD - 90 mV)
    "by_corner_ps": {"tt": 7.91, "ss_hot": 11.87, "ss_cold": 4.83, "ff_hot": 7.47,
                     "ff_cold": 5.71},
    "conditions": ("latch clock 0.10/0.85 V (interface 3's lowest high level under its highest "
                   "low level) with 170 ps 20-80 % edges, input CM 1.05 V, data edge -400 to "
                   "+400 mV at 2 mV/ps, bounds to 0.44 ps, VDD and VDD - 90 mV"),
}

ROW = "latch_aperture"
ROW_FILE = "signoff/parts/frontend.toml"


class ApertureError(ValueError):
    """An aperture record or row definition that cannot give the line."""


def row_limit_ps(root, row=ROW, path=ROW_FILE):
    """The row's `max` (ps) from its definition; a missing file, row or limit,
    or a unit other than ps, is refused."""
    full = os.path.join(root, path)
    try:
        with open(full, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ApertureError(f"{path}: {e}")
    rows = [s for s in cfg.get("spec", []) if s.get("name") == row]
    if len(rows) != 1:
        raise ApertureError(f"{path}: {len(rows)} rows named {row}")
    r = rows[0]
    if r.get("unit") != "ps" or not isinstance(r.get("max"), (int, float)):
        raise ApertureError(f"{path}: row {row} has no limit in ps")
    return float(r["max"])


def line(limit_ps, corner, last_run=None):
    """Eq. (1): (the aperture line in seconds at `corner`, its source as a sentence)."""
    rec = LAST_RUN if last_run is None else last_run
    for k in ("run", "by_corner_ps", "conditions"):
        if k not in rec:
            raise ApertureError(f"aperture record without {k!r}")
    if not isinstance(limit_ps, (int, float)) or not math.isfinite(limit_ps) or limit_ps <= 0:
        raise ApertureError(f"aperture row limit {limit_ps} ps")
    by = rec["by_corner_ps"]
    if not isinstance(by, dict) or corner not in by:
        raise ApertureError(f"aperture record has no figure at {corner} ({rec['run']})")
    w = by[corner]
    if not isinstance(w, (int, float)) or isinstance(w, bool) or not math.isfinite(w) or w < 0:
        raise ApertureError(f"aperture record unreadable at {corner}: {w!r}")
    if w <= limit_ps:
        return limit_ps * 1e-12, (f"the {ROW} row's limit ({limit_ps:g} ps): the row is met at "
                                  f"{corner} in {rec['run']} ({w:g} ps)")
    return w * 1e-12, (f"the last recorded run of the {ROW} row at {corner}, unmet "
                       f"({rec['run']}: {w:g} ps; {rec['conditions']}), not the row's "
                       f"limit ({limit_ps:g} ps)")
