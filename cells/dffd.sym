v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 -40 60 -40 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 40 40 60 40 {}
L 4 -40 -28 -30 -20 {}
L 4 -30 -20 -40 -12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=D dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CK dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CKB dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=M dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {D} -36 -46 0 0 0.15 0.15 {}
T {CK} -28 -26 0 0 0.15 0.15 {}
T {CKB} -36 -6 0 0 0.15 0.15 {}
T {M} 26 -46 0 1 0.15 0.15 {}
T {Q} 26 -26 0 1 0.15 0.15 {}
T {VDD} 36 14 0 1 0.15 0.15 {}
T {VSS} 36 34 0 1 0.15 0.15 {}
T {@symname} -20 -80 0 0 0.2 0.2 {}
T {@name} -20 65 0 0 0.2 0.2 {}
