v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser: 1:8 deserialiser of one lane, clocked by the lane's c2c copy CK/CKB of the latch clock CKL (lagging it by the c2c's 172-264 ps over the corners, clkrx bench). Flops: unit cell dffr; capture flops XE0/XO0: unit cell dffc (dffr with a master sized for setup); holding bits: unit cell hbit.
XE0..XE3: even shift register on CK falling; XE0 (dffc) captures QE (latch_e decides on CKL rising and holds its decision for a whole cycle, so the capture at CKL falling + c2c lands mid-window, design review L3).
XO0..XO3: odd shift register on CK rising; XO0 (dffc) captures QO (latch_o decides on CKL falling).
CKD = CK delayed by a chain of inverters (delta, about 0.55 ns at tt, see below): XLR retimes LD (through the local buffer XI) on CKD rising into LDR (no other word-phase state, so a glitch heals within a word);
the holding register XH0..XH7 (unit cell hbit) also runs on CKD rising and loads when LDR is high: with c(m) the edge of the shared clock that raises WCK, LD is high
from c(m-1) to c(m) (plus its clock-to-output t_LD), LDR rises after CKD edge c(m-1) + d + delta and the holding register loads at CKD edge c(m) + d + delta,
taking the odd register after its shift on CK edge c(m) + d and the even register before its shift on CK fall c(m) + d + 0.625 ns.
Word: Q0 = E3 = e(m-4) (earliest), Q1 = O3 = o(m-4), Q2 = E2, Q3 = O2, Q4 = E1, Q5 = O1, Q6 = E0 = e(m-1), Q7 = O0 = o(m-1), e(k)/o(k) the bits decided on CKL rising/falling of cycle k.} -800 -1500 0 0 0.3 0.3 {}
T {Timing (d = this clock's lag behind div4's clock, deskew code and c2c): XLR needs t_LD + setup < d + delta (LD risen at the c(m-1) sample and fallen at the
c(m) sample) and d + delta < 1.25 ns + t_LD - hold (LD not yet fallen at the c(m-1) sample), so the span of d it can serve is 1.25 ns - setup - hold wide
(~1.0 ns at tt); the holding register needs delta > t_cq(O) + setup (it takes the odd register after its shift) and delta < 0.625 ns + t_cq(E) - hold (before the next even shift);
Q then changes d + delta + t_cq - t_WCK after WCK rises (architecture, section 3: 0.3 to 1.5 ns; div4 lengthens WCK's chain to match delta).} -800 -1160 0 0 0.2 0.2 {}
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
T {even shift register, CK falling (CK pin of the unit = CKB)} -100 -1000 0 0 0.2 0.2 {}
C {cells/dffc.sym} 0 -850 0 0 {name=XE0}
C {lab_pin.sym} -60 -890 0 0 {name=l1 lab=QE}
C {lab_pin.sym} -60 -870 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} -60 -850 0 0 {name=l3 lab=CK}
C {lab_pin.sym} -60 -830 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 60 -890 0 0 {name=l5 lab=e0q}
C {lab_pin.sym} 60 -850 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 60 -830 0 0 {name=l7 lab=VSS}
C {cells/dffr.sym} 250 -850 0 0 {name=XE1}
C {lab_pin.sym} 190 -890 0 0 {name=l8 lab=e0q}
C {lab_pin.sym} 190 -870 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 190 -850 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 190 -830 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 310 -890 0 0 {name=l12 lab=e1q}
C {lab_pin.sym} 310 -850 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 310 -830 0 0 {name=l14 lab=VSS}
C {cells/dffr.sym} 500 -850 0 0 {name=XE2}
C {lab_pin.sym} 440 -890 0 0 {name=l15 lab=e1q}
C {lab_pin.sym} 440 -870 0 0 {name=l16 lab=CKB}
C {lab_pin.sym} 440 -850 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 440 -830 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 560 -890 0 0 {name=l19 lab=e2q}
C {lab_pin.sym} 560 -850 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 560 -830 0 0 {name=l21 lab=VSS}
C {cells/dffr.sym} 750 -850 0 0 {name=XE3}
C {lab_pin.sym} 690 -890 0 0 {name=l22 lab=e2q}
C {lab_pin.sym} 690 -870 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 690 -850 0 0 {name=l24 lab=CK}
C {lab_pin.sym} 690 -830 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 810 -890 0 0 {name=l26 lab=e3q}
C {lab_pin.sym} 810 -850 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 810 -830 0 0 {name=l28 lab=VSS}
T {odd shift register, CK rising} -100 -700 0 0 0.2 0.2 {}
C {cells/dffc.sym} 0 -550 0 0 {name=XO0}
C {lab_pin.sym} -60 -590 0 0 {name=l29 lab=QO}
C {lab_pin.sym} -60 -570 0 0 {name=l30 lab=CK}
C {lab_pin.sym} -60 -550 0 0 {name=l31 lab=CKB}
C {lab_pin.sym} -60 -530 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 60 -590 0 0 {name=l33 lab=o0q}
C {lab_pin.sym} 60 -550 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 60 -530 0 0 {name=l35 lab=VSS}
C {cells/dffr.sym} 250 -550 0 0 {name=XO1}
C {lab_pin.sym} 190 -590 0 0 {name=l36 lab=o0q}
C {lab_pin.sym} 190 -570 0 0 {name=l37 lab=CK}
C {lab_pin.sym} 190 -550 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 190 -530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 310 -590 0 0 {name=l40 lab=o1q}
C {lab_pin.sym} 310 -550 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 310 -530 0 0 {name=l42 lab=VSS}
C {cells/dffr.sym} 500 -550 0 0 {name=XO2}
C {lab_pin.sym} 440 -590 0 0 {name=l43 lab=o1q}
C {lab_pin.sym} 440 -570 0 0 {name=l44 lab=CK}
C {lab_pin.sym} 440 -550 0 0 {name=l45 lab=CKB}
C {lab_pin.sym} 440 -530 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 560 -590 0 0 {name=l47 lab=o2q}
C {lab_pin.sym} 560 -550 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 560 -530 0 0 {name=l49 lab=VSS}
C {cells/dffr.sym} 750 -550 0 0 {name=XO3}
C {lab_pin.sym} 690 -590 0 0 {name=l50 lab=o2q}
C {lab_pin.sym} 690 -570 0 0 {name=l51 lab=CK}
C {lab_pin.sym} 690 -550 0 0 {name=l52 lab=CKB}
C {lab_pin.sym} 690 -530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 810 -590 0 0 {name=l54 lab=o3q}
C {lab_pin.sym} 810 -550 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 810 -530 0 0 {name=l56 lab=VSS}
T {delta chains: CKD = CK and CKDB = CKB, each delayed by its own chain of fifteen minimum inverters (0.42/0.84 um) and a driver (1.0/2.0 um, nine flops on
each line, ~25 fF): delta ~0.55 ns at tt. It is set by two races: XLR must sample LD between its edges over the whole span of lane-clock lags,
t_LD + setup < d_min + delta and delta < t_LD - hold (t_LD: LD's clock-to-output at XLR's input, through div4's flop and buffers, the spine and the
local buffer XI), and the holding register must take the odd register after its shift on CKD rising, delta > t_cq + setup. Inverter delays track LD's
path over corner and supply; delta, XI and div4's WCK chain grow together, so the LD window and Q's timing after WCK stay put while the second race gains.
The two chains keep CKD and CKDB complementary with no skew (one chain with CKDB taken a stage early closed the holding register's master ~150 ps before
CKD rose). Shorter chains failed: delta 0.19 and 0.23 ns (XLR missed LD at the shortest lag, tt), 0.34 ns (holding register missed the odd register's shift, tt),
0.46 ns with four inverters in XI (XO0 -> XH7 race lost at tt, VDD - 90 mV, when XO0 had only the contract's 150 ps of setup).} -100 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l400 lab=VDD}
C {lab_pin.sym} 1980 -700 0 0 {name=l401 lab=CK}
C {lab_pin.sym} 2020 -670 0 0 {name=l402 lab=a1}
C {lab_pin.sym} 2020 -700 0 0 {name=l403 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -550 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -580 0 0 {name=l404 lab=a1}
C {lab_pin.sym} 1980 -550 0 0 {name=l405 lab=CK}
C {lab_pin.sym} 2020 -520 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 2020 -550 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -700 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -730 0 0 {name=l408 lab=VDD}
C {lab_pin.sym} 2130 -700 0 0 {name=l409 lab=a1}
C {lab_pin.sym} 2170 -670 0 0 {name=l410 lab=a2}
C {lab_pin.sym} 2170 -700 0 0 {name=l411 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -550 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -580 0 0 {name=l412 lab=a2}
C {lab_pin.sym} 2130 -550 0 0 {name=l413 lab=a1}
C {lab_pin.sym} 2170 -520 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 2170 -550 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} 2280 -700 0 0 {name=l417 lab=a2}
C {lab_pin.sym} 2320 -670 0 0 {name=l418 lab=a3}
C {lab_pin.sym} 2320 -700 0 0 {name=l419 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -550 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -580 0 0 {name=l420 lab=a3}
C {lab_pin.sym} 2280 -550 0 0 {name=l421 lab=a2}
C {lab_pin.sym} 2320 -520 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 2320 -550 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -700 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -730 0 0 {name=l424 lab=VDD}
C {lab_pin.sym} 2430 -700 0 0 {name=l425 lab=a3}
C {lab_pin.sym} 2470 -670 0 0 {name=l426 lab=a4}
C {lab_pin.sym} 2470 -700 0 0 {name=l427 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -550 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -580 0 0 {name=l428 lab=a4}
C {lab_pin.sym} 2430 -550 0 0 {name=l429 lab=a3}
C {lab_pin.sym} 2470 -520 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 2470 -550 0 0 {name=l431 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -700 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -730 0 0 {name=l432 lab=VDD}
C {lab_pin.sym} 2580 -700 0 0 {name=l433 lab=a4}
C {lab_pin.sym} 2620 -670 0 0 {name=l434 lab=a5}
C {lab_pin.sym} 2620 -700 0 0 {name=l435 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -550 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -580 0 0 {name=l436 lab=a5}
C {lab_pin.sym} 2580 -550 0 0 {name=l437 lab=a4}
C {lab_pin.sym} 2620 -520 0 0 {name=l438 lab=VSS}
C {lab_pin.sym} 2620 -550 0 0 {name=l439 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -700 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -730 0 0 {name=l440 lab=VDD}
C {lab_pin.sym} 2730 -700 0 0 {name=l441 lab=a5}
C {lab_pin.sym} 2770 -670 0 0 {name=l442 lab=a6}
C {lab_pin.sym} 2770 -700 0 0 {name=l443 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -550 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -580 0 0 {name=l444 lab=a6}
C {lab_pin.sym} 2730 -550 0 0 {name=l445 lab=a5}
C {lab_pin.sym} 2770 -520 0 0 {name=l446 lab=VSS}
C {lab_pin.sym} 2770 -550 0 0 {name=l447 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -700 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -730 0 0 {name=l448 lab=VDD}
C {lab_pin.sym} 2880 -700 0 0 {name=l449 lab=a6}
C {lab_pin.sym} 2920 -670 0 0 {name=l450 lab=a7}
C {lab_pin.sym} 2920 -700 0 0 {name=l451 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -550 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -580 0 0 {name=l452 lab=a7}
C {lab_pin.sym} 2880 -550 0 0 {name=l453 lab=a6}
C {lab_pin.sym} 2920 -520 0 0 {name=l454 lab=VSS}
C {lab_pin.sym} 2920 -550 0 0 {name=l455 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -700 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -730 0 0 {name=l456 lab=VDD}
C {lab_pin.sym} 3030 -700 0 0 {name=l457 lab=a7}
C {lab_pin.sym} 3070 -670 0 0 {name=l458 lab=a8}
C {lab_pin.sym} 3070 -700 0 0 {name=l459 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -550 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -580 0 0 {name=l460 lab=a8}
C {lab_pin.sym} 3030 -550 0 0 {name=l461 lab=a7}
C {lab_pin.sym} 3070 -520 0 0 {name=l462 lab=VSS}
C {lab_pin.sym} 3070 -550 0 0 {name=l463 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -730 0 0 {name=l464 lab=VDD}
C {lab_pin.sym} 3180 -700 0 0 {name=l465 lab=a8}
C {lab_pin.sym} 3220 -670 0 0 {name=l466 lab=a9}
C {lab_pin.sym} 3220 -700 0 0 {name=l467 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -550 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -580 0 0 {name=l468 lab=a9}
C {lab_pin.sym} 3180 -550 0 0 {name=l469 lab=a8}
C {lab_pin.sym} 3220 -520 0 0 {name=l470 lab=VSS}
C {lab_pin.sym} 3220 -550 0 0 {name=l471 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -700 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 -730 0 0 {name=l472 lab=VDD}
C {lab_pin.sym} 3330 -700 0 0 {name=l473 lab=a9}
C {lab_pin.sym} 3370 -670 0 0 {name=l474 lab=a10}
C {lab_pin.sym} 3370 -700 0 0 {name=l475 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3350 -550 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 -580 0 0 {name=l476 lab=a10}
C {lab_pin.sym} 3330 -550 0 0 {name=l477 lab=a9}
C {lab_pin.sym} 3370 -520 0 0 {name=l478 lab=VSS}
C {lab_pin.sym} 3370 -550 0 0 {name=l479 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -700 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -730 0 0 {name=l480 lab=VDD}
C {lab_pin.sym} 3480 -700 0 0 {name=l481 lab=a10}
C {lab_pin.sym} 3520 -670 0 0 {name=l482 lab=a11}
C {lab_pin.sym} 3520 -700 0 0 {name=l483 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -550 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -580 0 0 {name=l484 lab=a11}
C {lab_pin.sym} 3480 -550 0 0 {name=l485 lab=a10}
C {lab_pin.sym} 3520 -520 0 0 {name=l486 lab=VSS}
C {lab_pin.sym} 3520 -550 0 0 {name=l487 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3650 -700 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 -730 0 0 {name=l488 lab=VDD}
C {lab_pin.sym} 3630 -700 0 0 {name=l489 lab=a11}
C {lab_pin.sym} 3670 -670 0 0 {name=l490 lab=a12}
C {lab_pin.sym} 3670 -700 0 0 {name=l491 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3650 -550 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 -580 0 0 {name=l492 lab=a12}
C {lab_pin.sym} 3630 -550 0 0 {name=l493 lab=a11}
C {lab_pin.sym} 3670 -520 0 0 {name=l494 lab=VSS}
C {lab_pin.sym} 3670 -550 0 0 {name=l495 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -700 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -730 0 0 {name=l496 lab=VDD}
C {lab_pin.sym} 3780 -700 0 0 {name=l497 lab=a12}
C {lab_pin.sym} 3820 -670 0 0 {name=l498 lab=a13}
C {lab_pin.sym} 3820 -700 0 0 {name=l499 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -550 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -580 0 0 {name=l500 lab=a13}
C {lab_pin.sym} 3780 -550 0 0 {name=l501 lab=a12}
C {lab_pin.sym} 3820 -520 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} 3820 -550 0 0 {name=l503 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -700 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -730 0 0 {name=l504 lab=VDD}
C {lab_pin.sym} 3930 -700 0 0 {name=l505 lab=a13}
C {lab_pin.sym} 3970 -670 0 0 {name=l506 lab=a14}
C {lab_pin.sym} 3970 -700 0 0 {name=l507 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -550 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -580 0 0 {name=l508 lab=a14}
C {lab_pin.sym} 3930 -550 0 0 {name=l509 lab=a13}
C {lab_pin.sym} 3970 -520 0 0 {name=l510 lab=VSS}
C {lab_pin.sym} 3970 -550 0 0 {name=l511 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -700 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -730 0 0 {name=l512 lab=VDD}
C {lab_pin.sym} 4080 -700 0 0 {name=l513 lab=a14}
C {lab_pin.sym} 4120 -670 0 0 {name=l514 lab=a15}
C {lab_pin.sym} 4120 -700 0 0 {name=l515 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -550 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -580 0 0 {name=l516 lab=a15}
C {lab_pin.sym} 4080 -550 0 0 {name=l517 lab=a14}
C {lab_pin.sym} 4120 -520 0 0 {name=l518 lab=VSS}
C {lab_pin.sym} 4120 -550 0 0 {name=l519 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4250 -700 0 0 {name=MP16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4270 -730 0 0 {name=l520 lab=VDD}
C {lab_pin.sym} 4230 -700 0 0 {name=l521 lab=a15}
C {lab_pin.sym} 4270 -670 0 0 {name=l522 lab=ckd}
C {lab_pin.sym} 4270 -700 0 0 {name=l523 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4250 -550 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4270 -580 0 0 {name=l524 lab=ckd}
C {lab_pin.sym} 4230 -550 0 0 {name=l525 lab=a15}
C {lab_pin.sym} 4270 -520 0 0 {name=l526 lab=VSS}
C {lab_pin.sym} 4270 -550 0 0 {name=l527 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1100 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1130 0 0 {name=l528 lab=VDD}
C {lab_pin.sym} 1980 -1100 0 0 {name=l529 lab=CKB}
C {lab_pin.sym} 2020 -1070 0 0 {name=l530 lab=b1}
C {lab_pin.sym} 2020 -1100 0 0 {name=l531 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -950 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -980 0 0 {name=l532 lab=b1}
C {lab_pin.sym} 1980 -950 0 0 {name=l533 lab=CKB}
C {lab_pin.sym} 2020 -920 0 0 {name=l534 lab=VSS}
C {lab_pin.sym} 2020 -950 0 0 {name=l535 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -1100 0 0 {name=MP18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -1130 0 0 {name=l536 lab=VDD}
C {lab_pin.sym} 2130 -1100 0 0 {name=l537 lab=b1}
C {lab_pin.sym} 2170 -1070 0 0 {name=l538 lab=b2}
C {lab_pin.sym} 2170 -1100 0 0 {name=l539 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -950 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -980 0 0 {name=l540 lab=b2}
C {lab_pin.sym} 2130 -950 0 0 {name=l541 lab=b1}
C {lab_pin.sym} 2170 -920 0 0 {name=l542 lab=VSS}
C {lab_pin.sym} 2170 -950 0 0 {name=l543 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1100 0 0 {name=MP19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -1130 0 0 {name=l544 lab=VDD}
C {lab_pin.sym} 2280 -1100 0 0 {name=l545 lab=b2}
C {lab_pin.sym} 2320 -1070 0 0 {name=l546 lab=b3}
C {lab_pin.sym} 2320 -1100 0 0 {name=l547 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -950 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -980 0 0 {name=l548 lab=b3}
C {lab_pin.sym} 2280 -950 0 0 {name=l549 lab=b2}
C {lab_pin.sym} 2320 -920 0 0 {name=l550 lab=VSS}
C {lab_pin.sym} 2320 -950 0 0 {name=l551 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -1100 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -1130 0 0 {name=l552 lab=VDD}
C {lab_pin.sym} 2430 -1100 0 0 {name=l553 lab=b3}
C {lab_pin.sym} 2470 -1070 0 0 {name=l554 lab=b4}
C {lab_pin.sym} 2470 -1100 0 0 {name=l555 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -950 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -980 0 0 {name=l556 lab=b4}
C {lab_pin.sym} 2430 -950 0 0 {name=l557 lab=b3}
C {lab_pin.sym} 2470 -920 0 0 {name=l558 lab=VSS}
C {lab_pin.sym} 2470 -950 0 0 {name=l559 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1100 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1130 0 0 {name=l560 lab=VDD}
C {lab_pin.sym} 2580 -1100 0 0 {name=l561 lab=b4}
C {lab_pin.sym} 2620 -1070 0 0 {name=l562 lab=b5}
C {lab_pin.sym} 2620 -1100 0 0 {name=l563 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -950 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -980 0 0 {name=l564 lab=b5}
C {lab_pin.sym} 2580 -950 0 0 {name=l565 lab=b4}
C {lab_pin.sym} 2620 -920 0 0 {name=l566 lab=VSS}
C {lab_pin.sym} 2620 -950 0 0 {name=l567 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -1100 0 0 {name=MP22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -1130 0 0 {name=l568 lab=VDD}
C {lab_pin.sym} 2730 -1100 0 0 {name=l569 lab=b5}
C {lab_pin.sym} 2770 -1070 0 0 {name=l570 lab=b6}
C {lab_pin.sym} 2770 -1100 0 0 {name=l571 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -950 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -980 0 0 {name=l572 lab=b6}
C {lab_pin.sym} 2730 -950 0 0 {name=l573 lab=b5}
C {lab_pin.sym} 2770 -920 0 0 {name=l574 lab=VSS}
C {lab_pin.sym} 2770 -950 0 0 {name=l575 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1100 0 0 {name=MP23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1130 0 0 {name=l576 lab=VDD}
C {lab_pin.sym} 2880 -1100 0 0 {name=l577 lab=b6}
C {lab_pin.sym} 2920 -1070 0 0 {name=l578 lab=b7}
C {lab_pin.sym} 2920 -1100 0 0 {name=l579 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -950 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -980 0 0 {name=l580 lab=b7}
C {lab_pin.sym} 2880 -950 0 0 {name=l581 lab=b6}
C {lab_pin.sym} 2920 -920 0 0 {name=l582 lab=VSS}
C {lab_pin.sym} 2920 -950 0 0 {name=l583 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -1100 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -1130 0 0 {name=l584 lab=VDD}
C {lab_pin.sym} 3030 -1100 0 0 {name=l585 lab=b7}
C {lab_pin.sym} 3070 -1070 0 0 {name=l586 lab=b8}
C {lab_pin.sym} 3070 -1100 0 0 {name=l587 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -950 0 0 {name=MN24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -980 0 0 {name=l588 lab=b8}
C {lab_pin.sym} 3030 -950 0 0 {name=l589 lab=b7}
C {lab_pin.sym} 3070 -920 0 0 {name=l590 lab=VSS}
C {lab_pin.sym} 3070 -950 0 0 {name=l591 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1100 0 0 {name=MP25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -1130 0 0 {name=l592 lab=VDD}
C {lab_pin.sym} 3180 -1100 0 0 {name=l593 lab=b8}
C {lab_pin.sym} 3220 -1070 0 0 {name=l594 lab=b9}
C {lab_pin.sym} 3220 -1100 0 0 {name=l595 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -950 0 0 {name=MN25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -980 0 0 {name=l596 lab=b9}
C {lab_pin.sym} 3180 -950 0 0 {name=l597 lab=b8}
C {lab_pin.sym} 3220 -920 0 0 {name=l598 lab=VSS}
C {lab_pin.sym} 3220 -950 0 0 {name=l599 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -1100 0 0 {name=MP26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 -1130 0 0 {name=l600 lab=VDD}
C {lab_pin.sym} 3330 -1100 0 0 {name=l601 lab=b9}
C {lab_pin.sym} 3370 -1070 0 0 {name=l602 lab=b10}
C {lab_pin.sym} 3370 -1100 0 0 {name=l603 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3350 -950 0 0 {name=MN26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 -980 0 0 {name=l604 lab=b10}
C {lab_pin.sym} 3330 -950 0 0 {name=l605 lab=b9}
C {lab_pin.sym} 3370 -920 0 0 {name=l606 lab=VSS}
C {lab_pin.sym} 3370 -950 0 0 {name=l607 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1100 0 0 {name=MP27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -1130 0 0 {name=l608 lab=VDD}
C {lab_pin.sym} 3480 -1100 0 0 {name=l609 lab=b10}
C {lab_pin.sym} 3520 -1070 0 0 {name=l610 lab=b11}
C {lab_pin.sym} 3520 -1100 0 0 {name=l611 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -950 0 0 {name=MN27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -980 0 0 {name=l612 lab=b11}
C {lab_pin.sym} 3480 -950 0 0 {name=l613 lab=b10}
C {lab_pin.sym} 3520 -920 0 0 {name=l614 lab=VSS}
C {lab_pin.sym} 3520 -950 0 0 {name=l615 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3650 -1100 0 0 {name=MP28 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 -1130 0 0 {name=l616 lab=VDD}
C {lab_pin.sym} 3630 -1100 0 0 {name=l617 lab=b11}
C {lab_pin.sym} 3670 -1070 0 0 {name=l618 lab=b12}
C {lab_pin.sym} 3670 -1100 0 0 {name=l619 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3650 -950 0 0 {name=MN28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 -980 0 0 {name=l620 lab=b12}
C {lab_pin.sym} 3630 -950 0 0 {name=l621 lab=b11}
C {lab_pin.sym} 3670 -920 0 0 {name=l622 lab=VSS}
C {lab_pin.sym} 3670 -950 0 0 {name=l623 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1100 0 0 {name=MP29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -1130 0 0 {name=l624 lab=VDD}
C {lab_pin.sym} 3780 -1100 0 0 {name=l625 lab=b12}
C {lab_pin.sym} 3820 -1070 0 0 {name=l626 lab=b13}
C {lab_pin.sym} 3820 -1100 0 0 {name=l627 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -950 0 0 {name=MN29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -980 0 0 {name=l628 lab=b13}
C {lab_pin.sym} 3780 -950 0 0 {name=l629 lab=b12}
C {lab_pin.sym} 3820 -920 0 0 {name=l630 lab=VSS}
C {lab_pin.sym} 3820 -950 0 0 {name=l631 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -1100 0 0 {name=MP30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -1130 0 0 {name=l632 lab=VDD}
C {lab_pin.sym} 3930 -1100 0 0 {name=l633 lab=b13}
C {lab_pin.sym} 3970 -1070 0 0 {name=l634 lab=b14}
C {lab_pin.sym} 3970 -1100 0 0 {name=l635 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -950 0 0 {name=MN30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -980 0 0 {name=l636 lab=b14}
C {lab_pin.sym} 3930 -950 0 0 {name=l637 lab=b13}
C {lab_pin.sym} 3970 -920 0 0 {name=l638 lab=VSS}
C {lab_pin.sym} 3970 -950 0 0 {name=l639 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1100 0 0 {name=MP31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -1130 0 0 {name=l640 lab=VDD}
C {lab_pin.sym} 4080 -1100 0 0 {name=l641 lab=b14}
C {lab_pin.sym} 4120 -1070 0 0 {name=l642 lab=b15}
C {lab_pin.sym} 4120 -1100 0 0 {name=l643 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -950 0 0 {name=MN31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -980 0 0 {name=l644 lab=b15}
C {lab_pin.sym} 4080 -950 0 0 {name=l645 lab=b14}
C {lab_pin.sym} 4120 -920 0 0 {name=l646 lab=VSS}
C {lab_pin.sym} 4120 -950 0 0 {name=l647 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4250 -1100 0 0 {name=MP32 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4270 -1130 0 0 {name=l648 lab=VDD}
C {lab_pin.sym} 4230 -1100 0 0 {name=l649 lab=b15}
C {lab_pin.sym} 4270 -1070 0 0 {name=l650 lab=ckdb}
C {lab_pin.sym} 4270 -1100 0 0 {name=l651 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4250 -950 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4270 -980 0 0 {name=l652 lab=ckdb}
C {lab_pin.sym} 4230 -950 0 0 {name=l653 lab=b15}
C {lab_pin.sym} 4270 -920 0 0 {name=l654 lab=VSS}
C {lab_pin.sym} 4270 -950 0 0 {name=l655 lab=VSS}
T {XI: local LD buffer, eight minimum inverters: sharpens LD's slow edge off the 150 fF spine before XLR (its setup was ~0.2 ns behind that edge at tt) and delays LD by ~0.25 ns, so that delta can exceed the odd register's clock-to-output} 2000 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=MP33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l656 lab=VDD}
C {lab_pin.sym} 1980 -250 0 0 {name=l657 lab=LD}
C {lab_pin.sym} 2020 -220 0 0 {name=l658 lab=ldi1}
C {lab_pin.sym} 2020 -250 0 0 {name=l659 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l660 lab=ldi1}
C {lab_pin.sym} 1980 -100 0 0 {name=l661 lab=LD}
C {lab_pin.sym} 2020 -70 0 0 {name=l662 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l663 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -250 0 0 {name=MP34 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -280 0 0 {name=l664 lab=VDD}
C {lab_pin.sym} 2130 -250 0 0 {name=l665 lab=ldi1}
C {lab_pin.sym} 2170 -220 0 0 {name=l666 lab=ldi2}
C {lab_pin.sym} 2170 -250 0 0 {name=l667 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -100 0 0 {name=MN34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -130 0 0 {name=l668 lab=ldi2}
C {lab_pin.sym} 2130 -100 0 0 {name=l669 lab=ldi1}
C {lab_pin.sym} 2170 -70 0 0 {name=l670 lab=VSS}
C {lab_pin.sym} 2170 -100 0 0 {name=l671 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -250 0 0 {name=MP35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -280 0 0 {name=l672 lab=VDD}
C {lab_pin.sym} 2280 -250 0 0 {name=l673 lab=ldi2}
C {lab_pin.sym} 2320 -220 0 0 {name=l674 lab=ldi3}
C {lab_pin.sym} 2320 -250 0 0 {name=l675 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MN35 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l676 lab=ldi3}
C {lab_pin.sym} 2280 -100 0 0 {name=l677 lab=ldi2}
C {lab_pin.sym} 2320 -70 0 0 {name=l678 lab=VSS}
C {lab_pin.sym} 2320 -100 0 0 {name=l679 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -250 0 0 {name=MP36 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -280 0 0 {name=l680 lab=VDD}
C {lab_pin.sym} 2430 -250 0 0 {name=l681 lab=ldi3}
C {lab_pin.sym} 2470 -220 0 0 {name=l682 lab=ldi4}
C {lab_pin.sym} 2470 -250 0 0 {name=l683 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -100 0 0 {name=MN36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2470 -130 0 0 {name=l684 lab=ldi4}
C {lab_pin.sym} 2430 -100 0 0 {name=l685 lab=ldi3}
C {lab_pin.sym} 2470 -70 0 0 {name=l686 lab=VSS}
C {lab_pin.sym} 2470 -100 0 0 {name=l687 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -250 0 0 {name=MP37 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 0 {name=l688 lab=VDD}
C {lab_pin.sym} 2580 -250 0 0 {name=l689 lab=ldi4}
C {lab_pin.sym} 2620 -220 0 0 {name=l690 lab=ldi5}
C {lab_pin.sym} 2620 -250 0 0 {name=l691 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MN37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l692 lab=ldi5}
C {lab_pin.sym} 2580 -100 0 0 {name=l693 lab=ldi4}
C {lab_pin.sym} 2620 -70 0 0 {name=l694 lab=VSS}
C {lab_pin.sym} 2620 -100 0 0 {name=l695 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -250 0 0 {name=MP38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -280 0 0 {name=l696 lab=VDD}
C {lab_pin.sym} 2730 -250 0 0 {name=l697 lab=ldi5}
C {lab_pin.sym} 2770 -220 0 0 {name=l698 lab=ldi6}
C {lab_pin.sym} 2770 -250 0 0 {name=l699 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -100 0 0 {name=MN38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -130 0 0 {name=l700 lab=ldi6}
C {lab_pin.sym} 2730 -100 0 0 {name=l701 lab=ldi5}
C {lab_pin.sym} 2770 -70 0 0 {name=l702 lab=VSS}
C {lab_pin.sym} 2770 -100 0 0 {name=l703 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -250 0 0 {name=MP39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -280 0 0 {name=l704 lab=VDD}
C {lab_pin.sym} 2880 -250 0 0 {name=l705 lab=ldi6}
C {lab_pin.sym} 2920 -220 0 0 {name=l706 lab=ldi7}
C {lab_pin.sym} 2920 -250 0 0 {name=l707 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MN39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 0 {name=l708 lab=ldi7}
C {lab_pin.sym} 2880 -100 0 0 {name=l709 lab=ldi6}
C {lab_pin.sym} 2920 -70 0 0 {name=l710 lab=VSS}
C {lab_pin.sym} 2920 -100 0 0 {name=l711 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -250 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -280 0 0 {name=l712 lab=VDD}
C {lab_pin.sym} 3030 -250 0 0 {name=l713 lab=ldi7}
C {lab_pin.sym} 3070 -220 0 0 {name=l714 lab=ldl}
C {lab_pin.sym} 3070 -250 0 0 {name=l715 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -100 0 0 {name=MN40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3070 -130 0 0 {name=l716 lab=ldl}
C {lab_pin.sym} 3030 -100 0 0 {name=l717 lab=ldi7}
C {lab_pin.sym} 3070 -70 0 0 {name=l718 lab=VSS}
C {lab_pin.sym} 3070 -100 0 0 {name=l719 lab=VSS}
T {XLR: LD retimed on CKD rising; LDRB = !LDR (1.0/2.0, drives the eight load selects)} 900 -400 0 0 0.2 0.2 {}
C {cells/dffr.sym} 1000 -200 0 0 {name=XLR}
C {lab_pin.sym} 940 -240 0 0 {name=l105 lab=ldl}
C {lab_pin.sym} 940 -220 0 0 {name=l106 lab=ckd}
C {lab_pin.sym} 940 -200 0 0 {name=l107 lab=ckdb}
C {lab_pin.sym} 940 -180 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1060 -240 0 0 {name=l109 lab=ldr}
C {lab_pin.sym} 1060 -200 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1060 -180 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MP41 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 1180 -250 0 0 {name=l113 lab=ldr}
C {lab_pin.sym} 1220 -220 0 0 {name=l114 lab=ldrb}
C {lab_pin.sym} 1220 -250 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l116 lab=ldrb}
C {lab_pin.sym} 1180 -100 0 0 {name=l117 lab=ldr}
C {lab_pin.sym} 1220 -70 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l119 lab=VSS}
T {holding register XH0..XH7 on CKD rising, loads when LDR is high} -100 50 0 0 0.2 0.2 {}
C {cells/hbit.sym} 0 200 0 0 {name=XH0}
C {lab_pin.sym} -60 160 0 0 {name=l120 lab=e3q}
C {lab_pin.sym} -60 180 0 0 {name=l121 lab=ldr}
C {lab_pin.sym} -60 200 0 0 {name=l122 lab=ldrb}
C {lab_pin.sym} -60 220 0 0 {name=l123 lab=ckd}
C {lab_pin.sym} -60 240 0 0 {name=l124 lab=ckdb}
C {lab_pin.sym} 60 160 0 0 {name=l125 lab=Q0}
C {lab_pin.sym} 60 240 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 60 260 0 0 {name=l127 lab=VSS}
C {cells/hbit.sym} 250 200 0 0 {name=XH1}
C {lab_pin.sym} 190 160 0 0 {name=l128 lab=o3q}
C {lab_pin.sym} 190 180 0 0 {name=l129 lab=ldr}
C {lab_pin.sym} 190 200 0 0 {name=l130 lab=ldrb}
C {lab_pin.sym} 190 220 0 0 {name=l131 lab=ckd}
C {lab_pin.sym} 190 240 0 0 {name=l132 lab=ckdb}
C {lab_pin.sym} 310 160 0 0 {name=l133 lab=Q1}
C {lab_pin.sym} 310 240 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 310 260 0 0 {name=l135 lab=VSS}
C {cells/hbit.sym} 500 200 0 0 {name=XH2}
C {lab_pin.sym} 440 160 0 0 {name=l136 lab=e2q}
C {lab_pin.sym} 440 180 0 0 {name=l137 lab=ldr}
C {lab_pin.sym} 440 200 0 0 {name=l138 lab=ldrb}
C {lab_pin.sym} 440 220 0 0 {name=l139 lab=ckd}
C {lab_pin.sym} 440 240 0 0 {name=l140 lab=ckdb}
C {lab_pin.sym} 560 160 0 0 {name=l141 lab=Q2}
C {lab_pin.sym} 560 240 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 560 260 0 0 {name=l143 lab=VSS}
C {cells/hbit.sym} 750 200 0 0 {name=XH3}
C {lab_pin.sym} 690 160 0 0 {name=l144 lab=o2q}
C {lab_pin.sym} 690 180 0 0 {name=l145 lab=ldr}
C {lab_pin.sym} 690 200 0 0 {name=l146 lab=ldrb}
C {lab_pin.sym} 690 220 0 0 {name=l147 lab=ckd}
C {lab_pin.sym} 690 240 0 0 {name=l148 lab=ckdb}
C {lab_pin.sym} 810 160 0 0 {name=l149 lab=Q3}
C {lab_pin.sym} 810 240 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 810 260 0 0 {name=l151 lab=VSS}
C {cells/hbit.sym} 0 450 0 0 {name=XH4}
C {lab_pin.sym} -60 410 0 0 {name=l152 lab=e1q}
C {lab_pin.sym} -60 430 0 0 {name=l153 lab=ldr}
C {lab_pin.sym} -60 450 0 0 {name=l154 lab=ldrb}
C {lab_pin.sym} -60 470 0 0 {name=l155 lab=ckd}
C {lab_pin.sym} -60 490 0 0 {name=l156 lab=ckdb}
C {lab_pin.sym} 60 410 0 0 {name=l157 lab=Q4}
C {lab_pin.sym} 60 490 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 60 510 0 0 {name=l159 lab=VSS}
C {cells/hbit.sym} 250 450 0 0 {name=XH5}
C {lab_pin.sym} 190 410 0 0 {name=l160 lab=o1q}
C {lab_pin.sym} 190 430 0 0 {name=l161 lab=ldr}
C {lab_pin.sym} 190 450 0 0 {name=l162 lab=ldrb}
C {lab_pin.sym} 190 470 0 0 {name=l163 lab=ckd}
C {lab_pin.sym} 190 490 0 0 {name=l164 lab=ckdb}
C {lab_pin.sym} 310 410 0 0 {name=l165 lab=Q5}
C {lab_pin.sym} 310 490 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 310 510 0 0 {name=l167 lab=VSS}
C {cells/hbit.sym} 500 450 0 0 {name=XH6}
C {lab_pin.sym} 440 410 0 0 {name=l168 lab=e0q}
C {lab_pin.sym} 440 430 0 0 {name=l169 lab=ldr}
C {lab_pin.sym} 440 450 0 0 {name=l170 lab=ldrb}
C {lab_pin.sym} 440 470 0 0 {name=l171 lab=ckd}
C {lab_pin.sym} 440 490 0 0 {name=l172 lab=ckdb}
C {lab_pin.sym} 560 410 0 0 {name=l173 lab=Q6}
C {lab_pin.sym} 560 490 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 560 510 0 0 {name=l175 lab=VSS}
C {cells/hbit.sym} 750 450 0 0 {name=XH7}
C {lab_pin.sym} 690 410 0 0 {name=l176 lab=o0q}
C {lab_pin.sym} 690 430 0 0 {name=l177 lab=ldr}
C {lab_pin.sym} 690 450 0 0 {name=l178 lab=ldrb}
C {lab_pin.sym} 690 470 0 0 {name=l179 lab=ckd}
C {lab_pin.sym} 690 490 0 0 {name=l180 lab=ckdb}
C {lab_pin.sym} 810 410 0 0 {name=l181 lab=Q7}
C {lab_pin.sym} 810 490 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 810 510 0 0 {name=l183 lab=VSS}
