v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp: the published two-OTA preamplifier (two OTAs, swapped inputs), ported to SKY130 1.8 V.
OTA1 (XM1..XM4, tail XT1): INP/INN -> OUTP.  OTA2 (XM5..XM8, tail XT2): INN/INP -> OUTN.
Each OTA: nfet_01v8_lvt pair, pfet_01v8_lvt mirror load, single-ended output.
Port changes from the 0.25 um original: lvt input pair (input CM 1.2 V +-0.2 V at 1.62..1.89 V);
no regulator (supply rejection from being differential); resistive loads RL1/RL2 to a common node VM
set the gain and bandwidth; a small CMFB (RS1/RS2 sense, RB1..RB4, XE1..XE4, XCS, XD) holds the output CM
at 1.125 x NBIAS (about 1.05 V), referenced to ground, not to VDD (design review R8: a bare mirror CM
follows VDD and Vsg and fell to 0.72 V at ss_cold).} -420 -560 0 0 0.25 0.25 {}
T {XM1,XM2,XM5,XM6: W=34 L=0.25 nf=8 (8.5 um2 per device, the area offset asks for): the kit's mismatch model gave
3.0 mV sigma input-referred at W=16 L=0.25 (an AVt near 8 mV.um), 2.2 mV at W=24 L=0.35 and 2.1 mV at this size
(preamp alone, 30 samples, seeds 1-30, tt: design-time runs outside the tree; the offset bench of the sampler is the record).
Same area, shorter and wider than W=24 L=0.35: W/L 136 instead of 69 moves the pair toward weak inversion, so more gm for
the same 250 uA: gain at 800 MHz 2.85 -> 3.59 at ss_hot_rclow (slow hot transistors, low poly), where the resistor load
alone set it below 3; bandwidth 1.75 -> 1.68 GHz at ss_hot (more drain capacitance) (signoff sim preamp, branch crossed2)} 760 180 0 0 0.2 0.2 {}
T {XM3,XM4,XM7,XM8: pfet_01v8_lvt W=20 L=0.35 (Lmin of lvt pfet): Vsg ~0.85 V at ss_cold, 250 uA, keeps D1/D2 >= 0.77 V at 1.62 V;
a wider mirror (W=20 at 100 uA) put its pole near 1.3 GHz; mismatch share small (gm_p/gm_n ~ 0.6)} 760 -20 0 0 0.2 0.2 {}
T {XT1,XT2: nfet_01v8 W=4 L=0.5 mult=5: 500 uA per OTA from NBIAS (contract: 4 um per 100 uA); ~2.0 mW at tt in all.
400 uA with RL = 1.1 kohm left 2.95 at 800 MHz at ff_hot; the bandwidth is set by the load capacitance, not the current} 760 380 0 0 0.2 0.2 {}
T {RL1,RL2: res_high_po W=1 L=2.2 (1.1 kohm): gain = gm x RL, so it moves with the poly (+-12.5 % at the res corners) apart
from the pair's gm; with the W=34 L=0.25 pair >= 3.59 at 800 MHz and >= 1.67 GHz into two real latches at the five corners
and the eight crossings (signoff sim preamp, branch crossed2; was 2.85 at ss_hot_rclow with W=24 L=0.35);
1.5 kohm gave 1.45 GHz at ss_hot once the latch estimate (10 fF a side) was replaced by the latch cell;
VM is a virtual ground for the difference signal} 760 580 0 0 0.2 0.2 {}
T {XD: nfet_01v8 W=3 L=0.5 diode: sinks what XCS injects at VM (~100 uA at tt), keeps VM low-impedance for the CM loop} 760 660 0 0 0.2 0.2 {}
T {RS1,RS2 = 20 kohm each (res_high_po unit W=0.35 L=19.1; res_xhigh_po was tried: its voltage-dependent body stalled the DC sweep), RB1..RB4 = 4 units in series (80 kohm):
VS = CM x 80/(80+10); the same unit in all six, so the ratio holds at every corner} 760 780 0 0 0.2 0.2 {}
T {XE1..XE4: CMFB amplifier, lvt pair W=2 L=0.5 compares VS with NBIAS (0.92..0.97 V over corners: the W=4 L=0.5 diode
at 100 uA sits near its zero-temperature-coefficient point); lvt mirror load; XTE W=2 L=0.5 = 50 uA tail.
XCS: pfet_01v8_lvt W=16 L=0.5 injects the CM current into VM; loop gain ~8; a 90 mV supply step moves the output CM < 40 mV, settled in ~1.5 ns} 760 1000 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=D1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=D1}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M7 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=D2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=D2}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M8 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=D2}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.25 W=34 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=T1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M2 L=0.25 W=34 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=T1}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M5 L=0.25 W=34 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=D2}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=T2}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M6 L=0.25 W=34 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=T2}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT1 L=0.5 W=4 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=T1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=T2}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RL1 W=1 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=VM}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RL2 W=1 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l44 lab=OUTN}
C {lab_pin.sym} 200 630 0 0 {name=l45 lab=VM}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MD L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l47 lab=VM}
C {lab_pin.sym} 380 600 0 0 {name=l48 lab=VM}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RS1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 0 830 0 0 {name=l52 lab=VS}
C {lab_pin.sym} -20 800 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RS2 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 200 830 0 0 {name=l55 lab=VS}
C {lab_pin.sym} 180 800 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RB1 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l57 lab=VS}
C {lab_pin.sym} 400 830 0 0 {name=l58 lab=VB1}
C {lab_pin.sym} 380 800 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RB2 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l60 lab=VB1}
C {lab_pin.sym} 600 830 0 0 {name=l61 lab=VB2}
C {lab_pin.sym} 580 800 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=RB3 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l63 lab=VB2}
C {lab_pin.sym} 800 830 0 0 {name=l64 lab=VB3}
C {lab_pin.sym} 780 800 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=RB4 W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l66 lab=VB3}
C {lab_pin.sym} 1000 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=ME3 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=ED}
C {lab_pin.sym} 20 1030 0 0 {name=l71 lab=ED}
C {lab_pin.sym} 20 1000 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=ME4 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l74 lab=ED}
C {lab_pin.sym} 220 1030 0 0 {name=l75 lab=EO}
C {lab_pin.sym} 220 1000 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MCS L=0.5 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l78 lab=EO}
C {lab_pin.sym} 420 1030 0 0 {name=l79 lab=VM}
C {lab_pin.sym} 420 1000 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=ME1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=ED}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=VS}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=TE}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=ME2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l85 lab=EO}
C {lab_pin.sym} 180 1200 0 0 {name=l86 lab=NBIAS}
C {lab_pin.sym} 220 1230 0 0 {name=l87 lab=TE}
C {lab_pin.sym} 220 1200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MTE L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l89 lab=TE}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 420 1230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l92 lab=VSS}
