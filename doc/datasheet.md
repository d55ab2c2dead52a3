# karlrx datasheet (working copy)

Forwarded-clock LVDS receive slice: eight data pairs and one clock pair at
1.6 Gb/s per pair, 800 MHz forwarded clock sampled on both edges, SKY130,
1.8 V ± 5 %, -40 to 125 °C. It holds one data lane and the clock path in
transistors (the sampling clock current mode from the clock preamp to the
latches' clock pair), with the data sampler (preamp and latch pair) drawn in
Magic and simulated from its extraction, the SystemVerilog training and the
margin model; the logic's flow is not built yet (see the pending list). The full datasheet comes later, with the logic's flow
and the rest of the specification. Every figure below names the run that made it.

## Pins (one data lane and the clock path)

| pin | direction | description | range |
|---|---|---|---|
| INP, INN | in | LVDS data pair (per lane), 100 Ω terminated on chip | 700 mVppd launched through the 4 dB channel: with the schematic sampler error-free at host common modes 1.0, 1.2 and 1.4 V at all five corners (1.2 V: .ci/run of commit d8eae8f; 1.0 and 1.4 V: `make lane-cm` on commits a3a0446 and c9540bd, doc/lane_runs.md); with the drawn sampler at 1.2 V, 4 errors in 256 at ss_cold and 2 in 264 at ff_cold, none at the other three (.ci/run of commit 05608bb), 1.0 and 1.4 V not run; smaller swings not yet run (200 mVppd: lane_small, not built) |
| CKP, CKN | in | LVDS forwarded clock pair, 800 MHz, 100 Ω terminated on chip | the same host and channel as the data, at the same common modes (runs as above) |
| IREF | in | reference current, sunk by the bench from the pin | 100 µA |
| S0..S5 | in | strobe delay code, binary, S0 LSB (from the logic); found by the training at the die temperature of the training and held, not tracked (below the table) | CMOS 0 / VDD |
| D0..D4 | in | deskew code of the lane, binary, D0 LSB; found and held with the strobe code | CMOS 0 / VDD |
| Q0..Q7 | out | deserialised word, Q0 the earliest bit; changes after WCK rises, read on WCK's falling edge | CMOS |
| WCK | out | word clock, 200 MHz, CKS / 4 | CMOS |
| LD | internal | word-phase marker from div4 to every lane | CMOS |
| VDD, VSS | supply | 1.71-1.89 V, with a 90 mV droop allowed | |

The strobe and deskew codes are found at the die temperature of the training and
are not tracked: the logic holds them until the next reset or restart. The
sampling clock passes the clock preamp, the strobe line, the spine and the
deskew line, current-mode stages whose delay moves with temperature, while the
data passes one preamp, so the trained sampling instant moves against the data
as the die warms or cools. Codes trained at one end of the temperature range are
not to be held at the other: run the training again (a 1 written to CTRL bit 8,
register 0x00, with the host sending PRBS7 on every pair) after the die
temperature has moved. No run here holds one temperature's codes at another, so
no allowed temperature move is given.

## Port of the published receiver

The receiver follows *1.0 Gbps LVDS transceiver design for LCD panels*
(section 2.2, figures 9 and 10), built at 0.25 µm and 2.5 V. What changed,
and why:

| part | original | karlrx | reason |
|---|---|---|---|
| preamp input pair | NMOS pair of the 0.25 µm process | nfet_01v8_lvt pairs (W=24 L=0.35) | a 1.2 V input common mode leaves little headroom at 1.8 V; the low threshold keeps the tails in saturation at 1.0 V input CM and VDD - 90 mV |
| preamp loads | current-mirror loads referenced to the supply | pfet_01v8_lvt mirrors with resistive loads and a small common-mode loop referenced to NBIAS | an output CM that follows VDD would leave the latch input stage out of its range (design review R8); 0.95-1.15 V held at every corner |
| supply rejection | noise-rejecting regulator (bandgap + op-amp) feeding 2.5 V | none | the specification drops the regulator: rejection comes from the differential preamp and from clock and data delays that track the supply together |
| latch clocking | one latch per bit, full-rate clock | latch_e and latch_o on both edges of the 800 MHz clock (half rate) | 1.6 Gb/s from an 800 MHz forwarded clock |
| latch outputs | current-source inverters to 2.5 V swing | the same current-source inverters (lvt pfets, NMOS mirrors) to 1.8 V, with mirror nodes cleared in the track phase | full-swing CMOS for the deserialiser; clearing stops a large previous bit from holding the mirror (design failures, latch) |
| clock receiver | not in the original | the same preamp (two in parallel); its outputs feed the current-mode strobe line directly, and a self-referenced inverter buffer feeds only the clock detector | the forwarded clock needs the same front end; the sampling clock stays current mode, whose delay (R x C) does not follow VDD, so clock and data delays track the supply (R1, L1) |
| latch clock and hold | not in the original | the deskew line's last stage drives the latch clock pair at VSS-referenced levels (about 0 and 0.95 V); a set-reset stage holds each decision a whole cycle | a resistor-loaded stage cannot switch the latch's clock pair fully (L2); the deserialiser captures mid-window whatever its clock's lag (L3) |
| clock duty | not in the original | two duty loops, free in every bench: one around the strobe line (stb_dcc: the spine head's two levels low-passed and compared, integrated on a capacitor to VDD against a reference diode to VDD, correction currents on five of its stages through stb_inj), and one in each lane's deskew line (dsk_dcc: the latch clock pair CKL/CKLB sensed through a limiter, integrated against a reference on VSS, steering the latch clock driver's gates) | the current-mode lines turn their stages' offsets into duty error at high codes (up to about 520 ps at code 63 in the strobe line's design-time mismatch decks before commit dad3d4e); with both loops free and at rest the 30-sample run reads a worst of 15.65 ps at the full codes and 14.9 ps at codes 0/0 against the 9 ps line, 23 of 30 samples within it (make clkduty-mc on commit e630adb, doc/clkduty_mc.md; the deskew line's duty loop's own offset, pending `clkduty-mismatch`); without mismatch 0.3-1.75 ps at the five corners (.ci/run of commit ae3fc6b) |

## Parameters

<!-- results: begin -->
Generated by `benches/table.py` from the run: .ci/run of 87d15b6 on a clean clone, 2026-12-24, 6,879 s on 8 cores of a 2.0 GHz machine (spec group 4,785 s, faults group 2,034 s: 2 of 3 caught, the third pending); verdict: OPEN. Each cell is the value at that corner; for a row with a mismatch run it is the row's statistic over the samples as signoff computed it (sigma, named in the cell), or, where every sample must hold, the worst sample; a blank cell is no figure (the bench gave none there, or the row is judged at fewer corners). Values of rows that gave no value at some corner are read from the bench's own log at each corner; status is signoff's, per row.

| row | limit | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| prbs7_errors | ≤ 0 | bits | 0 | 0 | 4 | 0 | 2 | fail (pending) |
| prbs7_bits | ≥ 254 | bits | 264 | 264 | 256 | 264 | 264 | pass |
| launch_amplitude | ≥ 700 | mVppd | 700 | 700 | 700 | 700 | 700 | pass |
| droop_applied | ≥ 90 | mV | 90 | 90 | 90 | 90 | 90 | pass |
| supply_sensitivity | ≤ 0.5 | ps/mV | 0.169 | 0.2416 | 0.1235 | 0.1838 | 0.1183 | pass |
| eye_agreement | ≤ 20 | % | 8.86 | 8.35 | 7.67 | 4.33 | 5.87 | pass |
| offset | ≤ 20 | mV | 8 |  |  |  |  | pass |
| deskew_step | ≤ 30 | ps | 14.09 | 14.37 | 13.6 | 15.08 | 12.92 | pass |
| deskew_monotonic | ≥ 0 | ps | 11.7 | 12 | 11.3 | 11.4 | 10.7 | pass |
| deskew_range | ≥ 300 | ps | 387 | 400.3 | 383.9 | 390.6 | 360.2 | pass |
| strobe_step | ≤ 40 | ps | 26.3 | 30.3 | 28.5 | 24 | 22.8 | pass |
| strobe_monotonic | ≥ 0 | ps | 16.3 | 17.4 | 16.8 | 16.5 | 14.6 | pass |
| strobe_range | ≥ 625 | ps | 1403 | 1558 | 1429 | 1360 | 1237 | pass |
| return_loss | ≥ 12 | dB | 26.39 | 20.49 | 22.98 | 22.96 | 20.23 | pass |
| margin_early | ≥ 0.25 | UI | 0.274 | 0.2276 | 0.2829 | 0.258 | 0.2863 | fail (pending) |
| margin_late | ≥ 0.25 | UI | 0.2487 | 0.2203 | 0.2457 | 0.2439 | 0.256 | fail (pending) |
| channel_loss | ≥ 3.9 to ≤ 4.1 | dB | 4 |  |  |  |  | pass |
| channel_pulse | ≤ 3 | % of peak | 0.001 |  |  |  |  | pass |
| rtl_failures | ≤ 0 | tests | 0 |  |  |  |  | pass |
| training_closes | ≥ 5 | corners | 5 |  |  |  |  | pass |
| skewed_lane_times_out | ≥ 5 | corners | 5 |  |  |  |  | pass |
| flow_setup_slack | ≥ 0 | ns |  |  |  |  |  | fail (pending) |
| flow_hold_slack | ≥ 0 | ns |  |  |  |  |  | fail (pending) |
| flow_drc | ≤ 0 | markers |  |  |  |  |  | fail (pending) |
| flow_antenna | ≤ 0 | nets |  |  |  |  |  | fail (pending) |
| energy | ≤ 8 | pJ/bit | 7.879 |  |  |  |  | stretch: printed, gates nothing |
| small_swing_errors | ≤ 0 | bits |  |  |  |  |  | stretch: printed, gates nothing |
| small_swing_bits | ≥ 254 | bits |  |  |  |  |  | stretch: printed, gates nothing |
| small_swing_launch | ≤ 200 | mVppd |  |  |  |  |  | stretch: printed, gates nothing |
| clkduty_nominal | ≤ 9 | ps | 0.5 | 0.9 | 0.95 | 1.3 | 0.3 | pass |
| deskew_supply | ≤ 0.10 | ps/mV | 0.02867 | 0.04878 | 0.05189 | 0.02689 | 0.02111 | pass |
| deskew_range_max | ≤ 624 | ps | 390.6 | 406.2 | 387.4 | 392.1 | 362 | pass |
| deskew_step_arch | ≤ 16 | ps | 14.09 | 14.37 | 13.6 | 15.08 | 12.92 | pass |
| deskew_range_arch | ≥ 330 | ps | 387 | 400.3 | 383.9 | 390.6 | 360.2 | pass |
| deskew_ckl_low | ≤ 0.10 | V | 0 | 0.001835 | 0 | 0.05549 | 0.002773 | pass |
| deskew_ckl_high_min | ≥ 0.85 | V | 0.9435 | 1.016 | 0.995 | 0.872 | 0.8502 | pass |
| deskew_ckl_high_max | ≤ 1.05 | V | 0.9582 | 1.041 | 1.012 | 0.8915 | 0.8657 | pass |
| deskew_ckl_edge_min | ≥ 40 | ps | 109.5 | 119.2 | 95 | 137.6 | 100.4 | pass |
| deskew_ckl_edge_max | ≤ 90 | ps | 145.6 | 151.1 | 149.1 | 169.7 | 127.2 | fail (pending) |
| deskew_power | ≤ 1.5 | mW | 5.781 |  |  |  |  | fail (pending) |
| deskew_ckl_duty_c0 | ≤ 9 | ps | 1.391 | 0.9563 | 1.047 | 3.073 | 1.584 | pass |
| deskew_ckl_duty_c31 | ≤ 9 | ps | 1.743 | 2.527 | 1.829 | 3.066 | 1.496 | pass |
| deskew_loop_settle_c0 | ≤ 60 | ns | 27.04 | 33.46 | 15.82 | 33.26 | 24.41 | pass |
| deskew_loop_settle_c31 | ≤ 60 | ns | 31.18 | 40.12 | 19.96 | 33.66 | 28.52 | pass |
| digital_word_errors | ≤ 0 | words | 0 | 0 | 0 | 0 | 0 | pass |
| digital_words_checked | ≥ 64 | words | 64 | 64 | 64 | 64 | 64 | pass |
| digital_en_delay | ≥ 5 to ≤ 10 | cycles | 7.36 | 7.47 | 9.48 | 6.3 | 7.3 | pass |
| digital_en_fall | ≤ 20 | ns | 9.782 | 11.75 | 15.81 | 6.404 | 7.442 | pass |
| digital_chatter | ≤ 100 | mV | 0 | 0 | 0 | 0.4 | 0 | pass |
| digital_wck_high | ≥ 2400 | ps | 2512 | 2531 | 2494 | 2532 | 2499 | pass |
| digital_wck_low | ≥ 2400 | ps | 2485 | 2466 | 2496 | 2465 | 2498 | pass |
| digital_q_after_wck_min | ≥ 0.3 | ns | 0.421 | 0.432 | 0.42 | 0.447 | 0.425 | pass |
| digital_q_after_wck_max | ≤ 1.5 | ns | 1.237 | 1.258 | 1.274 | 1.232 | 1.235 | pass |
| digital_xlr_setup | ≥ 200 | ps | 327.7 | 269.3 | 296.6 | 354.2 | 366.2 | pass |
| digital_xlr_hold | ≥ 100 | ps | 192 | 248.8 | 239.4 | 179.1 | 145.5 | pass |
| digital_gate_margin | ≥ 50 | ps | 222 | 281.5 | 277.3 | 187.6 | 154.7 | pass |
| digital_q_held | ≤ 50 | mV | 7.7 | 6.9 | 6 | 10.2 | 9.1 | pass |
| digital_deser_power | ≤ 800 | uW | 186.6 |  |  |  |  | pass |
| preamp_gain | ≥ 3 | V/V | 5.122 | 4.532 | 5.808 | 4.081 | 5.274 | pass |
| preamp_bw | ≥ 1.5 | GHz | 2.136 | 1.753 | 2.185 | 2.034 | 2.574 | pass |
| preamp_cm_low | ≥ 0.95 | V | 1.056 | 1.078 | 1.074 | 1.061 | 1.038 | pass |
| preamp_cm_high | ≤ 1.15 | V | 1.059 | 1.084 | 1.079 | 1.096 | 1.042 | pass |
| preamp_power | ≤ 2.2 | mW | 2.004 |  |  |  |  | pass |
| latch_clk_q | ≤ 575 | ps | 399.2 | 505.9 | 538.8 | 343.2 | 321.9 | pass |
| latch_min_input | ≤ 10 | mV | 2 | 10 | 5 | 2 | 2 | pass |
| latch_hold | ≥ 550 | ps | 751.2 | 767.1 | 781.9 | 711.6 | 730.7 | pass |
| latch_aperture | ≤ 10 | ps | 7.91 | 11.87 | 4.834 | 7.471 | 5.713 | fail (pending) |
| latch_clk_q_low | ≤ 575 | ps | 506.3 | 632.7 | 1157 | 378 | 396.3 | fail (pending) |
| latch_min_input_low | ≤ 10 | mV | 2 | 1000 | 1000 | 2 | 2 | fail (pending) |
| latch_hold_low | ≥ 550 | ps | 955.1 | 957.9 | 0 | 769.7 | 874 | fail (pending) |
| latch_aperture_low | ≤ 10 | ps | 7.031 | 29 | 1000 | 6.592 | 5.273 | fail (pending) |
| phase_model_error | ≤ 5 | ps | 10.1 | 5.9 | 14.5 | 6.8 | 14.2 | fail (pending) |
| rtl_lint_warnings | ≤ 0 | warnings | 0 |  |  |  |  | pass |
| rtl_inferred_latches | ≤ 0 | latches | 0 |  |  |  |  | pass |
| offset_sigma_total | ≤ 5 | mV | 2.498 (sigma) |  |  |  |  | pass |
| offset_sigma_total_o | ≤ 5 | mV | 2.77 (sigma) |  |  |  |  | pass |
| offset_sigma_pre | ≤ 3.5 | mV | 1.996 (sigma) |  |  |  |  | pass |
| offset_sigma_latch | ≤ 3.5 | mV | 1.711 (sigma) |  |  |  |  | pass |
| offset_sigma_latch_o | ≤ 3.5 | mV | 1.763 (sigma) |  |  |  |  | pass |
| clkrx_supply | ≤ 0.2 | ps/mV | 0.0004522 | 0.0009733 | 0.0006867 | 0.0006022 | 0.0003911 | pass |
| strobe_supply | ≤ 0.15 | ps/mV | 0.086 | 0.1372 | 0.1061 | 0.08367 | 0.06289 | pass |
| strobe_range_arch | ≥ 1170 | ps | 1403 | 1558 | 1429 | 1360 | 1237 | pass |
| spine_duty_c0 | ≤ 9 | ps | 2.529 | 3.84 | 1.473 | 7.712 | 2.021 | pass |
| spine_duty_c63 | ≤ 9 | ps | 1.903 | 2.902 | 1.061 | 2.347 | 0.9002 | pass |
| duty_loop_settle_c0 | ≤ 60 | ns | 50.05 | 51.47 | 48.83 | 38.8 | 43.67 | pass |
| duty_loop_settle_c63 | ≤ 60 | ns | 46.46 | 59.3 | 47.77 | 58.92 | 41.17 | pass |
<!-- results: end -->

The model's margins at 125 °C (ss_hot, ff_hot) and -40 °C (ss_cold, ff_cold) are the margin rows above; their datasheet section over temperature comes with the rest of the specification (pending `datasheet-margins`).

## The drawn sampler: schematic and extracted

The data sampler (preamp, latch_e and latch_o: `cells/sampler.sch`) is drawn by
`layout/sampler.tcl` in Magic from the kit's device generators; its picture is
`doc/sampler_layout.png`. Its area is **10,782 µm²** (`signoff run
signoff/sampler.toml` on commit 546347f: drc, lvs, pex and the layout fault
passed, SIGNOFF PASS). Every bench that uses it (lane, model, offset) simulates
the extracted netlist, capacitance only; the schematic's wire loads on VP and VN
(4 fF each) are gone.

| figure | schematic | extracted | runs |
|---|---|---|---|
| wiring capacitance | 8 fF (CWVP, CWVN) | 648.7 fF in all, 501 capacitors | extraction in the CI of 546347f |
| clock-to-output, sampler deck, tt / ss_cold / ff_hot | 262 / 313 / 223 ps | 398 / 507 / 332 ps (tt 398.0 again on 546347f) | sampler deck on 59f7756, both netlists; `signoff run signoff/sampler.toml` on 546347f |
| eye height at the preamp output, tt | 1382.4 mV | 1348.1 mV | `make lane` on f6fa01f; CI of 546347f |
| offset, worst of 30 mismatch samples, tt | 8 mV | 8 mV | `make offset` on 42b3a77; CI of 546347f |
| offset sigma: total / preamp / latch through the gain, tt | 2.40 / 1.73 / 1.28 mV | 2.50 / 2.00 / 1.71 mV | the same runs |

The lane at the five corners, the schematic sampler (CI of f3a54e4, timing read
from 21 ns) against the extracted one (CI of 546347f, timing read once CKL's
half periods hold within 15 ps, with the held supply step in the model):

| corner | bit errors, schematic | bit errors, extracted | ps/mV, schematic | ps/mV, extracted | eye height extracted (mV) | margins early / late, extracted (UI) |
|---|---|---|---|---|---|---|
| tt | 0 in 264 | 0 in 264 | 0.1911 | 0.1690 | 1348.1 | 0.2740 / 0.2487 |
| ss_hot | 0 in 264 | 0 in 264 | 0.2714 | 0.2416 | 1256.1 | 0.2276 / 0.2203 |
| ss_cold | 0 in 256 | **4 in 256** | 0.1663 | 0.1235 | 1417.5 | 0.2829 / 0.2457 |
| ff_hot | 0 in 264 | 0 in 264 | 0.1850 | 0.1838 | 1192.8 | 0.2580 / 0.2439 |
| ff_cold | 0 in 264 | **2 in 264** | 0.1290 | 0.1183 | 1322.6 | 0.2863 / 0.2560 |

The drawn sampler's wiring slows its latch by about half again and cuts the
preamp output's bandwidth by a third (VP/VN's 37 fF a side: 1.37 against 2.05
GHz at ss_cold, design-time decks of 59f7756); with it the lane misses bits at the two cold corners and the model's
margins fall below 0.25 UI at four corners (pending `karlrx:spec:prbs7_errors`,
`karlrx:spec:margin_late`, `karlrx:spec:margin_early`, `sampler-layout-speed`;
five drawings are recorded in the design failures). The ps/mV columns differ in
the window they are read over as well as in the sampler.

## At the crossed corners

The five corners above are the specification's check set. The specification's ranges
(1.71-1.89 V, -40 to 125 °C, slow to fast transistors, passives low or high on their own)
also allow eight crossings that those five do not hold; signoff/crossed.toml lists them:

| crossing | transistors | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.71 V | -40 °C | low |
| ss_hot_rclow | ss | 1.71 V | 125 °C | low |
| ff_hot_lowv | ff | 1.71 V | 125 °C | low |
| ff_cold_lowv | ff | 1.71 V | -40 °C | low |
| ff_hot_rchigh | ff | 1.89 V | 125 °C | high |
| ss_cold_highv | ss | 1.89 V | -40 °C | high |
| sf_cold | sf | 1.71 V | -40 °C | nominal |
| fs_hot | fs | 1.71 V | 125 °C | nominal |

Each block bench ran once at each crossing, outside CI, on commit 63ecac1 (run folders
build/x/BENCH_CROSSING, `signoff sim signoff/crossed.toml BENCH --corner CROSSING --samples 0`);
the lane, model and rtl benches were not run there. Figures are the range over the eight
crossings, from those runs.

| block (bench) | at the crossings | rows failed |
|---|---|---|
| termination (rl) | return loss 20.14-26.05 dB | none |
| data preamp (preamp) | gain 3.61-6.23, bandwidth 1.75-2.52 GHz, output CM 1.008-1.108 V, 1.87-2.13 mW | none |
| latch (latch) | clk-q 296.5-552.4 ps (ss_cold_rclow the slowest), smallest input 2-5 mV, hold 684.5-856.7 ps | none |
| clock receiver and c2c (clkrx) | 0.0002-0.0011 ps/mV against the data preamp; c2c duty -23.41..+14.77 ps and the lane's c2c 191.0-326.3 ps from the 0.05/0.95 V pair (326.3 ps at ss_cold_rclow, VDD - 90 mV), no rows | none |
| strobe line (strobe) | range 1197.5-1592.6 ps, step 21.5-39.4 ps (39.4 at ff_hot_rchigh against 40), smallest step 6.2-18.7 ps, 0.074-0.123 ps/mV, 4.55-5.31 mW | none |
| spine's duty loop (spinedc) | far-end duty under the droop 0.86-6.75 ps at code 63 and 1.41-7.88 ps at code 0 but for fs_hot's 9.17 ps; settling 27.6-50.0 ns at code 0, 49.0-80.6 ns at code 63 | spine_duty_c0 9.17 ps at fs_hot; duty_loop_settle_c63 at ss_cold_rclow, ss_hot_rclow, ff_hot_lowv, ff_hot_rchigh (63.6-80.6 ns) |
| deskew line (deskew) | range 320.7-458.6 ps, step 11.9-16.15 ps, 0.022-0.049 ps/mV, CKL low <= 0.067 V, CKL high 0.764-1.147 V, CKL edges 81.7-182.1 ps | CKL high below 0.85 V with low passives at 1.71 V (four crossings), 1.147 V at ff_hot_rchigh; range 320.7 ps at ss_cold_rclow; step 16.15 ps at ff_hot_rchigh; edges over 90 ps at all eight (as at the five corners) |
| whole clock path's duty (clkduty) | CKL duty 0.13-6.58 ps at six crossings | 66.83 ps at ff_hot_rchigh, 17.06 ps at fs_hot, both at the full codes, read while the deskew line's loop still moves |
| deserialiser and word alignment (digital) | no word errors in 64 words; Q after WCK 0.403-1.279 ns; XLR setup 279.4-369.6 ps, hold 154.9-237.7 ps | none |
| clock detector (clkdet) | EN after 6.30-9.48 cycles, EN falls within 6.6-13.7 ns, chatter 0-0.4 mV | none |

So at the crossings the slice's data front end, sampler, strobe line and logic hold their
rows. The deskew line's latch clock levels follow the poly passives (their high level is a
mirrored current times a res_high_po); the strobe line's duty loop settles later than its
rows' 60 ns at code 63 at four crossings and leaves 9.17 ps at fs_hot, code 0; and the
clkduty bench reads the deskew line's loop still moving at ff_hot_rchigh and fs_hot at the
full codes. These are open (pending `crossed-corners`; design failures, the crossed corners
on commit 63ecac1).

The deskew line's duty loop bench (deskewdc), built after those runs, ran at the eight crossings
on commit 0b7f57d (`signoff sim signoff/crossed.toml deskewdc --corner CROSSING --samples 0`, run
folders build/x/deskewdc_CROSSING): the latch clock pair's duty under the droop 1.24-3.90 ps and the
loop's settling 10.7-48.8 ns at codes 0 and 31, its rows met at all eight.
