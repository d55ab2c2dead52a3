v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: the data sampler of one lane. Xpre, the two-OTA preamplifier (cells/preamp.sch), INP/INN -> VP/VN
(exposed for the eye probe); Xlate samples VP-VN on CKL rising (CK=CKL, CKB=CKLB), QP -> QE; Xlato on CKL falling
(CK=CKLB, CKB=CKL), QP -> QO. Each latch holds its decision until its next one (set-reset stage, design review L3),
so QE is valid from CKL rising + clk-q to the next CKL rising and QO likewise from CKL falling.
CKL/CKLB come from the deskew line referenced to VSS (0-0.10 V low, 0.85-1.05 V high); each drives one latch's CK and
the other's CKB, so both clock nets carry the same load. QN of each latch (QEN, QON) drives only its output inverter's
twin, kept for the symmetry of the load, and is left unconnected here.
Drawn in Magic by layout/sampler.tcl (make layout): the wires VP/VN and the clock pair to the two latches are the
extracted layout's, so this schematic carries no wire loads.} -400 -560 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CKL}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=CKLB}
C {opin.sym} -400 -180 0 0 {name=p5 lab=QE}
C {opin.sym} -400 -150 0 0 {name=p6 lab=QO}
C {opin.sym} -400 -120 0 0 {name=p7 lab=VP}
C {opin.sym} -400 -90 0 0 {name=p8 lab=VN}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=NBIAS}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {cells/preamp.sym} 0 0 0 0 {name=Xpre}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -80 40 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 80 -40 0 1 {name=l6 lab=VP}
C {lab_pin.sym} 80 -20 0 1 {name=l7 lab=VN}
C {cells/latch.sym} 400 -200 0 0 {name=Xlate}
C {lab_pin.sym} 320 -260 0 0 {name=l8 lab=VP}
C {lab_pin.sym} 320 -240 0 0 {name=l9 lab=VN}
C {lab_pin.sym} 320 -220 0 0 {name=l10 lab=CKL}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=CKLB}
C {lab_pin.sym} 320 -180 0 0 {name=l12 lab=NBIAS}
C {lab_pin.sym} 320 -160 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 320 -140 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 480 -260 0 1 {name=l15 lab=QE}
C {lab_pin.sym} 480 -240 0 1 {name=l16 lab=QEN}
C {cells/latch.sym} 400 200 0 0 {name=Xlato}
C {lab_pin.sym} 320 140 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 320 160 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 320 180 0 0 {name=l19 lab=CKLB}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=CKL}
C {lab_pin.sym} 320 220 0 0 {name=l21 lab=NBIAS}
C {lab_pin.sym} 320 240 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 260 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 480 140 0 1 {name=l24 lab=QO}
C {lab_pin.sym} 480 160 0 1 {name=l25 lab=QON}
