v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_drv: the spine driver. OUTP/OUTN are CKS/CKSB, run past the eight lanes: ~160 fF of wire a side, eight deskew input
stages and the c2c at the spine head (~190-200 fF a side in all). Interface: resistor loads to VDD, levels VDD and VDD - I x R,
20-80 % edges <= 80 ps into that load, i.e. R x C <= 58 ps. Not met: ~100 ps at tt, ~120 ps at ss_hot (pending spine-edge).} -420 -300 0 0 0.25 0.25 {}
T {RL1,RL2: res_high_po W=10 L=6.9 (~266 ohm with heads; W=5 L=2.8 gave the same 265 ohm, but its heads (67 ohm, 6.3 %/sqrt(W) mismatch) left the spine's low levels ~1 % apart, which the duty loop (stb_dcc, mean sensing) reads as ~3 ps of duty; W=10 halves the heads' share and their mismatch); MT: 15 x (nfet_01v8 W=4 L=0.5) on NDLY, i.e. 15 copies of the NDLY
diode itself (~1.5 mA), so the current is IREF's at every corner and the swing spreads with the resistor only: 0.30 V (ff_hot)
to 0.43 V (ss_hot). With 33 x (W=3 L=1) the mirror's ratio moved with corner and temperature: 0.29 V at ff_hot, 0.47 V at
ss_cold, outside interface 2's 0.30-0.45 V (design-time runs). ~2.7 mW at tt. The load is ~235 fF a side with the stand-in input stages and the head c2c:
80 ps would need ~150 ohm and ~2.5 mA; drivers of 190-225 ohm and a faster pre-driver gave 88-97 ps at tt (design-time runs).} -420 -200 0 0 0.2 0.2 {}
T {M1,M2: nfet_01v8_lvt W=12 L=0.15 nf=4 (3 um fingers): the pre-driver's ~0.43 V switches ~0.75 mA a side; W=16 gave no faster edge.} -420 -120 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -340 120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -340 160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 80 0 0 {name=RL1 W=10 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 50 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 110 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 100 80 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 80 0 0 {name=RL2 W=10 L=6.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 50 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 110 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 300 80 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 220 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 80 220 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 120 250 0 0 {name=l9 lab=T}
C {lab_pin.sym} 120 220 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 220 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 280 220 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 320 250 0 0 {name=l13 lab=T}
C {lab_pin.sym} 320 220 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MT L=0.5 W=4 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l15 lab=T}
C {lab_pin.sym} 180 340 0 0 {name=l16 lab=NDLY}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l18 lab=VSS}
