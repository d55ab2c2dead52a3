v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsk_dcc: the lane's duty loop (design review D2). It senses the latch clock pair itself (CKP/CKN = CKL/CKLB) and steers the clock driver's pfet gates GA/GB (dsk_out), so every offset ahead of the latches (clock receiver, strobe line, spine, this lane's deskew stages, the AC-coupled driver) lies inside it. A PI loop: it rests where the limited CKL and CKLB spend equal time high.} -400 -980 0 0 0.3 0.3 {}
T {Limiter MLA/MLB + RLA/RLB: a pfet_01v8_lvt pair (W=2 L=0.35, gates at the 0-0.95 V latch clock levels, tail MLT about 35 uA) into res_high_po loads to VSS (W=0.35 L=22, about 11 kohm): LP/LN swing 0.06-0.42 V between levels that the tail current and two matched resistors set, so the means below read the crossing duty and not CKL's high level (mean sensing straight on CKL/CKLB read the off pfet's leak, which the gates' bias moves, as duty: design failures).} -400 -920 0 0 0.22 0.22 {}
T {RSP/RSN (res_xhigh_po W=0.35 L=7, about 40 kohm) with MA/MB's gates and CS (cap_mim_m3_1 2 x 2 um across SP/SN): the means of LP/LN, about 3 ns; 0.58 mV of SP - SN a ps of duty.} -400 -860 0 0 0.22 0.22 {}
T {Integrator: MA/MB pfet_01v8 W=8 L=1 (regular Vt, so their common source TA sits near 1.3 V and VI keeps 0.4 V of headroom under it; the lvt pair left VI in triode, a 13 mV offset), tail MTA lvt W=0.42 L=1.5 (about 2 uA) from PBL, nfet mirror MD/MO W=2 L=2. VI rises when CKL is high too long. RZ (res_xhigh_po W=0.35 L=16, about 90 kohm) and CI (nfet_01v8 W=6 L=6 as a capacitor, about 0.3 pF at VZ near 0.6 V): the zero (about 27 ns) lies near the gates' own pole (RGA x 400 fF, 64 ns) and sets the loop's proportional gain; VI's own pole, RZ x its 40 fF, lies near 4 ns.} -400 -820 0 0 0.22 0.22 {}
T {Actuator: MSA/MSB pfet_01v8_lvt W=4 L=1 steer MTS (four units W=0.42 L=1, about 11 uA) into GA/GB against KD (a replica of the gates' sinks, VSS-referenced as VI's CI); MKA/MKB nfet W=40 L=4 sink half of it each from the gates (MTK two units into MKD), so the gates' mean stays at VB; wide and long so they stay in weak inversion, saturated at the gates' low swing (about 0.1 V), and the source-sink difference (mirror against mirror) moves the gates' mean by a few mV through 160 kohm. VI up: GA down, GB up: CKL (OP, gate GB) high for less.} -400 -740 0 0 0.22 0.22 {}
T {Bias: MNR nfet W=1 L=1 from NDLY (about 13 uA) into the lvt diode MPB W=2 L=1 (PBL).} -400 -660 0 0 0.22 0.22 {}
T {Design-time decks (deskew cell alone, ideal 800 MHz input, tt): a +40 ps input duty error leaves 0.0 ps at CKL; a step of 40 ps recovers to within 2 ps in 56 ns (overshoot 10 ps); code 31 at ss_cold and ff_hot settle to -0.9 and -0.5 ps.} -400 -630 0 0 0.22 0.22 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=CKP}
C {ipin.sym} -400 -530 0 0 {name=p2 lab=CKN}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=GA}
C {iopin.sym} -400 -470 0 0 {name=p4 lab=GB}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PBL}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=PBL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=PBL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=NDLY}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MLT L=1 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=PBL}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=TL}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MLA L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=TL}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=CKP}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=LN}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MLB L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=TL}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=CKN}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=LP}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RLA W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l21 lab=LN}
C {lab_pin.sym} 300 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RLB W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l24 lab=LP}
C {lab_pin.sym} 500 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 200 0 0 {name=RSP W=0.35 L=7 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l27 lab=LP}
C {lab_pin.sym} 700 230 0 0 {name=l28 lab=SP}
C {lab_pin.sym} 680 200 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 200 0 0 {name=RSN W=0.35 L=7 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l30 lab=LN}
C {lab_pin.sym} 900 230 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CS model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 1100 230 0 0 {name=l34 lab=SN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MTA L=1.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l36 lab=PBL}
C {lab_pin.sym} 920 -170 0 0 {name=l37 lab=TA}
C {lab_pin.sym} 920 -200 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MA L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l39 lab=TA}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=SP}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=DR}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 lab=TA}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=SN}
C {lab_pin.sym} 1020 30 0 0 {name=l45 lab=VI}
C {lab_pin.sym} 1020 0 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l47 lab=DR}
C {lab_pin.sym} 780 400 0 0 {name=l48 lab=DR}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MO L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l51 lab=VI}
C {lab_pin.sym} 980 400 0 0 {name=l52 lab=DR}
C {lab_pin.sym} 1020 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 200 0 0 {name=RZ W=0.35 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l55 lab=VI}
C {lab_pin.sym} 1300 230 0 0 {name=l56 lab=VZ}
C {lab_pin.sym} 1280 200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=CI L=6 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l59 lab=VZ}
C {lab_pin.sym} 1320 430 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MTS L=1 W=0.42 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l63 lab=PBL}
C {lab_pin.sym} 1520 -170 0 0 {name=l64 lab=TS}
C {lab_pin.sym} 1520 -200 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=MTK L=1 W=0.42 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1880 -200 0 0 {name=l67 lab=PBL}
C {lab_pin.sym} 1920 -170 0 0 {name=l68 lab=KD}
C {lab_pin.sym} 1920 -200 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MSA L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l70 lab=TS}
C {lab_pin.sym} 1380 0 0 0 {name=l71 lab=VI}
C {lab_pin.sym} 1420 30 0 0 {name=l72 lab=GA}
C {lab_pin.sym} 1420 0 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MSB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l74 lab=TS}
C {lab_pin.sym} 1580 0 0 0 {name=l75 lab=KD}
C {lab_pin.sym} 1620 30 0 0 {name=l76 lab=GB}
C {lab_pin.sym} 1620 0 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MKA L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l78 lab=GA}
C {lab_pin.sym} 1380 400 0 0 {name=l79 lab=KD}
C {lab_pin.sym} 1420 430 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MKB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l82 lab=GB}
C {lab_pin.sym} 1580 400 0 0 {name=l83 lab=KD}
C {lab_pin.sym} 1620 430 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MKD L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l86 lab=KD}
C {lab_pin.sym} 1880 400 0 0 {name=l87 lab=KD}
C {lab_pin.sym} 1920 430 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1920 400 0 0 {name=l89 lab=VSS}
