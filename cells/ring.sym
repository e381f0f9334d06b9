v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -140 130 -140 130 140 -130 140 -130 -140 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=vctrl dir=in}
L 4 -150 -100 -130 -100 {}
T {vctrl} -125 -106 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=band0 dir=in}
L 4 -150 -60 -130 -60 {}
T {band0} -125 -66 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=band1 dir=in}
L 4 -150 -20 -130 -20 {}
T {band1} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=band2 dir=in}
L 4 -150 20 -130 20 {}
T {band2} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ilim dir=in}
L 4 -150 60 -130 60 {}
T {ilim} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=iring dir=in}
L 4 -150 100 -130 100 {}
T {iring} -125 94 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
L 4 130 -20 150 -20 {}
T {outp} 125 -26 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=outn dir=out}
L 4 130 20 150 20 {}
T {outn} 125 14 0 1 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 4 -138 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 4 124 0 0 0.2 0.2 {}
T {@symname} -120 110 0 0 0.25 0.25 {}
T {@name} -130 -170 0 0 0.25 0.25 {}
