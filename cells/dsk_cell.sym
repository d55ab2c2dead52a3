v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=IP dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=IN dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=OP dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=ON dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=E0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=E1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=E2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=E3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=NDLY dir=in}
B 5 77.5 77.5 82.5 82.5 {name=VDD dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
T {IP} -55 -107 0 0 0.15 0.15 {}
T {IN} -55 -87 0 0 0.15 0.15 {}
T {OP} 35 -107 0 0 0.15 0.15 {}
T {ON} 35 -87 0 0 0.15 0.15 {}
T {E0} -55 -47 0 0 0.15 0.15 {}
T {E1} -55 -27 0 0 0.15 0.15 {}
T {E2} -55 -7 0 0 0.15 0.15 {}
T {E3} -55 13 0 0 0.15 0.15 {}
T {NDLY} -55 53 0 0 0.15 0.15 {}
T {VDD} 30 73 0 0 0.15 0.15 {}
T {VSS} 30 93 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
