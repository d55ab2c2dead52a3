Second review of the plan: cases that held
==========================================

These are the cases of the second review of the plan (found by reading the
plan and the specification, nothing simulated) that held when checked against
the plan, each in a few lines, with where the project answers it. The first
review's findings R1..R12 and their tests are in the project's review table
(*karlrx review table*, docs folder).

Case 1: the strobe reach leaves out pair skew
---------------------------------------------
Held. With every deskew at 0 the strobe sweep reaches UI + one window
(1.05 ns at the fast corners). Two lanes 300 ps apart can then show whole
windows only for different bits (the early lane's second window and the late
lane's first), so the earliest whole window of every lane does not exist for
one bit, the step-4 word check fails and no other window is left: training
times out for roughly half of all host phases. Rule for the training logic
(not built yet): sweep the strobe a second time with every deskew at 31 and
join the two sweeps (about 1.38 ns of reach), and match windows by bit, not by
position. The strobe and deskew benches print the line ranges that this rule
needs at every corner. Listed in the pending list until the logic closes at
every host phase with +-150 ps of pair skew.

Case 2: supply cancellation at one code only
--------------------------------------------
Held. A switched-load line's delay grows with its code, and so does its supply
coefficient; cancelling the clock buffer at one code leaves a net coefficient
at the other codes that training can leave (up to 625 ps of strobe and 300 ps
of deskew more). The strobe and deskew benches print ``ps_per_mv`` as the worst
magnitude over the lowest and the highest code, rising and falling edges apart.
The lane row still reads the codes of one host phase; judging it at the
extreme codes that training can leave is listed as open.

Case 3: training judged on stale delay tables
---------------------------------------------
Held. Tables committed when the logic is written can disagree with later
circuits, and the rtl rows would then pass on old tables. Rule for the rtl
bench (not built yet): the sign-off run regenerates the per-corner tables
from the current netlists before the rtl bench, or the rtl bench fails when
the committed tables differ from tables simulated in the same run. Listed in
the pending list.

Case 4: no fine centring after the deskew step ratio
----------------------------------------------------
Held. Deskew codes computed from strobe-code readings and a measured step
ratio can be off by tens of picoseconds at the slow corners (about 47 ps in
the worked case against the 8 ps budgeted), and an error-free lane still
passes step 4. Rule for the training logic (not built yet): after step 3, find
both edges of each lane again with the strobe as coarse and the deskew as fine
position and correct its code; judge the margin rows on the worst skewed lane.
Listed in the pending list.
