v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=VC dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VR dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=NDLY dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {SP} -55 -45 0 0 0.15 0.15 {}
T {SN} -55 -25 0 0 0.15 0.15 {}
T {VC} 55 -45 0 1 0.15 0.15 {}
T {VR} 55 -25 0 1 0.15 0.15 {}
T {NDLY} -55 15 0 0 0.15 0.15 {}
T {VDD} -55 35 0 0 0.15 0.15 {}
T {VSS} 55 35 0 1 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
