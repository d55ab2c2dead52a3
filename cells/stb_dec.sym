v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 4 -80 -180 -60 -180 {}
L 4 -80 -160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -180 80 -180 {}
L 4 60 -160 80 -160 {}
L 4 60 -140 80 -140 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=S0 dir=in}
B 5 -82.5 -162.5 -77.5 -157.5 {name=S1 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=S2 dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=S3 dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=S4 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=S5 dir=in}
B 5 77.5 -182.5 82.5 -177.5 {name=B0B dir=out}
B 5 77.5 -162.5 82.5 -157.5 {name=B1B dir=out}
B 5 77.5 -142.5 82.5 -137.5 {name=B2B dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=T1B dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=T2B dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=T3B dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=T4B dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=T5B dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=T6B dir=out}
B 5 77.5 17.5 82.5 22.5 {name=T7B dir=out}
B 5 -82.5 137.5 -77.5 142.5 {name=NDLY dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=VDD dir=inout}
B 5 -82.5 177.5 -77.5 182.5 {name=VSS dir=inout}
T {S0} -55 -185 0 0 0.15 0.15 {}
T {S1} -55 -165 0 0 0.15 0.15 {}
T {S2} -55 -145 0 0 0.15 0.15 {}
T {S3} -55 -125 0 0 0.15 0.15 {}
T {S4} -55 -105 0 0 0.15 0.15 {}
T {S5} -55 -85 0 0 0.15 0.15 {}
T {B0B} 55 -185 0 1 0.15 0.15 {}
T {B1B} 55 -165 0 1 0.15 0.15 {}
T {B2B} 55 -145 0 1 0.15 0.15 {}
T {T1B} 55 -105 0 1 0.15 0.15 {}
T {T2B} 55 -85 0 1 0.15 0.15 {}
T {T3B} 55 -65 0 1 0.15 0.15 {}
T {T4B} 55 -45 0 1 0.15 0.15 {}
T {T5B} 55 -25 0 1 0.15 0.15 {}
T {T6B} 55 -5 0 1 0.15 0.15 {}
T {T7B} 55 15 0 1 0.15 0.15 {}
T {NDLY} -55 135 0 0 0.15 0.15 {}
T {VDD} -55 155 0 0 0.15 0.15 {}
T {VSS} -55 175 0 0 0.15 0.15 {}
T {@symname} -40 -220 0 0 0.2 0.2 {}
T {@name} -40 205 0 0 0.2 0.2 {}
