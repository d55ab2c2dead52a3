v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsk_out: the deskew line's last stage, the latches' clock driver. In: the line's current-mode pair (levels VDD and VDD - 0.45 V). Out: OP/ON = CKL/CKLB, levels referenced to VSS: low about 0 V (no current in ROP/RON), high = tail current * ROP (about 0.95 V at tt), neither set by VDD.} -400 -820 0 0 0.3 0.3 {}
T {Why AC coupling: at VDD = 1.62 V a pfet pair must have its gates near 0.1 and 0.9 V to drive 0.95 V into ROP and switch fully; the line's VDD-referenced levels cannot be shifted that far by a DC stage at 1.62 V (an nfet pre-driver bottoms out at VDD - Vgs, a follower's falling edge costs a large sink current). The forwarded clock runs continuously with 50 % duty, so a coupling capacitor and a bias resistor set the gates' mean at VB.} -400 -770 0 0 0.22 0.22 {}
T {Input stage M3/M4 + RC/RD + MT2: a faster current-mode stage than the line (res_high_po W=0.35 L=1.5, about 1.8 kohm; MT2 L=1 W=14, about 230 uA; pair W=2): it sharpens the edge the pre-driver sees (CKL 20-80 % at tt 114-144 ps without it, 85-113 ps with it, for 0.4 mW). It sits after XBUF, so the last switched stage keeps the same load as every other.} -400 -860 0 0 0.22 0.22 {}
T {Pre-driver M1/M2 + RA/RB: nfet_01v8 W=12 L=0.15 (wide, so the line swing of 0.40 V at ff_hot still steers its 560 uA fully) at a current density that puts its source low enough for the drains to swing about 0.75 V below VDD at 1.62 V; RA/RB res_high_po W=1 L=3.0 (about 1.36 kohm). At ff_hot with W=6 and 1.2 kohm the gate swing was 0.46 V and the off pfet passed 0.35 mA (CKL low 0.24 V).} -400 -720 0 0 0.22 0.22 {}
T {MT: nfet_01v8 L=1 W=36 from NDLY (about 560 uA at tt), long L against the droop.} -400 -690 0 0 0.22 0.22 {}
T {CA/CB: cap_mim_m3_1 14 x 14 um, about 400 fF: about five times the pfet gate with its Miller part, so about 85 % of the swing reaches GA/GB. CPA/CPB: the plates' own capacitance to substrate (m3 over field, about 0.035 fF/um2), not in the kit's MIM model, on the pre-driver side.} -400 -660 0 0 0.22 0.22 {}
T {GA/GB are ports: the deskew line's duty loop (dsk_dcc) steers a few uA into each gate to move the crossing of the two gate waves, which is the latch clock pair's duty. RGA/RGB: res_xhigh_po W=0.35 L=28 (about 160 kohm) from VB: with 400 fF a time constant of about 64 ns. The gates reach their mean VB only after several time constants; until then the coupling capacitors carry a start offset of about the swing x T / (4 tau) from the clock start, which moves the two edges the opposite way and is CKL duty error (whole clock path at tt, 3 ns after the clock starts: -13.1 ps with L=3.5, -4.2 ps with L=14, -2.0 ps with L=28; the offset falls as 1/tau faster than it decays). Cost: after a clock that starts from one level the gates settle in about 0.3 us, far inside training.} -400 -630 0 0 0.22 0.22 {}
T {Bias: MND nfet W=1 L=0.5 mirrors NDLY (25 uA, the bias diode current density) into MPD (lvt L=1 W=10); MPR (pfet W=0.55 L=0.15, gate at VSS: the switching pair at its current density and its on gate level) holds MPD drain PD at the pair common source S, so MPD and MPT see the same drain voltage and the 66:1 ratio holds across the droop. VB, the gates mean level, hangs from S through MPQ (pfet W=0.5 L=0.15 diode at 10 uA from MNQ): it sits a pfet threshold below S, so the off gate (VB + half the swing) stays above S - |VT| at every corner; a VB of I*R (the first cut) let the off pfet conduct at ff_hot, where |VT| is lowest.} -400 -600 0 0 0.22 0.22 {}
T {MPT: pfet_01v8_lvt L=1 W=660 from PB (66 x 25 uA, about 1.3 mA at tt): the current that sets the high level. lvt, wide and L=1 so it stays saturated with about 0.35 V across it at VDD = 1.62 V and its current moves little with the droop (its drain S follows the gates, not VDD; L=0.5 moved the high level 50 mV over the 90 mV droop, L=1 about 40 mV, L=1 with MPR 25-40 mV).} -400 -570 0 0 0.22 0.22 {}
T {MPOP/MPON: pfet_01v8 W=48 L=0.15: the switching pair, on with its gate near VB - 0.3 V (in triode: its drain sits at the 0.95 V high level), off near VB + 0.3 V; wide so its on overdrive stays below the gate swing at ff_hot. MKP/MKN: nfet W=8 L=0.15 cross-coupled from each output to VSS, gate on the other output: they hold the low output at VSS against what the off pfet still passes at ff_hot (0.15 V without them, 0.07 V with), and carry nothing once the edge is over.} -400 -540 0 0 0.22 0.22 {}
T {ROP/RON: res_high_po W=1 L=0.86 (about 0.66 kohm with heads): high level = I*R, about 0.95 V at tt, highest at ss_cold and ss_hot (res high), lowest at ff_hot; with the load (two latch clock inputs, 22 fF wire, one c2c) the output time constant is about 45 ps.} -400 -510 0 0 0.22 0.22 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=IP}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OP}
C {opin.sym} -400 -330 0 0 {name=p4 lab=ON}
C {iopin.sym} -400 -150 0 0 {name=p8 lab=GA}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=GB}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RA W=1 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=XA}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RB W=1 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 300 -170 0 0 {name=l5 lab=XB}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=XB}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=WA}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=SP}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=XA}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=WB}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=SP}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MT L=1 W=36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l15 lab=SP}
C {lab_pin.sym} 130 200 0 0 {name=l16 lab=NDLY}
C {lab_pin.sym} 170 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 170 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=XA}
C {lab_pin.sym} 600 -170 0 0 {name=l20 lab=GA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 800 -170 0 0 {name=l22 lab=GB}
C {capa.sym} 600 0 0 0 {name=CPA value=7f}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=XA}
C {lab_pin.sym} 600 30 0 0 {name=l24 lab=VSS}
C {capa.sym} 800 0 0 0 {name=CPB value=7f}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 200 0 0 {name=RGA W=0.35 L=28 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=GA}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=VB}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 200 0 0 {name=RGB W=0.35 L=28 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l30 lab=GB}
C {lab_pin.sym} 800 230 0 0 {name=l31 lab=VB}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MND L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=NDLY}
C {lab_pin.sym} 1120 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=MPD L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1120 -170 0 0 {name=l39 lab=PD}
C {lab_pin.sym} 1120 -200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPQ L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l41 lab=S}
C {lab_pin.sym} 1280 -200 0 0 {name=l42 lab=VB}
C {lab_pin.sym} 1320 -170 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 1320 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNQ L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l45 lab=VB}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=NDLY}
C {lab_pin.sym} 1320 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MPT L=1 W=660 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 1620 -170 0 0 {name=l50 lab=S}
C {lab_pin.sym} 1620 -200 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPOP L=0.15 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l52 lab=S}
C {lab_pin.sym} 1480 0 0 0 {name=l53 lab=GB}
C {lab_pin.sym} 1520 30 0 0 {name=l54 lab=OP}
C {lab_pin.sym} 1520 0 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1740 0 0 0 {name=MPON L=0.15 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l56 lab=S}
C {lab_pin.sym} 1720 0 0 0 {name=l57 lab=GA}
C {lab_pin.sym} 1760 30 0 0 {name=l58 lab=ON}
C {lab_pin.sym} 1760 0 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=ROP W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l60 lab=OP}
C {lab_pin.sym} 1500 230 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1740 200 0 0 {name=RON W=1 L=0.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 170 0 0 {name=l63 lab=ON}
C {lab_pin.sym} 1740 230 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1720 200 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=MPR L=0.15 W=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l84 lab=PD}
C {lab_pin.sym} 1080 -50 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1120 -20 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1120 -50 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MKP L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l89 lab=OP}
C {lab_pin.sym} 1480 400 0 0 {name=l90 lab=ON}
C {lab_pin.sym} 1520 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 400 0 0 {name=MKN L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l93 lab=ON}
C {lab_pin.sym} 1720 400 0 0 {name=l94 lab=OP}
C {lab_pin.sym} 1760 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1760 400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -600 -200 0 0 {name=RC W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -230 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -600 -170 0 0 {name=l98 lab=WA}
C {lab_pin.sym} -620 -200 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=RD W=0.35 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -230 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} -300 -170 0 0 {name=l101 lab=WB}
C {lab_pin.sym} -320 -200 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -30 0 0 {name=l103 lab=WB}
C {lab_pin.sym} -620 0 0 0 {name=l104 lab=IP}
C {lab_pin.sym} -580 30 0 0 {name=l105 lab=SW}
C {lab_pin.sym} -580 0 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l107 lab=WA}
C {lab_pin.sym} -320 0 0 0 {name=l108 lab=IN}
C {lab_pin.sym} -280 30 0 0 {name=l109 lab=SW}
C {lab_pin.sym} -280 0 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -450 200 0 0 {name=MT2 L=1 W=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 170 0 0 {name=l111 lab=SW}
C {lab_pin.sym} -470 200 0 0 {name=l112 lab=NDLY}
C {lab_pin.sym} -430 230 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} -430 200 0 0 {name=l114 lab=VSS}
