v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deskew: 5-bit per-lane deskew line in current mode, from the spine CKS/CKSB (CKI/CKIB) to the latches' clock pair CKL/CKLB (CKO/CKOB). Drawn by hand; unit cells dsk_cell (one stage, four switched units dsk_unit), dsk_dec (thermometer decoder), dsk_out (clock driver with VSS-referenced levels).} -400 -760 0 0 0.3 0.3 {}
T {XIN: input stage, a dsk_cell with its units off: the only load each lane puts on the spine (one W=2 nfet gate a side), the same whatever the code, so one lane's code does not move another lane's clock.} -400 -700 0 0 0.22 0.22 {}
T {X1..X7: one thermometer segment each (four units on T1..T7 from XDEC). X8: D1 on two units, D0 on one, one unit held off (VSS) so every stage carries the same four units' capacitance. One LSB = one unit; a segment = four LSB.} -400 -670 0 0 0.22 0.22 {}
T {Every stage's delay is about 0.69 * RL * C: VDD enters only through junction capacitances and the tails' output resistance (L=1).} -400 -640 0 0 0.22 0.22 {}
T {XBUF: a dsk_cell with its units off after the last switched stage: it restores the edge, so the driver sees nearly the same edge at every code (the last switched stage's edge is 110-240 ps at 20-80 % from code 0 to 31).} -400 -580 0 0 0.22 0.22 {}
T {XOUT: drives CKO/CKOB at levels referenced to VSS (low about 0 V, high = tail current * ROP) into two latches' clock pairs, about 22 fF of wire a side and one c2c.} -400 -550 0 0 0.22 0.22 {}
T {XDCC: the lane's duty loop (design review D2): it senses the latch clock pair CKO/CKOB itself, so the spine, this line's eleven stages and the AC-coupled driver all lie inside it, and steers XOUT's gates GA/GB. Its sense, integrator and actuator are differential or VSS-referenced, so the 90 mV droop moves none of them apart.} -400 -520 0 0 0.22 0.22 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=CKI}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=CKIB}
C {opin.sym} -400 -440 0 0 {name=p3 lab=CKO}
C {opin.sym} -400 -410 0 0 {name=p4 lab=CKOB}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=D0}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=D1}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=D2}
C {ipin.sym} -400 -290 0 0 {name=p8 lab=D3}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=D4}
C {ipin.sym} -400 -230 0 0 {name=p10 lab=NDLY}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p12 lab=VSS}
C {cells/dsk_cell.sym} 0 0 0 0 {name=XIN}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=CKI}
C {lab_pin.sym} -80 -80 0 0 {name=l2 lab=CKIB}
C {lab_pin.sym} 80 -100 0 0 {name=l3 lab=A0P}
C {lab_pin.sym} 80 -80 0 0 {name=l4 lab=A0N}
C {lab_pin.sym} -80 -40 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -80 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 20 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -80 60 0 0 {name=l9 lab=NDLY}
C {lab_pin.sym} 80 80 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l11 lab=VSS}
C {cells/dsk_cell.sym} 300 0 0 0 {name=X1}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=A0P}
C {lab_pin.sym} 220 -80 0 0 {name=l13 lab=A0N}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=A1P}
C {lab_pin.sym} 380 -80 0 0 {name=l15 lab=A1N}
C {lab_pin.sym} 220 -40 0 0 {name=l16 lab=T1}
C {lab_pin.sym} 220 -20 0 0 {name=l17 lab=T1}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=T1}
C {lab_pin.sym} 220 20 0 0 {name=l19 lab=T1}
C {lab_pin.sym} 220 60 0 0 {name=l20 lab=NDLY}
C {lab_pin.sym} 380 80 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=VSS}
C {cells/dsk_cell.sym} 600 0 0 0 {name=X2}
C {lab_pin.sym} 520 -100 0 0 {name=l23 lab=A1P}
C {lab_pin.sym} 520 -80 0 0 {name=l24 lab=A1N}
C {lab_pin.sym} 680 -100 0 0 {name=l25 lab=A2P}
C {lab_pin.sym} 680 -80 0 0 {name=l26 lab=A2N}
C {lab_pin.sym} 520 -40 0 0 {name=l27 lab=T2}
C {lab_pin.sym} 520 -20 0 0 {name=l28 lab=T2}
C {lab_pin.sym} 520 0 0 0 {name=l29 lab=T2}
C {lab_pin.sym} 520 20 0 0 {name=l30 lab=T2}
C {lab_pin.sym} 520 60 0 0 {name=l31 lab=NDLY}
C {lab_pin.sym} 680 80 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l33 lab=VSS}
C {cells/dsk_cell.sym} 900 0 0 0 {name=X3}
C {lab_pin.sym} 820 -100 0 0 {name=l34 lab=A2P}
C {lab_pin.sym} 820 -80 0 0 {name=l35 lab=A2N}
C {lab_pin.sym} 980 -100 0 0 {name=l36 lab=A3P}
C {lab_pin.sym} 980 -80 0 0 {name=l37 lab=A3N}
C {lab_pin.sym} 820 -40 0 0 {name=l38 lab=T3}
C {lab_pin.sym} 820 -20 0 0 {name=l39 lab=T3}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=T3}
C {lab_pin.sym} 820 20 0 0 {name=l41 lab=T3}
C {lab_pin.sym} 820 60 0 0 {name=l42 lab=NDLY}
C {lab_pin.sym} 980 80 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l44 lab=VSS}
C {cells/dsk_cell.sym} 1200 0 0 0 {name=X4}
C {lab_pin.sym} 1120 -100 0 0 {name=l45 lab=A3P}
C {lab_pin.sym} 1120 -80 0 0 {name=l46 lab=A3N}
C {lab_pin.sym} 1280 -100 0 0 {name=l47 lab=A4P}
C {lab_pin.sym} 1280 -80 0 0 {name=l48 lab=A4N}
C {lab_pin.sym} 1120 -40 0 0 {name=l49 lab=T4}
C {lab_pin.sym} 1120 -20 0 0 {name=l50 lab=T4}
C {lab_pin.sym} 1120 0 0 0 {name=l51 lab=T4}
C {lab_pin.sym} 1120 20 0 0 {name=l52 lab=T4}
C {lab_pin.sym} 1120 60 0 0 {name=l53 lab=NDLY}
C {lab_pin.sym} 1280 80 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l55 lab=VSS}
C {cells/dsk_cell.sym} 0 400 0 0 {name=X5}
C {lab_pin.sym} -80 300 0 0 {name=l56 lab=A4P}
C {lab_pin.sym} -80 320 0 0 {name=l57 lab=A4N}
C {lab_pin.sym} 80 300 0 0 {name=l58 lab=A5P}
C {lab_pin.sym} 80 320 0 0 {name=l59 lab=A5N}
C {lab_pin.sym} -80 360 0 0 {name=l60 lab=T5}
C {lab_pin.sym} -80 380 0 0 {name=l61 lab=T5}
C {lab_pin.sym} -80 400 0 0 {name=l62 lab=T5}
C {lab_pin.sym} -80 420 0 0 {name=l63 lab=T5}
C {lab_pin.sym} -80 460 0 0 {name=l64 lab=NDLY}
C {lab_pin.sym} 80 480 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l66 lab=VSS}
C {cells/dsk_cell.sym} 300 400 0 0 {name=X6}
C {lab_pin.sym} 220 300 0 0 {name=l67 lab=A5P}
C {lab_pin.sym} 220 320 0 0 {name=l68 lab=A5N}
C {lab_pin.sym} 380 300 0 0 {name=l69 lab=A6P}
C {lab_pin.sym} 380 320 0 0 {name=l70 lab=A6N}
C {lab_pin.sym} 220 360 0 0 {name=l71 lab=T6}
C {lab_pin.sym} 220 380 0 0 {name=l72 lab=T6}
C {lab_pin.sym} 220 400 0 0 {name=l73 lab=T6}
C {lab_pin.sym} 220 420 0 0 {name=l74 lab=T6}
C {lab_pin.sym} 220 460 0 0 {name=l75 lab=NDLY}
C {lab_pin.sym} 380 480 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l77 lab=VSS}
C {cells/dsk_cell.sym} 600 400 0 0 {name=X7}
C {lab_pin.sym} 520 300 0 0 {name=l78 lab=A6P}
C {lab_pin.sym} 520 320 0 0 {name=l79 lab=A6N}
C {lab_pin.sym} 680 300 0 0 {name=l80 lab=A7P}
C {lab_pin.sym} 680 320 0 0 {name=l81 lab=A7N}
C {lab_pin.sym} 520 360 0 0 {name=l82 lab=T7}
C {lab_pin.sym} 520 380 0 0 {name=l83 lab=T7}
C {lab_pin.sym} 520 400 0 0 {name=l84 lab=T7}
C {lab_pin.sym} 520 420 0 0 {name=l85 lab=T7}
C {lab_pin.sym} 520 460 0 0 {name=l86 lab=NDLY}
C {lab_pin.sym} 680 480 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l88 lab=VSS}
C {cells/dsk_cell.sym} 900 400 0 0 {name=X8}
C {lab_pin.sym} 820 300 0 0 {name=l89 lab=A7P}
C {lab_pin.sym} 820 320 0 0 {name=l90 lab=A7N}
C {lab_pin.sym} 980 300 0 0 {name=l91 lab=A8P}
C {lab_pin.sym} 980 320 0 0 {name=l92 lab=A8N}
C {lab_pin.sym} 820 360 0 0 {name=l93 lab=D1}
C {lab_pin.sym} 820 380 0 0 {name=l94 lab=D1}
C {lab_pin.sym} 820 400 0 0 {name=l95 lab=D0}
C {lab_pin.sym} 820 420 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 820 460 0 0 {name=l97 lab=NDLY}
C {lab_pin.sym} 980 480 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l99 lab=VSS}
C {cells/dsk_cell.sym} 1200 800 0 0 {name=XBUF}
C {lab_pin.sym} 1120 700 0 0 {name=l119 lab=A8P}
C {lab_pin.sym} 1120 720 0 0 {name=l120 lab=A8N}
C {lab_pin.sym} 1280 700 0 0 {name=l121 lab=A9P}
C {lab_pin.sym} 1280 720 0 0 {name=l122 lab=A9N}
C {lab_pin.sym} 1120 760 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1120 780 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1120 800 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1120 820 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1120 860 0 0 {name=l127 lab=NDLY}
C {lab_pin.sym} 1280 880 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1280 900 0 0 {name=l129 lab=VSS}
C {cells/dsk_out.sym} 1300 400 0 0 {name=XOUT}
C {lab_pin.sym} 1220 340 0 0 {name=l100 lab=A9P}
C {lab_pin.sym} 1220 360 0 0 {name=l101 lab=A9N}
C {lab_pin.sym} 1380 340 0 0 {name=l102 lab=CKO}
C {lab_pin.sym} 1380 360 0 0 {name=l103 lab=CKOB}
C {lab_pin.sym} 1380 400 0 0 {name=l119 lab=GA}
C {lab_pin.sym} 1380 420 0 0 {name=l120 lab=GB}
C {lab_pin.sym} 1220 420 0 0 {name=l104 lab=NDLY}
C {lab_pin.sym} 1380 440 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1380 460 0 0 {name=l106 lab=VSS}
C {cells/dsk_dcc.sym} 1700 400 0 0 {name=XDCC}
C {lab_pin.sym} 1620 340 0 0 {name=l121 lab=CKO}
C {lab_pin.sym} 1620 360 0 0 {name=l122 lab=CKOB}
C {lab_pin.sym} 1780 340 0 0 {name=l123 lab=GA}
C {lab_pin.sym} 1780 360 0 0 {name=l124 lab=GB}
C {lab_pin.sym} 1620 420 0 0 {name=l125 lab=NDLY}
C {lab_pin.sym} 1780 440 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1780 460 0 0 {name=l127 lab=VSS}
C {cells/dsk_dec.sym} 300 800 0 0 {name=XDEC}
C {lab_pin.sym} 220 720 0 0 {name=l107 lab=D2}
C {lab_pin.sym} 220 740 0 0 {name=l108 lab=D3}
C {lab_pin.sym} 220 760 0 0 {name=l109 lab=D4}
C {lab_pin.sym} 380 720 0 0 {name=l110 lab=T1}
C {lab_pin.sym} 380 740 0 0 {name=l111 lab=T2}
C {lab_pin.sym} 380 760 0 0 {name=l112 lab=T3}
C {lab_pin.sym} 380 780 0 0 {name=l113 lab=T4}
C {lab_pin.sym} 380 800 0 0 {name=l114 lab=T5}
C {lab_pin.sym} 380 820 0 0 {name=l115 lab=T6}
C {lab_pin.sym} 380 840 0 0 {name=l116 lab=T7}
C {lab_pin.sym} 380 920 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 380 940 0 0 {name=l118 lab=VSS}
