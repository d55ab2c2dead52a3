v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M831/M832, M841/M842: output inverters 2/1 um, drive ~5 fF (the deserialiser's capture latch and wire); at 1.2/0.6 um the output edge took
~120 ps at the crossing ss_cold_rclow, 1.62 V, CK 0.85 V (clk-q 571 against 551 ps, design-time)} 2400 -720 0 0 0.2 0.2 {}
T {Set-reset stage: SA is pulled low by M851 (X2) and M852 (CK), SB by M853 (X1) and M854 (CK), all nfet_01v8_lvt so that a CK high level of 0.85 V
drives them (M852/M854 W=3: at W=2 the stack was the slowest link at ss_cold 1.62 V with CK at 0.85 V); M861 (X2 low) pulls SA up and M862 (X1 low)
pulls SB up directly, so both sides move at once (the earlier version pulled the second side up only after the first fell: ~150 ps more at ss_hot).
X1/X2 can only fall while CK is high, so the stage changes only on a decision. M855-M858: weak cross-coupled keepers (pfet 0.42/0.3, nfet 0.42/0.15)
that hold SA/SB with the clock low. (M851/M853 at W=2.5 loaded X1/X2 more than they sped SA/SB: 604 against 583 ps, design-time, crossing ss_cold_rclow.)} 3200 -900 0 0 0.2 0.2 {}
T {Converters M811-M815, M821-M825 (current-source inverters): M813 (gate LOP) pulls X1 up; M814 pulls it down with the current of M811 (gate LON)
mirrored x4 (M812 -> M814). pfet_01v8_lvt L=0.35 W=3 (W=2: 615 ps against 583 at the crossing ss_cold_rclow, CK 0.85 V, 1.62 V; design-time).
M815/M825 (nfet_01v8_lvt W=2, gate CKB) ground the mirror gates while CK is low, so X1/X2 can only fall while CK is high (as regular nfets, with CKB high
at 0.85 V they left R2 at 0.19 V at fs_hot 1.62 V under a 400 mV track-phase bit, X2 discharged through M824 before the next CK rise and QP left its band 9 ps
after it: hold 634 ps; lvt: 706 ps, design-time). The shunts M8S1/M8S2 hold LON/LOP within
~0.3 V of VDD in the track phase, so the converter pfets are off there: the CK-gated pull-downs the previous version needed (M816/M826, lvt W=4, 8 um on CK)
are gone, and X1/X2 no longer drift in the track phase and kick back into LON/LOP when CK rises (the cause of the misses at fs_hot and ss_hot).} 800 -900 0 0 0.2 0.2 {}
T {R85/R86: res_high_po 0.35 x 6 um, ~6.5 kohm at tt (5.5 low, 7.4 high): in the regenerate phase the whole tail flows through one of them and LON or LOP
falls to ~0.4-0.8 V, so the converter pfets see 0.9 V or more of gate drive even with low-sheet resistors, slow cold transistors and 1.62 V (at 4.2 kohm, 0.8 V
swing and no decision at the crossing ss_cold_rclow). M8S1/M8S2: pfet_01v8_hvt W=2 L=0.15 from VDD to LON/LOP, gate CK: on in the track phase (CK <= 0.10 V,
~2.5 kohm), so the track load is ~1.9 kohm: time constant 29 ps at tt, 42-43 ps at fs_hot and ss_hot (59 and 79-84 ps with the 4.2 kohm loads alone, where a
400 mV bit in the track phase outweighed the next 10 mV one), track gain 2.9 at tt (2.5-3.9 over corners). In the regenerate phase (CK >= 0.85 V) the hvt device passes 4.7 uA at tt (Vsg 0.95 V,
3 % of its track current), 0.02 uA at ss_cold (Vsg 0.86 V) and 14-37 uA at ff_hot (8-25 %) (design-time I-V, Vsd 0.4 V)} 480 -520 0 0 0.2 0.2 {}
T {M83/M84: cross-coupled pair, W=3 L=0.15: sigma(dVt) 4.7 mV/sqrt(0.45) = 7 mV, divided by the track gain at the input} 480 300 0 0 0.2 0.2 {}
T {M81/M82: input pair, nfet_01v8_lvt W=8 L=0.15 nf=4: L=0.15 rather than 0.25 lowers Vgs by ~50 mV, the headroom the 0.95 V input CM leaves at ss_cold;
sigma(dVt) ~ 7 mV, divided by the track gain (2.5-3.9 over corners, design-time AC) at the input} 480 -120 0 0 0.2 0.2 {}
T {M8B: tail, 300 uA from a local low-density bias (L2): the NBIAS diode runs 25 uA/um and sits at 0.96 V at ss_hot, so a tail at that density needs ~0.4 V of
drain, more than the clock pair leaves. M8R (W=2 on NBIAS, 50 uA) -> pfet mirror M8P/M8Q (W=4 L=0.5) -> diode M8D (20 um, 2.5 uA/um) -> M8B 120 um at the
same density: ~0.1 V of overdrive. The bias branch costs 100 uA.} -600 1000 0 0 0.2 0.2 {}
T {M87/M88: clock steering, nfet_01v8_lvt L=0.15 nf=4, M87 (CKB, track) W=20, M88 (CK, regenerate) W=24. The lvt threshold is ~0.7 V at ss_cold: with CK high
at 0.85 V the pair's common source T sits at only ~0.05-0.08 V and the tail is starved, so the pair is wide for the smallest Vgs (W=5 left the tail at 174 uW instead
of 316, ss_hot 1.62 V; W=12 failed to resolve at ss_cold 1.62 V with CK at 0.10/0.85 V). M88 W=24 rather than 20: 566 against 583 ps at the crossing ss_cold_rclow,
CK 0.85 V, 1.62 V (design-time); the CK pin's gate width stays ~34 um against 32 before (M816/M826 removed)} -600 560 0 0 0.2 0.2 {}
T {Output contract (latch bench): the deserialiser captures QE on the c2c copy of CKL, which lags it by 0.1-0.4 ns, at that copy's falling edge (CK fall + 0.1-0.4 ns)
and its capture flop is given 150 ps of setup and of hold, so a decision must be valid from CK fall + 0.1 ns - 150 ps = CK rise + 575 ps to CK fall + 0.4 ns + 150 ps = CK fall + 550 ps.} -600 -1060 0 0 0.2 0.2 {}
T {latch: track/regenerate latch after the published receiver's regenerative latch (input pair M81/M82, cross pair M83/M84, loads R85/R86) with its two
current-source inverters (M811-M815, M821-M825), ported to SKY130 1.8 V and to a clock referenced to VSS (design review L2): CK/CKB come from the deskew
line's last stage, low 0-0.10 V, high 0.85-1.05 V, at VDD 1.62-1.89 V. CK low: the tail current flows through the input pair (track), with the CK-gated
pfet shunts M8S1/M8S2 lowering the load. CK high: through the cross pair (regenerate), loads R85/R86 alone. A set-reset stage (M851-M862) takes the decision
while CK is high and holds it until the next one (design review L3): QP/QN are valid from CK rise + clk-q to the next CK rise + ~0.1 ns, QP high = DP > DN.
No full-swing clock is used. Input CM 0.95-1.15 V (preamp output).} -600 -1300 0 0 0.25 0.25 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=DP}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=DN}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=CK}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=CKB}
C {opin.sym} -600 -140 0 0 {name=p5 lab=QP}
C {opin.sym} -600 -100 0 0 {name=p6 lab=QN}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=NBIAS}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 20 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R85 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=LON}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R86 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 400 -370 0 0 {name=l5 lab=LOP}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M81 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=LON}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=SI}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M82 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=LOP}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=DN}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=SI}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M83 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=LON}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=LOP}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=SX}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M84 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=LOP}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=LON}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=SX}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M87 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=SI}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=T}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M88 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l27 lab=SX}
C {lab_pin.sym} 380 600 0 0 {name=l28 lab=CK}
C {lab_pin.sym} 420 630 0 0 {name=l29 lab=T}
C {lab_pin.sym} 420 600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M8B L=0.5 W=5 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l31 lab=T}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=NL}
C {lab_pin.sym} 20 930 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M811 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l36 lab=LON}
C {lab_pin.sym} 820 -370 0 0 {name=l37 lab=R1}
C {lab_pin.sym} 820 -400 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M812 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l39 lab=R1}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=R1}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M815 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=R1}
C {lab_pin.sym} 780 300 0 0 {name=l44 lab=CKB}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M813 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l48 lab=LOP}
C {lab_pin.sym} 1220 -370 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 1220 -400 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M814 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=R1}
C {lab_pin.sym} 1220 30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M821 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l56 lab=LOP}
C {lab_pin.sym} 1620 -370 0 0 {name=l57 lab=R2}
C {lab_pin.sym} 1620 -400 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M822 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l59 lab=R2}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=R2}
C {lab_pin.sym} 1620 30 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=M825 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l63 lab=R2}
C {lab_pin.sym} 1580 300 0 0 {name=l64 lab=CKB}
C {lab_pin.sym} 1620 330 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M823 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l68 lab=LON}
C {lab_pin.sym} 2020 -370 0 0 {name=l69 lab=X2}
C {lab_pin.sym} 2020 -400 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M824 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l71 lab=X2}
C {lab_pin.sym} 1980 0 0 0 {name=l72 lab=R2}
C {lab_pin.sym} 2020 30 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M831 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l76 lab=SA}
C {lab_pin.sym} 2420 -370 0 0 {name=l77 lab=QP}
C {lab_pin.sym} 2420 -400 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M832 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l79 lab=QP}
C {lab_pin.sym} 2380 0 0 0 {name=l80 lab=SA}
C {lab_pin.sym} 2420 30 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M841 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2780 -400 0 0 {name=l84 lab=SB}
C {lab_pin.sym} 2820 -370 0 0 {name=l85 lab=QN}
C {lab_pin.sym} 2820 -400 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M842 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l87 lab=QN}
C {lab_pin.sym} 2780 0 0 0 {name=l88 lab=SB}
C {lab_pin.sym} 2820 30 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=M851 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l101 lab=SA}
C {lab_pin.sym} 3180 0 0 0 {name=l102 lab=X2}
C {lab_pin.sym} 3220 30 0 0 {name=l103 lab=SAN}
C {lab_pin.sym} 3220 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 300 0 0 {name=M852 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l105 lab=SAN}
C {lab_pin.sym} 3180 300 0 0 {name=l106 lab=CK}
C {lab_pin.sym} 3220 330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 3220 300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=M853 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l109 lab=SB}
C {lab_pin.sym} 3580 0 0 0 {name=l110 lab=X1}
C {lab_pin.sym} 3620 30 0 0 {name=l111 lab=SBN}
C {lab_pin.sym} 3620 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 300 0 0 {name=M854 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l113 lab=SBN}
C {lab_pin.sym} 3580 300 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 3620 330 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3620 300 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M855 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3980 -400 0 0 {name=l118 lab=SB}
C {lab_pin.sym} 4020 -370 0 0 {name=l119 lab=SA}
C {lab_pin.sym} 4020 -400 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=M856 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l121 lab=SA}
C {lab_pin.sym} 3980 0 0 0 {name=l122 lab=SB}
C {lab_pin.sym} 4020 30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 4020 0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=M857 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 4380 -400 0 0 {name=l126 lab=SA}
C {lab_pin.sym} 4420 -370 0 0 {name=l127 lab=SB}
C {lab_pin.sym} 4420 -400 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=M858 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l129 lab=SB}
C {lab_pin.sym} 4380 0 0 0 {name=l130 lab=SA}
C {lab_pin.sym} 4420 30 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 4420 0 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 1300 0 0 {name=M8R L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1270 0 0 {name=l161 lab=PB}
C {lab_pin.sym} -420 1300 0 0 {name=l162 lab=NBIAS}
C {lab_pin.sym} -380 1330 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} -380 1300 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M8P L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l166 lab=PB}
C {lab_pin.sym} 20 1130 0 0 {name=l167 lab=PB}
C {lab_pin.sym} 20 1100 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=M8Q L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 380 1100 0 0 {name=l170 lab=PB}
C {lab_pin.sym} 420 1130 0 0 {name=l171 lab=NL}
C {lab_pin.sym} 420 1100 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M8D L=0.5 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l173 lab=NL}
C {lab_pin.sym} 380 1300 0 0 {name=l174 lab=NL}
C {lab_pin.sym} 420 1330 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -400 0 0 {name=M861 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 4780 -400 0 0 {name=l202 lab=X2}
C {lab_pin.sym} 4820 -370 0 0 {name=l203 lab=SA}
C {lab_pin.sym} 4820 -400 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -400 0 0 {name=M862 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -430 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 5180 -400 0 0 {name=l206 lab=X1}
C {lab_pin.sym} 5220 -370 0 0 {name=l207 lab=SB}
C {lab_pin.sym} 5220 -400 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5600 -400 0 0 {name=M8S1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 5580 -400 0 0 {name=l232 lab=CK}
C {lab_pin.sym} 5620 -370 0 0 {name=l233 lab=LON}
C {lab_pin.sym} 5620 -400 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6000 -400 0 0 {name=M8S2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 6020 -430 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 5980 -400 0 0 {name=l236 lab=CK}
C {lab_pin.sym} 6020 -370 0 0 {name=l237 lab=LOP}
C {lab_pin.sym} 6020 -400 0 0 {name=l238 lab=VDD}
