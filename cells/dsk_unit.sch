v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsk_unit: one switched capacitive unit of the deskew line, both sides of the pair.} -400 -380 0 0 0.3 0.3 {}
T {MCP/MCN: nfet_01v8 gate capacitors on the cell outputs P/N (gate on the output, near VDD, so the channel is strongly inverted and the capacitance is Cox*W*L, flat against the 90 mV droop). W=1 L=0.5: about 4.5 fF, one LSB of about 13 ps on a 5 kohm load at tt.} -400 -340 0 0 0.22 0.22 {}
T {MSP/MSN: nfet_01v8 switches from the capacitor plates XP/XN to VSS, gate EN (static CMOS level, on at VDD). At VSS they see the whole VDD as gate drive (a pfet at the output would see only 0.2 V of headroom or its Ron would follow VDD by 10 %). W=1 L=0.15: Ron about 0.4 kohm, a tenth of the load. Off, the plate floats and the capacitor hangs in series with the small plate junction.} -400 -290 0 0 0.22 0.22 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=P}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=N}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -90 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCP L=0.5 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=XP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=XP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCN L=0.5 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=XN}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=N}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=XN}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=XN}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=VSS}
