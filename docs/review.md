# karlrx review table

One row per finding of the plan's design review (*karlrx design review of the
plan*, R1..R12): the test or run that answers it, and where it stands. "Here"
means built in the first-cut lane (issue "The whole lane in first-cut
transistors"); figures are in the datasheet with the run that made each. The
second review's cases are in *Second review of the plan: cases that held*.

| id | finding, in short | test or run that answers it | where it stands |
|---|---|---|---|
| R1 | plain CMOS clock delay moves ~2.8 ps/mV per ns; the row is 0.5 ps/mV | strobe and deskew benches print `ps_per_mv` (worst of code 0 and full code, rising and falling); clkrx bench prints its own; the lane prints `clk_data_ps_per_mv` from the droop in its run, rising and falling CKL edges apart | benches built here, at all five corners. Unmet: the lane reads 1.59 ps/mV at tt, 0.74 at ff_hot, 0.93 at ff_cold (.ci/run of commit 6fa783c): the delay lines slow at droop (their current-limited part is near neutral, their restoring inverters are not) and the strobe line is 1.6-2.2 ns at code 0; open in the pending list |
| R2 | clock preamp offset turns into CKL duty error | `clkrx_duty` row (nominal, every corner) and `clkrx_duty_mismatch` (30 samples at tt, every sample within 9 ps) | rows built here; the mismatch row is unmet (σ about 7 ps, from the ckbuf's own mismatch) and open; the model's use of the worst duty comes with the model |
| R3 | switched inverter loads spread 2.4-2.9x over corners | strobe and deskew benches at all five corners, code-0 delay and every step printed | here: current-limited cells spread about 1.5x; the locked step, monotonic and range rows are met where run. The architecture's tighter targets (strobe 1.05 ns at every corner, deskew steps 10-16 ps) are not all met: listed |
| R4 | strobe reach less than UI + window; deskew sweep narrower than a window | cocotb: host phase over a whole UI, pair skews within +-150 ps, at every corner's tables | not built yet (logic); the strobe range is printed per corner here |
| R5 | lane codes from a Python emulation on nominal tables | the model bench runs the SystemVerilog training on fresh tables at both supply levels; its codes drive the lane | not built yet (logic, model). Until then the lane bench picks its codes from its own sweep in the same run, and says so |
| R6 | code jumps squeeze clock edges; div4 runts | transistor bench of clkpath + div4 walking codes 0-63-0 at ss_cold and ff_cold; cocotb on code_slew | not built yet (logic) |
| R7 | no clock: no word clock, stuck lanes pass | clkdet in transistors (digital bench: EN after clean cycles, EN fall after stop, floating and chattering input); cocotb on clock absence and stuck lanes | clkdet built and run here; the cocotb cases come with the logic |
| R8 | preamp output CM too low at ss_cold in the droop | preamp bench at VDD - 90 mV, input CM 1.0/1.2/1.4 V: rows `preamp_gain`, `preamp_bw`, `preamp_cm_low`, `preamp_cm_high` | here, met at all five corners (gain 3.29-4.54, bandwidth 1.65-2.27 GHz, output CM 1.04-1.08 V; .ci/run of commit 6fa783c) |
| R9 | latch offset left out of the offset plan | the offset row (30-sample staircase) plus preamp-only and latch-only sigma | not built yet (offset bench); design-time estimates: preamp 2.2 mV sigma (30 samples, outside the tree), latch ~6.6 mV at its input (from the kit's matching constants, not simulated) |
| R10 | linear PDA at a limiting preamp output | the model's Wiener preamp; pytest on a hand-worked nonlinear case; `eye_agreement` at all corners | not built yet (model); the lane prints its eye height at the preamp output |
| R11 | launched swing read across the receiver's termination | the lane prints `launch_mvppd` from a replica of the same host subcircuit, same parameters and pattern, into 100 ohm | here: 700.0 mVppd at tt, ff_hot, ff_cold (.ci/run of commit 6fa783c) |
| R12 | LD crossing tested at two corners only | word index constant for every deskew code 0..31 at every corner | partly: LD is now launched on CKS's rising edge (the deskew line's code-0 delay puts every lane clock 0.55-1.3 ns behind CKS, so the plan's launch from the falling edge missed: design failures, digital cells); the digital bench checks word order with the lane clock 0.55 and 1.3 ns behind CKS at every corner, and fails in its VDD - 90 mV runs at tt, ss_hot and ss_cold (open; met at ff_hot and ff_cold, .ci/run of commit 6fa783c); the sweep over every deskew code in transistors is not built yet |
