v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -240 -300 0 0 0.6 0.6 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vc}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vx}
C {opin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 120 0 0 {name=p4 lab=force_en}
C {ipin.sym} -300 160 0 0 {name=p5 lab=sel0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=sel1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vhi}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vmid}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vlo}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vtest}
C {ipin.sym} -300 400 0 0 {name=p11 lab=ibias}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vss}
T {Third-order filter} 0 -90 0 0 0.4 0.4 {}
C {kit/res.sym} 0 0 0 0 {name=R1 value=3k}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vx}
T {zero with C1 and alpha} 30 34 0 0 0.2 0.2 {}
C {kit/cap.sym} 300 0 0 0 {name=C1 value=16p}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vx}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {integrating cap, aux pump drives top} 330 34 0 0 0.2 0.2 {}
C {kit/cap.sym} 600 0 0 0 {name=C2 value=1.8p}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=vc}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {second pole near 33 MHz} 630 34 0 0 0.2 0.2 {}
C {kit/res.sym} 900 0 0 0 {name=R2 value=4k}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=vc}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vctrl}
T {third pole with C3} 930 34 0 0 0.2 0.2 {}
C {kit/cap.sym} 1200 0 0 0 {name=C3 value=0.8p}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {third pole near 50 MHz} 1230 34 0 0 0.2 0.2 {}
T {Level selector} 0 310 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 0 400 0 0 {name=Nsel0_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} -20 400 0 0 {name=l12 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 430 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l14 sig_type=std_logic lab=vss}
T {static select} 30 434 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 400 0 0 {name=Nsel0_inv_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 370 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l16 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 320 430 0 1 {name=l17 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 320 400 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {static select} 330 434 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 400 0 0 {name=Nsel1_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 370 0 1 {name=l19 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 580 400 0 0 {name=l20 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 620 430 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {static select} 630 434 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 400 0 0 {name=Nsel1_inv_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l24 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 920 430 0 1 {name=l25 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 920 400 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {static select} 930 434 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 400 0 0 {name=Nlo_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 370 0 1 {name=l27 sig_type=std_logic lab=pair_low}
C {lab_pin.sym} 1180 400 0 0 {name=l28 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1220 430 0 1 {name=l29 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1220 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {00: V_lo} 1230 434 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 400 0 0 {name=Nlo_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 370 0 1 {name=l31 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1480 400 0 0 {name=l32 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1520 430 0 1 {name=l33 sig_type=std_logic lab=pair_low}
C {lab_pin.sym} 1520 400 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {00: V_lo} 1530 434 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 600 0 0 {name=Nmid_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 1 {name=l35 sig_type=std_logic lab=pair_low}
C {lab_pin.sym} -20 600 0 0 {name=l36 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 630 0 1 {name=l37 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 600 0 1 {name=l38 sig_type=std_logic lab=vss}
T {01: V_mid} 30 634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 600 0 0 {name=Nmid_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 570 0 1 {name=l39 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 280 600 0 0 {name=l40 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 320 630 0 1 {name=l41 sig_type=std_logic lab=pair_low}
C {lab_pin.sym} 320 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {01: V_mid} 330 634 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 600 0 0 {name=Nhi_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 570 0 1 {name=l43 sig_type=std_logic lab=pair_high}
C {lab_pin.sym} 580 600 0 0 {name=l44 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 620 630 0 1 {name=l45 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 620 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {10: V_hi} 630 634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 600 0 0 {name=Nhi_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 920 570 0 1 {name=l47 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 880 600 0 0 {name=l48 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 920 630 0 1 {name=l49 sig_type=std_logic lab=pair_high}
C {lab_pin.sym} 920 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {10: V_hi} 930 634 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 600 0 0 {name=Ntest_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 570 0 1 {name=l51 sig_type=std_logic lab=pair_high}
C {lab_pin.sym} 1180 600 0 0 {name=l52 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 1220 600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {11: vtest} 1230 634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 600 0 0 {name=Ntest_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 570 0 1 {name=l55 sig_type=std_logic lab=vtest}
C {lab_pin.sym} 1480 600 0 0 {name=l56 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1520 630 0 1 {name=l57 sig_type=std_logic lab=pair_high}
C {lab_pin.sym} 1520 600 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {11: vtest} 1530 634 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 800 0 0 {name=Npick_low_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 770 0 1 {name=l59 sig_type=std_logic lab=level}
C {lab_pin.sym} -20 800 0 0 {name=l60 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 20 830 0 1 {name=l61 sig_type=std_logic lab=pair_low}
C {lab_pin.sym} 20 800 0 1 {name=l62 sig_type=std_logic lab=vss}
T {into a gate, no drop} 30 834 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 800 0 0 {name=Npick_low_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 770 0 1 {name=l63 sig_type=std_logic lab=pair_low}
C {lab_pin.sym} 280 800 0 0 {name=l64 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 320 830 0 1 {name=l65 sig_type=std_logic lab=level}
C {lab_pin.sym} 320 800 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {into a gate, no drop} 330 834 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 800 0 0 {name=Npick_high_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 770 0 1 {name=l67 sig_type=std_logic lab=level}
C {lab_pin.sym} 580 800 0 0 {name=l68 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 620 830 0 1 {name=l69 sig_type=std_logic lab=pair_high}
C {lab_pin.sym} 620 800 0 1 {name=l70 sig_type=std_logic lab=vss}
T {into a gate, no drop} 630 834 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 800 0 0 {name=Npick_high_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 920 770 0 1 {name=l71 sig_type=std_logic lab=pair_high}
C {lab_pin.sym} 880 800 0 0 {name=l72 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 920 830 0 1 {name=l73 sig_type=std_logic lab=level}
C {lab_pin.sym} 920 800 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {into a gate, no drop} 930 834 0 0 0.2 0.2 {}
T {Enable and bias} 0 1110 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 0 1200 0 0 {name=Nen_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1170 0 1 {name=l75 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} -20 1200 0 0 {name=l76 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 20 1230 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {static enable} 30 1234 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 1200 0 0 {name=Nen_inv_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 1170 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l80 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 320 1230 0 1 {name=l81 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 320 1200 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {static enable} 330 1234 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 1200 0 0 {name=Ngate_pass model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 1170 0 1 {name=l83 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 580 1200 0 0 {name=l84 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 620 1230 0 1 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {takes the pump's gate line} 630 1234 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 1200 0 0 {name=Ngate_off model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 1170 0 1 {name=l87 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 880 1200 0 0 {name=l88 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 920 1230 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {mirrors off when idle} 930 1234 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 1200 0 0 {name=Nbias model=nmos_lvt nfin=1 l=5120n extra="m=200"}
C {lab_pin.sym} 1220 1170 0 1 {name=l91 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 1200 0 0 {name=l92 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 1230 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {2 uA, pump reference unit} 1230 1234 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 1200 0 0 {name=Npdiode model=pmos_lvt nfin=1 l=160n extra="m=16"}
C {lab_pin.sym} 1520 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l96 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 1230 0 1 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 1200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {125 nA a unit} 1530 1234 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 1400 0 0 {name=Npbias_off model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 1370 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l100 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 20 1430 0 1 {name=l101 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 1400 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {mirrors off when idle} 30 1434 0 0 0.2 0.2 {}
T {Input stage} 0 1710 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 0 1800 0 0 {name=Ntail_n model=nmos_lvt nfin=1 l=5120n extra="m=2400"}
C {lab_pin.sym} 20 1770 0 1 {name=l103 sig_type=std_logic lab=tailn}
C {lab_pin.sym} -20 1800 0 0 {name=l104 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 1830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l106 sig_type=std_logic lab=vss}
T {24 uA, three copies of the first stage against offset} 30 1834 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 1800 0 0 {name=Nin_n1 model=nmos_lvt nfin=1 l=160n extra="m=3072"}
C {lab_pin.sym} 320 1770 0 1 {name=l107 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 280 1800 0 0 {name=l108 sig_type=std_logic lab=vx}
C {lab_pin.sym} 320 1830 0 1 {name=l109 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 320 1800 0 1 {name=l110 sig_type=std_logic lab=vss}
T {3072 units: 0.27 mV sigma} 330 1834 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 1800 0 0 {name=Nin_n2 model=nmos_lvt nfin=1 l=160n extra="m=3072"}
C {lab_pin.sym} 620 1770 0 1 {name=l111 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 580 1800 0 0 {name=l112 sig_type=std_logic lab=level}
C {lab_pin.sym} 620 1830 0 1 {name=l113 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 620 1800 0 1 {name=l114 sig_type=std_logic lab=vss}
T {3072 units: 0.27 mV sigma} 630 1834 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 1800 0 0 {name=Ntail_p model=pmos_lvt nfin=1 l=160n extra="m=192"}
C {lab_pin.sym} 920 1770 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l116 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 1830 0 1 {name=l117 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 920 1800 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {24 uA} 930 1834 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 1800 0 0 {name=Nin_p1 model=pmos_lvt nfin=1 l=160n extra="m=3072"}
C {lab_pin.sym} 1220 1770 0 1 {name=l119 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 1180 1800 0 0 {name=l120 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1220 1830 0 1 {name=l121 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1220 1800 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {carries V_lo at ss} 1230 1834 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 1800 0 0 {name=Nin_p2 model=pmos_lvt nfin=1 l=160n extra="m=3072"}
C {lab_pin.sym} 1520 1770 0 1 {name=l123 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 1480 1800 0 0 {name=l124 sig_type=std_logic lab=level}
C {lab_pin.sym} 1520 1830 0 1 {name=l125 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1520 1800 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {carries V_lo at ss} 1530 1834 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 2000 0 0 {name=Nload_p1 model=pmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 20 1970 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l128 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 20 2030 0 1 {name=l129 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 20 2000 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {6144 units, mirrors set the offset} 30 2034 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 2000 0 0 {name=Nload_p2 model=pmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 320 1970 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l132 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 320 2030 0 1 {name=l133 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 320 2000 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {6144 units, mirrors set the offset} 330 2034 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 2000 0 0 {name=Nload_n1 model=nmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 620 1970 0 1 {name=l135 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 580 2000 0 0 {name=l136 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 620 2030 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2000 0 1 {name=l138 sig_type=std_logic lab=vss}
T {6144 units, mirrors set the offset} 630 2034 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 2000 0 0 {name=Nload_n2 model=nmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 920 1970 0 1 {name=l139 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 880 2000 0 0 {name=l140 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 920 2030 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l142 sig_type=std_logic lab=vss}
T {6144 units, mirrors set the offset} 930 2034 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 2000 0 0 {name=Ncross_p model=pmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 1220 1970 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2000 0 0 {name=l144 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1220 2030 0 1 {name=l145 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1220 2000 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {6144 units, mirrors set the offset} 1230 2034 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 2000 0 0 {name=Ncross_n model=nmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 1520 1970 0 1 {name=l147 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1480 2000 0 0 {name=l148 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1520 2030 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l150 sig_type=std_logic lab=vss}
T {6144 units, mirrors set the offset} 1530 2034 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 2200 0 0 {name=Nout_p model=pmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 20 2170 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l152 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 20 2230 0 1 {name=l153 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 2200 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {6144 units, mirrors set the offset} 30 2234 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 2200 0 0 {name=Nout_n model=nmos_lvt nfin=1 l=320n extra="m=6144"}
C {lab_pin.sym} 320 2170 0 1 {name=l155 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 280 2200 0 0 {name=l156 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 320 2230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {6144 units, mirrors set the offset} 330 2234 0 0 0.2 0.2 {}
T {Output stage} 0 2510 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 0 2600 0 0 {name=Nsink model=nmos_lvt nfin=1 l=160n extra="m=120"}
C {lab_pin.sym} 20 2570 0 1 {name=l159 sig_type=std_logic lab=drive}
C {lab_pin.sym} -20 2600 0 0 {name=l160 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 2630 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l162 sig_type=std_logic lab=vss}
T {density sets stage1 at its balance} 30 2634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 2600 0 0 {name=Nsource model=pmos_lvt nfin=1 l=160n extra="m=800"}
C {lab_pin.sym} 320 2570 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2600 0 0 {name=l164 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 2630 0 1 {name=l165 sig_type=std_logic lab=drive}
C {lab_pin.sym} 320 2600 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {100 uA, so I_CPM moves Nsink little} 330 2634 0 0 0.2 0.2 {}
C {kit/res.sym} 600 2600 0 0 {name=Rzero value=4k}
C {lab_pin.sym} 600 2570 0 0 {name=l167 sig_type=std_logic lab=drive}
C {lab_pin.sym} 600 2630 0 0 {name=l168 sig_type=std_logic lab=comp}
T {zero for phase margin, placed for the 15 pF} 630 2634 0 0 0.2 0.2 {}
C {kit/cap.sym} 900 2600 0 0 {name=Ccomp value=15p}
C {lab_pin.sym} 900 2570 0 0 {name=l169 sig_type=std_logic lab=comp}
C {lab_pin.sym} 900 2630 0 0 {name=l170 sig_type=std_logic lab=stage1}
T {Miller, three times for the tripled first stage} 930 2634 0 0 0.2 0.2 {}
T {Force switch} 0 2910 0 0 0.4 0.4 {}
T {The loop senses vx beyond the switch, so the switch drop never reaches vx.} 0 2940 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 3000 0 0 {name=Nforce_p model=pmos_lvt nfin=32 l=20n}
C {lab_pin.sym} 20 2970 0 1 {name=l171 sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 3000 0 0 {name=l172 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 20 3030 0 1 {name=l173 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 3000 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {carries 62 uA at V_mid} 30 3034 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 3000 0 0 {name=Nforce_n model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 320 2970 0 1 {name=l175 sig_type=std_logic lab=vx}
C {lab_pin.sym} 280 3000 0 0 {name=l176 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 320 3030 0 1 {name=l177 sig_type=std_logic lab=drive}
C {lab_pin.sym} 320 3000 0 1 {name=l178 sig_type=std_logic lab=vss}
T {helps at V_lo, sets the idle leakage} 330 3034 0 0 0.2 0.2 {}
T {Idle clamps} 0 3310 0 0 0.4 0.4 {}
T {With force_en low every node of the buffer is held at a rail. A floating node here stopped the operating point at -40 C.} 0 3340 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 3400 0 0 {name=Nstage1_off model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3370 0 1 {name=l179 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 3400 0 0 {name=l180 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 20 3430 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l182 sig_type=std_logic lab=vss}
C {kit/nmos_lvt.sym} 300 3400 0 0 {name=Ndrive_off model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 3370 0 1 {name=l183 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 3400 0 0 {name=l184 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 320 3430 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3400 0 1 {name=l186 sig_type=std_logic lab=vss}
C {kit/pmos_lvt.sym} 600 3400 0 0 {name=Ntailn_off model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 620 3370 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3400 0 0 {name=l188 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 620 3430 0 1 {name=l189 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 620 3400 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {kit/nmos_lvt.sym} 900 3400 0 0 {name=Ntailp_off model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 920 3370 0 1 {name=l191 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 880 3400 0 0 {name=l192 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 920 3430 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3400 0 1 {name=l194 sig_type=std_logic lab=vss}
C {kit/pmos_lvt.sym} 1200 3400 0 0 {name=Npd1_off model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 3370 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 3400 0 0 {name=l196 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 1220 3430 0 1 {name=l197 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 1220 3400 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {kit/pmos_lvt.sym} 1500 3400 0 0 {name=Npd2_off model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1520 3370 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 3400 0 0 {name=l200 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 1520 3430 0 1 {name=l201 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1520 3400 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {kit/nmos_lvt.sym} 0 3600 0 0 {name=Nnd1_off model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 3570 0 1 {name=l203 sig_type=std_logic lab=nd1}
C {lab_pin.sym} -20 3600 0 0 {name=l204 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 20 3630 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l206 sig_type=std_logic lab=vss}
C {kit/nmos_lvt.sym} 300 3600 0 0 {name=Nnd2_off model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 3570 0 1 {name=l207 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 280 3600 0 0 {name=l208 sig_type=std_logic lab=force_enb}
C {lab_pin.sym} 320 3630 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3600 0 1 {name=l210 sig_type=std_logic lab=vss}
