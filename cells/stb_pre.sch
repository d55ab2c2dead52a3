v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_pre: pre-driver of the spine driver: takes the last line stage (9.5 kohm, ~45 uA) and drives the wide pair of stb_drv,
whose gates (~35 fF a side with Miller) would give the line stage a ~330 ps time constant.} -420 -300 0 0 0.25 0.25 {}
T {RL1,RL2: res_high_po W=1 L=2.6 (~1.2 kohm with heads); MT: 4 x (nfet_01v8 W=3.6 L=0.5) on NDLY (the diode's length: ~360 uA at every corner): swing ~0.43 V,
tau ~40 ps into stb_drv.} -420 -200 0 0 0.2 0.2 {}
T {M1,M2: nfet_01v8_lvt W=4 L=0.15 nf=1 (nf=2, 2 um fingers, hits a model bin whose Pclm is negative at ff_hot: ngspice stops): switch the 360 uA fully with the line's ~0.45 V swing; small, so the last line stage stays quick.} -420 -120 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {opin.sym} -340 120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -340 160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 80 0 0 {name=RL1 W=1 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 50 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 110 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 100 80 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 80 0 0 {name=RL2 W=1 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 50 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 110 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 300 80 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 220 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 80 220 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 120 250 0 0 {name=l9 lab=T}
C {lab_pin.sym} 120 220 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 220 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 280 220 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 320 250 0 0 {name=l13 lab=T}
C {lab_pin.sym} 320 220 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MT L=0.5 W=3.6 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l15 lab=T}
C {lab_pin.sym} 180 340 0 0 {name=l16 lab=NDLY}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l18 lab=VSS}
