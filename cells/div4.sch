v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: shared divide-by-4 of the strobed clock CKS (CK/CKB). Static CMOS master-slave flops (clocked-inverter latches with clocked keepers), so state holds with the clock stopped.} -400 -400 0 0 0.3 0.3 {}
T {EN (from clkdet) -> reset synchroniser S1,S2 (asynchronous clear, release on CK rising) -> ENS; while ENS is low A and the LD flop are cleared and B is set: EN low holds WCK and LD low; EN high starts the count on a whole CK cycle.} -400 -360 0 0 0.3 0.3 {}
T {Counter: 2-bit Johnson (A <= !B, B <= A) on CK rising: states 01 (held), 00, 10, 11, 01, ...; WCK = A: high 2 CK periods, low 2 (no illegal state, so no lock-up). First WCK rise: the second CK rising edge after ENS rises.} -400 -320 0 0 0.3 0.3 {}
T {LD: flop on CK falling, D = NOR(A,!B) (state 01): with c(m) the CK rising edge that raises WCK, LD is high from the CK falling edge before c(m-1) to the one after c(m-1)} -400 -280 0 0 0.3 0.3 {}
T {(each plus LD's clock-to-output): one CK period centred on c(m-1) + tcq. Each lane retimes it on its own CKL rising edge after c(m-1), i.e. c(m-1) + lane-clock delay.} -400 -240 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {lab_pin.sym} -400 0 0 0 {name=lp1 lab=CK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CKB}
C {lab_pin.sym} -400 40 0 0 {name=lp2 lab=CKB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {lab_pin.sym} -400 80 0 0 {name=lp3 lab=EN}
C {opin.sym} -400 120 0 0 {name=p4 lab=WCK}
C {lab_pin.sym} -400 120 0 0 {name=lp4 lab=WCK}
C {opin.sym} -400 160 0 0 {name=p5 lab=LD}
C {lab_pin.sym} -400 160 0 0 {name=lp5 lab=LD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {lab_pin.sym} -400 200 0 0 {name=lp6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -400 240 0 0 {name=lp7 lab=VSS}
T {input inverter EN -> ENB (reset of the synchroniser): min devices, one gate load on EN} 0 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {S1: reset synchroniser flop 1 (D = VDD), captures on CK rising (master transparent while CKB high); min-size keepers, 0.64/1.26 forward devices for 800 MHz at ss_cold 1.62 V} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=s1_m_tp}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l13 lab=s1_m_tp}
C {lab_pin.sym} 180 240 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=s1_m}
C {lab_pin.sym} 220 240 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l17 lab=s1_m}
C {lab_pin.sym} 380 240 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=s1_m_tn}
C {lab_pin.sym} 420 240 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l21 lab=s1_m_tn}
C {lab_pin.sym} 580 240 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 240 0 0 {name=l26 lab=s1_m}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=s1_mb_pn}
C {lab_pin.sym} 820 240 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l29 lab=s1_mb_pn}
C {lab_pin.sym} 980 240 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1020 270 0 0 {name=l31 lab=s1_mb}
C {lab_pin.sym} 1020 240 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l33 lab=s1_mb}
C {lab_pin.sym} 1180 240 0 0 {name=l34 lab=s1_m}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 240 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 0 {name=l37 lab=s1_mb}
C {lab_pin.sym} 1380 240 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1420 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 240 0 0 {name=l42 lab=s1_mb}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=s1_m_tpf}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l45 lab=s1_m_tpf}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 1820 270 0 0 {name=l47 lab=s1_m}
C {lab_pin.sym} 1820 240 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l49 lab=s1_m}
C {lab_pin.sym} 1980 240 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=s1_m_tnf}
C {lab_pin.sym} 2020 240 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 0 {name=l53 lab=s1_m_tnf}
C {lab_pin.sym} 2180 240 0 0 {name=l54 lab=s1_mb}
C {lab_pin.sym} 2220 270 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2220 240 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M15 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=s1_mb}
C {lab_pin.sym} 20 510 0 0 {name=l59 lab=s1_s_tp}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l61 lab=s1_s_tp}
C {lab_pin.sym} 180 480 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 220 510 0 0 {name=l63 lab=s1_s}
C {lab_pin.sym} 220 480 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l65 lab=s1_s}
C {lab_pin.sym} 380 480 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 420 510 0 0 {name=l67 lab=s1_s_tn}
C {lab_pin.sym} 420 480 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l69 lab=s1_s_tn}
C {lab_pin.sym} 580 480 0 0 {name=l70 lab=s1_mb}
C {lab_pin.sym} 620 510 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M19 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l74 lab=s1_s}
C {lab_pin.sym} 820 510 0 0 {name=l75 lab=s1q_pn}
C {lab_pin.sym} 820 480 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=M20 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l77 lab=s1q_pn}
C {lab_pin.sym} 980 480 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1020 510 0 0 {name=l79 lab=s1q}
C {lab_pin.sym} 1020 480 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M21 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l81 lab=s1q}
C {lab_pin.sym} 1180 480 0 0 {name=l82 lab=s1_s}
C {lab_pin.sym} 1220 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M22 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l85 lab=s1q}
C {lab_pin.sym} 1380 480 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1420 510 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 480 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 480 0 0 {name=l90 lab=s1q}
C {lab_pin.sym} 1620 510 0 0 {name=l91 lab=s1_s_tpf}
C {lab_pin.sym} 1620 480 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l93 lab=s1_s_tpf}
C {lab_pin.sym} 1780 480 0 0 {name=l94 lab=CK}
C {lab_pin.sym} 1820 510 0 0 {name=l95 lab=s1_s}
C {lab_pin.sym} 1820 480 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l97 lab=s1_s}
C {lab_pin.sym} 1980 480 0 0 {name=l98 lab=CKB}
C {lab_pin.sym} 2020 510 0 0 {name=l99 lab=s1_s_tnf}
C {lab_pin.sym} 2020 480 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l101 lab=s1_s_tnf}
C {lab_pin.sym} 2180 480 0 0 {name=l102 lab=s1q}
C {lab_pin.sym} 2220 510 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2220 480 0 0 {name=l104 lab=VSS}
T {S2: reset synchroniser flop 2, second stage against metastability when EN rises near a CK edge} 0 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M27 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l106 lab=s1q}
C {lab_pin.sym} 20 750 0 0 {name=l107 lab=s2_m_tp}
C {lab_pin.sym} 20 720 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l109 lab=s2_m_tp}
C {lab_pin.sym} 180 720 0 0 {name=l110 lab=CK}
C {lab_pin.sym} 220 750 0 0 {name=l111 lab=s2_m}
C {lab_pin.sym} 220 720 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M29 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l113 lab=s2_m}
C {lab_pin.sym} 380 720 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 420 750 0 0 {name=l115 lab=s2_m_tn}
C {lab_pin.sym} 420 720 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=M30 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l117 lab=s2_m_tn}
C {lab_pin.sym} 580 720 0 0 {name=l118 lab=s1q}
C {lab_pin.sym} 620 750 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 620 720 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=M31 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 780 720 0 0 {name=l122 lab=s2_m}
C {lab_pin.sym} 820 750 0 0 {name=l123 lab=s2_mb_pn}
C {lab_pin.sym} 820 720 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l125 lab=s2_mb_pn}
C {lab_pin.sym} 980 720 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 1020 750 0 0 {name=l127 lab=s2_mb}
C {lab_pin.sym} 1020 720 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M33 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l129 lab=s2_mb}
C {lab_pin.sym} 1180 720 0 0 {name=l130 lab=s2_m}
C {lab_pin.sym} 1220 750 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=M34 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l133 lab=s2_mb}
C {lab_pin.sym} 1380 720 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 1420 750 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1420 720 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1580 720 0 0 {name=l138 lab=s2_mb}
C {lab_pin.sym} 1620 750 0 0 {name=l139 lab=s2_m_tpf}
C {lab_pin.sym} 1620 720 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l141 lab=s2_m_tpf}
C {lab_pin.sym} 1780 720 0 0 {name=l142 lab=CKB}
C {lab_pin.sym} 1820 750 0 0 {name=l143 lab=s2_m}
C {lab_pin.sym} 1820 720 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l145 lab=s2_m}
C {lab_pin.sym} 1980 720 0 0 {name=l146 lab=CK}
C {lab_pin.sym} 2020 750 0 0 {name=l147 lab=s2_m_tnf}
C {lab_pin.sym} 2020 720 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 0 {name=l149 lab=s2_m_tnf}
C {lab_pin.sym} 2180 720 0 0 {name=l150 lab=s2_mb}
C {lab_pin.sym} 2220 750 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2220 720 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M39 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l154 lab=s2_mb}
C {lab_pin.sym} 20 990 0 0 {name=l155 lab=s2_s_tp}
C {lab_pin.sym} 20 960 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=M40 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l157 lab=s2_s_tp}
C {lab_pin.sym} 180 960 0 0 {name=l158 lab=CKB}
C {lab_pin.sym} 220 990 0 0 {name=l159 lab=s2_s}
C {lab_pin.sym} 220 960 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M41 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l161 lab=s2_s}
C {lab_pin.sym} 380 960 0 0 {name=l162 lab=CK}
C {lab_pin.sym} 420 990 0 0 {name=l163 lab=s2_s_tn}
C {lab_pin.sym} 420 960 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l165 lab=s2_s_tn}
C {lab_pin.sym} 580 960 0 0 {name=l166 lab=s2_mb}
C {lab_pin.sym} 620 990 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M43 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 780 960 0 0 {name=l170 lab=s2_s}
C {lab_pin.sym} 820 990 0 0 {name=l171 lab=ens_pn}
C {lab_pin.sym} 820 960 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=M44 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l173 lab=ens_pn}
C {lab_pin.sym} 980 960 0 0 {name=l174 lab=enb}
C {lab_pin.sym} 1020 990 0 0 {name=l175 lab=ens}
C {lab_pin.sym} 1020 960 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l177 lab=ens}
C {lab_pin.sym} 1180 960 0 0 {name=l178 lab=s2_s}
C {lab_pin.sym} 1220 990 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=M46 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l181 lab=ens}
C {lab_pin.sym} 1380 960 0 0 {name=l182 lab=enb}
C {lab_pin.sym} 1420 990 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1420 960 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 960 0 0 {name=l186 lab=ens}
C {lab_pin.sym} 1620 990 0 0 {name=l187 lab=s2_s_tpf}
C {lab_pin.sym} 1620 960 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l189 lab=s2_s_tpf}
C {lab_pin.sym} 1780 960 0 0 {name=l190 lab=CK}
C {lab_pin.sym} 1820 990 0 0 {name=l191 lab=s2_s}
C {lab_pin.sym} 1820 960 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l193 lab=s2_s}
C {lab_pin.sym} 1980 960 0 0 {name=l194 lab=CKB}
C {lab_pin.sym} 2020 990 0 0 {name=l195 lab=s2_s_tnf}
C {lab_pin.sym} 2020 960 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l197 lab=s2_s_tnf}
C {lab_pin.sym} 2180 960 0 0 {name=l198 lab=ens}
C {lab_pin.sym} 2220 990 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2220 960 0 0 {name=l200 lab=VSS}
T {RST = !ENS: drives the clears of A and the LD flop (4 NOR2 gate loads; B is set by ENS itself): 0.64/1.26} 0 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M51 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l202 lab=ens}
C {lab_pin.sym} 20 1230 0 0 {name=l203 lab=rst}
C {lab_pin.sym} 20 1200 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M52 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l205 lab=rst}
C {lab_pin.sym} 180 1200 0 0 {name=l206 lab=ens}
C {lab_pin.sym} 220 1230 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l208 lab=VSS}
T {A: Johnson counter bit A (= WCK before the buffer), D = !B, captures on CK rising} 0 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M53 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l210 lab=nb}
C {lab_pin.sym} 20 1470 0 0 {name=l211 lab=fa_m_tp}
C {lab_pin.sym} 20 1440 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=M54 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l213 lab=fa_m_tp}
C {lab_pin.sym} 180 1440 0 0 {name=l214 lab=CK}
C {lab_pin.sym} 220 1470 0 0 {name=l215 lab=fa_m}
C {lab_pin.sym} 220 1440 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=M55 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l217 lab=fa_m}
C {lab_pin.sym} 380 1440 0 0 {name=l218 lab=CKB}
C {lab_pin.sym} 420 1470 0 0 {name=l219 lab=fa_m_tn}
C {lab_pin.sym} 420 1440 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=M56 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l221 lab=fa_m_tn}
C {lab_pin.sym} 580 1440 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 620 1470 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 620 1440 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1440 0 0 {name=M57 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 780 1440 0 0 {name=l226 lab=fa_m}
C {lab_pin.sym} 820 1470 0 0 {name=l227 lab=fa_mb_pn}
C {lab_pin.sym} 820 1440 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=M58 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 0 {name=l229 lab=fa_mb_pn}
C {lab_pin.sym} 980 1440 0 0 {name=l230 lab=rst}
C {lab_pin.sym} 1020 1470 0 0 {name=l231 lab=fa_mb}
C {lab_pin.sym} 1020 1440 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=M59 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l233 lab=fa_mb}
C {lab_pin.sym} 1180 1440 0 0 {name=l234 lab=fa_m}
C {lab_pin.sym} 1220 1470 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1220 1440 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=M60 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 0 {name=l237 lab=fa_mb}
C {lab_pin.sym} 1380 1440 0 0 {name=l238 lab=rst}
C {lab_pin.sym} 1420 1470 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1420 1440 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1440 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1580 1440 0 0 {name=l242 lab=fa_mb}
C {lab_pin.sym} 1620 1470 0 0 {name=l243 lab=fa_m_tpf}
C {lab_pin.sym} 1620 1440 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l245 lab=fa_m_tpf}
C {lab_pin.sym} 1780 1440 0 0 {name=l246 lab=CKB}
C {lab_pin.sym} 1820 1470 0 0 {name=l247 lab=fa_m}
C {lab_pin.sym} 1820 1440 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 0 {name=l249 lab=fa_m}
C {lab_pin.sym} 1980 1440 0 0 {name=l250 lab=CK}
C {lab_pin.sym} 2020 1470 0 0 {name=l251 lab=fa_m_tnf}
C {lab_pin.sym} 2020 1440 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1440 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1410 0 0 {name=l253 lab=fa_m_tnf}
C {lab_pin.sym} 2180 1440 0 0 {name=l254 lab=fa_mb}
C {lab_pin.sym} 2220 1470 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2220 1440 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=M65 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l258 lab=fa_mb}
C {lab_pin.sym} 20 1710 0 0 {name=l259 lab=fa_s_tp}
C {lab_pin.sym} 20 1680 0 0 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=M66 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l261 lab=fa_s_tp}
C {lab_pin.sym} 180 1680 0 0 {name=l262 lab=CKB}
C {lab_pin.sym} 220 1710 0 0 {name=l263 lab=fa_s}
C {lab_pin.sym} 220 1680 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=M67 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l265 lab=fa_s}
C {lab_pin.sym} 380 1680 0 0 {name=l266 lab=CK}
C {lab_pin.sym} 420 1710 0 0 {name=l267 lab=fa_s_tn}
C {lab_pin.sym} 420 1680 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1680 0 0 {name=M68 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l269 lab=fa_s_tn}
C {lab_pin.sym} 580 1680 0 0 {name=l270 lab=fa_mb}
C {lab_pin.sym} 620 1710 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 620 1680 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1680 0 0 {name=M69 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 780 1680 0 0 {name=l274 lab=fa_s}
C {lab_pin.sym} 820 1710 0 0 {name=l275 lab=a_pn}
C {lab_pin.sym} 820 1680 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1680 0 0 {name=M70 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 0 {name=l277 lab=a_pn}
C {lab_pin.sym} 980 1680 0 0 {name=l278 lab=rst}
C {lab_pin.sym} 1020 1710 0 0 {name=l279 lab=a}
C {lab_pin.sym} 1020 1680 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=M71 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l281 lab=a}
C {lab_pin.sym} 1180 1680 0 0 {name=l282 lab=fa_s}
C {lab_pin.sym} 1220 1710 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1220 1680 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1680 0 0 {name=M72 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1650 0 0 {name=l285 lab=a}
C {lab_pin.sym} 1380 1680 0 0 {name=l286 lab=rst}
C {lab_pin.sym} 1420 1710 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1420 1680 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1680 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 1580 1680 0 0 {name=l290 lab=a}
C {lab_pin.sym} 1620 1710 0 0 {name=l291 lab=fa_s_tpf}
C {lab_pin.sym} 1620 1680 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1680 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1650 0 0 {name=l293 lab=fa_s_tpf}
C {lab_pin.sym} 1780 1680 0 0 {name=l294 lab=CK}
C {lab_pin.sym} 1820 1710 0 0 {name=l295 lab=fa_s}
C {lab_pin.sym} 1820 1680 0 0 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1680 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1650 0 0 {name=l297 lab=fa_s}
C {lab_pin.sym} 1980 1680 0 0 {name=l298 lab=CKB}
C {lab_pin.sym} 2020 1710 0 0 {name=l299 lab=fa_s_tnf}
C {lab_pin.sym} 2020 1680 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1680 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1650 0 0 {name=l301 lab=fa_s_tnf}
C {lab_pin.sym} 2180 1680 0 0 {name=l302 lab=a}
C {lab_pin.sym} 2220 1710 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 2220 1680 0 0 {name=l304 lab=VSS}
T {B: Johnson counter bit B, D = A; SET while ENS is low (NAND2 forward gates): the counter waits in state 01, so the first LD comes a cycle before the first WCK rise} 0 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M77 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l306 lab=a}
C {lab_pin.sym} 20 1950 0 0 {name=l307 lab=fb_m_tp}
C {lab_pin.sym} 20 1920 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=M78 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l309 lab=fb_m_tp}
C {lab_pin.sym} 180 1920 0 0 {name=l310 lab=CK}
C {lab_pin.sym} 220 1950 0 0 {name=l311 lab=fb_m}
C {lab_pin.sym} 220 1920 0 0 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M79 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l313 lab=fb_m}
C {lab_pin.sym} 380 1920 0 0 {name=l314 lab=CKB}
C {lab_pin.sym} 420 1950 0 0 {name=l315 lab=fb_m_tn}
C {lab_pin.sym} 420 1920 0 0 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1920 0 0 {name=M80 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l317 lab=fb_m_tn}
C {lab_pin.sym} 580 1920 0 0 {name=l318 lab=a}
C {lab_pin.sym} 620 1950 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 620 1920 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=M81 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1890 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 780 1920 0 0 {name=l322 lab=fb_m}
C {lab_pin.sym} 820 1950 0 0 {name=l323 lab=fb_mb}
C {lab_pin.sym} 820 1920 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1920 0 0 {name=M82 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 980 1920 0 0 {name=l326 lab=ens}
C {lab_pin.sym} 1020 1950 0 0 {name=l327 lab=fb_mb}
C {lab_pin.sym} 1020 1920 0 0 {name=l328 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1920 0 0 {name=M83 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 0 {name=l329 lab=fb_mb}
C {lab_pin.sym} 1180 1920 0 0 {name=l330 lab=fb_m}
C {lab_pin.sym} 1220 1950 0 0 {name=l331 lab=s_fb_mb_nn}
C {lab_pin.sym} 1220 1920 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=M84 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l333 lab=s_fb_mb_nn}
C {lab_pin.sym} 1380 1920 0 0 {name=l334 lab=ens}
C {lab_pin.sym} 1420 1950 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1420 1920 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1580 1920 0 0 {name=l338 lab=fb_mb}
C {lab_pin.sym} 1620 1950 0 0 {name=l339 lab=fb_m_tpf}
C {lab_pin.sym} 1620 1920 0 0 {name=l340 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l341 lab=fb_m_tpf}
C {lab_pin.sym} 1780 1920 0 0 {name=l342 lab=CKB}
C {lab_pin.sym} 1820 1950 0 0 {name=l343 lab=fb_m}
C {lab_pin.sym} 1820 1920 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=l345 lab=fb_m}
C {lab_pin.sym} 1980 1920 0 0 {name=l346 lab=CK}
C {lab_pin.sym} 2020 1950 0 0 {name=l347 lab=fb_m_tnf}
C {lab_pin.sym} 2020 1920 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1920 0 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1890 0 0 {name=l349 lab=fb_m_tnf}
C {lab_pin.sym} 2180 1920 0 0 {name=l350 lab=fb_mb}
C {lab_pin.sym} 2220 1950 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 2220 1920 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=M89 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} -20 2160 0 0 {name=l354 lab=fb_mb}
C {lab_pin.sym} 20 2190 0 0 {name=l355 lab=fb_s_tp}
C {lab_pin.sym} 20 2160 0 0 {name=l356 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2160 0 0 {name=M90 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l357 lab=fb_s_tp}
C {lab_pin.sym} 180 2160 0 0 {name=l358 lab=CKB}
C {lab_pin.sym} 220 2190 0 0 {name=l359 lab=fb_s}
C {lab_pin.sym} 220 2160 0 0 {name=l360 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=M91 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l361 lab=fb_s}
C {lab_pin.sym} 380 2160 0 0 {name=l362 lab=CK}
C {lab_pin.sym} 420 2190 0 0 {name=l363 lab=fb_s_tn}
C {lab_pin.sym} 420 2160 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2160 0 0 {name=M92 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l365 lab=fb_s_tn}
C {lab_pin.sym} 580 2160 0 0 {name=l366 lab=fb_mb}
C {lab_pin.sym} 620 2190 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 620 2160 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2160 0 0 {name=M93 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 780 2160 0 0 {name=l370 lab=fb_s}
C {lab_pin.sym} 820 2190 0 0 {name=l371 lab=b}
C {lab_pin.sym} 820 2160 0 0 {name=l372 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2160 0 0 {name=M94 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 980 2160 0 0 {name=l374 lab=ens}
C {lab_pin.sym} 1020 2190 0 0 {name=l375 lab=b}
C {lab_pin.sym} 1020 2160 0 0 {name=l376 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2160 0 0 {name=M95 L=0.15 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l377 lab=b}
C {lab_pin.sym} 1180 2160 0 0 {name=l378 lab=fb_s}
C {lab_pin.sym} 1220 2190 0 0 {name=l379 lab=s_b_nn}
C {lab_pin.sym} 1220 2160 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2160 0 0 {name=M96 L=0.15 W=1.28 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 0 {name=l381 lab=s_b_nn}
C {lab_pin.sym} 1380 2160 0 0 {name=l382 lab=ens}
C {lab_pin.sym} 1420 2190 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 1420 2160 0 0 {name=l384 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2160 0 0 {name=M97 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l385 lab=VDD}
C {lab_pin.sym} 1580 2160 0 0 {name=l386 lab=b}
C {lab_pin.sym} 1620 2190 0 0 {name=l387 lab=fb_s_tpf}
C {lab_pin.sym} 1620 2160 0 0 {name=l388 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2160 0 0 {name=M98 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l389 lab=fb_s_tpf}
C {lab_pin.sym} 1780 2160 0 0 {name=l390 lab=CK}
C {lab_pin.sym} 1820 2190 0 0 {name=l391 lab=fb_s}
C {lab_pin.sym} 1820 2160 0 0 {name=l392 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2160 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 0 {name=l393 lab=fb_s}
C {lab_pin.sym} 1980 2160 0 0 {name=l394 lab=CKB}
C {lab_pin.sym} 2020 2190 0 0 {name=l395 lab=fb_s_tnf}
C {lab_pin.sym} 2020 2160 0 0 {name=l396 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2160 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2130 0 0 {name=l397 lab=fb_s_tnf}
C {lab_pin.sym} 2180 2160 0 0 {name=l398 lab=b}
C {lab_pin.sym} 2220 2190 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 2220 2160 0 0 {name=l400 lab=VSS}
T {!B for A's input: min inverter (one tri-state gate load)} 0 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M101 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l402 lab=b}
C {lab_pin.sym} 20 2430 0 0 {name=l403 lab=nb}
C {lab_pin.sym} 20 2400 0 0 {name=l404 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M102 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l405 lab=nb}
C {lab_pin.sym} 180 2400 0 0 {name=l406 lab=b}
C {lab_pin.sym} 220 2430 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 220 2400 0 0 {name=l408 lab=VSS}
T {LD decode NOR(A,!B) = state 01 (A=0, B=1), one CK period in four: from c(m-2) to c(m-1), c(m) being the CK rising edge that raises WCK} 0 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=M103 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l410 lab=a}
C {lab_pin.sym} 20 2670 0 0 {name=l411 lab=ldd_pn}
C {lab_pin.sym} 20 2640 0 0 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=M104 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l413 lab=ldd_pn}
C {lab_pin.sym} 180 2640 0 0 {name=l414 lab=nb}
C {lab_pin.sym} 220 2670 0 0 {name=l415 lab=ldd}
C {lab_pin.sym} 220 2640 0 0 {name=l416 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2640 0 0 {name=M105 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2610 0 0 {name=l417 lab=ldd}
C {lab_pin.sym} 380 2640 0 0 {name=l418 lab=a}
C {lab_pin.sym} 420 2670 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 420 2640 0 0 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2640 0 0 {name=M106 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l421 lab=ldd}
C {lab_pin.sym} 580 2640 0 0 {name=l422 lab=nb}
C {lab_pin.sym} 620 2670 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 620 2640 0 0 {name=l424 lab=VSS}
T {LD flop: captures on CK falling (master transparent while CK high), cleared by RST so no LD pulse while held} 0 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=M107 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} -20 2880 0 0 {name=l426 lab=ldd}
C {lab_pin.sym} 20 2910 0 0 {name=l427 lab=fl_m_tp}
C {lab_pin.sym} 20 2880 0 0 {name=l428 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 2880 0 0 {name=M108 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2850 0 0 {name=l429 lab=fl_m_tp}
C {lab_pin.sym} 180 2880 0 0 {name=l430 lab=CKB}
C {lab_pin.sym} 220 2910 0 0 {name=l431 lab=fl_m}
C {lab_pin.sym} 220 2880 0 0 {name=l432 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=M109 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l433 lab=fl_m}
C {lab_pin.sym} 380 2880 0 0 {name=l434 lab=CK}
C {lab_pin.sym} 420 2910 0 0 {name=l435 lab=fl_m_tn}
C {lab_pin.sym} 420 2880 0 0 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2880 0 0 {name=M110 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=l437 lab=fl_m_tn}
C {lab_pin.sym} 580 2880 0 0 {name=l438 lab=ldd}
C {lab_pin.sym} 620 2910 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 620 2880 0 0 {name=l440 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2880 0 0 {name=M111 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2850 0 0 {name=l441 lab=VDD}
C {lab_pin.sym} 780 2880 0 0 {name=l442 lab=fl_m}
C {lab_pin.sym} 820 2910 0 0 {name=l443 lab=fl_mb_pn}
C {lab_pin.sym} 820 2880 0 0 {name=l444 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2880 0 0 {name=M112 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2850 0 0 {name=l445 lab=fl_mb_pn}
C {lab_pin.sym} 980 2880 0 0 {name=l446 lab=rst}
C {lab_pin.sym} 1020 2910 0 0 {name=l447 lab=fl_mb}
C {lab_pin.sym} 1020 2880 0 0 {name=l448 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=M113 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=l449 lab=fl_mb}
C {lab_pin.sym} 1180 2880 0 0 {name=l450 lab=fl_m}
C {lab_pin.sym} 1220 2910 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} 1220 2880 0 0 {name=l452 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2880 0 0 {name=M114 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2850 0 0 {name=l453 lab=fl_mb}
C {lab_pin.sym} 1380 2880 0 0 {name=l454 lab=rst}
C {lab_pin.sym} 1420 2910 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 1420 2880 0 0 {name=l456 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2880 0 0 {name=M115 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 0 {name=l457 lab=VDD}
C {lab_pin.sym} 1580 2880 0 0 {name=l458 lab=fl_mb}
C {lab_pin.sym} 1620 2910 0 0 {name=l459 lab=fl_m_tpf}
C {lab_pin.sym} 1620 2880 0 0 {name=l460 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2880 0 0 {name=M116 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=l461 lab=fl_m_tpf}
C {lab_pin.sym} 1780 2880 0 0 {name=l462 lab=CK}
C {lab_pin.sym} 1820 2910 0 0 {name=l463 lab=fl_m}
C {lab_pin.sym} 1820 2880 0 0 {name=l464 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2880 0 0 {name=M117 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2850 0 0 {name=l465 lab=fl_m}
C {lab_pin.sym} 1980 2880 0 0 {name=l466 lab=CKB}
C {lab_pin.sym} 2020 2910 0 0 {name=l467 lab=fl_m_tnf}
C {lab_pin.sym} 2020 2880 0 0 {name=l468 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2880 0 0 {name=M118 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2850 0 0 {name=l469 lab=fl_m_tnf}
C {lab_pin.sym} 2180 2880 0 0 {name=l470 lab=fl_mb}
C {lab_pin.sym} 2220 2910 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 2220 2880 0 0 {name=l472 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=M119 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l473 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l474 lab=fl_mb}
C {lab_pin.sym} 20 3150 0 0 {name=l475 lab=fl_s_tp}
C {lab_pin.sym} 20 3120 0 0 {name=l476 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 3120 0 0 {name=M120 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l477 lab=fl_s_tp}
C {lab_pin.sym} 180 3120 0 0 {name=l478 lab=CK}
C {lab_pin.sym} 220 3150 0 0 {name=l479 lab=fl_s}
C {lab_pin.sym} 220 3120 0 0 {name=l480 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 3120 0 0 {name=M121 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l481 lab=fl_s}
C {lab_pin.sym} 380 3120 0 0 {name=l482 lab=CKB}
C {lab_pin.sym} 420 3150 0 0 {name=l483 lab=fl_s_tn}
C {lab_pin.sym} 420 3120 0 0 {name=l484 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3120 0 0 {name=M122 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3090 0 0 {name=l485 lab=fl_s_tn}
C {lab_pin.sym} 580 3120 0 0 {name=l486 lab=fl_mb}
C {lab_pin.sym} 620 3150 0 0 {name=l487 lab=VSS}
C {lab_pin.sym} 620 3120 0 0 {name=l488 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 3120 0 0 {name=M123 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l489 lab=VDD}
C {lab_pin.sym} 780 3120 0 0 {name=l490 lab=fl_s}
C {lab_pin.sym} 820 3150 0 0 {name=l491 lab=ldq_pn}
C {lab_pin.sym} 820 3120 0 0 {name=l492 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3120 0 0 {name=M124 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3090 0 0 {name=l493 lab=ldq_pn}
C {lab_pin.sym} 980 3120 0 0 {name=l494 lab=rst}
C {lab_pin.sym} 1020 3150 0 0 {name=l495 lab=ldq}
C {lab_pin.sym} 1020 3120 0 0 {name=l496 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=M125 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l497 lab=ldq}
C {lab_pin.sym} 1180 3120 0 0 {name=l498 lab=fl_s}
C {lab_pin.sym} 1220 3150 0 0 {name=l499 lab=VSS}
C {lab_pin.sym} 1220 3120 0 0 {name=l500 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3120 0 0 {name=M126 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3090 0 0 {name=l501 lab=ldq}
C {lab_pin.sym} 1380 3120 0 0 {name=l502 lab=rst}
C {lab_pin.sym} 1420 3150 0 0 {name=l503 lab=VSS}
C {lab_pin.sym} 1420 3120 0 0 {name=l504 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3120 0 0 {name=M127 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l505 lab=VDD}
C {lab_pin.sym} 1580 3120 0 0 {name=l506 lab=ldq}
C {lab_pin.sym} 1620 3150 0 0 {name=l507 lab=fl_s_tpf}
C {lab_pin.sym} 1620 3120 0 0 {name=l508 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3120 0 0 {name=M128 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 0 {name=l509 lab=fl_s_tpf}
C {lab_pin.sym} 1780 3120 0 0 {name=l510 lab=CKB}
C {lab_pin.sym} 1820 3150 0 0 {name=l511 lab=fl_s}
C {lab_pin.sym} 1820 3120 0 0 {name=l512 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3120 0 0 {name=M129 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3090 0 0 {name=l513 lab=fl_s}
C {lab_pin.sym} 1980 3120 0 0 {name=l514 lab=CK}
C {lab_pin.sym} 2020 3150 0 0 {name=l515 lab=fl_s_tnf}
C {lab_pin.sym} 2020 3120 0 0 {name=l516 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3120 0 0 {name=M130 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3090 0 0 {name=l517 lab=fl_s_tnf}
C {lab_pin.sym} 2180 3120 0 0 {name=l518 lab=ldq}
C {lab_pin.sym} 2220 3150 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 2220 3120 0 0 {name=l520 lab=VSS}
T {WCK buffer: 0.64/1.26 then 2/4 um drive the logic clock root and wire (bench: 50 fF); two stages like LD so WCK and LD keep their phase} 0 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=M131 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l521 lab=VDD}
C {lab_pin.sym} -20 3360 0 0 {name=l522 lab=a}
C {lab_pin.sym} 20 3390 0 0 {name=l523 lab=wckb}
C {lab_pin.sym} 20 3360 0 0 {name=l524 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3360 0 0 {name=M132 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3330 0 0 {name=l525 lab=wckb}
C {lab_pin.sym} 180 3360 0 0 {name=l526 lab=a}
C {lab_pin.sym} 220 3390 0 0 {name=l527 lab=VSS}
C {lab_pin.sym} 220 3360 0 0 {name=l528 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 3360 0 0 {name=M133 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3330 0 0 {name=l529 lab=VDD}
C {lab_pin.sym} 380 3360 0 0 {name=l530 lab=wckb}
C {lab_pin.sym} 420 3390 0 0 {name=l531 lab=WCK}
C {lab_pin.sym} 420 3360 0 0 {name=l532 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3360 0 0 {name=M134 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3330 0 0 {name=l533 lab=WCK}
C {lab_pin.sym} 580 3360 0 0 {name=l534 lab=wckb}
C {lab_pin.sym} 620 3390 0 0 {name=l535 lab=VSS}
C {lab_pin.sym} 620 3360 0 0 {name=l536 lab=VSS}
T {LD buffer: drives the LD spine to 8 lanes (bench: 150 fF); 0.84/1.68 then 3/6 um} 0 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M135 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l537 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l538 lab=ldq}
C {lab_pin.sym} 20 3630 0 0 {name=l539 lab=ldb}
C {lab_pin.sym} 20 3600 0 0 {name=l540 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 3600 0 0 {name=M136 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3570 0 0 {name=l541 lab=ldb}
C {lab_pin.sym} 180 3600 0 0 {name=l542 lab=ldq}
C {lab_pin.sym} 220 3630 0 0 {name=l543 lab=VSS}
C {lab_pin.sym} 220 3600 0 0 {name=l544 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=M137 L=0.15 W=6.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l545 lab=VDD}
C {lab_pin.sym} 380 3600 0 0 {name=l546 lab=ldb}
C {lab_pin.sym} 420 3630 0 0 {name=l547 lab=LD}
C {lab_pin.sym} 420 3600 0 0 {name=l548 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=M138 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l549 lab=LD}
C {lab_pin.sym} 580 3600 0 0 {name=l550 lab=ldb}
C {lab_pin.sym} 620 3630 0 0 {name=l551 lab=VSS}
C {lab_pin.sym} 620 3600 0 0 {name=l552 lab=VSS}
