v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdet: clock-activity detector (design review R7). Schmitt input -> switched-capacitor pump: Cp (C1) precharged to VDD, shared into Cint (C2) during a ~0.2-0.4 ns pulse
after each CK rising edge (non-overlapping) -> Cint leaks through Rl (R1, tau = Rl x Cint ~ 9 ns) -> Schmitt output ACT (hysteresis above the per-cycle ripple)
-> a 4-flop shift register of ones (unit cell dffr, on x rising, cleared while ACT is low) -> EN. EN rises 4 clean CK cycles after ACT (6-8.5 cycles in all);
it falls when Cint has leaked below ACT's low threshold (5-15 ns after the last edge, held high or low; limit 20 ns).
A DC input at any level (floating pair) never pumps: a charge packet needs a whole high and a whole low phase. Chatter below the input Schmitt's hysteresis is ignored;
an edge rate below ~half the lane clock never reaches the threshold. Not guaranteed: full-swing chatter at a high rate looks like a clock.} -800 -1500 0 0 0.3 0.3 {}
T {R1 is res_high_po, not res_xhigh_po: the kit's res_xhigh_po body model has a voltage coefficient whose resistance falls and turns negative above ~87 V across it,
and Cint is otherwise held only by capacitors and off switches, so the DC solution could land on a false root (tt, 1.71 V: v(vint) = -536 V, 2.1 mA drawn, EN lost).
res_high_po's model is linear: one root. 0.35 x 88 um of 300 ohm/sq ~ 80 kohm, the value the leak was sized for.} -800 -1220 0 0 0.2 0.2 {}
C {ipin.sym} -800 -1000 0 0 {name=p1 lab=CK}
C {opin.sym} -800 -960 0 0 {name=p2 lab=EN}
C {iopin.sym} -800 -920 0 0 {name=p3 lab=VDD}
C {iopin.sym} -800 -880 0 0 {name=p4 lab=VSS}
T {input Schmitt: stack 1.68/0.84 for sharp 800 MHz edges at ss_cold, feedback 0.84 p / 0.64 n: hysteresis about mid-rail against a floating or noisy input} -100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=xb_sp}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=xb_sp}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=xb}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l9 lab=xb_sp}
C {lab_pin.sym} 130 -100 0 0 {name=l10 lab=xb}
C {lab_pin.sym} 170 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 170 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=xb}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 20 80 0 0 {name=l15 lab=xb_sn}
C {lab_pin.sym} 20 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=xb_sn}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 50 0 0 {name=MN3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 20 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 130 50 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 170 80 0 0 {name=l23 lab=xb_sn}
C {lab_pin.sym} 170 50 0 0 {name=l24 lab=VSS}
T {x = buffered CK, xn = !x: 1.26/0.64 (flop clocks and the pulse generator)} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 420 -220 0 0 {name=l27 lab=x}
C {lab_pin.sym} 420 -250 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l29 lab=x}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 420 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -250 0 0 {name=MP5 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -280 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 530 -250 0 0 {name=l34 lab=x}
C {lab_pin.sym} 570 -220 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 570 -250 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -130 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 530 -100 0 0 {name=l38 lab=x}
C {lab_pin.sym} 570 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 570 -100 0 0 {name=l40 lab=VSS}
T {edge pulse: five inverters at L = 0.3 (0.84/0.42, about 40 ps each at ff, 80 ps at ss_cold) give xd5 = !x delayed; PB = NAND(x, xd5) is low for ~0.2-0.4 ns
after each rising edge of x only, so with CK stopped high or low no transfer path stays on} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MP6 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=l42 lab=x}
C {lab_pin.sym} 820 -220 0 0 {name=l43 lab=xd1}
C {lab_pin.sym} 820 -250 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN6 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l45 lab=xd1}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=x}
C {lab_pin.sym} 820 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -250 0 0 {name=MP7 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -280 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 930 -250 0 0 {name=l50 lab=xd1}
C {lab_pin.sym} 970 -220 0 0 {name=l51 lab=xd2}
C {lab_pin.sym} 970 -250 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=MN7 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -130 0 0 {name=l53 lab=xd2}
C {lab_pin.sym} 930 -100 0 0 {name=l54 lab=xd1}
C {lab_pin.sym} 970 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 970 -100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MP8 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1080 -250 0 0 {name=l58 lab=xd2}
C {lab_pin.sym} 1120 -220 0 0 {name=l59 lab=xd3}
C {lab_pin.sym} 1120 -250 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN8 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l61 lab=xd3}
C {lab_pin.sym} 1080 -100 0 0 {name=l62 lab=xd2}
C {lab_pin.sym} 1120 -70 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -250 0 0 {name=MP9 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -280 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1230 -250 0 0 {name=l66 lab=xd3}
C {lab_pin.sym} 1270 -220 0 0 {name=l67 lab=xd4}
C {lab_pin.sym} 1270 -250 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=MN9 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 0 {name=l69 lab=xd4}
C {lab_pin.sym} 1230 -100 0 0 {name=l70 lab=xd3}
C {lab_pin.sym} 1270 -70 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1270 -100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=MP10 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1380 -250 0 0 {name=l74 lab=xd4}
C {lab_pin.sym} 1420 -220 0 0 {name=l75 lab=xd5}
C {lab_pin.sym} 1420 -250 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN10 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l77 lab=xd5}
C {lab_pin.sym} 1380 -100 0 0 {name=l78 lab=xd4}
C {lab_pin.sym} 1420 -70 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l80 lab=VSS}
T {PB = NAND(x, xd5); PU = !PB (0.84/0.42)} 1550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 -250 0 0 {name=l82 lab=x}
C {lab_pin.sym} 1620 -220 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 1620 -250 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -250 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -280 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1730 -250 0 0 {name=l86 lab=xd5}
C {lab_pin.sym} 1770 -220 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 1770 -250 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 1580 -100 0 0 {name=l90 lab=x}
C {lab_pin.sym} 1620 -70 0 0 {name=l91 lab=pbn}
C {lab_pin.sym} 1620 -100 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=MN12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 20 0 0 {name=l93 lab=pbn}
C {lab_pin.sym} 1580 50 0 0 {name=l94 lab=xd5}
C {lab_pin.sym} 1620 80 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 50 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1880 -250 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 1920 -220 0 0 {name=l99 lab=pu}
C {lab_pin.sym} 1920 -250 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l101 lab=pu}
C {lab_pin.sym} 1880 -100 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 1920 -70 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1920 -100 0 0 {name=l104 lab=VSS}
T {non-overlap NAND pair: TG (transfer, active low) = NAND(PU, PG); PG (precharge, active low) = NAND(PB, TG): one gate delay of dead time each way} -100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l106 lab=pu}
C {lab_pin.sym} 20 530 0 0 {name=l107 lab=tg}
C {lab_pin.sym} 20 500 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 500 0 0 {name=MP15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 130 500 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 170 530 0 0 {name=l111 lab=tg}
C {lab_pin.sym} 170 500 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MN14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l113 lab=tg}
C {lab_pin.sym} -20 650 0 0 {name=l114 lab=pu}
C {lab_pin.sym} 20 680 0 0 {name=l115 lab=tgn}
C {lab_pin.sym} 20 650 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN15 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l117 lab=tgn}
C {lab_pin.sym} -20 800 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 20 830 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 500 0 0 {name=MP16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 470 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 330 500 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 370 530 0 0 {name=l123 lab=pg}
C {lab_pin.sym} 370 500 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l126 lab=tg}
C {lab_pin.sym} 520 530 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 520 500 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 650 0 0 {name=MN16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 620 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 330 650 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 370 680 0 0 {name=l131 lab=pgn}
C {lab_pin.sym} 370 650 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 800 0 0 {name=MN17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 770 0 0 {name=l133 lab=pgn}
C {lab_pin.sym} 330 800 0 0 {name=l134 lab=tg}
C {lab_pin.sym} 370 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 370 800 0 0 {name=l136 lab=VSS}
T {pump switches: pfet precharge VDD -> cp (W=2: R x Cp ~ 0.15 ns at ss_cold); pfet transfer cp -> vint (W=3: ~0.1 ns at ss_cold, inside the pulse); pfets pass up to VDD} 650 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MP18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 720 530 0 0 {name=l139 lab=cp}
C {lab_pin.sym} 720 500 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 500 0 0 {name=MP19 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 470 0 0 {name=l141 lab=cp}
C {lab_pin.sym} 830 500 0 0 {name=l142 lab=tg}
C {lab_pin.sym} 870 530 0 0 {name=l143 lab=vint}
C {lab_pin.sym} 870 500 0 0 {name=l144 lab=VDD}
T {C1 = Cp: MIM 6 x 6 um ~ 72 fF; C2 = Cint: MIM 7 x 7 um ~ 98 fF: alpha = Cp/(Cp+Cint) ~ 0.42 per cycle; R1 = Rl: res_high_po 0.35 x 88 um ~ 88 kohm (tt): tau ~ 9 ns,
equilibrium ~ 0.8 VDD at 800 MHz; below ~300 MHz vint never reaches ACT's threshold} 1000 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l145 lab=cp}
C {lab_pin.sym} 1100 630 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 600 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 570 0 0 {name=l147 lab=vint}
C {lab_pin.sym} 1250 630 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R1 W=0.35 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l149 lab=vint}
C {lab_pin.sym} 1400 630 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l151 lab=VSS}
T {output Schmitt on vint: stack 4.0/2.0 against minimum feedback devices: thresholds ~1.0-1.2 V rising, 0.5-0.85 V falling over the corners, hysteresis well above the
~0.1 V pump ripple; ACTB = !ACT clears the shift register} 1550 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MP20 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1580 500 0 0 {name=l153 lab=vint}
C {lab_pin.sym} 1620 530 0 0 {name=l154 lab=actb_sp}
C {lab_pin.sym} 1620 500 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MP21 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 620 0 0 {name=l156 lab=actb_sp}
C {lab_pin.sym} 1580 650 0 0 {name=l157 lab=vint}
C {lab_pin.sym} 1620 680 0 0 {name=l158 lab=actb}
C {lab_pin.sym} 1620 650 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 650 0 0 {name=MP22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 620 0 0 {name=l160 lab=actb_sp}
C {lab_pin.sym} 1730 650 0 0 {name=l161 lab=actb}
C {lab_pin.sym} 1770 680 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1770 650 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MN18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l164 lab=actb}
C {lab_pin.sym} 1580 800 0 0 {name=l165 lab=vint}
C {lab_pin.sym} 1620 830 0 0 {name=l166 lab=actb_sn}
C {lab_pin.sym} 1620 800 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 950 0 0 {name=MN19 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 920 0 0 {name=l168 lab=actb_sn}
C {lab_pin.sym} 1580 950 0 0 {name=l169 lab=vint}
C {lab_pin.sym} 1620 980 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1620 950 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 770 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1730 800 0 0 {name=l173 lab=actb}
C {lab_pin.sym} 1770 830 0 0 {name=l174 lab=actb_sn}
C {lab_pin.sym} 1770 800 0 0 {name=l175 lab=VSS}
T {shift register of ones, unit cell dffr on x rising (CK pin x, CKB pin xn), cleared while ACT is low: EN after 4 whole CK cycles with ACT high, glitch-free from a flop} -100 1100 0 0 0.2 0.2 {}
C {cells/dffr.sym} 0 1300 0 0 {name=XK1}
C {lab_pin.sym} -60 1260 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} -60 1280 0 0 {name=l177 lab=x}
C {lab_pin.sym} -60 1300 0 0 {name=l178 lab=xn}
C {lab_pin.sym} -60 1320 0 0 {name=l179 lab=actb}
C {lab_pin.sym} 60 1260 0 0 {name=l180 lab=k1q}
C {lab_pin.sym} 60 1300 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 60 1320 0 0 {name=l182 lab=VSS}
C {cells/dffr.sym} 250 1300 0 0 {name=XK2}
C {lab_pin.sym} 190 1260 0 0 {name=l183 lab=k1q}
C {lab_pin.sym} 190 1280 0 0 {name=l184 lab=x}
C {lab_pin.sym} 190 1300 0 0 {name=l185 lab=xn}
C {lab_pin.sym} 190 1320 0 0 {name=l186 lab=actb}
C {lab_pin.sym} 310 1260 0 0 {name=l187 lab=k2q}
C {lab_pin.sym} 310 1300 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 310 1320 0 0 {name=l189 lab=VSS}
C {cells/dffr.sym} 500 1300 0 0 {name=XK3}
C {lab_pin.sym} 440 1260 0 0 {name=l190 lab=k2q}
C {lab_pin.sym} 440 1280 0 0 {name=l191 lab=x}
C {lab_pin.sym} 440 1300 0 0 {name=l192 lab=xn}
C {lab_pin.sym} 440 1320 0 0 {name=l193 lab=actb}
C {lab_pin.sym} 560 1260 0 0 {name=l194 lab=k3q}
C {lab_pin.sym} 560 1300 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 560 1320 0 0 {name=l196 lab=VSS}
C {cells/dffr.sym} 750 1300 0 0 {name=XK4}
C {lab_pin.sym} 690 1260 0 0 {name=l197 lab=k3q}
C {lab_pin.sym} 690 1280 0 0 {name=l198 lab=x}
C {lab_pin.sym} 690 1300 0 0 {name=l199 lab=xn}
C {lab_pin.sym} 690 1320 0 0 {name=l200 lab=actb}
C {lab_pin.sym} 810 1260 0 0 {name=l201 lab=k4q}
C {lab_pin.sym} 810 1300 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 810 1320 0 0 {name=l203 lab=VSS}
T {EN buffer: 0.84/0.42 then 1.68/0.84 (EN drives div4's synchroniser clear and the logic reset)} 950 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=MP23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 980 1250 0 0 {name=l205 lab=k4q}
C {lab_pin.sym} 1020 1280 0 0 {name=l206 lab=enn}
C {lab_pin.sym} 1020 1250 0 0 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l208 lab=enn}
C {lab_pin.sym} 980 1400 0 0 {name=l209 lab=k4q}
C {lab_pin.sym} 1020 1430 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 1250 0 0 {name=MP24 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 1220 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1130 1250 0 0 {name=l213 lab=enn}
C {lab_pin.sym} 1170 1280 0 0 {name=l214 lab=EN}
C {lab_pin.sym} 1170 1250 0 0 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1400 0 0 {name=MN22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 1370 0 0 {name=l216 lab=EN}
C {lab_pin.sym} 1130 1400 0 0 {name=l217 lab=enn}
C {lab_pin.sym} 1170 1430 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1170 1400 0 0 {name=l219 lab=VSS}
