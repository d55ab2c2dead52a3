v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hbit: one bit of the deserialiser's holding register, the unit cell instanced eight times in deser.
X = SEL ? D : Q (two transmission gates), captured by a dffr on the rising edge of CK: with SEL high at that edge the bit loads D, else it keeps Q.
Transmission gates 0.64 n / 1.0 p: each drives only the flop's master input (one clocked inverter).} -500 -500 0 0 0.3 0.3 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=SEL}
C {ipin.sym} -500 -220 0 0 {name=p3 lab=SELB}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=CK}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=CKB}
C {opin.sym} -500 -100 0 0 {name=p6 lab=Q}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=VSS}
T {load gate D -> X} -220 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l1 lab=X}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} -180 -170 0 0 {name=l3 lab=D}
C {lab_pin.sym} -180 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -50 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=l5 lab=D}
C {lab_pin.sym} -220 -50 0 0 {name=l6 lab=SELB}
C {lab_pin.sym} -180 -20 0 0 {name=l7 lab=X}
C {lab_pin.sym} -180 -50 0 0 {name=l8 lab=VDD}
T {keep gate Q -> X} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -200 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -230 0 0 {name=l9 lab=X}
C {lab_pin.sym} 0 -200 0 0 {name=l10 lab=SELB}
C {lab_pin.sym} 40 -170 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 40 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20 -50 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -80 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 0 -50 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 40 -20 0 0 {name=l15 lab=X}
C {lab_pin.sym} 40 -50 0 0 {name=l16 lab=VDD}
C {cells/dffr.sym} 300 -100 0 0 {name=XH}
C {lab_pin.sym} 240 -140 0 0 {name=l17 lab=X}
C {lab_pin.sym} 240 -120 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 240 -100 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 240 -80 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 360 -140 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 360 -100 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 360 -80 0 0 {name=l23 lab=VSS}
