v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_cml: one stage of the strobe line, a differential current-mode buffer (non-inverting: OUTP follows INP).
Delay = R x C of its output nodes (R = RL1/RL2, C = own drains + the next stage's gates + the switched units hung on
OUTP/OUTN in strobe_dly); swing = tail current x R, referenced to VDD (VDD down to VDD - ~0.45 V).
Neither depends on VDD to first order: that is why the clock path is current mode (design review R1, L1).} -420 -380 0 0 0.25 0.25 {}
T {RL1,RL2: res_high_po W=0.35 L=9 (~9.5 kohm with its heads): sets tau ~15 ps unloaded, ~60 ps with four units on.
res_high_po, not res_xhigh_po: xhigh_po's body moves -0.25 %/K (ss_cold vs ff_hot spread of RC near 2x) and its
voltage-dependent body let the operating point settle on a false solution at ff_hot in a design-time run;
high_po's +0.05 %/K and the MOS unit capacitors (tox: -3.5 % at ss, where R is +14 %) keep the slow/fast RC spread near 1.3.} -420 -260 0 0 0.2 0.2 {}
T {M1,M2: nfet_01v8_lvt W=1 L=0.15: small (their drains and the next stage's gates are the fixed part of C, i.e. the code-0 delay);
~0.4 V of input swing switches the ~45 uA tail fully at every corner. lvt, not nfet_01v8: a smaller depletion capacitance under
drain and gate, whose change with the drooping output level is most of a bare stage's ps/mV (design-time runs at ss_hot:
lvt stages and units took the code-0 sensitivity from 0.17 to 0.13 ps/mV).} -420 -160 0 0 0.2 0.2 {}
T {MT: nfet_01v8 W=3 L=1 on NDLY (NDLY = W=4 L=0.5 diode at 100 uA): ~45 uA at tt, 0.43-0.52 V swing over corners.
L=1 so that the tail current barely moves when VDD droops (its drain follows the input CM, i.e. VDD): -0.7 % over 90 mV.} -420 -90 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -340 120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -340 160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 80 0 0 {name=RL1 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 50 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 110 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 100 80 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 80 0 0 {name=RL2 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 50 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 110 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 300 80 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 220 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 80 220 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 120 250 0 0 {name=l9 lab=T}
C {lab_pin.sym} 120 220 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 220 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 280 220 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 320 250 0 0 {name=l13 lab=T}
C {lab_pin.sym} 320 220 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MT L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l15 lab=T}
C {lab_pin.sym} 180 340 0 0 {name=l16 lab=NDLY}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l18 lab=VSS}
