v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=DP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=DN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CKB dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=QP dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=QN dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=NBIAS dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {DP} -55 -67 0 0 0.15 0.15 {}
T {DN} -55 -47 0 0 0.15 0.15 {}
T {CK} -55 -27 0 0 0.15 0.15 {}
T {CKB} -55 -7 0 0 0.15 0.15 {}
T {QP} 35 -67 0 0 0.15 0.15 {}
T {QN} 35 -47 0 0 0.15 0.15 {}
T {NBIAS} -55 13 0 0 0.15 0.15 {}
T {VDD} -55 33 0 0 0.15 0.15 {}
T {VSS} -55 53 0 0 0.15 0.15 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
