v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the slice's reference. IREF = 100 uA sunk by the bench from the IREF pin.
MPR is a pfet diode from VDD into IREF; MPN and MPD mirror it 1:1 into the two nfet diodes,
MNB (NBIAS: preamp and latch tails) and MND (NDLY: the delay cells' tails).} -400 -400 0 0 0.25 0.25 {}
T {MPR, MPN, MPD: pfet_01v8 W=40 L=1 nf=8. L=1 for output resistance, so the mirrored
currents move little across the 90 mV droop; W=40 puts Vsg near 1.27 V at 100 uA at tt
(W=8 needed 1.61 V and left the mirror outputs at the edge of saturation), so the outputs
stay saturated above the 0.9-1.0 V nfet diodes down to VDD = 1.62 V.} -400 -300 0 0 0.2 0.2 {}
T {MNB, MND: nfet_01v8 W=4 L=0.5 diodes at 100 uA each. The contract: a tail
mirrors NBIAS (or NDLY) with nfet_01v8 L=0.5 and W=4 um per 100 uA, or scales both.} -400 -180 0 0 0.2 0.2 {}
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
