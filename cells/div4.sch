v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: the shared divide-by-4 of the strobed clock (CK/CKB from the c2c at the spine's head), gated by EN on whole cycles (design review R7).
Every flop is the unit cell dffr (cells/dffr.sch, static: div4 must hold its state with the clock stopped, while clkdet's EN falls).
EN (from clkdet) -> reset synchroniser XS1, XS2 (cleared while EN is low, released on a CK rising edge) -> ENS; RST = !ENS clears A, NB and the LD flop.
Counter: a 2-bit Johnson counter A <= NB (= !B), NB <= !A (B <= A). Cleared, it waits in state A=0, B=1 (state 01); it then runs 00, 10, 11, 01, ...
WCK = A: high two CK periods, low two; no illegal state, so no lock-up. The LD flop XL captures the state-00 decode NOR(A, B) on CK falling: with c(m)
the CK rising edge that raises WCK, LD is high from c(m-1) + T/2 to c(m) + T/2, each plus LD's clock-to-output t_LD (launch edge: notes below).} -700 -1300 0 0 0.3 0.3 {}
T {LD launch edge. Each lane's XLR samples LD on its lane clock's falling edge of cycle m - 1, delayed by two inverters (deser), i.e. at
c(m-1) + D + T/2 + delta, D the lane's clock behind this cell's clock (deskew code 0..31 and the two c2c cells). Launched on CK falling, LD is high
over the same half-period phase of the cycle: the sample is right for D from t_LD - delta + setup to 1.25 ns + t_LD - delta - hold, a window 1.25 ns less
setup and hold wide, placed by t_LD - delta (this flop and buffer into the LD spine against the lane's two inverters: CMOS delays on one die and supply,
which track each other). Launched on CK rising, the window would need t_LD - delta near -0.3 ns or 0.95 ns: chains of ~0.6 ns.} } -700 -1040 0 0 0.2 0.2 {}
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
T {AB = !A: 2.52/1.26 (XNB's input and the WCK driver)} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MP3 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l46 lab=a}
C {lab_pin.sym} 720 -120 0 0 {name=l47 lab=ab}
C {lab_pin.sym} 720 -150 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l49 lab=ab}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=a}
C {lab_pin.sym} 720 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l52 lab=VSS}
T {BQ = !NB (0.84/0.42 um); LDD = NOR(A, B): state 00, one CK period in four, the period before WCK rises} } 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l54 lab=a}
C {lab_pin.sym} 20 280 0 0 {name=l55 lab=ldp}
C {lab_pin.sym} 20 250 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=ldp}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=bq}
C {lab_pin.sym} 20 430 0 0 {name=l59 lab=ldd}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l61 lab=ldd}
C {lab_pin.sym} 180 250 0 0 {name=l62 lab=a}
C {lab_pin.sym} 220 280 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=ldd}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=bq}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=VSS}
T {XL: LD flop on CK falling (CK and CKB swapped), cleared by RST (no LD pulse while held)} } 400 100 0 0 0.2 0.2 {}
C {cells/dffr.sym} 500 300 0 0 {name=XL}
C {lab_pin.sym} 440 260 0 0 {name=l69 lab=ldd}
C {lab_pin.sym} 440 280 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 440 300 0 0 {name=l71 lab=CK}
C {lab_pin.sym} 440 320 0 0 {name=l72 lab=rst}
C {lab_pin.sym} 560 260 0 0 {name=l73 lab=ldq}
C {lab_pin.sym} 560 300 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 560 320 0 0 {name=l75 lab=VSS}
T {LD buffer: drives the LD spine to eight lanes (lane/clkpath.spice and the bench: 160 fF): 2.52/1.26 then 12/6 um, for a sharp LD edge
at each lane's XLR (its setup at ss, VDD - 90 mV, grew to ~0.23 ns behind the 6/3 um driver's edge, design-time)} } 700 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MP6 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 780 250 0 0 {name=l77 lab=ldq}
C {lab_pin.sym} 820 280 0 0 {name=l78 lab=ldb}
C {lab_pin.sym} 820 250 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l80 lab=ldb}
C {lab_pin.sym} 780 400 0 0 {name=l81 lab=ldq}
C {lab_pin.sym} 820 430 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MP7 L=0.15 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l85 lab=ldb}
C {lab_pin.sym} 1020 280 0 0 {name=l86 lab=LD}
C {lab_pin.sym} 1020 250 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN7 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l88 lab=LD}
C {lab_pin.sym} 980 400 0 0 {name=l89 lab=ldb}
C {lab_pin.sym} 1020 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l91 lab=VSS}
T {WCK driver from AB: 8/4 um into the logic clock root (800 um to the logic, 160 fF). The holding register loads in the high phase of the lane clock's
cycle m with no delay chain, so Q changes D + ~0.2 ns after c(m) (deser), and WCK, t_cq + one inverter after c(m), needs no chain to keep Q 0.3-1.5 ns behind it
over the span of D (the former holding register, clocked 0.55 ns late, needed fourteen inverters here)} } 700 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 650 0 0 {name=MP18 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 620 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 3580 650 0 0 {name=l257 lab=ab}
C {lab_pin.sym} 3620 680 0 0 {name=l258 lab=WCK}
C {lab_pin.sym} 3620 650 0 0 {name=l259 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MN18 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l260 lab=WCK}
C {lab_pin.sym} 3580 800 0 0 {name=l261 lab=ab}
C {lab_pin.sym} 3620 830 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 3620 800 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 250 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 220 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} -270 250 0 0 {name=l301 lab=nbq}
C {lab_pin.sym} -230 280 0 0 {name=l302 lab=bq}
C {lab_pin.sym} -230 250 0 0 {name=l303 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 400 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 370 0 0 {name=l304 lab=bq}
C {lab_pin.sym} -270 400 0 0 {name=l305 lab=nbq}
C {lab_pin.sym} -230 430 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} -230 400 0 0 {name=l307 lab=VSS}
