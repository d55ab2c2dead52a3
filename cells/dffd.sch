v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffd: dynamic master-slave D flip-flop of two clocked inverters (C2MOS), the unit cell of the deserialiser's shift registers
and of its LD retiming flop. Captures D on the rising edge of CK (CKB its complement, supplied by the user: swap CK and CKB
for a falling-edge flop). Master XM (on while CK is low) drives M = !D; slave XS (on while CK is high) drives Q = !M.
M is a port: the even register's holding latches read it (deser). Both nodes are dynamic: the lane clock refreshes them every
0.625 ns; the flop holds nothing with the clock stopped (clkdet then holds the logic in reset, and the next word heals).
C2MOS needs no non-overlapping clocks: while CK and CKB overlap near an edge, the master's and the slave's stacks are never
both conducting in the sense that would pass D through (one of each pair's pull-up or pull-down is off), for edges faster
than about a stack's delay; the lane's c2c gives 50-95 ps 20-80 % edges into this load (digital bench, design-time: tt, ss_cold, ff_hot).} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=CK}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=CKB}
C {opin.sym} -600 -380 0 0 {name=p4 lab=M}
C {opin.sym} -600 -340 0 0 {name=p5 lab=Q}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VSS}
T {master: on while CK is low} -60 -560 0 0 0.2 0.2 {}
C {cells/clinv.sym} 0 -450 0 0 {name=XM}
C {lab_pin.sym} -60 -490 0 0 {name=l1 lab=D}
C {lab_pin.sym} -60 -470 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} -60 -450 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 60 -490 0 0 {name=l4 lab=M}
C {lab_pin.sym} 60 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 60 -410 0 0 {name=l6 lab=VSS}
T {slave: on while CK is high} 190 -560 0 0 0.2 0.2 {}
C {cells/clinv.sym} 250 -450 0 0 {name=XS}
C {lab_pin.sym} 190 -490 0 0 {name=l7 lab=M}
C {lab_pin.sym} 190 -470 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 190 -450 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 310 -490 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 310 -430 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 310 -410 0 0 {name=l12 lab=VSS}
