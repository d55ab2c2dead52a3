v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c_half: one half of the current-mode to CMOS converter. Two complementary input stages wired to one output OA:
an nfet pair M1/M2 (tail M5 from NDLY) with a pfet mirror load M3/M4, and a pfet pair M11/M12 (tail M15 from PB) with an nfet mirror
load M13/M14. OA rises when INP > INN through both. At the spine's levels (CM ~VDD - 0.2 V) the pfet pair is off and the nfet pair
works alone; at the deskew's levels (CM ~0.5 V) the nfet pair is off and the pfet pair works alone; in between both do.
Then two inverters: X (complement, for the keeper in c2c) and Y (follows INP - INN, full swing).} -420 -460 0 0 0.25 0.25 {}
T {Attempt 1 (issue 7): a self-biased complementary amplifier (Bazes: both pairs on one self-biased node). At the spine's levels
(CM 1.6 V at 1.8 V) its pfet pair was off, the self-bias node fell to 0 V and turned off the nfet tail too: no output at all
(clkrx bench, tt). Hence separate tails from NDLY (bias pin) and PB (from NDLY in c2c).} -420 -330 0 0 0.2 0.2 {}
T {M1,M2 nfet_01v8 W=2 L=0.15; M11,M12 pfet_01v8 W=4 L=0.15; M3,M4 pfet W=2 L=0.15; M13,M14 nfet W=1 L=0.15;
M5 nfet W=2 L=1 mult=4 on NDLY (~100 uA), M15 pfet W=8 L=1 mult=4 on PB (~100 uA): OA slews ~100 uA into ~10 fF.
Inverters: MI1/MJ1 pfet 2 / nfet 1 (X), MI2/MJ2 pfet 6 / nfet 3 (Y): drive div4 or the deserialiser (~30-90 fF).} -420 -240 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -340 120 0 0 {name=p3 lab=Y}
C {opin.sym} -340 160 0 0 {name=p4 lab=X}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {ipin.sym} -400 240 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l_M3_20_-30 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l_M3_-20_0 lab=NA}
C {lab_pin.sym} 120 130 0 0 {name=l_M3_20_30 lab=NA}
C {lab_pin.sym} 120 100 0 0 {name=l_M3_20_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_M4_20_-30 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l_M4_-20_0 lab=NA}
C {lab_pin.sym} 320 130 0 0 {name=l_M4_20_30 lab=OA}
C {lab_pin.sym} 320 100 0 0 {name=l_M4_20_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l_M1_20_-30 lab=NA}
C {lab_pin.sym} 80 220 0 0 {name=l_M1_-20_0 lab=INP}
C {lab_pin.sym} 120 250 0 0 {name=l_M1_20_30 lab=NS}
C {lab_pin.sym} 120 220 0 0 {name=l_M1_20_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l_M2_20_-30 lab=OA}
C {lab_pin.sym} 280 220 0 0 {name=l_M2_-20_0 lab=INN}
C {lab_pin.sym} 320 250 0 0 {name=l_M2_20_30 lab=NS}
C {lab_pin.sym} 320 220 0 0 {name=l_M2_20_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M5 L=1 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l_M5_20_-30 lab=NS}
C {lab_pin.sym} 180 340 0 0 {name=l_M5_-20_0 lab=NDLY}
C {lab_pin.sym} 220 370 0 0 {name=l_M5_20_30 lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l_M5_20_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M15 L=1 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l_M15_20_-30 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l_M15_-20_0 lab=PB}
C {lab_pin.sym} 620 130 0 0 {name=l_M15_20_30 lab=PS}
C {lab_pin.sym} 620 100 0 0 {name=l_M15_20_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 220 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l_M11_20_-30 lab=PS}
C {lab_pin.sym} 480 220 0 0 {name=l_M11_-20_0 lab=INP}
C {lab_pin.sym} 520 250 0 0 {name=l_M11_20_30 lab=PA}
C {lab_pin.sym} 520 220 0 0 {name=l_M11_20_0 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_M12_20_-30 lab=PS}
C {lab_pin.sym} 680 220 0 0 {name=l_M12_-20_0 lab=INN}
C {lab_pin.sym} 720 250 0 0 {name=l_M12_20_30 lab=OA}
C {lab_pin.sym} 720 220 0 0 {name=l_M12_20_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=l_M13_20_-30 lab=PA}
C {lab_pin.sym} 480 340 0 0 {name=l_M13_-20_0 lab=PA}
C {lab_pin.sym} 520 370 0 0 {name=l_M13_20_30 lab=VSS}
C {lab_pin.sym} 520 340 0 0 {name=l_M13_20_0 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 310 0 0 {name=l_M14_20_-30 lab=OA}
C {lab_pin.sym} 680 340 0 0 {name=l_M14_-20_0 lab=PA}
C {lab_pin.sym} 720 370 0 0 {name=l_M14_20_30 lab=VSS}
C {lab_pin.sym} 720 340 0 0 {name=l_M14_20_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_MI1_20_-30 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l_MI1_-20_0 lab=OA}
C {lab_pin.sym} 920 130 0 0 {name=l_MI1_20_30 lab=X}
C {lab_pin.sym} 920 100 0 0 {name=l_MI1_20_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MJ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l_MJ1_20_-30 lab=X}
C {lab_pin.sym} 880 220 0 0 {name=l_MJ1_-20_0 lab=OA}
C {lab_pin.sym} 920 250 0 0 {name=l_MJ1_20_30 lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l_MJ1_20_0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MI2 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l_MI2_20_-30 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l_MI2_-20_0 lab=X}
C {lab_pin.sym} 1120 130 0 0 {name=l_MI2_20_30 lab=Y}
C {lab_pin.sym} 1120 100 0 0 {name=l_MI2_20_0 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=MJ2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l_MJ2_20_-30 lab=Y}
C {lab_pin.sym} 1080 220 0 0 {name=l_MJ2_-20_0 lab=X}
C {lab_pin.sym} 1120 250 0 0 {name=l_MJ2_20_30 lab=VSS}
C {lab_pin.sym} 1120 220 0 0 {name=l_MJ2_20_0 lab=VSS}
