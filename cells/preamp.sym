v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=NBIAS dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {INP} -55 -47 0 0 0.15 0.15 {}
T {INN} -55 -27 0 0 0.15 0.15 {}
T {OUTP} 25 -47 0 0 0.15 0.15 {}
T {OUTN} 25 -27 0 0 0.15 0.15 {}
T {NBIAS} -55 -7 0 0 0.15 0.15 {}
T {VDD} -55 13 0 0 0.15 0.15 {}
T {VSS} -55 33 0 0 0.15 0.15 {}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
