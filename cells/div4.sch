v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: the shared divide-by-4 of the strobed clock (CK/CKB from the c2c at the spine's head), gated by EN on whole cycles (design review R7).
Every flop is the unit cell dffr (cells/dffr.sch) capturing on CK rising.
EN (from clkdet) -> reset synchroniser XS1, XS2 (cleared while EN is low, released on a CK rising edge) -> ENS; RST = !ENS clears A, NB and the LD flop.
Counter: a 2-bit Johnson counter A <= NB (= !B), NB <= !A (B <= A). Cleared, it waits in state A=0, B=1 (state 01); it then runs 00, 10, 11, 01, ...
WCK = A: high two CK periods, low two; no illegal state, so no lock-up. LD flop XL captures the state-01 decode NOR(A, NB): LD is high from c(m-1) to c(m),
each plus LD's clock-to-output, where c(m) is the CK rising edge that raises WCK (launch edge: CK rising; the choice is explained in the notes below).} -700 -1300 0 0 0.3 0.3 {}
T {LD launch edge. Each lane samples LD on its own deserialiser clock delayed by a chain of inverters (deser: XLR on CKD), i.e. at c(m-1) + d + delta, where d is the lane's
deserialiser clock behind this cell's clock (deskew code 0..31 plus the lane's c2c) and delta the local chain. The sample is right when LD's rise precedes it by a setup time
(d_min + delta > t_LD + setup) and its fall follows the next sample (delta < t_LD - hold), t_LD being LD's clock-to-output here. LD launched on CK rising puts both
conditions on delta - t_LD, two inverter chains on the same die and supply that track each other; launched on CK falling the same window needs delta ~ t_LD + 0.6 ns.} -700 -1040 0 0 0.2 0.2 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=CK}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=CKB}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=EN}
C {opin.sym} -700 -480 0 0 {name=p4 lab=WCK}
C {opin.sym} -700 -440 0 0 {name=p5 lab=LD}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p7 lab=VSS}
T {ENB = !EN: minimum inverter, one gate load on EN} -320 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -550 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -580 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -320 -550 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -280 -520 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -280 -550 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -320 -400 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -280 -370 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -400 0 0 {name=l8 lab=VSS}
T {XS1, XS2: reset synchroniser (two flops against metastability when EN rises near a CK edge)} 0 -700 0 0 0.2 0.2 {}
C {cells/dffr.sym} 100 -500 0 0 {name=XS1}
C {lab_pin.sym} 40 -540 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 40 -520 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 40 -500 0 0 {name=l11 lab=CKB}
C {lab_pin.sym} 40 -480 0 0 {name=l12 lab=enb}
C {lab_pin.sym} 160 -540 0 0 {name=l13 lab=s1q}
C {lab_pin.sym} 160 -500 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 160 -480 0 0 {name=l15 lab=VSS}
C {cells/dffr.sym} 400 -500 0 0 {name=XS2}
C {lab_pin.sym} 340 -540 0 0 {name=l16 lab=s1q}
C {lab_pin.sym} 340 -520 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 340 -500 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 340 -480 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 460 -540 0 0 {name=l20 lab=ens}
C {lab_pin.sym} 460 -500 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 460 -480 0 0 {name=l22 lab=VSS}
T {RST = !ENS: 1.26/0.64, drives three flop clears} 600 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -550 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -580 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 680 -550 0 0 {name=l24 lab=ens}
C {lab_pin.sym} 720 -520 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 720 -550 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 680 -400 0 0 {name=l28 lab=ens}
C {lab_pin.sym} 720 -370 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 720 -400 0 0 {name=l30 lab=VSS}
T {XA, XNB: Johnson counter, A <= NB, NB <= !A; both cleared by RST (state A=0, B=1)} 0 -300 0 0 0.2 0.2 {}
C {cells/dffr.sym} 100 -100 0 0 {name=XA}
C {lab_pin.sym} 40 -140 0 0 {name=l31 lab=nbq}
C {lab_pin.sym} 40 -120 0 0 {name=l32 lab=CK}
C {lab_pin.sym} 40 -100 0 0 {name=l33 lab=CKB}
C {lab_pin.sym} 40 -80 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 160 -140 0 0 {name=l35 lab=a}
C {lab_pin.sym} 160 -100 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 160 -80 0 0 {name=l37 lab=VSS}
C {cells/dffr.sym} 400 -100 0 0 {name=XNB}
C {lab_pin.sym} 340 -140 0 0 {name=l38 lab=ab}
C {lab_pin.sym} 340 -120 0 0 {name=l39 lab=CK}
C {lab_pin.sym} 340 -100 0 0 {name=l40 lab=CKB}
C {lab_pin.sym} 340 -80 0 0 {name=l41 lab=rst}
C {lab_pin.sym} 460 -140 0 0 {name=l42 lab=nbq}
C {lab_pin.sym} 460 -100 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 460 -80 0 0 {name=l44 lab=VSS}
T {AB = !A: 1.26/0.64 (XNB's input and the WCK chain)} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l46 lab=a}
C {lab_pin.sym} 720 -120 0 0 {name=l47 lab=ab}
C {lab_pin.sym} 720 -150 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l49 lab=ab}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=a}
C {lab_pin.sym} 720 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l52 lab=VSS}
T {LDD = NOR(A, NB): state 01, one CK period in four} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l54 lab=a}
C {lab_pin.sym} 20 280 0 0 {name=l55 lab=ldp}
C {lab_pin.sym} 20 250 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=ldp}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=nbq}
C {lab_pin.sym} 20 430 0 0 {name=l59 lab=ldd}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l61 lab=ldd}
C {lab_pin.sym} 180 250 0 0 {name=l62 lab=a}
C {lab_pin.sym} 220 280 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=ldd}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=nbq}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=VSS}
T {XL: LD flop on CK rising, cleared by RST (no LD pulse while held)} 400 100 0 0 0.2 0.2 {}
C {cells/dffr.sym} 500 300 0 0 {name=XL}
C {lab_pin.sym} 440 260 0 0 {name=l69 lab=ldd}
C {lab_pin.sym} 440 280 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 440 300 0 0 {name=l71 lab=CKB}
C {lab_pin.sym} 440 320 0 0 {name=l72 lab=rst}
C {lab_pin.sym} 560 260 0 0 {name=l73 lab=ldq}
C {lab_pin.sym} 560 300 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 560 320 0 0 {name=l75 lab=VSS}
T {LD buffer: drives the LD spine to eight lanes (bench: 150 fF): 1.68/0.84 then 6/3 um} 700 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 780 250 0 0 {name=l77 lab=ldq}
C {lab_pin.sym} 820 280 0 0 {name=l78 lab=ldb}
C {lab_pin.sym} 820 250 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l80 lab=ldb}
C {lab_pin.sym} 780 400 0 0 {name=l81 lab=ldq}
C {lab_pin.sym} 820 430 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MP7 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l85 lab=ldb}
C {lab_pin.sym} 1020 280 0 0 {name=l86 lab=LD}
C {lab_pin.sym} 1020 250 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN7 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l88 lab=LD}
C {lab_pin.sym} 980 400 0 0 {name=l89 lab=ldb}
C {lab_pin.sym} 1020 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l91 lab=VSS}
T {WCK chain from AB: fourteen inverters 1.26/0.64 um (MP8-MP17, MP19-MP22), then 4/2 um into the logic clock root (bench: 50 fF). Its length makes Q[7:0] change 0.3-1.5 ns after WCK rises over the whole span of lane-clock lags (deser: Q changes d + delta + t_cq after the shared clock's edge; WCK here after t_cq + this chain, which tracks delta). Ten inverters left Q at up to 1.587 ns after WCK at ss_cold (span's upper end, 1.27 ns); four more (~40-55 ps each, tt-ss) put WCK ~0.16-0.21 ns later and centre Q in the window: ss max ~1.38 ns, ff min ~0.53 ns (even count keeps WCK's polarity)} 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MP8 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 780 650 0 0 {name=l93 lab=ab}
C {lab_pin.sym} 820 680 0 0 {name=l94 lab=w1}
C {lab_pin.sym} 820 650 0 0 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN8 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l96 lab=w1}
C {lab_pin.sym} 780 800 0 0 {name=l97 lab=ab}
C {lab_pin.sym} 820 830 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MP9 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 980 650 0 0 {name=l101 lab=w1}
C {lab_pin.sym} 1020 680 0 0 {name=l102 lab=w2}
C {lab_pin.sym} 1020 650 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN9 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l104 lab=w2}
C {lab_pin.sym} 980 800 0 0 {name=l105 lab=w1}
C {lab_pin.sym} 1020 830 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=MP10 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 620 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 1180 650 0 0 {name=l109 lab=w2}
C {lab_pin.sym} 1220 680 0 0 {name=l110 lab=w3}
C {lab_pin.sym} 1220 650 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN10 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l112 lab=w3}
C {lab_pin.sym} 1180 800 0 0 {name=l113 lab=w2}
C {lab_pin.sym} 1220 830 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 650 0 0 {name=MP11 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 620 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 1380 650 0 0 {name=l201 lab=w3}
C {lab_pin.sym} 1420 680 0 0 {name=l202 lab=w4}
C {lab_pin.sym} 1420 650 0 0 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MN11 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l204 lab=w4}
C {lab_pin.sym} 1380 800 0 0 {name=l205 lab=w3}
C {lab_pin.sym} 1420 830 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MP12 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 620 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 1580 650 0 0 {name=l209 lab=w4}
C {lab_pin.sym} 1620 680 0 0 {name=l210 lab=w5}
C {lab_pin.sym} 1620 650 0 0 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MN12 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l212 lab=w5}
C {lab_pin.sym} 1580 800 0 0 {name=l213 lab=w4}
C {lab_pin.sym} 1620 830 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 650 0 0 {name=MP13 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 1780 650 0 0 {name=l217 lab=w5}
C {lab_pin.sym} 1820 680 0 0 {name=l218 lab=w6}
C {lab_pin.sym} 1820 650 0 0 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MN13 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l220 lab=w6}
C {lab_pin.sym} 1780 800 0 0 {name=l221 lab=w5}
C {lab_pin.sym} 1820 830 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=MP14 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 620 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 1980 650 0 0 {name=l225 lab=w6}
C {lab_pin.sym} 2020 680 0 0 {name=l226 lab=w7}
C {lab_pin.sym} 2020 650 0 0 {name=l227 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MN14 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l228 lab=w7}
C {lab_pin.sym} 1980 800 0 0 {name=l229 lab=w6}
C {lab_pin.sym} 2020 830 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 650 0 0 {name=MP15 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 620 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 2180 650 0 0 {name=l233 lab=w7}
C {lab_pin.sym} 2220 680 0 0 {name=l234 lab=w8}
C {lab_pin.sym} 2220 650 0 0 {name=l235 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MN15 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l236 lab=w8}
C {lab_pin.sym} 2180 800 0 0 {name=l237 lab=w7}
C {lab_pin.sym} 2220 830 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 2220 800 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 650 0 0 {name=MP16 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 620 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 2380 650 0 0 {name=l241 lab=w8}
C {lab_pin.sym} 2420 680 0 0 {name=l242 lab=w9}
C {lab_pin.sym} 2420 650 0 0 {name=l243 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MN16 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l244 lab=w9}
C {lab_pin.sym} 2380 800 0 0 {name=l245 lab=w8}
C {lab_pin.sym} 2420 830 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 650 0 0 {name=MP17 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 620 0 0 {name=l248 lab=VDD}
C {lab_pin.sym} 2580 650 0 0 {name=l249 lab=w9}
C {lab_pin.sym} 2620 680 0 0 {name=l250 lab=w10}
C {lab_pin.sym} 2620 650 0 0 {name=l251 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MN17 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l252 lab=w10}
C {lab_pin.sym} 2580 800 0 0 {name=l253 lab=w9}
C {lab_pin.sym} 2620 830 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 2620 800 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 650 0 0 {name=MP18 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 620 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 3580 650 0 0 {name=l257 lab=w14}
C {lab_pin.sym} 3620 680 0 0 {name=l258 lab=WCK}
C {lab_pin.sym} 3620 650 0 0 {name=l259 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MN18 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l260 lab=WCK}
C {lab_pin.sym} 3580 800 0 0 {name=l261 lab=w14}
C {lab_pin.sym} 3620 830 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 3620 800 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 650 0 0 {name=MP19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 620 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 2780 650 0 0 {name=l265 lab=w10}
C {lab_pin.sym} 2820 680 0 0 {name=l266 lab=w11}
C {lab_pin.sym} 2820 650 0 0 {name=l267 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MN19 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l268 lab=w11}
C {lab_pin.sym} 2780 800 0 0 {name=l269 lab=w10}
C {lab_pin.sym} 2820 830 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 2820 800 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 650 0 0 {name=MP20 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 620 0 0 {name=l272 lab=VDD}
C {lab_pin.sym} 2980 650 0 0 {name=l273 lab=w11}
C {lab_pin.sym} 3020 680 0 0 {name=l274 lab=w12}
C {lab_pin.sym} 3020 650 0 0 {name=l275 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MN20 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l276 lab=w12}
C {lab_pin.sym} 2980 800 0 0 {name=l277 lab=w11}
C {lab_pin.sym} 3020 830 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 3020 800 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 650 0 0 {name=MP21 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 620 0 0 {name=l280 lab=VDD}
C {lab_pin.sym} 3180 650 0 0 {name=l281 lab=w12}
C {lab_pin.sym} 3220 680 0 0 {name=l282 lab=w13}
C {lab_pin.sym} 3220 650 0 0 {name=l283 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=MN21 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l284 lab=w13}
C {lab_pin.sym} 3180 800 0 0 {name=l285 lab=w12}
C {lab_pin.sym} 3220 830 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 3220 800 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 650 0 0 {name=MP22 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 620 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 3380 650 0 0 {name=l289 lab=w13}
C {lab_pin.sym} 3420 680 0 0 {name=l290 lab=w14}
C {lab_pin.sym} 3420 650 0 0 {name=l291 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 800 0 0 {name=MN22 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l292 lab=w14}
C {lab_pin.sym} 3380 800 0 0 {name=l293 lab=w13}
C {lab_pin.sym} 3420 830 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 3420 800 0 0 {name=l295 lab=VSS}
