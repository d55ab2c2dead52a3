# karlrx datasheet (working copy)

Forwarded-clock LVDS receive slice: eight data pairs and one clock pair at
1.6 Gb/s per pair, 800 MHz forwarded clock sampled on both edges, SKY130,
1.8 V ± 5 %, -40 to 125 °C. It holds one data lane and the clock path in
schematic transistors (the sampling clock current mode from the clock preamp
to the latches' clock pair), the SystemVerilog training and the margin model;
the drawn sampler, the offset bench and the logic's flow are not built yet
(see the pending list). The full datasheet comes later, with the logic's flow
and the rest of the specification. Every figure below names the run that made it.

## Pins (one data lane and the clock path)

| pin | direction | description | range |
|---|---|---|---|
| INP, INN | in | LVDS data pair (per lane), 100 Ω terminated on chip | 700 mVppd launched through the 4 dB channel, error-free at host common modes 1.0, 1.2 and 1.4 V at all five corners (1.2 V: .ci/run of commit d8eae8f; 1.0 and 1.4 V: `make lane-cm` on commits a3a0446 and c9540bd, doc/lane_runs.md); smaller swings not yet run (200 mVppd: lane_small, not built) |
| CKP, CKN | in | LVDS forwarded clock pair, 800 MHz, 100 Ω terminated on chip | the same host and channel as the data, at the same common modes (runs as above) |
| IREF | in | reference current, sunk by the bench from the pin | 100 µA |
| S0..S5 | in | strobe delay code, binary, S0 LSB (from the logic) | CMOS 0 / VDD |
| D0..D4 | in | deskew code of the lane, binary, D0 LSB | CMOS 0 / VDD |
| Q0..Q7 | out | deserialised word, Q0 the earliest bit; changes after WCK rises, read on WCK's falling edge | CMOS |
| WCK | out | word clock, 200 MHz, CKS / 4 | CMOS |
| LD | internal | word-phase marker from div4 to every lane | CMOS |
| VDD, VSS | supply | 1.71-1.89 V, with a 90 mV droop allowed | |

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
| clock duty | not in the original | two duty loops, free in every bench: one around the strobe line (stb_dcc: the spine head's two levels low-passed and compared, integrated on a capacitor to VDD against a reference diode to VDD, correction currents on five of its stages through stb_inj), and one in each lane's deskew line (dsk_dcc: the latch clock pair CKL/CKLB sensed through a limiter, integrated against a reference on VSS, steering the latch clock driver's gates) | the current-mode lines turn their stages' offsets into duty error at high codes (up to about 520 ps at code 63 in the strobe line's design-time mismatch decks before commit dad3d4e); with both loops free the 30-sample run reads a worst of 75.25 ps at the full codes and 15.53 ps at codes 0/0 against the 9 ps line (make clkduty-mc on commit 2b49fba, doc/clkduty_mc.md): the samples' loops are still settling when read (pending `clkduty-mismatch`) |

## Parameters

<!-- results: begin -->
Generated by `benches/table.py` from the run: .ci/run of commit dad3d4e on a clean clone, 2026-12-21, 1,957 s wall on 8 cores, 239.2 CPU-minutes (every figure equal to the run of a98baed); verdict: OPEN. Each cell is the value at that corner (worst of the samples where a row has a mismatch run); a blank cell is no figure (the bench gave none there, or the row is judged at fewer corners). Values of rows that gave no value at some corner are read from the bench's own log at each corner; status is signoff's, per row.

| row | limit | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| prbs7_errors | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | pass |
| prbs7_bits | ≥ 254 | bits | 264 | 264 | 256 | 264 | 264 | pass |
| launch_amplitude | ≥ 700 | mVppd | 700 | 700 | 700 | 700 | 700 | pass |
| droop_applied | ≥ 90 | mV | 90 | 90 | 90 | 90 | 90 | pass |
| supply_sensitivity | ≤ 0.5 | ps/mV | 0.1497 | 0.229 | 0.19 | 0.1342 | 0.1018 | pass |
| eye_agreement | ≤ 20 | % | 4.96 | 4.82 | 2.66 | 2.69 | 2.99 | pass |
| offset | ≤ 20 | mV |  |  |  |  |  | fail (pending) |
| deskew_step | ≤ 30 | ps | 13.79 | 14.54 | 13.49 | 14.62 | 12.71 | pass |
| deskew_monotonic | ≥ 0 | ps | 11.9 | 11.94 | 11.61 | 11.44 | 10.78 | pass |
| deskew_range | ≥ 300 | ps | 387.7 | 400.7 | 384.2 | 389.8 | 360.7 | pass |
| strobe_step | ≤ 40 | ps | 24.63 | 27.73 | 26.09 | 23.76 | 21.55 | pass |
| strobe_monotonic | ≥ 0 | ps | 18.17 | 19.2 | 18.16 | 18.3 | 16.45 | pass |
| strobe_range | ≥ 625 | ps | 1406 | 1564 | 1434 | 1365 | 1237 | pass |
| return_loss | ≥ 12 | dB | 26.39 | 20.49 | 22.98 | 22.96 | 20.23 | pass |
| margin_early | ≥ 0.25 | UI | 0.3001 | 0.274 | 0.3136 | 0.3175 | 0.3022 | pass |
| margin_late | ≥ 0.25 | UI | 0.3135 | 0.301 | 0.2895 | 0.2891 | 0.3099 | pass |
| channel_loss | ≥ 3.9 to ≤ 4.1 | dB | 4 |  |  |  |  | pass |
| channel_pulse | ≤ 3 | % of peak | 0.001 |  |  |  |  | pass |
| rtl_failures | ≤ 0 | tests | 0 |  |  |  |  | pass |
| training_closes | ≥ 5 | corners | 5 |  |  |  |  | pass |
| skewed_lane_times_out | ≥ 5 | corners | 5 |  |  |  |  | pass |
| flow_setup_slack | ≥ 0 | ns |  |  |  |  |  | fail (pending) |
| flow_hold_slack | ≥ 0 | ns |  |  |  |  |  | fail (pending) |
| flow_drc | ≤ 0 | markers |  |  |  |  |  | fail (pending) |
| flow_antenna | ≤ 0 | nets |  |  |  |  |  | fail (pending) |
| energy | ≤ 8 | pJ/bit | 7.857 |  |  |  |  | stretch: printed, gates nothing |
| small_swing_errors | ≤ 0 | bits |  |  |  |  |  | stretch: printed, gates nothing |
| small_swing_bits | ≥ 254 | bits |  |  |  |  |  | stretch: printed, gates nothing |
| small_swing_launch | ≤ 200 | mVppd |  |  |  |  |  | stretch: printed, gates nothing |
| clkduty_nominal | ≤ 9 | ps | 0.768 | 2.361 |  | 1.735 | 0.4785 | error (pending) |
| clkduty_mismatch | ≤ 9 | ps | 237.2 (3 of 30 samples void) |  |  |  |  | error (pending) |
| deskew_supply | ≤ 0.10 | ps/mV | 0.02847 | 0.05156 | 0.05078 | 0.02457 | 0.02191 | pass |
| deskew_range_max | ≤ 624 | ps | 390.4 | 405.6 | 387.1 | 392.4 | 362.3 | pass |
| deskew_step_arch | ≤ 16 | ps | 13.79 | 14.54 | 13.49 | 14.62 | 12.71 | pass |
| deskew_range_arch | ≥ 330 | ps | 387.7 | 400.7 | 384.2 | 389.8 | 360.7 | pass |
| deskew_ckl_low | ≤ 0.10 | V | 0 | 0.00185 | 0 | 0.04972 | 0.001391 | pass |
| deskew_ckl_high_min | ≥ 0.85 | V | 0.949 | 1.02 | 1.011 | 0.8789 | 0.8582 | pass |
| deskew_ckl_high_max | ≤ 1.05 | V | 0.9625 | 1.046 | 1.044 | 0.8982 | 0.8725 | pass |
| deskew_ckl_edge_min | ≥ 40 | ps | 104.2 | 113.8 | 86 | 134.9 | 96.27 | pass |
| deskew_ckl_edge_max | ≤ 90 | ps | 138.1 | 144 | 139.8 | 165.9 | 123.5 | fail (pending) |
| deskew_power | ≤ 1.5 | mW | 5.706 |  |  |  |  | fail (pending) |
| digital_word_errors | ≤ 0 | words | 0 | 0 | 0 | 0 | 0 | pass |
| digital_words_checked | ≥ 64 | words | 64 | 64 | 64 | 64 | 64 | pass |
| digital_en_delay | ≥ 5 to ≤ 10 | cycles | 7.36 | 7.47 | 9.48 | 6.3 | 7.3 | pass |
| digital_en_fall | ≤ 20 | ns | 9.782 | 11.75 | 15.81 | 6.404 | 7.442 | pass |
| digital_chatter | ≤ 100 | mV | 0 | 0 | 0 | 0.4 | 0 | pass |
| digital_wck_high | ≥ 2400 | ps | 2530 | 2543 | 2532 | 2534 | 2529 | pass |
| digital_wck_low | ≥ 2400 | ps | 2462 | 2450 | 2451 | 2458 | 2459 | pass |
| digital_q_after_wck_min | ≥ 0.3 | ns | 0.576 | 0.614 | 0.636 | 0.563 | 0.561 | pass |
| digital_q_after_wck_max | ≤ 1.5 | ns | 1.338 | 1.399 | 1.409 | 1.32 | 1.322 | pass |
| digital_deser_power | ≤ 800 | uW | 776.8 |  |  |  |  | pass |
| preamp_gain | ≥ 3 | V/V | 5.122 | 4.532 | 5.808 | 4.081 | 5.274 | pass |
| preamp_bw | ≥ 1.5 | GHz | 2.136 | 1.753 | 2.185 | 2.034 | 2.574 | pass |
| preamp_cm_low | ≥ 0.95 | V | 1.056 | 1.078 | 1.074 | 1.061 | 1.038 | pass |
| preamp_cm_high | ≤ 1.15 | V | 1.059 | 1.084 | 1.079 | 1.096 | 1.042 | pass |
| preamp_power | ≤ 2.2 | mW | 2.004 |  |  |  |  | pass |
| latch_clk_q | ≤ 575 | ps | 360.6 | 458.4 | 493.4 | 313.6 | 299.9 | pass |
| latch_min_input | ≤ 10 | mV | 2 | 5 | 2 | 2 | 2 | pass |
| latch_hold | ≥ 550 | ps | 701 | 713 | 722.8 | 684.3 | 709 | pass |
| rtl_lint_warnings | ≤ 0 | warnings | 0 |  |  |  |  | pass |
| rtl_inferred_latches | ≤ 0 | latches | 0 |  |  |  |  | pass |
| clkrx_supply | ≤ 0.2 | ps/mV | 0.0004589 | 0.0009733 | 0.0006889 | 0.0006022 | 0.00039 | pass |
| strobe_supply | ≤ 0.15 | ps/mV | 0.0848 | 0.1357 | 0.1019 | 0.08409 | 0.06052 | pass |
| strobe_range_arch | ≥ 1170 | ps | 1406 | 1564 | 1434 | 1365 | 1237 | pass |
<!-- results: end -->

The model's margins at -40 and 125 °C come with the margin model (pending).
