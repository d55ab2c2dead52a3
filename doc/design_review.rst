karlrx design review table
==========================

One row per finding of the design reviews: R1..R12 (*karlrx design review of
the plan*), L1..L10 (its section *Review after the first lane*), D1..D7 (its
section *Review of the corners*), E1..E6 (its section *Review of the free loops*),
and the four cases of the second review of
the plan (found by reading the plan and the specification, nothing
simulated; each case is written out below the table). A row gives the failing
case in a line, its severity, the fix taken (or why there is none), and the
test or run where it stands.

Severity:

- **high**: as found, a row of the specification fails, or passes or is judged
  falsely, at some corner, or training fails;
- **medium**: a project row, an architecture target, an interface between
  blocks or CI's run-time budget is missed, with no row of the specification
  shown at risk;
- **low**: method or readability; no figure is at stake.

Runs are named by their commit. "CI of dad3d4e" is ``.ci/run`` on a clean clone
of commit dad3d4e (every figure equal to the run of a98baed), the run of the
README's and the datasheet's results tables. Block figures marked with another
commit come from ``signoff sim signoff/karlrx.toml BENCH --corner C`` on that
commit. Where a finding is open, the row names its key in the pending list
(``signoff/pending``), which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run; where it stands
   * - R1
     - Plain-CMOS clock delay moves ~2.8 ps/mV per ns at ss_cold; the row allows 0.5 ps/mV.
     - high
     - Current-mode clock path; block budgets: strobe <= 0.15, deskew with the latch pair <= 0.10, clkrx <= 0.2 ps/mV, at every code, both edges.
     - Met at all five corners (CI of dad3d4e): strobe_supply 0.061-0.136, deskew_supply 0.022-0.052, clkrx_supply <= 0.001, supply_sensitivity 0.10-0.23 ps/mV, rising and falling lane-clock edges apart.
   * - R2
     - Clock preamp offset turns into CKL duty error (~28 ps), measured nowhere.
     - high
     - clkduty bench over the whole clock path (own rows clkduty_nominal, clkduty_mismatch <= 9 ps); a duty loop in the strobe line.
     - Partly. Nominal: met at the five corners, 0.3-1.75 ps, every loop free, read after 100 ns (signoff sim on 974705d). Mismatch: worst 15.65 ps, 23 of 30 within 9 ps (make clkduty-mc on e630adb; ``clkduty-mismatch``); the model's duty line takes it (``clkrx-duty-model``).
   * - R3
     - Switched inverter loads spread 2.4-2.9x over corners: deskew step and range fail at slow.
     - high
     - Current-biased cells, thermometer-coded upper bits.
     - Met (CI of dad3d4e): strobe steps <= 27.73 ps, range 1237-1564 ps; deskew steps <= 14.62 ps, range 360.7-400.7 ps; every step positive.
   * - R4
     - Strobe reach < UI + window at ff; deskew sweep narrower than a window: training fails.
     - high
     - Strobe range >= 1.05 ns; joined sweeps; deskew from each lane's window via a step ratio measured in place; saturating codes; retry.
     - Met: rtl bench, host phase over a UI, pair skews within +-150 ps, every corner's tables: 117 cases, 0 failures (CI of dad3d4e).
   * - R5
     - Lane codes came from a Python emulation on nominal tables, not the RTL.
     - high
     - benches/lane.py runs the SystemVerilog training under cocotb on tables simulated in the same run at VDD and VDD - 90 mV; margins early and late apart.
     - Built: the model bench prints the RTL's codes and status; margins 0.274-0.318 UI (CI of dad3d4e). The phase at which they are judged is D7's finding.
   * - R6
     - A code jump squeezes clock edges in flight; div4 drops a count or runts WCK.
     - high
     - RTL code_slew: <= 1 LSB a logic clock, manual codes too.
     - cocotb part built, 0 violations (rtl bench, CI of dad3d4e). Open: the transistor code walk (``code-walk``); edges move up to ~110 ps for 2-5 ns after a code change (``code-change-transient``).
   * - R7
     - No clock: APB stalls, a floating pair chatters into div4, a stuck lane passes PRBS7.
     - high
     - clkdet gates div4 on whole cycles; the checker fails a stuck lane.
     - clkdet rows met at all five corners (CI of dad3d4e); cocotb cases built. Open: the transistor clock path with the pair open (``clock-absent``); full-swing chatter is not rejected (``clkdet-chatter``).
   * - R8
     - Preamp output CM ~0.72 V at ss_cold: the pair in triode, the latch out of range.
     - high
     - lvt mirror loads, a CM loop referenced to ground.
     - Met (CI of dad3d4e): gain 4.08-5.81, bandwidth 1.75-2.57 GHz, output CM 1.038-1.096 V; gain >= 3.59 at the eight crossings (design-time crossed runs, commit 86d2b28).
   * - R9
     - Latch offset left out of the offset plan: ~8 mV sigma against the 20 mV row.
     - high
     - sigma_total <= 5 mV: <= 3.5 mV preamp, <= 3.5 mV latch through the gain.
     - Met on the extracted sampler (CI of 546347f, 30 mismatch samples at tt): worst 8 mV against 20; sigma 2.50 mV total, 2.00 preamp, 1.71 latch through the gain (rows offset_sigma_*). On the schematic sampler (make offset on 42b3a77): worst 8 mV, sigma 2.40 / 1.73 / 1.28 mV.
   * - R10
     - Linear PDA at a limiting preamp overstates the eye; eye_agreement fails.
     - high
     - PDA to the preamp input, then the preamp as a Wiener model per corner and supply level.
     - Met: eye_agreement 2.66-4.96 % (CI of dad3d4e); pytest on a hand-worked limiter case passes.
   * - R11
     - Swing read across the receiver's termination: launch_amplitude fails at low res.
     - high
     - Launched swing is VOD into 100 ohm from a replica of the same host.
     - Met: launch_mvppd 700.0 at all five corners (CI of dad3d4e).
   * - R12
     - LD crossing tested at two corners; delays invert with temperature, a word lands a clock late.
     - high
     - All five corners; LD's delay tracks the deskew cells.
     - Met: word index unchanged over 32 lags spanning the deskew line, all five corners, both supply levels (digital bench, CI of dad3d4e). Open: the c2c's delay taken at its extremes over all corners (``digital-span-per-corner``); see D3.
   * - L1
     - The lane read 1.59 ps/mV at tt and ~3.3 at ss_cold, with bit errors at the slow corners.
     - high
     - Clock differential and current mode from the clock preamp to the latches' clock pair; block budgets as in R1.
     - Met: 0 errors at all five corners, 0.10-0.23 ps/mV (CI of dad3d4e, the strobe line's duty loop held: D1); cmcompare at ss_cold: first-cut cell 1.05 ps/mV per ns at code 0, current-mode stage 0.158 (commit 67d5c0c).
   * - L2
     - A resistor-loaded cell cannot switch the latch's clock pair fully.
     - high
     - The deskew line's last stage gives VSS-referenced levels; the latch clocked from them.
     - Met at the five corners: CKL low <= 0.050 V, high 0.858-1.046 V; latch rows met at three clock-level sets (CI of dad3d4e). Open at the crossings: high level 0.764-1.147 V (crossed runs on 63ecac1; ``crossed-corners``).
   * - L3
     - The deserialiser captures after the latch output has moved (ss_cold, droop).
     - high
     - A set-reset stage holds each decision a whole cycle.
     - Met: 0 word errors over 32 lags, both levels, all five corners; latch_hold >= 684.3 ps (CI of dad3d4e).
   * - L4
     - 20-25 current-mode stages give ~22 ps worst duty over 30 samples against 9.
     - high
     - Duty corrected by loops: the strobe line's (stb_dcc) and each lane's deskew line's (dsk_dcc), both merged.
     - Open: as R2 (``clkduty-mismatch``); the strobe line's loop under mismatch is read on design-time decks only (``strobe-spine-duty``).
   * - L5
     - The joined reach misses host phases at ff_cold; a 1.2 ns lane can take the strobe.
     - high
     - Strobe >= 1.17 ns, strobe + deskew >= 1.5 ns; the strobe set where most lanes lie within deskew reach.
     - Met: strobe range >= 1237 ps, deskew >= 360.7 ps (>= 1.60 ns joined); the 1.2 ns lane flagged alone at all five corners' tables (CI of dad3d4e).
   * - L6
     - CI took 75 minutes on 8 cores; a 2-core machine would run ~3 hours.
     - medium
     - CI <= 180 CPU-minutes, printed with each bench's share.
     - Open: 325.2 CPU-minutes and 2,992 s on 8 cores without the store of finished runs, the drawn sampler and the offset run in (CI of 05608bb; 4,650 s in the CI of 546347f before the model's long decks ran side by side; 144.5 CPU-minutes with the store, CI of f3a54e4), printed with each bench's share (``ci-runtime``). Per-bench caps open (``strobe-bench-cpu``, ``lane-runtime``, ``model-runtime``).
   * - L7
     - clkdet drops EN at tt 1.71 V and Q stops at ss_cold 1.62 V: the droop stops the word clock.
     - high
     - clkdet, div4 and deser working down to VDD - 90 mV at every corner.
     - Met: every digital row at all five corners, both levels; Q after WCK 0.561-1.409 ns (CI of dad3d4e).
   * - L8
     - The latch misses 10 mV in time at ss_hot and resolves nothing down to 20 mV at ss.
     - high
     - Latch sized for ss at the real clock levels.
     - Met: clk-q 299.9-493.4 ps, smallest input <= 5 mV (CI of dad3d4e); eight crossings worst 552.4 ps at ss_cold_rclow (design-time, commit 4b1c0ed).
   * - L9
     - Six cells were schematics written by a program; no designer edits them.
     - low
     - Unit cells drawn by hand with sizing notes and instanced.
     - Done: every leaf cell drawn in xschem, cells/gen removed (commit 1b464fe); read at review.
   * - L10
     - The latch bench's hold figure may echo clk-q (234.948 beside 234.954 ps).
     - medium
     - Hold measured to the next opposite decision, each event checked against its waveform.
     - Closed: 709.8 ps hold beside 431.4 ps clk-q at tt (commit 38fe61e); 701.0 beside 360.6 ps (CI of dad3d4e).
   * - case 1
     - The strobe reach leaves out pair skew: no bit has a whole window in every lane.
     - high
     - A second strobe sweep with every deskew at 31, joined; windows matched by bit.
     - Met: rtl bench with pair skews within +-150 ps closes at all five corners' tables (CI of dad3d4e).
   * - case 2
     - Supply cancellation at one code only leaves a coefficient at the codes training leaves.
     - high
     - Block rows judge ps/mV at the lowest and highest codes, both edges.
     - Block rows met at the lowest and highest codes (R1). The lane row is judged at the trained codes of one host phase (the specification's "codes centred"); the lane at the extreme codes is not run.
   * - case 3
     - Training judged on delay tables older than the circuits.
     - high
     - The rtl bench fails when the tables' sha256 differ from the current netlists and decks.
     - Built: the rtl bench reads the tables current (CI of dad3d4e).
   * - case 4
     - No fine centring after the deskew step ratio: tens of ps off at slow.
     - high
     - Both edges of each lane found again, strobe coarse and deskew fine, the deskew set between them.
     - Built in train_seq (refinement step); training closes at all five corners' tables (CI of dad3d4e).
   * - D1
     - The strobe line's duty loop is held by an ideal source; freed, the duty swings -87..+51 ps in the droop.
     - high
     - Every loop free in every bench, started from its settled state by .ic found in the same bench; control and reference on one rail.
     - Partly built: the strobe line's loop redrawn (every node on VDD, a resistor tail; commit 3c0272d); every loop starts from .ic found in its own run. spinedc: spine duty 0.90-7.71 ps, settling 38.8-59.3 ns (runs H_sdc_C on 3c0272d); deskewdc: CKL duty 0.96-3.07 ps, settling 15.8-40.1 ns (runs dkdc_C on 0b7f57d); the lane with every loop free: 0 errors, CKL duty +1.7..+13.9 ps (CI of d8eae8f). Open: the lane's loops still move within the run (``strobe-loop-lane``). The model's pulse and preamp decks drive the sampler's own clock pins, which the rule allows (*Review of the free loops*, lesser findings).
   * - D2
     - Spine, deskew line and latch clock driver lie outside the only loop; duty -24..+62 ps at 0/0, 237 ps at 63/31.
     - high
     - Duty at the latches' clock pair within 9 ps over 30 samples, loops free; the model's duty line from that row or its last figure.
     - Built: a duty loop in each lane's deskew line (dsk_dcc) sensing the latch clock pair; clkduty with every loop free, read after the loops rest. Open: worst 15.65 ps over 30 samples, 23 within 9 ps (make clkduty-mc on e630adb; ``clkduty-mismatch``); the model's duty line takes it and the margin rows are met with it (CI of ae3fc6b).
   * - D3
     - Word alignment judged on sources that assume the two c2c cells cancel; XLR's own margin not printed.
     - high
     - Judge alignment through the real c2c cells at both levels; print the retiming register's setup and hold.
     - Met: 0 word errors, XLR setup >= 283.4 ps and hold >= 140.0 ps through the real c2c cells over 32 lags, five corners, both levels (rows digital_xlr_setup, digital_xlr_hold; signoff sim on a8667d6 and the CI of d8eae8f). Open: per-corner spans (``digital-span-per-corner``).
   * - D4
     - Training starts ~80 ns after the clock, before the latch clock (0.3 us) and the loop settle.
     - high
     - train_seq waits a start-up hold (>= 1 us after EN, and after every return of the clock).
     - Built: train_seq's hold (HOLD, default 128 logic cycles, 1.28 us) after every release of reset; rtl bench 119 cases, 0 failures. Start-up run (make lane-startup on 46c282e, outside CI): CKL settled by 182.1 ns, the loops by 375.0 ns, before the first count (1372.5 ns after the clock's start in the rtl bench on 8b5d975). Open: the coupling gates still move at 688.8 ns (``latch-clock-startup``).
   * - D5
     - CI took 239.2 CPU-minutes against 180, with more parts to come.
     - medium
     - Per-bench caps (lane <= 8, model <= 3 a corner, ...); a leaner deserialiser.
     - Partly: a leaner deserialiser (172 MOSFETs against 522), the digital bench at 100-121 CPU-s a corner, the 30-sample duty run outside CI, one settling pass in the lane bench; 144.5 CPU-minutes with the store of finished runs (CI of f3a54e4), removed for E5 (commit f6fa01f); 325.2 without it (CI of 05608bb, ``ci-runtime``). Open: ``lane-runtime``, ``model-runtime``, ``strobe-bench-cpu``, ``clkduty-settling``.
   * - D6
     - The specification's four faults do not exist, and the pending list does not name them.
     - medium
     - Each fault a patch applied to a copy, aimed at a short bench, with the part it guards.
     - Built: ``logic_code_slew_two_lsb`` (code_slew moves 2 LSB a clock; caught by rtl_failures, 119 of 119 cases failing on a patched copy of 8b5d975), ``latch_tail_half`` (latch_clk_q), ``preamp_pair_wide`` (margin_late; section Faults below), all three entered; ``sampler_latch_input_net`` (the layout script leaves latch input M82 on DP for DN; caught by the sampler's lvs, signoff/sampler.toml, run on 546347f). Open: ``preamp_pair_wide`` can catch nothing while margin_late fails without it on the extracted sampler (``karlrx:faults:preamp_pair_wide``).
   * - D7
     - The lane samples 22-28 ps later than the model says; the margins are judged at the model's phase.
     - high
     - The model places the sampling instant where the transistors do; margins judged there.
     - Built: the in-place term K (the lane's clock branch in the model's clock deck, read 60 ns after the first edge) and the preamp's large-signal term; own row phase_model_error <= 5 ps. Open: 5.9-14.5 ps at the five corners on the extracted sampler (CI of 546347f; 6.6-16.9 ps in the CI of d8eae8f, 21.9-27.8 ps in the CI of 045358a), four attempts recorded (``karlrx:spec:phase_model_error``); see E2.
   * - E1
     - A held 90 mV supply step is simulated nowhere; after one, the spine-to-CKL delay is still +7.0 ps (tt) and +7.5 ps (ss_hot) off 21 ns later (design-time decks s1_tt, s1_ss_hot on 63ecac1).
     - high
     - The latch clock's phase follows a held step within the supply budget; the model's supply term takes the worst over a held step.
     - Built (b1f3ff3): one clock deck steps the supply down and up and holds each, reading CKL's phase 2-60 ns after each step; the supply term takes the worse of that and the toggle. held_step_phase_ps 10.4 (tt), 17.0 (ss_hot), 1.8 (ss_cold), 16.7 (ff_hot), 7.4 ps (ff_cold) with the extracted sampler (CI of 546347f; 8.3 / 15.5 / 2.1 on b1f3ff3); margin_early 0.2276 UI at ss_hot and margin_late 0.2203-0.2487 UI at four corners, open (``karlrx:spec:margin_early``, ``karlrx:spec:margin_late``; fix E6).
   * - E2
     - The strobe tables are read while the strobe line's duty loop still moves (line duty -21.4..+9.5 ps against 0.90-7.71 ps settled); K is read at strobe code 0 only.
     - high
     - The model's in-place terms come from the line settled at the trained codes.
     - Open: the clock deck at the trained codes; ``karlrx:spec:phase_model_error`` re-read.
   * - E3
     - The latch bench clocks its cell with 60 ps edges and high levels >= 0.85 V; the driver gives 127-170 ps and 0.764 V at ss_cold_rclow; the model's 10 ps aperture is an allocation no bench measures.
     - high
     - The latch judged at the clock the driver gives it; the model's aperture line the measured one.
     - Built (ec99200): the latch bench at 170 ps edges, its rows at interface 3's levels (0.85 V lowest high) and apart at the driver's 0.76 V (latch_*_low); latch_aperture 4.83-11.87 ps, open at ss_hot (11.87); the _low rows open at ss_hot and ss_cold; the model's aperture line from that run (``latch-aperture-model``).
   * - E4
     - The lane reads its timing from 21 ns, while CKL still settles from its start (half periods -133..+129 ps off 625 ps over 20-30 ns at tt, CI of a888ae9).
     - high
     - Timing readings start once the clock has settled; errors still counted over every word.
     - Built (7b32b6f): timing read after every CKL half period holds within 15 ps (from 53.9-86.2 ns; spread 11.1-14.7 ps at the five corners, CI of 546347f), errors over every word; printed as ckl_half_period_spread_ps.
   * - E5
     - A store of finished runs (benches/simstore.py) shared results between benches and a fault's reruns, against the rule that benches share no results, and hid each bench's cost (model 0.2 CPU-minutes in CI).
     - medium
     - Removed: each bench simulates every deck it reads, in its own run folder, every run.
     - Done: the store removed (commit f6fa01f); ``.ci/run`` prints its CPU time with each bench's share: 325.2 CPU-minutes against 180 (CI of 05608bb; lane 94.0, model 65.2, strobe 24.2), open (``ci-runtime``).
   * - E6
     - The latch clock driver (dsk_out): edges 127.2-169.7 ps against 90, 5.78 mW against 1.5; its 60 ns coupling costs the clock deck 60 ns a level and causes E1.
     - high
     - After the specification is built: a driver whose coupling settles within 10 ns, or a DC-coupled one within the deskew line's supply budget.
     - Open, after the specification is built: ``karlrx:spec:deskew_ckl_edge_max``, ``karlrx:spec:deskew_power``, ``ci-runtime``; E1's held step and the clock deck without its 60 ns.

Faults
------

Each fault is a slip a designer could make, kept as a patch under
``tests/faults/`` whose first lines say it is a deliberate test bug. signoff
applies it to a copy of the project, runs ``make netlists`` there and reruns
the named row at every corner; the row must fail there. The entries are
``[[fault]]`` in the part files beside their rows (``latch_tail_half`` in
``signoff/parts/frontend.toml``, ``preamp_pair_wide`` in
``signoff/parts/lane.toml``). The figures below are design-time runs of
``signoff sim signoff/karlrx.toml BENCH --corner C`` on a copy of commit
20b69f1 with the patch applied by ``patch -p1`` (the preamp fault's ss_hot
model run on a copy with the same edit made in the schematic by hand, whose
preamp netlist equals the patched one) and on the same copy without it, or,
where named, the CI of dad3d4e. In the CI of d8eae8f signoff caught
``latch_tail_half`` (latch_clk_q 1000 ps, no decision, at ss_cold; 3 of 5
corners over 575 ps) and ``logic_code_slew_two_lsb`` (rtl_failures 119); the
preamp fault was entered once margin_late was met without it (the duty line at
the recorded 15.65 ps): in the CI of ae3fc6b signoff caught all three, the
preamp fault with margin_late 0.2294 / 0.1763 / 0.2218 / 0.2383 / 0.2460 UI at
tt / ss_hot / ss_cold / ff_hot / ff_cold (0.2942 / 0.2927 / 0.2930 / 0.2798 /
0.2999 without it).

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 22 22

   * - fault
     - slip
     - row caught
     - clean copy
     - patched copy
   * - preamp_pair_wide
     - The preamp's input pairs M1, M2, M5, M6 drawn with W=272 for W=34 (nf=8): 34 um times the eight fingers, as if the symbol's W were one finger's. Eight times the drain capacitance on the outputs.
     - margin_late (and margin_early at ss_hot), model bench
     - margin_early / margin_late (UI): tt 0.3001 / 0.3135, ss_hot 0.274 / 0.301, ss_cold 0.3136 / 0.2895, ff_hot 0.3175 / 0.2891, ff_cold 0.3022 / 0.3099 (ss_hot from the clean copy, the others from the CI of dad3d4e). ss_hot: ISI 37.1 early, 35.2 late ps; preamp bench: gain at 800 MHz 4.53, bandwidth 1.75 GHz
     - margin_early / margin_late (UI): tt 0.2603 / **0.2378**, ss_hot **0.1966** / **0.2045**, ss_cold 0.2503 / **0.2335**, ff_hot 0.2678 / **0.2405**, ff_cold 0.2775 / 0.2571 (bold: missed). ss_hot: ISI 76.7 early, 84.8 late ps; preamp bench: gain 4.49 (preamp_gain still met), bandwidth 0.68 GHz
   * - latch_tail_half
     - The latch's tail M8B drawn with 12 fingers of W=5 for 24: a mirror ratio of 3 for 6 against the diode M8D, half the 300 uA tail.
     - latch_clk_q (and latch_min_input), latch bench
     - clk-q (ps): tt 360.6, ss_cold 493.4 (clean copy); ss_hot 458.4, ff_hot 313.6, ff_cold 299.9 (CI of dad3d4e); smallest input 2-5 mV
     - clk-q (ps): tt **578.3**, ss_hot **646.1**, ss_cold **none** (no decision in the window: the bench prints 1000 ps and 1000 mV), ff_hot 493.1, ff_cold 515.0 (bold: missed); smallest input 20 mV at tt, none at ss_hot

CPU a corner (``/usr/bin/time``, copy of 20b69f1): the model bench 264-277 s
patched (266 s clean at ss_hot); the latch bench 22-24 s, about 2 CPU-minutes
for the fault's five corners in CI. The model bench now takes
about three times as long (its code sweeps and clock deck with the loops free
and rested: 776-786 CPU-s at tt and ss_hot, signoff sim on e0f1b66). In the CI
of f3a54e4 the faults group took 653 s, the preamp fault's reruns reusing the
run's code sweeps through the store of finished runs; with the store removed
(commit f6fa01f, E5) each rerun simulates its own decks: the faults group took
2,823 s in the CI of 546347f, signoff giving each fault two cores, and 999 s in
the CI of 05608bb, the model's three long decks side by side. In those runs
the preamp fault could catch nothing: on the extracted sampler margin_late fails
without it at tt, ss_hot, ss_cold and ff_hot (0.2487 / 0.2203 / 0.2457 / 0.2439
UI; 0.2560 at ff_cold), so signoff lists it as not judgeable and it stays pending
(``karlrx:faults:preamp_pair_wide``) until margin_late is met.

The layout fault, ``sampler_latch_input_net`` in ``signoff/sampler.toml``: the
patch to ``layout/sampler.tcl`` leaves both units of latch input device M82 on
DP for DN, a wire to the wrong net as a mask designer could draw it; the build
redraws the GDS in the copy and the sampler's lvs fails there (signoff run
signoff/sampler.toml on 546347f: faults 1 of 1 passed, lvs of the clean layout
passed).

Tried and not taken, each on the same copy at ss_hot unless named:

- The preamp's tails at half width (W=2 for 4, half the current): gain at 800
  MHz 2.77, bandwidth 1.39 GHz; margin_early 0.268 UI, met. The margins move
  little with the preamp's gain: the offset term grew from 15.1 to 17.0 ps.
- The preamp's tails with one finger (mult=1 for 5, a fifth of the current):
  gain 1.34, bandwidth 1.05 GHz; margin_early 0.2528 UI, met. The preamp
  rows catch this slip; the margin rows do not.
- The preamp's mirror loads at L=3.5 for 0.35: the preamp leaves its working
  region (DC gain 0.76, its Wiener model 81.5 % off the transistor pulse) and
  the margins read -0.13 and -0.11 UI; a broken circuit rather than a
  degraded one, so not taken.
- The termination sized without its poly heads (res_high_po L=3.53 for 2.25,
  136 ohm differential at tt): return_loss 15.95 (tt), 12.45 (ss_hot), 13.68
  (ss_cold), 19.09 (ff_hot), 21.64 dB (ff_cold), met at every corner, with
  the termination at 136 ohm at tt and 162 ohm at ss_hot. return_loss is the
  only row on the termination, and no other bench was run with this slip;
  not taken as a fault.

Second review of the plan: the four cases
-----------------------------------------

The cases of the second review of the plan (found by reading the plan and the
specification, nothing simulated) held when checked against the plan. Each is
given here as it was found, with the rule taken; the table above says where it
stands.

Case 1: the strobe reach leaves out pair skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every deskew at 0 the strobe sweep reaches UI + one window (1.05 ns at
the fast corners). Two lanes 300 ps apart can then show whole windows only for
different bits (the early lane's second window and the late lane's first), so
the earliest whole window of every lane does not exist for one bit, the
step-4 word check fails and no other window is left: training times out for
roughly half of all host phases. Rule for the training logic: sweep the strobe
a second time with every deskew at 31 and join the two sweeps (about 1.38 ns
of reach), and match windows by bit, not by position. The strobe and deskew
benches print the line ranges that this rule needs at every corner.

Case 2: supply cancellation at one code only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A switched-load line's delay grows with its code, and so does its supply
coefficient; cancelling the clock buffer at one code leaves a net coefficient
at the other codes that training can leave (up to 625 ps of strobe and 300 ps
of deskew more). The strobe and deskew benches print ``ps_per_mv`` as the
worst magnitude over the lowest and the highest code, rising and falling
edges apart. The lane row reads the codes of one host phase.

Case 3: training judged on stale delay tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tables committed when the logic is written can disagree with later circuits,
and the rtl rows would then pass on old tables. Rule for the rtl bench: it
fails when the committed tables differ from the current netlists and decks
(each table carries their sha256).

Case 4: no fine centring after the deskew step ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deskew codes computed from strobe-code readings and a measured step ratio can
be off by tens of picoseconds at the slow corners (about 47 ps in the worked
case against the 8 ps budgeted), and an error-free lane still passes step 4.
Rule for the training logic: after step 3, find both edges of each lane again
with the strobe as coarse and the deskew as fine position and correct its
code; judge the margin rows on the worst skewed lane.
