v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -100 130 -100 130 100 -130 100 -130 -100 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=fin dir=in}
L 4 -150 -60 -130 -60 {}
T {fin} -125 -66 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=fout dir=out}
L 4 130 -60 150 -60 {}
T {fout} 125 -66 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=modin dir=in}
L 4 -150 -20 -130 -20 {}
T {modin} -125 -26 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=modout dir=out}
L 4 130 -20 150 -20 {}
T {modout} 125 -26 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=p dir=in}
L 4 -150 20 -130 20 {}
T {p} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=ext dir=in}
L 4 -150 60 -130 60 {}
T {ext} -125 54 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -120 70 0 0 0.25 0.25 {}
T {@name} -130 -130 0 0 0.25 0.25 {}
