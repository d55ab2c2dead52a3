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
L 4 60 -60 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -60 {}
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
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T1B dir=in}
T {T1B} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T2B dir=in}
T {T2B} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=T3B dir=in}
T {T3B} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T4B dir=in}
T {T4B} -55 115 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=T5B dir=in}
T {T5B} -55 135 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T6B dir=in}
T {T6B} -55 155 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=T7B dir=in}
T {T7B} -55 175 0 0 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 205 0 0 0.2 0.2 {}
