# Delay lines and bias: design failures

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
