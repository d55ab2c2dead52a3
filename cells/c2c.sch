v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c: current-mode to full-swing CMOS clock (interface 4), outside the sampling path: one at the spine head for div4,
one per lane (fed from CKL/CKLB) for the deserialiser. Ports CKI CKIB CK CKB NDLY VDD VSS: NDLY is a bias pin (the delay cells'
bias, 100 uA diode W=4 L=0.5), for the two input stages' tails; MNB/MPB make the pfet tails' gate PB from it (~25 uA).
Input: either kind of current-mode level, CM 0.45 V to VDD - 0.15 V, >= 0.3 V a side: the spine's (VDD-referenced) or the
deskew's (VSS-referenced). XA and XB are the same half (c2c_half) with the inputs swapped: CK follows CKI - CKIB, CKB its complement.} -420 -400 0 0 0.25 0.25 {}
T {MK1..MK4: two weak cross-coupled inverters (pfet 0.84 / nfet 0.42, L=0.15) between the halves' inner nodes XA and XB:
they pull the two halves' edges together, so CK and CKB cross near mid-rail whatever the input CM.} -420 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=CKI}
C {ipin.sym} -400 80 0 0 {name=p2 lab=CKIB}
C {opin.sym} -340 120 0 0 {name=p3 lab=CK}
C {opin.sym} -340 160 0 0 {name=p4 lab=CKB}
C {ipin.sym} -400 200 0 0 {name=p7 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p6 lab=VSS}
C {cells/c2c_half.sym} 100 0 0 0 {name=XA}
C {lab_pin.sym} 20 -40 0 0 {name=l1 lab=CKI}
C {lab_pin.sym} 20 -20 0 0 {name=l2 lab=CKIB}
C {lab_pin.sym} 180 -40 0 1 {name=l3 lab=CK}
C {lab_pin.sym} 180 -20 0 1 {name=l4 lab=XA}
C {lab_pin.sym} 20 0 0 0 {name=l5a lab=NDLY}
C {lab_pin.sym} 20 10 0 0 {name=l5b lab=PB}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l6 lab=VSS}
C {cells/c2c_half.sym} 100 200 0 0 {name=XB}
C {lab_pin.sym} 20 160 0 0 {name=l7 lab=CKIB}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=CKI}
C {lab_pin.sym} 180 160 0 1 {name=l9 lab=CKB}
C {lab_pin.sym} 180 180 0 1 {name=l10 lab=XB}
C {lab_pin.sym} 20 200 0 0 {name=l11a lab=NDLY}
C {lab_pin.sym} 20 210 0 0 {name=l11b lab=PB}
C {lab_pin.sym} 20 220 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=XA}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=XA}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MK3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=XA}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MK4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=XA}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=VSS}
T {PB leg: MNB (NDLY mirror, W=2 L=1, ~25 uA) into MPB (pfet diode W=8 L=1)} 800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=NDLY}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=VSS}
