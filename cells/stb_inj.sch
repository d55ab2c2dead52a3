v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_inj: one correction pair of the strobe line's duty loop (stb_dcc), hung on a line stage's outputs OP/ON (the stage's 9.5 kohm loads).
VC - VR steers the tail between the two outputs: a differential offset of up to +/- IC x R (~ +/-75 mV at tt) added to that stage,
which moves its rising and falling crossings apart and so corrects the duty. Five of them (stages 1, 4, 7, 10, 13) share the range,
so no one stage carries the whole correction and the stages between keep their edges.} -420 -300 0 0 0.25 0.25 {}
T {MC1, MC2: nfet_01v8 W=1 L=4: long, so that their Vov (~0.25 V) spreads the steering over ~ +/-0.3 V of VC - VR
(a lower gain after the integrator: the loop stays slow and stable), and their drains add < 1 fF to the stage's nodes.
Their offset is inside the loop and does not matter. MTC: nfet_01v8 W=1 L=2 on NDLY, ~8 uA: the range; it also lowers the
stage's output common mode by IC/2 x R (~38 mV), a fixed shift that does not move with VDD.} -420 -180 0 0 0.2 0.2 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=OP}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ON}
C {ipin.sym} -400 120 0 0 {name=p3 lab=VC}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VR}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MC1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 0 {name=l1 lab=OP}
C {lab_pin.sym} 80 80 0 0 {name=l2 lab=VC}
C {lab_pin.sym} 120 110 0 0 {name=l3 lab=TC}
C {lab_pin.sym} 120 80 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MC2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 0 {name=l5 lab=ON}
C {lab_pin.sym} 280 80 0 0 {name=l6 lab=VR}
C {lab_pin.sym} 320 110 0 0 {name=l7 lab=TC}
C {lab_pin.sym} 320 80 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MTC L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=TC}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=NDLY}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VSS}
