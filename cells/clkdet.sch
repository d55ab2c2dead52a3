v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdet: clock-activity detector (design review R7). Schmitt input -> switched-capacitor pump: Cp precharged to VDD, shared into Cint during a ~0.2-0.4 ns pulse after each CK rising edge (non-overlapping)} -400 -400 0 0 0.3 0.3 {}
T {-> Cint leaks through Rl (tau = Rl*Cint ~ 9 ns) -> Schmitt output ACT (hysteresis above the per-cycle ripple) -> a 4-flop shift register of ones clocked by CK and cleared while ACT is low -> EN.} -400 -360 0 0 0.3 0.3 {}
T {EN rises 4 clean CK cycles after ACT (ACT needs 2.5-5 cycles at 800 MHz): 6-8.5 cycles. EN falls when Cint has leaked below ACT's low threshold (5-15 ns after the last edge, held high or low; limit 20 ns).} -400 -320 0 0 0.3 0.3 {}
T {A DC input at any level (floating pair) never pumps: a charge packet needs a whole high and a whole low phase. Chatter below the input Schmitt's hysteresis is ignored; an edge rate below ~half the lane clock never reaches the threshold.} -400 -280 0 0 0.3 0.3 {}
T {Not guaranteed: full-swing chatter at a high rate looks like a clock.} -400 -240 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {lab_pin.sym} -400 0 0 0 {name=lp1 lab=CK}
C {opin.sym} -400 40 0 0 {name=p2 lab=EN}
C {lab_pin.sym} -400 40 0 0 {name=lp2 lab=EN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} -400 80 0 0 {name=lp3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} -400 120 0 0 {name=lp4 lab=VSS}
T {input Schmitt: hysteresis about mid-rail against a floating or noisy input (feedback 0.64/0.84); stack 0.84/1.68 for sharp 800 MHz edges at ss_cold} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=xb_sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xb_sp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=xb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xb_sp}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=xb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=xb_sn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=xb_sn}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=xb_sn}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {x = CK (buffered), xn = !x for the non-overlap generator and the shift-register clocks} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=x}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l29 lab=x}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=x}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 420 240 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 580 240 0 0 {name=l38 lab=x}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l40 lab=VSS}
T {edge pulse: 5 inverters, L=0.3 (about 40 ps each at ff, 80 ps at ss_cold) give xd = !x delayed; pb = NAND(x, xd) is low for ~0.2-0.4 ns after each x rising edge only, so with CK stopped high or low no transfer path stays on} 0 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M11 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=x}
C {lab_pin.sym} 20 510 0 0 {name=l43 lab=xd1}
C {lab_pin.sym} 20 480 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M12 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l45 lab=xd1}
C {lab_pin.sym} 180 480 0 0 {name=l46 lab=x}
C {lab_pin.sym} 220 510 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 480 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M13 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l50 lab=xd1}
C {lab_pin.sym} 420 510 0 0 {name=l51 lab=xd2}
C {lab_pin.sym} 420 480 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M14 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l53 lab=xd2}
C {lab_pin.sym} 580 480 0 0 {name=l54 lab=xd1}
C {lab_pin.sym} 620 510 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M15 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l58 lab=xd2}
C {lab_pin.sym} 820 510 0 0 {name=l59 lab=xd3}
C {lab_pin.sym} 820 480 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M16 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l61 lab=xd3}
C {lab_pin.sym} 980 480 0 0 {name=l62 lab=xd2}
C {lab_pin.sym} 1020 510 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M17 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 480 0 0 {name=l66 lab=xd3}
C {lab_pin.sym} 1220 510 0 0 {name=l67 lab=xd4}
C {lab_pin.sym} 1220 480 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M18 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l69 lab=xd4}
C {lab_pin.sym} 1380 480 0 0 {name=l70 lab=xd3}
C {lab_pin.sym} 1420 510 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 480 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M19 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1580 480 0 0 {name=l74 lab=xd4}
C {lab_pin.sym} 1620 510 0 0 {name=l75 lab=xd5}
C {lab_pin.sym} 1620 480 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M20 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l77 lab=xd5}
C {lab_pin.sym} 1780 480 0 0 {name=l78 lab=xd4}
C {lab_pin.sym} 1820 510 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 480 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1980 480 0 0 {name=l82 lab=x}
C {lab_pin.sym} 2020 510 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 2020 480 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 480 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2180 480 0 0 {name=l86 lab=xd5}
C {lab_pin.sym} 2220 510 0 0 {name=l87 lab=pb}
C {lab_pin.sym} 2220 480 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l89 lab=pb}
C {lab_pin.sym} -20 720 0 0 {name=l90 lab=x}
C {lab_pin.sym} 20 750 0 0 {name=l91 lab=c_pb_nn}
C {lab_pin.sym} 20 720 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l93 lab=c_pb_nn}
C {lab_pin.sym} 180 720 0 0 {name=l94 lab=xd5}
C {lab_pin.sym} 220 750 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 720 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 380 720 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 420 750 0 0 {name=l99 lab=pu}
C {lab_pin.sym} 420 720 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l101 lab=pu}
C {lab_pin.sym} 580 720 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 620 750 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 720 0 0 {name=l104 lab=VSS}
T {non-overlap NAND pair: tg (transfer, active low) = NAND(pu, pg); pg (precharge, active low) = NAND(pb, tg); one gate delay of dead time each way} 0 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l106 lab=pu}
C {lab_pin.sym} 20 990 0 0 {name=l107 lab=tg}
C {lab_pin.sym} 20 960 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 180 960 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 220 990 0 0 {name=l111 lab=tg}
C {lab_pin.sym} 220 960 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l113 lab=tg}
C {lab_pin.sym} 380 960 0 0 {name=l114 lab=pu}
C {lab_pin.sym} 420 990 0 0 {name=l115 lab=a_tg_nn}
C {lab_pin.sym} 420 960 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l117 lab=a_tg_nn}
C {lab_pin.sym} 580 960 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 620 990 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 780 960 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 820 990 0 0 {name=l123 lab=pg}
C {lab_pin.sym} 820 960 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 980 960 0 0 {name=l126 lab=tg}
C {lab_pin.sym} 1020 990 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 1020 960 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 1180 960 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 1220 990 0 0 {name=l131 lab=b_pg_nn}
C {lab_pin.sym} 1220 960 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l133 lab=b_pg_nn}
C {lab_pin.sym} 1380 960 0 0 {name=l134 lab=tg}
C {lab_pin.sym} 1420 990 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1420 960 0 0 {name=l136 lab=VSS}
T {pump switches: pfet precharge VDD->cp (W=2: R*Cp ~ 0.15 ns at ss_cold, a whole CK period to settle); pfet transfer cp->vint (W=3: R*(Cp series Cint) ~ 0.1 ns at ss_cold, inside the pulse); pfets pass up to VDD} 0 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M35 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 20 1230 0 0 {name=l139 lab=cp}
C {lab_pin.sym} 20 1200 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l141 lab=cp}
C {lab_pin.sym} 180 1200 0 0 {name=l142 lab=tg}
C {lab_pin.sym} 220 1230 0 0 {name=l143 lab=vint}
C {lab_pin.sym} 220 1200 0 0 {name=l144 lab=VDD}
T {Cp: MIM 6x6 um ~ 72 fF, Cint: MIM 7x7 um ~ 98 fF: alpha = Cp/(Cp+Cint) ~ 0.42 per cycle; Rl: xhigh_po 0.35 x 12 um ~ 90 kOhm: tau ~ 9 ns (EN fall < 15 ns at ss_cold, where Rl is highest), equilibrium ~ 0.8 VDD at 800 MHz; below ~300 MHz vint never reaches ACT's threshold} 0 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=C37 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l145 lab=cp}
C {lab_pin.sym} 0 1470 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1440 0 0 {name=C38 model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1410 0 0 {name=l147 lab=vint}
C {lab_pin.sym} 200 1470 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1440 0 0 {name=R39 W=0.35 L=12.0 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1410 0 0 {name=l149 lab=vint}
C {lab_pin.sym} 400 1470 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 380 1440 0 0 {name=l151 lab=VSS}
T {output Schmitt on vint: stack 2.0/4.0 against min feedback devices: thresholds ~1.0-1.2 V rising, 0.5-0.85 V falling over the corners, hysteresis well above the ~0.1 V pump ripple; actb = !ACT clears the shift register} 0 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=M40 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l153 lab=vint}
C {lab_pin.sym} 20 1710 0 0 {name=l154 lab=actb_sp}
C {lab_pin.sym} 20 1680 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=M41 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l156 lab=actb_sp}
C {lab_pin.sym} 180 1680 0 0 {name=l157 lab=vint}
C {lab_pin.sym} 220 1710 0 0 {name=l158 lab=actb}
C {lab_pin.sym} 220 1680 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l160 lab=actb_sp}
C {lab_pin.sym} 380 1680 0 0 {name=l161 lab=actb}
C {lab_pin.sym} 420 1710 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 420 1680 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1680 0 0 {name=M43 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l164 lab=actb_sn}
C {lab_pin.sym} 580 1680 0 0 {name=l165 lab=vint}
C {lab_pin.sym} 620 1710 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 620 1680 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1680 0 0 {name=M44 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l168 lab=actb}
C {lab_pin.sym} 780 1680 0 0 {name=l169 lab=vint}
C {lab_pin.sym} 820 1710 0 0 {name=l170 lab=actb_sn}
C {lab_pin.sym} 820 1680 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1680 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 980 1680 0 0 {name=l173 lab=actb}
C {lab_pin.sym} 1020 1710 0 0 {name=l174 lab=actb_sn}
C {lab_pin.sym} 1020 1680 0 0 {name=l175 lab=VSS}
T {shift register of ones (4 flops on x rising, D1 = VDD), cleared while ACT is low: EN after 4 whole CK cycles with ACT high; glitch-free EN from a flop} 0 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M46 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 20 1950 0 0 {name=l178 lab=k1_m_tp}
C {lab_pin.sym} 20 1920 0 0 {name=l179 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=M47 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l180 lab=k1_m_tp}
C {lab_pin.sym} 180 1920 0 0 {name=l181 lab=x}
C {lab_pin.sym} 220 1950 0 0 {name=l182 lab=k1_m}
C {lab_pin.sym} 220 1920 0 0 {name=l183 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M48 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l184 lab=k1_m}
C {lab_pin.sym} 380 1920 0 0 {name=l185 lab=xn}
C {lab_pin.sym} 420 1950 0 0 {name=l186 lab=k1_m_tn}
C {lab_pin.sym} 420 1920 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1920 0 0 {name=M49 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l188 lab=k1_m_tn}
C {lab_pin.sym} 580 1920 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 620 1950 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 620 1920 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=M50 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1890 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 780 1920 0 0 {name=l193 lab=k1_m}
C {lab_pin.sym} 820 1950 0 0 {name=l194 lab=k1_mb_pn}
C {lab_pin.sym} 820 1920 0 0 {name=l195 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1920 0 0 {name=M51 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l196 lab=k1_mb_pn}
C {lab_pin.sym} 980 1920 0 0 {name=l197 lab=actb}
C {lab_pin.sym} 1020 1950 0 0 {name=l198 lab=k1_mb}
C {lab_pin.sym} 1020 1920 0 0 {name=l199 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=M52 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l200 lab=k1_mb}
C {lab_pin.sym} 1180 1920 0 0 {name=l201 lab=k1_m}
C {lab_pin.sym} 1220 1950 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1220 1920 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=M53 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l204 lab=k1_mb}
C {lab_pin.sym} 1380 1920 0 0 {name=l205 lab=actb}
C {lab_pin.sym} 1420 1950 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1420 1920 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 1580 1920 0 0 {name=l209 lab=k1_mb}
C {lab_pin.sym} 1620 1950 0 0 {name=l210 lab=k1_m_tpf}
C {lab_pin.sym} 1620 1920 0 0 {name=l211 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l212 lab=k1_m_tpf}
C {lab_pin.sym} 1780 1920 0 0 {name=l213 lab=xn}
C {lab_pin.sym} 1820 1950 0 0 {name=l214 lab=k1_m}
C {lab_pin.sym} 1820 1920 0 0 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=l216 lab=k1_m}
C {lab_pin.sym} 1980 1920 0 0 {name=l217 lab=x}
C {lab_pin.sym} 2020 1950 0 0 {name=l218 lab=k1_m_tnf}
C {lab_pin.sym} 2020 1920 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1920 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1890 0 0 {name=l220 lab=k1_m_tnf}
C {lab_pin.sym} 2180 1920 0 0 {name=l221 lab=k1_mb}
C {lab_pin.sym} 2220 1950 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 2220 1920 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=M58 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} -20 2160 0 0 {name=l225 lab=k1_mb}
C {lab_pin.sym} 20 2190 0 0 {name=l226 lab=k1_s_tp}
C {lab_pin.sym} 20 2160 0 0 {name=l227 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2160 0 0 {name=M59 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l228 lab=k1_s_tp}
C {lab_pin.sym} 180 2160 0 0 {name=l229 lab=xn}
C {lab_pin.sym} 220 2190 0 0 {name=l230 lab=k1_s}
C {lab_pin.sym} 220 2160 0 0 {name=l231 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=M60 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l232 lab=k1_s}
C {lab_pin.sym} 380 2160 0 0 {name=l233 lab=x}
C {lab_pin.sym} 420 2190 0 0 {name=l234 lab=k1_s_tn}
C {lab_pin.sym} 420 2160 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2160 0 0 {name=M61 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l236 lab=k1_s_tn}
C {lab_pin.sym} 580 2160 0 0 {name=l237 lab=k1_mb}
C {lab_pin.sym} 620 2190 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 620 2160 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2160 0 0 {name=M62 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 780 2160 0 0 {name=l241 lab=k1_s}
C {lab_pin.sym} 820 2190 0 0 {name=l242 lab=k1q_pn}
C {lab_pin.sym} 820 2160 0 0 {name=l243 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2160 0 0 {name=M63 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 0 {name=l244 lab=k1q_pn}
C {lab_pin.sym} 980 2160 0 0 {name=l245 lab=actb}
C {lab_pin.sym} 1020 2190 0 0 {name=l246 lab=k1q}
C {lab_pin.sym} 1020 2160 0 0 {name=l247 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=M64 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l248 lab=k1q}
C {lab_pin.sym} 1180 2160 0 0 {name=l249 lab=k1_s}
C {lab_pin.sym} 1220 2190 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1220 2160 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2160 0 0 {name=M65 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 0 {name=l252 lab=k1q}
C {lab_pin.sym} 1380 2160 0 0 {name=l253 lab=actb}
C {lab_pin.sym} 1420 2190 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1420 2160 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2160 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 1580 2160 0 0 {name=l257 lab=k1q}
C {lab_pin.sym} 1620 2190 0 0 {name=l258 lab=k1_s_tpf}
C {lab_pin.sym} 1620 2160 0 0 {name=l259 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2160 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l260 lab=k1_s_tpf}
C {lab_pin.sym} 1780 2160 0 0 {name=l261 lab=x}
C {lab_pin.sym} 1820 2190 0 0 {name=l262 lab=k1_s}
C {lab_pin.sym} 1820 2160 0 0 {name=l263 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2160 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 0 {name=l264 lab=k1_s}
C {lab_pin.sym} 1980 2160 0 0 {name=l265 lab=xn}
C {lab_pin.sym} 2020 2190 0 0 {name=l266 lab=k1_s_tnf}
C {lab_pin.sym} 2020 2160 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2160 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2130 0 0 {name=l268 lab=k1_s_tnf}
C {lab_pin.sym} 2180 2160 0 0 {name=l269 lab=k1q}
C {lab_pin.sym} 2220 2190 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 2220 2160 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M70 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l272 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l273 lab=k1q}
C {lab_pin.sym} 20 2430 0 0 {name=l274 lab=k2_m_tp}
C {lab_pin.sym} 20 2400 0 0 {name=l275 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=M71 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l276 lab=k2_m_tp}
C {lab_pin.sym} 180 2400 0 0 {name=l277 lab=x}
C {lab_pin.sym} 220 2430 0 0 {name=l278 lab=k2_m}
C {lab_pin.sym} 220 2400 0 0 {name=l279 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M72 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l280 lab=k2_m}
C {lab_pin.sym} 380 2400 0 0 {name=l281 lab=xn}
C {lab_pin.sym} 420 2430 0 0 {name=l282 lab=k2_m_tn}
C {lab_pin.sym} 420 2400 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M73 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l284 lab=k2_m_tn}
C {lab_pin.sym} 580 2400 0 0 {name=l285 lab=k1q}
C {lab_pin.sym} 620 2430 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=M74 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=l289 lab=k2_m}
C {lab_pin.sym} 820 2430 0 0 {name=l290 lab=k2_mb_pn}
C {lab_pin.sym} 820 2400 0 0 {name=l291 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=M75 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l292 lab=k2_mb_pn}
C {lab_pin.sym} 980 2400 0 0 {name=l293 lab=actb}
C {lab_pin.sym} 1020 2430 0 0 {name=l294 lab=k2_mb}
C {lab_pin.sym} 1020 2400 0 0 {name=l295 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M76 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l296 lab=k2_mb}
C {lab_pin.sym} 1180 2400 0 0 {name=l297 lab=k2_m}
C {lab_pin.sym} 1220 2430 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=M77 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l300 lab=k2_mb}
C {lab_pin.sym} 1380 2400 0 0 {name=l301 lab=actb}
C {lab_pin.sym} 1420 2430 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 1420 2400 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} 1580 2400 0 0 {name=l305 lab=k2_mb}
C {lab_pin.sym} 1620 2430 0 0 {name=l306 lab=k2_m_tpf}
C {lab_pin.sym} 1620 2400 0 0 {name=l307 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l308 lab=k2_m_tpf}
C {lab_pin.sym} 1780 2400 0 0 {name=l309 lab=xn}
C {lab_pin.sym} 1820 2430 0 0 {name=l310 lab=k2_m}
C {lab_pin.sym} 1820 2400 0 0 {name=l311 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l312 lab=k2_m}
C {lab_pin.sym} 1980 2400 0 0 {name=l313 lab=x}
C {lab_pin.sym} 2020 2430 0 0 {name=l314 lab=k2_m_tnf}
C {lab_pin.sym} 2020 2400 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2400 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=l316 lab=k2_m_tnf}
C {lab_pin.sym} 2180 2400 0 0 {name=l317 lab=k2_mb}
C {lab_pin.sym} 2220 2430 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 2220 2400 0 0 {name=l319 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=M82 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l320 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l321 lab=k2_mb}
C {lab_pin.sym} 20 2670 0 0 {name=l322 lab=k2_s_tp}
C {lab_pin.sym} 20 2640 0 0 {name=l323 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=M83 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l324 lab=k2_s_tp}
C {lab_pin.sym} 180 2640 0 0 {name=l325 lab=xn}
C {lab_pin.sym} 220 2670 0 0 {name=l326 lab=k2_s}
C {lab_pin.sym} 220 2640 0 0 {name=l327 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2640 0 0 {name=M84 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2610 0 0 {name=l328 lab=k2_s}
C {lab_pin.sym} 380 2640 0 0 {name=l329 lab=x}
C {lab_pin.sym} 420 2670 0 0 {name=l330 lab=k2_s_tn}
C {lab_pin.sym} 420 2640 0 0 {name=l331 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2640 0 0 {name=M85 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l332 lab=k2_s_tn}
C {lab_pin.sym} 580 2640 0 0 {name=l333 lab=k2_mb}
C {lab_pin.sym} 620 2670 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 620 2640 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2640 0 0 {name=M86 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2610 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} 780 2640 0 0 {name=l337 lab=k2_s}
C {lab_pin.sym} 820 2670 0 0 {name=l338 lab=k2q_pn}
C {lab_pin.sym} 820 2640 0 0 {name=l339 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2640 0 0 {name=M87 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 0 {name=l340 lab=k2q_pn}
C {lab_pin.sym} 980 2640 0 0 {name=l341 lab=actb}
C {lab_pin.sym} 1020 2670 0 0 {name=l342 lab=k2q}
C {lab_pin.sym} 1020 2640 0 0 {name=l343 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2640 0 0 {name=M88 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 0 {name=l344 lab=k2q}
C {lab_pin.sym} 1180 2640 0 0 {name=l345 lab=k2_s}
C {lab_pin.sym} 1220 2670 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 1220 2640 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2640 0 0 {name=M89 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2610 0 0 {name=l348 lab=k2q}
C {lab_pin.sym} 1380 2640 0 0 {name=l349 lab=actb}
C {lab_pin.sym} 1420 2670 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} 1420 2640 0 0 {name=l351 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2640 0 0 {name=M90 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 0 {name=l352 lab=VDD}
C {lab_pin.sym} 1580 2640 0 0 {name=l353 lab=k2q}
C {lab_pin.sym} 1620 2670 0 0 {name=l354 lab=k2_s_tpf}
C {lab_pin.sym} 1620 2640 0 0 {name=l355 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2640 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 0 {name=l356 lab=k2_s_tpf}
C {lab_pin.sym} 1780 2640 0 0 {name=l357 lab=x}
C {lab_pin.sym} 1820 2670 0 0 {name=l358 lab=k2_s}
C {lab_pin.sym} 1820 2640 0 0 {name=l359 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2640 0 0 {name=M92 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2610 0 0 {name=l360 lab=k2_s}
C {lab_pin.sym} 1980 2640 0 0 {name=l361 lab=xn}
C {lab_pin.sym} 2020 2670 0 0 {name=l362 lab=k2_s_tnf}
C {lab_pin.sym} 2020 2640 0 0 {name=l363 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2640 0 0 {name=M93 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2610 0 0 {name=l364 lab=k2_s_tnf}
C {lab_pin.sym} 2180 2640 0 0 {name=l365 lab=k2q}
C {lab_pin.sym} 2220 2670 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 2220 2640 0 0 {name=l367 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=M94 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l368 lab=VDD}
C {lab_pin.sym} -20 2880 0 0 {name=l369 lab=k2q}
C {lab_pin.sym} 20 2910 0 0 {name=l370 lab=k3_m_tp}
C {lab_pin.sym} 20 2880 0 0 {name=l371 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2880 0 0 {name=M95 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l372 lab=k3_m_tp}
C {lab_pin.sym} 180 2880 0 0 {name=l373 lab=x}
C {lab_pin.sym} 220 2910 0 0 {name=l374 lab=k3_m}
C {lab_pin.sym} 220 2880 0 0 {name=l375 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=M96 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l376 lab=k3_m}
C {lab_pin.sym} 380 2880 0 0 {name=l377 lab=xn}
C {lab_pin.sym} 420 2910 0 0 {name=l378 lab=k3_m_tn}
C {lab_pin.sym} 420 2880 0 0 {name=l379 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2880 0 0 {name=M97 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=l380 lab=k3_m_tn}
C {lab_pin.sym} 580 2880 0 0 {name=l381 lab=k2q}
C {lab_pin.sym} 620 2910 0 0 {name=l382 lab=VSS}
C {lab_pin.sym} 620 2880 0 0 {name=l383 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2880 0 0 {name=M98 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2850 0 0 {name=l384 lab=VDD}
C {lab_pin.sym} 780 2880 0 0 {name=l385 lab=k3_m}
C {lab_pin.sym} 820 2910 0 0 {name=l386 lab=k3_mb_pn}
C {lab_pin.sym} 820 2880 0 0 {name=l387 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2880 0 0 {name=M99 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2850 0 0 {name=l388 lab=k3_mb_pn}
C {lab_pin.sym} 980 2880 0 0 {name=l389 lab=actb}
C {lab_pin.sym} 1020 2910 0 0 {name=l390 lab=k3_mb}
C {lab_pin.sym} 1020 2880 0 0 {name=l391 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=M100 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=l392 lab=k3_mb}
C {lab_pin.sym} 1180 2880 0 0 {name=l393 lab=k3_m}
C {lab_pin.sym} 1220 2910 0 0 {name=l394 lab=VSS}
C {lab_pin.sym} 1220 2880 0 0 {name=l395 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2880 0 0 {name=M101 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2850 0 0 {name=l396 lab=k3_mb}
C {lab_pin.sym} 1380 2880 0 0 {name=l397 lab=actb}
C {lab_pin.sym} 1420 2910 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 1420 2880 0 0 {name=l399 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2880 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 0 {name=l400 lab=VDD}
C {lab_pin.sym} 1580 2880 0 0 {name=l401 lab=k3_mb}
C {lab_pin.sym} 1620 2910 0 0 {name=l402 lab=k3_m_tpf}
C {lab_pin.sym} 1620 2880 0 0 {name=l403 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2880 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=l404 lab=k3_m_tpf}
C {lab_pin.sym} 1780 2880 0 0 {name=l405 lab=xn}
C {lab_pin.sym} 1820 2910 0 0 {name=l406 lab=k3_m}
C {lab_pin.sym} 1820 2880 0 0 {name=l407 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2880 0 0 {name=M104 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2850 0 0 {name=l408 lab=k3_m}
C {lab_pin.sym} 1980 2880 0 0 {name=l409 lab=x}
C {lab_pin.sym} 2020 2910 0 0 {name=l410 lab=k3_m_tnf}
C {lab_pin.sym} 2020 2880 0 0 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2880 0 0 {name=M105 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2850 0 0 {name=l412 lab=k3_m_tnf}
C {lab_pin.sym} 2180 2880 0 0 {name=l413 lab=k3_mb}
C {lab_pin.sym} 2220 2910 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 2220 2880 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=M106 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l417 lab=k3_mb}
C {lab_pin.sym} 20 3150 0 0 {name=l418 lab=k3_s_tp}
C {lab_pin.sym} 20 3120 0 0 {name=l419 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 3120 0 0 {name=M107 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l420 lab=k3_s_tp}
C {lab_pin.sym} 180 3120 0 0 {name=l421 lab=xn}
C {lab_pin.sym} 220 3150 0 0 {name=l422 lab=k3_s}
C {lab_pin.sym} 220 3120 0 0 {name=l423 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3120 0 0 {name=M108 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l424 lab=k3_s}
C {lab_pin.sym} 380 3120 0 0 {name=l425 lab=x}
C {lab_pin.sym} 420 3150 0 0 {name=l426 lab=k3_s_tn}
C {lab_pin.sym} 420 3120 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3120 0 0 {name=M109 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3090 0 0 {name=l428 lab=k3_s_tn}
C {lab_pin.sym} 580 3120 0 0 {name=l429 lab=k3_mb}
C {lab_pin.sym} 620 3150 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 620 3120 0 0 {name=l431 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3120 0 0 {name=M110 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l432 lab=VDD}
C {lab_pin.sym} 780 3120 0 0 {name=l433 lab=k3_s}
C {lab_pin.sym} 820 3150 0 0 {name=l434 lab=k3q_pn}
C {lab_pin.sym} 820 3120 0 0 {name=l435 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3120 0 0 {name=M111 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3090 0 0 {name=l436 lab=k3q_pn}
C {lab_pin.sym} 980 3120 0 0 {name=l437 lab=actb}
C {lab_pin.sym} 1020 3150 0 0 {name=l438 lab=k3q}
C {lab_pin.sym} 1020 3120 0 0 {name=l439 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=M112 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l440 lab=k3q}
C {lab_pin.sym} 1180 3120 0 0 {name=l441 lab=k3_s}
C {lab_pin.sym} 1220 3150 0 0 {name=l442 lab=VSS}
C {lab_pin.sym} 1220 3120 0 0 {name=l443 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3120 0 0 {name=M113 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 0 {name=l444 lab=k3q}
C {lab_pin.sym} 1380 3120 0 0 {name=l445 lab=actb}
C {lab_pin.sym} 1420 3150 0 0 {name=l446 lab=VSS}
C {lab_pin.sym} 1420 3120 0 0 {name=l447 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3120 0 0 {name=M114 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l448 lab=VDD}
C {lab_pin.sym} 1580 3120 0 0 {name=l449 lab=k3q}
C {lab_pin.sym} 1620 3150 0 0 {name=l450 lab=k3_s_tpf}
C {lab_pin.sym} 1620 3120 0 0 {name=l451 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3120 0 0 {name=M115 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 0 {name=l452 lab=k3_s_tpf}
C {lab_pin.sym} 1780 3120 0 0 {name=l453 lab=x}
C {lab_pin.sym} 1820 3150 0 0 {name=l454 lab=k3_s}
C {lab_pin.sym} 1820 3120 0 0 {name=l455 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3120 0 0 {name=M116 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3090 0 0 {name=l456 lab=k3_s}
C {lab_pin.sym} 1980 3120 0 0 {name=l457 lab=xn}
C {lab_pin.sym} 2020 3150 0 0 {name=l458 lab=k3_s_tnf}
C {lab_pin.sym} 2020 3120 0 0 {name=l459 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3120 0 0 {name=M117 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3090 0 0 {name=l460 lab=k3_s_tnf}
C {lab_pin.sym} 2180 3120 0 0 {name=l461 lab=k3q}
C {lab_pin.sym} 2220 3150 0 0 {name=l462 lab=VSS}
C {lab_pin.sym} 2220 3120 0 0 {name=l463 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=M118 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l464 lab=VDD}
C {lab_pin.sym} -20 3360 0 0 {name=l465 lab=k3q}
C {lab_pin.sym} 20 3390 0 0 {name=l466 lab=k4_m_tp}
C {lab_pin.sym} 20 3360 0 0 {name=l467 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 3360 0 0 {name=M119 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3330 0 0 {name=l468 lab=k4_m_tp}
C {lab_pin.sym} 180 3360 0 0 {name=l469 lab=x}
C {lab_pin.sym} 220 3390 0 0 {name=l470 lab=k4_m}
C {lab_pin.sym} 220 3360 0 0 {name=l471 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3360 0 0 {name=M120 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3330 0 0 {name=l472 lab=k4_m}
C {lab_pin.sym} 380 3360 0 0 {name=l473 lab=xn}
C {lab_pin.sym} 420 3390 0 0 {name=l474 lab=k4_m_tn}
C {lab_pin.sym} 420 3360 0 0 {name=l475 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3360 0 0 {name=M121 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3330 0 0 {name=l476 lab=k4_m_tn}
C {lab_pin.sym} 580 3360 0 0 {name=l477 lab=k3q}
C {lab_pin.sym} 620 3390 0 0 {name=l478 lab=VSS}
C {lab_pin.sym} 620 3360 0 0 {name=l479 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3360 0 0 {name=M122 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3330 0 0 {name=l480 lab=VDD}
C {lab_pin.sym} 780 3360 0 0 {name=l481 lab=k4_m}
C {lab_pin.sym} 820 3390 0 0 {name=l482 lab=k4_mb_pn}
C {lab_pin.sym} 820 3360 0 0 {name=l483 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3360 0 0 {name=M123 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3330 0 0 {name=l484 lab=k4_mb_pn}
C {lab_pin.sym} 980 3360 0 0 {name=l485 lab=actb}
C {lab_pin.sym} 1020 3390 0 0 {name=l486 lab=k4_mb}
C {lab_pin.sym} 1020 3360 0 0 {name=l487 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3360 0 0 {name=M124 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 0 {name=l488 lab=k4_mb}
C {lab_pin.sym} 1180 3360 0 0 {name=l489 lab=k4_m}
C {lab_pin.sym} 1220 3390 0 0 {name=l490 lab=VSS}
C {lab_pin.sym} 1220 3360 0 0 {name=l491 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3360 0 0 {name=M125 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3330 0 0 {name=l492 lab=k4_mb}
C {lab_pin.sym} 1380 3360 0 0 {name=l493 lab=actb}
C {lab_pin.sym} 1420 3390 0 0 {name=l494 lab=VSS}
C {lab_pin.sym} 1420 3360 0 0 {name=l495 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3360 0 0 {name=M126 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3330 0 0 {name=l496 lab=VDD}
C {lab_pin.sym} 1580 3360 0 0 {name=l497 lab=k4_mb}
C {lab_pin.sym} 1620 3390 0 0 {name=l498 lab=k4_m_tpf}
C {lab_pin.sym} 1620 3360 0 0 {name=l499 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3360 0 0 {name=M127 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3330 0 0 {name=l500 lab=k4_m_tpf}
C {lab_pin.sym} 1780 3360 0 0 {name=l501 lab=xn}
C {lab_pin.sym} 1820 3390 0 0 {name=l502 lab=k4_m}
C {lab_pin.sym} 1820 3360 0 0 {name=l503 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3360 0 0 {name=M128 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3330 0 0 {name=l504 lab=k4_m}
C {lab_pin.sym} 1980 3360 0 0 {name=l505 lab=x}
C {lab_pin.sym} 2020 3390 0 0 {name=l506 lab=k4_m_tnf}
C {lab_pin.sym} 2020 3360 0 0 {name=l507 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3360 0 0 {name=M129 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3330 0 0 {name=l508 lab=k4_m_tnf}
C {lab_pin.sym} 2180 3360 0 0 {name=l509 lab=k4_mb}
C {lab_pin.sym} 2220 3390 0 0 {name=l510 lab=VSS}
C {lab_pin.sym} 2220 3360 0 0 {name=l511 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M130 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l512 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l513 lab=k4_mb}
C {lab_pin.sym} 20 3630 0 0 {name=l514 lab=k4_s_tp}
C {lab_pin.sym} 20 3600 0 0 {name=l515 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 3600 0 0 {name=M131 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l516 lab=k4_s_tp}
C {lab_pin.sym} 180 3600 0 0 {name=l517 lab=xn}
C {lab_pin.sym} 220 3630 0 0 {name=l518 lab=k4_s}
C {lab_pin.sym} 220 3600 0 0 {name=l519 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=M132 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l520 lab=k4_s}
C {lab_pin.sym} 380 3600 0 0 {name=l521 lab=x}
C {lab_pin.sym} 420 3630 0 0 {name=l522 lab=k4_s_tn}
C {lab_pin.sym} 420 3600 0 0 {name=l523 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=M133 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l524 lab=k4_s_tn}
C {lab_pin.sym} 580 3600 0 0 {name=l525 lab=k4_mb}
C {lab_pin.sym} 620 3630 0 0 {name=l526 lab=VSS}
C {lab_pin.sym} 620 3600 0 0 {name=l527 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=M134 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l528 lab=VDD}
C {lab_pin.sym} 780 3600 0 0 {name=l529 lab=k4_s}
C {lab_pin.sym} 820 3630 0 0 {name=l530 lab=k4q_pn}
C {lab_pin.sym} 820 3600 0 0 {name=l531 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3600 0 0 {name=M135 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 0 {name=l532 lab=k4q_pn}
C {lab_pin.sym} 980 3600 0 0 {name=l533 lab=actb}
C {lab_pin.sym} 1020 3630 0 0 {name=l534 lab=k4q}
C {lab_pin.sym} 1020 3600 0 0 {name=l535 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=M136 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l536 lab=k4q}
C {lab_pin.sym} 1180 3600 0 0 {name=l537 lab=k4_s}
C {lab_pin.sym} 1220 3630 0 0 {name=l538 lab=VSS}
C {lab_pin.sym} 1220 3600 0 0 {name=l539 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3600 0 0 {name=M137 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 0 {name=l540 lab=k4q}
C {lab_pin.sym} 1380 3600 0 0 {name=l541 lab=actb}
C {lab_pin.sym} 1420 3630 0 0 {name=l542 lab=VSS}
C {lab_pin.sym} 1420 3600 0 0 {name=l543 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3600 0 0 {name=M138 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l544 lab=VDD}
C {lab_pin.sym} 1580 3600 0 0 {name=l545 lab=k4q}
C {lab_pin.sym} 1620 3630 0 0 {name=l546 lab=k4_s_tpf}
C {lab_pin.sym} 1620 3600 0 0 {name=l547 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3600 0 0 {name=M139 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 0 {name=l548 lab=k4_s_tpf}
C {lab_pin.sym} 1780 3600 0 0 {name=l549 lab=x}
C {lab_pin.sym} 1820 3630 0 0 {name=l550 lab=k4_s}
C {lab_pin.sym} 1820 3600 0 0 {name=l551 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3600 0 0 {name=M140 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l552 lab=k4_s}
C {lab_pin.sym} 1980 3600 0 0 {name=l553 lab=xn}
C {lab_pin.sym} 2020 3630 0 0 {name=l554 lab=k4_s_tnf}
C {lab_pin.sym} 2020 3600 0 0 {name=l555 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3600 0 0 {name=M141 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3570 0 0 {name=l556 lab=k4_s_tnf}
C {lab_pin.sym} 2180 3600 0 0 {name=l557 lab=k4q}
C {lab_pin.sym} 2220 3630 0 0 {name=l558 lab=VSS}
C {lab_pin.sym} 2220 3600 0 0 {name=l559 lab=VSS}
T {EN buffer: two inverters, 0.42/0.84 then 0.84/1.68 (EN drives div4's synchroniser clear and the logic reset)} 0 3730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=M142 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3810 0 0 {name=l560 lab=VDD}
C {lab_pin.sym} -20 3840 0 0 {name=l561 lab=k4q}
C {lab_pin.sym} 20 3870 0 0 {name=l562 lab=enn}
C {lab_pin.sym} 20 3840 0 0 {name=l563 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3840 0 0 {name=M143 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3810 0 0 {name=l564 lab=enn}
C {lab_pin.sym} 180 3840 0 0 {name=l565 lab=k4q}
C {lab_pin.sym} 220 3870 0 0 {name=l566 lab=VSS}
C {lab_pin.sym} 220 3840 0 0 {name=l567 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 3840 0 0 {name=M144 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3810 0 0 {name=l568 lab=VDD}
C {lab_pin.sym} 380 3840 0 0 {name=l569 lab=enn}
C {lab_pin.sym} 420 3870 0 0 {name=l570 lab=EN}
C {lab_pin.sym} 420 3840 0 0 {name=l571 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3840 0 0 {name=M145 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3810 0 0 {name=l572 lab=EN}
C {lab_pin.sym} 580 3840 0 0 {name=l573 lab=enn}
C {lab_pin.sym} 620 3870 0 0 {name=l574 lab=VSS}
C {lab_pin.sym} 620 3840 0 0 {name=l575 lab=VSS}
