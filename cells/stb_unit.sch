v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_unit: one switched capacitive unit of the strobe line (one LSB of delay), on both outputs A/B of a stage.
CA, CB: nfet_01v8_lvt gate capacitors, gate on the stage output, source and drain on ENB, body VSS.
ENB low (0 V): the channel is inverted (Vgs = 1.2-1.9 V), C = Cox W L ~ 4.6 fF a side: unit on.
ENB high (VDD): gate and channel terminals are both referred to VDD, no channel forms: overlap and depletion only (~1.2 fF): unit off.
A and B carry opposite charges at each clock edge, so ENB (shared by the pair) carries almost no signal current.
ENB moves slowly (~2 ns, current-limited in stb_dec): filling or emptying the channels pulls their charge through the stage's loads.} -420 -460 0 0 0.25 0.25 {}
T {Attempts (the current-mode line, design-time runs at tt and ss_hot):
1. pfet series switch (W=0.42, gate at 0 V) + gate capacitor to VSS: its on-resistance follows VDD (Vsg = the output level) and is
   comparable to the 9.5 kohm load: -5 ps per unit over a 90 mV droop (~ -3.5 ps/mV at full code). Dropped.
2. as drawn, with ENB from plain CMOS gates: a thermometer carry filled 8 channels and emptied 7 in ~0.1 ns; the stage outputs' common
   mode jumped to 2.07 V (tt), the next edges moved by up to 110 ps and one spine edge was lost at ss_hot (code 39 -> 40).
   Fixed by slew-limiting ENB in stb_dec (the unit itself unchanged).
3. floating-channel unit (gates on A and B, channels joined by an nfet switch, no channel charge moved at a code change): no kick and
   0.06 ps/mV at code 0 (ss_hot), but the floating channel clamps on its junction and the off unit weighed ~0.35 Cox:
   code 0 rose from 712 to 1095 ps (tt) and the per-unit step fell ~12 %, losing the fast-corner range. Dropped.
Supply: off units deplete the substrate under the gate by the output level, which droops with VDD: +1.9 % of their delay over
90 mV; on units move < 0.1 %. That is most of the line's ps/mV at code 0.} -420 -320 0 0 0.2 0.2 {}
T {W=0.55 L=1: long and narrow, so overlap (off) is small against Cox W L (on): ~23 ps a unit at tt in the line;
lvt: lower channel doping, a smaller and less voltage-dependent depletion capacitance when off than nfet_01v8.} -420 -90 0 0 0.2 0.2 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=A}
C {iopin.sym} -400 80 0 0 {name=p2 lab=B}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=CA L=1 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=CB L=1 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=B}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=VSS}
