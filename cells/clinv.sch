v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clinv: clocked (C2MOS) inverter, the unit cell of the deserialiser's dynamic flops and of its even tap latch.
Y = !A while EN is high and ENB low; with EN low and ENB high Y floats and keeps its charge (a dynamic node, refreshed every
half period of the 800 MHz lane clock; at ff_hot its off stacks leak far less than a millivolt in 0.625 ns).
Data devices at the rails, clock devices at the output: a clock edge then moves no charge from the stack's middle node onto Y.} -600 -900 0 0 0.3 0.3 {}
T {Sizing: n 0.5 um, p 1.0 um, both stacks of two at minimum length, p twice n for about equal rise and fall (hole mobility about half).
A stack of two at these widths drives the next clocked inverter's gates (~2 fF) and its own drains well within the latch contract: the capture
flops made no word error at any corner or supply level (digital bench), and as the hold latch's input it flips S within its phase.} -600 -780 0 0 0.2 0.2 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=A}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ENB}
C {opin.sym} -600 -480 0 0 {name=p4 lab=Y}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {pull-up: data MP1 at VDD, clock MP2 at Y} -20 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=yp}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l5 lab=yp}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -320 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 20 -350 0 0 {name=l8 lab=VDD}
T {pull-down: clock MN1 at Y, data MN2 at VSS} -20 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=yn}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=yn}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
