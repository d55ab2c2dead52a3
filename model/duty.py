"""model/duty.py: the budget's duty line (architecture, section 4, "CKL duty
error"; design review D2).

The line is the lane clock's duty error from mismatch: the high time of the
latches' clock pair less half a period, whole clock path, worst of the
clkduty_mismatch row's 30 samples at codes 0/0 and 63/31. The model bench does
not run that mismatch run (no bench reads another's figures, and it does not fit the
model's time), so the line comes from the row's definition and a recorded run:

    DUTY = the row's limit                      while the row is met       (1)
    DUTY = worst |duty error| of LAST_RUN       otherwise

where LAST_RUN, below, is the one place that names the last recorded run of
the row, with its figures and the conditions it ran under. A new recorded run
of the row replaces LAST_RUN as a whole (run, met, worst figures, conditions);
nothing else in the model changes. The line enters each side of the budget
once (a falling edge displaced by DUTY against the rising one takes DUTY from
the side it moves toward, and training centres on neither edge alone).
"""
import math
import os
import tomllib

# The last recorded run of the clkduty_mismatch row (signoff/clkduty_mc.toml, run outside CI
# by `make clkduty-mc`, which writes every sample into doc/clkduty_mc.md).
LAST_RUN = {
    "run": "make clkduty-mc on commit e630adb (doc/clkduty_mc.md)",
    "met": False,
    # worst magnitude over the samples that gave a value, ps
    "worst_ps": 15.65,            # at codes 63/31, sample 16 (-12.35..+15.65 ps)
    "worst_codes00_ps": 14.9,     # at codes 0/0, sample 16 (-13.4..+14.9 ps)
    "conditions": ("30 of 30 samples at tt, every loop free (the strobe line's and "
                   "the deskew line's duty loops, the latch clock driver's coupling), "
                   "read after a free run of 300 ns from a start at the operating "
                   "point's balance, when the loops rest"),
}

ROW = "clkduty_mismatch"
ROW_FILE = "signoff/clkduty_mc.toml"


class DutyError(ValueError):
    """A duty record or row definition that cannot give the line."""


def row_limit_ps(root, row=ROW, path=ROW_FILE):
    """The row's `max` (ps) from its definition; a missing file, row or limit,
    or a unit other than ps, is refused."""
    full = os.path.join(root, path)
    try:
        with open(full, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DutyError(f"{path}: {e}")
    rows = [s for s in cfg.get("spec", []) if s.get("name") == row]
    if len(rows) != 1:
        raise DutyError(f"{path}: {len(rows)} rows named {row}")
    r = rows[0]
    if r.get("unit") != "ps" or not isinstance(r.get("max"), (int, float)):
        raise DutyError(f"{path}: row {row} has no limit in ps")
    return float(r["max"])


def line(limit_ps, last_run=None):
    """Eq. (1): (the duty line in seconds, its source as a sentence)."""
    rec = LAST_RUN if last_run is None else last_run
    for k in ("run", "met", "worst_ps", "conditions"):
        if k not in rec:
            raise DutyError(f"duty record without {k!r}")
    w = rec["worst_ps"]
    if not isinstance(rec["met"], bool) or not isinstance(w, (int, float)) \
            or not math.isfinite(w) or w < 0:
        raise DutyError(f"duty record unreadable: {rec}")
    if not math.isfinite(limit_ps) or limit_ps <= 0:
        raise DutyError(f"duty row limit {limit_ps} ps")
    if rec["met"] and w > limit_ps:
        raise DutyError(f"duty record says met, but its worst {w} ps is over the "
                        f"row's {limit_ps} ps")
    if rec["met"]:
        return limit_ps * 1e-12, (f"the {ROW} row's limit ({limit_ps:g} ps): the row is "
                                  f"met in {rec['run']}")
    return w * 1e-12, (f"the worst of the last recorded run of the {ROW} row, unmet "
                       f"({rec['run']}: {w:g} ps; {rec['conditions']}), not the row's "
                       f"limit ({limit_ps:g} ps)")
