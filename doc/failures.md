# karlrx design failures

One note a failure: what failed, its cause, its fix (or "open" with its pending key), the run.
"CI of X" is `.ci/run` on a clean clone of commit X; "sim X" `signoff sim` on commit X; other runs
are design-time decks outside the tree, named as recorded. R, L, D, E: the design review's
findings. Attempts at a limit still pending are numbered.

## Channel and termination

- **Impossible loss target accepted**: `test_channel` fitted 60 dB (skin and dielectric terms scale
  with it). Fix: refuse a ladder reflecting more than -30 dB to 2 GHz.
- **Pad written as a one-pin part** (200 fF across the pair; read in benches/lane.py). Fix: a pair
  part, 200 fF each pin to ground; rl at tt 31.77 dB.
- **A termination slip no row catches (D6).** res_high_po without its poly heads (136 ohm at tt)
  keeps return_loss at 12.45-21.64 dB (design-time on 20b69f1): 12 dB admits about 60-167 ohm. Not
  taken as a fault.

## Preamp and clock receiver

- **Output CM followed VDD (R8)**: 0.88-1.16 V (design-time; lvt mirror output conductance). Fix: a
  CMFB to NBIAS: 1.04-1.08 V at the five corners.
- **Bandwidth**: 1.33 GHz (W=20 mirror at 100 uA), 1.445 GHz at ss_hot with the real latch load.
  Fix: mirror at 250 uA, RL 1.1 kohm, tails 500 uA: 1.65 GHz, gain 3.53.
- **res_xhigh_po in the CM divider**: singular matrix at ff_cold (voltage-dependent body). Fix:
  res_high_po. The same model gave false roots in the strobe loads and clkdet's leak (below).
- **Offset 3.05 mV** (W=16 L=0.25, 30 samples, tt; lvt AVt nearer 8 mV.um). Fix: W=24 L=0.35, 2.22
  mV.
- **Gain 2.849 at ss_hot_rclow** against 3 (crossed run of 900551a): gm and RL both low. Pairs
  tried: W=28 L=0.30 3.208, W=32 L=0.26 3.491, W=34 L=0.25 3.555 (kept, nf=8): >= 3.590 at the
  crossings.
- **A preamp fault the margin rows missed (D6)** (model bench at ss_hot, design-time on 20b69f1):
  half tails, margin_early 0.268 UI, and a fifth of the tail, 0.2528, both met; loads at L=3.5 broke
  the preamp. Taken: pairs W=272 for 34, margin_late 0.2045 UI. Its patch widens the clock
  receiver's two preamps too (the same cell), which its header does not say (design review, Review
  of the free loops).
- **Bench slips**: a sentinel 1e9 printed as gain (now stops the deck); the DC sweep in gmin
  stepping at the cold corners, cause not found (10 mV sweep, 10 CPU-s at ff_cold).
- **ckbuf duty** 35-80 ps, then -17 / -49 ps (tt / ss_cold) and 1.24 ps/mV (starved pull-ups; foot
  loop off the stage-2 trip). Fix: lvt followers, foot via a stage-2 replica: <= 6.3 ps, <= 0.19
  ps/mV. Its filter capacitor wired by its drain (duty -77..+34 ps at ss_hot): fixed.
- **c2c**: a self-biased cell gave no output at the spine's levels (two tails now). No edge at
  ss_cold_rclow and sf_cold (crossed clkrx on 81804e2): the nfet pair in triode under a diode mirror
  dropping 1.2 V. Tried: lvt mirror (+48..+94 ps duty), symmetric OTA (300-620 ps), push-only loads
  (no edges), OTA into a shunt inverter (270-400 ps), std-Vt CM diode (-30..-60 ps), bleeds (worse).
  Fix (a85ed7f, 21af9e6): shunt-feedback inverter, lvt-diode CM return: duty -23.5..+15.7 ps with
  the crossings (sim n3_clkrx_C; open: c2c-duty, c2c-power).
- **c2c at the driver's slowest edges (E3)**: duty -24.5 ps and lane delay 332.7 ps at ss_cold,
  VDD - 90 mV, with 170 ps edges (clkrx on c1e8955; -10.0..+10.3 and 325.1 ps with 48 ps edges).
  Cause not traced; outside the sampling path, and the digital rows hold at tt, ss_hot, ss_cold.
  Open (c2c-duty, c2c-lane-delay).
- **The lane c2c's delay**: 325.1 ps at ss_cold, VDD - 90 mV (n3_clkrx_ss_cold) against 290 ps; an
  inverter at its trip point has little gm where Vtn + |Vtp| nears VDD. Open: c2c-lane-delay.
  Attempts, design-time:
  1. Feedback resistor L=10 and a third inverter: no edge at ss_cold_rclow.
  2. Twice the signal current: 363-373 ps.
  3. Shunt inverter 8/4: 317-323 ps for 50 uA more; lvt inverters 334-360 ps.

- **Offset bench, loose integration moved flip points (R9)**: trap, reltol 1e-3, trtol 15 moved 6
  of 24 flip brackets by one level and VP - VN's zero by up to 0.3 mV (six samples, design-time
  decks from bb3a37c) against gear, reltol 1e-4, 5 ps steps; so did 80 ps steps. Cause: a decision
  near threshold rides on the track phase's end and on kickback. Fix: trap, reltol 1e-3, trtol 7,
  steps of at most 40 ps: the same 24 brackets, zero within 0.032 mV (7d03b96).
- **Offset bench over its 6 CPU-s a sample**: a 94-period staircase 5.9 CPU-s a sample (bb3a37c,
  load about 6), 70 periods 5.7 (7d03b96, load 7.6; single samples 4.3-6.8). Cause: about 50
  points a period on the sampler's ~100 devices. Fix: 58 periods, about 4.8 CPU-s a sample under
  load 8 (make offset on 42b3a77).

- **The drawn sampler's wiring slows the latch and the preamp** (sampler deck, signoff sim
  signoff/sampler.toml sampler; lane runs). Cause: one metal-3 track a net in channels between
  guard-ringed rows made long rises and tracks. Schematic: clk_q 262/313/223 ps at tt/ss_cold/ff_hot,
  VP-VN 2.22 GHz (design-time deck, its corner not recorded), 0 wrong in the 10 mV after 200 mV pattern. Attempts at prbs7_errors on the
  extracted sampler, numbered (area, wiring, clk_q tt/ss_cold/ff_hot, wrong small bits tt/ss/ff):
  0. c445fb4, first drawing: 14,204 um2, 733.5 fF, 455/578/383 ps, 3/4/4; lane at tt 2 errors in 264.
  1. ed8f1dd, converters beside the set-reset stage, rows of 2.9 um: 13,718, 716.3, 445/570/373, 3/4/4.
  2. 3a8cbe4, metal-3 tracks over the rows they serve: 10,859, 657.1, 416/530/348, 0/4/3.
  3. 80e3571, two-finger devices with one shared drain: 10,859, 648.9, 399/510/333, 0/4/3.
  4. 59f7756, the tail between the LOP and LON tracks: 10,782, 648.7, 398/507/332, 0/4/3; lane 0
     errors in 264 at tt, 4 in 256 at ss_cold (runs wtl_lane7_tt, wtl_lane7_ss on 59f7756).
  Design-time edits of 59f7756's extracted netlist at tt: the wiring of LON/LOP -41 ps, X1/X2/R1/R2
  -47, SA/SB -52, QE -25; at ss_cold VP/VN's 37 fF a side (the preamp's output risers side by side
  up to its sense resistors) hold VP-VN at 1.37 GHz (2.05 GHz and 0 wrong without them). Open
  (prbs7_errors, sampler-layout-speed): shared-diffusion rows for the set-reset stage and
  converters with their nets on metal 1/2 over the devices; the sense resistors beside the
  preamp's outputs. Tried and dropped: the core row reordered (7 wrong at ss_cold), 0.3 um metal-3
  tracks (DRC), the preamp's output risers moved apart (CKL shorted to VP).
- **The lane on the extracted sampler at the five corners** (CI of 546347f): 4 errors in 256 at
  ss_cold and 2 in 264 at ff_cold (0 at tt, ss_hot, ff_hot; 0 at all five on the schematic, CI of
  f3a54e4); margin_late 0.2487 / 0.2203 / 0.2457 / 0.2439 / 0.2560 UI and margin_early 0.2740 /
  0.2276 / 0.2829 / 0.2580 / 0.2863 at tt / ss_hot / ss_cold / ff_hot / ff_cold, with the held step
  (E1). Cause: the wiring above (ISI 34.0-44.6 ps a side) on top of E1. Open (prbs7_errors,
  margin_early, margin_late); preamp_pair_wide can no longer be judged (its row fails without it).

## Latch

- **First cut**: converters stuck mid-rail (~500 ps; 0.85 V swing against the pfet threshold): 300
  uA tail, 4.2 kohm, lvt converters. Mirror node held the old decision (ss_cold): M815/M825 ground
  it.
- **clk-q over 250 ps at the slow corners** once junction areas were in: the capture contract
  re-derived (150 ps setup and hold; clk-q <= 575 ps).
- **At the deskew line's levels (L2, L8)**: tail starved (0.07 V, ss_hot): local low-density bias;
  set-reset stuck or 150 ps late: direct pull-ups; output moved in track: CK-gated pull-downs.
  Reverted: clock switches below the sources; input pair always on; tail steered to a dump.
- **Misses at ss with CK high 0.85 V** (582.4 ps / 20 mV ss_hot, none at ss_cold) **and at 6 of 8
  crossings** (900551a): ~0.7 V clock-pair threshold, small I x R swing, 73-84 ps hot track time
  constant. Tried v1-v12 (design-time): loads, pfet widths, a W=30 or asymmetric clock pair, mirror
  ratio 2; kept hvt shunts, 6 um loads, pfets W=3, M88 W=24 (5510b49: 571.3 ps at ss_cold_rclow,
  limit 575), output inverters 2/1 (9c3d084: 551.2 ps), M815/M825 lvt W=2 for the fs_hot hold
  (4b1c0ed). Met: 299.9-493.4 ps (CI of dad3d4e), 552.4 ps at ss_cold_rclow (crossed, 63ecac1).
- **Hold echoed clk-q (L10)**: 234.948 beside 234.954 ps. Fix: hold to the next opposite decision,
  checked against the waveform: 701.0 against 360.6 ps (CI of dad3d4e).
- **Clocked as the driver never clocks it (E3)**: 60 ps edges and >= 0.85 V in the bench; the driver
  gives 127-170 ps and 0.764 V at ss_cold_rclow; the 10 ps aperture was unmeasured. Fix: the bench
  at 170 ps edges and 0.10/0.76 V, the aperture a row (latch_aperture, 51a8325).
- **The latch at the driver's lowest high level (E3)**: at 0.10/0.76 V, 170 ps edges, clk-q 632.7 ps
  (ss_hot) and 1156.6 ps (ss_cold) against 575, no input resolved at either, hold 0 at ss_cold, no
  decision at ss_cold_rclow (sim latch on 51a8325; crossed on 90f1b9d). Cause (design-time waveform,
  ss_cold, 1.71 V): the tail node sits at 0.03 V (0.14 V at 0.95 V), so M88 passes less current, and
  the hvt shunts M8S1/M8S2 with ~0.95 V of gate drive stay on while the core regenerates; LON reaches
  only 1.11 V by CK rise + 280 ps. With 0.85 V every row but the aperture is met at ss_cold and
  ss_hot (design-time copies; then sim latch on ec99200). The bench now judges the rows at interface
  3's levels (0.85 V lowest high, which the deskew rows hold the driver to at the five corners) and
  the driver's 0.76 V apart. Open (latch_*_low): the latch's CK-gated devices need full swing from
  their own pin, or the driver its >= 0.85 V at every crossing (E6).
- **Aperture at ss_hot (E3)** against 10: 29.0 ps at 0.10/0.76 V (VDD - 90 mV; 22.0 at VDD; sim latch
  on 51a8325), 11.87 ps at 0.10/0.85 V (sim latch on ec99200). Cause: the latch's memory of its last decision: the new-bit bound
  after an opposite decision is 26.3 ps, after an equal one 48.2 ps; the mechanism is not traced.
  Open (latch_aperture).

## Delay lines and loops

- **First-cut CMOS lines** (design-time probes and sweeps): slow ramps driving the next stage, weak
  pfet sources, unequal rise and fall cells (clock lost at code 63), 16 units a node, carry steps of
  1.4 LSB (units round-robin: 17.5-22.5 ps), a bias mirror in triode (W=40 nf=8); NDLY from a
  resistor and MIM units widened the spread (not kept). Unmet: +0.46..+1.13 ps/mV at code 0 and a
  corner spread of 1.5 (R3). Replaced by the current-mode path (L1).
- **Supply sensitivity (L1, R1)**: lane 1.59 ps/mV at tt, 3.27 at ss_cold (CI of 6fa783c). Cause
  (cmcompare, 67d5c0c): a CMOS cell 1.05 ps/mV per ns against 0.158 for a current-mode stage. Fix:
  differential current mode to the latch clock pair: 0.10-0.23 ps/mV (CI of dad3d4e).
- **Current-mode strobe line**: pfet-switched units (-3.5 ps/mV) and floating-channel units (code 0
  712 to 1095 ps) dropped for channel-switched gate units; xhigh_po loads (105 V false root):
  res_high_po; spine swing 0.292-0.466 V: tails of the diode's length, 0.301-0.425 V (b99d595);
  binary units at the pre-driver (31-33 ps carries): moved to stages 1-2; lvt W=4 nf=2 stops at
  ff_hot: nf=1. strobe_supply's worst is code 0 (0.1307 ps/mV at ss_hot, b99d595): off units
  deplete; lvt units.
- **A code change kicked the line**: CM to 2.07 V, edges moved ~110 ps, an edge lost at ss_hot. Fix:
  current-limited enables (2-4 ns ramps). Open: code-change-transient, code-walk.
- **Strobe duty under mismatch (L4)**: +248..+383 ps at code 63 (design-time probe: ~20 mV pair
  offsets add up). Fix: a duty loop (stb_dcc). Its structure took seven design-time attempts: five
  injection points; driver loads W=10 L=6.9 (levels read as duty); lvt mirror (headroom); 4 uA and a
  replica (range); B W=1 L=4 (limit cycle); A W=32 L=4 (residual -9.6 ps); PI (slewing).
- **The loop held by a source (D1)**: freed, VC - VR -36..+62 mV and spine duty -87..+51 ps in the
  droop; the strobe bench with it free had read 0.411 ps/mV. Fix: every loop node on VDD (CI a MIM
  to VDD), VR diode W=32 L=1 (it lagged 30 mV with a 12 ns time constant): -11.5..+10.9 ps
  (design-time runs w_63).
- **The loop's settling, 120-250 ns against 60 (D1)**: the plant gain moves sixfold over the codes.
  1. Segment-scheduled tail (f7308a0): code 40 rang, strobe_step 40.6 ps.
  2. A gain ~2, 2 uA units (da9b0fe): 26-47 ns at tt; 65.2 ns at ff_hot (G_sdc on 3222931).
  3. Faster sense pole (f7720b6): ss_hot 84.3 ns, spine duty up. Not kept.
  4. Fixed tail 6 uA: ss_hot 99.3 ns. Not kept.
  5. Tail a res_high_po (3c0272d): 58.9 / 59.3 ns at ff_hot / ss_hot; spinedc met (H_sdc_C).
- **The first redrawn loop ran away at ss_cold** from the balanced start (VC - VR +330 mV, latch
  clock stopped; sim l2_ss_cold on e5822f8): reverted on the model branch (e04d4e8); merged with
  3c0272d and a start from .ic.
- **Crossings (63ecac1)**: spine_duty_c0 9.1676 ps at fs_hot; duty_loop_settle_c63 63.65-80.56 ns at
  four crossings. Open: crossed-corners.
- **Strobe tables read while the loop moves (E2)**: -21.4..+9.5 ps of line duty over the corners
  against 0.9-7.7 ps settled (H_stb_C, H_sdc_C on 3c0272d). Open: phase_model_error.
- **Deskew line's latch clock levels (L2)**: low 0.239 V at ff_hot (a1) to 0.060 V with
  cross-coupled holds (a4), met; high 0.813-1.049 V (a1), 0.872-1.088 (a2), 0.854-1.070 (a3),
  0.856-1.063 (a4; a cascode sink and an I x R bias tried), met with the new latch 0.860-1.047
  (dk1). At the crossings 0.764-1.147 V, range 320.71 ps and step 16.15 ps (63ecac1): I x R follows
  the passives. Open: crossed-corners.
- **Latch clock edges, deskew_ckl_edge_max (90 ps; E6)**: a resistor-loaded pfet driver through a
  coupling capacitor. Now 127.2-169.7 ps (sim dkn_7418c0d). Open.
  1. Pre-driver W=6, 560 uA (a1, 368f060): 111-164 ps.
  2. Pre-driver W=10, 780 uA (design-time): 119-142 ps at tt.
  3. Faster stage in place of XBUF: 87-131 ps, but steps 17.7-18.5 ps at ff_hot. Not taken.
  4. Faster input stage after XBUF (a4, ea8de16): 63-142 ps, taken; 119-162 ps with the new latch.
  5. DC-coupled driver (sim dc1_tt): 73.7-93.7 ps at tt, but 0.371 ps/mV against 0.10. Not taken.
     The duty loop's W=40 gate sinks then slowed the edges to 196-235 ps (dk7): W=4 L=0.5 (b351962).
     At the crossings 128.0-182.1 ps (63ecac1).
- **deskew_power (1.5 mW at tt; E6)**: the driver alone about 1.3 mA. Now 5.78 mW (dkn_7418c0d).
  Design states 5.19 (a1), 5.29 (a2, a3), 5.70 mW (a4); 5.37-6.42 mW at the crossings. Open.
  1. A CMOS driver on a 1 V regulated rail: its first inverter in weak inversion (design-time, tt).
  2. The DC-coupled driver above: 2.95 mW, not taken for its 0.371 ps/mV.
- **CKL duty at codes 0/0**: -12.85 ps (cd0; the coupling's start offset). Gate resistors L=14 -4.25
  ps, L=28 -2.02 ps (29e891e).
- **The coupling's 60 ns (E1, E6)**: after one held 90 mV step the spine-to-CKL delay is still +7.0
  ps (tt) and +7.5 ps (ss_hot) off 21 ns later (decks s1_tt, s1_ss_hot on 63ecac1). Open.
- **CKL duty under mismatch, clkduty_mismatch (9 ps; L4, D2)**: before any loop -217..+246 ps at the
  full codes (ssmm_tt); the whole path 9.26 ps at ss_cold_highv (crossed, 900551a). Now 15.65 ps
  worst, 23 of 30 within 9 ps; left: the deskew loop's own offset (an estimate from its devices).
  Next: larger sense devices in dsk_dcc. Open.
  1. The strobe line's loop (stb_dcc): 237.2 ps at 63/31 (CI of dad3d4e, loop held).
  2. A deskew-line loop on the side branch deskew-dcc-attempt: 8 of 15 samples within -1.0..+2.6 ps,
     six void, own offset -6.9 ps; triode steering tails. Not merged.
  3. dsk_dcc merged (ceea65f, after four deck attempts): 86.22 ps (cdm_7418c0d), 75.25 ps (make
     clkduty-mc on 2b49fba), read 60 ns in while the loops moved.
  4. Read after 300 ns of free run: 15.65 ps at 63/31, 14.9 at 0/0 (make clkduty-mc on e630adb).
- **clkduty bench's start**: 30 of 30 mismatch samples void (cdmm20_tt: a line at one rail, gates
  0.4-0.6 V apart); a one-step start 20-60 mV off; two passes overshot (-12.4 ps at ss_cold,
  feec0f9); three secant passes then 13.30 ps at ss_cold (CI of f83abab) and no operating point
  there (CI of a98baed). Fix: the clock starts at its peak, loops from .ic, 60 ns free run; ss_hot
  14.605 ps at the full codes (a3a0446) while loops moved: 100 ns (974705d), 0.3-1.75 ps. Open:
  ff_hot_rchigh -66.83 ps at 60 ns, -16.25 at 100 ns (crossed); the bench about 27 CPU-minutes
  (clkduty-settling).
- **The deskew bench's start with the loop**: code 0 read 728.9 / 805.4 ps (dk5_tt; the first pulse
  kicks the loop); secant passes did not rest. Fix: 60 ns at code 0 first (dk8_tt).
- **deskewdc (0b7f57d)**: the first period measured before its rising crossing (fixed); a 20 ps
  ceiling moved settling by a period (not taken). Met: 0.96-3.07 ps, 15.8-40.1 ns; VI jumps +40..+58
  / -35..-52 mV at supply steps, about 2 ps of duty.

## Digital cells

- **clkdet**: Schmitt 1.44 / 0.41 V (wide feedback): minimum feedback devices; EN fall 19.6 ns at
  ss_cold: leak and Cp resized, 15 ns; slow stop held high: charge only in a pulse after each edge.
  EN lost, 3.4 mW at tt 1.71 V (L7): a false root of the xhigh_po leak (-536 V): res_high_po. Open:
  clkdet-chatter, clkdet-en-race (EN 8.48 or 9.48 cycles between equal runs; asynchronous release).
- **Word a cycle late or stale (R12, L7)**: LD 103-166 ps before CKL at ss_cold, the first word
  never loaded, LD retimed on its own edges, Q stopped at ss_cold 1.62 V (LD inside the lag span).
  Fix: LD decoded the cycle before, captured on CK rising, retimed through a delayed CKL into LDR,
  counter held in state 01; the bench runs the whole lag span (digital-span-per-corner).
- **Deserialiser**: one chain for both clocks (two balanced chains); LD sampled early (local buffer,
  delta 0.46 ns); holding register raced the odd register; at ss every word wrong (dffr's master too
  slow: dffc for XE0/XO0); Q after WCK 1.587 ns at ss_cold against 1.5 (four more WCK inverters:
  1.409 ns).
- **Leaner deserialiser (d07fa1d)**: LD a half cycle early (decode state 00); a ratioed keeper and a
  CKX-gated latch lost words (clinv read, gate on CK); XLR on CK had -56 ps of setup at ss_cold (XLR
  on CKX/CKXB, L=0.3 um, a sharper LD driver); MN7's bin stopped at ff_hot (one 6 um finger); Q at
  0.301 ns (WCK driver 8/4). A glitch regime past half a period: row digital_gate_margin. On
  a8667d6: no word error, XLR setup >= 283.4 ps, hold >= 140.0 ps.

## Logic

- **Bench run time**: 15.6 CPU-s a training (looping popcount): 2.6 CPU-s.
- **Synthesis**: 86,000 cells from lane-by-slot unpacked tables: one recorder a lane, 34,600; ABC
  ran past 10 minutes on a 4-bit or pairwise count (integer form kept; cause not found); Icarus 13
  refuses variable indices on two packed dimensions (per-lane modules).
- **No start-up hold (D4)**: every lane erring for 0.4 us trained to other codes (strobe 7 against
  34). Fix: HOLD, 128 logic cycles (1.28 us) after every release: same codes (sim rtl on 8b5d975).
- **Tables read as stale in another folder**: xschem writes absolute paths into netlists; the hashes
  leave out the sch_path and sym_path lines.

## Model and lane

- **Lane deck cost**: 6.6 CPU-s a bit, about 30 CPU-s a ns whole (probe decks at tt; eight whole
  deskew lines on the spine). Fix: other lanes' input stages only, KLU, 10 ps ceiling: 6.5 CPU-s a
  ns (CI of 6fa783c). 248 bits at ss_cold were too few: 300 bits.
- **Stand-in decks**: ideal-line delay stages stalled at 82 ns (ramps and comparators); code choice
  by residual alone took a UI more delay (fewest whole UI first).
- **Harness slips**: host left at +1 (pattern [1, 0]); preamp CM read as the pins' sum; the latch
  load tipped by the 4 mV step (start resolved: 7.9 %); eye agreement 33.4 % from unequal instants
  (both at fixed phases); clock read in the channel's wander (host clock from its midpoint); no CKL
  edges at ss (edges fitted against their flight's mean supply); CKL's first edge before the host's
  (hysteresis); one clock deck across a supply step unsettled (one deck a level); pairing on the
  window edge, 6.71 ps/mV at ss_cold (window centred: 0.2018); no cocotb_tools on PATH (venv first).
- **WCK lost a CKS edge each droop at strobe 49** (CMOS line, harness run B): cause not found; the
  line replaced.
- **Sampling phase, phase_model_error (5 ps; D7, E2)**: the lane sampled 21.9-27.8 ps late (CI of
  045358a): the in-place far end to CKL and the preamp's large-signal delay were missing. Open;
  left: the lane deck's 20 ps ceiling (+5.1 ps), a supply response static tables miss (~3.5 ps), E2.
  1. K per edge and the preamp term (44db014): tt 11.9 ps (l1_tt).
  2. K both edges' mean (1b385ca): tt 9.9, ss_hot 8.4, ss_cold 4.0, ff_hot 8.6, ff_cold 15.1 ps
     (l3-l7, commits 1b385ca-68ca454).
  3. The window 60 ns after the first edge (d8eae8f): 15.3 / 7.7 / 16.9 / 6.6 / 14.8 ps (CI of
     d8eae8f).
- **Clock deck**: stopped at ss_hot and ff_hot, "not settled, over 4.8 ps" (CI of 00fb4f8): window
  moved 60 ns after the first edge (d8eae8f).
- **Lane deck with every loop free (D1, D4)**: a 100 ns pass did not settle the loop; gates set by
  .ic kicked CKL (+169 ps, 10 errors); a secant found no rest; the loop flipped the still line. Fix:
  the clock still at a quarter swing, loops at their balance, one 40 ns coupling pass (its estimate
  ignores the mean current dsk_dcc steers into the gates). Rows met at the five corners; open: the
  loops move within the run (strobe-loop-lane) and CKL settles over the words read (E4).
- **Start-up run (46c282e)**: CKL settled by 182.1 ns, loops by 375.0 ns; the coupling gates still
  move at 688.8 ns. Open: latch-clock-startup.
- **Energy**: 7.857 pJ/bit read over the drooped supply; 8.232 at 1.80 V (1b9ae3d), 7.881 with the
  leaner deserialiser (fddc25a).
- **Held latch clock in the pulse and preamp decks (D1)**: a static clock path leaves CKL and CKLB
  at 0.488 V (ed3fa20); with the clock running the pulse agrees within 0.5 mV (93b8fd9). The design
  review (Review of the free loops) allows a sampler deck to drive the sampler's own clock pins: no
  fault.

- **A held supply step moves the lane clock (E1)** (signoff sim model and lane on b1f3ff3, tt, ss_hot,
  ss_cold): margin_early 0.2367 UI at ss_hot against 0.25. After a 90 mV step up that holds, the
  falling CKL edge comes 11.9-15.5 ps early over the whole 2-60 ns read, the rising 4.8-9.2 ps late;
  after the step down the falling edge is up to 14.0 ps late at 2.4 ns and back within 0.2 ps at 60
  ns. Worst 8.3 ps at tt, 2.1 at ss_cold. Cause: the latch clock driver's ~60 ns AC coupling takes a
  new charge after a step that holds, and the rising/falling split moves with it; the word-rate
  toggle averages it away. Open (margin_early): a new latch clock driver (E6).
- **The VDD - 90 mV window read inside the hold** (b1f3ff3 against f6fa01f, tt): K at VDD - 90 mV
  from 6.9 to 13.9 ps, the toggle term from 6.7/7.7 to 13.8/14.7 ps: the window sits 60 ns into a
  held step, where the coupling still moves 0.03-0.1 ps/ns. Open (held-step-reference; E6).
- **The clock deck's start is not repeatable** (tt, decks of f6fa01f and b1f3ff3): the same deck run
  outside signoff read far end to CKL 697.2/716.1 ps, three signoff runs 694.5/707.8; the spine's
  far end 27 ps apart at 60 ns. Cause: the host clock starts at the midpoint, where the clock path
  balances, and the spine chatters before the clock reaches the pads; the strobe loop carries that
  state past 60 ns. Open (clock-deck-start): start from the lane decks' still level, untried.
- **The lane read its timing from a start transient (E4)**: CKL's half periods -133..+129 ps off 625
  ps over 20-30 ns (CI of a888ae9). Fix (7b32b6f): timing read only after every half period holds
  within 15 ps (from 61.2 ns at tt and ss_hot, 195 bits; spread 14.1/14.4 ps there, 132.8/112.6 ps
  over every word); errors still counted over every word. phase_model_error then read 7.7 ps at tt
  (15.3 before) and 2.6 ps at ss_hot (7.7 before) on b1f3ff3: attempt 4 at that row.

## Run time and CI

- **Strobe bench**, strobe-bench-cpu (2 CPU-minutes): now 280-318 CPU-s a corner (H_stb_C on
  3c0272d).
  1. Coarser step, Gear or truncation control (s10-lte05): delays moved 1.5-24 ps.
  2. Clock stopped between bursts (n_tt): +7.9 ps.
  3. Coarse step before the measured pair (o_tt): +7.7 ps at ss_hot; fine from a delay ahead taken
     (6f01c51): 237.7 against 388.0 CPU-s at tt.
  4. Breakpoint-free input, trtol 20 (v_ss_hot): -3.3..+4.1 ps.
  5. Device bypass (byp10): 0.94 ps.
  6. Coarse segments with the loop free: 26 ps of misread duty; 10 ps throughout, 300.6 CPU-s
     (da9b0fe).
- **Lane bench**, lane-runtime (8 CPU-minutes): 1298-1478 CPU-s a corner (CI of d8eae8f), most of it
  the model steps.
  1. Step ceiling 20 ps (taken): edges +7.3 ps against 10 ps.
  2. Device bypass: edges 15.8 ps off, WCK a cycle off; Newton tolerances no gain; an ideal-line
     channel ran slower. Not used.
  3. Behavioural pattern sources (taken): 8 % of timepoints.
  4. Leaner deserialiser: whole deck 306.8 to 245.4 CPU-s at tt (fddc25a).
  5. One settling pass (1364f84): 137.3 to 89.3 CPU-s at tt, figures unchanged.
- **Model bench**, model-runtime (3 CPU-minutes): about 700 CPU-s a corner (CI of d8eae8f); the
  clock deck's 60 ns at each level (the coupling).
  1. Coarse start: no convergence at 7.5 ns.
  2. Supply stepped after the VDD window (s1): K 7.0-7.5 ps off 21 ns after.
  3. Offsets from each level's operating point (e1): K 2.1-9.4 ps off at 28 ns.
  4. Coupling started as a balanced clock leaves it (g1_ss_hot): edges +67.5 / -57.9 ps.
  5. Earlier windows (reference raw files): edges 10-17 ps off at 30 ns.
- **Other benches**: digital 16 CPU-minutes a corner: split, 20 ps ceiling, leaner cells: 103-119
  CPU-s (closed); deskew: windows without KLU, 10 % (9b2e842); latch 5.3 CPU-minutes: one transient
  a setting.
- **CI**: 239.2 CPU-minutes against 180 (CI of dad3d4e; D5); 144.5 (CI of f3a54e4) with the store of
  finished runs below; clkduty's 30 samples moved to make clkduty-mc (about 450 CPU-minutes). CI's
  verdict failed on met pending rows (CI of 0e6e3e0): pending holds only what fails.
- **Store of finished runs (E5)**: benches/simstore.py (4b6c876) ran each model deck and code sweep
  once a corner for four benches and the fault's reruns; it overwrote a bench's log (CI of ed3fa20).
  It broke the rule that benches share no results and hid each bench's cost (model 0.2 sampled
  CPU-minutes). Removed (f6fa01f); CI's CPU time is measured as it is. Open: ci-runtime.
- **CI without the store: 324.3 CPU-minutes, 4650 s on 8 cores** (CI of 546347f; 75 minutes
  allowed): the faults group took 2823 s, signoff giving each fault two cores, so the preamp
  fault's five model reruns ran two at a time, about 13 minutes each. Fix (450ac57): the model's
  clock deck and two code sweeps, independent of each other, start together: signoff sim model
  at tt 417 s wall against about 770, 883.1 CPU-s against 769.5 (the three processes share the
  machine), figures unchanged. CI of 05608bb: 2,992 s on 8 cores, faults group 999 s, 325.2
  CPU-minutes (lane 1036.5-1228.1, model 741.3-843.3 CPU-s a corner, about a tenth more than one
  deck at a time). CI of 55f258d, the same benches: 3,461 s, 368.0 CPU-minutes (lane 110.4, model
  76.5 sampled): the CPU time moves by about an eighth between equal runs. Open: ci-runtime.
- **The strobe bench timed out on a slower machine** (.ci/run of 366b2df, a 2.0 GHz 8-core
  machine): three corners had not finished after the bench's 20 minutes, so the spec group
  failed; the whole run took 849.0 CPU-minutes and 7,542 s, against 325.2-400.9 and 2,992-3,698 s
  for the same benches before. Alone, strobe at tt took 640 CPU-s (10.7 min wall; signoff sim on
  366b2df) against 294.7 for the same sweep in the model bench at tt (signoff sim on 4d3c589).
  Cause: the time-out was set below signoff's default with no margin for the machine. Fix: 30
  minutes (5a934ce), under which `signoff run --only spec` on 5a934ce took 1081-1750 s wall a
  corner, the slowest within 50 s of it; then 60, as the model bench's. Open: ci-runtime.
- **CI over its 7,200 s on the same machine kind** (the CI of 8d78360): stopped in the faults
  group, after a spec group of about 5,300 s; the preamp fault reruns the model bench two corners
  at a time, and each round lasted as long as the model's longest deck, the strobe sweep (885-936
  CPU-s in the CI of 366b2df, the clock deck 735-839). Cause: the same decks on a machine about
  2.2 times slower a thread. Fixes, each giving the same figures:
  1. The strobe, deskew, spinedc and deskewdc decks keep only the vectors they read (`.save`):
     the rtl bench's tables (make_tables.py on 36b42fc) have the same delays at all five corners,
     only the decks' hashes new; strobe at tt 605.1 CPU-s and 261 MB against 639.6 and 1.4 GB
     (signoff sim on 36b42fc and 366b2df); spinedc 236.5 to 206.4 and deskewdc 210.3 to 180.7
     CPU-s at tt (signoff sim on 8d78360 and 36b42fc, side by side). The clkduty deck read the
     same with and without (469.3 and 480.2 CPU-s, 894 MB): left as it was.
  2. The model and lane benches run the strobe sweep as one deck a supply level (each level
     already started from its own operating point): codes 0-7 at tt read the same, each level in
     88 and 85 CPU-s against 150 for both; signoff sim model at tt on 36b42fc gives margins
     0.2740 and 0.2487 UI and codes 26/16 as before, the halves 414.5 and 446.4 CPU-s, so the
     clock deck (726.9 CPU-s, 886 s wall) is now the longest.
  The .ci/run of 87d15b6 on the same machine kind: 782.7 CPU-minutes, 6,879 s (spec group 4,785 s,
  faults group 2,034 s), every cell of the results table as before. Still open: ci-runtime (321 s
  of margin there); the clock deck, now each model run's longest, holds 60 ns at each level (E6).

## Tools and benches

- **ngspice**: design decks without signoff's `ngbehavior=hsa` drew other samples and read the
  strobe line 25 ps slow (decks run with a run folder's .spiceinit); `.if` breaks the kit's
  parameter files (two decks); `{vdd-vdrop} * (...)` read as the brace alone; `<` in `let` a
  redirection; `option klu` before `reset` inert; KLU singular at the deskew sweep's operating
  point; a `tof > tce` rounding tie (1 fs slack); PWL and TRRANDOM breakpoints one rounding apart.
- **Bench slips**: min_step_ps started at 1; the strobe sweep lost its first edge above 3.2 ns; 30
  clkduty samples run eight at once; ROOT unset for included decks; spinedc's delay window 0.2 ns
  too tight; `meas at=tof` out of interval (read at the rising crossing).
- **`make lane` on a fresh clone after the sampler was drawn**: the lane, bench, offset, lane-cm,
  lane-startup and clkduty-mc targets did not build the layout, so every bench that uses the
  sampler gave no value (signoff sim offset on a fresh clone of 05608bb: "no file
  build/layout/sampler.gds"). Fix: those targets depend on `layout`; `make bench B=offset
  CORNER=tt` then met its rows on a fresh clone.
