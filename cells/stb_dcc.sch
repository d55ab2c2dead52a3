v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_dcc: the strobe line's duty loop (design review L4, D1). It senses the spine head SP/SN (CKO/CKOB), averages each side,
amplifies the difference of the two means (A) and integrates it (B into CI, with RZ for a zero) into VC; VR is its reference.
VC - VR steers stb_inj correction pairs on line stages 1, 4, 7, 10, 13 until the spine head's mean differential, i.e. its duty
(high time less half the period), is zero. Why a loop: the line's 17 stages (lvt pairs W=1 L=0.15, sigma ~20 mV a pair) turn their
offsets into duty at slow edges, up to +524 ps at code 63 (design-time seeds); stages sized for it would need ~400x the pair area.
Supply (design review D1): VC and VR answer a supply step alike. VR is a stiff pfet diode to VDD, and the integrator's capacitor CI is a
MIM capacitor to VDD (it sat on VSS: a 90 mV step moved VR at once and VC not at all: VC - VR -36..+62 mV, duty -87..+51 ps, design review D1).
Every node of the loop is now referred to VDD (the A loads, B's mirror, CI, VR), so a step moves VC and VR together and the
correction pairs, which see only VC - VR, keep their split.} -420 -900 0 0 0.22 0.22 {}
T {State (for a bench's start; nets as seen from a bench that instances strobe_dly as xstb): xstb.vc (VC is a port of this cell, so
its net is strobe_dly's), xstb.xdcc.vz (CI), and the sense means xstb.xdcc.fp, xstb.xdcc.fn. A line without mismatch balances at
VC = VZ = VR within ~15 mV: run an operating point of the bench (clock static), read v(xstb.vr) and the spine head's common mode
(v(CKO) + v(CKOB)) / 2, then set .ic v(xstb.vc) = v(xstb.xdcc.vz) = VR and .ic v(xstb.xdcc.fp) = v(xstb.xdcc.fn) = that mean
(.ic {param} lines, alterparam, reset: ngspice holds an .ic net at its value in the operating point and lets it go at t = 0), and
let the loop run ~60 ns before a figure is read: the clock's start from a static line still kicks it (up to ~90 ps at code 63; the
line's output is static for its delay). For a mismatch sample, a free first pass of the same deck read at its end gives the four
values. benches/strobe.sp and benches/spinedc.sp do this.} -420 -680 0 0 0.2 0.2 {}
T {Loop (tt): the line's duty moves -0.22 ps/mV of VC - VR at code 0, -0.40 at 16, -0.68 at 32, -1.39 at 63 (design-time runs with VC
held): six times between the codes. So pair B's tail is scheduled by the thermometer segments (stb_dcct units, one a segment, on
while its segment is off): 4 uA at code 63, 18 uA at code 0, and the loop's gain moves ~1.5x over the codes, not 6x (seven equal
4 uA units, eight times at code 0, made codes 24-40 twice as fast as 63 and they rang: -62 then +88 ps at code 40).
Sense pole RF x (A's gates ~0.75 pF) ~7 ns, cancelled by the zero RZ x CI; A's output pole ~1.4 ns; B's mirror ~1-2 ns.
Settling from the clock's start (loop at .ic on the nominal balance, the line static for its delay: -90 ps at code 63), to within
3 ps: 26 ns at code 0, 42 at 24, 40 at 40, 47 at 63 (design-time runs at tt); the linear range is ~140 ps / A's gain of duty.
The kick is B slewing while the sense filter still holds the static start. A 3.4 ns sense pole with a 6 uA fixed tail cleared it
sooner at ff_hot (47.7 against 65.2 ns at code 63) but took 84 ns at ss_hot and let the droop's steps push the loop (spine duty
at tt, code 63: 5.1 against 2.2 ps): see the design failures.
Loop error (sigma, at A's input; 1 mV of mean ~1.9 ps of spine duty): A pair 0.42 mV, B pair 1.2 mV / 2 = 0.6, B mirror ~0.6 mV.} -420 -500 0 0 0.2 0.2 {}
T {RFP, RFN: res_high_po W=0.35 L=9 (~9.5 kohm) into M1/M2's gates: a ~7 ns low-pass, so A sees the mean and a ripple of ~+/-9 mV,
not the 0.4 V square wave (a pair driven that hard would rectify its own offset into the mean); no DC current, so no mismatch term;
9.5 kohm against the spine's 266 ohm loads does not load the spine.
M1, M2 (A): nfet_01v8 W=16 L=8: 3.36 mV um / sqrt(128 um2) = 0.30 mV a device, 0.42 mV a pair. MTA: nfet_01v8 W=1.6 L=0.5 on NDLY
(the bias diode W=4 L=0.5 at 100 uA): 36 uA at tt. RA1, RA2: res_high_po W=0.35 L=17 (~18 kohm): 0.32 V drop at tt, gain ~2
(moderate inversion). Gain 2, not 5 or 10: the loop's linear range is ~140 ps / A's gain of duty before B slews; beyond it the loop
slews through the sense filter's lag and overshoots (gain 5: -90 ps kick, +57 ps overshoot at code 63, design-time run). W=16 L=8,
not W=32 L=4: the same area and gate, a lower gm/I for about the same drop at twice the current (A's output pole ~1.4 ns).} -420 -400 0 0 0.2 0.2 {}
T {MB1, MB2 (B): nfet_01v8 W=16 L=1 (~50 fF on A's 18 kohm outputs); weak to moderate inversion over 4-18 uA.
MTB: nfet_01v8 W=1 L=4 on NDLY, 4.0 uA at tt, B's fixed tail; XS1..XS7 (stb_dcct, W=1 L=8) add 2.0 uA each for each segment off.
MB3, MB4: pfet_01v8_lvt W=4 L=1 mirror (pfet_01v8 needs ~1.2 V of Vsg at a few uA: no headroom); its pole gm/C ~1-2 ns.
MRP, MRN: pfet_01v8_lvt W=32 L=1 diode at 13 uA at tt (MRN nfet_01v8 W=0.6 L=0.5 on NDLY): VR = VDD - 0.57 V at tt, mid-window of VC
(VC can move from about VDD - 0.85 V to VDD - 0.15 V). 13 uA, not 1.6: VR must follow a supply step as VC does; a W=8 L=4 diode at
1.6 uA (~33 kohm, with the five MC2 gates) lagged 15 mV and took ~12 ns to follow (design-time run at tt, code 63): ~20 mV of VC - VR.
CI: cap_mim_m3_1 27.5 x 27.5 um (~1.55 pF) from VZ to VDD; RZ: res_high_po W=0.35 L=4.2 (~4.5 kohm): RZ x CI ~7 ns, the sense pole.
Slew: B's tail / CI, ~2.6 mV/ns at code 63 (~3.6 ps/ns), ~12 mV/ns at code 0 (~2.6 ps/ns).} -420 -250 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=SP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=SN}
C {opin.sym} -340 120 0 0 {name=p3 lab=VC}
C {opin.sym} -340 160 0 0 {name=p4 lab=VR}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {ipin.sym} -400 240 0 0 {name=p6 lab=T1B}
C {ipin.sym} -400 280 0 0 {name=p7 lab=T2B}
C {ipin.sym} -400 320 0 0 {name=p8 lab=T3B}
C {ipin.sym} -400 360 0 0 {name=p9 lab=T4B}
C {ipin.sym} -400 400 0 0 {name=p10 lab=T5B}
C {ipin.sym} -400 440 0 0 {name=p11 lab=T6B}
C {ipin.sym} -400 480 0 0 {name=p12 lab=T7B}
C {iopin.sym} -400 520 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 560 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RFP W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 0 {name=l_RFP_a lab=SP}
C {lab_pin.sym} 0 110 0 0 {name=l_RFP_b lab=FP}
C {lab_pin.sym} -20 80 0 0 {name=l_RFP_w lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 80 0 0 {name=RFN W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 50 0 0 {name=l_RFN_a lab=SN}
C {lab_pin.sym} 100 110 0 0 {name=l_RFN_b lab=FN}
C {lab_pin.sym} 80 80 0 0 {name=l_RFN_w lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 80 0 0 {name=RA1 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 50 0 0 {name=l_RA1_a lab=VDD}
C {lab_pin.sym} 240 110 0 0 {name=l_RA1_b lab=AN}
C {lab_pin.sym} 220 80 0 0 {name=l_RA1_w lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 80 0 0 {name=RA2 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 50 0 0 {name=l_RA2_a lab=VDD}
C {lab_pin.sym} 400 110 0 0 {name=l_RA2_b lab=AP}
C {lab_pin.sym} 380 80 0 0 {name=l_RA2_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 220 0 0 {name=M1 L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=l_M1_d lab=AN}
C {lab_pin.sym} 200 220 0 0 {name=l_M1_g lab=FP}
C {lab_pin.sym} 240 250 0 0 {name=l_M1_s lab=TA}
C {lab_pin.sym} 240 220 0 0 {name=l_M1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=M2 L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l_M2_d lab=AP}
C {lab_pin.sym} 360 220 0 0 {name=l_M2_g lab=FN}
C {lab_pin.sym} 400 250 0 0 {name=l_M2_s lab=TA}
C {lab_pin.sym} 400 220 0 0 {name=l_M2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MTA L=0.5 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l_MTA_d lab=TA}
C {lab_pin.sym} 280 340 0 0 {name=l_MTA_g lab=NDLY}
C {lab_pin.sym} 320 370 0 0 {name=l_MTA_s lab=VSS}
C {lab_pin.sym} 320 340 0 0 {name=l_MTA_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 80 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l_MB3_s lab=VDD}
C {lab_pin.sym} 540 80 0 0 {name=l_MB3_g lab=VM}
C {lab_pin.sym} 580 110 0 0 {name=l_MB3_d lab=VM}
C {lab_pin.sym} 580 80 0 0 {name=l_MB3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 80 0 0 {name=MB4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 50 0 0 {name=l_MB4_s lab=VDD}
C {lab_pin.sym} 700 80 0 0 {name=l_MB4_g lab=VM}
C {lab_pin.sym} 740 110 0 0 {name=l_MB4_d lab=VC}
C {lab_pin.sym} 740 80 0 0 {name=l_MB4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=MB1 L=1 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 190 0 0 {name=l_MB1_d lab=VM}
C {lab_pin.sym} 540 220 0 0 {name=l_MB1_g lab=AP}
C {lab_pin.sym} 580 250 0 0 {name=l_MB1_s lab=TB}
C {lab_pin.sym} 580 220 0 0 {name=l_MB1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MB2 L=1 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l_MB2_d lab=VC}
C {lab_pin.sym} 700 220 0 0 {name=l_MB2_g lab=AN}
C {lab_pin.sym} 740 250 0 0 {name=l_MB2_s lab=TB}
C {lab_pin.sym} 740 220 0 0 {name=l_MB2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=MTB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 310 0 0 {name=l_MTB_d lab=TB}
C {lab_pin.sym} 620 340 0 0 {name=l_MTB_g lab=NDLY}
C {lab_pin.sym} 660 370 0 0 {name=l_MTB_s lab=VSS}
C {lab_pin.sym} 660 340 0 0 {name=l_MTB_b lab=VSS}
C {cells/stb_dcct.sym} 560 480 0 0 {name=XS1}
C {lab_pin.sym} 500 460 0 0 {name=l_XS1_t lab=TB}
C {lab_pin.sym} 500 480 0 0 {name=l_XS1_e lab=T1B}
C {lab_pin.sym} 500 500 0 0 {name=l_XS1_n lab=NDLY}
C {lab_pin.sym} 620 500 0 1 {name=l_XS1_v lab=VSS}
C {cells/stb_dcct.sym} 720 480 0 0 {name=XS2}
C {lab_pin.sym} 660 460 0 0 {name=l_XS2_t lab=TB}
C {lab_pin.sym} 660 480 0 0 {name=l_XS2_e lab=T2B}
C {lab_pin.sym} 660 500 0 0 {name=l_XS2_n lab=NDLY}
C {lab_pin.sym} 780 500 0 1 {name=l_XS2_v lab=VSS}
C {cells/stb_dcct.sym} 880 480 0 0 {name=XS3}
C {lab_pin.sym} 820 460 0 0 {name=l_XS3_t lab=TB}
C {lab_pin.sym} 820 480 0 0 {name=l_XS3_e lab=T3B}
C {lab_pin.sym} 820 500 0 0 {name=l_XS3_n lab=NDLY}
C {lab_pin.sym} 940 500 0 1 {name=l_XS3_v lab=VSS}
C {cells/stb_dcct.sym} 1040 480 0 0 {name=XS4}
C {lab_pin.sym} 980 460 0 0 {name=l_XS4_t lab=TB}
C {lab_pin.sym} 980 480 0 0 {name=l_XS4_e lab=T4B}
C {lab_pin.sym} 980 500 0 0 {name=l_XS4_n lab=NDLY}
C {lab_pin.sym} 1100 500 0 1 {name=l_XS4_v lab=VSS}
C {cells/stb_dcct.sym} 1200 480 0 0 {name=XS5}
C {lab_pin.sym} 1140 460 0 0 {name=l_XS5_t lab=TB}
C {lab_pin.sym} 1140 480 0 0 {name=l_XS5_e lab=T5B}
C {lab_pin.sym} 1140 500 0 0 {name=l_XS5_n lab=NDLY}
C {lab_pin.sym} 1260 500 0 1 {name=l_XS5_v lab=VSS}
C {cells/stb_dcct.sym} 1360 480 0 0 {name=XS6}
C {lab_pin.sym} 1300 460 0 0 {name=l_XS6_t lab=TB}
C {lab_pin.sym} 1300 480 0 0 {name=l_XS6_e lab=T6B}
C {lab_pin.sym} 1300 500 0 0 {name=l_XS6_n lab=NDLY}
C {lab_pin.sym} 1420 500 0 1 {name=l_XS6_v lab=VSS}
C {cells/stb_dcct.sym} 1520 480 0 0 {name=XS7}
C {lab_pin.sym} 1460 460 0 0 {name=l_XS7_t lab=TB}
C {lab_pin.sym} 1460 480 0 0 {name=l_XS7_e lab=T7B}
C {lab_pin.sym} 1460 500 0 0 {name=l_XS7_n lab=NDLY}
C {lab_pin.sym} 1580 500 0 1 {name=l_XS7_v lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 80 0 0 {name=RZ W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 50 0 0 {name=l_RZ_a lab=VC}
C {lab_pin.sym} 880 110 0 0 {name=l_RZ_b lab=VZ}
C {lab_pin.sym} 860 80 0 0 {name=l_RZ_w lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 220 0 0 {name=CI model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 190 0 0 {name=l_CI_a lab=VZ}
C {lab_pin.sym} 880 250 0 0 {name=l_CI_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 80 0 0 {name=MRP L=1 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 50 0 0 {name=l_MRP_s lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l_MRP_g lab=VR}
C {lab_pin.sym} 1060 110 0 0 {name=l_MRP_d lab=VR}
C {lab_pin.sym} 1060 80 0 0 {name=l_MRP_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MRN L=0.5 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l_MRN_d lab=VR}
C {lab_pin.sym} 1020 220 0 0 {name=l_MRN_g lab=NDLY}
C {lab_pin.sym} 1060 250 0 0 {name=l_MRN_s lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l_MRN_b lab=VSS}
