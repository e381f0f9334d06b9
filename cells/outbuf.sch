v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {opin.sym} -200 120 0 0 {name=p4 lab=clk_out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {kit/nmos_lvt.sym} 0 0 0 0 {name=NIPN model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input inverter, about 0.4 fF} -20 48 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 340 0 0 0 {name=NIPP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 360 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input inverter, about 0.4 fF} 320 48 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 680 0 0 0 {name=NINN model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input inverter, about 0.4 fF} 660 48 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1020 0 0 0 {name=NINP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1040 30 0 1 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {input inverter, about 0.4 fF} 1000 48 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1360 0 0 0 {name=NCAN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cross-coupled, half strength} 1340 48 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1700 0 0 0 {name=NCAP model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1720 30 0 1 {name=l21 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross-coupled, half strength} 1680 48 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 200 0 0 {name=NCBN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cross-coupled, half strength} -20 248 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 340 200 0 0 {name=NCBP model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 360 230 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 200 0 0 {name=l30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 360 170 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cross-coupled, half strength} 320 248 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 680 200 0 0 {name=NGN1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 700 170 0 1 {name=l33 sig_type=std_logic lab=z}
C {lab_pin.sym} 660 200 0 0 {name=l34 sig_type=std_logic lab=xb}
C {lab_pin.sym} 700 230 0 1 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 700 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gate stack, drives the output stage} 660 248 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1020 200 0 0 {name=NGN2 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1040 170 0 1 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1000 200 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1040 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {gate stack, en low holds z high} 1000 248 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1360 200 0 0 {name=NGP1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1380 230 0 1 {name=l41 sig_type=std_logic lab=z}
C {lab_pin.sym} 1340 200 0 0 {name=l42 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1380 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {gate pull-up} 1340 248 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1700 200 0 0 {name=NGP2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1720 230 0 1 {name=l45 sig_type=std_logic lab=z}
C {lab_pin.sym} 1680 200 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 170 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {gate pull-up} 1680 248 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 400 0 0 {name=NDN model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=dum}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {dummy, matches the load on xb} -20 448 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 340 400 0 0 {name=NDP model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 360 430 0 1 {name=l53 sig_type=std_logic lab=dum}
C {lab_pin.sym} 320 400 0 0 {name=l54 sig_type=std_logic lab=x}
C {lab_pin.sym} 360 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {dummy, matches the load on xb} 320 448 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 680 400 0 0 {name=NON model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 700 370 0 1 {name=l57 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 660 400 0 0 {name=l58 sig_type=std_logic lab=z}
C {lab_pin.sym} 700 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {20 fF in about 20 ps} 660 448 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1020 400 0 0 {name=NOP model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1040 430 0 1 {name=l61 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1000 400 0 0 {name=l62 sig_type=std_logic lab=z}
C {lab_pin.sym} 1040 370 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {20 fF in about 20 ps} 1000 448 0 0 0.2 0.2 {}
