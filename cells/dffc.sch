v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffc: the deserialiser's capture flop (XE0 takes QE, XO0 takes QO): dffr's circuit with a master sized for setup.
Captures D on the rising edge of CK (CKB its complement; swap CK and CKB for a falling-edge flop). R as in dffr (tied low in deser).
Master: clocked inverter MP1/MP2/MN1/MN2 (on while CK is low) into M, NOR(M,R) -> MB, clocked keeper MP5/MP6/MN5/MN6 (on while CK is high).
Slave: clocked inverter MP7/MP8/MN7/MN8 (on while CK is high) into S, NOR(S,R) -> Q, clocked keeper MP11/MP12/MN11/MN12 (on while CK is low).
Why not dffr: its setup is D -> M through two series 1.26 um pfets, then M -> MB through a 0.64 um nfet; at ss_cold 1.62 V a 0 arriving 200 ps
before the edge left M at 1.16 V and MB at 1.54 V when the keeper closed, and the keeper put the 1 back (design-time deck of the digital bench).} -600 -1000 0 0 0.3 0.3 {}
T {Master input 4.0/2.0 um (dffr: 1.26/0.64): M rises to 1.43 V within 120 ps of D falling at ss_cold 1.62 V; D load ~10 fF (the latch's output inverter drives it)} -600 -760 0 0 0.2 0.2 {}
T {Keepers 0.42/0.42 um (minimum): the 4.0/2.0 um forward stage overrides them with a wide margin} -600 -720 0 0 0.2 0.2 {}
T {Master NOR: series pfets 2.0 um, MN3 1.26 um (dffr: 0.64): MB falls within 60 ps of M; slave and output as dffr (a whole cycle to XE1/XO1)} -600 -680 0 0 0.2 0.2 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=CK}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=CKB}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=R}
C {opin.sym} -600 -340 0 0 {name=p5 lab=Q}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
T {master input} -20 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=mtp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=mtp}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=M}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=M}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=mtn}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=mtn}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=D}
C {lab_pin.sym} 20 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l16 lab=VSS}
T {master NOR} 180 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l18 lab=M}
C {lab_pin.sym} 220 -370 0 0 {name=l19 lab=mnp}
C {lab_pin.sym} 220 -400 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l21 lab=mnp}
C {lab_pin.sym} 180 -250 0 0 {name=l22 lab=R}
C {lab_pin.sym} 220 -220 0 0 {name=l23 lab=MB}
C {lab_pin.sym} 220 -250 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=M}
C {lab_pin.sym} 220 -70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l29 lab=MB}
C {lab_pin.sym} 180 50 0 0 {name=l30 lab=R}
C {lab_pin.sym} 220 80 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 50 0 0 {name=l32 lab=VSS}
T {master keeper} 380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l34 lab=MB}
C {lab_pin.sym} 420 -370 0 0 {name=l35 lab=mkp}
C {lab_pin.sym} 420 -400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l37 lab=mkp}
C {lab_pin.sym} 380 -250 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 420 -220 0 0 {name=l39 lab=M}
C {lab_pin.sym} 420 -250 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l41 lab=M}
C {lab_pin.sym} 380 -100 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 420 -70 0 0 {name=l43 lab=mkn}
C {lab_pin.sym} 420 -100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l45 lab=mkn}
C {lab_pin.sym} 380 50 0 0 {name=l46 lab=MB}
C {lab_pin.sym} 420 80 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 50 0 0 {name=l48 lab=VSS}
T {slave input} 580 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 620 -370 0 0 {name=l51 lab=stp}
C {lab_pin.sym} 620 -400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MP8 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l53 lab=stp}
C {lab_pin.sym} 580 -250 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 620 -220 0 0 {name=l55 lab=S}
C {lab_pin.sym} 620 -250 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN7 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l57 lab=S}
C {lab_pin.sym} 580 -100 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 620 -70 0 0 {name=l59 lab=stn}
C {lab_pin.sym} 620 -100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MN8 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l61 lab=stn}
C {lab_pin.sym} 580 50 0 0 {name=l62 lab=MB}
C {lab_pin.sym} 620 80 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l64 lab=VSS}
T {output NOR} 780 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP9 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=S}
C {lab_pin.sym} 820 -370 0 0 {name=l67 lab=snp}
C {lab_pin.sym} 820 -400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MP10 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l69 lab=snp}
C {lab_pin.sym} 780 -250 0 0 {name=l70 lab=R}
C {lab_pin.sym} 820 -220 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 820 -250 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN9 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 780 -100 0 0 {name=l74 lab=S}
C {lab_pin.sym} 820 -70 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MN10 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 780 50 0 0 {name=l78 lab=R}
C {lab_pin.sym} 820 80 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l80 lab=VSS}
T {slave keeper} 980 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1020 -370 0 0 {name=l83 lab=skp}
C {lab_pin.sym} 1020 -400 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l85 lab=skp}
C {lab_pin.sym} 980 -250 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 1020 -220 0 0 {name=l87 lab=S}
C {lab_pin.sym} 1020 -250 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l89 lab=S}
C {lab_pin.sym} 980 -100 0 0 {name=l90 lab=CKB}
C {lab_pin.sym} 1020 -70 0 0 {name=l91 lab=skn}
C {lab_pin.sym} 1020 -100 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 20 0 0 {name=l93 lab=skn}
C {lab_pin.sym} 980 50 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1020 80 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 50 0 0 {name=l96 lab=VSS}
