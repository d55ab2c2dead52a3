v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 160 60 160 {}
L 4 -60 -100 -60 160 {}
L 4 60 -100 60 160 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=D2 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=D3 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D4 dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=T1 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=T2 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=T3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=T4 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=T5 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=T6 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=T7 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=VDD dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=VSS dir=inout}
T {D2} -55 -87 0 0 0.15 0.15 {}
T {D3} -55 -67 0 0 0.15 0.15 {}
T {D4} -55 -47 0 0 0.15 0.15 {}
T {T1..T7} 20 -87 0 0 0.15 0.15 {}
T {VDD} 30 113 0 0 0.15 0.15 {}
T {VSS} 30 133 0 0 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 165 0 0 0.2 0.2 {}
