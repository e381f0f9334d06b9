v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 200 -100 200 -100 -40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=up dir=in}
L 4 -100 0 -120 0 {}
T {up} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=upb dir=in}
L 4 -100 20 -120 20 {}
T {upb} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=dn dir=in}
L 4 -100 40 -120 40 {}
T {dn} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=dnb dir=in}
L 4 -100 60 -120 60 {}
T {dnb} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=aux_en dir=in}
L 4 -100 80 -120 80 {}
T {aux_en} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=cal dir=in}
L 4 -100 100 -120 100 {}
T {cal} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim0 dir=in}
L 4 -100 120 -120 120 {}
T {trim0} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=trim1 dir=in}
L 4 -100 140 -120 140 {}
T {trim1} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim2 dir=in}
L 4 -100 160 -120 160 {}
T {trim2} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ibias dir=in}
L 4 -100 180 -120 180 {}
T {ibias} -95 174 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vc dir=inout}
L 4 100 0 120 0 {}
T {vc} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vx dir=inout}
L 4 100 20 120 20 {}
T {vx} 95 14 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 220 0 200 {}
T {vss} 4 204 0 0 0.2 0.2 {}
T {@symname} -95 -62 0 0 0.25 0.25 {}
T {@name} -95 205 0 0 0.2 0.2 {}
