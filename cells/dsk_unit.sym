v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=P dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=N dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {P} -55 -27 0 0 0.15 0.15 {}
T {N} -55 -7 0 0 0.15 0.15 {}
T {EN} -55 13 0 0 0.15 0.15 {}
T {VSS} 30 13 0 0 0.15 0.15 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
