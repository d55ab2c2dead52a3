# karlrx review table

One row per finding of the design reviews (*karlrx design review of the plan*:
R1..R12 of the plan's review and L1..L10 of the review after the first lane):
the test or run that answers it, and where it stands. The second review's
cases are in *Second review of the plan: cases that held* (doc folder). Block
figures below come from `signoff sim signoff/karlrx.toml BENCH --corner C` on
the commit named (the branch each part was built on, merged into main
unchanged); lane, model and logic figures from the CI run named in the README.

| id | finding, in short | test or run that answers it | where it stands |
|---|---|---|---|
| R1 | plain CMOS clock delay moves ~2.8 ps/mV per ns; the row is 0.5 ps/mV | strobe and deskew benches print ps/mV at every code, both edges, VDD against VDD - 90 mV (rows `strobe_supply` <= 0.15, `deskew_supply` <= 0.10); clkrx bench, clock receiver minus data preamp (`clkrx_supply` <= 0.2); the lane's `clk_data_ps_per_mv` from the droop in its run, rising and falling CKL edges apart | block rows met at all five corners: strobe worst 0.131 ps/mV (ss_hot, code 0; commit b99d595), deskew with the latch clock pair worst 0.051 (ss_hot, code 0; commit ea8de16), clkrx <= 0.001. The lane row is met at all five corners: 0.10-0.22 ps/mV, rising and falling apart (.ci/run of commit 0e6e3e0) |
| R2 | clock preamp offset turns into CKL duty error | `clkduty` bench: the whole clock path from the pads to the latches' clock pair at codes 0/0 and 63/31, the AC-coupled latch clock driver started in its running steady state (three settling passes a code), nominal at every corner (`clkduty_nominal`) and a 30-sample mismatch run at tt (`clkduty_mismatch`), both <= 9 ps; the model's duty line | open. Nominal: see the results table (the strobe line's duty loop held at its balance in this bench); mismatch: unmet (the figures of the .ci/run named in the README are those of the line without its loop's correction: this bench does not yet settle a free loop per sample). Circuit attempts of the fourth session: a duty loop in the strobe line (merged; design-time: four seeds at code 63 from -272..+524 ps to within -4.2..+2.3 ps, no clock lost) and a duty loop in the deskew line (side branch `deskew-dcc-attempt`, not merged: 8 of 15 samples within -1.0..+2.6 ps, six void for range or a lost clock, a bench start costing about 150 CPU-minutes); the model takes the duty line at its 9 ps limit (pending `clkrx-duty-model`) |
| R3 | switched inverter loads spread 2.4-2.9x over corners | strobe and deskew benches at all five corners, code-0 delay and every step printed | current-mode cells, thermometer upper bits: strobe steps 16.4-27.7 ps, range 1239-1572 ps (commit b99d595); deskew steps 10.4-15.8 ps, range 358-410 ps (commit ea8de16); every step positive at every corner |
| R4 | strobe reach less than UI + window; deskew sweep narrower than a window | cocotb `rtl` bench: host phase over a whole UI in 16 steps, pair skews within +-150 ps from fixed seeds, windows 500 ps, at every corner's delay tables | met: training closes at all five corners' tables (117 cases, 0 failures; .ci/run of commit 0e6e3e0) |
| R5 | lane codes from a Python emulation on nominal tables | `benches/lane.py` (benches `model`, `lane`) simulates its own delay tables at VDD and VDD - 90 mV, runs the SystemVerilog training (`rtl/train.py`, cocotb) on them, and the lane runs at the codes it leaves; margins early and late per supply level | built; a setting passes training only when clean at both supply levels |
| R6 | code jumps squeeze clock edges; div4 runts | `code_slew` in RTL (<= 1 LSB a word clock, manual codes too), checked at every logic-clock edge in every cocotb case; transistor bench of clkpath + div4 walking codes 0-63-0 | cocotb part built (0 violations); the transistor code walk is not built (pending `code-walk`); a strobe code change disturbs the next edges for 2-5 ns (pending `code-change-transient`) |
| R7 | no clock: no word clock, stuck lanes pass | digital bench: clkdet's EN after clean cycles, its fall after the clock stops (held low and high), a clkdet on a floating, noisy and runt-carrying input; cocotb: clock absent at reset, stopping mid-sweep and returning, all-zero, all-one and single stuck lanes | clkdet rows met at every corner (digital bench, commit 32bdc33); cocotb cases built; the transistor clock path with the pair open is not built (pending `clock-absent`); full-swing chatter is not rejected (pending `clkdet-chatter`) |
| R8 | preamp output CM too low at ss_cold in the droop | preamp bench at VDD - 90 mV, input CM 1.0/1.2/1.4 V, loaded by the latches at the deskew line's clock levels | met at all five corners with the wider input pair (W=34 L=0.25): gain 4.08-5.81, bandwidth 1.75-2.57 GHz, output CM 1.038-1.096 V (.ci/run of commit f83abab); gain >= 3.59 at the eight crossings (design-time crossed runs) |
| R9 | latch offset left out of the offset plan | the offset row (30-sample staircase) plus preamp-only and latch-only sigma | not built (it comes with the drawn sampler; pending `offset`, `offset-split`) |
| R10 | linear PDA at a limiting preamp output | the model's Wiener preamp (simulated DC transfer and small-signal step per corner and supply level); pytest on a hand-worked limiter case; `eye_agreement` at all corners | met: eye agreement 0.42-2.96 % at the five corners (.ci/run of commit 0e6e3e0); pytest passes |
| R11 | launched swing read across the receiver's termination | the lane prints `launch_mvppd` from a replica of the same host subcircuit into 100 ohm | unchanged since the first lane (700.0 mVppd) |
| R12 | LD crossing tested at two corners only | digital bench: word index over 32 lane-clock lags spanning the deskew codes, every corner, both supply levels | met over the merged deskew line's span (0.52-1.27 ns, 32 lags): the word index unchanged at all five corners, both levels (.ci/run of commit 0e6e3e0); the c2c's delay taken at its extremes at every corner (pending `digital-span-per-corner`) |
| L1 | the lane read 1.59 ps/mV at tt, ~3.3 at ss_cold with bit errors at the slow corners | strobe, deskew and clkrx block rows at every code, both edges, every corner; the lane row at all five corners; `cmcompare` bench (first-cut cell against a current-mode stage at ss_cold) | clock path current mode from the clock preamp to the latches' clock pair; block rows met (R1); cmcompare at ss_cold: first-cut cell 1.05 ps/mV per ns at code 0, current-mode stage 0.158 (commit 67d5c0c); the lane: 0 errors at all five corners, 0.10-0.23 ps/mV (.ci/run of commit a98baed, with the strobe line's duty loop held at its balance and the redrawn c2c) |
| L2 | a resistor-loaded cell cannot switch the latch's clock pair fully | deskew bench: CKL low and high levels at both supply levels (`deskew_ckl_low`, `deskew_ckl_high_min`, `deskew_ckl_high_max`); latch bench at 0.05/0.95, 0.10/0.85 and 0.0/1.05 V clock levels | met at the five corners: CKL low <= 0.050 V, high 0.858-1.046 V; the latch (track-phase shunts, 6.5 kohm loads) meets its rows at all three level sets at every corner (.ci/run of commit f83abab) and at the eight crossings (design-time); the deskew's own levels at the crossings (0.78-1.16 V, first crossed run) are not mended (pending `crossed-corners`) |
| L3 | the deserialiser captures after the latch output moved | latch holds each decision until the next (set-reset stage; `latch_hold`); the digital bench drives the deserialiser at the latch contract's limits over 32 lags | met: 0 word errors over 32 lags at both levels at all five corners (.ci/run of commit f83abab); latch hold >= 684 ps over corners and crossings (design-time) |
| L4 | 20-25 current-mode stages give ~22 ps worst duty over 30 samples | `clkduty` bench, whole clock path, codes 0/0 and 63/31, 30 mismatch samples at tt | confirmed and worse than feared: up to 219 ps at the full codes, 4 of 30 samples void (.ci/run of commit f83abab); the strobe line's output carries 248-383 ps of it at code 63 (design-time probes: a random walk of 2 x offset / slope a stage, then geometric growth once the short half stops settling). Designers' choice taken: duty corrected by loops, in the strobe line (merged, design-time figures only, pending `strobe-spine-duty`) and in the deskew line (not merged, side branch); pending |
| L5 | joined reach too short; a 1.2 ns lane can take the strobe | strobe range >= 1.17 ns (`strobe_range_arch`), strobe + deskew >= 1.5 ns; cocotb: 1.2 ns lane early and late at every corner's tables, flagged alone | strobe range >= 1239 ps at every corner, with the deskew's >= 358 ps: >= 1.60 ns joined; the cocotb rows met: the 1.2 ns lane flagged alone at all five corners' tables (.ci/run of commit 0e6e3e0) |
| L6 | CI too long for a 2-core machine | `.ci/run` prints CI's whole CPU time and each bench's share | printed: 239.2 CPU-minutes and 1,957 s on 8 cores (.ci/run of commit dad3d4e; 268.1 for the same figures in the run of a98baed), 246.4 (c225428), 340.1 two sessions before, against 180 (pending `ci-runtime`, `strobe-bench-cpu`, `lane-runtime`, `model-runtime`, `digital-bench-cpu`) |
| L7 | digital cells fail in the droop | digital and clkdet bench rows at every corner at both supply levels | every digital row met at all five corners at both levels (.ci/run of commit f83abab); Q after WCK 0.561-1.409 ns with four more inverters in div4's WCK chain (was 1.57-1.59 ns at ss) |
| L8 | latch misses its timing at ss | latch rows at every corner at the real clock levels | met at all three clock-level sets at every corner (.ci/run of commit f83abab) and at the eight crossings (design-time: worst clk-q 552.4 ps and 5 mV at ss_cold_rclow, 0.10/0.85 V) |
| L9 | six cells written by a program | read at review | every leaf cell drawn by hand in xschem; regular blocks as unit cells with symbols, instanced (strobe: stb_*, c2c_half; deskew: dsk_*; digital: dffr, hbit); cells/gen removed |
| L10 | hold figure may echo clk-q | latch bench: hold measured to the next opposite decision, each event checked against the waveform 5 ps either side | closed: 709.8 ps hold beside 431.4 ps clk-q at tt (commit 38fe61e) |
