v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckbuf: two inverter stages after the clock preamp; INP/INN = the clock preamp's OUTP/OUTN (CM ~1.05 V).
Stage 1: two inverters (MN1/MP1 on INP -> X1, MN2/MP2 on INN -> X2) on a shared NMOS foot MNF. X1 and X2 cross where
INP = INN, at the preamp's own CM. Their CM, XB (R1, R2 average, MC filters), is fed back to the foot through a replica
of a stage-2 inverter (MRA1/MRA2) and a diode-loaded gain stage (MRB1/MRB2): the loop holds the stage-1 output CM at
the stage-2 trip point at every corner and supply, so neither edge of CK is early (design review R1, R2).
The pull-ups' gates (GP1, GP2) are the inputs shifted down ~0.5 V by lvt followers MS1/MS2 (loads RF1/RF2): with the
gates at 1.05 V the pull-ups were starved at 1.62 V (clkrx delay moved 1.2 ps/mV at ss_cold; 0.16 ps/mV now).
Stage 2: inverters X1 -> CK, X2 -> CKB, with a cross-coupled inverter pair (MN5/MP5, MN6/MP6) at half strength:
it makes CK and CKB switch together, so each CK edge takes the mean of a fast and a slow stage-1 edge and
the rise/fall asymmetry of stage 1 cancels in the duty cycle (without it: 15-30 ps duty error at tt).} -420 -560 0 0 0.25 0.25 {}
T {MN1,MN2: nfet_01v8 W=4 L=0.15; MP1,MP2: pfet_01v8_lvt W=3 L=0.35, sized against MNF for equal rise and fall
at tt (W=6 pull-ups gave -40 ps duty error with the shifted gates); MS1,MS2: nfet_01v8_lvt W=1 L=0.15 followers,
RF1,RF2: res_high_po W=0.35 L=9.5 (~10 kohm, ~60 uA each)} 1200 -20 0 0 0.2 0.2 {}
T {MNF: nfet_01v8 W=12 L=0.15 foot, gate FG: sets the pull-down strength; W=6 starved the falling X edges (-30 ps duty error).
With the foot gated by XB itself (no replica) the X CM sat at ~1.0 V, 0.05-0.27 V above the stage-2 trip: -49..+6 ps duty error} 1200 180 0 0 0.2 0.2 {}
T {R1,R2: res_high_po W=0.35 L=47.5 (~50 kohm each) and MC (nfet_01v8 W=4 L=4 as a ~140 fF gate capacitor): XB = mean of X1, X2,
open-loop pole ~50 MHz, so the CM loop (gain ~10) settles without ringing; without it XB carried ~90 mV of clock ripple and
the ss_hot duty error jumped between -77 and +34 ps.
MRA1/MRA2: pfet W=3 / nfet W=1, L=0.15: the stage-2 ratio (9/3), so its trip is stage 2's; MRB2 nfet W=0.5, MRB1 pfet W=2 diode:
gain ~2 with a low-impedance FG node} 1200 380 0 0 0.2 0.2 {}
T {MN3,MN4: W=3, MP3,MP4: W=9 (L=0.15): drive CK/CKB into the strobe line input (~15 fF) and clkdet;
MN5,MN6: W=1.5, MP5,MP6: W=4.5: half of stage 2, enough to pull CK and CKB into step, weak enough to flip} 1200 580 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -180 0 0 {name=p4 lab=CKB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=X1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GP2}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=X2}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=X1}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=SN}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=X2}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=SN}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNF L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=SN}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=FG}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.35 L=47.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=XB}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R2 W=0.35 L=47.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l24 lab=X2}
C {lab_pin.sym} 200 430 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.15 W=9 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=X1}
C {lab_pin.sym} 20 630 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 20 600 0 0 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=CK}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=X1}
C {lab_pin.sym} 20 830 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP4 L=0.15 W=9 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l36 lab=X2}
C {lab_pin.sym} 220 630 0 0 {name=l37 lab=CKB}
C {lab_pin.sym} 220 600 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 180 800 0 0 {name=l40 lab=X2}
C {lab_pin.sym} 220 830 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP5 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=CK}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=CKB}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l47 lab=CKB}
C {lab_pin.sym} 380 800 0 0 {name=l48 lab=CK}
C {lab_pin.sym} 420 830 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP6 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l52 lab=CKB}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l55 lab=CK}
C {lab_pin.sym} 580 800 0 0 {name=l56 lab=CKB}
C {lab_pin.sym} 620 830 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l60 lab=INP}
C {lab_pin.sym} 820 230 0 0 {name=l61 lab=GP1}
C {lab_pin.sym} 820 200 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l64 lab=INN}
C {lab_pin.sym} 1020 230 0 0 {name=l65 lab=GP2}
C {lab_pin.sym} 1020 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RF1 W=0.35 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l67 lab=GP1}
C {lab_pin.sym} 800 430 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RF2 W=0.35 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l70 lab=GP2}
C {lab_pin.sym} 1000 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MC L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=XB}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MRA1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=XB}
C {lab_pin.sym} 1020 630 0 0 {name=l79 lab=YA}
C {lab_pin.sym} 1020 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MRA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l81 lab=YA}
C {lab_pin.sym} 980 800 0 0 {name=l82 lab=XB}
C {lab_pin.sym} 1020 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MRB1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=FG}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=FG}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MRB2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l89 lab=FG}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=YA}
C {lab_pin.sym} 1220 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l92 lab=VSS}
