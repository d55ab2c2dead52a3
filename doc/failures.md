# karlrx design failures

Each design failure met while building the first-cut lane: what failed, its cause, its fix (or that it is open), and the run that showed it. Runs called design-time, probe or iteration decks were decks outside the tree made while sizing; the others are the project's benches, named with their corner.

## Design failures: channel, pads, termination, return-loss bench

- **An impossible loss target was accepted.** `pytest tests/test_channel.py`
  (case `test_impossible_target_refused[60.0]`) failed: `model/channel.py`
  fitted a 60 dB channel without complaint. Cause: the skin and dielectric
  coefficients scale with the target, so the scale search always found a
  solution, although eight lumped cells carrying that much loss each no longer
  keep the ladder at 50 ohm (eq. 4 of the model). Fix: the generator now
  refuses any target for which the ladder alone, connectors out, reflects more
  than -30 dB anywhere to 2 GHz (R_dc alone gives -38.5 dB; the limit falls at
  about 11 dB with 8 cells); the test passes.
- **Pad part did not fit its user.** `board/pad.spice` was first written as a
  one-pin `.subckt pad A VSS`; `benches/lane.py` instantiates it once per pair
  (`Xpdh hdp hdn pad`), which would have put 200 fF across the pair instead of
  200 fF from each pin to ground. Found by reading the lane bench. Fix: the pad
  is a pair part, `.subckt pad P N`, 200 fF from each pin to node 0, and
  `benches/rl.sp` uses it so (rl at tt unchanged: 31.77 dB, `signoff sim
  signoff/karlrx.toml rl --corner tt`).

## Design failures: preamp, ckbuf, clkrx

Runs named "design-time" were decks under /tmp, outside the tree, made while
sizing; the others are `signoff sim signoff/karlrx.toml BENCH --corner C`.

- **Output CM followed VDD (preamp).** Mirror loads with a 1.25-1.5 mirror ratio
  pushing current into resistors to a VDD divider gave an output CM of 0.88 to
  1.16 V (design-time, tt / ss_cold 1.62 V / ff_hot 1.89 V). Cause: at L = 0.35
  the lvt pfet's output conductance (~50 uS) makes the mirror's excess current
  track VDD - Vsg, the same thing that put the plain mirror at 0.72 V (R8). Fix:
  a small CMFB: sense resistors, an lvt pair comparing the sensed CM with NBIAS,
  a pfet injecting into the load resistors' common node; CM 1.04-1.08 V at every
  corner (bench preamp, all five corners).
- **Mirror pole too low (preamp).** A W=20 lvt pfet mirror at 100 uA put the
  mirror pole near 1.3 GHz: 1.33 GHz bandwidth at tt (design-time). Fix: smaller
  mirror at higher current density (W=20 at 250 uA).
- **res_xhigh_po in the CM sense divider (preamp).** `preamp --corner ff_cold`:
  "singular matrix: check node x1.xrb3.t1" in the DC sweep, gain_dc = 0.12 and
  limit_mv = 394 from a garbage solution. Cause: the model's voltage-dependent
  body resistance. Fix: res_high_po units (W=0.35 L=19.1) for all six.
- **Offset larger than estimated (preamp).** A W=16 L=0.25 pair gave 3.05 mV
  input-referred sigma (design-time, 30 mismatch samples, tt), not the ~2.1 mV
  an AVt of 5 mV.um predicts: the kit's lvt mismatch is nearer 8 mV.um. Fix:
  W=24 L=0.35 pair, 2.22 mV (same run, same seeds).
- **Bandwidth with the real latch (preamp).** With cells/latch.sch in place of the
  10 fF-a-side estimate: bw_ghz = 1.445 at ss_hot (`preamp --corner ss_hot`,
  RL 1.5 kohm). Fix: RL 1.1 kohm, tails 500 uA: 1.65 GHz, gain 3.53.
- **Bench printed a sentinel as a figure (preamp bench).** A control vector went
  out of scope when the plot changed; gain_800m = 1e9 was printed (tt, first
  version). Fix: worst values kept in control variables; any sentinel left stops
  the deck with an error before a figure is printed.
- **Duty error of inverter buffers at a 1.05 V input CM (ckbuf).** Plain
  inverters with regular pfets: 35-80 ps duty error (design-time, tt); with lvt
  pull-ups and a cross-coupled pair: -17 ps at tt, -49 ps at ss_cold and
  1.24 ps/mV (`clkrx`, all corners). Causes: the pull-ups' gates at 1.05 V leave
  them starved at 1.62 V; and the foot loop held the stage-1 output CM near 1.0 V,
  0.05-0.27 V above the stage-2 trip. Fix: lvt followers shift the pull-up gates
  down ~0.5 V; the foot is driven through a replica of the stage-2 inverter, so
  the stage-1 output CM sits at the stage-2 trip: |duty| <= 6.3 ps and
  <= 0.19 ps/mV at every corner (`clkrx`, all five).
- **Replica loop without its filter (ckbuf).** XB carried ~90 mV of 800 MHz
  ripple and the ss_hot duty error jumped between -77 and +34 ps (design-time).
  Cause: the MOS filter capacitor was wired by its drain, not its gate. Fix: gate
  on XB, 50 kohm averaging resistors (pole ~50 MHz, loop gain ~10).
- **Crossing vectors not computed (clkrx bench).** `<` inside `let` was read as a
  redirection; the deck stopped with "no delay measured" (tt). Fix: `lt`/`ge`.

## latch: design failures

- **Converter outputs stuck mid-rail** (first cut, iteration deck of the latch alone, tt, CM 1.05 V).
  What failed: the current-source inverters' outputs rose to only ~1.45 V and took ~500 ps, so clk-q
  was ~500 ps. Cause: pfet_01v8 (W=2, L=0.15) gates saw a latch low level of 0.95 V, i.e. 0.85 V of
  Vsg, ~25 uA; the 0.85 V swing (200 uA x ~4 kohm) was too small for the kit's pfet threshold.
  Fix: 300 uA tail and ~4.2 kohm res_high_po loads (1.25 V swing), pfet_01v8_lvt (L=0.35, the
  smallest length the kit bins) in the converters.
- **Mirror node held the previous decision** (iteration deck, ss_cold, 1.71 V, CM 0.95 V). What
  failed: the converter output for the new decision fought its mirror sink for ~120 ps. Cause: the
  mirror diode (M812/M822) charged during the track phase by a large opposite input only discharges
  through itself, sub-threshold, and the x3 mirror kept sinking. Fix: M815/M825 ground the mirror
  nodes while CK is low.
- **Parameter check stop in the kit model** (iteration deck, ff_hot and tt). What failed: ngspice
  stopped at BSIM4 parameter checking for nfet_01v8 W=6 nf=2 (ff_hot) and W=6 nf=3 (tt); nfet_01v8_lvt
  W=6 nf=4 L=0.3 stopped at ss_cold. Cause: those bins of the kit's continuous model give negative
  Pclm/u0 at those corners. Fix: sizes that check at all five corners (W=5 nf=2, lvt W=8 nf=4 L=0.25).
- **Clock-to-output over 250 ps at the slow corners** (benches/latch.sp, ss_hot and ss_cold, see
  the datasheet figures). What failed: the contract's 250 ps. Cause: the iteration deck had no
  junction areas (ad/as = 0); with the schematic's junction areas the latch nodes carry ~30 % more
  capacitance, and at ss_hot the track gain drops to ~3 while a 400 mV opposite bit 290 ps before the
  edge leaves a residual of the same order as 10 mV x gain. Not fixed yet: open in signoff/pending
  (latch_clk_q) with the best figure.

## Delay lines and bias: design failures

Each entry: what failed, its cause, its fix, and the run that showed it. "Probe" runs are
short decks (codes 0 and full scale, at VDD and VDD - 90 mV) built from the bench's circuit;
"sweep" runs are benches/strobe.sp or benches/deskew.sp run directly with ngspice at the
corner named.

- **Slow ramps drove the next stage (first cut).** A chain of nfet-limited inverters, each
  slow node driving the next limited stage directly, gave 35-40 ps steps, 659 ps at code 0,
  and stopped toggling from code 15-20 (sweep, deskew, tt). Cause: a slowly falling node
  turns the next stage's pull-up on gradually, so the even nodes never reached the rail and
  the pulses shrank stage by stage. Fix: restore every slow node with inverters before the
  next current-limited stage.
- **Weak pfet current sources.** Inverters limited on both sides (an nfet mirror of NDLY
  below, a pfet mirror above) stopped toggling at deskew code 31 (probe, deskew, tt), with
  852 ps at code 0 at 50 uA. Cause: pfet_01v8 needs |Vov| of about 0.5 V at these currents,
  so the pull-up dropped out of saturation before the node reached the next trip point.
  Fix: no pfet-limited edges at all (next entry).
- **Mismatched rising and falling cells.** Alternating nfet-limited cells (slow fall) and
  pfet-limited cells (slow rise) lost the clock at strobe code 63 (probe, strobe, ff_hot).
  Cause: for the same 12 units the pfet-limited rise took 166 ps and the nfet-limited fall
  310 ps, so the high pulse shrank about 140 ps a pair of cells. Fix: nfet-limited cells
  only, each followed by two restoring inverters (three inversions a cell), so successive
  cells slow alternate edges and both edges see identical cells.
- **Too much load on one node.** Strobe lines with 4 pairs of cells (16 units a node) lost
  the clock at code 63 at ss_cold and at ff_hot (probe). Cause: about 450 ps a slow node
  leaves too short a pulse for the restoring inverter. Fix: 6 pairs (11 units or fewer a
  node).
- **Carry steps of 1.4 LSB.** With each thermometer segment on one pair of cells and the
  binary bits on others, the strobe's steps at codes 8, 16 and 24 were 24-27 ps against
  18-19 ps elsewhere (sweep, strobe, tt, stopped at code 29). Cause: a node's delay grows
  faster than linearly with its load (a slower ramp also slows the restoring inverter), so
  8 units on one node weigh more than 7 spread over three. Fix: every group's units are
  spread round-robin over all pairs; the full tt sweep then gave steps of 17.5-22.5 ps
  (sweep, strobe, tt).
- **NDLY from a resistor.** Adding a res_high_po current from VDD to the NDLY diode made the
  supply coefficient worse (deskew code 0 at ss_cold: +0.65 to +0.75 ps/mV, probe);
  subtracting a mirrored resistor current helped the coefficient at tt but widened the
  corner spread (deskew range at ff_hot 499 to 555 ps, probe). Cause: the line's own
  current-limited part already slows less at droop; the resistor only moves the balance
  between that part and the inverters, and its current moves with corner. Not kept: NDLY is
  the plain 1:1 mirror of IREF.
- **MIM units to cancel the MOS-capacitor spread.** A cap_mim_m3_1 of 0.5-0.7 um a side in
  each unit spread ±30 % with the cap corners (the kit's edge term dominates at that size):
  deskew range 645 ps at ff_hot, and the ss_cold code-31 delay slipped by a clock period
  (probe). Not kept.
- **Bench bug, min_step_ps.** The first deskew sweep at tt printed min_step_ps = 1: the
  running minimum started at 1 and no step was smaller. Fixed: running minimum and maximum
  start at 1e9 and -1e9; the per-code lines of that run showed the true minimum, 11.0 ps.
- **Unmet: supply coefficient.** Every line slows at droop: deskew +0.46 ps/mV at code 0 at
  tt and +0.87 at ss_cold (sweeps, deskew), strobe +1.13 ps/mV at code 0 at tt (sweep,
  strobe, tt), against 0.2 ps/mV for the whole clock-minus-data budget. Cause: the
  current-limited falls scale with the swing (VDD - trip) at a fixed current, so they speed
  up slightly at droop (about -0.6 ps/mV per ns), but the restoring inverters and fast
  resets (two thirds of the code-0 delay) slow down at droop like any inverter. Open.
- **Unmet: corner spread runs backwards.** At fixed current the hot and fast corners are
  the slowest per unit (deskew range 495 ps at ff_hot, 331 ps at ss_cold; sweeps, deskew). Cause:
  the gate capacitance of the unit capacitors is larger at ff (thinner oxide) and the
  current is the same at every corner. The ratio of about 1.5 makes deskew steps of
  10-16 ps together with a range of at least 330 ps out of reach: the sweeps give 9.8 ps
  (smallest step, ss_cold) and 16.8 ps (largest step, ff_hot). Open.
- **Bias mirror at the edge of saturation.** The IREF pin sat at 0.19 V at tt and 0.04 V
  at ss_cold (sweeps, deskew, operating point): the pfet_01v8 W=8 L=1 diode needed Vsg of
  1.61 V for 100 uA, so the NBIAS and NDLY mirror outputs (0.9-1.0 V below VDD) were barely
  saturated at VDD and in triode after the droop, adding to the lines' supply coefficient.
  Fix: MPR/MPN/MPD W=40 L=1 nf=8 (Vsg 1.27 V at tt). The strobe and deskew sweeps named
  above ran with the W=8 mirror; see each figure's run for which bias it used.
- **Bench lost the clock's first edge.** At ss_hot the strobe sweep failed at codes 59-63
  (sweep, strobe, ss_hot): with a delay above about 3.2 ns the line drops its first edge at
  start-up, so "the third output edge" is one period late or past the end of the run. A
  waveform at code 63 showed the line working (delay 3.20 ns). Fix: code 0 is
  still measured by counting edges; every later code takes the first output edge after
  the third input edge plus the previous code's delay less 0.6 ns. The corrected bench ran
  the deskew at tt and ss_cold; the strobe sweeps named above used the old one.

## Design failures: digital cells (clkdet, div4, deser) and their bench

- **Bench clocks stuck high.** Run: benches/digital.sp, tt, first cut. CKS read 1.8 V from t = 0: a
  B-source written `V = {vdd-vdrop} * (...)` was taken by ngspice as the brace expression alone.
  Fix: the supply factor is parenthesised, `V = ({vdd-vdrop}) * (...)`.
- **"Timestep too small" at the clock's first edge.** Run: benches/digital.sp, tt. Two causes: the data
  sources were B-sources with floor() steps (discontinuities that are no breakpoints), and TRRANDOM's
  50 ps grid put a breakpoint one rounding error away from the PULSE breakpoint at t0. Fix: the bits
  come from PWL sources with 30 ps ramps, the valid window from a PULSE, combined by a continuous XOR;
  the bits change 250 ps before the lane-clock edge and TRRANDOM starts 1.234 ps late, so no two
  breakpoints nearly coincide.
- **clkdet output Schmitt far too wide.** Run: clkdet alone (800 MHz, stop held low), tt. Thresholds
  1.44 V rising / 0.41 V falling (feedback devices as wide as the stack): EN after 14 cycles, EN fall
  16 ns. Fix: stack 2.0/4.0 um against minimum feedback devices: 1.0-1.2 V / 0.5-0.85 V over corners.
- **clkdet EN fall at ss_cold at the limit.** Run: clkdet alone, ss_cold. The falling threshold drops to
  0.47-0.51 V and the xhigh_po leak is highest cold: EN fell 19.6 ns after the clock stopped (limit 20).
  Fix: leak 0.35 x 16 -> 0.35 x 12 um (tau ~9 ns) and Cp 50 -> 72 fF to keep the equilibrium well above
  the rising threshold: 15 ns at ss_cold.
- **clkdet slow to fall with the clock stopped high.** Run: benches/digital.sp, tt. With CK held high
  the transfer switch stayed on, so the leak also had to drain Cp: EN fell 13.1 ns after the stop
  against 8.6 ns held low (est. > 20 ns at ss_cold). Fix: charge is transferred only during a pulse of
  ~0.2-0.4 ns after each rising edge (5-inverter delay and a NAND); Cp is isolated in both stopped
  states: 15.0 ns held high, 15.3 ns held low at ss_cold (clkdet alone).
- **Bench too slow, and `.if` breaks the kit.** Run: benches/digital.sp, tt: 411 s for 60 ns with three
  bad-input clkdet instances beside the 643-device slice. Splitting them off with `.if (chat == 0)`
  made the kit's parameter files fail ("Undefined parameter crdlm4"), so the bad-input test is one
  clkdet whose input is floating, then noisy, then runts in time windows, and the two dsk = 0.5 ns
  runs stop after the first clock segment.
- **Word one cycle late at ss_cold with the lane clock undelayed.** Run: benches/digital.sp, ss_cold,
  dsk = 0 (VDD and VDD - 90 mV): every word shifted by one lane-clock cycle (Q changed 1.64-1.68 ns
  after WCK rose), 11 of 20 words wrong; dsk = 0.5 ns was right. Cause: LD (launched on the CK falling
  edge, 0.46 ns clock-to-output at ss_cold into the 150 fF spine) rose only 103-166 ps before the CKL
  rising edge that retimes it, less than the retiming flop's setup time there. Fix: LD is decoded one
  cycle earlier (state 01) and the lane retimes it on a locally delayed CKL rising edge (two
  inverters, which slow down with LD's own delay at slow corners) into LDR1, then on the next CKL
  rising edge into LDR2, which selects the load: the load select keeps its timing, and LD's sampling
  edge sits nearer the middle of its window.
- **First word of each start not loaded.** Run: benches/digital.sp, ss_cold, dsk = 0: with LD decoded
  from state 01 and the counter reset to 00, the first WCK period came before any LD, so the first
  word after EN rose (and after a restart) was the stale one. Fix: B is set, not cleared, while ENS
  is low, so the counter waits in state 01 and the first LD precedes the first WCK rise.
- **Still one cycle late at ss_cold in the droop.** Run: benches/digital.sp, ss_cold, VDD - 90 mV,
  dsk = 0: LD rose 102 ps (at the pin) before CKL rose; a two-inverter delay on the LD sampling clock
  was not enough, 5 of 5 words late (at 1.71 V and at dsk = 0.5 ns all right). Fix: four inverters.
- **Words not reloaded with the real lane-clock delay.** Run: whole-transistor lane probe, tt, deskew
  code 16 (build/signoff/karlrx.sim.lane/spec/lane/tt/probe.raw, not committed): CKL lagged CKS by
  0.99 ns; LD was high from c(m-1) - 0.15 ns to c(m-1) + 1.0 ns, and LDR1 sampled it at about
  c(m-1) + 1.11 ns, after it fell, so two identical words came in a row. Cause: LD was launched on
  CK's falling edge, and the digital bench only tried lane clocks 0 and 0.5 ns behind CKS, while the
  deskew line's code-0 delay (0.55-0.85 ns over the corners) puts every lane clock 0.5-1.3 ns behind
  CKS (design review R12). Fix: the LD flop in div4 captures the state-01 decode on CK's rising edge,
  like the counter, so LD is high from c(m-1) to c(m) plus its clock-to-output; the bench now runs the
  lane clock 0.55 and 1.3 ns behind CKS. benches/digital.sp after the fix: no word error in the
  runs at the corner's VDD (tt 11, ss_cold 9, ff_hot 11 words; ff_hot also at VDD - 90 mV, 22 words); LD
  rose 296 ps (ff_hot), 355 ps (tt) and 455 ps (ss_cold) after CKS rose, and fell 273-398 ps after the
  pin's CKL edge at dsk = 1.3 ns. Still open: Q changes 1.69-1.80 ns after WCK rises at dsk = 1.3 ns (0.94-1.05 ns
  at 0.55 ns) against the 1.5 ns of the architecture (section 3): the holding register loads on the CK
  falling edge after the lane clock's c(m) edge, so Q follows the lane-clock delay one for one.
- **VDD - 90 mV run broken at tt and ss_cold** (benches/digital.sp run 2, dsk = 0.55 ns, after the LD
  change; run in /tmp, not committed): at tt clkdet drew 3.3-3.9 mW from 3 ns on (0.26 mW in run 0) and EN
  fell at 27.9 ns with CKS running; at ss_cold Q[7:0] never changed (Q0-Q5 low, Q6, Q7 high). ff_hot's run
  2 was right. Run 2 alone (its own deck, no alterparam/reset) gave the same at both corners, so it is no
  artefact of the bench's run sequence; run 3 (dsk = 1.3 ns, VDD - 90 mV) also lost EN at tt, and was
  right at ss_cold (4 words). clkdet's netlist is the same as before the LD change. Cause: not found
  (internal nodes not saved). Fix: open.

## Lane integration: design failures

- **Behavioural lane deck stalled at 82 ns** (stand-in run, tt, before any
  transistor block). The stand-in delay lines were built from ideal
  transmission lines of 13-640 ps, one per code bit; their breakpoints drove the
  time step to femtoseconds and the run crawled (3 min for 82 ns, then stuck).
  Fix: stand-in delay stages as slew-limited ramps with a comparator (no short
  ideal lines); the lane's own decks keep ideal lines only inside the channel.
- **Code choice took a whole UI more delay than needed** (stand-in run, tt, real
  channel): choosing the (strobe, deskew) pair by residual alone picked strobe 59
  (1.09 ns) where strobe 29 gave the same centring. A UI more of clock delay
  only swaps even and odd bits but doubles the delay that drifts with the supply.
  Fix: among pairs within 3 ps of the best residual, fewest whole UI first.
- **The lane deck costs far more than 1 CPU-s per bit** (lane deck, tt, with
  preamp, latch, ckbuf, bias and deskew in transistors, the rest stand-ins):
  about 10.6 CPU-s per ns of transient (2.6 Newton iterations per 5 ps step,
  51 ms a step) plus ~2 min of set-up and DC operating point, i.e. ~6.6 CPU-s
  per bit. Cause: eight transistor deskew lines (196 devices each, the lane's
  own and the seven on the spine) are most of the devices. Letting the time
  step grow (max step 20 ps instead of 5 ps) made it slower: 775 steps but
  9.5 iterations each and 54 rejected (10 ns probe deck, same corner). Fix:
  not yet; cheaper code finding (coarse-then-fine strobe table, nine deskew
  codes, a 32-bit probe) and 328 bits in the lane deck; the whole-transistor
  deck is estimated at ~18 CPU-s per ns (~1 h at tt).
- **Words not loaded: LD retimed on its own edges** (whole-transistor probe
  deck, tt, strobe 0, deskew 16, 40 bits; build/behav/run12, not committed).
  LD leaves div4 0.42 ns after CKS falls, i.e. 1.05 ns after CKS rises; the
  transistor deskew line delays CKS by ~0.70-1.14 ns over codes 0-31 (875 ps
  at 12, 987 ps at 20, tt), so CKL's rising edges fall on LD's transitions:
  the second LD pulse (21.16-22.32 ns) had no CKL rising edge inside it
  (21.128, 22.366 ns) and the holding register kept the old word. Cause: the
  contract placed LD from CKS falling assuming a short deskew delay; the span
  of lane-clock edges (deskew 0-31) now covers LD's edges. Fix: not in this
  block; LD's launch must sit half a CKS period from the middle of the deskew
  span (e.g. from CKS rising through a delay tracking the deskew cells, R12),
  or the deskew code-0 delay must shrink. Left to the lane's integration (LD is
  launched on the strobed clock's rising edge from commit 6fa783c).
- **Clock path moves ~1.4-1.6 ps/mV with the droop** (same probe deck): the
  90 mV step at a WCK edge shifted CKS edges by ~128 ps and CKL edges by
  ~145 ps over the next two cycles (row limit 0.5 ps/mV, budget 0.2). Cause:
  ~3 ns of clock path (strobe_dly 1.8 ns at code 0, deskew ~0.9 ns) whose
  cells are not yet supply-compensated. Fix: not in this block; left to the
  delay lines (next section, supply sensitivity, attempt 1 of 3).

## Design failures: integration of the first cut (CI run of commit 6fa783c)

- **Whole-transistor lane too slow for CI** (probe deck, tt, 27 ns: 755 s; a
  5 ns cut of it: 158 s, i.e. ~30 CPU-s per ns). Cause: the seven other lanes
  on the spine were whole deskew lines (1,800 devices that never reach the
  lane under test), the default solver and a 5 ps step ceiling. Fix: the spine
  carries each other lane's deskew input stage only (the part the spine sees),
  KLU and a 10 ps step ceiling: the same probe then ran 20.75 ns in 131 s
  (~6.5 CPU-s per ns) in the CI run of commit 6fa783c (`.ci/run`, 2026-12-20),
  and the whole lane (183 ns) in 21 minutes a corner.
- **Supply sensitivity not measurable at the slow corners** (lane bench, ss_hot
  and ss_cold, CI run of commit 6fa783c): "only 0 CKL rising edges for the
  supply sensitivity". Cause: the bench used only edges whose whole on-chip
  path saw one supply level; the clock path is 3.5-4 ns against a droop that
  changes level every 5 ns (each WCK rising edge), so at ss no rising edge
  qualified. Fix: each edge's
  delay is fitted against the mean supply over its on-chip flight (least
  squares, rising and falling apart, data likewise). Re-read from the same
  run's waveforms with the new analysis (ngspice not rerun): tt 1.58 ps/mV
  (the old method gave 1.59), ss_hot 2.98, ss_cold 3.27.
- **Too few bits at ss_cold** (same re-read): 248 bits checked against 254,
  the first word arriving at 27.8 ns. Fix: 300 bits in the lane deck.
- **Supply sensitivity, attempt 1 of 3** (row supply_sensitivity, lane bench,
  tt, CI run of commit 6fa783c): 1.59 ps/mV against 0.5, the clock path
  moving 130-145 ps over the 90 mV droop while the data path moves 2 ps.
  Cause: about 3 ns of clock path (clkrx 0.2 ns, strobe_dly 1.8 ns at code 0,
  deskew 0.9 ns) whose cells slow at droop (design failures of the delay
  lines). Not fixed in this first cut: the strobe line's code-0 delay must
  shrink and its cells be made supply-neutral.

## Design failures: the current-mode clock path (strobe line, spine, c2c, clock receiver)

Runs named design-time were decks outside the tree made while sizing; the others are `signoff sim signoff/karlrx.toml BENCH --corner C`.


- **First-cut CMOS delay cell slowed at droop (L1).** What failed: the lane's clock path moved 1.59 ps/mV at tt and ~3.3
  at ss_cold. Measured per cell (cmcompare bench, ss_cold, `signoff sim signoff/karlrx.toml cmcompare --corner ss_cold`, commit 67d5c0c): the first-cut current-limited CMOS cell
  (three cells) 1.05 ps/mV per ns of delay at code 0 and 0.42 at full load (0.378 and 0.253 ps/mV over 359 and 604 ps);
  the current-mode stage (four stages of the new line) 0.158 per ns at code 0 and 0.0015 at code 63 (0.024 and 0.0008 ps/mV
  over 151 and 516 ps). Cause: a CMOS cell's delay is
  its inverters' and the current-limited slope's, and both follow VDD; a current-limited fall can cancel its inverters
  at one load only. Fix: the clock stays differential current mode from the clock preamp to the latches' clock pair; a
  stage's delay is R x C and its swing is an NDLY tail times R, neither set by VDD.
- **Switched unit with a pfet series switch (attempt 1 of the unit).** Design-time run, four stages at tt: the delay
  fell 10 ps over a 90 mV droop per two units (~ -3.5 ps/mV at full code). Cause: the switch's on-resistance follows VDD
  (Vsg = the output level) and is comparable to the 9.5 kohm load. Fix: the unit is a gate capacitor whose channel is
  switched through its source/drain (stb_unit).
- **res_xhigh_po loads.** Design-time run at ff_hot: the operating point settled on a false solution (an output node at
  105 V) through xhigh_po's voltage-dependent body; its body also moves -0.25 %/K (slow/fast RC spread near 2x). Fix:
  res_high_po (+0.05 %/K) with MOS unit capacitors (tox +3.7 % at ss where R is +14 %): RC spread ~1.3.
- **Spine swing out of interface 2.** Design-time deck (build/proto/edge.sp), commit 3353aaf: 0.292 V at ff_hot and
  0.466 V at ss_cold against 0.30-0.45 V. Cause: the driver's tail (33 x W=3 L=1) mirrored the W=4 L=0.5 NDLY diode with a
  ratio that moves with corner and temperature, on top of the resistor's spread. Fix: tails of the diode's own length
  (15 x W=4 L=0.5, pre-driver 4 x W=3.6 L=0.5): 0.301-0.425 V (commit b99d595).
- **nfet_01v8_lvt with 2 um fingers.** ngspice stops at ff_hot (model bin with negative Pclm) for W=4 nf=2. Fix: nf=1.
- **Binary units beside the pre-driver.** Strobe bench at tt (first version): steps of 12 ps (code 5 -> 6) and 31-33 ps
  at the thermometer carries. Cause: a unit on the last stage, loaded by the pre-driver's wider pair, added ~25 % less
  delay. Fix: binary units on stages 1-2, a bare stage 17 before the pre-driver.
- **Code change kicked the line (attempt 2 of the unit drive).** Strobe bench, first version: with plain CMOS gates on
  the enables, a thermometer carry filled 8 channels and emptied 7 in ~0.1 ns; the stage outputs' common mode jumped to
  2.07 V (tt), the next edges moved by up to 110 ps for ~2 ns, and at ss_hot one spine edge was lost (code 39 -> 40,
  "edges out of their window"). Cause: the channel charge (~5.5 fC a unit a side) flows through the stage loads.
  Fix: current-limited enable drivers in stb_dec (NDLY/PDLY mirrors sized to the units, ramps of 2-4 ns), which also
  spread a carry over several edges; the bench measures 4.2 ns after each change and pairs edges by window, not count.
  Residue: pending `code-change-transient`.
- **Floating-channel unit (attempt 3 of the unit).** Gates on A/B, channels joined by an nfet switch (no channel charge
  moved at a code change, 0.06 ps/mV at code 0, ss_hot): the floating channel clamps on its junction and the off unit
  weighed ~0.35 Cox; code 0 rose from 712 to 1095 ps (tt) and the step fell ~12 %, losing the fast corners' range. Dropped.
- **Self-biased complementary c2c (attempt 1).** clkrx bench at tt: no output at the spine's levels (CM 1.6 V at 1.8 V):
  the pfet pair was off, the self-bias node fell to 0 V and turned the nfet tail off too. Fix: two input stages with
  their own tails (NDLY, and PB made from it), bias pin NDLY.
- **Supply sensitivity at code 0 (strobe; the row is met, this records its margin).** The worst
  ps/mV is at code 0 at every corner (0.1307 ps/mV at ss_hot against 0.15, strobe bench, commit b99d595): off units deplete the substrate under their
  gates by the output level, which droops with VDD (+1.9 % of their delay over 90 mV); bare stages +1 %; tail
  channel-length modulation ~3 ps of the 12 (design-time runs, ss_hot). lvt units halved the off unit's share.


## Design failures: the current-mode deskew line and its latch clock driver


- Deskew, latch clock edges (interface 3, 20-80 % within 40-90 ps). Cause: the resistor-loaded
  pre-driver drives the pfet pair's gate (about 75 fF with its Miller part) through the coupling
  capacitor; the line's last stage (150-240 ps edges at code 31) leaves it little to restore.
  Attempt 1 (run a1, commit 368f060: pre-driver W=6, 1.2 kohm, 560 uA, pair W=36): 111-164 ps.
  Attempt 2 (design run at tt: pre-driver W=10, 0.9 kohm, 780 uA): 119-142 ps, no better (the
  input edge limits). Attempt 3 (design runs at tt and ff_hot: a faster 2.2 kohm / 230 uA stage in
  place of XBUF): 87-131 ps at tt, but the largest step rose to 17.7-18.5 ps at ff_hot (that stage's
  Miller load on the last switched stage differs from the line's), not taken. Run a3 (wider pair and
  pre-driver for the low level): 86-192 ps. Attempt 4 (run a4, commit ea8de16): a faster input
  stage (1.8 kohm, 230 uA) after XBUF, so the last switched stage keeps its load: 63-142 ps
  (slowest edge 109 ps at tt, 142 ps at ff_hot) for 0.4 mW more; taken. Meeting 90 ps would need
  roughly another 1 mA in the pre-driver; the row stays pending.
- Deskew, latch clock low level at ff_hot (L2, <= 0.10 V). Cause: with the pair's gate mean set by
  I x R (VB) and a 0.46 V gate swing, the off pfet (lowest |VT| at ff_hot) passed about 0.35 mA.
  Attempt 1 (run a1): 0.239 V. Attempt 2 (design runs at ff_hot): VB hung from the common source
  through a replica pfet and pair W=48: 0.222 V; wider pre-driver (W=12, 1.36 kohm): 0.194 V, with
  both: 0.152 V. Attempt 3: cross-coupled nfet holds W=8 on the outputs: 0.067 V (design run),
  0.070 V in run a3, 0.060 V in run a4. Met.
- Deskew, latch clock high level window 0.85-1.05 V (L2, interface 3). Cause: high = tail current
  x res_high_po; the kit's res corner (+-13.8 %) and temperature coefficient (+0.05 %/K) spread a
  fixed current times that resistor by about +-17 % (the tail current's own corner variation
  takes some of it back: about +-11 % measured), against a +-10 % window, and it moved 45-50 mV over the 90 mV droop
  (the tail's mirror saw the droop on its output only). Attempt 1 (run a1): 0.813 V (ff_hot) to
  1.049 V (ss_cold); ff_hot's low end was also the leakage above. Attempt 2 (run a2: the design of
  commit 95658f9 with ROP L=0.92, before centring; out folders build/signoff/a2_C): mirror
  reference held at the pair's drain voltage (MPR), VB hung from the common source, cross-coupled
  holds: droop shift
  25-35 mV; 0.872 (ff_hot) to 1.088 V (ss_cold). Attempt 3 (design runs: cascode on the bias
  sink MND): no change in the droop shift (37 mV), not taken. Run a3 (ROP L=0.86, centred):
  0.854 (ff_hot) to 1.070 V (ss_cold): misses 1.05 by 7 mV (ss_hot) and 20 mV (ss_cold).
  Attempt 4 (design runs at ss_cold and ff_hot): VB back to I x R with W=16 holds: the droop
  shift falls to 12 mV at ss_cold (1.041-1.053 V; hung from S, the common source floats up to
  the tail's triode edge), but ff_hot's high level drops to 0.833 V (the off pfet's leak comes out
  of the on side's current): the ratio of extremes, 1.26, still exceeds the window's 1.235; not
  taken. Run a4 (sharper gate edges, less leak at ff_hot): 0.856 (ff_cold) to 1.063 V (ss_cold),
  misses 1.05 by 8 mV (ss_hot) and 13 mV (ss_cold). A level
  held by a loop to a reference with less spread than poly (the bias cell has none today) is the
  way out; pending.
- Deskew power (architecture 1.5 mW at tt). Cause: interface 3's 0.95 V swing into about 65 fF
  with 40-90 ps edges needs about 1.3 mA in a resistor-loaded driver at 1.62 V (a pfet pair on a
  tail; no lower-current stage was found that works at 1.62 V in this kit: a CMOS driver on a
  1 V regulated rail was tried in a design run and its first inverter sat in weak inversion
  at tt; at ss_cold, with higher thresholds, it would be weaker still (not simulated)). Run a1: 5.19 mW at tt; run a2: 5.29; run a3: 5.29.
  Run a4 (with the faster input stage): 5.70 mW. Pending.


## Design failures: latch and digital cells at the corners


- **clkdet lost EN and drew 3.4 mW at tt 1.71 V (first lane, open until now).** Run: design-time op of
  clkdet and of the old digital deck, tt 1.71 V: v(vint) = -536 V, 2.14 mA. Cause: a false DC root of the
  res_xhigh_po leak (the kit model's body resistance turns negative above ~87 V) on a node held only by
  capacitors and off switches. Fix: res_high_po 0.35 x 88 um (linear model).
- **Q stopped at ss_cold 1.62 V (first lane, open until now).** Run: design-time copy of the old digital
  deck, ss_cold, VDD - 90 mV, lane clock 0.55 ns: LD rose at the deser pin with the lane clock's edge
  (16.300 vs 16.324 ns); the four-inverter sample came inside LD's setup; LDR1 never rose. Cause: LD's
  edge inside the span of lane-clock edges (R12). Fix: the deser's LD sampling delay set against LD's
  clock-to-output over the whole assumed span (LD launch edge section).
- **Latch tail starved at the new clock levels.** Run: design-time, ss_hot 1.62 V, CK 0.10/0.85 V,
  CM 0.95 V: tail node 0.07 V, 174 uW instead of 316, no decision. Cause: the tail at the NBIAS diode's
  density needs ~0.4 V of drain (NBIAS 0.96 V at ss_hot). Fix: local low-density bias (M8R-M8D).
- **Set-reset stage could not flip.** Run: design-time, ss_hot: SA and SB both low for ~1 ns. Cause:
  keepers 0.42/0.5 um too weak to charge the output inverters' gates. Fix: the pull-up of each side
  gated by its own set input (no fight), then direct pull-ups from X1/X2 (below).
- **Set-reset second side late.** Run: design-time, ss_hot 1.71 V: the second side rose ~150 ps after
  the first fell (clk-q 752 ps). Fix: direct pull-ups SA <- !X2, SB <- !X1.
- **Output changed in the track phase.** Run: design-time, ss_hot 1.71 V: with wider converter pfets
  (W=3) the 0.84 um mirror-grounding switch could not hold the mirror gate low (R2 at 0.6-0.9 V), X2 fell
  in the track phase and the set stage lost its decision 580 ps after CK fell. Fix: the converters'
  pull-downs opened by lvt devices gated by CK (M816/M826); grounding switches 2 um.
- **Attempt: split tails with the clock switches below the current sources.** Run: design-time, tt:
  the input pair kept conducting ~300 ps into CK high and the latch did not regenerate. Cause: the
  low-density current source's ~0.5 pF of gate-source capacitance held its switched source node.
  Reverted.
- **Attempt: input pair always on, cross pair switched.** Run: design-time, tt: a 400 mV opposite bit
  arriving in CK high overrode the cross pair (I2/I1 = 3) and the converters saw ~0.5 V of swing. Reverted.
- **Attempt: tail steered to a dump in the track phase, small always-on input tail.** Run: design-time:
  ss_hot 610 ps (from 697) but tt 493 ps (from 428) and no decision at ss_cold with CK at 0.85 V. Reverted.
- **Latch misses its rows at ss with CK high at 0.85 V (open).** Run: signoff sim latch, ss_hot 582.4 ps
  and 20 mV, ss_cold 788.7 ps and no input resolved in the window, both only at the 0.10/0.85 V levels
  (0.05/0.95 and 0.0/1.05 V meet every row at every corner). Cause: the lvt clock pair's threshold is
  ~0.7 V at ss_cold (design-time I-V), so a 0.85 V clock leaves ~0.07 V for the tail and the converters
  slow. Attempts recorded above; the remaining fix is on the clock level (deskew line) or a different
  latch topology.
- **Deserialiser: complementary clocks from one chain.** Run: design-time digital deck, tt: CKDB taken a
  stage before CKD closed the holding register's master ~150 ps before CKD rose; the odd bits were taken
  before their shift. Fix: two balanced chains (CK -> CKD, CKB -> CKDB).
- **Deserialiser: LD sampled too early.** Run: design-time, tt: with delta 0.19 and 0.23 ns XLR missed
  LD's edges at the shortest lane-clock lag (LD's edge off the 150 fF spine takes ~0.2 ns). Fix: local
  four-inverter LD buffer and delta ~0.46 ns.
- **Deserialiser: holding register raced the odd register.** Run: design-time, tt: at delta 0.34 ns the
  holding register took XO0 before its shift (Q7 wrong). Fix attempt 1: delta 0.46 ns (met at tt VDD,
  31 of 32 delays); attempt 2, holding register on the lane clock itself taking the odd register before
  its shift: worse at tt 1.71 V (XO0/XH7 setup under the bench's 150 ps contract), reverted.
- **Capture margin of the latch contract.** Run: design-time digital deck, tt: with QE/QO valid only
  60 ps past the capture edge, XO0 took the complement. Fix: the contract gives the capture 150 ps of
  setup and of hold (latch rows re-derived: clk-q <= 575 ps, valid until CK fall + 550 ps).
- **Deserialiser, attempt 3: delta 0.55 ns, XI eight inverters, WCK chain 11.** Run: signoff sim digital,
  tt/ss_hot/ss_cold/ff_hot (commit 32bdc33): tt 2 of 64 words wrong (0.25 ns lag only, both levels),
  ff_hot none, ss_hot and ss_cold all. Cause at ss: the capture flops XE0/XO0 need more than the
  contract's 150 ps of setup (design-time ss_cold run with 325 ps: words right from a 0.347 ns lag).
  Open: a faster input flop, or a contract that trades the latch's hold surplus (690-870 ps after CK
  fall against 550) for setup by capturing later.


## Design failures: the SystemVerilog logic and its bench


- Logic bench run time, attempt 1. The first cocotb training took 15.6 CPU-s
  (2.2 ms a word clock; 117 cases would have taken ~30 CPU-minutes). Cause: in
  Icarus the checker's popcount written as a looping function and the 127-step
  sequence-position search, evaluated every cycle in eight lanes, dominated;
  Python drove one trigger a word clock. Fix: $countones, the checker written
  with vector XORs, positions computed once a setting from a snapshot, the
  lanes given two bytes a logic clock through a bench wrapper (tests/rtl/
  tb_karlrx.sv): 2.6 CPU-s a training, 6.0 CPU-minutes for the bench.
- train_seq's first synthesis gave 86,000 generic cells. Cause: the window
  tables as two-dimensional unpacked arrays (lane x slot) read by lane and slot:
  Yosys built 128-word read multiplexers for every lane and every field. Fix:
  one recorder a lane (win_rec) with packed per-lane storage and one shared
  read port (52,000 cells for the whole logic), then per-entry writes and edge
  flags derived from the stored codes (34,600); still large (see above).
- Yosys's ABC ran for more than 10 CPU-minutes on train_seq (stopped) after the
  word-agreement count was rewritten with a 4-bit counter or a shared pairwise
  table; with the count as a plain integer it finishes in 48 s for the whole
  logic. Cause not found; the integer form was kept.
- Icarus 13 refuses variable indices on more than one packed dimension
  ("Array index expressions must be constant here"); packed [lane][slot]
  tables and [lane][bit] byte fields were rewritten as per-lane modules,
  unpacked arrays and part-selects.


## Design failures: the margin model and the lane bench


Runs named here: "harness" = `signoff sim signoff/karlrx.toml <bench>
--corner <c>` in a copy of the tree outside the repository, today's cells,
with linear stand-in delay tables (today's strobe and deskew benches print no
per-code lines) and a stub trainer or the logic's rtl/train.py; run A =
benches/lane.py of commit aa41368 (stub), B = 0400346 (stub), C = cf5acab
and D = 6fad844 (the logic's training), all bench lane at tt.

- **Pulse deck left the host at +1.** Run: benches/lane.py lane, tt (harness
  copy, commit 0400346's first version): the pulse reader refused the record,
  "unsettled: the record ends 0.00 ns after the main cursor". Cause: the PWL
  writer returns to idle only on a following bit, and the pattern was [1].
  Fix: pattern [1, 0]; the reader's refusal is what caught it.
- **Preamp characterised at 2.4 V input CM.** Same run, next try: preamp DC
  gain 0.04 and "worst-case eye closed (best opening -24.9 mV)". Cause: the
  input CM was taken as the sum of the two pins, not their mean. Fix: halved;
  gain 4.52 at tt.
- **Small-signal step corrupted by the latch load at VDD - 90 mV.** Run:
  benches/lane.py model, tt (harness): the 4 mV step overshot to 25.5 mV
  against 8.8 mV settled at VDD - 90 mV only; the Wiener model missed the
  transistor pulse by 41.2 % of its swing and put the data 35 ps early. Cause:
  the DC operating point of the step deck left the regenerating latch of the
  load balanced (input -2 mV); the step tipped it and its regeneration kicked
  back into the preamp. Fix: the deck holds the input at -0.3 V, ramps to
  -2 mV, then steps at 2.5 ns, so the latch starts resolved: error 7.9 %.
- **Eye agreement read 33 % from mismatched instants.** Run B (lane, tt,
  harness): eye_height_error_pct 33.4 (lane 688.9 mV, model 1034.8 mV).
  Cause: the lane's eye was read at each CKL edge's own instant, which moves
  about 60 ps with the droop (CKL -1.0 to -1.4 ps/mV), the model's at the
  mean phase. Fix: both at the same fixed phases after the mean data crossing,
  every bit after start-up; the same waveforms gave 3-10 %; run A: 5.63 %. The
  eye at the CKL edges' own instants is printed apart (682.8 mV in run A).
- **Clock duty and arrival read in the channel's start-up wander** (two
  attempts). Runs: model, tt (harness). Attempt 1: the clock receiver's duty
  error read -32.2 ps in a window opening 1.4 ns after the clock reached the
  pads, -26.6 ps from 2.9 ns on; the window was moved later (runs A, C used
  it). Then at ss_hot the bench stopped ("period 1237.7 ps"): a 30 ns probe
  deck showed the high time at the pads themselves still drifting 567 -> 618
  ps and the arrival 25 ps over 30 ns at tt and ss_hot: the host clock
  started from a long -1 idle, and the channel's slow tail (baseline wander)
  takes tens of ns to die. Attempt 2 (fix): the host clock starts from the
  midpoint; the crossings then hold within 1 ps from the third cycle: duty
  error +1.1 ps at tt (not -26.6), arrival 1147.2 ps (mod 2 UI). The deck now
  checks that arrival and high time hold within 3 ps over its window, else it
  stops. The lane deck still starts its clock from the -1 idle (unchanged; its
  analysis starts ~21 ns in, where the drift is ~1 ps a cycle).
- **One clock deck with a supply step did not settle at ss_hot.** Run: model,
  ss_hot (harness): 1-3.6 ns after a 90 mV step the clock at the strobe
  line's input still moved 10-20 ps cycle to cycle (today's clock receiver).
  Fix: one static deck per supply level, as the delay tables are static.
- **WCK lost a CKS edge in every droop period at strobe code 49** (open, not a
  bench fault as far as read). Run B (lane, tt, harness, strobe 49 / deskew
  17, today's cells): WCK falling edges 4.91 and 6.34 ns apart by turns (a
  9-UI word per droop cycle), 94 errors in 232 bits, 29 words. At strobe 40 /
  deskew 30 (run A) WCK ran at 5 ns and the lane had no error. Cause not
  found: the CMOS strobe line moves ~140 ps over the droop at long codes and
  div4 counts CKS (R6/L1/L7 territory); left to the strobe and frontend parts.


## Design failures: integration of the merged parts

- **The first clkduty deck ran 30 mismatch samples on eight cores at once.** Running the
  bench with `signoff sim` without `--samples 0` started the row's 30 samples, 8 at a time,
  each 2.5 CPU-minutes (the whole lane level with its deserialiser, 2 ps steps). Fix: the deck
  leaves the deserialiser out (it loads only the c2c's outputs, kept as 15 fF a side), steps at
  5 ps and measures two periods a code: 1.0 CPU-minute a sample at tt.
- **Lane bench could not include the code-sweep decks.** `signoff sim ... lane --corner tt` on
  the merged tree stopped at its tables step: "Cannot read environmental variable ROOT" (the
  strobe and deskew decks include their levels as $ROOT/lane/..., which signoff sets for a deck
  bench). Fix: benches/lane.py runs ngspice with ROOT set to the project's root.

## Design failures: the latch clock pair's duty, the deserialiser's capture at ss, the strobe sweep's run time


- **CKL duty error at codes 0/0 (L4, clkduty_nominal <= 9 ps).** What failed: -12.85 ps at tt
  (run cd0, eb9efd7). Cause: dsk_out's AC-coupled pfet gates (400 fF, 20 kohm, tau 8 ns) carry a
  start offset of about swing x T / (4 tau) for tens of ns after the clock starts; the bench reads
  codes 0/0 3 ns in. Located with the design-time probe deck (duty at every node pair: 0.2 ps up to
  the pre-driver, -11.2 ps at the gates). Attempt 1 (design-time probe, tt): RGA/RGB L=14,
  -4.25 ps. Attempt 2 (design-time probe, tt): L=28, -2.02 ps. Fix: L=28 (commit 29e891e);
  clkduty -0.20..-2.92 ps at all five corners (run cd1), deskew rows unchanged in standing (run dk1).


- **Deserialiser words all wrong at ss_hot and ss_cold (open since the frontend's runs).** Run: design-time
  copy of run A, ss_cold 1.62 V, CKD lag 0.52 ns, QE valid 200 ps before to 260 ps after the capture edge:
  every word read all ones; XE0's master node M reached 1.16 V and MB was still 1.54 V at the capture edge,
  and the keeper restored the 1. Cause: dffr's master (D -> M through two series 1.26 um pfets, M -> MB
  through a 0.64 um nfet) needs ~250-300 ps to take a 0 at ss_cold 1.62 V. Fix: unit cell dffc (master input
  4.0/2.0 um, MN3 1.26 um) for XE0/XO0; design-time: M 1.43 V, MB 0.04 V ~70 ps before the edge; d1_ss_cold
  and d1_ss_hot run A at VDD: 0 of 32 words wrong.
- **Bench: a design-time stimulus that alternated the lag 0.52/1.27 ns word by word gave bit 0/1 errors**
  (design-time ss_cold/ss_hot, 50 ns). Cause: a 0.75 ns step of CKD's phase squeezes one CKD cycle and the
  stimulus' QE window with it; not a circuit fault (the committed bench steps 24 ps a word). Not used.
- **Q after WCK over 1.5 ns at the span's upper end (open).** Run: d1_ss_cold / d1_ss_hot run A at VDD:
  1.552 / 1.557 ns. Cause: the real span reaches 1.27 ns (the assumed one stopped at 1.25) and Q changes
  d + ~0.28 ns after WCK at ss. Fix proposed, not made: two more inverters in div4's WCK chain.


- **Coarser time step in the strobe bench.** Design-time runs (10 codes, tt): a 20 ps maximum step cut CPU by half
  and moved every delay by +4.2..+5.4 ps; 40 ps by +24 ps. Cause: the line's edges keep the step at its maximum and
  the trapezoidal error of 17 RC stages adds up; the 10 ps reference itself carries ~1-2 ps. Fix: the step stays at
  10 ps; the run is cut by its idle seventh period and the KLU solver only.
- **Device bypass.** Design-time run (10 codes, tt): `bypass=1` saved ~12 % and moved a delay by 0.74 ps (over the 0.5 ps
  allowed). Not used.

- **Delay tables read as stale in any other folder.** Checking the committed tables from a
  clone in /tmp: every table named c2c.spice, deskew.spice, dsk_cell.spice and strobe_dly.spice
  "stale". Cause: xschem writes each subcircuit's schematic and symbol paths, absolute, as
  comments into the netlist, and the tables hashed the netlists whole; CI's clone lies in
  another folder, so the rtl bench would have failed there. Fix: the hashes leave out the
  `** sch_path:` and `** sym_path:` comment lines; the clone then reads all five tables as
  current.
- **Lane bench stopped at its analysis: "CKL: first edge precedes the host's".** Runs:
  `signoff sim signoff/karlrx.toml lane --corner tt` on the merged design, twice (the second
  with the forwarded clock starting from its midpoint). Cause: the deskew line's last stage is
  AC-coupled, so before the clock arrives CKL and CKLB sit balanced (0.473 V each at tt) and
  their difference wanders about zero; the analysis took those wanderings (and, with the
  clock started from its midpoint, those of the clock pins) as edges. Fix: edges of CKL - CKLB
  and of the clock pins are crossings of a real swing (hysteresis of 0.2 V and 50 mV). Read
  again from the second run's waveforms by the fixed script (its ngspice steps replayed from
  the run's own files, the training re-run): 0 errors in 264 bits, 0.143 ps/mV, eye agreement
  2.90 %, margins 0.296 / 0.313 UI, 7.48 pJ/bit, codes strobe 27 / deskew 15 at tt.

## Design failures: the crossed corners, first run (commit 900551a)

One run outside CI on the merged design (commit 900551a): `signoff sim signoff/crossed.toml
rl preamp latch deskew clkduty --samples 0 --corner ss_cold_rclow,ss_hot_rclow,ff_hot_lowv,
ff_cold_lowv,ff_hot_rchigh,ss_cold_highv,sf_cold,fs_hot` (the crossings of signoff/crossed.toml;
the strobe, clkrx and digital benches were not run there). Nothing is mended yet; each miss is
in the pending list under crossed-corners.

- **Latch.** Its rows miss at 6 of the 8 crossings, at its bench's own clock levels: no decision
  at all at ss_cold_rclow (slow cold transistors with low passives), clk-q 614 ps and no small
  input resolved at ss_hot_rclow, 645 ps and no small input at sf_cold, no decision in the window
  at ff_hot_rchigh and fs_hot, no small input at ss_cold_highv; met at ff_cold_lowv and
  ff_hot_lowv. Cause not yet split; the latch's local tail bias is a poly resistor against a
  transistor (low passives starve it at slow transistors), and the narrow clock level set
  (0.10/0.85 V) already misses at ss.
- **Deskew line's latch clock level.** The high level is a tail current (an NDLY mirror) times a
  poly resistor, so it follows transistors and passives apart: 0.776-0.812 V at ss_cold_rclow,
  0.795-0.809 V at ss_hot_rclow, 0.842 V at ff_cold_lowv (interface 3: >= 0.85 V; the latch needs
  about 0.95 V at ss), 1.13-1.16 V at ff_hot_rchigh (<= 1.05 V). Range 320 ps and smallest step
  9.77 ps at ss_cold_rclow (architecture 330 ps, 10 ps; the locked rows hold). A level held by a
  loop to a reference that tracks the latch's own threshold is the fix to try.
- **Preamp gain** 2.85 at ss_hot_rclow against 3 (bandwidth, output CM and power met at all eight).
- **Whole-clock-path duty** 9.26 ps at ss_cold_highv against 9 (1.35-6.04 ps at the other seven).
- **Return loss** 20.35-26.87 dB at all eight: met.
- **CI verdict FAIL on met rows.** `.ci/run` on a clean clone of commit 0e6e3e0: every lane,
  model and digital row that the pending list held "until the CI run judges them" was met, and
  signoff failed each such pending row ("nothing fails under the pending row ... remove the
  row"), besides one own row, digital_chatter, whose 0.4 mV it took for a figure missing its
  unit prefix. Fix: the pending list holds exactly the rows that failed in that run; the digital
  bench declares chatter_en_max_mv as printed (it is in mV).

## Design failures: the strobe bench's run time (runs before the CI run of commit f83abab)

Attempts at the row strobe-bench-cpu (architecture, section 4, run time: a code-sweep bench <= 2 CPU-minutes a corner). Runs are design-time signoff runs of the strobe deck, tt unless named.

1. **Coarser step or other integration in the strobe bench** (attempt 1 at strobe-bench-cpu).
   Runs: s10, s5, s2p5, t12, t20, g10, g20, lte1, lte05 (build/exp, tt, codes 0..11).
   - What failed: every step above 10 ps moved the delays by more than 1 ps, and so did Gear and truncation-only
     control (table above).
   - Cause: the trapezoidal error of the 17 stages and the spine adds up along the flight. Newton needs three
     iterations a point whatever the step, so a coarser step saves less than it costs.
   - Fix: the ceiling stays 10 ps where an edge is measured.
2. **Clock stopped between bursts** (attempt 2). Run `n_tt`, `n_ss_hot`: the full deck with the input held low
   through each code change, and a burst of two periods a code.
   - What failed: at tt, the rising delay was up to +7.9 ps off the old deck's for codes whose delay exceeds one
     period, and the falling delay up to -1.2 ps. At ss_hot the run failed its own edge count.
   - Cause: edges in flight couple through the line's shared nodes. A measured edge with no edges ahead of it or
     behind it in the line is not the clocked delay.
   - Fix: the clock runs throughout.
3. **Coarse step up to the falling edge before the measured pair** (attempt 3). Runs `o_tt`, `o_ss_hot`, and
   `F1`/`F2` for intermediate starts (ss_hot).
   - What failed: with the fine step from 0.625 ns before the measured rising crossing, the rising delay was up to
     +2.7 ps off at tt and +7.7 ps off at ss_hot (code 56).
   - Cause: the edges ahead of the measured one that are still in the line during its flight had been integrated
     coarsely, and they couple to it. Starting at half a delay before: +6.0 ps. At 3/4: +0.7 ps.
   - Fix (committed): fine from a whole previous-code delay + 0.2 ns before. Starting 2.5 ns before (`o2_ss_hot`)
     gave -0.30..+0.20 ps, which showed the cause.
4. **Further cuts on top of the committed deck** (attempt 4). Run `v_ss_hot`: a breakpoint-free B-source input, trtol
   20, and the fine window started 0.1 ns (not 0.2) before the edges ahead. Together they saved 16 % of the iterations.
   - What failed: -3.3..+4.1 ps at ss_hot.
   - Likely cause (not separated): without the input's breakpoints, the coarse step overshoots the start of the fine
     window. trtol 20 alone (`i20`, tt) was -0.20..+0.11 ps for 6 %.
   - Fix: not taken; the committed deck keeps the pulse input and the default trtol.
5. Device bypass: -0.94 ps at 10 ps (`byp10`). Not used. It was already noted above (the strobe sweep's run time, before the CI run of 0e6e3e0).

### The strobe bench's run time: CPU before and after (commit 6f01c51)

Before/after, run side by side at tt on the same load (load average 7-8), both decks with `rusage all` appended.
Dirs build/exp/ab_old (the run.sp of base_tt = old deck) and build/exp/ab_new (the run.sp of new_tt = commit
6f01c51's deck). The rusage figures are for the second transient ({vdd} - 90 mV): `reset` starts the counts anew.

Taken (commit 6f01c51): the 10 ps ceiling only over each measured pair's flight and the edges ahead of it, ngspice's own step elsewhere, odd codes measured 2.95 ns after the change, codes 0-11 one period shorter: per-code delays within 0.3 ps of the previous deck at all five corners; side by side at tt 237.7 against 388.0 CPU-s (0.61). Still above 120 CPU-s: pending.

## Design failures: the latch at the slow corners and the crossings (runs before the CI run of commit f83abab)

- **Latch: converters too slow at ss with CK high at 0.85 V, and at the crossing ss_cold_rclow at every level.**
  Run: design-time probes of the latch of 81804e2 (ss_cold 1.62 V; ss_cold_rclow 1.62 V). Cause: the regenerated swing
  I x R (0.8-0.85 V: tail starved at T = 0.05-0.08 V, or the low poly sheet) drives lvt pfets whose threshold follows the
  transistors; they took ~300 ps after the core had decided. Fix: 6.5 kohm loads, regenerate swing to ~0.4-0.8 V.
- **Latch: wrong or no decision at the hot crossings (ff_hot_rchigh, fs_hot) and slow at ss_hot.** Run: design-time AC
  and probes. Cause: track-phase time constant 73-84 ps (converter pfets at Vsg ~0.5 V, more gate capacitance when hot)
  and converter conduction in the track phase: X1/X2 drift, fall together when CK rises and kick back into LON/LOP.
  Fix: CK-gated hvt pfet shunts (track load ~1.9 kohm, 29-43 ps), converter pfets off in the track phase.
- **Attempt 1 (v1): loads 0.35 x 5 um, converter pfets W=2.** Design-time: ff_hot_rchigh met (<= 320.5 ps, 5-10 mV), but
  ss_cold narrow 616.8 ps and no small input, ss_cold_rclow nominal 594.5 ps / none, fs_hot no decision (nominal and narrow).
- **Attempt 2 (v2): loads 4.25 um, pfets W=2.** Design-time: fs_hot and sf_cold met; ss_cold narrow 683.7 ps / none;
  ss_cold_rclow nominal 829 ps / none.
- **Attempt 3 (v3, v4): clock pair W=30, loads 4.25-5 um.** Design-time: ss_cold_rclow nominal met only with 5 um loads
  (559 ps, 10 mV), narrow 724 ps / none; +50 % clock-pin load. Dropped.
- **Attempt 4 (v5, v6): loads 5 um with W=20, and an asymmetric clock pair (M87 12, M88 28).** Design-time: ss_cold_rclow
  nominal 548/525 ps met, narrow 781/658 ps; fs_hot and ss_hot no decision at any level: the hot RC/kick-back cause above.
- **Attempt 5 (v7): converter mirror ratio 2 instead of 4.** Design-time: ss_cold narrow 765 ps, ss_cold_rclow worse (wide
  862 ps). Reverted.
- **Attempt 6 (v8): hvt shunts + 6 um loads + pfets W=2.** Design-time: tt, ss_hot, fs_hot, ff_hot_rchigh met (2-5 mV);
  ss_cold narrow 612 ps / none, ss_cold_rclow narrow 711 ps / none. Then (v9) M816/M826 removed and M852/M854 W=3: ss_cold
  met (532 ps); (v10) converter pfets W=3: ss_cold_rclow narrow 583 ps / 20 mV; (v11) M88 W=24: 566 ps / 10 mV, all 13
  corners met design-time; (v12) set-stage nfets W=2.5: 604 ps, reverted. Commit 5510b49 = v11.
- **Commit 5510b49 on the signoff runs: met, no margin at ss_cold_rclow.** crossed fe_latch_crossed: 571.3 ps and 10 mV
  (limits 575, 10). Fix: output inverters 2/1 um (M88 W=28 gave only 566.7 ps): 551.2 ps, 5 mV (commit 9c3d084).
- **Held output lost before the next CK rise at fs_hot (row met, 634 ps).** Run: crossed fe_latch_crossed2 and a
  design-time probe: under a 400 mV track-phase bit, the regular-nfet mirror grounding (gate CKB at 0.85 V) left R2 at
  0.19 V, X2 discharged through M824 and QP left its band 9 ps after the next CK rise. Fix attempt W=4: 706 ps but
  563 ps / 10 mV at ss_cold_rclow; fix: M815/M825 lvt W=2: 706 ps, ss_cold_rclow 552 ps / 5 mV (commit 4b1c0ed).
- **Latch bench: 5.3 CPU-minutes a corner.** Cause: 72 transients at a 1 ps largest step. Fix: one transient per
  setting with all four amplitudes, 5 ps step, only the read vectors saved (section 1).

### The latch at the slow corners: review lines

- L2 (latch side): met at every corner and crossing at the three level sets (sections 2); the latch no longer asks the
  deskew line for more than 0.85 V. Open only as far as the deskew line's own levels at the crossings are concerned.
- L8: latch rows at every corner at the real clock levels: met (fe_latch3, fe_latch_crossed3).
- L10: unchanged check (each hold event against its waveform 5 ps either side); hold 701.0 against clk-q 360.6 ps at tt.
- L3: hold 684-985 ps over corners and crossings against 550 (same runs).

### The latch at the slow corners: the lane at ss_cold (commit 4b1c0ed latch; later commits change comments only)

No entry was written under this heading.


## Design failures: the latch clock driver and the deskew and clkduty benches (runs before the CI run of commit f83abab)

Attempts before the CI run of commit f83abab:

- **DC-coupled latch clock driver (clkduty_mismatch, deskew_ckl_edge_max, deskew_power,
  latch-clock-startup, crossed-corners).** What failed: the bandgap-referenced native-follower
  driver met the edges (73.7-93.7 ps at tt, 90 missed by 3.7 ps) and cut the power to 2.95 mW at tt,
  but the deskew line with it moved 0.371 ps/mV at tt against 0.10 (signoff run dc1_tt on a
  hand-substituted netlist; today's driver 0.029), and at ss_hot the bench gave no value (about 450
  ps more delay). Cause: the VDD-referenced to VSS-referenced converter's single-ended level follows
  VDD through its pfet mirrors and sets the switching time of one of the two inverter chains, which
  were 130 ps apart; the VP rail moved 21 mV over the droop (bandgap mirror headroom) and the
  pre-driver's delay moves about 1 ps per mV of VP. Attempt 1: mirror-folded converter, three
  inverters a side (run dc1_tt, 0.371 ps/mV). Attempt 2: pull-downs from each output's own chain
  instead of the other's (design decks: fall 322 -> 57 ps at ss_hot) and cross-coupled first
  inverters (worse, +34 ps at fixed VP). Attempt 3: currents compared in the VP domain (design deck,
  ideal VP: +8.1 ps at tt, 0.09 ps/mV with the line's share), then larger mirror diodes, cascoded
  copies, longer mirrors and tail (+4 to +13 ps). Fix: not found then; the driver stays
  AC-coupled. A next attempt needs a converter switching at the differential current crossing with
  balanced chains, a VP rail with more than 30 dB of supply rejection, and fewer stages.
- **Clkduty mismatch run voids (clkduty_mismatch).** What failed: 30 of 30 samples void (run
  cdmm20_tt; 5 with no CKL after the code step). Cause: at the operating point mismatch leaves the
  deskew line at one rail; the AC-coupled driver's gates then start 0.4-0.6 V apart and recover with
  its 64 ns time constant (probe of sample 1). Fix: a DC-coupled driver (above, not yet); the bench
  is not at fault.
- **Deskew bench CPU (architecture, run time).** Attempt 1: 3.0 ns windows, 0.35 ns wait (run
  cut1): 47.5 CPU-s at tt but one delay moved 1.97 ps at ss_hot. Attempt 2: 40 ps step ceiling (run
  cut3): delays moved up to 10.7 ps. Attempt 3: 3.25 ns windows, 0.6 ns wait and KLU (commit
  c32889a, runs fin_C): delays within 0.70 ps, 15-25 % less CPU, but the model bench (`signoff sim
  signoff/karlrx.toml model --corner tt`, run model_tt) stopped: "ngspice run sweep_deskew reported:
  Warning: singular matrix" (KLU's op at tt, ss_cold and ff_cold; benches/lane.py refuses any such
  line). Taken: the windows without KLU (commit 9b2e842, runs fin2_C): delays within 0.70 ps, 10 %
  less CPU; the model bench then built its deskew table (code 0 690.1 ps, code 31 1079.6 ps, largest
  step 13.8 ps, run model2_tt).

History (runs up to the CI run of commit 0e6e3e0, for the record; figures and runs as first recorded):
- Latch clock edges: attempt 1 (run a1) 111-164 ps; attempt 2 (design run, wider pre-driver)
  119-142 ps; attempt 3 (faster stage in place of XBUF) 87-131 ps but steps 17.7-18.5 ps at ff_hot;
  attempt 4 (run a4, faster input stage after XBUF) 63-142 ps, taken; with the new latch 119-162 ps
  (run dk1).
- Latch clock low level at ff_hot: 0.239 V (run a1) -> 0.152 V (replica VB, wider pair and
  pre-driver) -> 0.060 V with cross-coupled holds (run a4): met.
- Latch clock high level window: 0.813-1.049 V (run a1), 0.872-1.088 V (run a2), 0.854-1.070 V
  (run a3), 0.856-1.063 V (run a4), met with the new latch 0.860-1.047 V (run dk1); the crossed
  corners 0.776-1.16 V (I x R follows passives and transistors apart).
- Deskew power: 5.19 (run a1), 5.29 (a2, a3), 5.70 mW (a4) at tt.
- CKL duty at codes 0/0 (the duty fix's runs): -12.85 ps with the 8 ns gate bias (run cd0); -4.25 ps (L=14),
  -2.02 ps (L=28, taken, commit 29e891e); clkduty_nominal met at all five corners (run cd1).


## Design failures: the digital bench's run time and Q after WCK at ss (runs before the CI run of commit f83abab)

- **Digital bench 16 CPU-minutes a corner** (CI of 0e6e3e0; window runs e0/e1). Cause: one circuit for
  four transients: each run carried the other's cells (run A's clkdets idle: an iteration 1.6x dearer)
  and the other's PWL corners (breakpoints of the step), e.g. run B's 600-corner noise in run A.
  Fix: the clock detector in its own deck (bench `clkdet`), 4 cycles off run A's tail, no first reset:
  digital 349 + clkdet 31 CPU-s at tt at the old ceiling (o1_tt, o1c_tt); with the 20 ps ceiling
  528 CPU-s (n2_tt). Against the 3 CPU-minutes a corner sought (design review D5): attempt 1 (split) 6.3, attempt 2 (step
  settings: reltol, trtol, gear, bypass, KLU, abstol; window runs) no gain, attempt 3 (smooth sources
  without breakpoints; window runs) fewer points but edges stepped over (52-75 ps late) or
  a costly source. Best figures: 6.3 CPU-minutes at tt at the old ceiling (o1_tt + o1c_tt), 8.8 with the 20 ps ceiling chosen for accuracy (n2_tt + o1c_tt); open.
- **`.if` blocks in a deck with the kit's header** (first attempt at the split; tiny decks in /tmp/dz2).
  Any `.if` made ngspice print "Undefined parameter [rrdl]", [cp1f], ... (45 lines) and a deck with
  sky130_fd_pr__res_high_po or cap_mim_m3_1 inside died ("fatal error"); MOS-only decks ran. Cause: the
  `.if` pass evaluates parameters before the corner's res/cap parameter file is read. Fix: two decks.
- **Old digital deck's timing up to 28 ps late** (window runs r1 against ref). Cause: the 50 ps ceiling
  let the solver take whole inverter transitions of div4's chain and the flops in a few steps (trtol 7);
  the run-B corners in the same deck had happened to hold the step down (40 ps once removed).
  Fix: 20 ps ceiling (11 ps; 12 % more iterations).
- **`option klu` inert** in the old deck: set before `reset`, which reloads the options; the runs used
  SPARSE. Fix: dropped (KLU was no faster when it did take effect).
- **Q after WCK over 1.5 ns at ss (attempt 1 of the fix)**: runs CI ss_cold/ss_hot 1.587/1.569 ns.
  Cause: the lag span reaches 1.27 ns and Q changes d + ~0.28 ns after WCK at ss. Fix: four more
  inverters in div4's WCK chain: 1.409 / 1.399 ns at ss_cold / ss_hot, minimum 0.561 ns (ff_cold), all
  five corners met (n2_C).
- **EN delay moves by a whole clock cycle between equal runs** (found, not a miss): ss_cold 1.62 V read
  10.60 ns in CI and 11.86 ns in o1c_ss_cold (8.48 -> 9.48 cycles; tt reads 7.92 ns at 1.8 V and 9.20
  at 1.71 V). Cause: the activity detector releases the counters asynchronously, so whether the next
  clock edge counts is a race that the integration's step decides. The row (5-10 cycles) holds with
  either; 9.48 is 0.52 cycles from its limit. Not mended.


## Design failures: the CKL duty under mismatch (runs before the CI run of commit f83abab)

- **Clkduty bench start (clkduty_mismatch).** What failed: the first, one-step start (coupling
  capacitors set from the operating point, gate at VB + (XA - XB)/2) left the gates' mean 20-60 mV
  off VB at tt (pass-1 offsets, run ssmm_tt), and up to 0.28 V at the full codes when the clock
  does not reach the driver; sample 1 read 1.35 ps that way (design deck, no hsa) against -15.7 ps
  settled. Cause: the running pre-driver wave is not a 50 % wave between its static levels (its
  own duty error, unequal high and low levels), VB runs 66 mV below its balanced operating point
  (tt nominal), and the pfet gate charge is not linear. Fix: measure the gates' mean offset over two
  whole periods and correct (pass 2).
- **Clkduty bench, pass 2 overshoot (clkduty_nominal at ss_cold).** What failed: with two passes
  the nominal ss_cold deck read -12.4 / +11.0 ps (run ssnom_ss_cold, commit feec0f9; row missed,
  the old deck 0.36 / 1.29). Cause: the hold is referred to VB, and VB moves with the held gates
  (through the pair's source S and MPQ), so a -1 V/V correction overshot by up to 1.8 times
  (pass-2 offsets -88 / -24 mV). Fix: a third pass, a secant step per gate (run ss3p_C: pass-3
  offsets within 8 mV at every corner, see the table).
- **Design decks drew other samples (method).** What failed: a design deck copied from a signoff
  run deck gave sample 1 at -17.0 ps where signoff's run gave +25.2 ps. Cause: signoff runs ngspice
  with `set ngbehavior=hsa`; without it the same deck draws another mismatch sample (and the
  operating point took the other rail). Fix: a .spiceinit with that line beside every design deck.
- **CKL duty under mismatch (clkduty_mismatch, L4).** What failed: with the driver settled the
  30-sample run at tt gives -31..+50 ps at codes 0/0 and -217..+246 ps at the full codes, two
  samples losing CKL at the full codes (run ssmm_tt). Cause: the strobe line at high codes turns
  its stages' offsets into duty error (sample 1: +380 ps at its output at code 63) and the deskew
  line's ten current-mode stages add more and, at the full code, drop the short half-period by
  stage A4; the AC-coupled driver is not the cause (it takes out part of the error). Fix: not in
  the clkduty bench: the strobe line and deskew stages need offset-limited design (larger input
  pairs, duty correction or a duty-restoring stage before the driver). Attempts at this row before the
  CI run of commit f83abab: none on the circuits (bench only).


## Design failures: the lane and model benches' run time (runs before the CI run of commit f83abab)

- **The lane deck's step ceiling cannot rise without moving the clock path's
  delay** (lane-runtime, attempt 1). Runs: 40 ns lane decks at tt, codes
  27/15 (worktree build/prof, not committed), against a 5 ps ceiling: the lane
  clock's edges came +1.7 ps late at 10 ps, +4.0 at 14, +8.9 at 20, +17.9 at
  30 ps. Cause: the trapezoidal rule's error over ~20 CML stages, which the
  truncation-error control does not catch at ngspice's default trtol (trtol=1
  at 30 ps rejected a third of its points and gained nothing; Gear at 20 ps
  +30.8 ps). Fix taken: 20 ps (the lane clock's edges +7.3 ps against the 10
  ps reference, ps/mV +0.002, eye height +0.6 %; LANE_TMAX in benches/lane.py),
  46 % fewer iterations with the next item; the deck still takes 371-647
  CPU-s against ~250 sought.
- **Device bypass broke the lane's waveforms** (lane-runtime, attempt 2). Run:
  40 ns lane deck, tt, `.option bypass=1`: 14 % less CPU, but lane-clock edges
  up to 15.8 ps apart, WCK a whole clock cycle off, VP-VN 47 mV apart from the
  same deck without it. Cause: BSIM4's bypass skips re-evaluation of devices
  whose terminals moved within tolerance, which the regenerating latches and
  flops do not bear. Fix: not used. Newton tolerances (abstol 1e-10, reltol
  2e-3) left the iteration count at 4 a point (-0 % and -2 %): not used.
- **PWL pattern sources cost 8 % of the lane deck's timepoints** (lane-runtime,
  attempt 3, with the length). Cause: a PWL voltage source sets a breakpoint at
  each ramp corner (four a clock period) and ngspice restarts with a tenth of a
  step after each. Fix: the long decks (lane, clock) take the same ramps from
  a behavioural `V = pwl(time, ...)` source (edges within 0.2 ps); the pulse
  deck keeps the PWL source (at 104fd2e it too had the behavioural one, and
  its input eye slope read 0.7 % steeper: 1.935 -> 1.949 mV/ps at tt; put
  back at 8ab26b9). With the start-up ending at the deserialiser's first load
  and 290 bits (183.25 ns, was 189.5), 3.3 % more.
- **The preamp deck's DC sweep fell into gmin stepping at the cold corners.**
  Run: the preamp deck at ff_cold (`rusage`): the sweep was 58 of its 61
  CPU-s, 801 points at ~270 Newton iterations each, gmin stepping at 664 of
  them (CI logs: 664 at ff_cold, 293 at ss_cold, 40 at tt). itl2=200 and
  rshunt=1e12 did not help (298150 and 218995 iterations). Cause not found.
  Fix: a 10 mV sweep (161 points, 10 CPU-s at
  ff_cold); the same values at the common points; F within 0.30 mV.
- **An ideal-line channel ran slower, so the ladder's share was not measured
  that way.** Run: 40 ns lane deck, tt, the channel replaced by two lossless
  lines (profiling only): slower than with the ladder (more than 250 CPU-s
  against 168 when stopped; not looked into further: lossless lines pass the
  host's sharp corners on undamped). The ladder's share stays an estimate (~10 %, from its
  equations in the factor and solve times); model/channel.py not changed.

## Design failures: the preamp at the crossings, and what the crossings found (runs before the CI run of commit f83abab)

- Preamp gain below 3 at a crossing. What failed: gain at 800 MHz 2.849 at ss_hot_rclow against the
  row's 3 (first crossed run, commit 900551a; reproduced on 81804e2: build/signoff/base_preamp_ss_hot_rclow).
  Cause: gain = gm x RL with RL a res_high_po that moves +-12.5 % at the res corners apart from the pair's
  gm, which falls hot at a fixed tail current; slow hot transistors with low poly take both lows.
  Attempts (design-time deck, gain at ss_hot_rclow / bandwidth at ss_hot): pair W=28 L=0.30 3.208 / 1.701 GHz;
  W=32 L=0.26 3.491 / 1.693; W=34 L=0.25 3.555 / 1.684 (kept). Raising RL was not tried as a run (it trades
  the same ratio against the bandwidth row at ss_hot); more tail current would exceed the 2.2 mW power row.
  Fix: input pair W=34 L=0.25 nf=8 (same gate area as W=24 L=0.35, offset sigma 2.2 -> 2.1 mV design-time):
  gain >= 3.590 at the eight crossings and >= 4.059 at the five corners, bandwidth >= 1.675 GHz
  (build/signoff/new_preamp_crossed, new_preamp_locked, branch crossed2). Note: the design-time deck's
  figures for the new pair differ from signoff's by up to 1.6 % at the res low/high corners (3.555 against
  3.590 at ss_hot_rclow; equal at the nominal-passive ones and for the old pair); not traced, signoff's
  figures are the record.
- c2c at the strobe line's output stops at two crossings (not mended in the preamp's part). What failed: no output
  edge at ss_cold_rclow and sf_cold (clkrx bench, x_ss_cold_rclow_clkrx and x_sf_cold_clkrx on 81804e2).
  Cause (reading, section 4 F1): the c2c's nfet input stage has ~0.1 V of drain-source voltage at the
  spine's VDD-referenced levels at cold, and its output (0.39-0.84 V and 0.39-0.71 V) never crosses the
  next inverter's threshold; low poly shrinks the spine's swing to 0.30 V a side. Fix: to be made in the
  c2c or the spine driver (made later: the c2c at the spine's levels, below).


## Design failures: the lane bench's supply fit at ss_cold (integration, commit f83abab)

- **Supply sensitivity read 6.71 ps/mV at ss_cold** (design-time `signoff sim signoff/karlrx.toml lane --corner ss_cold`, main after the merges before commit f83abab, run pre_lane_ss_cold; the other four corners read 0.09-0.22). What failed: the CKL falling edges' delay slope was +6.714 ps/mV, the rising +1.552. Cause: benches/lane.py paired each lane-clock edge with the host edge within half a UI of the first edge's delay; the first CKL edges come out of the start-up irregular (an edge missing near 7.5 ns), and the settled edges' delays sat 312 ps from that first delay, on the window's boundary, so by the supply level they fell to two host edges 625 ps apart (read from that run's lane.raw: 63 falling edges at -312 ps and 63 at +312 ps from it). Fix: the pairing window is centred on the delays of the edges after the first word (their circular mean modulo a UI); the first edge still fixes the whole number of UIs. The same run's lane.raw read again with the fixed pairing: 0.2018 ps/mV at ss_cold, and tt, ss_hot, ff_hot, ff_cold unchanged (0.1537, 0.2237, 0.1320, 0.0906). Judged at all five corners by the next CI run.

## Design failures: the clkduty bench's start at ss_cold (CI run of f83abab)

- **clkduty_nominal 13.30 ps at ss_cold at the full codes** (.ci/run of commit f83abab; tt 1.01, ss_hot 0.71, ff_hot 1.49, ff_cold 0.18 ps). What failed: the bench's third settling pass left the AC-coupled latch clock driver's gates 31.9 mV below and 19.4 mV above their bias at the full codes (the run's own `clkduty:` lines; within 3.5 mV at tt), so the measured duty carries the start offset of the coupling capacitors. Cause: the secant step was sized on the latch and preamp before the changes merged for commit f83abab (the same deck read -1.76 ps at ss_cold there, design-time run ss3p); with the new latch load and preamp the passes converge more slowly at ss_cold. Fix: not made then (a fourth pass, or a state carried between passes); the row is in the pending list with the figure.


## Design failures: the strobe line's duty loop (runs before the CI run of commit a98baed)

Design-time runs are plain decks outside the tree (tt, the kit's mismatch models with signoff's seeds and `set ngbehavior=hsa`); the strobe rows are `signoff sim signoff/karlrx.toml strobe --corner C`.

- **Strobe line duty under mismatch: where it grows (probe).** What failed: the CKL duty under
  mismatch (clkduty_mismatch); the strobe line's output carried +248..+383 ps at code 63.
  Cause (design-time probe at the stage outputs, main's netlist, tt, code 63, samples 1 and
  3): each lvt W=1 L=0.15 pair (~20 mV sigma a pair) adds 2 x offset / edge slope, 0-70 ps
  per two stages at code 63, a random walk; once the error passes ~200 ps the short half no
  longer settles (sample 1: stage 16's low level -0.16 V) and it grows geometrically until
  the clock is lost. Fix: a duty loop around the line (stb_dcc, stb_inj), not larger stages
  (~400x the pair area for 1 mV).
- **One correction point (attempt 1 of the loop's structure).** Ideal integrator, injection
  at stage 1 only (run i2): the spine settled, but sample 1 needed 148 mV of offset at stage
  1 and the stages between carried -120..-160 ps. Fix: five injection points (stages 1, 4,
  7, 10, 13), each with a third of the range.
- **Spine levels read as duty (attempt 2).** Ideal error amplifier, eight injection points
  (run d8): -3.14, -3.28, +3.22, -1.77 ps left at the far end. Cause: mean sensing reads the
  spine's unequal low levels (driver loads W=5 L=2.8: 67 ohm heads with 6.3 %/sqrt(W)
  mismatch, ~1.2 % between the two sides, ~3 ps sigma of duty). Fix: driver loads W=10
  L=6.9 (same 266 ohm).
- **pfet_01v8 mirror in the integrating stage (attempt 3).** No headroom: 1.18 V Vsg at 1 uA
  (W=4 L=4, tt), B's pair in triode, sample 1 stuck at +405 ps (run t1). Fix: pfet_01v8_lvt
  (0.66 V).
- **Correction range collapsed (attempt 4).** B at 7.7 uA pulled VR to 0.75 V and the
  correction pairs' tails into triode (TC 0.08 V): sample 3 stalled at +26 ps (runs x1, x2).
  Fix: ~4 uA, a replica diode for VR.
- **Limit cycle (attempt 5).** More gain (weak-inversion B, 170 kohm A loads): +/-90..120 ps
  at a 70-100 ns period, and sample 3 lost the clock on the overshoot (runs x3, x4). Cause:
  A's output pole (~34 ns) and the mirror node inside the loop. Fix: B's pair W=1 L=4
  (35 fF), VR off the mirror node.
- **Residual from the amplifier's second stage (attempt 6).** Sample 3 settled at -9.6 ps
  (runs y1, y2). Cause: B's input-referred error (pair, lvt mirror times gm_p/gm_B ~3, and
  VC 0.17 V from the mirror node), -24 mV at A's output, over A's gain of 5. Fix: A pair
  W=32 L=4 (gain ~9.6 at the same 0.35 V drop).
- **Slewing (attempt 7).** With the gain of attempt 6's fix and CI doubled for stability
  the loop slewed at 0.6 mV/ns: sample 3 still +26 ps after 250 ns (run y3). Cause: the
  slew time over the time constant is A x (gm_B / I_B) x error, ~15 for a 250 ps error.
  Fix (partial): PI, first RZ 13 kohm + CI 3.4 pF (settled to +0.1 and +2.25 ps at code 63
  only after ~250 ns, run q1: RZ x CI adds 44 ns to the time constant), then RZ 9.5 kohm +
  CI 1.7 pF (run v2: within 4 ps in ~120 ns at code 63, ~190 ns at code 0; RZ 6 kohm rang,
  run v1). Code 0 stays ~4x slower (pending strobe-duty-loop-settling).
- **Strobe bench with a free loop.** First tt run: strobe_supply 0.411 ps/mV, code-0 rising
  and falling delays 706.8 / 763.8 ps. Cause: the clock's start kicks the loop (-46 ps at
  20 ns at tt, code 63, nominal) and a 4.2 ns-a-code sweep runs inside its settling. Fix:
  the bench holds VC at VR (the nominal loop's settled state, VC - VR within 0.3 mV).
- **Strobe bench stop-time check.** ff_hot, code 48 at hi: "edges out of their window" with
  tof and tce both 3.22971E-07. Cause: tof is interpolated within the last step before the
  stop and rounding put it a hair past tce. Fix: 1 fs of slack in that comparison.


## Design failures: the deskew line's duty loop and the clkduty bench's start (side branch deskew-dcc-attempt; not merged)

This work is kept on the side branch `deskew-dcc-attempt` and is not in the product: the loop's correction range and own offset are still open (below), the bench's start for it costs about 150 CPU-minutes for the 30 samples and five corners (against 56.8), and it does not yet settle the strobe line's loop. It is the first circuit attempt at clkduty_mismatch in the deskew line; the figures are from that branch's runs (cdN, cdP, s1-s15, dkG, dkH).

- **CKL duty under mismatch (clkduty_mismatch, L4): a duty loop in the deskew line.**
  Attempt 1 (design decks, ideal 50 % input, tt, build/proto/m1-m3 and o1-o3, 120-250 ns):
  sinks with no tail (VC and the amplifier's diode VD on two nfets into X1's loads), an
  nfet-input amplifier. What failed: at the start the integrator ran 0.8 V below VD, where
  its sink was off (a dead zone), and climbed back at about 2.4 mV/ns (sample 3 still
  -90 ps at 245 ns); with a regular pfet mirror VD sat at 0.47 V, too low for a steering
  pair. Cause: an unbounded, one-sided actuator and no headroom. Fix: a steering pair on a
  tail (bounded, both signs), lvt mirror, pfet-input amplifier on VSS-referenced sense
  nodes.
  Attempt 2 (clkduty bench at tt, design runs): one steering pair on X1 only. What failed:
  0.07 ps of duty per mV of VC at code 0 (build/proto/dbg b.log: 2 mV moved the duty
  0.14 ps), about +-22 ps of range at code 0. Cause: X1's edges at code 0 are fast (units
  off), about 10 mV/ps of differential slope. Fix: a second pair on X2.
  Attempt 3 (design decks, ideal input, 6 samples, build/proto/i1-i6): amplifier W=8 L=4,
  loads W=1 L=4, sense R W=1 L=180. What failed: the loop's own balance DSTAR spread
  -2.64..+5.12 ps (i3 stopped: measured pass not at the balance). Cause: the amplifier's
  and loads' VT mismatch at 1.3 mV per ps. Fix: W=16 L=8, loads W=2 L=8, R W=2 L=360:
  DSTAR -1.05..+2.56 ps, measured worst 2.39 ps (same seeds).
  Attempt 4 (clkduty nominal, ff_hot, run cd3/cd4): DSTAR -5.8 ps with no mismatch. Cause:
  the amplifier's input pair in triode (sense nodes at 0.4 V put its source at 1.15 V,
  the mirror node at 0.91 V). Fix: sense current 1.5 times (sense nodes near 0.56 V),
  loads W=4: DSTAR -0.11 ps at ff_hot (run cd5).
  Attempt 5 (deskew bench at tt, run dkF): a separate replica diode as the steering
  reference VR. What failed: rising and falling delays 579 / 949 ps at code 0 (step
  27 ps, smallest step -19 ps). Cause: VR sat 17 mV off VD, so at the bench's balanced
  operating point the steering pairs unbalanced the DC-coupled line, which went to a
  rail, and the driver's coupling capacitors started 0.4 V apart. Fix: VR = VD through a
  0.1 us low-pass (run dkG: 700.6 / 699.9 ps, all rows as before).
  Result: see the figures (15 of 30 samples run at tt on the whole path: 8 give both figures within -1.0..+2.6 ps; sample 12 -6.9 ps at codes 0/0 from the loop's own offset, sample 14 5.5 ps at codes 0/0; samples 1, 3, 4, 7, 10, 14 give no value where the upstream error exceeds the loop's range or CKL is lost at code 63). Open: the steering tails run in
  triode (about 19 uA of 34), which halves the range.
- **clkduty bench start with the loop (clkduty_nominal at ss_cold, 13.30 ps before).**
  Attempt 1 (run cd1_tt, tt): the old start (gates held at VB + (XA - XB)/2 from the
  operating point, three passes) with VC held. What failed: no CKL crossing in the window
  (gates 0.4-0.7 V off). Cause: the clock started at its midpoint leaves a nominal line
  balanced at the operating point; a millivolt of VC puts it on either rail, and the held
  sense nodes and VD moved with the gates' hold. Attempt 2 (cd1_tt): gates held from XA
  (the capacitors' own voltage): pass-2 gates 83 mV off. Cause: only c = 0.84 of the
  pre-driver's swing reaches a gate, so a rail change still moved the gates' mean by
  0.15 x 0.78 V. Attempt 3 (cd1_tt): hold from XA with c and the pre-driver's measured
  mean: gates oscillated (-19, -30, +59, -56 mV). Fix (taken): the clock starts at its
  peak (one rail whatever VC), gates held from VB, steps on their differential part with
  the pre-driver mean's share predicted.
  Attempt 4 (cd1_tt): sense nodes let go at 1 ps in the measured pass: VC drifted 4-8 mV
  over the window. Cause: a node started at its mean begins its ripple from there, about
  half the ripple off. Fix: let go a quarter period after a rising CKL crossing.
  Attempt 5 (cd4/ff_hot, build/proto/i1): VC steps from the raw duty: the gates'
  remaining difference (0.26 ps/mV at tt, about 0.55 at ff_hot) swamped VC's effect and
  the secant ran to its clamp. Fix: a gates-only pass gives A; VC steps on the duty less
  A x (EA - EB); a close pair of passes does not replace the slope (cd3 tt: noise).
  Attempt 6 (cd3/ss_hot): stop rule |measured - DSTAR| < 1 ps stopped a settled run (VC
  drift 0.007 mV). Cause: the running loop's balance lies up to about 1.8 ps from the
  static DSTAR. Fix: the stop rule is the distance from the loop's balance that VC's drift
  implies. Result: 0.39-1.79 ps at the five corners, ss_cold 0.50 ps (run cdP, final bench).


## Design failures: the c2c at the spine's levels at the crossed corners (commits a85ed7f, 21af9e6)

deck build/proto/proto.py on branch crossed2 (ideal sources; figures "du" = CK high time less T/2, delay = input
crossing to CK at VDD/2); the others are `signoff sim ... clkrx` as named.

- **No edge at ss_cold_rclow and sf_cold (the defect).** What failed: the c2c at the strobe line's output gave no
  output edge (clkrx bench, build/signoff/base_clkrx_ss_cold_rclow on e2ee6f9, and 81804e2's crossed runs). Cause
  (probe of that run's deck): the nfet pair's pfet_01v8 diode mirror dropped about 1.2 V at ss cold, its drains sat
  0.44-0.53 V with its tail node at 0.35-0.46 V, so the pair worked in triode and its output swung 0.39-0.84 V, never
  over the next inverter's trip. Fix: the redesign below (commit a85ed7f, 21af9e6).
- **Attempt 1: the same cell with a pfet_01v8_lvt mirror (W=4 L=0.35).** Design-time: edges at all corners tried, but
  duty +48..+94 ps on the spine's levels (sf_cold worst; deskew levels -24..-3 ps). Cause: the output of a five-transistor OTA swings from its
  tail node to VDD, so a fixed inverter trip sits near one end of the swing. Dropped.
- **Attempt 2: a symmetric OTA in each half (nfet pair, lvt diodes, pfet mirror to OA, pfet-to-nfet mirror for the
  pull; the pfet pair likewise).** Design-time: weak keepers gave +68..+103 ps at sf_cold on the spine (the pull
  side has two mirrors); keepers stronger than the first inverter (3/1.5 against 2/1) took the duty to -3..+18 ps but the delay to
  300-620 ps; 150 uA tails lost the edge at sf_cold again (the lvt diode W=2 L=0.35 dropped 1.2 V at 75 uA: the
  diode's width, not its Vt, sets the headroom). Dropped for its delay.
- **Attempt 3: push-only currents into diode-connected inverter loads.** Design-time: no edges at most corners; the
  pushed current's mean (half the tail) lifted the summing node 0.3-0.5 V above the trip point. Led to the
  common-mode return paths of the final cell.
- **Attempt 4: the symmetric OTA into a shunt-feedback inverter (res_high_po from X to OA).** Design-time: spine and
  deskew-level delays within ~30 ps of each other, but 270-400 ps (feedback resistor L=20). Dropped for the two mirrors in the signal path.
- **Common-mode return through a std-Vt pfet diode (final topology, first sizing).** Design-time: -30..-60 ps (diode W=2) and
  -12..-41 ps (W=8) at the deskew's levels, ss_cold_rclow: the pfet_01v8 diode (L=0.5) sat at 0.13-0.33 V and put the sense nfets into
  triode, so the return current fell short of the signal's mean. Fix: a pfet_01v8_lvt diode (W=6 L=0.35); a 1:1
  return then gave +11..+22 ps (three corners), 0.85:1 gave -10..+13 ps (thirteen corners); with half-size sense devices and a single diode (commit
  21af9e6) 1:1 is centred (design-time -22..+15 ps over the thirteen corners; signoff -23.5..+15.7 ps).
- **Bleed currents in the mirror diodes (to speed their turn-off).** Design-time: duty worse (-41..-137 ps at the
  deskew's levels, ss_cold_rclow): the bleed adds to the common-mode current the return path has to match. Dropped.
- **Lane c2c delay above the digital bench's 290 ps at ss_cold, VDD - 90 mV (three attempts at speed).**
  signoff: 325.1 ps (n3_clkrx_ss_cold) against the old c2c's 263.8. Attempts (design-time, on the first sizing of the final topology, which read
  324-330 ps there; ss_cold at 1.62 V, the deskew-level pairs): (1) feedback resistor L=10 instead of 12 and a third inverter: no edge at ss_cold_rclow at
  1.62 V (too little swing on X); (2) twice the signal current (mirror outputs x2): 363-373 ps, slower (mirror
  capacitance); (3) shunt-feedback inverter 8/4 instead of 6/3: 317-323 ps (-7 ps) for ~50 uA more a c2c, and lvt
  devices in the two inverters: 334-360 ps, slower at tt and ff. Cause: at 1.62 V slow cold Vtn + |Vtp| is close to
  VDD, so an inverter held at its trip point has little gm. Left open as pending c2c-lane-delay.

- **The strobe bench stops at ss_cold with the new c2c as its spine-head load (found, not mended).** What failed:
  `signoff sim signoff/karlrx.toml strobe --corner ss_cold` and the lane bench's strobe sweep at ss_cold, code 18 at
  VDD, "edges out of their window" (runs n3_strobe_ss_cold, n3_lane_ss_cold on commit 21af9e6; main's c2c passes,
  old_strobe_ss_cold). Cause (reading the deck): the term tof > tce compares a crossing with the stop time at that
  same crossing, equal to the printed digits (read as a rounding tie, not shown). Fix: 1 fs of slack on that term
  in the strobe bench (the same tie had stopped the strobe line's own ff_hot run, section above); the merged bench
  passes at ss_cold with the redrawn c2c (design-time signoff run m4_strobe_ss_cold before commit a98baed: every strobe row met).


## Design failures: integration for commit a98baed

- **clkduty_nominal at ss_cold gives no figure** (design-time signoff run m4_cd_ss_cold and the .ci/run of commit a98baed). What failed: the bench's third settling pass at codes 0/0 found no operating point (dynamic and true gmin stepping and source stepping failed) and its transient operating point ran past the bench's 15-minute time-out; a copy of the run deck ran 15 CPU-minutes without finishing the first code. The other four corners read 0.48-2.36 ps. Cause: not found by commit a98baed; the deck differs from the previous one (whose passes converged at ss_cold, 13.30 ps) by the redrawn c2c (shunt-feedback inverters at their trip point and weak cross-coupled inverters, a second solution for the operating point to find) and the hold of the strobe line's duty loop (a controlled source tying VC to VR). Fix: not made; the deskew-line attempt's bench (side branch deskew-dcc-attempt) starts the clock at its peak so that the operating point sits on one rail, and read 0.50 ps at ss_cold with the previous c2c; it is to be merged with that line's loop.
- **The deskew line's duty loop not merged** (clkduty_mismatch, attempt 2 of the circuit; attempt 1 is the strobe line's loop, merged). What failed: 8 of 15 samples within -1.0..+2.6 ps, six void (range exceeded or CKL lost at code 63), the loop's own offset up to -7.2 ps (sample 12), and a bench start that costs about 150 CPU-minutes for the 30 samples and five corners against 56.8 (design-time runs of the side branch). Cause: the steering tails run in triode (about 19 uA of 34 at tt), which halves the range; the held passes on the whole clock path. Fix: kept on the side branch for the next session, with the strobe line's loop settled in the same bench.


## Design failures: the logic's start-up hold (design review D4)

- **The training judged the clock's first few hundred ns.** What failed: with no start-up hold (the logic of
  commit 8b5d975 with HOLD's reset value set to 0, in a scratch copy; `python3 rtl/bench.py --corners tt --no-synth
  --only startup`, folder build/rtl/run_tt_misc of that copy), the case startup_errors_0p4us_same_codes, every lane
  erring for the first 0.4 us after the clock starts, failed: the first word counted was sampled 92 ns after the
  clock started, the windows recorded differed, and the training closed on another bit, at strobe 7 and deskew
  [26, 6, 15, 18, 15, 24, 11, 4], against strobe 34 and deskew [27, 7, 17, 20, 17, 26, 12, 6] from the same start
  without the errors (typical corner's tables, host phase 200 ps). Cause: clkdet's EN releases the logic after 6-10
  clock cycles and the training's first count followed about 130 ns later, while the latch clock driver's coupling
  (about 0.3 us from a static clock) and the strobe line's duty loop (190-300 ns) still settle; at this phase four
  lanes' windows open at strobe code 0, and the errors cut their first codes, so sweep A recorded edges that the
  settled clock does not have. Fix: train_seq waits a start-up hold from every release of reset (power-up and every
  return of the clock) before its first count: register HOLD, default 128 logic cycles (1.28 us at 100 MHz). With
  it the same case trains to the same codes and windows as without the errors, the first word counted sampled
  1372.5 ns after the clock starts in every training case of the bench (`signoff sim signoff/karlrx.toml rtl` on
  commit 8b5d975, folder build/signoff/rtl_8b5d975: failures 0, 119 cases).

## Design failures: the circuit faults (design review D6)

Runs: design-time `signoff sim signoff/karlrx.toml BENCH --corner C` on a copy of commit 20b69f1 (folders under build/, not committed), with each candidate slip written into the copy's schematic.

- **A preamp fault that the margin rows did not catch (attempt 1).** What failed: the preamp's tails at half width (W=2 for 4) gave gain 2.77 and 1.39 GHz at ss_hot but margin_early 0.268 UI against the clean copy's 0.274 (model bench, ss_hot). Cause: the margins move little with the preamp's gain: the offset term grew from 15.1 to 17.0 ps and the ISI from 37.1 to 43.4 ps, while the bandwidth that sets the ISI fell by a fifth only. Fix: a slip that cuts the bandwidth (below).
- **Attempt 2: a fifth of the tail current** (mult=1 for 5): gain 1.34, bandwidth 1.05 GHz at ss_hot, ISI 54.2 early, margin_early 0.2528 UI: still met. The preamp's own rows catch it; the margin rows do not.
- **Attempt 3: mirror loads at L=3.5 for 0.35.** The preamp left its working region (DC gain 0.76, the Wiener model 81.5 % off the transistor pulse) and the margins read -0.13 / -0.11 UI: a broken circuit, not a degraded one. Not taken.
- **Taken: the input pairs at W=272 for 34 (nf=8).** Bandwidth 0.68 GHz at ss_hot with the gain still 4.49; ISI 76.7 early, 84.8 late; margin_early 0.1966, margin_late 0.2045 UI at ss_hot (clean: 0.274, 0.301); margin_late missed at tt, ss_cold and ff_hot too (0.2378, 0.2335, 0.2405 UI), margin_early only at ss_hot, so the fault names margin_late.
- **A termination slip that no row caught.** What failed: res_high_po sized without its poly heads (L=3.53 for 2.25: 136 ohm differential at tt, 162 at ss_hot) kept return_loss at 12.45-21.64 dB at the five corners (rl bench), above the 12 dB row. Cause: 12 dB admits a differential resistance of about 60-167 ohm at DC (|Gamma| <= 0.251); no row reads the termination's own value. Not taken as a fault; the latch's tail (half its fingers) was taken instead: latch_clk_q 578.3 ps at tt and no decision at ss_cold.
- **Model bench stopped at its training step.** What failed: `signoff sim ... model --corner ss_hot` ended "rtl/train.py exited 1": no module cocotb_tools. Cause: the bench runs the training with the Python found on PATH, and the project's venv was not on it (CI puts it there). Fix: the venv's bin on PATH for every design-time model or lane run.
## Design failures: the leaner deserialiser and word alignment through the c2c cells

Design-time runs are copies of the digital bench (benches/digital.sp, one corner's kit header, the cells of the
working tree that led to commit d07fa1d) in build/dd/CORNER, not committed; the digital bench there already clocked
div4 and the deserialiser through the two c2c cells.

- **Words one lane cycle early with LD launched on div4's falling edge.** Run: design-time tt. The state-01 decode
  captured on CK falling put LD half a cycle earlier, not later (the decode is high in the cycle before state 00),
  so the holding latches opened in cycle m - 1. Fix: div4 decodes state 00, NOR(A, B), the cycle before WCK rises.
- **Holding latch: transmission gate and ratioed keeper.** Run: design-time tt: every word wrong, Q stuck high. The
  keeper (0.42 um at L = 1 um) fought the tapped master's clinv through the gate: the master node sat at 1.3 V and
  S at 0.8 V. Cause: a tapped node of a dynamic register is only a clocked inverter's drive. Fix attempt: a clocked
  keeper (clinv, off while the latch is open).
- **Holding latch: transmission gate and clocked keeper, gate on CKX.** Runs: design-time ss_hot, ss_cold: every
  word wrong at ss_hot, Q never changed at ss_cold, VDD - 90 mV. With the latches gated on CKX (CK two inverters
  late) they stayed open into the low phase, where the odd slaves float: a slave node (o0q) and S shared their charge
  and stopped at 0.77 V, and the next odd stage read that level. Fix: the latch reads its tapped node through a
  clinv (gates only, no charge shared), and the gate is back on CK, so it is open only in the lane clock's high phase
  (with the gate on CKX at L = 0.35 um the latches closed ~0.45 ns after CK fell at ss_cold, VDD - 90 mV, after the
  next shift: words a cycle late).
- **XLR on the lane clock itself: too little setup.** Runs: design-time tt and ss_cold with XLR on CK falling: least
  setup 111 / 78 ps at tt (VDD / VDD - 90 mV; words 0 and 1 lost below ~120 ps) and -56 ps at ss_cold, VDD - 90 mV
  (21 of 64 words wrong). Cause: LD's clock-to-output from div4's edge into the 160 fF spine (~0.4 ns at tt,
  ~0.57 ns at ss_cold, VDD - 90 mV) against the span's shortest lag. Fix: XLR on CKX/CKXB, the lane clock pair
  through two inverters each (delta), which slows with LD's path. Delta by length: L = 0.5 um 0.28 ns at tt
  (392 / 110 ps of setup / hold, hold needlessly small); L = 0.4 um 0.23 ns (336 / 158 ps); L = 0.35 um ~0.45 ns
  at ss_cold, VDD - 90 mV with slow, skewed edges; L = 0.25 um ~0.18 ns at ss, where XLR had 120-154 ps of setup and
  lost words at up to 212 ps (VDD - 90 mV, 6/3 um LD driver). Fix: L = 0.3 um with 1.26 um pfets, and div4's LD
  driver doubled (2.52/1.26 then 12/6 um) for a sharper LD edge: 236-363 ps of setup and 167-326 ps of hold over the
  five corners and both levels, 0 word errors (design-time). XLR's need at ss_cold with its clock undelayed: words lost
  at 182 ps, kept from 204 ps of setup (VDD - 90 mV); the row digital_xlr_setup takes 200 ps.
- **ngspice stopped at ff_hot on the doubled LD driver.** Run: design-time ff_hot: "Fatal error during BSIM4v5
  parameter checking" for div4's MN7 (u0 negative at 125 C) with W = 6 um in two fingers of 3 um. Fix: one finger
  of 6 um (another model bin).
- **Q after WCK at 0.301 ns at ss_cold (limit 0.3).** Run: design-time ss_cold, transmission-gate latches gated on CK,
  WCK driven by 4/2 um from AB: Q changed 0.301-1.092 ns after WCK rose. Fix: WCK's driver 8/4 um and AB 2.52/1.26 um
  (WCK ~50 ps earlier into its 160 fF), and the clinv-input latch: 0.433-1.274 ns over the five corners and both levels
  (design-time).
- **Hold need of XLR not found; a glitch-prone regime found instead.** Run: design-time ff_cold with XLR's clock
  chain at L = 0.8 um (delta ~0.5 ns), to push XLR's hold below its need: the bench printed hold down to -165 ps and
  still no word error. Cause: delta plus XLR's clock-to-output passed half a period, so LDR moved while CK was high,
  G = LDR and CK split into two short pulses, and the second one, in the right cycle, happened to write the word.
  A second look with the chain at L = 0.6 um (design-time ff_cold, LDR 244 ps inside CK's low phase): words right down
  to -7 ps of hold, so XLR has no hold need above zero there; the chain then went from L = 0.3 to 0.36 um, moving
  ~50 ps from hold to setup (design-time: setup 287 ps at ss_hot and 307 ps at ss_cold, VDD - 90 mV the least;
  hold 140 ps at ff_cold). Fix for the regime: none to the circuit (delta is ~0.15-0.35 ns); the bench now prints how far inside CK's low phase LDR moves,
  row digital_gate_margin (at least 50 ps; 132.0-253.5 ps over the five corners, least at ff_cold,
  `signoff sim signoff/karlrx.toml digital --corner C` on commit d2143b8, chain at L = 0.3 um).
- **Run time (row digital-bench-cpu, closed).** The digital bench took about 7.5 CPU-minutes a corner with the
  522-device deserialiser and div4's 164 devices. With the 172-device deserialiser and div4 at 138 devices (its WCK
  chain gone), and the two c2c cells and the bias cell added, it takes 103-119 CPU-s a corner and the clkdet bench
  23-27 CPU-s (`signoff sim signoff/karlrx.toml digital|clkdet --corner C` on commit d07fa1d, every corner, in
  build/signoff/karlrx.sim.digital and karlrx.sim.clkdet; the digital bench again 110-133 CPU-s on commit d2143b8,
  the machine busier, and 115-121 CPU-s on commit a8667d6), against 3 and about 0.6 CPU-minutes; the time step
  settings are unchanged (20 ps ceiling).
- **State on commit a8667d6** (`signoff sim signoff/karlrx.toml digital --corner C`, five corners, both levels): no
  word error; XLR setup 283.4-375.3 ps (least at ss_hot) and hold 140.0-237.0 ps (least at ff_cold); LDR 157.4-281.6 ps
  inside CK's low phase; Q 0.429-1.270 ns after WCK; held Q within 9.6 mV of its rail; WCK high/low >= 2464.6 ps;
  deserialiser 186.5 uW and div4 336.6 uW at tt.
  The eight crossed corners (`signoff sim signoff/crossed.toml digital --corner C`): on commit ada9594 (chain at
  L = 0.3 um) every digital row met, XLR setup >= 227.6 ps (ss_hot_rclow); on commit 2db2a8d (the circuits of a8667d6)
  every digital row met, 99.7-110.4 CPU-s each: XLR setup >= 279.4 ps (ss_hot_rclow), hold >= 154.9 ps (ff_cold_lowv),
  LDR >= 185.6 ps inside CK's low phase (ff_hot_rchigh), Q 0.403-1.279 ns after WCK, held Q within 10.5 mV of its rail.

## Design failures: the strobe line's duty loop freed (design review D1)

Design-time decks are plain ngspice decks in build/dl of the part's worktree (tt unless named): the strobe line, the spine with its seven stand-ins, the far-end stand-in and the c2c at the head, as in the strobe bench, the loop free from .ic at its nominal balance unless a run says "held" (held: a diagnostic source VC = VR + dv, in no bench). The state before this work is commit 20b69f1. Cell states: f7308a0 (first redesign), da9b0fe (second), f7720b6 (third, not kept), 3222931 (da9b0fe's devices again, with sizing notes), 3c0272d (B's fixed tail a resistor; the state kept). Bench runs are `signoff sim signoff/karlrx.toml BENCH --corner C --out build/runs/NAME`, named below by NAME.

- **The correction moved with the droop (D1).** What failed: the loop free at tt, code 63, the 90 mV droop toggled every 5 ns: VC - VR -36..+62 mV, spine duty -87..+51 ps (design review, D1). Cause: VR was a pfet_01v8_lvt diode to VDD and followed a supply step at once; VC sat on its integrator capacitor CI to VSS, and the loop slews a few mV/ns. Fix: every node of the loop referred to VDD: CI a cap_mim_m3_1 from VZ to VDD (it was an nfet gate capacitor to VSS); A's resistor loads, B's pfet mirror and VR already were.
  Attempt 1 (CI alone moved to VDD; runs d1, d2): no clean figure: a second pass restarted from .ic still carried the clock start's kick (+52..+68 ps for 50 ns at code 63). So the benches run one transient from .ic and let the loop settle before the droop.
  Attempt 2 (f7308a0's first sizing, VR a W=8 L=4 diode at 1.6 uA; runs s_63, w_63): code 63, every period of the droop window: -20.2..+22.8 ps at VDD, -25.0..+25.3 ps at VDD - 90 mV; VC - VR -40..+40 mV. Cause: VR lagged each step by 30 mV and followed it with a ~12 ns time constant (VR - VDD from -672 to -642 mV at a drop): ~33 kohm against its own gate and the five MC2 gates. Fix: VR diode W=32 L=1 at 13 uA (MRN W=0.6 L=0.5): a 13 mV lag for 1-2 ns (run w_63 of the fix).
- **Settling: 120-250 ns at code 63, ~190 ns at code 0 (row strobe-duty-loop-settling).** Cause: slow parasitic poles (sense filter ~7 ns, A's output ~10 ns, the mirror ~8 ns) forced a slow integrator slewing at ~2.4 mV/ns; and the line's duty moves -0.22 ps/mV of VC - VR at code 0, -0.40 at 16, -0.68 at 32, -1.39 at 63 (held runs plant_*): six times between the codes, so no fixed integrator settles in tens of ns at code 0 and stays stable at 63.
  Attempt 1 (f7308a0: B's tail scheduled by the thermometer segments with seven equal 4 uA units (stb_dcct); A gain ~5 at 20 uA, 36 kohm loads; B W=8 L=1; mirror W=4 L=1; CI 1.55 pF with RZ 4.5 kohm cancelling the sense pole): codes 0 and 63 within 3 ps in 31 and 54 ns (runs s_0, s_63), but code 40 rang (-62 ps kick, +88 ps overshoot, 77 ns) and code 24 took 58 ns (run free); the strobe bench at tt read strobe_step 40.6 ps (limit 40). Cause: equal units made codes 24-40 twice as fast as 63, and A's gain of 5 left a linear range of ~27 ps of duty, so the clock's start and the code changes made B slew through the sense filter's lag and overshoot.
  Attempt 2 (da9b0fe: A W=16 L=8 at 36 uA, 18 kohm loads, gain ~2; B W=16 L=1; units W=1 L=8, 2 uA, half of B's 4 uA fixed tail): within 3 ps in 26, 42, 40 and 47 ns at codes 0, 24, 40, 63 (run free, tt), no ringing; spinedc bench: 48.8/45.2 ns (tt), 52.7/59.3 (ss_hot), 48.8/39.0 (ss_cold), 37.5/65.2 (ff_hot), 43.7/46.2 (ff_cold) at codes 0/63 (runs G_sdc_C of commit 3222931, which has these devices). ff_hot, code 63 over 60 ns: the clock start's kick (86-96 ps: B slews while the sense filter still holds the line's static start) and a slower loop there.
  Attempt 3 (f7720b6: sense pole 3.4 ns, RF 4.7 kohm and RZ 2.2 kohm; B's fixed tail 6 uA): ff_hot, code 63: 47.7 ns (run sdc_ff_hot_b), but ss_hot, code 63: 84.3 ns, and the spine's duty at the levels grew (tt, code 63: 5.10 against 1.72 ps; ss_hot 8.32 against 3.75 ps, runs G_sdc_tt and G_sdc_ss_hot for the latter): the faster sense lets the droop's steps push the loop (runs F_sdc_tt, F_sdc_ss_hot). Not kept: 3222931 has da9b0fe's devices.
  Attempt 4 (3222931 with B's fixed tail 6 uA alone, the 7 ns sense pole kept; a variant netlist, not committed; runs V_sdc_ff_hot, V_sdc_ss_hot): ff_hot, code 63: 48.9 ns, but ss_hot, code 63: 99.3 ns with a 135 ps kick (4 uA: 59.3 ns, 86 ps), and ff_hot's spine duty at code 0 8.33 ps (4 uA: 7.63). Cause: the line's duty per mV of correction grows from the fast to the slow corners (the stages' R x C), so a loop gain that clears the kick in 60 ns at ff_hot slews and overshoots at ss_hot; a gain that tracks the resistor corner (B's tail from a resistor-defined current) is the next step, not built. Not kept.
  Attempt 5 (3c0272d: B's fixed tail a res_high_po W=0.35 L=200, ~210 kohm, from TB to VSS, in place of the NDLY mirror, so that its current, TB / RTB, falls at the slow corners and rises at the fast ones with the stages' R x C): code 63 within 3 ps in 58.9 ns at ff_hot and 59.3 ns at ss_hot (design-time runs R_sdc_ff_hot, R_sdc_ss_hot on a variant netlist, then the bench runs H_sdc_C of 3c0272d); every settling row met at the five corners. Kept; the margin at ff_hot and ss_hot is about 1 ns.
- **The strobe bench with the loop free: coarse steps misread the duty.** What failed: with the step left to the truncation-error control outside the measured flights (as the deck took while the loop was held), the loop's integrator wandered over 35 mV through the sweep and the line's duty through the measured pairs by up to 26 ps at codes 36-44 (tt, a copy of the bench's run deck with a waveform dump, sweep_dbg): the head's per-period duty read +-20-40 ps in the coarse segments at a steady code 0. Cause: the loop integrates the spine head's duty in every period, and a coarse step misreads it. Fix: the 10 ps ceiling through the whole run (da9b0fe): at tt the line's duty through the measured pairs within -8.7..+3.9 ps (strobe rows: step 26.3 ps, monotonic 16.3 ps, range 1403.4 ps, 0.086 ps/mV; run of da9b0fe in build/runs/stb_tt), for 300.6 CPU-s against 206.5 with coarse segments (strobe-bench-cpu).
- **The strobe bench's start.** What failed: `meas ... find ... at=tof` (the measured falling output crossing) found no point in a debug copy at tt ("out of interval", code 51 at VDD): tof is interpolated inside the last step before the stop. Fix: the loop's integrator is read at the measured rising output crossing.
- **spinedc bench, the line's delay from the static start.** What failed: at ss_hot, code 63, the first far-end edge came 3.8 ns after the first input edge (the static start lost the first edge); at ff_cold, code 63, the delay 1.895 ns fell below a window checked 0.2 ns too tightly. Fix: the delay taken modulo the period into the window of the code's delay at every corner ((0.2, 1.45] ns at code 0, (1.7, 2.95] ns at code 63) and checked against that window alone.
- **Result (commit 3c0272d; runs H_stb_C and H_sdc_C, C the corner).** Strobe rows met at all five corners with the loop free: step 22.8-30.3 ps, smallest step 14.6-17.4 ps, range 1236.7-1558.2 ps, 0.0629-0.1372 ps/mV (ss_hot); the line's duty through the measured pairs -21.4..+9.5 ps over the corners (the carries into a segment kick the loop; ss_hot the worst), the integrator's largest move within a code 1.9-5.1 mV. spinedc rows met at all five corners: spine duty at the levels 1.47-7.71 ps at code 0 (ff_hot the worst: the loop settles there with 7.22 ps of its own, VC - VR about -27 mV; not separated, likely the mean sensing with unequal rising and falling edges) and 0.90-2.90 ps at code 63; periods in flight across a supply step 3.6-10.0 ps at code 0 and 6.8-29.1 ps at code 63 (printed, no row: the supply line of the budget); settling from the clock's start 38.8-51.5 ns at code 0, 41.2-59.3 ns at code 63.

## Design failures: the margin model's sampling phase, duty line and run time

Design-time decks in the worktree's build/diag (not committed) on commit 2723437, tt, the
lane deck of benches/lane.py with probes added, codes 25/17 (the model's training at tt),
static supply at VDD, 45 ns; signoff runs as named.

- **The lane samples 22-28 ps later than the model places it** (design review D7; the
  lane bench's phase_model_error_ps 21.9 tt, 24.2 ss_hot, 27.8 ss_cold, 24.7 ff_hot,
  22.5 ff_cold in the .ci/run of commit 045358a, no row reading it). Cause, segment by
  segment against the model (probe deck, static VDD): the clock at the strobe line's
  input +0.9 ps against the clock deck; the strobe line's input to the spine's far end
  +5.1 ps against the strobe table (the lane deck's 20 ps step ceiling: the same line at
  code 0 in a 10 ps deck reads the table within 0.1 ps, and the lane-runtime
  attempt above put the lane clock +7.3 ps late at 20 ps); the far end to CKL +8.7 ps
  rising, +5.9 falling against the deskew table (the deskew bench drives the line from
  ideal 60 ps edges into two latches, 22 fF and a 5 fF stand-in for the c2c, where the
  lane has the spine's own edges, its 40 ohm tap, the sampler and the drawn c2c); the
  data's crossings at the preamp output 3.7 ps earlier than the model's mean crossing
  (3535.9 against 3539.6 ps after the host edge; the Wiener model's pattern-mean crossing,
  3540.1 ps, is no closer: the transistor preamp's output pulse crosses zero 1.9 ps
  rising and 6.7 ps falling before the Wiener model's, a limiting preamp's large-signal
  delay that the 4 mV step does not see). The lane deck's phase at VDD read 325.1/322.3 ps
  after the mean data crossing against the model's 306.5 ps, 18.6 ps; with the droop the
  CI figure was 21.9 ps. Fix: two terms in the model, each measured in the model bench's
  own run: K (model/budget.py eq. 1), the lane's far end to CKL at deskew code 0 in the
  clock deck (subcircuit lane less its deserialiser at the spine's far end) less the deskew
  table's code 0, +4.2/+8.0 ps at VDD, +4.4/+8.7 ps at VDD - 90 mV at tt (design-time
  signoff run m1_tt); and the preamp's large-signal term from the pulse deck's transistor
  output against the Wiener model's, which moves P. Training emulates the lane with both
  (phase P - K). The strobe segment's +5.1 ps is the lane deck's own step ceiling, not a
  model term, and is left in the row's figure.
- **Decks run by hand read the strobe line 25 ps slow (a false lead).** Design-time decks
  run with ngspice outside signoff (no run folder's .spiceinit, so without
  ngbehavior=hsa) read the strobe line at code 0 760.0 ps against its table's 734.4,
  +23.3 to +25.5 ps at codes 0, 25, 26 and 63, and a cut-down copy of the model's own
  strobe sweep deck read 760.0 too; the same decks with the run folder's .spiceinit read
  734.4 ps. Cause: the kit's models under ngspice's default compatibility mode. Fix:
  every design-time deck runs with HOME at a signoff run folder's spice/ (its .spiceinit).
- **The clock deck with the lane's branch costs 31 CPU-s a level against 12** (model-runtime).
  Attempt: a coarse start (`set nostepsizelimit` until 7.5 ns, then the 10 ps ceiling):
  "Too many iterations without convergence" at 7.5 ns (design-time deck, tt); not used.
  The deck's tail after its window is 1.0 ns (enough for two settled CKL edges each way).
- **The clock deck's start is metastable, and the strobe line's redrawn duty loop ran away
  from it at ss_cold.** What failed: the lane bench at ss_cold on commit e5822f8 (run
  l2_ss_cold): "clock deck: 0 rise crossings of the latch clock pair after 8.5 ns". Cause
  (copies of that run's clock deck, 7-26 ns, saving the loop's VC and VR): the host clock
  starts from its midpoint, so at the operating point the strobe line's input is balanced;
  at ss_cold the line and its loop leave that point by themselves within about 1.5-2 ns,
  before the clock reaches the pads (~5.6 ns), and the far end toggles at random. With the
  loop of the stb_dcc commit f7308a0 (merged at bb15ddb) VC - VR then ran to about +195 mV
  by 13 ns and +330 mV by 25 ns and the latch clock pair stopped at +0.25 V from 18 ns on;
  with the loop before it, VC - VR stayed within 13 mV and the latch clock pair toggled
  from 7.7 ns (far end to CKL 682.7-683.9 ps rising, 787.9-785.8 falling after 8.5 ns: the
  AC-coupled driver's split still drifting, their mean within 0.3 ps). Fix: the merge
  reverted (e04d4e8) until the loop starts from initial conditions found in the bench's
  own run; the clock deck's settling check is on both edges' mean, which K takes.
- **phase_model_error after the two terms (row max 5 ps): met at ss_cold, not at tt.**
  Attempt 1 (commit 44db014, K per edge): tt 11.9 ps (lane bench run l1_tt; lane
  318.3/318.4 ps, model 306.5/311.5 ps). Attempt 2 (K the mean of both edges, commit
  1b385ca): ss_cold 4.0 ps (run l3_ss_cold; lane 324.2/319.4, model 320.3/321.7; 27.8 ps
  in the CI run of 045358a); tt 9.9 ps on commit 5e63357 (run l4_tt; lane 318.3/318.4,
  model 308.5/309.5); ff_hot 8.6 ps on commit 3b155c6 (run l5_ff_hot; lane 324.8/324.0,
  model 316.2/317.1; 24.7 ps in that CI run); ss_hot 8.4 ps on commit c4d0a7e (run
  l6_ss_hot; lane 317.7/317.2, model 309.3/310.5; 24.2 ps in that CI run); ff_cold 15.1
  ps on commit 68ca454 (run l7_ff_cold; lane 333.9/332.5, model 318.7/320.0; 22.5 ps in that
  CI run; K +4.9 ps, the preamp's term -2.5 ps; the rest there not read apart). In both attempts, the preamp's large-signal term (-4.8 ps tt, -7.2 ss_cold)
  brought the data crossing within 0.7 ps (tt) of the lane's. What remains at tt: the lane
  deck's own 20 ps step ceiling (+5.1 ps on the strobe segment in the probe deck above) and
  the lane clock's delay moving about twice as much with the stepped supply as between the
  static tables (the lane's CKL rising -0.196 ps/mV against data -0.039, about 14 ps over
  90 mV, against the model's 7.1 ps between its levels, run l1_tt): about 3.5 ps on the mean
  phase. Neither is a term of the model's delay path: the first is the lane deck's
  accuracy (a 10 ps ceiling costs it about twice the CPU), the second a dynamic supply
  response that static tables at two levels do not hold. Left open (pending
  karlrx:spec:phase_model_error).
- **The correction moved with the droop (D1).** What failed: with the loop free at tt, code 63, the 90 mV droop toggled every 5 ns moved VC - VR by -36..+62 mV and the spine's duty by -87..+51 ps (design review, D1). Cause: VR was a pfet_01v8_lvt diode to VDD and followed a supply step at once, while VC sat on its integrator capacitor CI to VSS; the loop slews a few mV/ns. Fix: every node of the loop referred to VDD: CI a cap_mim_m3_1 from VZ to VDD (it was an nfet gate capacitor to VSS), A's resistor loads, B's pfet mirror and VR already were.
  Attempt 1 (CI alone moved to VDD, design-time runs d1/d2, commit 20b69f1's other sizes): no clean figure: a second pass restarted from .ic still carried the clock start's kick (+52..+68 ps for 50 ns at code 63), so the droop could not be read. The benches therefore run one transient from .ic and let the loop settle before the droop.
  Attempt 2 (f7308a0's first sizing, VR unchanged: W=8 L=4 diode at 1.6 uA; runs s_63, w_63): code 63, all periods of the droop window: -20.2..+22.8 ps at VDD, -25.0..+25.3 ps at VDD - 90 mV, VC - VR -40..+40 mV. Cause: VR lagged each step by 30 mV and followed it with a ~12 ns time constant (VR - VDD moved from -672 to -642 mV at a drop): the diode at 1.6 uA (~33 kohm) against the five MC2 gates and its own gate. Fix: VR diode W=32 L=1 at ~15 uA (MRN W=0.6 L=0.5): a 13 mV lag for ~1-2 ns (run w_63 of the fix), all periods -11.5..+10.9 ps, and the periods whose edges crossed the line within one level -2.2..+2.3 ps (spinedc bench, first tt run).
- **Settling: 120-250 ns at code 63, ~190 ns at code 0 (pending strobe-duty-loop-settling).** Cause: the slow parasitic poles (sense filter ~7 ns, A's output ~10 ns, the mirror ~8 ns) forced a slow integrator that slewed at ~2.4 mV/ns, and the line's duty moves -0.22 ps/mV of VC - VR at code 0, -0.40 at 16, -0.68 at 32, -1.39 at 63 (held runs plant_*, tt): six times between the codes, so no fixed integrator could settle in tens of ns at code 0 and stay stable at 63.
  Attempt 1 (f7308a0: B's tail scheduled by the thermometer segments, seven equal 4 uA units (stb_dcct), A gain ~5 at 20 uA with 36 kohm loads, B W=8 L=1, mirror W=4 L=1, CI 1.55 pF with RZ 4.5 kohm cancelling the sense pole): codes 0 and 63 settled within 3 ps in 31 and 54 ns (runs s_0, s_63), but code 40 rang (-62 ps kick, +88 ps overshoot, 77 ns) and code 24 took 58 ns (run free, codes 40 and 24); the strobe bench at tt read strobe_step 40.6 ps (limit 40): the loop wandered by up to 28 ps of duty through the sweep. Cause: equal units made the loop at codes 24-40 about twice as fast as at 63, and A's gain of 5 left a linear range of ~27 ps of duty, so the clock's start and the code changes made B slew through the sense filter's lag and overshoot.
  Attempt 2 (the next commit: A W=16 L=8 at 40 uA with 18 kohm loads, gain ~2, the same 0.36 V drop; B W=16 L=1; units W=1 L=8, ~2 uA, half of B's fixed tail): within 3 ps of the settled duty from the clock's start in 26, 42, 40 and 47 ns at codes 0, 24, 40 and 63 (run free, tt), no ringing.
- **The strobe bench with the loop free: coarse steps misread the duty.** What failed: with the loop free and the step left to the truncation-error control outside the measured flights (as the deck took while the loop was held), the loop's integrator wandered over 35 mV through the sweep and the line's duty through the measured pairs by up to 26 ps at codes 36-44 (tt, design-time copy of the bench's run deck, sweep_dbg): the head's per-period duty read +-20-40 ps in the coarse segments at a steady code 0. Cause: the loop integrates the spine head's duty in every period, and a coarse step misreads it. Fix: the 10 ps ceiling through the whole run (the bench's CPU time rises: see strobe-bench-cpu).

## Design failures: the latch clock pair's duty with every loop free (the deskew line's duty loop, the clkduty and deskew benches)

Design-time decks are plain ngspice decks under build/dd of the worktree: the deskew cell
alone with the deskew bench's latches as load, an ideal 800 MHz input whose duty is 40 ps
long until 150 ns and 50 % after, started from a static clock, tt unless named. Signoff runs
are `signoff sim signoff/karlrx.toml BENCH --corner C --samples 0` into build/runs/NAME.

- **CKL duty under mismatch with every loop free (clkduty_mismatch, design review D2): a duty
  loop in the deskew line (dsk_dcc), sensing the latch clock pair, steering the driver's gates.**
  Attempt 1 (decks a0, a1, b1): the means of CKL/CKLB through 40 kohm into an OTA whose two
  drains fed GA/GB, nfet sinks from NDLY. What failed: 16.5 ps left of the input's 40 ps (the
  open loop's settled share about 30 ps: loop gain about 1.4). Cause: the pfet pair in strong
  inversion (about 20 uS against 140 expected), and the means of CKL/CKLB read the off pfet's
  leak as duty: the OTA's unbalanced DC current moved the gates' common mode 0.1 V, the high
  levels parted, SP - SN read -4 mV with CKL +13.7 ps. Fix: a limiter (pfet pair into two
  matched resistors) before the means, five-transistor OTAs with no DC output current at balance.
  Attempt 2 (decks c1-c4): limiter and two such OTAs into GA and GB. What failed: 12.4 ps left
  at 300 ns. Cause: the mirrors' outputs ride the gates' 0.46 V swing and leave saturation at its
  bottom; the gain stayed near 2. Attempt 3 (deck e1): an integrator steering the tops of
  RGA/RGB through 50 kohm. What failed: +66 ps at 120 ns. Cause: the gates reach a new bias only
  through their 64 ns RC, and 50 kohm gave 0.11 V of range. Attempt 4 (decks f1-f5, g1-g5,
  h1-h5): a PI integrator (OTA into RZ and CI) steering a pfet pair's current into GA/GB, sinks
  mirrored from the same units. What failed: rings with a 45-50 ns period (RZ 514 kohm against
  the steering pair's 80 fF gate, and the OTA's mirror node as the steering reference), and with
  an lvt input pair it rested at +17..+19 ps (its output device in triode: VI 0.785 V under its
  source at 0.89 V). Fix: a regular-Vt input pair (source near 1.3 V), RZ about 90 kohm, CI an
  nfet W=6 L=6, a small steering pair referred to the sinks' own diode KD: 0.0 ps left of the
  input's 40 ps, the 40 ps step back within 2 ps in 56 ns (deck h5), code 31 at ss_cold and
  ff_hot -0.9 and -0.5 ps (decks k2, k3). Taken (commit ceea65f).
- **The loop's gate sinks slowed the latch clock's edges (deskew_ckl_edge_max, the deskew
  line's delay).** What failed: with sinks W=40 L=4 (weak inversion, to stay saturated at the
  gates' low swing) CKL's edges took 196-235 ps and code 0's delay grew from 691 to 758 ps (run
  dk7_tt on the working tree after ceea65f; the same deck without the loop: 104-137 ps, 691 ps).
  Cause: at the bottom of the gates' swing the sinks enter triode and their gate-drain
  capacitance (about 0.7 pF each) loads the gates: GA swung 0.46 V against 0.70 V without the
  sinks (decks e_full, e_noact). Fix: sinks W=4 L=0.5 (run dk8_tt, commit b351962: every deskew
  row in its previous standing at tt, edges 109.5-145.6 ps, 0.029 ps/mV).
- **The loop's start in the deskew bench.** What failed: from the operating point with the
  code sweep from 3 ns, code 0 read 728.9 ps rising and 805.4 ps falling (run dk5_tt, working
  tree after ceea65f). Cause: from the balanced start the latch clock pair's first pulse is
  about 0.6 ns long; it kicks the sense filter, drives the OTA to its limit, and the gates
  integrate the full steering current for a few ns: -23..-40 ps for 13 ns, 25-60 ns to recover
  (deck dkt1). Attempt: six 6 ns passes with secant steps on VZ and SP/SN (runs dk4_tt, dk6_tt):
  SP/SN reached their means within 4 mV but VZ's drift stayed 3.5-9.8 mV a window and VZ ran
  100 mV away; not taken. Fix: the code sweep starts after 60 ns at code 0, the loop free from
  the operating point (run dk8_tt: rising and falling within 0.6 ps at every code).
- **clkduty's start with every loop free (clkduty_nominal, clkduty_mismatch).** Attempt 1 (runs
  f1_tt-f6_ss_cold on the working tree after 20b69f1, the strobe line's previous loop): passes of
  5.5 ns (9.5 ns at the full codes) with secant steps on the loop's VZ and the gates. What failed:
  the gates settled (within 2 mV of VB) but VZ's drift did not follow VZ (-161, -61, -112 uV at
  codes 0/0; +1.8, +1.9, +2.3 mV at the full codes). Cause: the static start pulls the sense nodes
  FP/FN (FP - FN 26 mV at codes 0/0 and 47-50 mV at the full codes against a spine-head SP - SN
  within 4 mV), which the integrator then follows. Attempt 2 (run f4_tt): FP/FN started so that
  they reach the spine head's means at the window: drifts of -2.2..-3.6 mV (the kick moved to
  the first stage's outputs). Attempt 3 (run f5_tt): the loop's rest point E0 fitted from two
  passes: drifts of +3.4..+4.3 mV. Attempt 4 (run c1_tt, with the deskew line's loop): eight
  states by secant steps: the gates' difference drifted 0.2 mV a window and grew. Fix: the
  loops start at the operating point's balance values (.ic) and run free for 60 ns (run c3_tt,
  commit 7418c0d with the strobe line's loop merged: -0.68 / +2.74 ps at tt, 132 CPU-s).
- **CKL duty under mismatch with every loop free (clkduty_mismatch, attempt 3 of the circuit: the
  deskew line's duty loop dsk_dcc, merged).** What failed: 30 of 30 samples at tt give -27.66..+22.55 ps
  at codes 0/0 and -55.22..+86.22 ps at the full codes, worst 86.22 ps (sample 18), 5 within 9 ps at
  both (design-time signoff run cdm_7418c0d, commit 7418c0d; nominal 0.15-8.38 ps at the five
  corners, runs c3_tt and cdn_7418c0d). Cause: 60 ns after the start the samples' loops are still
  moving (the strobe line's VZ drifting up to 5.6 mV a window, sample 10, the deskew loop's
  up to 8.2 mV, sample 12): with the clock at its peak the operating point puts
  a mismatched line at one rail, and the loops start from a nominal line's balance. The deskew cell alone
  with its mismatch (design-time decks mm2, mm5, mm11) settles in 120-160 ns to +1.4, +0.4,
  -0.7 ps, so the loop's own offset is not what is left. Fix: not found yet; a bench
  start at each sample's rest within the run time (a longer free run costs about 1.7 CPU-s a ns of
  the whole path), or a loop that settles from such a start in tens of ns.
## Design failures: the lane deck with every loop free (design review D1, D4, D5)

Runs named here: design-time decks of benches/lane.py's functions at tt, codes 25/17 (build/dev, not
committed: s1-s5), each on the commit named; signoff runs `signoff sim signoff/karlrx.toml lane --corner C`
(run folder build/signoff/karlrx.sim.lane/spec/lane/C, kept as build/runs/lane_C).

- **The strobe line's duty loop freed from the operating point did not settle in a 100 ns pass** (commit
  a9eece1, the previous loop, deck s1). What failed: from the deck's operating point (clock at its midpoint,
  VC = VR by the loop's symmetry) its integrator moved 1.1294 -> 1.1355 -> 1.1170 V over the pass's last two
  20 ns windows, and the coupling gates still sat +31/+24 mV from VB; 122 CPU-s. Cause: the loop slews for
  120-250 ns (pending strobe-duty-loop-settling); the coupling's bias VB follows the gates through the
  driver's common source, so the coupling relaxes more slowly than its 64 ns RC. Fix: shorter passes with the
  start found otherwise (next items).
- **Initial conditions on the coupling gates kicked the lane clock** (a9eece1 with the gate start by secant,
  deck s4, 72 ns). What failed: 10 errors in 88 bits, the gates +236/-195 mV from VB, CKL duty +169 ps.
  Cause: with the clock still at its midpoint the clock path's current-mode stages balance at the operating
  point, a metastable state: a strobe-loop start 5 mV off its balance left the coupling's drains at
  1.02/1.80 V in the lane deck and 1.39/1.43 V in the pass's, so gates set for one sat ~0.4 V off in the
  other. Fix: the clock still at a quarter of its swing before its first edge (every stage rests on one side,
  the same in every deck), the gates set from each capacitor's voltage against the deck's own static drains,
  and the deck checks its static drains against the passes' (0.0 mV at tt, run below).
- **A secant on the strobe loop's drift found no settled state** (a556b26 and 1b9ae3d's first form, decks s5):
  the integrator drifted +10.6 and +10.3 mV/ns (redesigned loop) from two starts 20 mV apart, so the secant ran
  to its 100 mV clamp, and the deck's integrator then moved +90 mV over 72 ns. Cause: over 40 ns the loop is
  slewing, not in its linear range, so its drift does not fall with the start's distance. Fix: the loop
  starts at its balance (VC = VZ = VR, sense means at the spine head's mean level, from an operating point of
  the same deck), as its schematic's note prescribes; the passes now set the coupling alone.
- **With the clock still at its midpoint the redesigned loop flipped the still line** (1b9ae3d's first form,
  deck s5): lane-clock edges at 1.0, 2.4, 3.6 and 5.1 ns, before the clock reached the pads (6.1 ns), and the
  bench stopped ("first edge precedes the host's"). Cause: the loop's first moves after t = 0 unbalanced the
  balanced still line. Fix: the still level at -0.25 (as above).
- **The strobe loop does not settle within the lane's run** (open; signoff run of 1b9ae3d at tt,
  build/runs/lane_tt). Figures: VC - VR -6.51 mV at VDD and -8.44 mV at VDD - 90 mV (means), but over
  -216.5..+53.0 mV; its integrator VZ moved +97.8 mV from the first to the last 20 ns after start-up; the CKL
  high time less half the period averages -0.4 / -4.8 ps at the two levels but spreads -32.0..+65.6 and
  -45.2..+125.0 ps edge to edge. The locked rows hold there (0 errors in 264 bits, 0.1663 ps/mV, eye agreement
  4.87 %). Cause not found in this part: both settling passes read a +9.9 mV/ns drift from the balance over
  20-40 ns at code 25; the loop is the strobe line's cell (pending strobe-loop-lane).
- **Energy at the full supply above the stretch row, before the leaner deserialiser** (signoff run of 1b9ae3d
  at tt): 8.232 pJ/bit at a steady 1.80 V (the charge of the full-supply words times 1.80 V; lane 11.529 mW,
  clock path 13.132 mW), 7.871 over the drooped supply (the figure the row read before, 7.857 at dad3d4e). Fix:
  none in this part; with the leaner deserialiser merged the row reads 7.881 pJ/bit at 1.80 V (lane
  10.971 mW, clock path 13.112 mW; 7.542 drooped; signoff run of fddc25a at tt, build/runs/lane_tt).
- **Run time** (lane-runtime; signoff runs at tt): 659.6 CPU-s in all at 1b9ae3d (code sweeps 224.8, settling
  passes and the operating point 87.8, whole deck 306.8) and 812.6 at fddc25a with the redesigned loops and the
  leaner deserialiser merged (sweeps 421.1, settling 104.5, whole deck 245.4), against 480; the previous
  figures were 953-1065 (.ci/run of a98baed). The leaner deserialiser took the whole deck from 306.8 to 245.4
  CPU-s; the strobe sweep now settles its free loop 60 ns (the strobe bench's deck).
- **With both lines' loops merged, neither loop nor the coupling settles within the lane's run** (open;
  signoff run of fddc25a at tt, build/runs/lane_tt; pending strobe-loop-lane): strobe loop integrator +96.1 mV
  and deskew loop integrator +39.3 mV from the first to the last 20 ns after start-up, coupling gates +61.5 /
  +54.3 mV from VB; CKL high time less half the period +6.7 / +8.8 ps on average at the two supply levels,
  -10.6..+125.1 ps edge to edge; 0 errors in 264 bits, 0.1912 ps/mV, eye agreement 5.16 %. Cause: the two
  40 ns settling passes read both loops still drifting (+2.0 and +3.7 mV/ns) from their balance, and the
  coupling gates still +83 / +37 mV from VB at the second pass's end, so the start is the loops' balance, not
  their settled state. Not mended in this part (a longer pass costs about 1.3 CPU-s a ns). A second cause for
  the coupling, found reading the merged deskew line: its loop's actuator (dsk_dcc) steers a current into GA
  and GB against its sinks, so once that loop is merged a mean current may flow in the gate resistors and the
  settled gate mean need not equal VB; the start estimate (each capacitor at its drain's mean less VB's mean)
  assumes it does. The same holds at ss_cold (signoff run of fddc25a, build/runs/lane_ss_cold: gates +121.5 /
  +107.5 mV from VB, GA moving -42.4 mV; strobe loop integrator +126.0 mV, deskew loop +40.1 mV; locked rows met).
  A start from each capacitor's voltage at the end of a longer pass would not assume it.
- **The five corners with every loop free** (design-time signoff runs build/runs/lane_C on the code of commit
  fddc25a; later commits up to 46c282e change docs and the start-up script only). Every locked lane row met:
  0 errors in 264 bits (256 at ss_cold), 700 mVppd, 90 mV, 0.1282-0.2834 ps/mV (ss_hot the most), eye
  agreement 3.04-5.16 %; energy at the full supply 7.881 pJ/bit at tt (7.187 at ss_cold, 7.297 ss_hot, 9.226
  ff_hot, 8.684 ff_cold, each at its corner's VDD; the row is tt's). Not settled within the run at any corner
  (pending strobe-loop-lane): strobe loop integrator +86.6..+136.2 mV, deskew loop +20.6..+59.5 mV from the first
  to the last 20 ns after start-up; CKL high time less half the period +2.5..+14.0 ps on average at either
  level. Run time 659.8-818.7 CPU-s a corner (pending lane-runtime).
- **The start-up run does not show the coupling settled within 700 ns** (make lane-startup, design-time run of
  commit 46c282e at tt, build/signoff/lane_runs.sim.lane_startup; doc/lane_runs.md). The lane clock's phase
  settled within 3 ps at 178.4 ns and its high time at 182.1 ns, the deskew loop at 206.3 ns and the strobe loop
  at 375.0 ns, all before the first count at 1051.7 ns; the coupling gates' means still moved by more than 1 mV
  up to 688.8 ns, inside the closing 50 ns against which they are judged. Cause: the coupling's bias settles
  with a time constant of hundreds of ns (VB follows the gates through the driver's common source). Not mended:
  a longer run (about 1.25 CPU-s a ns) would show whether it settles before 1051.7 ns (pending latch-clock-startup).


## Design failures: integration of the free loops (merge of the strobe line's loop, the deskew line's loop, the leaner deserialiser, the model's phase and the lane deck)

- **clkduty_nominal at ss_hot with the strobe line's final loop.** What failed: 14.605 ps at the full codes (limit 9; -2.745 at codes 0/0), where the same bench read 3.675 ps with the strobe line's loop of commit 3222931 (run cdn_7418c0d); ss_cold 0.245, ff_cold 0.485, ff_hot 7.9 ps (signoff sim of the clkduty bench on commit a3a0446, run cdnom), tt 3.04 ps (make clkduty-mc on commit 2b49fba). Cause: the bench reads two periods 60 ns after its start from the operating point's balance; at the full codes at ss_hot the loops still move over those periods (key clkduty-settling), and the strobe line's final loop (its tail a resistor, commit 3c0272d) moves the start's kick there. Fix: not made; pending with its figures.
- **The model branch's return to the older strobe-line loop.** What failed: the model's clock deck could not measure its in-place term at ss_cold with the loop of commit f7308a0 free (VC - VR ran to +330 mV in 25 ns and the latch clock stopped), so that branch reverted the loop (commit e04d4e8). Cause: the first redrawn loop from a balanced operating point. Fix: the merge takes the strobe line's loop as on its own branch (commit 3c0272d and later), not the revert; the model's clock deck runs with it in CI.
- **CKL duty under mismatch moved out of CI.** What failed: clkduty_mismatch, 30 samples with every loop free, takes about 70 CPU-minutes (4304 CPU-s for tt and its samples, run cdm_7418c0d) against the architecture's 15 for the whole clkduty bench, and is unmet (worst 75.25 ps, make clkduty-mc on commit 2b49fba). Fix: the row runs outside CI by `make clkduty-mc` (its own configuration, signoff/clkduty_mc.toml), every sample recorded in doc/clkduty_mc.md; the model's duty line takes that record's worst (model/duty.py) while the row is unmet.
- **The model's clock deck stopped at ss_hot and ff_hot with the deskew line's duty loop in place.** What failed: the lane bench (and so the model bench) ended "clock deck: the lane's far end to CKL, both edges' mean, not settled (hi): over 4.8 ps" at ss_hot and "over 3.6 ps" at ff_hot (.ci/run of commit 00fb4f8, stopped when it showed; the common-mode runs of commit a3a0446 at those corners stopped the same way), against the deck's own 3 ps settling check. Cause: the deck's window opened 3 ns after the clock's first edge, while the deskew line's duty loop (merged after the model's term K was built) and the latch clock driver's coupling still moved from the start's kick. Fix: the window opens 60 ns after the first edge, as the clkduty bench reads its periods (commit d8eae8f: the mean moves by 0.0-0.1 ps over the window at all five corners, signoff sim of the model bench on that tree); the clock deck costs about 5 times as much (its 10 ps step ceiling over 60 ns more).

## Design failures: the crossed corners on commit 63ecac1

Each short block bench (strobe, clkduty, clkrx, digital, spinedc, deskew, clkdet, latch, preamp,
rl) ran once at each of the eight crossings of signoff/crossed.toml on commit 63ecac1, outside CI:
`signoff sim signoff/crossed.toml BENCH --corner CROSSING --samples 0 --out build/x/BENCH_CROSSING`,
two runs at a time, 80 runs, 10236 CPU-s in all. All 80 ended and printed every row of their bench;
none was voided. Every row of the strobe, clkrx, digital, clkdet, latch, preamp and rl benches held
at all eight, and so did every locked row on the block benches. What failed, with the cause where the
runs' own figures show it; nothing is mended here.

- **spine_duty_c0 at fs_hot** (spinedc, run build/x/spinedc_fs_hot). What failed: 9.1676 ps at the
  droop's low level, code 0, against 9 (high level 7.09-7.36 ps). Cause, from the run: not settling;
  the far-end duty at code 0 rests at 8.41 ps over the last 15 ns before the droop (settled at 40.2 ns)
  with VC - VR averaging -30.3 mV at VDD and -32.0 mV at VDD - 90 mV, and the low level adds about
  0.8 ps. The code-0 rest is largest at the hot crossings (5.84 ss_hot_rclow, 7.24 ff_hot_lowv,
  8.41 fs_hot; 1.13-3.76 ps at the other five): the loop holds the spine head, which it senses,
  and the far end reads the spine's and its loads' own duty on top; this run does not split the two.
- **duty_loop_settle_c63 at four crossings** (spinedc, runs build/x/spinedc_ss_cold_rclow,
  _ss_hot_rclow, _ff_hot_lowv, _ff_hot_rchigh). What failed: the strobe line's duty loop settles
  (last far-end period more than 3 ps from its rest) at 63.65, 70.15, 66.42 and 80.56 ns after the
  clock's start at code 63, against 60. Cause, from the runs: the start's kick at code 63 (the largest
  far-end duty from the rest) is 27.9, 81.5, 88.1 and 113.5 ps there, the line's delay 1.86, 2.17,
  2.19 and 2.57 ns; at code 0 (kick 6.9-22.6 ps) every crossing settles within 27.6-50.0 ns. The
  kick alone does not set it: ss_cold_highv (124.9 ps) settles at 49.0 ns and fs_hot (179.9 ps) at
  57.9 ns; these runs do not split the cause further. At the locked ss_hot and ff_hot the loop
  already settles at 59.3 and 58.9 ns (.ci/run of commit d8eae8f).
- **clkduty_nominal at ff_hot_rchigh and fs_hot** (clkduty, runs build/x/clkduty_ff_hot_rchigh,
  build/x/clkduty_fs_hot). What failed: CKL duty at the full codes -66.83 ps and +17.055 ps against 9
  (codes 0/0: 1.74 and -3.955 ps). Cause, from the runs' clkduty: lines: over the measured periods at
  the full codes the deskew line's loop VZ drifts 3.78 and 1.85 mV and GA - GB -38.5 and -4.76 mV (at
  the full codes of the six crossings that met, at most 1.10 and 1.57 mV in magnitude), so the bench reads the path 60 ns after
  its start while the deskew line's loop and the coupling gates still move, as at the locked ss_hot
  (pending clkduty-settling). At ff_hot_rchigh the same line's CKL high level is 1.12-1.15 V (deskew
  bench, next item), above interface 3's 1.05 V.
- **The deskew line's CKL high level** (deskew, runs build/x/deskew_CROSSING). What failed:
  deskew_ckl_high_min 0.764 V at ss_cold_rclow, 0.791 at ss_hot_rclow, 0.846 at ff_hot_lowv, 0.830
  at ff_cold_lowv (at least 0.85), and deskew_ckl_high_max 1.147 V at ff_hot_rchigh (at most 1.05);
  0.96-1.05 V at sf_cold, fs_hot and ss_cold_highv (sf_cold's highest 1.04997 V).
  Cause: the high level is the driver's tail current (mirrored from NDLY) times a res_high_po
  (dsk_out), so it follows the passives corner apart from the transistors: low at all four
  crossings with low passives, high with high passives and fast hot transistors.
- **deskew_range_arch at ss_cold_rclow** (deskew, run build/x/deskew_ss_cold_rclow). What failed:
  320.71 ps against 330 (the locked deskew_range's 300 holds; smallest step 9.6 ps). Cause: the
  current-mode stages' delay is R x C of poly and capacitors, shortest with low passives, and slow
  cold transistors give the least of it; 342.1-458.6 ps at the other seven.
- **deskew_step_arch at ff_hot_rchigh** (deskew, run build/x/deskew_ff_hot_rchigh). What failed:
  16.15 ps against 16 (the locked deskew_step's 30 holds). Cause: the same R x C, longest with high
  passives; range 458.6 ps there.
- **deskew_ckl_edge_max at all eight** (deskew runs). What failed: the slowest CKL 20-80 % edge is
  128.0-182.1 ps (ss_hot_rclow the slowest) against 90. Cause: as at the five corners (pending
  karlrx:spec:deskew_ckl_edge_max): the resistor-loaded pfet driver and the pre-driver's RC.
- **deskew_power at all eight** (deskew runs). A row of tt alone, which `--corner` judges at each
  crossing: 5.37-6.42 mW against 1.5, unmet at tt too (pending karlrx:spec:deskew_power).

Met, but within 1 % or a few ps of the limit: strobe_step 39.4 ps at ff_hot_rchigh (40; smallest step
6.2 ps there), deskew_ckl_high_max 1.04997 V at sf_cold (1.05), latch_clk_q 552.4 ps at ss_cold_rclow
(575), duty_loop_settle_c63 57.88 ns at fs_hot (60), digital_en_delay 9.48 cycles at ss_cold_rclow (10).

## Design failures: the CKL duty read after the loops rest (the clkduty bench and its mismatch run)

Design-time decks are copies of a signoff run's deck with the free run lengthened and the loop
nodes written out; signoff runs are named by their run folders under build/x.

- **clkduty_nominal at ss_hot read before the loops rest.** What failed: 14.605 ps at the full
  codes (limit 9). Cause: the bench read its two periods after 60 ns of free run, while the
  loops were still settling from the start: a copy of its ss_hot deck run to 300 ns (commit
  e630adb) read the CKL duty at the full codes +30.1 ps at 60 ns, -2.7 at 80 ns, +1.3 at 100 ns
  and +0.55 ps at 300 ns, the deskew loop's VI - KD within 1 mV after 120 ns. Fix: the bench's
  free run is one line of its deck, now 100 ns (commit 974705d): tt 0.4, ss_hot 1.15, ff_hot
  1.75 ps (runs cdn100_ss_hot, cdn100_b), about 1.7 CPU-s a ns more per code set.
- **CKL duty under mismatch (clkduty_mismatch, attempt 4: the bench reads after the loops
  rest).** What failed: the 30-sample run with every loop free read 75.25 ps at 60 ns (make
  clkduty-mc on commit 2b49fba) while its samples' loops were still moving; a copy of sample 3's
  deck run to 400 ns at the full codes (commit 2b49fba's run deck) settled from -171 ps at 30 ns
  to -1.0 ps by 300 ns. Change: the mismatch run outside CI sets the free run to 300 ns (a
  command bench, benches/clkduty_mc.py --bench; commit e630adb). Figure: every sample's loops
  rest over the measured periods (each integrator drifts by tens of uV at most), worst 15.65 ps
  (sample 16, the full codes; 14.9 at codes 0/0), -13.4..+14.9 ps at codes 0/0 and
  -12.35..+15.65 ps at the full codes, 23 of 30 within 9 ps (make clkduty-mc on commit e630adb,
  doc/clkduty_mc.md). Cause of what is left: the samples' codes 0/0 and full-code figures agree
  within a few ps, so one offset of the deskew line's duty loop dominates, not the line: the loop
  equalises the means of its two limiter loads, and a mismatch of those loads (RLA/RLB,
  res_high_po 0.35 x 22 um), of the OTA's pair (MA/MB, pfet 8/1) or its mirror (MD/MO, nfet
  2/2) reads as duty (an estimate from the devices: about 3 ps of duty per 1 % of load mismatch,
  about 1.2 ps per mV at the OTA's input; not simulated device by device). Fix: not made; the
  next attempt is larger sense devices in dsk_dcc (wider loads, a larger OTA pair and mirror),
  which changes the deskew line and every table. The model's duty line takes this run's worst,
  15.65 ps (model/duty.py).

## Design failures: the run time of the model and lane benches (design review D5)

Design-time decks in the worktree's build/ck (not committed) on commit 63ecac1 (the circuits and
decks of commit d8eae8f), run with signoff's ngspice start-up settings (hsa compatibility);
references: the model bench's clock decks as at commit d8eae8f (run folders
build/signoff/karlrx.sim.model/spec/model/CORNER of the main tree, decks identical to this tree's,
window 60 ns after the first edge). CPU seconds are read under a machine load of about 9 on 8 cores, so they run above the CI
run's (the VDD clock deck at tt: 199.3 CPU-s in run lane1_tt against 137.5 in the reference).

- **The VDD - 90 mV clock deck started from the VDD deck's state, attempt 1: one deck with the
  supply stepped after the VDD window** (decks s1_tt, s1_ss_hot: the supply ramped down 90 mV over
  0.5 ns at 65.6 ns, run to 91 ns; 251.2 and 234.4 CPU-s). What failed: the arrival at the strobe
  line's input, its high time and the pad slope agree with the VDD - 90 mV deck from 2 ns after the
  step (within 0.07, 0.12 and 0.001 ps at tt; 0.10, 0.19, 0.001 at ss_hot), but the lane's far end to
  CKL, both edges' mean (the in-place term K), is still +7.0 ps (tt) and +7.5 ps (ss_hot) off 21 ns
  after the step (rising +8.2 / +11.2, falling +5.9 / +3.8 ps), closing by about 0.1 ps a ns. Cause:
  the coupling capacitors of the latch clock driver keep their charge through the step, and the
  settled charge differs between the levels: -48.6 / -64.8 mV from the VDD window to the VDD - 90 mV
  window at ss_hot (deck r1_ss_hot against e1_ss_hot; the drains' means move -85.0 / -82.0 mV, the
  gates' only -36.4 / -17.2 mV); the gates relax through their 28-square xhigh_po resistors into the
  14 x 14 um MIM capacitors with VB following through the driver's common source, a time constant of
  about 60 ns. Fix: none.
- **Attempt 2: a VDD - 90 mV deck from its own operating point, every state net moved by how far the
  VDD window sat from the VDD operating point** (decks e1_tt, e1_ss_hot; both duty loops' integrators,
  controls and sense means, and each coupling capacitor's charge; the patch is kept beside the decks).
  What failed: the gates started at 0.735 / -0.098 V (tt) and 0.871 / -0.131 V (ss_hot), the latch
  clock pair gave no crossings in the windows opening before 7 ns (tt) and 17 ns (ss_hot) after the
  first edge, and 28 ns after the first
  edge K was still +2.1 ps (tt) and +9.4 ps (ss_hot) off, each edge -9.7 / +13.8 and -48.5 / +67.2 ps;
  the lo deck cost 96-100 CPU-s for 33.6 ns with its operating point (7-15 s an operating point).
  Cause: with the host clock at its midpoint the operating point leaves the driver's pre-stage drains
  far apart (XA / XB 1.709 / 0.805 V at ss_hot and 1.878 / 1.217 V at ff_hot, VDD), far from their
  running means, so an offset from one level's operating point does not carry to the other's: the
  operating points put the capacitors -42.1 / -29.3 mV apart between the levels at ss_hot, where the
  60 ns decks settle them -48.6 / -64.8 mV apart. Fix: none.
- **Attempt 3: the VDD deck's coupling started as a balanced clock leaves it** (the settling passes'
  estimate, each gate at its drain's static level less the drains' mid-level plus VB; deck g1_ss_hot,
  40 ns). What failed: each edge's far end to CKL ran away from the 60 ns deck's, +67.5 / -57.9 ps at
  34 ns, K +4.8 ps. Cause: the deskew line's duty loop steers a mean current through the gate
  resistors, so the settled gates do not sit at VB (as the lane deck's notes say). Fix: none.
- **Shorter windows from each level's own start** (read from the reference decks' raw files, no
  new run). K, the arrival and the high time are within 0.5 ps of the 60 ns window's from 30 ns at
  every corner but ff_hot (1.0-1.7 ps, within 0.7 ps from 50 ns); each edge's far end to CKL takes
  longer: at 30 ns up to 14.6 / 15.3 ps off (ss_hot VDD / VDD - 90 mV) and 10-17 ps at ff_hot, and at
  ff_hot it still moves 2.1 ps between the windows at 58 and 60 ns, so no other start agrees with the
  60 ns deck's edges within 1 ps there. Not taken: the clock deck keeps its 60 ns at each level
  (pending model-runtime).
- **The lane bench's settling passes** (lane-runtime). What changed: one 40 ns settling pass in place of
  two before the whole deck (commit 1364f84). The second pass had moved the coupling capacitors' start
  by 7.3 / 7.6 mV at tt and 13.0 / 13.5 mV at ss_hot, while the whole deck's own coupling gate GA moves by
  54-85 mV during its run. Figures, one pass (signoff sim runs lane1_tt, lane1_ss_hot of commit 1364f84)
  against two (design-time runs lane0_tt, lane0_ss_hot: the same tree and signoff environment with two
  passes): 0 errors in 264 bits at both; 0.1911 / 0.1912 ps/mV (tt), 0.2714 / 0.2713 (ss_hot); eye
  agreement 5.44 and 5.08 % at both; phase_model_error 15.3 and 7.7 ps at both; VC - VR -16.10 / -16.84 mV
  at both (tt), -37.39 / -37.60 against -37.40 / -37.60 mV (ss_hot); the lane clock's duty +6.9 / +8.5 ps
  at both (tt), +10.9 / +13.8 against +11.0 / +13.9 ps (ss_hot); the deskew loop's VI - KD within 0.15 mV;
  energy 7.888 and 7.304 against 7.888 and 7.303 pJ/bit. The settle step took 89.3 and 95.5 CPU-s
  against 137.3 and 137.5 (the one-pass runs under the heavier load: their code sweeps read 623.2 and
  628.1 CPU-s against 488.5 and 493.9); the bench 1463.6 and 1440.7 CPU-s against 1330.8 and 1282.7, both
  above the architecture's 480 (pending lane-runtime). The model steps are untouched. At ss_cold and ff_hot
  with one pass (signoff sim runs lane1_ss_cold, lane1_ff_hot of commit 5d62ed7, no two-pass run beside them)
  every locked lane row reads as in the .ci/run of commit d8eae8f (0 errors; 0.1663 and 0.1850 ps/mV against
  0.1663 and 0.1851; eye agreement 3.56 and 3.22 %; phase_model_error 16.9 and 6.6 ps); the settle step took
  57.5 and 51.3 CPU-s, the bench 1206.6 and 1191.1. Under --corner signoff judges the energy row (tt's) at
  ff_hot too: 9.234 pJ/bit there, as before (9.226 in the lane runs of commit fddc25a).

## Design failures: the model's pulse and preamp decks without the held latch clock (design review D1)

- **A static clock path leaves the latch pair half on.** What was tried: the model's pulse and preamp
  decks hold the latch clock pair with sources (CKL at 0, CKLB at the supply; pending
  model-latch-clock-held); in their place, the clock path from the pads with the host's clock held at
  +1 (clkpath and the lane's clock branch, as in the model's clock deck). Figure: the operating point of
  the model's clock deck with the host clock held at +1 (tt, design-time deck on commit ed3fa20, HOME at
  the run's spice folder for its .spiceinit) puts CKL at 0.4877 V and CKLB at 0.4875 V, and a 3 ns
  transient from there keeps them. Cause: the deskew line's last stage drives the latch clock pair
  through coupling capacitors (dsk_out), whose gates rest at their bias VB when the clock stands still,
  and its cross-coupled keeper does not pick a side; the spine's far end reads 1.793 / 1.418 V. Both
  latches then sit half on, a state the preamp never drives in operation. Not used; the next attempt is
  a running clock in the decks (the clock deck's structure, the data pulse after its window), whose
  latch kickback the pulse record and the Wiener model's step must then tolerate.
- **The pulse with the clock running: the record holds, the preamp output carries the kickback.**
  What was run: the model's clock deck at tt (its host clock, channel, clkpath and the lane's clock
  branch with the sampler, every loop free from its operating point, 10 ps ceiling), its data pair at
  +1 with one -1 bit launched at 64.5 ns, after the clock deck's window, run to 78.5 ns (design-time deck
  on commit 93b8fd9, 84.6 CPU-s), against the model's pulse deck of the .ci/run of 93b8fd9 (latch clock
  held, a +1 bit from a -1 idle, negated for the comparison, both aligned on the bit's launch).
  Figures: at the preamp input the two pulses agree within 0.5 mV (0.06 mV rms; peak 208.4 and
  208.1 mV, zero crossings within 0.2 ps), so the pulse record does not depend on the held clock; at the
  preamp output they differ by up to 43.6 mV (9.9 mV rms; peak 731.0 against 718.5 mV), the latches'
  kickback at each clock edge, and its zero crossings move by -1.2 and +2.8 ps. Not yet used: the
  preamp deck's DC transfer and 4 mV step need a latch state the clock does not pass through
  statically (the static path leaves it half on, above), and the model's large-signal term reads the
  output crossings.

## Design failures: the store of finished runs (architecture, section 4, run time)

- **A reused run overwrote the bench's own output.** What failed: the .ci/run of commit ed3fa20 (the
  first with benches/simstore.py) printed no figure of the model and lane benches at any corner and
  none of the strobe bench at two: their command.log held two lines of the deskew bench. Cause: the
  store took as a run's outputs every file of the run folder that changed while ngspice ran, and
  signoff writes the bench's own stdout, command.log, in that folder; a bench that reused the run
  copied the first bench's command.log over its own. Fix: a run's outputs are the files it wrote that
  its deck names (the raw files of its `write` lines); the store's test writes a bench log beside the
  run and checks that it is not copied.
## Design failures: the deskew line's duty loop under the droop (bench deskewdc, design review D1)

The bench deskewdc (the deskew line with its duty loop dsk_dcc free, the deskew bench's latch
load, the 90 mV droop toggled every word, codes 0 and 31) was built on commit 0b7f57d. Design-time
runs are plain ngspice runs of the deck with the corner's header and the cells of the deskew
bench's netlist; signoff runs are `signoff sim signoff/karlrx.toml deskewdc --corner C` into
build/runs/dkdc_C (runs dkdc_C of commit 0b7f57d).

- **The first CKL period's high time** (design-time run at tt, before commit 0b7f57d). What failed:
  the deck stopped at code 0, "CKL period after 2.046 ns not measured (high -0.637 ns)". Cause: from
  the static balance the pair's first crossing after the clock's start is a falling one (1.41 ns;
  the first input edge gives CKL no rising crossing from the balance), and the high time's falling
  crossing was searched from the search's start, ahead of the period's rising crossing. Fix: each
  period's high time and period are measured from 50 ps before its own rising crossing.
- **A 20 ps step ceiling** (design-time runs at tt, 10 and 20 ps). The rows read 1.23 against
  1.39 ps at code 0 and 1.52 against 1.74 ps at code 31, the settling 25.8 against 27.0 ns at
  code 0 (one CKL period earlier) and 31.19 ns at both at code 31, in 43 against 61 CPU-s. Not
  taken: the settling read moves by a period, and the 10 ps deck stays within the run-time aim.
- **Result** (runs dkdc_C of commit 0b7f57d). Met at all five corners: CKL duty at the levels
  0.96-3.07 ps at code 0 and 1.50-3.07 ps at code 31 (ff_hot the largest: +1.06..+3.07 ps at
  VDD - 90 mV against -0.97..+0.96 ps at VDD); settling from the clock's start 15.8-33.5 ns at
  code 0 and 20.0-40.1 ns at code 31 (ss_hot the slowest), from a kick of 10.0-18.8 and 15.1-29.1 ps.
  Periods in flight across a supply edge 3.9-6.2 ps at code 0 and 6.3-8.6 ps at code 31 (printed,
  no row). The loop's state: VZ from 5.6 mV below to 1.6 mV above its settled value over the droop, and
  moving -1.46..+0.59 mV over the 12.5 ns before the droop (not yet quite at rest; its duty is
  within 3 ps of the settled value from the settling time on); VI - KD settles at +0.06..+10.2 mV
  and jumps about +40..+58 mV at each supply step up and -35..-52 mV at each step down, averaging
  +13.1..+27.1 mV at VDD and -10.9..-16.0 mV at VDD - 90 mV over the levels. Cause of the jumps:
  VZ (on CI to VSS) and KD (a diode to VSS) share the rail, but VI, the integrator's output, is a
  high-impedance node between the pfet pair's drain (its source TA follows VDD) and the nfet
  mirror, and the supply step couples onto it; RZ and the gates' 64 ns coupling filter the steering
  it causes, and the duty moves by at most about 2 ps between the levels. No cell changed.
  The bench takes 62.6-75.5 CPU-s a corner (three runs at a time).
- **At the crossed corners** (`signoff sim signoff/crossed.toml deskewdc --corner NAME --samples 0` on
  commit 0b7f57d, run folders build/x/deskewdc_NAME). Met at all eight: CKL duty 1.24-3.90 ps (fs_hot
  the largest, 3.90 ps at code 31), settling 10.7-48.8 ns (fs_hot the slowest: 45.9 ns at code 0,
  48.8 ns at code 31), kick 8.6-36.2 ps (ff_hot_rchigh), periods in flight across a supply edge up to
  10.05 ps (fs_hot, code 31; printed, no row); 67.8-78.7 CPU-s a run.
