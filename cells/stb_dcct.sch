v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_dcct: one switched tail unit of the duty loop's integrating pair (stb_dcc, pair B). Seven of them, one a thermometer segment
of the strobe code: EN is that segment's TkB, high (VDD) while its eight units are off. So the integrator's current, and with it its
gain and slew, is largest at code 0 and falls as segments turn on: the line's duty moves ~6x less per mV of correction at code 0 than
at code 63 (0.22 against 1.39 ps/mV at tt), and a fixed integrator could not settle in tens of ns at code 0 and stay stable at 63.
Equal units of B's fixed tail made codes 24-40 twice as fast as 63 (they rang), so a unit is half of it: 4 uA at code 63,
18 uA at code 0.} -420 -300 0 0 0.2 0.2 {}
T {MI: nfet_01v8 W=1 L=8 on NDLY, 2.0 uA at tt, half of pair B's fixed tail (MTB W=1 L=4): code 0 carries 4.5 times code 63's current.
MS: nfet_01v8 W=1 L=0.15 switch between the source and T: on at VDD on its gate, ~10 kohm, no part of the current's accuracy;
off, MI's drain falls to VSS and no current flows. A segment switches in the 2-4 ns of stb_dec's slew-limited enables.} -420 -170 0 0 0.2 0.2 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=T}
C {ipin.sym} -400 80 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p3 lab=NDLY}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 0 {name=l1 lab=T}
C {lab_pin.sym} 80 80 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 110 0 0 {name=l3 lab=X}
C {lab_pin.sym} 120 80 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MI L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l5 lab=X}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=NDLY}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l8 lab=VSS}
