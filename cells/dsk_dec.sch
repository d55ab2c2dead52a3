v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsk_dec: thermometer decoder of the deskew code's upper three bits (D4 D3 D2, D4 the MSB) into seven enables T1..T7: Tk is high when 4*D4 + 2*D3 + D2 >= k. Each Tk switches one four-unit segment, so a carry (code 3 -> 4, 7 -> 8, ...) trades three units for four and no step exceeds about one LSB (R3).} -400 -560 0 0 0.3 0.3 {}
T {Static CMOS, off the signal path: the code pins move only between words (code_slew), so all devices are minimum size (nfet 0.42/0.15, pfet 0.84/0.15). Each output is an inverter after its gate, so every enable line has the same drive.} -400 -500 0 0 0.22 0.22 {}
T {T1 = D4+D3+D2 (NOR3, inverter); T2 = D4+D3 (NOR2); T3 = D4+D3*D2 (AOI21); T4 = D4 (two inverters); T5 = D4*(D3+D2) (OAI21); T6 = D4*D3 (NAND2); T7 = D4*D3*D2 (NAND3).} -400 -460 0 0 0.22 0.22 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=D2}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=D3}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=D4}
C {opin.sym} -400 -290 0 0 {name=p4 lab=T1}
C {opin.sym} -400 -260 0 0 {name=p5 lab=T2}
C {opin.sym} -400 -230 0 0 {name=p6 lab=T3}
C {opin.sym} -400 -200 0 0 {name=p7 lab=T4}
C {opin.sym} -400 -170 0 0 {name=p8 lab=T5}
C {opin.sym} -400 -140 0 0 {name=p9 lab=T6}
C {opin.sym} -400 -110 0 0 {name=p10 lab=T7}
C {iopin.sym} -400 -80 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p12 lab=VSS}
T {NOR3 -> T1} -20 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D4}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP1B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=A1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=D3}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=B1}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1C L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=B1}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=D2}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=N1}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l13 lab=N1}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=D4}
C {lab_pin.sym} 20 480 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=N1}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=D3}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN1C L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l21 lab=N1}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 20 780 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP1I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 20 930 0 0 {name=l27 lab=T1}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MN1I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l29 lab=T1}
C {lab_pin.sym} -20 1050 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 20 1080 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1050 0 0 {name=l32 lab=VSS}
T {NOR2 -> T2} 380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=D4}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=A2}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MP2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l37 lab=A2}
C {lab_pin.sym} 380 150 0 0 {name=l38 lab=D3}
C {lab_pin.sym} 420 180 0 0 {name=l39 lab=N2}
C {lab_pin.sym} 420 150 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l41 lab=N2}
C {lab_pin.sym} 380 450 0 0 {name=l42 lab=D4}
C {lab_pin.sym} 420 480 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 450 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=N2}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=D3}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP2I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l50 lab=N2}
C {lab_pin.sym} 420 930 0 0 {name=l51 lab=T2}
C {lab_pin.sym} 420 900 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=MN2I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l53 lab=T2}
C {lab_pin.sym} 380 1050 0 0 {name=l54 lab=N2}
C {lab_pin.sym} 420 1080 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 1050 0 0 {name=l56 lab=VSS}
T {AOI21 -> T3} 780 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=D3}
C {lab_pin.sym} 820 30 0 0 {name=l59 lab=A3}
C {lab_pin.sym} 820 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MP3B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 780 150 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 820 180 0 0 {name=l63 lab=A3}
C {lab_pin.sym} 820 150 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP3C L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l65 lab=A3}
C {lab_pin.sym} 780 300 0 0 {name=l66 lab=D4}
C {lab_pin.sym} 820 330 0 0 {name=l67 lab=N3}
C {lab_pin.sym} 820 300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MN3A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l69 lab=N3}
C {lab_pin.sym} 780 450 0 0 {name=l70 lab=D4}
C {lab_pin.sym} 820 480 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 450 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN3B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=N3}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=D3}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=B3}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MN3C L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l77 lab=B3}
C {lab_pin.sym} 780 750 0 0 {name=l78 lab=D2}
C {lab_pin.sym} 820 780 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 750 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP3I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=N3}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=T3}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MN3I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l85 lab=T3}
C {lab_pin.sym} 780 1050 0 0 {name=l86 lab=N3}
C {lab_pin.sym} 820 1080 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 820 1050 0 0 {name=l88 lab=VSS}
T {two inverters -> T4} 1180 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l90 lab=D4}
C {lab_pin.sym} 1220 30 0 0 {name=l91 lab=N4}
C {lab_pin.sym} 1220 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MN4A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l93 lab=N4}
C {lab_pin.sym} 1180 450 0 0 {name=l94 lab=D4}
C {lab_pin.sym} 1220 480 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP4I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l98 lab=N4}
C {lab_pin.sym} 1220 930 0 0 {name=l99 lab=T4}
C {lab_pin.sym} 1220 900 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MN4I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=l101 lab=T4}
C {lab_pin.sym} 1180 1050 0 0 {name=l102 lab=N4}
C {lab_pin.sym} 1220 1080 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1050 0 0 {name=l104 lab=VSS}
T {OAI21 -> T5} 1580 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP5A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l106 lab=D4}
C {lab_pin.sym} 1620 30 0 0 {name=l107 lab=N5}
C {lab_pin.sym} 1620 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MP5B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 150 0 0 {name=l110 lab=D3}
C {lab_pin.sym} 1620 180 0 0 {name=l111 lab=A5}
C {lab_pin.sym} 1620 150 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP5C L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l113 lab=A5}
C {lab_pin.sym} 1580 300 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 1620 330 0 0 {name=l115 lab=N5}
C {lab_pin.sym} 1620 300 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MN5A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l117 lab=N5}
C {lab_pin.sym} 1580 450 0 0 {name=l118 lab=D4}
C {lab_pin.sym} 1620 480 0 0 {name=l119 lab=B5}
C {lab_pin.sym} 1620 450 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN5B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l121 lab=B5}
C {lab_pin.sym} 1580 600 0 0 {name=l122 lab=D3}
C {lab_pin.sym} 1620 630 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MN5C L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l125 lab=B5}
C {lab_pin.sym} 1580 750 0 0 {name=l126 lab=D2}
C {lab_pin.sym} 1620 780 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 750 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MP5I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l130 lab=N5}
C {lab_pin.sym} 1620 930 0 0 {name=l131 lab=T5}
C {lab_pin.sym} 1620 900 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1050 0 0 {name=MN5I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 0 {name=l133 lab=T5}
C {lab_pin.sym} 1580 1050 0 0 {name=l134 lab=N5}
C {lab_pin.sym} 1620 1080 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1050 0 0 {name=l136 lab=VSS}
T {NAND2 -> T6} 1980 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP6A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l138 lab=D4}
C {lab_pin.sym} 2020 30 0 0 {name=l139 lab=N6}
C {lab_pin.sym} 2020 0 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MP6B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1980 150 0 0 {name=l142 lab=D3}
C {lab_pin.sym} 2020 180 0 0 {name=l143 lab=N6}
C {lab_pin.sym} 2020 150 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MN6A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=l145 lab=N6}
C {lab_pin.sym} 1980 450 0 0 {name=l146 lab=D4}
C {lab_pin.sym} 2020 480 0 0 {name=l147 lab=B6}
C {lab_pin.sym} 2020 450 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN6B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l149 lab=B6}
C {lab_pin.sym} 1980 600 0 0 {name=l150 lab=D3}
C {lab_pin.sym} 2020 630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MP6I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l154 lab=N6}
C {lab_pin.sym} 2020 930 0 0 {name=l155 lab=T6}
C {lab_pin.sym} 2020 900 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1050 0 0 {name=MN6I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1020 0 0 {name=l157 lab=T6}
C {lab_pin.sym} 1980 1050 0 0 {name=l158 lab=N6}
C {lab_pin.sym} 2020 1080 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2020 1050 0 0 {name=l160 lab=VSS}
T {NAND3 -> T7} 2380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP7A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l162 lab=D4}
C {lab_pin.sym} 2420 30 0 0 {name=l163 lab=N7}
C {lab_pin.sym} 2420 0 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MP7B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2380 150 0 0 {name=l166 lab=D3}
C {lab_pin.sym} 2420 180 0 0 {name=l167 lab=N7}
C {lab_pin.sym} 2420 150 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MP7C L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l170 lab=D2}
C {lab_pin.sym} 2420 330 0 0 {name=l171 lab=N7}
C {lab_pin.sym} 2420 300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MN7A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 420 0 0 {name=l173 lab=N7}
C {lab_pin.sym} 2380 450 0 0 {name=l174 lab=D4}
C {lab_pin.sym} 2420 480 0 0 {name=l175 lab=A7}
C {lab_pin.sym} 2420 450 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MN7B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l177 lab=A7}
C {lab_pin.sym} 2380 600 0 0 {name=l178 lab=D3}
C {lab_pin.sym} 2420 630 0 0 {name=l179 lab=B7}
C {lab_pin.sym} 2420 600 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MN7C L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 720 0 0 {name=l181 lab=B7}
C {lab_pin.sym} 2380 750 0 0 {name=l182 lab=D2}
C {lab_pin.sym} 2420 780 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2420 750 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MP7I L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l186 lab=N7}
C {lab_pin.sym} 2420 930 0 0 {name=l187 lab=T7}
C {lab_pin.sym} 2420 900 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1050 0 0 {name=MN7I L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1020 0 0 {name=l189 lab=T7}
C {lab_pin.sym} 2380 1050 0 0 {name=l190 lab=N7}
C {lab_pin.sym} 2420 1080 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2420 1050 0 0 {name=l192 lab=VSS}
