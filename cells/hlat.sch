v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hlat: one bit of the deserialiser's holding register, the unit cell instanced eight times in deser. A static latch,
transparent while G is high (GB low): the clocked inverter XI (clinv) writes S = !D, the inverter MN2/MP2 gives Q = !S = D,
and the clocked inverter XF (clinv, on while G is low) feeds Q back onto S, so Q holds its rail for any number of words.
D is a dynamic node of the shift registers (a clinv output, floating in one clock phase): XI loads it with a gate only, so the
latch never shares its charge with it and may stay open into the phase where that node floats. Two earlier forms failed
(design-time): a transmission gate with a ratioed keeper (0.42/1 um) held a tapped node at 1.3 V and S at 0.8 V at tt;
a transmission gate with this clocked keeper left a tapped slave node and S at 0.77 V at ss_hot when the gate stayed open
past the slave's phase.} -600 -900 0 0 0.3 0.3 {}
T {Sizing: XI and XF are the unit clinv (0.5/1.0 um stacks); output MN2 0.64 / MP2 1.26 um (Q drives the logic's flop
input and its wire, ~15 fF). XI moves S (~3 fF: the output inverter's gates and two clinv drains) in ~0.1 ns at tt.} -600 -780 0 0 0.2 0.2 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=G}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=GB}
C {opin.sym} -600 -480 0 0 {name=p4 lab=Q}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {input: clinv XI, on while G is high: S = !D} -20 -660 0 0 0.2 0.2 {}
C {cells/clinv.sym} 60 -450 0 0 {name=XI}
C {lab_pin.sym} 0 -490 0 0 {name=l1 lab=D}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=G}
C {lab_pin.sym} 0 -450 0 0 {name=l3 lab=GB}
C {lab_pin.sym} 120 -490 0 0 {name=l4 lab=S}
C {lab_pin.sym} 120 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 120 -410 0 0 {name=l6 lab=VSS}
T {output inverter S -> Q} 230 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -500 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -530 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -500 0 0 {name=l10 lab=S}
C {lab_pin.sym} 270 -470 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 270 -500 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -350 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -380 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 230 -350 0 0 {name=l14 lab=S}
C {lab_pin.sym} 270 -320 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 270 -350 0 0 {name=l16 lab=VSS}
T {clocked keeper Q -> S (clinv, on while G is low)} 480 -660 0 0 0.2 0.2 {}
C {cells/clinv.sym} 560 -450 0 0 {name=XF}
C {lab_pin.sym} 500 -490 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 500 -470 0 0 {name=l18 lab=GB}
C {lab_pin.sym} 500 -450 0 0 {name=l19 lab=G}
C {lab_pin.sym} 620 -490 0 0 {name=l20 lab=S}
C {lab_pin.sym} 620 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -410 0 0 {name=l22 lab=VSS}
