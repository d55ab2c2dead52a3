#!/usr/bin/env python3
"""benches/sweep.py: benches `strobe` and `deskew`, the delay lines' code sweeps.

Run by signoff as command benches, once per corner, from the project's root:
    python3 benches/sweep.py strobe      the deck benches/strobe.sp
    python3 benches/sweep.py deskew      the deck benches/deskew.sp
Each deck is a plain ngspice deck; its own comments say what it drives, how,
and what it prints.  It is run with the corner's header and netlist in front of
it (SIGNOFF_HEADER, SIGNOFF_NETLIST), as a deck bench is and as the model and
lane benches take their delay tables from it (benches/lane.py, sweep_deck), in
the run folder SIGNOFF_DIR.  It goes through the store of finished runs
(benches/simstore.py): the model and lane benches at the same corner simulate
the same deck, and it is simulated once for all three.
Prints every "name = number" line of the deck's output, as signoff reads a
deck bench's; exits non-zero when the deck fails (lane.run_ngspice).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import lane  # noqa: E402

DECKS = {"strobe": "benches/strobe.sp", "deskew": "benches/deskew.sp"}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        lane.fail("usage: python3 benches/sweep.py strobe|deskew")
    which = sys.argv[1]
    rundir = os.path.abspath(lane.env("SIGNOFF_DIR"))
    os.makedirs(rundir, exist_ok=True)
    try:
        vdd = float(lane.env("SIGNOFF_VDD"))
        temp = float(lane.env("SIGNOFF_TEMP"))
    except ValueError:
        lane.fail("SIGNOFF_VDD / SIGNOFF_TEMP are not numbers")
    print(f"note: bench {which}, corner {lane.env('SIGNOFF_CORNER')}, VDD {vdd} V, "
          f"{temp} C, run folder {rundir}")
    text = lane.run_ngspice(lane.sweep_deck(DECKS[which], vdd, temp), f"sweep_{which}",
                            rundir, share=True)
    n = 0
    for line in text.splitlines():
        if lane.FIGURE_LINE.match(line):
            print(line.strip())
            n += 1
    if n == 0:
        lane.fail(f"the {which} deck printed no figure (log {rundir}/sweep_{which}.log)")


if __name__ == "__main__":
    main()
