v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsk_cell: one current-mode delay stage of the deskew line with four switched capacitive units (dsk_unit) on its outputs. OP follows IP.} -400 -560 0 0 0.3 0.3 {}
T {Delay is about 0.69 * RL * C(out): RL and the units' capacitance set it, not VDD. Swing = tail * RL, about 0.45 V below VDD: it steers the next pair fully (Vov about 0.2 V at W=2).} -400 -520 0 0 0.22 0.22 {}
T {RLP/RLN: res_high_po W=0.35 L=4.3, about 5 kohm with heads at tt (kit poly, +-14 % res corner, +0.05 %/K). Small W keeps the load's own capacitance low.} -400 -490 0 0 0.22 0.22 {}
T {M1/M2: nfet_01v8 W=2 L=0.15: the smallest pair that steers the tail fully with a 0.4 V input swing at ss_cold; its gate is also the load of the stage before (and, in the input stage, of the spine).} -400 -460 0 0 0.22 0.22 {}
T {MT: nfet_01v8 L=1 W=5.6 from NDLY (about 90 uA at tt): long L so its current barely moves with the 90 mV droop (its drain follows VDD).} -400 -430 0 0 0.22 0.22 {}
T {XU0..XU3: four switched units, enables E0..E3 (a thermometer segment ties all four to one line).} -400 -400 0 0 0.22 0.22 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OP}
C {opin.sym} -400 -210 0 0 {name=p4 lab=ON}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=E0}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=E1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=E2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=E3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=NDLY}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RLP W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=OP}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RLN W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 300 -170 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=ON}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=IP}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=OP}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MT L=1 W=5.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l15 lab=S}
C {lab_pin.sym} 130 200 0 0 {name=l16 lab=NDLY}
C {lab_pin.sym} 170 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 170 200 0 0 {name=l18 lab=VSS}
C {cells/dsk_unit.sym} 700 -200 0 0 {name=XU0}
C {lab_pin.sym} 620 -220 0 0 {name=l19 lab=OP}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=ON}
C {lab_pin.sym} 620 -180 0 0 {name=l21 lab=E0}
C {lab_pin.sym} 780 -180 0 0 {name=l22 lab=VSS}
C {cells/dsk_unit.sym} 700 -80 0 0 {name=XU1}
C {lab_pin.sym} 620 -100 0 0 {name=l23 lab=OP}
C {lab_pin.sym} 620 -80 0 0 {name=l24 lab=ON}
C {lab_pin.sym} 620 -60 0 0 {name=l25 lab=E1}
C {lab_pin.sym} 780 -60 0 0 {name=l26 lab=VSS}
C {cells/dsk_unit.sym} 700 40 0 0 {name=XU2}
C {lab_pin.sym} 620 20 0 0 {name=l27 lab=OP}
C {lab_pin.sym} 620 40 0 0 {name=l28 lab=ON}
C {lab_pin.sym} 620 60 0 0 {name=l29 lab=E2}
C {lab_pin.sym} 780 60 0 0 {name=l30 lab=VSS}
C {cells/dsk_unit.sym} 700 160 0 0 {name=XU3}
C {lab_pin.sym} 620 140 0 0 {name=l31 lab=OP}
C {lab_pin.sym} 620 160 0 0 {name=l32 lab=ON}
C {lab_pin.sym} 620 180 0 0 {name=l33 lab=E3}
C {lab_pin.sym} 780 180 0 0 {name=l34 lab=VSS}
