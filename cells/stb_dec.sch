v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_dec: code decoder of the strobe line, static CMOS, off the signal path (it switches only when the code changes).
Lower bits S0..S2 binary: B0B..B2B = their complements (a unit is on when its ENB is low).
Upper bits S3..S5 to a 7-segment thermometer, TkB low when code[5:3] >= k: first the inverting gate (NTk), then an inverter (Tk),
then a current-limited inverter (TkB): NT1 = NOR3(S5,S4,S3), NT2 = NOR2(S5,S4), NT3 = AOI21(S4.S3 + S5), NT4 = INV(S5),
NT5 = OAI21((S4+S3).S5), NT6 = NAND2(S5,S4), NT7 = NAND3(S5,S4,S3); binary: NBk = INV(Sk), Bk = INV(NBk), BkB = limited INV(Bk).
Why limited: an ENB edge fills or empties its units' channels (~5.5 fC a unit a side) through the stage loads; plain gates did it in
~0.1 ns and kicked the stage outputs' common mode up to 2.07 V (tt), moving later edges by up to 110 ps and losing a spine edge at
ss_hot. Each output stage (MPSk/MNSk) is fed by mirrors of NDLY (MNMk) and of PDLY (MPMk) sized to its units (~3 uA a unit), so every ENB
ramps in ~3-4 ns: thermometer outputs (8 units) nfet W=2 L=1 / pfet W=8 L=1 (~25 uA each way), B2B (4 units) 1 / 4, B1B (2) 0.5 / 2,
B0B (1 unit) 0.42 / 1 (the pfet mirror twice the nfet: MPB carries the PDLY leg at half the nfet unit's density; with equal
widths a unit turned off in ~3.5 ns and on in ~1.8 ns at ss_hot, and a carry spread unevenly). The slow ramp also spreads a carry (8 units on at one place, 7 off at another) over several clock edges,
so an edge in flight is squeezed by a few steps, not by seven (design review R6). MNB/MPB: the PDLY leg, ~25 uA, the only static
current. Codes move at most one LSB a word clock (5 ns), so a ramp is over before the next step.}} -420 -480 0 0 0.25 0.25 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=S0}
C {ipin.sym} -400 80 0 0 {name=p2 lab=S1}
C {ipin.sym} -400 120 0 0 {name=p3 lab=S2}
C {ipin.sym} -400 160 0 0 {name=p4 lab=S3}
C {ipin.sym} -400 200 0 0 {name=p5 lab=S4}
C {ipin.sym} -400 240 0 0 {name=p6 lab=S5}
C {opin.sym} -300 40 0 0 {name=p7 lab=B0B}
C {opin.sym} -300 80 0 0 {name=p8 lab=B1B}
C {opin.sym} -300 120 0 0 {name=p9 lab=B2B}
C {opin.sym} -300 160 0 0 {name=p10 lab=T1B}
C {opin.sym} -300 200 0 0 {name=p11 lab=T2B}
C {opin.sym} -300 240 0 0 {name=p12 lab=T3B}
C {opin.sym} -300 280 0 0 {name=p13 lab=T4B}
C {opin.sym} -300 320 0 0 {name=p14 lab=T5B}
C {opin.sym} -300 360 0 0 {name=p15 lab=T6B}
C {opin.sym} -300 400 0 0 {name=p16 lab=T7B}
C {ipin.sym} -400 520 0 0 {name=p19 lab=NDLY}
C {iopin.sym} -400 440 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p18 lab=VSS}
T {INV S0} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=NB0}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=S0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {INV S1} 200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=NB1}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=NB1}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=VSS}
T {INV S2} 400 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=NB2}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=NB2}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
T {T1B = NOR3(S5,S4,S3)} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP10 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=S5}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=U1A}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=U1A}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=S4}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=U1B}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP12 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=U1B}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=S3}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=NT1}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=NT1}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=S5}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l41 lab=NT1}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=S4}
C {lab_pin.sym} 20 730 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=NT1}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=S3}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=VSS}
T {T2B = NOR2(S5,S4)} 200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP20 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l50 lab=S5}
C {lab_pin.sym} 220 330 0 0 {name=l51 lab=U2A}
C {lab_pin.sym} 220 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l53 lab=U2A}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=S4}
C {lab_pin.sym} 220 430 0 0 {name=l55 lab=NT2}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l57 lab=NT2}
C {lab_pin.sym} 180 600 0 0 {name=l58 lab=S5}
C {lab_pin.sym} 220 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l61 lab=NT2}
C {lab_pin.sym} 180 700 0 0 {name=l62 lab=S4}
C {lab_pin.sym} 220 730 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l64 lab=VSS}
T {T3B = AOI21(S4.S3 + S5)} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP30 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l66 lab=S5}
C {lab_pin.sym} 420 330 0 0 {name=l67 lab=U3A}
C {lab_pin.sym} 420 300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP31 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=U3A}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=S4}
C {lab_pin.sym} 420 430 0 0 {name=l71 lab=NT3}
C {lab_pin.sym} 420 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP32 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l73 lab=U3A}
C {lab_pin.sym} 380 500 0 0 {name=l74 lab=S3}
C {lab_pin.sym} 420 530 0 0 {name=l75 lab=NT3}
C {lab_pin.sym} 420 500 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN30 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=NT3}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=S4}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=U3B}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN31 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l81 lab=U3B}
C {lab_pin.sym} 380 700 0 0 {name=l82 lab=S3}
C {lab_pin.sym} 420 730 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l85 lab=NT3}
C {lab_pin.sym} 380 800 0 0 {name=l86 lab=S5}
C {lab_pin.sym} 420 830 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l88 lab=VSS}
T {T4B = INV(S5)} 600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l90 lab=S5}
C {lab_pin.sym} 620 330 0 0 {name=l91 lab=NT4}
C {lab_pin.sym} 620 300 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l93 lab=NT4}
C {lab_pin.sym} 580 600 0 0 {name=l94 lab=S5}
C {lab_pin.sym} 620 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=VSS}
T {T5B = OAI21((S4+S3).S5)} 800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP50 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l98 lab=S4}
C {lab_pin.sym} 820 330 0 0 {name=l99 lab=U5A}
C {lab_pin.sym} 820 300 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP51 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l101 lab=U5A}
C {lab_pin.sym} 780 400 0 0 {name=l102 lab=S3}
C {lab_pin.sym} 820 430 0 0 {name=l103 lab=NT5}
C {lab_pin.sym} 820 400 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP52 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l106 lab=S5}
C {lab_pin.sym} 820 530 0 0 {name=l107 lab=NT5}
C {lab_pin.sym} 820 500 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN50 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l109 lab=NT5}
C {lab_pin.sym} 780 600 0 0 {name=l110 lab=S4}
C {lab_pin.sym} 820 630 0 0 {name=l111 lab=U5B}
C {lab_pin.sym} 820 600 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN51 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l113 lab=NT5}
C {lab_pin.sym} 780 700 0 0 {name=l114 lab=S3}
C {lab_pin.sym} 820 730 0 0 {name=l115 lab=U5B}
C {lab_pin.sym} 820 700 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN52 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l117 lab=U5B}
C {lab_pin.sym} 780 800 0 0 {name=l118 lab=S5}
C {lab_pin.sym} 820 830 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l120 lab=VSS}
T {T6B = NAND2(S5,S4)} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP60 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l122 lab=S5}
C {lab_pin.sym} 1020 330 0 0 {name=l123 lab=NT6}
C {lab_pin.sym} 1020 300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP61 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l126 lab=S4}
C {lab_pin.sym} 1020 430 0 0 {name=l127 lab=NT6}
C {lab_pin.sym} 1020 400 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN60 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l129 lab=NT6}
C {lab_pin.sym} 980 600 0 0 {name=l130 lab=S5}
C {lab_pin.sym} 1020 630 0 0 {name=l131 lab=U6A}
C {lab_pin.sym} 1020 600 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MN61 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l133 lab=U6A}
C {lab_pin.sym} 980 700 0 0 {name=l134 lab=S4}
C {lab_pin.sym} 1020 730 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 700 0 0 {name=l136 lab=VSS}
T {T7B = NAND3(S5,S4,S3)} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP70 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l138 lab=S5}
C {lab_pin.sym} 1220 330 0 0 {name=l139 lab=NT7}
C {lab_pin.sym} 1220 300 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP71 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l142 lab=S4}
C {lab_pin.sym} 1220 430 0 0 {name=l143 lab=NT7}
C {lab_pin.sym} 1220 400 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MP72 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l146 lab=S3}
C {lab_pin.sym} 1220 530 0 0 {name=l147 lab=NT7}
C {lab_pin.sym} 1220 500 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN70 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l149 lab=NT7}
C {lab_pin.sym} 1180 600 0 0 {name=l150 lab=S5}
C {lab_pin.sym} 1220 630 0 0 {name=l151 lab=U7A}
C {lab_pin.sym} 1220 600 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN71 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l153 lab=U7A}
C {lab_pin.sym} 1180 700 0 0 {name=l154 lab=S4}
C {lab_pin.sym} 1220 730 0 0 {name=l155 lab=U7B}
C {lab_pin.sym} 1220 700 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN72 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l157 lab=U7B}
C {lab_pin.sym} 1180 800 0 0 {name=l158 lab=S3}
C {lab_pin.sym} 1220 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l160 lab=VSS}
T {B0 = INV(NB0)} 0 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPO0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=NB0}
C {lab_pin.sym} 20 1030 0 0 {name=l203 lab=B0}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNO0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l205 lab=B0}
C {lab_pin.sym} -20 1100 0 0 {name=l206 lab=NB0}
C {lab_pin.sym} 20 1130 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l208 lab=VSS}
T {B1 = INV(NB1)} 200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l210 lab=NB1}
C {lab_pin.sym} 220 1030 0 0 {name=l211 lab=B1}
C {lab_pin.sym} 220 1000 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l213 lab=B1}
C {lab_pin.sym} 180 1100 0 0 {name=l214 lab=NB1}
C {lab_pin.sym} 220 1130 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l216 lab=VSS}
T {B2 = INV(NB2)} 400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPO2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l218 lab=NB2}
C {lab_pin.sym} 420 1030 0 0 {name=l219 lab=B2}
C {lab_pin.sym} 420 1000 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l221 lab=B2}
C {lab_pin.sym} 380 1100 0 0 {name=l222 lab=NB2}
C {lab_pin.sym} 420 1130 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l224 lab=VSS}
T {T1 = INV(NT1)} 600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPO3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l226 lab=NT1}
C {lab_pin.sym} 620 1030 0 0 {name=l227 lab=T1}
C {lab_pin.sym} 620 1000 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNO3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l229 lab=T1}
C {lab_pin.sym} 580 1100 0 0 {name=l230 lab=NT1}
C {lab_pin.sym} 620 1130 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l232 lab=VSS}
T {T2 = INV(NT2)} 800 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPO4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l234 lab=NT2}
C {lab_pin.sym} 820 1030 0 0 {name=l235 lab=T2}
C {lab_pin.sym} 820 1000 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MNO4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l237 lab=T2}
C {lab_pin.sym} 780 1100 0 0 {name=l238 lab=NT2}
C {lab_pin.sym} 820 1130 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l240 lab=VSS}
T {T3 = INV(NT3)} 1000 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPO5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l242 lab=NT3}
C {lab_pin.sym} 1020 1030 0 0 {name=l243 lab=T3}
C {lab_pin.sym} 1020 1000 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MNO5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l245 lab=T3}
C {lab_pin.sym} 980 1100 0 0 {name=l246 lab=NT3}
C {lab_pin.sym} 1020 1130 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1020 1100 0 0 {name=l248 lab=VSS}
T {T4 = INV(NT4)} 1200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPO6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l250 lab=NT4}
C {lab_pin.sym} 1220 1030 0 0 {name=l251 lab=T4}
C {lab_pin.sym} 1220 1000 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MNO6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l253 lab=T4}
C {lab_pin.sym} 1180 1100 0 0 {name=l254 lab=NT4}
C {lab_pin.sym} 1220 1130 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l256 lab=VSS}
T {T5 = INV(NT5)} 1400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPO7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l258 lab=NT5}
C {lab_pin.sym} 1420 1030 0 0 {name=l259 lab=T5}
C {lab_pin.sym} 1420 1000 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MNO7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l261 lab=T5}
C {lab_pin.sym} 1380 1100 0 0 {name=l262 lab=NT5}
C {lab_pin.sym} 1420 1130 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1420 1100 0 0 {name=l264 lab=VSS}
T {T6 = INV(NT6)} 1600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPO8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l266 lab=NT6}
C {lab_pin.sym} 1620 1030 0 0 {name=l267 lab=T6}
C {lab_pin.sym} 1620 1000 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MNO8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l269 lab=T6}
C {lab_pin.sym} 1580 1100 0 0 {name=l270 lab=NT6}
C {lab_pin.sym} 1620 1130 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=l272 lab=VSS}
T {T7 = INV(NT7)} 1800 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPO9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l274 lab=NT7}
C {lab_pin.sym} 1820 1030 0 0 {name=l275 lab=T7}
C {lab_pin.sym} 1820 1000 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MNO9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l277 lab=T7}
C {lab_pin.sym} 1780 1100 0 0 {name=l278 lab=NT7}
C {lab_pin.sym} 1820 1130 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1820 1100 0 0 {name=l280 lab=VSS}
T {PDLY leg: MNB (NDLY mirror) into MPB (pfet diode)} 0 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPB L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l402 lab=PDLY}
C {lab_pin.sym} 20 1330 0 0 {name=l403 lab=PDLY}
C {lab_pin.sym} 20 1300 0 0 {name=l404 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l405 lab=PDLY}
C {lab_pin.sym} -20 1400 0 0 {name=l406 lab=NDLY}
C {lab_pin.sym} 20 1430 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l408 lab=VSS}
T {B0B = limited INV(B0)} 200 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MPM0 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l410 lab=PDLY}
C {lab_pin.sym} 220 1330 0 0 {name=l411 lab=PU0}
C {lab_pin.sym} 220 1300 0 0 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPS0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l413 lab=PU0}
C {lab_pin.sym} 180 1400 0 0 {name=l414 lab=B0}
C {lab_pin.sym} 220 1430 0 0 {name=l415 lab=B0B}
C {lab_pin.sym} 220 1400 0 0 {name=l416 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l417 lab=B0B}
C {lab_pin.sym} 180 1500 0 0 {name=l418 lab=B0}
C {lab_pin.sym} 220 1530 0 0 {name=l419 lab=PD0}
C {lab_pin.sym} 220 1500 0 0 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MNM0 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l421 lab=PD0}
C {lab_pin.sym} 180 1600 0 0 {name=l422 lab=NDLY}
C {lab_pin.sym} 220 1630 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l424 lab=VSS}
T {B1B = limited INV(B1)} 400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPM1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 380 1300 0 0 {name=l426 lab=PDLY}
C {lab_pin.sym} 420 1330 0 0 {name=l427 lab=PU1}
C {lab_pin.sym} 420 1300 0 0 {name=l428 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l429 lab=PU1}
C {lab_pin.sym} 380 1400 0 0 {name=l430 lab=B1}
C {lab_pin.sym} 420 1430 0 0 {name=l431 lab=B1B}
C {lab_pin.sym} 420 1400 0 0 {name=l432 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l433 lab=B1B}
C {lab_pin.sym} 380 1500 0 0 {name=l434 lab=B1}
C {lab_pin.sym} 420 1530 0 0 {name=l435 lab=PD1}
C {lab_pin.sym} 420 1500 0 0 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNM1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l437 lab=PD1}
C {lab_pin.sym} 380 1600 0 0 {name=l438 lab=NDLY}
C {lab_pin.sym} 420 1630 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l440 lab=VSS}
T {B2B = limited INV(B2)} 600 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MPM2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l441 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l442 lab=PDLY}
C {lab_pin.sym} 620 1330 0 0 {name=l443 lab=PU2}
C {lab_pin.sym} 620 1300 0 0 {name=l444 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l445 lab=PU2}
C {lab_pin.sym} 580 1400 0 0 {name=l446 lab=B2}
C {lab_pin.sym} 620 1430 0 0 {name=l447 lab=B2B}
C {lab_pin.sym} 620 1400 0 0 {name=l448 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l449 lab=B2B}
C {lab_pin.sym} 580 1500 0 0 {name=l450 lab=B2}
C {lab_pin.sym} 620 1530 0 0 {name=l451 lab=PD2}
C {lab_pin.sym} 620 1500 0 0 {name=l452 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNM2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l453 lab=PD2}
C {lab_pin.sym} 580 1600 0 0 {name=l454 lab=NDLY}
C {lab_pin.sym} 620 1630 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l456 lab=VSS}
T {T1B = limited INV(T1)} 800 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPM3 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l457 lab=VDD}
C {lab_pin.sym} 780 1300 0 0 {name=l458 lab=PDLY}
C {lab_pin.sym} 820 1330 0 0 {name=l459 lab=PU3}
C {lab_pin.sym} 820 1300 0 0 {name=l460 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPS3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l461 lab=PU3}
C {lab_pin.sym} 780 1400 0 0 {name=l462 lab=T1}
C {lab_pin.sym} 820 1430 0 0 {name=l463 lab=T1B}
C {lab_pin.sym} 820 1400 0 0 {name=l464 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l465 lab=T1B}
C {lab_pin.sym} 780 1500 0 0 {name=l466 lab=T1}
C {lab_pin.sym} 820 1530 0 0 {name=l467 lab=PD3}
C {lab_pin.sym} 820 1500 0 0 {name=l468 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNM3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l469 lab=PD3}
C {lab_pin.sym} 780 1600 0 0 {name=l470 lab=NDLY}
C {lab_pin.sym} 820 1630 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l472 lab=VSS}
T {T2B = limited INV(T2)} 1000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MPM4 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l473 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l474 lab=PDLY}
C {lab_pin.sym} 1020 1330 0 0 {name=l475 lab=PU4}
C {lab_pin.sym} 1020 1300 0 0 {name=l476 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MPS4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l477 lab=PU4}
C {lab_pin.sym} 980 1400 0 0 {name=l478 lab=T2}
C {lab_pin.sym} 1020 1430 0 0 {name=l479 lab=T2B}
C {lab_pin.sym} 1020 1400 0 0 {name=l480 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l481 lab=T2B}
C {lab_pin.sym} 980 1500 0 0 {name=l482 lab=T2}
C {lab_pin.sym} 1020 1530 0 0 {name=l483 lab=PD4}
C {lab_pin.sym} 1020 1500 0 0 {name=l484 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MNM4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l485 lab=PD4}
C {lab_pin.sym} 980 1600 0 0 {name=l486 lab=NDLY}
C {lab_pin.sym} 1020 1630 0 0 {name=l487 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l488 lab=VSS}
T {T3B = limited INV(T3)} 1200 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPM5 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l489 lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l490 lab=PDLY}
C {lab_pin.sym} 1220 1330 0 0 {name=l491 lab=PU5}
C {lab_pin.sym} 1220 1300 0 0 {name=l492 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MPS5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l493 lab=PU5}
C {lab_pin.sym} 1180 1400 0 0 {name=l494 lab=T3}
C {lab_pin.sym} 1220 1430 0 0 {name=l495 lab=T3B}
C {lab_pin.sym} 1220 1400 0 0 {name=l496 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNS5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l497 lab=T3B}
C {lab_pin.sym} 1180 1500 0 0 {name=l498 lab=T3}
C {lab_pin.sym} 1220 1530 0 0 {name=l499 lab=PD5}
C {lab_pin.sym} 1220 1500 0 0 {name=l500 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNM5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l501 lab=PD5}
C {lab_pin.sym} 1180 1600 0 0 {name=l502 lab=NDLY}
C {lab_pin.sym} 1220 1630 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l504 lab=VSS}
T {T4B = limited INV(T4)} 1400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MPM6 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l505 lab=VDD}
C {lab_pin.sym} 1380 1300 0 0 {name=l506 lab=PDLY}
C {lab_pin.sym} 1420 1330 0 0 {name=l507 lab=PU6}
C {lab_pin.sym} 1420 1300 0 0 {name=l508 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MPS6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l509 lab=PU6}
C {lab_pin.sym} 1380 1400 0 0 {name=l510 lab=T4}
C {lab_pin.sym} 1420 1430 0 0 {name=l511 lab=T4B}
C {lab_pin.sym} 1420 1400 0 0 {name=l512 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MNS6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l513 lab=T4B}
C {lab_pin.sym} 1380 1500 0 0 {name=l514 lab=T4}
C {lab_pin.sym} 1420 1530 0 0 {name=l515 lab=PD6}
C {lab_pin.sym} 1420 1500 0 0 {name=l516 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MNM6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l517 lab=PD6}
C {lab_pin.sym} 1380 1600 0 0 {name=l518 lab=NDLY}
C {lab_pin.sym} 1420 1630 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l520 lab=VSS}
T {T5B = limited INV(T5)} 1600 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MPM7 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l521 lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l522 lab=PDLY}
C {lab_pin.sym} 1620 1330 0 0 {name=l523 lab=PU7}
C {lab_pin.sym} 1620 1300 0 0 {name=l524 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MPS7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l525 lab=PU7}
C {lab_pin.sym} 1580 1400 0 0 {name=l526 lab=T5}
C {lab_pin.sym} 1620 1430 0 0 {name=l527 lab=T5B}
C {lab_pin.sym} 1620 1400 0 0 {name=l528 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MNS7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l529 lab=T5B}
C {lab_pin.sym} 1580 1500 0 0 {name=l530 lab=T5}
C {lab_pin.sym} 1620 1530 0 0 {name=l531 lab=PD7}
C {lab_pin.sym} 1620 1500 0 0 {name=l532 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNM7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l533 lab=PD7}
C {lab_pin.sym} 1580 1600 0 0 {name=l534 lab=NDLY}
C {lab_pin.sym} 1620 1630 0 0 {name=l535 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l536 lab=VSS}
T {T6B = limited INV(T6)} 1800 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MPM8 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l537 lab=VDD}
C {lab_pin.sym} 1780 1300 0 0 {name=l538 lab=PDLY}
C {lab_pin.sym} 1820 1330 0 0 {name=l539 lab=PU8}
C {lab_pin.sym} 1820 1300 0 0 {name=l540 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MPS8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l541 lab=PU8}
C {lab_pin.sym} 1780 1400 0 0 {name=l542 lab=T6}
C {lab_pin.sym} 1820 1430 0 0 {name=l543 lab=T6B}
C {lab_pin.sym} 1820 1400 0 0 {name=l544 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MNS8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l545 lab=T6B}
C {lab_pin.sym} 1780 1500 0 0 {name=l546 lab=T6}
C {lab_pin.sym} 1820 1530 0 0 {name=l547 lab=PD8}
C {lab_pin.sym} 1820 1500 0 0 {name=l548 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MNM8 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l549 lab=PD8}
C {lab_pin.sym} 1780 1600 0 0 {name=l550 lab=NDLY}
C {lab_pin.sym} 1820 1630 0 0 {name=l551 lab=VSS}
C {lab_pin.sym} 1820 1600 0 0 {name=l552 lab=VSS}
T {T7B = limited INV(T7)} 2000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MPM9 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l553 lab=VDD}
C {lab_pin.sym} 1980 1300 0 0 {name=l554 lab=PDLY}
C {lab_pin.sym} 2020 1330 0 0 {name=l555 lab=PU9}
C {lab_pin.sym} 2020 1300 0 0 {name=l556 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPS9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l557 lab=PU9}
C {lab_pin.sym} 1980 1400 0 0 {name=l558 lab=T7}
C {lab_pin.sym} 2020 1430 0 0 {name=l559 lab=T7B}
C {lab_pin.sym} 2020 1400 0 0 {name=l560 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNS9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l561 lab=T7B}
C {lab_pin.sym} 1980 1500 0 0 {name=l562 lab=T7}
C {lab_pin.sym} 2020 1530 0 0 {name=l563 lab=PD9}
C {lab_pin.sym} 2020 1500 0 0 {name=l564 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNM9 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l565 lab=PD9}
C {lab_pin.sym} 1980 1600 0 0 {name=l566 lab=NDLY}
C {lab_pin.sym} 2020 1630 0 0 {name=l567 lab=VSS}
C {lab_pin.sym} 2020 1600 0 0 {name=l568 lab=VSS}
