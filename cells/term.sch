v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term: 100 ohm differential termination of one LVDS input pair (architecture, section 2).
INP -- R1 -- CT -- R2 -- INN; CT to the on-chip common-mode capacitor C1; poly bodies to VSS.} -400 -420 0 0 0.3 0.3 {}
T {R1, R2: res_high_po W=5.73 L=2.25, 4 fingers in parallel (m=4): 50 ohm a half at tt, 27 C,
poly heads counted (kit model: 345.8 ohm um / (W + 0.156) of head per finger = 58.8 ohm,
plus 325 ohm/sq x (L + 0.247) / W of body = 141.7 ohm; 200.5 ohm / 4 = 50.1 ohm).
Widest standard width: the head is a smaller share and the 3.5 mA of the host spreads over
4 x 5.73 um of poly. L = 2.25 um is simulated, not assumed: see benches/rl.sp and the datasheet
rows for the value at each corner (res high/low moves it about +-15 %).} -400 -340 0 0 0.2 0.2 {}
T {C1: cap_mim_m3_1 30 x 30 um, MF=5: 9.1 pF (2 fF/um2), 8.0 pF at cap low. The pair's common
mode sees the two halves in parallel, 25 ohm, so |1/(w C1)| <= 25 ohm at 800 MHz (at cap low)
keeps the common-mode termination within 1.5 x 25 ohm across the data band (rl bench prints it); the tap stays free at DC, where the host sets
the 1.2 V common mode. Bottom plate (c1, metal 3) to VSS, top plate (c0) to the tap.} -400 -220 0 0 0.2 0.2 {}
C {ipin.sym} -400 300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 340 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 380 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=5.73
L=2.25
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2
W=5.73
L=2.25
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 0 170 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=CT}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=CT}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=VSS}
