v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: track/regenerate latch after the published receiver's regenerative latch (M81-M86, tail M8B) and its two
current-source inverters (M811-M814, M821-M824), ported to SKY130 1.8 V. CK low: the tail current flows through the
input pair (track, gain about 5 at tt). CK high: it flows through the cross-coupled pair (regenerate). QP high = DP > DN,
valid from CK rise + clk-q until past CK fall (latch bench). Input CM 0.95-1.15 V (preamp output).
Input capacitance: gate of one nfet_01v8_lvt W=8 L=0.25 per side (see the datasheet for the simulated value).} -600 -900 0 0 0.25 0.25 {}
T {M8B: tail, 300 uA = 3 x the NBIAS diode (4 um per 100 uA, L=0.5 per the contract); 300 uA sets the regeneration
gm and, with R85/R86, a 1.25 V swing on LOP/LON} -560 960 0 0 0.2 0.2 {}
T {M87/M88: clock steering, W=5 nf=2 so that the tail node moves within the CK edge (W=4 was ~10 ps slower at ss_hot; W=6 nf=3 stops the kit model at parameter checking)} -560 660 0 0 0.2 0.2 {}
T {M81/M82: input pair, nfet_01v8_lvt because the 0.95 V input CM leaves ~0.3 V under the pair at ss_cold;
W=8 L=0.25: sigma(dVt) = 5.46 mV um * sqrt(2/(W L)) = 5.5 mV (kit matching constant); a wider pair loads LOP/LON} 480 -120 0 0 0.2 0.2 {}
T {M83/M84: cross-coupled pair, W=3 L=0.15: sigma(dVt) 4.7 mV /sqrt(0.45) = 7 mV, divided by the track gain (~5) at the input} 480 300 0 0 0.2 0.2 {}
T {R85/R86: res_high_po loads ~4.2 kohm: 1.25 V swing at 300 uA so that the converter PMOS see 1 V of overdrive;
track time constant with ~25 fF of node capacitance ~100 ps} 480 -520 0 0 0.2 0.2 {}
T {M811-M815, M821-M825: current-source inverters. M813 (gate LOP) pulls X1 up; M814 pulls it down with a current mirrored
(M812, x4) from M811 (gate LON): X1 flips where LOP = LON whatever the CM. pfet_01v8_lvt L=0.35 W=1.5 (the lvt pfet is binned
from L=0.35): the LO low level leaves only ~1 V of Vsg at ss_cold. M815/M825 (W=0.42) ground the mirror nodes while CK is low,
so that a mirror charged in the track phase does not hold the next decision back.} 800 -720 0 0 0.2 0.2 {}
T {M831/M832, M841/M842: output inverters, W=2.5/1.2, sized to drive ~5 fF (deser input and wire) to 90 % of VDD within the window} 2400 -720 0 0 0.2 0.2 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=DP}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=DN}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=CK}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=CKB}
C {opin.sym} -600 -140 0 0 {name=p5 lab=QP}
C {opin.sym} -600 -100 0 0 {name=p6 lab=QN}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=NBIAS}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 20 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R85 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=LON}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R86 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 400 -370 0 0 {name=l5 lab=LOP}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M81 L=0.25 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=LON}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=SI}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M82 L=0.25 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M87 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=SI}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=T}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M88 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l27 lab=SX}
C {lab_pin.sym} 380 600 0 0 {name=l28 lab=CK}
C {lab_pin.sym} 420 630 0 0 {name=l29 lab=T}
C {lab_pin.sym} 420 600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M8B L=0.5 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l31 lab=T}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=NBIAS}
C {lab_pin.sym} 20 930 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M811 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l36 lab=LON}
C {lab_pin.sym} 820 -370 0 0 {name=l37 lab=R1}
C {lab_pin.sym} 820 -400 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M812 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l39 lab=R1}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=R1}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M815 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=R1}
C {lab_pin.sym} 780 300 0 0 {name=l44 lab=CKB}
C {lab_pin.sym} 820 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M813 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l48 lab=LOP}
C {lab_pin.sym} 1220 -370 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 1220 -400 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M814 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l51 lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=R1}
C {lab_pin.sym} 1220 30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M821 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l56 lab=LOP}
C {lab_pin.sym} 1620 -370 0 0 {name=l57 lab=R2}
C {lab_pin.sym} 1620 -400 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M822 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l59 lab=R2}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=R2}
C {lab_pin.sym} 1620 30 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M825 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l63 lab=R2}
C {lab_pin.sym} 1580 300 0 0 {name=l64 lab=CKB}
C {lab_pin.sym} 1620 330 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M823 L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l68 lab=LON}
C {lab_pin.sym} 2020 -370 0 0 {name=l69 lab=X2}
C {lab_pin.sym} 2020 -400 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M824 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l71 lab=X2}
C {lab_pin.sym} 1980 0 0 0 {name=l72 lab=R2}
C {lab_pin.sym} 2020 30 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M831 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l76 lab=SA}
C {lab_pin.sym} 2420 -370 0 0 {name=l77 lab=QP}
C {lab_pin.sym} 2420 -400 0 0 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M832 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l79 lab=QP}
C {lab_pin.sym} 2380 0 0 0 {name=l80 lab=SA}
C {lab_pin.sym} 2420 30 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M841 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2780 -400 0 0 {name=l84 lab=SB}
C {lab_pin.sym} 2820 -370 0 0 {name=l85 lab=QN}
C {lab_pin.sym} 2820 -400 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M842 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l87 lab=QN}
C {lab_pin.sym} 2780 0 0 0 {name=l88 lab=SB}
C {lab_pin.sym} 2820 30 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M851 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l101 lab=SA}
C {lab_pin.sym} 3180 0 0 0 {name=l102 lab=X2}
C {lab_pin.sym} 3220 30 0 0 {name=l103 lab=SAN}
C {lab_pin.sym} 3220 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 300 0 0 {name=M852 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l105 lab=SAN}
C {lab_pin.sym} 3180 300 0 0 {name=l106 lab=CK}
C {lab_pin.sym} 3220 330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 3220 300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M853 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l109 lab=SB}
C {lab_pin.sym} 3580 0 0 0 {name=l110 lab=X1}
C {lab_pin.sym} 3620 30 0 0 {name=l111 lab=SBN}
C {lab_pin.sym} 3620 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 300 0 0 {name=M854 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l113 lab=SBN}
C {lab_pin.sym} 3580 300 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 3620 330 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3620 300 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M855 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 0 {name=l117 lab=SAP}
C {lab_pin.sym} 3980 -400 0 0 {name=l118 lab=SB}
C {lab_pin.sym} 4020 -370 0 0 {name=l119 lab=SA}
C {lab_pin.sym} 4020 -400 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=M856 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l121 lab=SA}
C {lab_pin.sym} 3980 0 0 0 {name=l122 lab=SB}
C {lab_pin.sym} 4020 30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 4020 0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=M857 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 0 {name=l125 lab=SBP}
C {lab_pin.sym} 4380 -400 0 0 {name=l126 lab=SA}
C {lab_pin.sym} 4420 -370 0 0 {name=l127 lab=SB}
C {lab_pin.sym} 4420 -400 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=M858 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l129 lab=SB}
C {lab_pin.sym} 4380 0 0 0 {name=l130 lab=SA}
C {lab_pin.sym} 4420 30 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 4420 0 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -800 0 0 {name=M859 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -830 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 3980 -800 0 0 {name=l142 lab=X2}
C {lab_pin.sym} 4020 -770 0 0 {name=l143 lab=SAP}
C {lab_pin.sym} 4020 -800 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -800 0 0 {name=M860 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -830 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 4380 -800 0 0 {name=l146 lab=X1}
C {lab_pin.sym} 4420 -770 0 0 {name=l147 lab=SBP}
C {lab_pin.sym} 4420 -800 0 0 {name=l148 lab=VDD}
