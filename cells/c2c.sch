v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c: current-mode to full-swing CMOS clock (interface 4), outside the sampling path: one at the spine head for div4,
one per lane (fed from CKL/CKLB) for the deserialiser. Ports CKI CKIB CK CKB NDLY VDD VSS: NDLY is a bias pin (the delay cells'
bias, 100 uA diode W=4 L=0.5). Input: either kind of current-mode level, CM 0.45 V to VDD - 0.15 V, >= 0.3 V a side: the
spine's (VDD-referenced) or the deskew's (VSS-referenced). CK follows CKI - CKIB, CKB its complement.
Two input pairs, each with its own tail, turn the input into a differential current on the summing nodes OAA and OAB:
an nfet pair (works at the spine's levels, CM VDD - 0.15..0.22 V) and a pfet pair (works at the deskew's, CM ~0.5 V). Each pair
gives one fast signal current through one mirror (push from the nfet pair, pull from the pfet pair) and a matching constant
current of the other sign through a slow common-mode path, so the net current into OAA/OAB has zero mean at either input level.
XA and XB (c2c_half) turn those currents into CMOS through a shunt-feedback inverter centred on its own trip point.} -420 -660 0 0 0.25 0.25 {}
T {Why (the crossed corners): the first c2c loaded its nfet pair with a pfet_01v8 diode mirror; at ss cold that diode drops
~1.2 V, so at the spine's levels the pair's drains sat ~0.1 V above its tail node and the output swung 0.39-0.84 V, never
crossing the next inverter at ss_cold_rclow and sf_cold. Here the nfet pair's loads are wide lvt diodes (~0.8 V at ss cold)
and no device of the nfet pair drives the summing node directly (at ff_hot its tail node sits near 1.0 V, above OAA).} -420 -460 0 0 0.2 0.2 {}
T {nfet pair: MN1,MN2 nfet_01v8 W=2 L=0.15; tail M5 nfet W=2 L=1 x4 on NDLY (~100 uA, the diode's W/L).
MDP,MDN pfet_01v8_lvt W=6 L=0.35 diodes: wide for a low Vsg, the pair's drain headroom at 1.62 V cold (W=2 with 150 uA tails: no edge at sf_cold).
MOA,MOB the same, push I(DP) into OAA and I(DN) into OAB (the signal, one mirror).
MCP,MCN lvt W=3 L=0.35 (half size) sum (I(DP) + I(DN)) / 2 into MCD (nfet W=4 L=0.5 diode); MSA,MSB (the same) pull that from
each side: the common-mode path. Its tail current is constant while the input switches, so its two mirrors' delay does not
count; half-size sense devices save ~90 uA a c2c against full-size ones with a x2 diode (design-time deck, tt).} -420 -330 0 0 0.2 0.2 {}
T {pfet pair: MP1,MP2 pfet_01v8 W=4 L=0.15; tail M15 pfet W=8 L=1 x4 on PB (~100 uA); PB from MNB (NDLY mirror W=2 L=1, ~25 uA)
into MPB (pfet diode W=8 L=1).
MGP,MGN nfet_01v8 W=3 L=0.15 diodes; MHA,MHB the same, pull I(GP) from OAA and I(GN) from OAB (the signal, one mirror).
MJP,MJN W=1.5 (half size) sum (I(GP) + I(GN)) / 2 into MUD (pfet_01v8_lvt W=6 L=0.35 diode); MUA,MUB (the same) push it back.
MUD is lvt, as MDP: a std-Vt pfet diode there (W=2 L=0.5) sat at 0.13-0.33 V at ss cold and starved MJP/MJN, -30..-60 ps of duty
error at the deskew's levels (design-time deck).
MK1..MK4: cross-coupled inverters (pfet 2 / nfet 1, L=0.15) between XA and XB, a third of MI1/MJ1: each CK edge is the mean of
the two sides' edges, so a mirror's slower turn-off on one side does not become duty error.} -420 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=CKI}
C {ipin.sym} -400 80 0 0 {name=p2 lab=CKIB}
C {opin.sym} -340 120 0 0 {name=p3 lab=CK}
C {opin.sym} -340 160 0 0 {name=p4 lab=CKB}
C {ipin.sym} -400 200 0 0 {name=p7 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p6 lab=VSS}
C {cells/c2c_half.sym} 100 0 0 0 {name=XA}
C {lab_pin.sym} 20 -40 0 0 {name=l1 lab=OAA}
C {lab_pin.sym} 180 -40 0 1 {name=l2 lab=CK}
C {lab_pin.sym} 180 -20 0 1 {name=l3 lab=XA}
C {lab_pin.sym} 20 20 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l5 lab=VSS}
C {cells/c2c_half.sym} 100 200 0 0 {name=XB}
C {lab_pin.sym} 20 160 0 0 {name=l6 lab=OAB}
C {lab_pin.sym} 180 160 0 1 {name=l7 lab=CKB}
C {lab_pin.sym} 180 180 0 1 {name=l8 lab=XB}
C {lab_pin.sym} 20 220 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l11 lab=DP}
C {lab_pin.sym} 380 500 0 0 {name=l12 lab=CKI}
C {lab_pin.sym} 420 530 0 0 {name=l13 lab=NS}
C {lab_pin.sym} 420 500 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 580 500 0 0 {name=l16 lab=CKIB}
C {lab_pin.sym} 620 530 0 0 {name=l17 lab=NS}
C {lab_pin.sym} 620 500 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 0 {name=M5 L=1 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 590 0 0 {name=l19 lab=NS}
C {lab_pin.sym} 480 620 0 0 {name=l20 lab=NDLY}
C {lab_pin.sym} 520 650 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 520 620 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 380 0 0 {name=MDP L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 380 380 0 0 {name=l24 lab=DP}
C {lab_pin.sym} 420 410 0 0 {name=l25 lab=DP}
C {lab_pin.sym} 420 380 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 380 0 0 {name=MDN L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 580 380 0 0 {name=l28 lab=DN}
C {lab_pin.sym} 620 410 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 620 380 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 380 0 0 {name=MOA L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 780 380 0 0 {name=l32 lab=DP}
C {lab_pin.sym} 820 410 0 0 {name=l33 lab=OAA}
C {lab_pin.sym} 820 380 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 380 0 0 {name=MOB L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 980 380 0 0 {name=l36 lab=DN}
C {lab_pin.sym} 1020 410 0 0 {name=l37 lab=OAB}
C {lab_pin.sym} 1020 380 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 380 0 0 {name=MCP L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1180 380 0 0 {name=l40 lab=DP}
C {lab_pin.sym} 1220 410 0 0 {name=l41 lab=CMN}
C {lab_pin.sym} 1220 380 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 380 0 0 {name=MCN L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1380 380 0 0 {name=l44 lab=DN}
C {lab_pin.sym} 1420 410 0 0 {name=l45 lab=CMN}
C {lab_pin.sym} 1420 380 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MCD L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l47 lab=CMN}
C {lab_pin.sym} 1280 500 0 0 {name=l48 lab=CMN}
C {lab_pin.sym} 1320 530 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1320 500 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MSA L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l51 lab=OAA}
C {lab_pin.sym} 780 500 0 0 {name=l52 lab=CMN}
C {lab_pin.sym} 820 530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MSB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l55 lab=OAB}
C {lab_pin.sym} 980 500 0 0 {name=l56 lab=CMN}
C {lab_pin.sym} 1020 530 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 760 0 0 {name=M15 L=1 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 480 760 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 520 790 0 0 {name=l61 lab=PS}
C {lab_pin.sym} 520 760 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l63 lab=PS}
C {lab_pin.sym} 380 880 0 0 {name=l64 lab=CKI}
C {lab_pin.sym} 420 910 0 0 {name=l65 lab=GP}
C {lab_pin.sym} 420 880 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l67 lab=PS}
C {lab_pin.sym} 580 880 0 0 {name=l68 lab=CKIB}
C {lab_pin.sym} 620 910 0 0 {name=l69 lab=GN}
C {lab_pin.sym} 620 880 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MGP L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l71 lab=GP}
C {lab_pin.sym} 380 1000 0 0 {name=l72 lab=GP}
C {lab_pin.sym} 420 1030 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MGN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l75 lab=GN}
C {lab_pin.sym} 580 1000 0 0 {name=l76 lab=GN}
C {lab_pin.sym} 620 1030 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MHA L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l79 lab=OAA}
C {lab_pin.sym} 780 1000 0 0 {name=l80 lab=GP}
C {lab_pin.sym} 820 1030 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MHB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l83 lab=OAB}
C {lab_pin.sym} 980 1000 0 0 {name=l84 lab=GN}
C {lab_pin.sym} 1020 1030 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MJP L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l87 lab=CMP}
C {lab_pin.sym} 1180 1000 0 0 {name=l88 lab=GP}
C {lab_pin.sym} 1220 1030 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MJN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l91 lab=CMP}
C {lab_pin.sym} 1380 1000 0 0 {name=l92 lab=GN}
C {lab_pin.sym} 1420 1030 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1420 1000 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 880 0 0 {name=MUD L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1280 880 0 0 {name=l96 lab=CMP}
C {lab_pin.sym} 1320 910 0 0 {name=l97 lab=CMP}
C {lab_pin.sym} 1320 880 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 880 0 0 {name=MUA L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 780 880 0 0 {name=l100 lab=CMP}
C {lab_pin.sym} 820 910 0 0 {name=l101 lab=OAA}
C {lab_pin.sym} 820 880 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 880 0 0 {name=MUB L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 850 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 980 880 0 0 {name=l104 lab=CMP}
C {lab_pin.sym} 1020 910 0 0 {name=l105 lab=OAB}
C {lab_pin.sym} 1020 880 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 760 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1580 760 0 0 {name=l108 lab=PB}
C {lab_pin.sym} 1620 790 0 0 {name=l109 lab=PB}
C {lab_pin.sym} 1620 760 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MNB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l111 lab=PB}
C {lab_pin.sym} 1580 880 0 0 {name=l112 lab=NDLY}
C {lab_pin.sym} 1620 910 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1620 880 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MK1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l116 lab=XA}
C {lab_pin.sym} 420 30 0 0 {name=l117 lab=XB}
C {lab_pin.sym} 420 0 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MK2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l119 lab=XB}
C {lab_pin.sym} 380 100 0 0 {name=l120 lab=XA}
C {lab_pin.sym} 420 130 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MK3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l124 lab=XB}
C {lab_pin.sym} 620 30 0 0 {name=l125 lab=XA}
C {lab_pin.sym} 620 0 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MK4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l127 lab=XA}
C {lab_pin.sym} 580 100 0 0 {name=l128 lab=XB}
C {lab_pin.sym} 620 130 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l130 lab=VSS}
