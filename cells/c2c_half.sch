v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2c_half: one output side of the current-mode to CMOS converter (c2c). Its input OA is a current-summing node: c2c's input
stages push and pull a differential current of about +-50 uA into it (zero mean). MI1/MJ1 with RF from X back to OA is a
shunt-feedback (transimpedance) inverter: it holds OA near its own trip point and turns the current into a swing on X centred
on that trip point, whatever the input's common mode. MI2/MJ2 has the same p/n ratio and length, so its trip point is the same
and X crosses it at the middle of each edge (self-referenced: no duty error from a threshold offset). Y follows OA.} -420 -520 0 0 0.25 0.25 {}
T {RF res_high_po W=0.35 L=12 (~12.5 kohm): X swings +-50 uA x RF, clipped near the rails at 1.62 V; L=10 (4/2 inverter) left too
little swing at ss_cold_rclow (no edge at VDD - 90 mV, design-time deck); L=20 (2/1 inverter) gave 230-490 ps.
MI1/MJ1 pfet 6 / nfet 3, L=0.15: the feedback inverter; 4/2 (with a 4/2 output inverter) was 40-100 ps slower at ss_cold_rclow
(design-time deck). Held at its trip point, it draws its crossing current all the time: the cost of the self-referenced stage
(the whole c2c ~0.75 mA at tt against the first c2c's ~0.43 mA, design-time deck, 30 fF a side).
MI2/MJ2 pfet 6 / nfet 3, L=0.15: drives div4 or the deserialiser (~30 fF) and the X node of the other side's keeper.} -420 -360 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=OA}
C {opin.sym} -340 120 0 0 {name=p3 lab=Y}
C {opin.sym} -340 160 0 0 {name=p4 lab=X}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MI1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=OA}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=X}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MJ1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l5 lab=X}
C {lab_pin.sym} 80 220 0 0 {name=l6 lab=OA}
C {lab_pin.sym} 120 250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 220 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=RF W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 130 0 0 {name=l9 lab=X}
C {lab_pin.sym} 300 190 0 0 {name=l10 lab=OA}
C {lab_pin.sym} 280 160 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MI2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l13 lab=X}
C {lab_pin.sym} 520 130 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 520 100 0 0 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MJ2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l16 lab=Y}
C {lab_pin.sym} 480 220 0 0 {name=l17 lab=X}
C {lab_pin.sym} 520 250 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 520 220 0 0 {name=l19 lab=VSS}
