# Design failures: digital cells (clkdet, div4, deser) and their bench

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
