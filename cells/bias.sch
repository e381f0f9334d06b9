v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {opin.sym} -200 80 0 0 {name=p3 lab=icp}
C {opin.sym} -200 120 0 0 {name=p4 lab=ilim}
C {opin.sym} -200 160 0 0 {name=p5 lab=iring}
C {opin.sym} -200 200 0 0 {name=p6 lab=vmid}
C {opin.sym} -200 240 0 0 {name=p7 lab=vlo}
C {opin.sym} -200 280 0 0 {name=p8 lab=vhi}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {kit/nmos_lvt.sym} 0 0 0 0 {name=NTL model=nmos_lvt nfin=1 l=160n}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail, about 1 uA, long for a flat current} 30 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 260 0 0 0 {name=NN1 model=nmos_lvt nfin=1 l=20n extra="m=64"}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair, 64 units against offset} 290 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 520 0 0 0 {name=NN2 model=nmos_lvt nfin=1 l=20n extra="m=64"}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=t}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair, 64 units against offset} 550 34 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 780 0 0 0 {name=NP3 model=pmos_lvt nfin=1 l=160n extra="m=64"}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {long, sits near the level of g} 810 34 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1040 0 0 0 {name=NP4 model=pmos_lvt nfin=1 l=160n extra="m=64"}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long, sits near the level of g} 1070 34 0 0 0.2 0.2 {}
C {kit/cap.sym} 1300 0 0 0 {name=CG value=9p}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=g}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {dominant pole, keeps SC ripple off the outputs} 1330 34 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 180 0 0 {name=NPO model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 210 0 1 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 180 0 0 {name=l24 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 150 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {power-down pull-up} 30 214 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 260 180 0 0 {name=NPD model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 210 0 1 {name=l27 sig_type=std_logic lab=d}
C {lab_pin.sym} 240 180 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 150 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 180 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {power-down pull-up} 290 214 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 520 180 0 0 {name=NTP model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 150 0 1 {name=l31 sig_type=std_logic lab=t}
C {lab_pin.sym} 500 180 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 210 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 180 0 1 {name=l34 sig_type=std_logic lab=vss}
T {power-down pull-down} 550 214 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 780 180 0 0 {name=NPS model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 800 210 0 1 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} 760 180 0 0 {name=l36 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 150 0 1 {name=l37 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 800 180 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {flags a below 0.2 V} 810 214 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1040 180 0 0 {name=NNS model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1060 150 0 1 {name=l39 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 180 0 0 {name=l40 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 210 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 180 0 1 {name=l42 sig_type=std_logic lab=vss}
T {flags a below 0.2 V} 1070 214 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1300 180 0 0 {name=NSP model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 150 0 1 {name=l43 sig_type=std_logic lab=s}
C {lab_pin.sym} 1280 180 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 210 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 180 0 1 {name=l46 sig_type=std_logic lab=vss}
T {power-down pull-down} 1330 214 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 360 0 0 {name=NBO model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 20 330 0 1 {name=l47 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 360 0 0 {name=l48 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 390 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l50 sig_type=std_logic lab=vss}
T {start-up boost} 30 394 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 260 360 0 0 {name=NPA model=pmos_lvt nfin=1 l=160n extra="m=1600"}
C {lab_pin.sym} 280 390 0 1 {name=l51 sig_type=std_logic lab=a_c}
C {lab_pin.sym} 240 360 0 0 {name=l52 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 330 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 360 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {1600 units, about 1.3% mismatch} 290 394 0 0 0.2 0.2 {}
C {kit/res.sym} 520 360 0 0 {name=RREF value=77.5k}
C {lab_pin.sym} 520 330 0 0 {name=l55 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 390 0 0 {name=l56 sig_type=std_logic lab=vss}
T {V/R part, 4.5 uA} 550 394 0 0 0.2 0.2 {}
C {kit/cap.sym} 780 360 0 0 {name=CA value=0.5p}
C {lab_pin.sym} 780 330 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 390 0 0 {name=l58 sig_type=std_logic lab=vss}
T {holds SC ripple} 810 394 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1040 360 0 0 {name=NS1 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 1060 330 0 1 {name=l59 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 360 0 0 {name=l60 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1060 390 0 1 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 360 0 1 {name=l62 sig_type=std_logic lab=vss}
T {settles CS well within 2 ns} 1070 394 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1300 360 0 0 {name=NS2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1320 330 0 1 {name=l63 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 360 0 0 {name=l64 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1320 390 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 360 0 1 {name=l66 sig_type=std_logic lab=vss}
T {discharge switch} 1330 394 0 0 0.2 0.2 {}
C {kit/cap.sym} 0 540 0 0 {name=CS value=63.4f}
C {lab_pin.sym} 0 510 0 0 {name=l67 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 570 0 0 {name=l68 sig_type=std_logic lab=vss}
T {SC part, 5.5 uA at 250 MHz} 30 574 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 260 540 0 0 {name=NIN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 510 0 1 {name=l69 sig_type=std_logic lab=refb}
C {lab_pin.sym} 240 540 0 0 {name=l70 sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 570 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 540 0 1 {name=l72 sig_type=std_logic lab=vss}
T {clock inverter} 290 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 520 540 0 0 {name=NIP model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 570 0 1 {name=l73 sig_type=std_logic lab=refb}
C {lab_pin.sym} 500 540 0 0 {name=l74 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 510 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 540 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {clock inverter} 550 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 780 540 0 0 {name=NPC model=pmos_lvt nfin=1 l=160n extra="m=1600"}
C {lab_pin.sym} 800 570 0 1 {name=l77 sig_type=std_logic lab=icp_c}
C {lab_pin.sym} 760 540 0 0 {name=l78 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 510 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 540 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA, copy of NPA} 810 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1040 540 0 0 {name=NPL model=pmos_lvt nfin=1 l=160n extra="m=3200"}
C {lab_pin.sym} 1060 570 0 1 {name=l81 sig_type=std_logic lab=ilim_c}
C {lab_pin.sym} 1020 540 0 0 {name=l82 sig_type=std_logic lab=g}
C {lab_pin.sym} 1060 510 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 540 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {20 uA, twice NPA} 1070 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1300 540 0 0 {name=NPR model=pmos_lvt nfin=1 l=160n extra="m=3200"}
C {lab_pin.sym} 1320 570 0 1 {name=l85 sig_type=std_logic lab=iring_c}
C {lab_pin.sym} 1280 540 0 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 510 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 540 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {20 uA, twice NPA} 1330 574 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 720 0 0 {name=NEN model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 690 0 1 {name=l89 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 720 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 750 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l92 sig_type=std_logic lab=vss}
T {enable inverter} 30 754 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 260 720 0 0 {name=NEP model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 280 750 0 1 {name=l93 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 720 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 690 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 720 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {enable inverter} 290 754 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 520 720 0 0 {name=NPU model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 540 750 0 1 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 720 0 0 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 690 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 720 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {divider switch, about 1 kOhm} 550 754 0 0 0.2 0.2 {}
C {kit/res.sym} 780 720 0 0 {name=R1 value=43k}
C {lab_pin.sym} 780 690 0 0 {name=l101 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 750 0 0 {name=l102 sig_type=std_logic lab=vhi}
T {0.22 of 0.7 V with NPU} 810 754 0 0 0.2 0.2 {}
C {kit/res.sym} 1040 720 0 0 {name=R2 value=26k}
C {lab_pin.sym} 1040 690 0 0 {name=l103 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1040 750 0 0 {name=l104 sig_type=std_logic lab=vmid}
T {0.13 of 0.7 V} 1070 754 0 0 0.2 0.2 {}
C {kit/res.sym} 1300 720 0 0 {name=R3 value=26k}
C {lab_pin.sym} 1300 690 0 0 {name=l105 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1300 750 0 0 {name=l106 sig_type=std_logic lab=vlo}
T {0.13 of 0.7 V} 1330 754 0 0 0.2 0.2 {}
C {kit/res.sym} 0 900 0 0 {name=R4 value=44k}
C {lab_pin.sym} 0 870 0 0 {name=l107 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 0 930 0 0 {name=l108 sig_type=std_logic lab=vss}
T {0.22 of 0.7 V} 30 934 0 0 0.2 0.2 {}
T {Output cascodes: every mirror sees the same drain voltage, so icp does not follow the pump's input diode} 0 1040 0 0 0.3 0.3 {}
C {kit/pmos_lvt.sym} 260 1120 0 0 {name=NCA model=pmos_lvt nfin=1 l=160n extra="m=100"}
C {lab_pin.sym} 280 1150 0 1 {name=l109 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 1120 0 0 {name=l110 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 1090 0 1 {name=l111 sig_type=std_logic lab=a_c}
C {lab_pin.sym} 280 1120 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {cascode of NPA} 290 1154 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 520 1120 0 0 {name=NCC model=pmos_lvt nfin=1 l=160n extra="m=100"}
C {lab_pin.sym} 540 1150 0 1 {name=l113 sig_type=std_logic lab=icp}
C {lab_pin.sym} 500 1120 0 0 {name=l114 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 1090 0 1 {name=l115 sig_type=std_logic lab=icp_c}
C {lab_pin.sym} 540 1120 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {cascode of NPC} 550 1154 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 780 1120 0 0 {name=NCL model=pmos_lvt nfin=1 l=160n extra="m=200"}
C {lab_pin.sym} 800 1150 0 1 {name=l117 sig_type=std_logic lab=ilim}
C {lab_pin.sym} 760 1120 0 0 {name=l118 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 800 1090 0 1 {name=l119 sig_type=std_logic lab=ilim_c}
C {lab_pin.sym} 800 1120 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {cascode of NPL} 810 1154 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1040 1120 0 0 {name=NCR model=pmos_lvt nfin=1 l=160n extra="m=200"}
C {lab_pin.sym} 1060 1150 0 1 {name=l121 sig_type=std_logic lab=iring}
C {lab_pin.sym} 1020 1120 0 0 {name=l122 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1060 1090 0 1 {name=l123 sig_type=std_logic lab=iring_c}
C {lab_pin.sym} 1060 1120 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {cascode of NPR} 1070 1154 0 0 0.2 0.2 {}
C {kit/res.sym} 1300 1120 0 0 {name=RCAS value=100k}
C {lab_pin.sym} 1300 1090 0 0 {name=l125 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1300 1150 0 0 {name=l126 sig_type=std_logic lab=vcas}
T {keeps the kick of node a off vlo and the outputs} 1330 1154 0 0 0.2 0.2 {}
C {kit/cap.sym} 1560 1120 0 0 {name=CCAS value=1p}
C {lab_pin.sym} 1560 1090 0 0 {name=l127 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1560 1150 0 0 {name=l128 sig_type=std_logic lab=vss}
T {100 ns with RCAS} 1590 1154 0 0 0.2 0.2 {}
