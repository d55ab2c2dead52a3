v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IREF = 100 uA sunk by the bench from IREF. MPR is a pfet diode from VDD into IREF; MPN and MPD mirror it 1:1 (L=1 for output resistance, so the mirrored currents move little across the 90 mV droop).} -400 -200 0 0 0.25 0.25 {}
T {NBIAS: gate of MNB, an nfet_01v8 W=4 L=0.5 diode carrying 100 uA (the contract); tails mirror it with W=4 um per 100 uA.} -400 -260 0 0 0.25 0.25 {}
T {NDLY (definition): gate of MND, an nfet_01v8 W=4 L=0.5 nf=1 diode carrying 100 uA mirrored 1:1 from IREF, i.e. the same definition as NBIAS. Delay cells mirror it with nfet_01v8 L=0.5, W=4 um per 100 uA of pull-down current. Until this cell is instantiated, tie NDLY like NBIAS.} -400 -320 0 0 0.25 0.25 {}
T {MPR/MPN/MPD pfet_01v8 W=40 L=1 nf=8: Vsg about 1.27 V at 100 uA at tt (W=8 needed 1.61 V and left the mirror outputs at the edge of saturation), so the outputs stay saturated above the 0.9-1.0 V nfet diodes down to VDD = 1.62 V.} -400 -380 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 40 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -400 80 0 0 {name=p3 lab=NDLY}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPR L=1 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=MPN L=1 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 840 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 880 30 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MNB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 1140 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MPD L=1 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1360 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 1400 30 0 0 {name=l15 lab=NDLY}
C {lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MND L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=NDLY}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=NDLY}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=VSS}
