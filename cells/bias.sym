v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
L 4 -80 0 -100 0 {}
L 4 -80 20 -100 20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=icp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ilim dir=out}
B 5 97.5 37.5 102.5 42.5 {name=iring dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vmid dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vlo dir=out}
B 5 97.5 97.5 102.5 102.5 {name=vhi dir=out}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
T {ref} -75 -6 0 0 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {icp} 75 -6 0 1 0.2 0.2 {}
T {ilim} 75 14 0 1 0.2 0.2 {}
T {iring} 75 34 0 1 0.2 0.2 {}
T {vmid} 75 54 0 1 0.2 0.2 {}
T {vlo} 75 74 0 1 0.2 0.2 {}
T {vhi} 75 94 0 1 0.2 0.2 {}
T {vdd} 75 114 0 1 0.2 0.2 {}
T {vss} 75 134 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 185 0 0 0.2 0.2 {}
