v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c_half: one half of the current-mode to CMOS converter: a self-biased complementary differential amplifier
(nfet pair M1/M2 with tail M5, pfet pair M3/M4 with tail M6, both tails gated by the self-bias node VB = drains of M1/M3),
then two inverters. Y follows INP - INN at full swing; X = the first inverter's output (complement, for the keeper in c2c).
Either pair carries the signal alone at the ends of the input range: the pfet pair at CM 0.45 V (deskew levels 0.05/0.95 V),
the nfet pair at CM VDD - 0.2 V (spine levels VDD/VDD - 0.4 V); in between both do. No bias pin.} -420 -420 0 0 0.25 0.25 {}
T {M1,M2 nfet_01v8 W=2 L=0.15; M3,M4 pfet_01v8 W=4 L=0.15 (twice the nfet for a mid-range trip point);
M5 nfet_01v8 W=4 L=0.15, M6 pfet_01v8 W=8 L=0.15: ~0.15-0.3 mA a half at 800 MHz.} -420 -280 0 0 0.2 0.2 {}
T {Inverters: MI1/MJ1 pfet 2 / nfet 1 (node X), MI2/MJ2 pfet 6 / nfet 3 (Y): drive div4 or the deserialiser (~30-90 fF).} -420 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -340 120 0 0 {name=p3 lab=Y}
C {opin.sym} -340 160 0 0 {name=p4 lab=X}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=PS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l5 lab=PS}
C {lab_pin.sym} 80 120 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 120 150 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 120 120 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l9 lab=PS}
C {lab_pin.sym} 280 120 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 150 0 0 {name=l11 lab=OA}
C {lab_pin.sym} 320 120 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 80 240 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 120 270 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 120 240 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l17 lab=OA}
C {lab_pin.sym} 280 240 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 320 270 0 0 {name=l19 lab=NS}
C {lab_pin.sym} 320 240 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=NS}
C {lab_pin.sym} 180 360 0 0 {name=l22 lab=VB}
C {lab_pin.sym} 220 390 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 360 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 480 120 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 520 150 0 0 {name=l27 lab=X}
C {lab_pin.sym} 520 120 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MJ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l29 lab=X}
C {lab_pin.sym} 480 240 0 0 {name=l30 lab=OA}
C {lab_pin.sym} 520 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 240 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=MI2 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 680 120 0 0 {name=l34 lab=X}
C {lab_pin.sym} 720 150 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 720 120 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MJ2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 680 240 0 0 {name=l38 lab=X}
C {lab_pin.sym} 720 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 240 0 0 {name=l40 lab=VSS}
