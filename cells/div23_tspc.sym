v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -80 130 -80 130 80 -130 80 -130 -80 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=fin dir=in}
L 4 -150 -40 -130 -40 {}
T {fin} -125 -46 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=fout dir=out}
L 4 130 -40 150 -40 {}
T {fout} 125 -46 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=modin dir=in}
L 4 -150 0 -130 0 {}
T {modin} -125 -6 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=modout dir=out}
L 4 130 0 150 0 {}
T {modout} 125 -6 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=p dir=in}
L 4 -150 40 -130 40 {}
T {p} -125 34 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -120 50 0 0 0.25 0.25 {}
T {@name} -130 -110 0 0 0.25 0.25 {}
