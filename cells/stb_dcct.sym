v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=T dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=NDLY dir=in}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {T} -35 -25 0 0 0.15 0.15 {}
T {EN} -35 -5 0 0 0.15 0.15 {}
T {NDLY} -35 15 0 0 0.15 0.15 {}
T {VSS} 35 15 0 1 0.15 0.15 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
