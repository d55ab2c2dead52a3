v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser: 1:8 deserialiser of one lane, clocked by the lane's c2c copy CK/CKB of the latch clock CKL. 172 devices: two 4-bit dynamic shift registers
(unit cell dffd, two clocked inverters clinv), one even tap latch (clinv), the LD retiming flop XLR (dffd) on a clock two inverters late, a clock gate and
eight static holding latches (unit cell hlat). The former design (522 devices) clocked a holding register of static flops 0.55 ns late through two
16-inverter chains; here every holding latch opens and closes where its data sits still.
XE0..XE3: even shift register on CK falling (CK and CKB swapped at each instance); XE0 captures QE (through QEB) (latch_e decides on CKL rising and holds its
decision for a whole cycle, so the capture at CKL falling + c2c lands mid-window, design review L3).
XO0..XO3: odd shift register on CK rising. The even register carries its bits inverted (input inverter MPI/MNI on QE), so that the even masters, where
the holding latches read it, hold the true bits, as the odd slaves do; each holding latch passes its bit uninverted.
Word: Q0 = e(m-4) (earliest), Q1 = o(m-4), Q2 = e(m-3), ..., Q6 = e(m-1), Q7 = o(m-1); e(k)/o(k) the bits decided on CKL rising/falling of lane cycle k,
and m the lane cycle whose CK rising edge follows div4's WCK-raising edge c(m) by the lane's lag D.} -800 -1700 0 0 0.3 0.3 {}
T {Holding register: the eight latches are transparent while G = LDR and CK is high, once a word, in lane cycle m. From CK rising of that cycle the odd register has shifted and holds o(m-1)..o(m-4) until the next rising edge; the even register shifts only
on CK falling, and each even master (M of XE1..XE3, and XE4, a master with no slave after XE3) holds the even bit of the stage before it,
e(m-1)..e(m-4), from the rising edge to the next rising edge. So every latch closes 0.625 ns before its data moves:
no race and no long chain (the former design needed two 16-inverter chains to clock its holding register between the two shifts).
Each latch reads its tapped node with a clinv's gates only (hlat), so the register's dynamic nodes are never loaded by the latch's charge.} -800 -1400 0 0 0.2 0.2 {}
T {LD: div4 launches LD on its clock's falling edge; LD is high from that edge of div4's cycle m-1 plus t_LD to the same edge of cycle m plus t_LD
(t_LD: div4's flop and LD driver into the 160 fF spine, ~0.4 ns at tt and ~0.57 ns at ss_cold, VDD - 90 mV, with its former 6/3 um driver, design-time).
XLR (dffd on CKX falling, CKX = CK two inverters, delta, later) samples it D + 0.625 ns + delta after div4's rising edge c(m-1), D the lane clock's lag:
LD's rise precedes the sample by D + delta - t_LD and its fall follows it by 1.25 ns - D - delta + t_LD, so XLR's window is D from t_LD - delta + setup
to 1.25 ns + t_LD - delta - hold, 1.25 ns less setup and hold wide, placed by t_LD - delta.
LDR (XLR's slave, moving only while CKX is low, which ends before CK rises) stays high through the high phase of lane cycle m: G = LDR and CK has no glitch
(clock gating on the phase in which its enable is still). XLR's setup and hold at its D input and clock are printed by the digital bench at every corner and
both levels.} -800 -1150 0 0 0.2 0.2 {}
C {ipin.sym} -800 -900 0 0 {name=p1 lab=QE}
C {ipin.sym} -800 -860 0 0 {name=p2 lab=QO}
C {ipin.sym} -800 -820 0 0 {name=p3 lab=CK}
C {ipin.sym} -800 -780 0 0 {name=p4 lab=CKB}
C {ipin.sym} -800 -740 0 0 {name=p5 lab=LD}
C {opin.sym} -800 -700 0 0 {name=p6 lab=Q0}
C {opin.sym} -800 -660 0 0 {name=p7 lab=Q1}
C {opin.sym} -800 -620 0 0 {name=p8 lab=Q2}
C {opin.sym} -800 -580 0 0 {name=p9 lab=Q3}
C {opin.sym} -800 -540 0 0 {name=p10 lab=Q4}
C {opin.sym} -800 -500 0 0 {name=p11 lab=Q5}
C {opin.sym} -800 -460 0 0 {name=p12 lab=Q6}
C {opin.sym} -800 -420 0 0 {name=p13 lab=Q7}
C {iopin.sym} -800 -380 0 0 {name=p14 lab=VDD}
C {iopin.sym} -800 -340 0 0 {name=p15 lab=VSS}
T {even shift register, CK falling (CK pin of the unit = CKB), bits inverted (input QEB); M of XE1..XE3 = !e0q..!e2q, the true bits} -100 -1000 0 0 0.2 0.2 {}
C {cells/dffd.sym} 0 -850 0 0 {name=XE0}
C {lab_pin.sym} -60 -890 0 0 {name=l1 lab=qeb}
C {lab_pin.sym} -60 -870 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} -60 -850 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 60 -890 0 0 {name=l4 lab=me0}
C {lab_pin.sym} 60 -870 0 0 {name=l5 lab=e0q}
C {lab_pin.sym} 60 -830 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 60 -810 0 0 {name=l7 lab=VSS}
C {cells/dffd.sym} 250 -850 0 0 {name=XE1}
C {lab_pin.sym} 190 -890 0 0 {name=l8 lab=e0q}
C {lab_pin.sym} 190 -870 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 190 -850 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 310 -890 0 0 {name=l11 lab=me1}
C {lab_pin.sym} 310 -870 0 0 {name=l12 lab=e1q}
C {lab_pin.sym} 310 -830 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 310 -810 0 0 {name=l14 lab=VSS}
C {cells/dffd.sym} 500 -850 0 0 {name=XE2}
C {lab_pin.sym} 440 -890 0 0 {name=l15 lab=e1q}
C {lab_pin.sym} 440 -870 0 0 {name=l16 lab=CKB}
C {lab_pin.sym} 440 -850 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 560 -890 0 0 {name=l18 lab=me2}
C {lab_pin.sym} 560 -870 0 0 {name=l19 lab=e2q}
C {lab_pin.sym} 560 -830 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 560 -810 0 0 {name=l21 lab=VSS}
C {cells/dffd.sym} 750 -850 0 0 {name=XE3}
C {lab_pin.sym} 690 -890 0 0 {name=l22 lab=e2q}
C {lab_pin.sym} 690 -870 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 690 -850 0 0 {name=l24 lab=CK}
C {lab_pin.sym} 810 -890 0 0 {name=l25 lab=me3}
C {lab_pin.sym} 810 -870 0 0 {name=l26 lab=e3q}
C {lab_pin.sym} 810 -830 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 810 -810 0 0 {name=l28 lab=VSS}
T {XE4: tap latch, on while CK is high: me4 = !e3q} 900 -1000 0 0 0.2 0.2 {}
C {cells/clinv.sym} 1000 -850 0 0 {name=XE4}
C {lab_pin.sym} 940 -890 0 0 {name=l29 lab=e3q}
C {lab_pin.sym} 940 -870 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 940 -850 0 0 {name=l31 lab=CKB}
C {lab_pin.sym} 1060 -890 0 0 {name=l32 lab=me4}
C {lab_pin.sym} 1060 -830 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1060 -810 0 0 {name=l34 lab=VSS}
T {odd shift register, CK rising} -100 -700 0 0 0.2 0.2 {}
T {QEB = !QE (MPI/MNI 1.0/0.5 um: one clinv input, and a buffer for the latch output's wire)} -350 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MPI L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -320 -600 0 0 {name=l36 lab=QE}
C {lab_pin.sym} -280 -570 0 0 {name=l37 lab=qeb}
C {lab_pin.sym} -280 -600 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -450 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=l39 lab=qeb}
C {lab_pin.sym} -320 -450 0 0 {name=l40 lab=QE}
C {lab_pin.sym} -280 -420 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -280 -450 0 0 {name=l42 lab=VSS}
C {cells/dffd.sym} 0 -550 0 0 {name=XO0}
C {lab_pin.sym} -60 -590 0 0 {name=l43 lab=QO}
C {lab_pin.sym} -60 -570 0 0 {name=l44 lab=CK}
C {lab_pin.sym} -60 -550 0 0 {name=l45 lab=CKB}
C {lab_pin.sym} 60 -590 0 0 {name=l46 lab=mo0}
C {lab_pin.sym} 60 -570 0 0 {name=l47 lab=o0q}
C {lab_pin.sym} 60 -530 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 60 -510 0 0 {name=l49 lab=VSS}
C {cells/dffd.sym} 250 -550 0 0 {name=XO1}
C {lab_pin.sym} 190 -590 0 0 {name=l50 lab=o0q}
C {lab_pin.sym} 190 -570 0 0 {name=l51 lab=CK}
C {lab_pin.sym} 190 -550 0 0 {name=l52 lab=CKB}
C {lab_pin.sym} 310 -590 0 0 {name=l53 lab=mo1}
C {lab_pin.sym} 310 -570 0 0 {name=l54 lab=o1q}
C {lab_pin.sym} 310 -530 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 310 -510 0 0 {name=l56 lab=VSS}
C {cells/dffd.sym} 500 -550 0 0 {name=XO2}
C {lab_pin.sym} 440 -590 0 0 {name=l57 lab=o1q}
C {lab_pin.sym} 440 -570 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 440 -550 0 0 {name=l59 lab=CKB}
C {lab_pin.sym} 560 -590 0 0 {name=l60 lab=mo2}
C {lab_pin.sym} 560 -570 0 0 {name=l61 lab=o2q}
C {lab_pin.sym} 560 -530 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 560 -510 0 0 {name=l63 lab=VSS}
C {cells/dffd.sym} 750 -550 0 0 {name=XO3}
C {lab_pin.sym} 690 -590 0 0 {name=l64 lab=o2q}
C {lab_pin.sym} 690 -570 0 0 {name=l65 lab=CK}
C {lab_pin.sym} 690 -550 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 810 -590 0 0 {name=l67 lab=mo3}
C {lab_pin.sym} 810 -570 0 0 {name=l68 lab=o3q}
C {lab_pin.sym} 810 -530 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 810 -510 0 0 {name=l70 lab=VSS}
T {XLR: LD retimed on CKX falling into LDR (CK pin of the unit = CKXB)} 900 -400 0 0 0.2 0.2 {}
T {XLR's clock: CKX = CK and CKXB = CKB, each delayed by two inverters (n 0.42 / p 1.26 um at L = 0.3 um: slow, small and alike, the pfet wide enough for even edges at ss_cold;
two chains, so that CKX and CKXB stay complementary with no skew). delta, their delay, moves XLR's sample later than the lane clock's fall,
by ~0.2 ns at tt (L = 0.5 um gave 0.28 ns: 392/110 ps of setup/hold at tt; L = 0.4 um 0.23 ns, 336/158 ps; L = 0.35 um ~0.45 ns at ss_cold,
VDD - 90 mV, where its weak slow edges skewed CKX from CKXB by ~0.2 ns;
L = 0.25 um ~0.18 ns at ss, VDD - 90 mV, where XLR then needed ~0.23 ns of setup and had 0.12-0.21 ns), so that the sample sits inside LD's pulse over the whole span of D: XLR has LD's rise D + delta - t_LD before its edge and
LD's fall 1.25 ns + t_LD - D - delta after it, and both inverter delays (delta here, t_LD in div4) grow together at slow corners and in the droop.
Without delta XLR had 111 ps of setup at tt and -56 ps at ss_cold, VDD - 90 mV, at the shortest lag (design-time).} 900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MPX1 L=0.3 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 1980 -700 0 0 {name=l201 lab=CK}
C {lab_pin.sym} 2020 -670 0 0 {name=l202 lab=ckx1}
C {lab_pin.sym} 2020 -700 0 0 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -550 0 0 {name=MNX1 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -580 0 0 {name=l204 lab=ckx1}
C {lab_pin.sym} 1980 -550 0 0 {name=l205 lab=CK}
C {lab_pin.sym} 2020 -520 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 2020 -550 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -700 0 0 {name=MPX2 L=0.3 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -730 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 2130 -700 0 0 {name=l209 lab=ckx1}
C {lab_pin.sym} 2170 -670 0 0 {name=l210 lab=ckx}
C {lab_pin.sym} 2170 -700 0 0 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -550 0 0 {name=MNX2 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -580 0 0 {name=l212 lab=ckx}
C {lab_pin.sym} 2130 -550 0 0 {name=l213 lab=ckx1}
C {lab_pin.sym} 2170 -520 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2170 -550 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPX3 L=0.3 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l217 lab=CKB}
C {lab_pin.sym} 2020 -370 0 0 {name=l218 lab=ckxb1}
C {lab_pin.sym} 2020 -400 0 0 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MNX3 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l220 lab=ckxb1}
C {lab_pin.sym} 1980 -250 0 0 {name=l221 lab=CKB}
C {lab_pin.sym} 2020 -220 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 2020 -250 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -400 0 0 {name=MPX4 L=0.3 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -430 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 2130 -400 0 0 {name=l225 lab=ckxb1}
C {lab_pin.sym} 2170 -370 0 0 {name=l226 lab=ckxb}
C {lab_pin.sym} 2170 -400 0 0 {name=l227 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -250 0 0 {name=MNX4 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -280 0 0 {name=l228 lab=ckxb}
C {lab_pin.sym} 2130 -250 0 0 {name=l229 lab=ckxb1}
C {lab_pin.sym} 2170 -220 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2170 -250 0 0 {name=l231 lab=VSS}
C {cells/dffd.sym} 1000 -250 0 0 {name=XLR}
C {lab_pin.sym} 940 -290 0 0 {name=l71 lab=LD}
C {lab_pin.sym} 940 -270 0 0 {name=l72 lab=ckxb}
C {lab_pin.sym} 940 -250 0 0 {name=l73 lab=ckx}
C {lab_pin.sym} 1060 -290 0 0 {name=l74 lab=mlr}
C {lab_pin.sym} 1060 -270 0 0 {name=l75 lab=ldr}
C {lab_pin.sym} 1060 -230 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1060 -210 0 0 {name=l77 lab=VSS}
T {clock gate: GB = NAND(LDR, CK), G = !GB. LDR moves only while CK is low (XLR's slave follows CKX, CK two inverters late, and its
clock-to-output adds; both end well before CK rises), so G has no glitch. Gated on CK, the latches are open only while the lane clock is high:
with the gate on CKX they stayed open up to ~0.45 ns after CK fell at ss_cold, VDD - 90 mV, into the next shift (words a cycle late, design-time).
NAND n 1.0 um (stack of two), p 1.0 um; inverter 2.0/1.0 um. G and GB drive the eight latches' clinv clocks (~12 fF each with the wire)} 1200 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPG1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l79 lab=ldr}
C {lab_pin.sym} 1320 -270 0 0 {name=l80 lab=gb}
C {lab_pin.sym} 1320 -300 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=MPG2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -330 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1430 -300 0 0 {name=l83 lab=CK}
C {lab_pin.sym} 1470 -270 0 0 {name=l84 lab=gb}
C {lab_pin.sym} 1470 -300 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MNG1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l86 lab=gb}
C {lab_pin.sym} 1280 -150 0 0 {name=l87 lab=ldr}
C {lab_pin.sym} 1320 -120 0 0 {name=l88 lab=gn}
C {lab_pin.sym} 1320 -150 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNG2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l90 lab=gn}
C {lab_pin.sym} 1280 0 0 0 {name=l91 lab=CK}
C {lab_pin.sym} 1320 30 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPG3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l95 lab=gb}
C {lab_pin.sym} 1620 -270 0 0 {name=l96 lab=g}
C {lab_pin.sym} 1620 -300 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MNG3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l98 lab=g}
C {lab_pin.sym} 1580 -150 0 0 {name=l99 lab=gb}
C {lab_pin.sym} 1620 -120 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1620 -150 0 0 {name=l101 lab=VSS}
T {holding register XH0..XH7 (unit cell hlat): even bits from the masters (me4..me1), odd bits from the odd register's slaves (o3q..o0q)} -100 50 0 0 0.2 0.2 {}
C {cells/hlat.sym} 0 200 0 0 {name=XH0}
C {lab_pin.sym} -60 160 0 0 {name=l102 lab=me4}
C {lab_pin.sym} -60 180 0 0 {name=l103 lab=g}
C {lab_pin.sym} -60 200 0 0 {name=l104 lab=gb}
C {lab_pin.sym} 60 160 0 0 {name=l105 lab=Q0}
C {lab_pin.sym} 60 220 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 60 240 0 0 {name=l107 lab=VSS}
C {cells/hlat.sym} 250 200 0 0 {name=XH1}
C {lab_pin.sym} 190 160 0 0 {name=l108 lab=o3q}
C {lab_pin.sym} 190 180 0 0 {name=l109 lab=g}
C {lab_pin.sym} 190 200 0 0 {name=l110 lab=gb}
C {lab_pin.sym} 310 160 0 0 {name=l111 lab=Q1}
C {lab_pin.sym} 310 220 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 310 240 0 0 {name=l113 lab=VSS}
C {cells/hlat.sym} 500 200 0 0 {name=XH2}
C {lab_pin.sym} 440 160 0 0 {name=l114 lab=me3}
C {lab_pin.sym} 440 180 0 0 {name=l115 lab=g}
C {lab_pin.sym} 440 200 0 0 {name=l116 lab=gb}
C {lab_pin.sym} 560 160 0 0 {name=l117 lab=Q2}
C {lab_pin.sym} 560 220 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 560 240 0 0 {name=l119 lab=VSS}
C {cells/hlat.sym} 750 200 0 0 {name=XH3}
C {lab_pin.sym} 690 160 0 0 {name=l120 lab=o2q}
C {lab_pin.sym} 690 180 0 0 {name=l121 lab=g}
C {lab_pin.sym} 690 200 0 0 {name=l122 lab=gb}
C {lab_pin.sym} 810 160 0 0 {name=l123 lab=Q3}
C {lab_pin.sym} 810 220 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 810 240 0 0 {name=l125 lab=VSS}
C {cells/hlat.sym} 0 450 0 0 {name=XH4}
C {lab_pin.sym} -60 410 0 0 {name=l126 lab=me2}
C {lab_pin.sym} -60 430 0 0 {name=l127 lab=g}
C {lab_pin.sym} -60 450 0 0 {name=l128 lab=gb}
C {lab_pin.sym} 60 410 0 0 {name=l129 lab=Q4}
C {lab_pin.sym} 60 470 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 60 490 0 0 {name=l131 lab=VSS}
C {cells/hlat.sym} 250 450 0 0 {name=XH5}
C {lab_pin.sym} 190 410 0 0 {name=l132 lab=o1q}
C {lab_pin.sym} 190 430 0 0 {name=l133 lab=g}
C {lab_pin.sym} 190 450 0 0 {name=l134 lab=gb}
C {lab_pin.sym} 310 410 0 0 {name=l135 lab=Q5}
C {lab_pin.sym} 310 470 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 310 490 0 0 {name=l137 lab=VSS}
C {cells/hlat.sym} 500 450 0 0 {name=XH6}
C {lab_pin.sym} 440 410 0 0 {name=l138 lab=me1}
C {lab_pin.sym} 440 430 0 0 {name=l139 lab=g}
C {lab_pin.sym} 440 450 0 0 {name=l140 lab=gb}
C {lab_pin.sym} 560 410 0 0 {name=l141 lab=Q6}
C {lab_pin.sym} 560 470 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 560 490 0 0 {name=l143 lab=VSS}
C {cells/hlat.sym} 750 450 0 0 {name=XH7}
C {lab_pin.sym} 690 410 0 0 {name=l144 lab=o0q}
C {lab_pin.sym} 690 430 0 0 {name=l145 lab=g}
C {lab_pin.sym} 690 450 0 0 {name=l146 lab=gb}
C {lab_pin.sym} 810 410 0 0 {name=l147 lab=Q7}
C {lab_pin.sym} 810 470 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 810 490 0 0 {name=l149 lab=VSS}
