v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_dly: 6-bit switched-load strobe line, differential current mode from the clock preamp outputs to the spine (design review R1, R3, L1).
CKI/CKIB: the clock preamp outputs OP/ON (CM 0.95-1.15 V). CKO/CKOB: the spine CKS/CKSB (resistor loads to VDD, ~0.4 V swing).
Signal path: XI (stb_in) -> XL[1..17] (stb_cml; stages 1..16 carry four unit slots each on their outputs, stage 17 none) -> XP (stb_pre) -> XD (stb_drv, the spine driver).
Every stage's delay is its load resistance times its node capacitance, and its swing is an NDLY-mirrored tail times that resistance,
so neither the code-0 delay nor a unit's delay depends on VDD to first order (architecture section 4, supply sensitivity).} -420 -620 0 0 0.25 0.25 {}
T {Code: S0 LSB. One unit (stb_unit) = one LSB of delay, ~23 ps at tt. 63 units in all, four slots on each of stages 1..16:
stage 1: S0 (1 unit, ENB = B0B), S2 (2 of its 4 units, B2B), one dummy unit held off (ENB = VDD) so every stage carries the same code-0 load;
stage 2: S1 (2 units, B1B), S2 (the other 2 units);
stages 3..16: thermometer segment k (8 units, ENB = TkB) on stages 2k+1 and 2k+2, four units each.
Stage 17 carries no unit: the pre-driver's wider pair loads it, and a unit there added ~25 % less delay than elsewhere (a design-time run
with S1 on the last stage gave a 12 ps step at code 5 -> 6 and 31 ps at 7 -> 8 at tt). The upper three bits are thermometer coded
(stb_dec), so the largest carry (code 7 -> 8) trades 7 units for 8 of the same cell in the same surroundings, and every step is one unit;
four units a stage keep each stage's time constant near 60 ps with all on, so it settles within the 625 ps half period.} -420 -460 0 0 0.2 0.2 {}
T {Code pins S0..S5: static CMOS levels (RTL flops beside the line); NDLY from the bias cell (100 uA diode, W=4 L=0.5).
Power at tt 4.9 mW (strobe bench, its own supply), ~2.7 mW of it the spine driver (~100 ps 20-80 % edges into ~235 fF a side).} -420 -300 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=CKI}
C {ipin.sym} -400 80 0 0 {name=p2 lab=CKIB}
C {opin.sym} -300 40 0 0 {name=p3 lab=CKO}
C {opin.sym} -300 80 0 0 {name=p4 lab=CKOB}
C {ipin.sym} -400 120 0 0 {name=p5 lab=S0}
C {ipin.sym} -400 160 0 0 {name=p6 lab=S1}
C {ipin.sym} -400 200 0 0 {name=p7 lab=S2}
C {ipin.sym} -400 240 0 0 {name=p8 lab=S3}
C {ipin.sym} -400 280 0 0 {name=p9 lab=S4}
C {ipin.sym} -400 320 0 0 {name=p10 lab=S5}
C {ipin.sym} -400 360 0 0 {name=p11 lab=NDLY}
C {iopin.sym} -400 400 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p13 lab=VSS}
C {cells/stb_dec.sym} 0 700 0 0 {name=Xdec}
C {lab_pin.sym} -80 520 0 0 {name=l1 lab=S0}
C {lab_pin.sym} -80 540 0 0 {name=l2 lab=S1}
C {lab_pin.sym} -80 560 0 0 {name=l3 lab=S2}
C {lab_pin.sym} -80 580 0 0 {name=l4 lab=S3}
C {lab_pin.sym} -80 600 0 0 {name=l5 lab=S4}
C {lab_pin.sym} -80 620 0 0 {name=l6 lab=S5}
C {lab_pin.sym} 80 520 0 1 {name=l7 lab=B0B}
C {lab_pin.sym} 80 540 0 1 {name=l8 lab=B1B}
C {lab_pin.sym} 80 560 0 1 {name=l9 lab=B2B}
C {lab_pin.sym} 80 600 0 1 {name=l10 lab=T1B}
C {lab_pin.sym} 80 620 0 1 {name=l11 lab=T2B}
C {lab_pin.sym} 80 640 0 1 {name=l12 lab=T3B}
C {lab_pin.sym} 80 660 0 1 {name=l13 lab=T4B}
C {lab_pin.sym} 80 680 0 1 {name=l14 lab=T5B}
C {lab_pin.sym} 80 700 0 1 {name=l15 lab=T6B}
C {lab_pin.sym} 80 720 0 1 {name=l16 lab=T7B}
C {lab_pin.sym} -80 840 0 0 {name=l16a lab=NDLY}
C {lab_pin.sym} -80 860 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -80 880 0 0 {name=l18 lab=VSS}
C {cells/stb_in.sym} 0 0 0 0 {name=XI}
C {lab_pin.sym} -80 -40 0 0 {name=l19 lab=CKI}
C {lab_pin.sym} -80 -20 0 0 {name=l20 lab=CKIB}
C {lab_pin.sym} 80 -40 0 1 {name=l21 lab=NP[0]}
C {lab_pin.sym} 80 -20 0 1 {name=l22 lab=NN[0]}
C {lab_pin.sym} -80 20 0 0 {name=l23 lab=NDLY}
C {lab_pin.sym} -80 40 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 80 40 0 1 {name=l25 lab=VSS}
C {cells/stb_cml.sym} 300 0 0 0 {name=XL[17:1]}
C {lab_pin.sym} 220 -40 0 0 {name=l26 lab=NP[16:0]}
C {lab_pin.sym} 220 -20 0 0 {name=l27 lab=NN[16:0]}
C {lab_pin.sym} 380 -40 0 1 {name=l28 lab=NP[17:1]}
C {lab_pin.sym} 380 -20 0 1 {name=l29 lab=NN[17:1]}
C {lab_pin.sym} 220 20 0 0 {name=l30 lab=NDLY}
C {lab_pin.sym} 220 40 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 380 40 0 1 {name=l32 lab=VSS}
C {cells/stb_pre.sym} 600 0 0 0 {name=XP}
C {lab_pin.sym} 520 -40 0 0 {name=l33 lab=NP[17]}
C {lab_pin.sym} 520 -20 0 0 {name=l34 lab=NN[17]}
C {lab_pin.sym} 680 -40 0 1 {name=l35 lab=QP}
C {lab_pin.sym} 680 -20 0 1 {name=l36 lab=QN}
C {lab_pin.sym} 520 20 0 0 {name=l37 lab=NDLY}
C {lab_pin.sym} 520 40 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 680 40 0 1 {name=l39 lab=VSS}
C {cells/stb_drv.sym} 900 0 0 0 {name=XD}
C {lab_pin.sym} 820 -40 0 0 {name=l40 lab=QP}
C {lab_pin.sym} 820 -20 0 0 {name=l41 lab=QN}
C {lab_pin.sym} 980 -40 0 1 {name=l42 lab=CKO}
C {lab_pin.sym} 980 -20 0 1 {name=l43 lab=CKOB}
C {lab_pin.sym} 820 20 0 0 {name=l44 lab=NDLY}
C {lab_pin.sym} 820 40 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 40 0 1 {name=l46 lab=VSS}
T {thermometer units: stages 2k+1 and 2k+2 carry four units each of segment k (ENB = TkB)} 300 200 0 0 0.2 0.2 {}
C {cells/stb_unit.sym} 360 300 0 0 {name=XU3[3:0]}
C {lab_pin.sym} 300 280 0 0 {name=l101 lab=NP[3]}
C {lab_pin.sym} 300 300 0 0 {name=l102 lab=NN[3]}
C {lab_pin.sym} 300 320 0 0 {name=l103 lab=T1B}
C {lab_pin.sym} 420 320 0 1 {name=l104 lab=VSS}
C {cells/stb_unit.sym} 560 300 0 0 {name=XU4[3:0]}
C {lab_pin.sym} 500 280 0 0 {name=l105 lab=NP[4]}
C {lab_pin.sym} 500 300 0 0 {name=l106 lab=NN[4]}
C {lab_pin.sym} 500 320 0 0 {name=l107 lab=T1B}
C {lab_pin.sym} 620 320 0 1 {name=l108 lab=VSS}
C {cells/stb_unit.sym} 760 300 0 0 {name=XU5[3:0]}
C {lab_pin.sym} 700 280 0 0 {name=l109 lab=NP[5]}
C {lab_pin.sym} 700 300 0 0 {name=l110 lab=NN[5]}
C {lab_pin.sym} 700 320 0 0 {name=l111 lab=T2B}
C {lab_pin.sym} 820 320 0 1 {name=l112 lab=VSS}
C {cells/stb_unit.sym} 960 300 0 0 {name=XU6[3:0]}
C {lab_pin.sym} 900 280 0 0 {name=l113 lab=NP[6]}
C {lab_pin.sym} 900 300 0 0 {name=l114 lab=NN[6]}
C {lab_pin.sym} 900 320 0 0 {name=l115 lab=T2B}
C {lab_pin.sym} 1020 320 0 1 {name=l116 lab=VSS}
C {cells/stb_unit.sym} 360 450 0 0 {name=XU7[3:0]}
C {lab_pin.sym} 300 430 0 0 {name=l117 lab=NP[7]}
C {lab_pin.sym} 300 450 0 0 {name=l118 lab=NN[7]}
C {lab_pin.sym} 300 470 0 0 {name=l119 lab=T3B}
C {lab_pin.sym} 420 470 0 1 {name=l120 lab=VSS}
C {cells/stb_unit.sym} 560 450 0 0 {name=XU8[3:0]}
C {lab_pin.sym} 500 430 0 0 {name=l121 lab=NP[8]}
C {lab_pin.sym} 500 450 0 0 {name=l122 lab=NN[8]}
C {lab_pin.sym} 500 470 0 0 {name=l123 lab=T3B}
C {lab_pin.sym} 620 470 0 1 {name=l124 lab=VSS}
C {cells/stb_unit.sym} 760 450 0 0 {name=XU9[3:0]}
C {lab_pin.sym} 700 430 0 0 {name=l125 lab=NP[9]}
C {lab_pin.sym} 700 450 0 0 {name=l126 lab=NN[9]}
C {lab_pin.sym} 700 470 0 0 {name=l127 lab=T4B}
C {lab_pin.sym} 820 470 0 1 {name=l128 lab=VSS}
C {cells/stb_unit.sym} 960 450 0 0 {name=XU10[3:0]}
C {lab_pin.sym} 900 430 0 0 {name=l129 lab=NP[10]}
C {lab_pin.sym} 900 450 0 0 {name=l130 lab=NN[10]}
C {lab_pin.sym} 900 470 0 0 {name=l131 lab=T4B}
C {lab_pin.sym} 1020 470 0 1 {name=l132 lab=VSS}
C {cells/stb_unit.sym} 360 600 0 0 {name=XU11[3:0]}
C {lab_pin.sym} 300 580 0 0 {name=l133 lab=NP[11]}
C {lab_pin.sym} 300 600 0 0 {name=l134 lab=NN[11]}
C {lab_pin.sym} 300 620 0 0 {name=l135 lab=T5B}
C {lab_pin.sym} 420 620 0 1 {name=l136 lab=VSS}
C {cells/stb_unit.sym} 560 600 0 0 {name=XU12[3:0]}
C {lab_pin.sym} 500 580 0 0 {name=l137 lab=NP[12]}
C {lab_pin.sym} 500 600 0 0 {name=l138 lab=NN[12]}
C {lab_pin.sym} 500 620 0 0 {name=l139 lab=T5B}
C {lab_pin.sym} 620 620 0 1 {name=l140 lab=VSS}
C {cells/stb_unit.sym} 760 600 0 0 {name=XU13[3:0]}
C {lab_pin.sym} 700 580 0 0 {name=l141 lab=NP[13]}
C {lab_pin.sym} 700 600 0 0 {name=l142 lab=NN[13]}
C {lab_pin.sym} 700 620 0 0 {name=l143 lab=T6B}
C {lab_pin.sym} 820 620 0 1 {name=l144 lab=VSS}
C {cells/stb_unit.sym} 960 600 0 0 {name=XU14[3:0]}
C {lab_pin.sym} 900 580 0 0 {name=l145 lab=NP[14]}
C {lab_pin.sym} 900 600 0 0 {name=l146 lab=NN[14]}
C {lab_pin.sym} 900 620 0 0 {name=l147 lab=T6B}
C {lab_pin.sym} 1020 620 0 1 {name=l148 lab=VSS}
C {cells/stb_unit.sym} 360 750 0 0 {name=XU15[3:0]}
C {lab_pin.sym} 300 730 0 0 {name=l149 lab=NP[15]}
C {lab_pin.sym} 300 750 0 0 {name=l150 lab=NN[15]}
C {lab_pin.sym} 300 770 0 0 {name=l151 lab=T7B}
C {lab_pin.sym} 420 770 0 1 {name=l152 lab=VSS}
C {cells/stb_unit.sym} 560 750 0 0 {name=XU16[3:0]}
C {lab_pin.sym} 500 730 0 0 {name=l153 lab=NP[16]}
C {lab_pin.sym} 500 750 0 0 {name=l154 lab=NN[16]}
C {lab_pin.sym} 500 770 0 0 {name=l155 lab=T7B}
C {lab_pin.sym} 620 770 0 1 {name=l156 lab=VSS}
T {binary units on stages 1 and 2: S0 (1), S1 (2), S2 (4, split 2 + 2); one dummy held off} 300 850 0 0 0.2 0.2 {}
C {cells/stb_unit.sym} 360 950 0 0 {name=XU1A}
C {lab_pin.sym} 300 930 0 0 {name=l157 lab=NP[1]}
C {lab_pin.sym} 300 950 0 0 {name=l158 lab=NN[1]}
C {lab_pin.sym} 300 970 0 0 {name=l159 lab=B0B}
C {lab_pin.sym} 420 970 0 1 {name=l160 lab=VSS}
C {cells/stb_unit.sym} 560 950 0 0 {name=XU1B[1:0]}
C {lab_pin.sym} 500 930 0 0 {name=l161 lab=NP[1]}
C {lab_pin.sym} 500 950 0 0 {name=l162 lab=NN[1]}
C {lab_pin.sym} 500 970 0 0 {name=l163 lab=B2B}
C {lab_pin.sym} 620 970 0 1 {name=l164 lab=VSS}
C {cells/stb_unit.sym} 760 950 0 0 {name=XU1D}
C {lab_pin.sym} 700 930 0 0 {name=l165 lab=NP[1]}
C {lab_pin.sym} 700 950 0 0 {name=l166 lab=NN[1]}
C {lab_pin.sym} 700 970 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 820 970 0 1 {name=l168 lab=VSS}
C {cells/stb_unit.sym} 360 1100 0 0 {name=XU2A[1:0]}
C {lab_pin.sym} 300 1080 0 0 {name=l169 lab=NP[2]}
C {lab_pin.sym} 300 1100 0 0 {name=l170 lab=NN[2]}
C {lab_pin.sym} 300 1120 0 0 {name=l171 lab=B1B}
C {lab_pin.sym} 420 1120 0 1 {name=l172 lab=VSS}
C {cells/stb_unit.sym} 560 1100 0 0 {name=XU2B[1:0]}
C {lab_pin.sym} 500 1080 0 0 {name=l173 lab=NP[2]}
C {lab_pin.sym} 500 1100 0 0 {name=l174 lab=NN[2]}
C {lab_pin.sym} 500 1120 0 0 {name=l175 lab=B2B}
C {lab_pin.sym} 620 1120 0 1 {name=l176 lab=VSS}
T {duty loop (design review L4, D1): stb_dcc senses the spine head CKO/CKOB and drives VC/VR; stb_inj correction pairs on stages 1, 4, 7, 10, 13;
the thermometer enables T1B..T7B schedule its integrator (stb_dcc). Its state for a bench start: xstb.vc, xstb.xdcc.vz, xstb.xdcc.fp, xstb.xdcc.fn (see stb_dcc)} 1200 -100 0 0 0.2 0.2 {}
C {cells/stb_dcc.sym} 1300 0 0 0 {name=XDCC}
C {lab_pin.sym} 1220 -40 0 0 {name=l200 lab=CKO}
C {lab_pin.sym} 1220 -20 0 0 {name=l201 lab=CKOB}
C {lab_pin.sym} 1380 -40 0 1 {name=l202 lab=VC}
C {lab_pin.sym} 1380 -20 0 1 {name=l203 lab=VR}
C {lab_pin.sym} 1220 20 0 0 {name=l204 lab=NDLY}
C {lab_pin.sym} 1220 40 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1380 40 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1220 60 0 0 {name=l261 lab=T1B}
C {lab_pin.sym} 1220 80 0 0 {name=l262 lab=T2B}
C {lab_pin.sym} 1220 100 0 0 {name=l263 lab=T3B}
C {lab_pin.sym} 1220 120 0 0 {name=l264 lab=T4B}
C {lab_pin.sym} 1220 140 0 0 {name=l265 lab=T5B}
C {lab_pin.sym} 1220 160 0 0 {name=l266 lab=T6B}
C {lab_pin.sym} 1220 180 0 0 {name=l267 lab=T7B}
C {cells/stb_inj.sym} 1300 200 0 0 {name=XJ1}
C {lab_pin.sym} 1240 160 0 0 {name=l210 lab=NP[1]}
C {lab_pin.sym} 1240 180 0 0 {name=l211 lab=NN[1]}
C {lab_pin.sym} 1240 200 0 0 {name=l212 lab=VC}
C {lab_pin.sym} 1240 220 0 0 {name=l213 lab=VR}
C {lab_pin.sym} 1240 240 0 0 {name=l214 lab=NDLY}
C {lab_pin.sym} 1360 240 0 1 {name=l215 lab=VSS}
C {cells/stb_inj.sym} 1300 350 0 0 {name=XJ4}
C {lab_pin.sym} 1240 310 0 0 {name=l220 lab=NP[4]}
C {lab_pin.sym} 1240 330 0 0 {name=l221 lab=NN[4]}
C {lab_pin.sym} 1240 350 0 0 {name=l222 lab=VC}
C {lab_pin.sym} 1240 370 0 0 {name=l223 lab=VR}
C {lab_pin.sym} 1240 390 0 0 {name=l224 lab=NDLY}
C {lab_pin.sym} 1360 390 0 1 {name=l225 lab=VSS}
C {cells/stb_inj.sym} 1300 500 0 0 {name=XJ7}
C {lab_pin.sym} 1240 460 0 0 {name=l230 lab=NP[7]}
C {lab_pin.sym} 1240 480 0 0 {name=l231 lab=NN[7]}
C {lab_pin.sym} 1240 500 0 0 {name=l232 lab=VC}
C {lab_pin.sym} 1240 520 0 0 {name=l233 lab=VR}
C {lab_pin.sym} 1240 540 0 0 {name=l234 lab=NDLY}
C {lab_pin.sym} 1360 540 0 1 {name=l235 lab=VSS}
C {cells/stb_inj.sym} 1300 650 0 0 {name=XJ10}
C {lab_pin.sym} 1240 610 0 0 {name=l240 lab=NP[10]}
C {lab_pin.sym} 1240 630 0 0 {name=l241 lab=NN[10]}
C {lab_pin.sym} 1240 650 0 0 {name=l242 lab=VC}
C {lab_pin.sym} 1240 670 0 0 {name=l243 lab=VR}
C {lab_pin.sym} 1240 690 0 0 {name=l244 lab=NDLY}
C {lab_pin.sym} 1360 690 0 1 {name=l245 lab=VSS}
C {cells/stb_inj.sym} 1300 800 0 0 {name=XJ13}
C {lab_pin.sym} 1240 760 0 0 {name=l250 lab=NP[13]}
C {lab_pin.sym} 1240 780 0 0 {name=l251 lab=NN[13]}
C {lab_pin.sym} 1240 800 0 0 {name=l252 lab=VC}
C {lab_pin.sym} 1240 820 0 0 {name=l253 lab=VR}
C {lab_pin.sym} 1240 840 0 0 {name=l254 lab=NDLY}
C {lab_pin.sym} 1360 840 0 1 {name=l255 lab=VSS}
