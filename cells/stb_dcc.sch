v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_dcc: the strobe line's duty loop (design review L4: duty corrected at the line's end). It senses the spine head SP/SN (CKO/CKOB),
averages each side, amplifies the difference of the two means and integrates it on CI into VC (VR is its reference).
VC - VR steers stb_inj correction pairs on five early line stages, which shift those stages' crossings until the spine's mean
differential, i.e. its duty (high time less half the period, times twice the swing over the period), is zero.
Why a loop: the line's 17 stages (lvt pairs W=1 L=0.15, sigma ~20 mV a pair) turn their offsets into duty at slow edges,
up to +380 ps at code 63 in a 30-sample run; stages sized for it would need ~400x the pair area (see the design failures).} -420 -640 0 0 0.25 0.25 {}
T {Error terms (tt, sigma; mean at the spine head to duty ~1.9 ps/mV): A pair 0.42 mV; A loads ~0.1 mV; B's pair and mirror
(~2.4 and ~2.7 mV a pair, the mirror's times gm_p/gm_B ~3) over A's gain of ~9.6: ~0.9 mV; the spine's low levels (I x R of each
driver load, W=10 loads) ~1 ps. Design-time runs at code 63 settled at +0.1 and +2.25 ps (two samples).
Loop: proportional-integral (RZ + CI on VC); parasitic poles: the sense filter (~7-10 ns), A's output (177 kohm x ~50 fF),
the mirror node VM. Code 63: within 4 ps in ~120 ns from no correction, one overshoot; code 0 ~4x slower (the line's duty moves
~4x less per mV of injected offset when its edges are fast). Slow against the 5 ns words that switch the droop.} -420 -470 0 0 0.2 0.2 {}
T {RFP, RFN: res_high_po W=0.35 L=9 (~9.5 kohm) into M1/M2's gates (~0.7 pF): a ~7-10 ns low-pass, so A sees the mean and a
ripple of a few mV, not the 0.7 V square wave (a pair driven that hard would rectify its own offset into the mean).
No current flows in them at DC, so their mismatch does not matter.} -420 -330 0 0 0.2 0.2 {}
T {M1, M2 (A): nfet_01v8 W=32 L=4: 3.36 mV um / sqrt(128 um2) = 0.30 mV a device, the loop's main error term (nfet_01v8, not lvt:
5.46 mV um). ~2 uA a side (MTA W=1 L=4 on NDLY), deep weak inversion (W=16 L=8 gave a gain of 5, W=32 L=4 ~9.6 at the same drop).
RA1, RA2: res_high_po W=0.35 L=160 (~177 kohm, 0.2 % a device, heads negligible): 0.35 V drop, so B keeps its headroom at 1.62 V;
their mismatch referred to A's input is ~0.3 % x I/gm ~0.1 mV.} -420 -250 0 0 0.2 0.2 {}
T {MB1, MB2 (B): nfet_01v8 W=1 L=4 (35 fF on A's 177 kohm outputs; W=8 L=2 made A's output pole ~34 ns and the loop rang), ~4 uA tail
(MTB W=1 L=4). MB3, MB4: pfet_01v8_lvt W=8 L=4 (pfet_01v8 needs ~1.2 V of Vsg at 1 uA: no headroom). MRP, MRN: replica of the
mirror's diode at ~2 uA, the reference VR of the correction pairs (off the mirror node VM, which stays fast). CI: nfet_01v8 W=20 L=10
gate capacitor (~1.7 pF) behind RZ (res_high_po W=0.35 L=9, ~9.5 kohm): a zero at ~16 ns for damping; slew ~2.4 V/us.} -420 -150 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=SP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=SN}
C {opin.sym} -340 120 0 0 {name=p3 lab=VC}
C {opin.sym} -340 160 0 0 {name=p4 lab=VR}
C {ipin.sym} -400 200 0 0 {name=p5 lab=NDLY}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RFP W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 0 {name=l1 lab=SP}
C {lab_pin.sym} 0 110 0 0 {name=l2 lab=FP}
C {lab_pin.sym} -20 80 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 80 0 0 {name=RFN W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 50 0 0 {name=l4 lab=SN}
C {lab_pin.sym} 100 110 0 0 {name=l5 lab=FN}
C {lab_pin.sym} 80 80 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 80 0 0 {name=RA1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 50 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 240 110 0 0 {name=l8 lab=AN}
C {lab_pin.sym} 220 80 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 80 0 0 {name=RA2 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 50 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 400 110 0 0 {name=l11 lab=AP}
C {lab_pin.sym} 380 80 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 220 0 0 {name=M1 L=4 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=l13 lab=AN}
C {lab_pin.sym} 200 220 0 0 {name=l14 lab=FP}
C {lab_pin.sym} 240 250 0 0 {name=l15 lab=TA}
C {lab_pin.sym} 240 220 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=M2 L=4 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l17 lab=AP}
C {lab_pin.sym} 360 220 0 0 {name=l18 lab=FN}
C {lab_pin.sym} 400 250 0 0 {name=l19 lab=TA}
C {lab_pin.sym} 400 220 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MTA L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l21 lab=TA}
C {lab_pin.sym} 280 340 0 0 {name=l22 lab=NDLY}
C {lab_pin.sym} 320 370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 340 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 80 0 0 {name=MB3 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 540 80 0 0 {name=l26 lab=VM}
C {lab_pin.sym} 580 110 0 0 {name=l27 lab=VM}
C {lab_pin.sym} 580 80 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 80 0 0 {name=MB4 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 50 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 700 80 0 0 {name=l30 lab=VM}
C {lab_pin.sym} 740 110 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 740 80 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 190 0 0 {name=l33 lab=VM}
C {lab_pin.sym} 540 220 0 0 {name=l34 lab=AP}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=TB}
C {lab_pin.sym} 580 220 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l37 lab=VC}
C {lab_pin.sym} 700 220 0 0 {name=l38 lab=AN}
C {lab_pin.sym} 740 250 0 0 {name=l39 lab=TB}
C {lab_pin.sym} 740 220 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=MTB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 310 0 0 {name=l41 lab=TB}
C {lab_pin.sym} 620 340 0 0 {name=l42 lab=NDLY}
C {lab_pin.sym} 660 370 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 660 340 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 220 0 0 {name=CI L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l46 lab=VZ}
C {lab_pin.sym} 900 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 900 220 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 80 0 0 {name=MRP L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 50 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 80 0 0 {name=l50 lab=VR}
C {lab_pin.sym} 1060 110 0 0 {name=l51 lab=VR}
C {lab_pin.sym} 1060 80 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MRN L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l53 lab=VR}
C {lab_pin.sym} 1020 220 0 0 {name=l54 lab=NDLY}
C {lab_pin.sym} 1060 250 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 80 0 0 {name=RZ W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 50 0 0 {name=l57 lab=VC}
C {lab_pin.sym} 880 110 0 0 {name=l58 lab=VZ}
C {lab_pin.sym} 860 80 0 0 {name=l59 lab=VSS}
