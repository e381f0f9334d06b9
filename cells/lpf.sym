v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 180 -130 180 -130 -20 {}
B 5 147.5 -2.5 152.5 2.5 {name=vc dir=inout}
L 4 130 0 150 0 {}
T {vc} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vx dir=inout}
L 4 130 20 150 20 {}
T {vx} 125 14 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vctrl dir=out}
L 4 130 40 150 40 {}
T {vctrl} 125 34 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=force_en dir=in}
L 4 -150 0 -130 0 {}
T {force_en} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=sel0 dir=in}
L 4 -150 20 -130 20 {}
T {sel0} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=sel1 dir=in}
L 4 -150 40 -130 40 {}
T {sel1} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vhi dir=in}
L 4 -150 60 -130 60 {}
T {vhi} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vmid dir=in}
L 4 -150 80 -130 80 {}
T {vmid} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vlo dir=in}
L 4 -150 100 -130 100 {}
T {vlo} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=vtest dir=in}
L 4 -150 120 -130 120 {}
T {vtest} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=ibias dir=in}
L 4 -150 140 -130 140 {}
T {ibias} -125 134 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 4 -38 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 4 164 0 0 0.2 0.2 {}
T {@symname} -120 150 0 0 0.25 0.25 {}
T {@name} -130 -50 0 0 0.25 0.25 {}
