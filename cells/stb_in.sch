v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_in: input stage of the strobe line, driven directly by the clock preamp outputs OP/ON (CM 0.95-1.15 V, 0.3-0.6 V a side),
with the same load and tail as stb_cml, so its output levels are those of the line (VDD-referenced).} -420 -300 0 0 0.25 0.25 {}
T {M1,M2: nfet_01v8_lvt W=1 L=0.15: at 0.95 V input CM (ss_cold, 1.62 V) Vgs ~0.55 V leaves the tail ~0.4 V of drain,
where a plain nfet_01v8 pair would leave ~0.25 V and push MT towards triode.} -420 -200 0 0 0.2 0.2 {}
T {RL1,RL2, MT: as stb_cml (res_high_po W=0.35 L=9, nfet_01v8 W=3 L=1 on NDLY, ~45 uA).} -420 -130 0 0 0.2 0.2 {}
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
