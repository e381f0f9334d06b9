v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
L 4 -80 0 -100 0 {}
L 4 -80 20 -100 20 {}
L 4 -80 40 -100 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=clk_out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {inp} -75 -6 0 0 0.2 0.2 {}
T {inn} -75 14 0 0 0.2 0.2 {}
T {en} -75 34 0 0 0.2 0.2 {}
T {clk_out} 75 -6 0 1 0.2 0.2 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
