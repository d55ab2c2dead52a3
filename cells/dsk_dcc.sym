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
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 -80 20 -60 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CKP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CKN dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=GA dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=GB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=NDLY dir=in}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {CKP} -55 -67 0 0 0.15 0.15 {}
T {CKN} -55 -47 0 0 0.15 0.15 {}
T {GA} 35 -67 0 0 0.15 0.15 {}
T {GB} 35 -47 0 0 0.15 0.15 {}
T {NDLY} -55 13 0 0 0.15 0.15 {}
T {VDD} 30 33 0 0 0.15 0.15 {}
T {VSS} 30 53 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
