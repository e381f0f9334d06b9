v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual charge pump} 0 -200 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=aux_en}
C {ipin.sym} -300 200 0 0 {name=p6 lab=cal}
C {ipin.sym} -300 240 0 0 {name=p7 lab=trim0}
C {ipin.sym} -300 280 0 0 {name=p8 lab=trim1}
C {ipin.sym} -300 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -300 360 0 0 {name=p10 lab=ibias}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vc}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vx}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p14 lab=vss}
T {Reference and trim mirror} 0 -90 0 0 0.4 0.4 {}
T {The legs and the source gate diode have four times the units and the current that the sources alone would need, so each of their threshold draws counts half as much. NREF keeps its 10 nA unit because the level buffer in the lpf leaf mirrors it.} 0 -50 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 0 0 0 {name=NREF model=nmos_lvt nfin=1 l=5120n extra="m=1000"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1000 long units: 10 nA each, low offset} 30 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 0 0 0 {name=NLEG0 model=nmos_lvt nfin=1 l=5120n extra="m=6158"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {base leg, 6.158 times the reference} 330 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 0 0 0 {name=NLEG1 model=nmos_lvt nfin=1 l=5120n extra="m=1560"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {trim1 leg, 0.253 of the base} 630 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 0 0 0 {name=NSW1 model=nmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 x 4 fins: a few mV at the leg current} 930 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 0 0 0 {name=NLEG2 model=nmos_lvt nfin=1 l=5120n extra="m=3524"}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {trim2 leg, 0.572 of the base} 1230 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 0 0 0 {name=NSW2 model=nmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {4 x 4 fins: a few mV at the leg current} 1530 34 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 200 0 0 {name=NLEG12 model=nmos_lvt nfin=1 l=5120n extra="m=891"}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=leg12}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {product leg, on with trim1 and trim2} 30 234 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 200 0 0 {name=NSW12A model=nmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 320 170 0 1 {name=l29 sig_type=std_logic lab=leg12_mid}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=leg12}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {series pair makes the AND} 330 234 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 200 0 0 {name=NSW12B model=nmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 620 170 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=leg12_mid}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {series pair makes the AND} 630 234 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 200 0 0 {name=NPDIO model=pmos_lvt nfin=1 l=1280n extra="m=4000"}
C {lab_pin.sym} 920 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {source gate line, pump unit density} 930 234 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 200 0 0 {name=NPDIO0 model=pmos_lvt nfin=1 l=1280n extra="m=476"}
C {lab_pin.sym} 1220 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=diode0}
C {lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {adds 0.119 while trim0 is low} 1230 234 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 200 0 0 {name=NSW0 model=pmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 1520 170 0 1 {name=l45 sig_type=std_logic lab=diode0}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {4 x 4 fins, off while trim0 is high} 1530 234 0 0 0.2 0.2 {}
T {Main pump} 0 450 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 0 540 0 0 {name=NMP model=pmos_lvt nfin=1 l=1280n extra="m=2000"}
C {lab_pin.sym} 20 510 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 540 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=msrc}
C {lab_pin.sym} 20 540 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {40 uA in 2000 units: 1% sigma} 30 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 540 0 0 {name=NMPS model=pmos_lvt nfin=24 l=20n extra="m=4"}
C {lab_pin.sym} 320 510 0 1 {name=l53 sig_type=std_logic lab=msrc}
C {lab_pin.sym} 280 540 0 0 {name=l54 sig_type=std_logic lab=cal_gate}
C {lab_pin.sym} 320 570 0 1 {name=l55 sig_type=std_logic lab=msrc_sw}
C {lab_pin.sym} 320 540 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matches the auxiliary enable switch, opens with cal} 330 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 600 540 0 0 {name=NMPO model=pmos_lvt nfin=8 l=20n extra="m=4"}
C {lab_pin.sym} 620 510 0 1 {name=l57 sig_type=std_logic lab=msrc_sw}
C {lab_pin.sym} 580 540 0 0 {name=l58 sig_type=std_logic lab=upb}
C {lab_pin.sym} 620 570 0 1 {name=l59 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 540 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {32 fins: 20 mV at 40 uA} 630 574 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 540 0 0 {name=NMPD model=pmos_lvt nfin=8 l=20n extra="m=4"}
C {lab_pin.sym} 920 510 0 1 {name=l61 sig_type=std_logic lab=msrc_sw}
C {lab_pin.sym} 880 540 0 0 {name=l62 sig_type=std_logic lab=up}
C {lab_pin.sym} 920 570 0 1 {name=l63 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 920 540 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {dump twin of the output switch} 930 574 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 540 0 0 {name=NMN model=nmos_lvt nfin=1 l=2560n extra="m=2000"}
C {lab_pin.sym} 1220 510 0 1 {name=l65 sig_type=std_logic lab=msnk}
C {lab_pin.sym} 1180 540 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 570 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 540 0 1 {name=l68 sig_type=std_logic lab=vss}
T {40 uA in 2000 units: 1% sigma} 1230 574 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 540 0 0 {name=NMNS model=nmos_lvt nfin=12 l=20n extra="m=4"}
C {lab_pin.sym} 1520 510 0 1 {name=l69 sig_type=std_logic lab=msnk_sw}
C {lab_pin.sym} 1480 540 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 570 0 1 {name=l71 sig_type=std_logic lab=msnk}
C {lab_pin.sym} 1520 540 0 1 {name=l72 sig_type=std_logic lab=vss}
T {matches the auxiliary enable switch} 1530 574 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 740 0 0 {name=NMNO model=nmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 20 710 0 1 {name=l73 sig_type=std_logic lab=vc}
C {lab_pin.sym} -20 740 0 0 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 770 0 1 {name=l75 sig_type=std_logic lab=msnk_sw}
C {lab_pin.sym} 20 740 0 1 {name=l76 sig_type=std_logic lab=vss}
T {16 fins: 20 mV at 40 uA} 30 774 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 740 0 0 {name=NMND model=nmos_lvt nfin=4 l=20n extra="m=4"}
C {lab_pin.sym} 320 710 0 1 {name=l77 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 280 740 0 0 {name=l78 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 320 770 0 1 {name=l79 sig_type=std_logic lab=msnk_sw}
C {lab_pin.sym} 320 740 0 1 {name=l80 sig_type=std_logic lab=vss}
T {dump twin of the output switch} 330 774 0 0 0.2 0.2 {}
T {Auxiliary pump} 0 990 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 0 1080 0 0 {name=NSP model=pmos_lvt nfin=1 l=1280n extra="m=1500"}
C {lab_pin.sym} 20 1050 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1110 0 1 {name=l83 sig_type=std_logic lab=asrc}
C {lab_pin.sym} 20 1080 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {0.75 of the main source} 30 1114 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 1080 0 0 {name=NSPE model=pmos_lvt nfin=18 l=20n extra="m=4"}
C {lab_pin.sym} 320 1050 0 1 {name=l85 sig_type=std_logic lab=asrc}
C {lab_pin.sym} 280 1080 0 0 {name=l86 sig_type=std_logic lab=aux_enb}
C {lab_pin.sym} 320 1110 0 1 {name=l87 sig_type=std_logic lab=asrc_sw}
C {lab_pin.sym} 320 1080 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {0.75 of the main series switch} 330 1114 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 600 1080 0 0 {name=NSPO model=pmos_lvt nfin=6 l=20n extra="m=4"}
C {lab_pin.sym} 620 1050 0 1 {name=l89 sig_type=std_logic lab=asrc_sw}
C {lab_pin.sym} 580 1080 0 0 {name=l90 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 620 1110 0 1 {name=l91 sig_type=std_logic lab=vx}
C {lab_pin.sym} 620 1080 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {0.75 of the main output switch} 630 1114 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 1080 0 0 {name=NSPD model=pmos_lvt nfin=6 l=20n extra="m=4"}
C {lab_pin.sym} 920 1050 0 1 {name=l93 sig_type=std_logic lab=asrc_sw}
C {lab_pin.sym} 880 1080 0 0 {name=l94 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 1110 0 1 {name=l95 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 920 1080 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {0.75 of the main dump switch} 930 1114 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 1080 0 0 {name=NSPX model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1220 1050 0 1 {name=l97 sig_type=std_logic lab=asrc}
C {lab_pin.sym} 1180 1080 0 0 {name=l98 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 1220 1110 0 1 {name=l99 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 1220 1080 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {takes 30 uA while disabled} 1230 1114 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 1080 0 0 {name=NSN model=nmos_lvt nfin=1 l=2560n extra="m=1500"}
C {lab_pin.sym} 1520 1050 0 1 {name=l101 sig_type=std_logic lab=asnk}
C {lab_pin.sym} 1480 1080 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 1110 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1080 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.75 of the main sink} 1530 1114 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 0 1280 0 0 {name=NSNE model=nmos_lvt nfin=9 l=20n extra="m=4"}
C {lab_pin.sym} 20 1250 0 1 {name=l105 sig_type=std_logic lab=asnk_sw}
C {lab_pin.sym} -20 1280 0 0 {name=l106 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 20 1310 0 1 {name=l107 sig_type=std_logic lab=asnk}
C {lab_pin.sym} 20 1280 0 1 {name=l108 sig_type=std_logic lab=vss}
T {0.75 of the main series switch} 30 1314 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 1280 0 0 {name=NSNO model=nmos_lvt nfin=3 l=20n extra="m=4"}
C {lab_pin.sym} 320 1250 0 1 {name=l109 sig_type=std_logic lab=vx}
C {lab_pin.sym} 280 1280 0 0 {name=l110 sig_type=std_logic lab=up}
C {lab_pin.sym} 320 1310 0 1 {name=l111 sig_type=std_logic lab=asnk_sw}
C {lab_pin.sym} 320 1280 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.75 of the main output switch} 330 1314 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 1280 0 0 {name=NSND model=nmos_lvt nfin=3 l=20n extra="m=4"}
C {lab_pin.sym} 620 1250 0 1 {name=l113 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 580 1280 0 0 {name=l114 sig_type=std_logic lab=upb}
C {lab_pin.sym} 620 1310 0 1 {name=l115 sig_type=std_logic lab=asnk_sw}
C {lab_pin.sym} 620 1280 0 1 {name=l116 sig_type=std_logic lab=vss}
T {0.75 of the main dump switch} 630 1314 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 1280 0 0 {name=NSNX model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 920 1250 0 1 {name=l117 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 880 1280 0 0 {name=l118 sig_type=std_logic lab=aux_enb}
C {lab_pin.sym} 920 1310 0 1 {name=l119 sig_type=std_logic lab=asnk}
C {lab_pin.sym} 920 1280 0 1 {name=l120 sig_type=std_logic lab=vss}
T {takes 30 uA while disabled} 930 1314 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 1280 0 0 {name=NINVP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 1250 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1280 0 0 {name=l122 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 1220 1310 0 1 {name=l123 sig_type=std_logic lab=aux_enb}
C {lab_pin.sym} 1220 1280 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {static enable, small} 1230 1314 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 1280 0 0 {name=NINVN model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1520 1250 0 1 {name=l125 sig_type=std_logic lab=aux_enb}
C {lab_pin.sym} 1480 1280 0 0 {name=l126 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 1520 1310 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1280 0 1 {name=l128 sig_type=std_logic lab=vss}
T {static enable, small} 1530 1314 0 0 0.2 0.2 {}
T {Replica branch} 0 1530 0 0 0.4 0.4 {}
T {Four times the main branch, so its draws move both sinks half as much.} 0 1570 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 1620 0 0 {name=NRP model=pmos_lvt nfin=1 l=1280n extra="m=8000"}
C {lab_pin.sym} 20 1590 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1650 0 1 {name=l131 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 1620 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {four copies of the main source} 30 1654 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 1620 0 0 {name=NRPS model=pmos_lvt nfin=24 l=20n extra="m=16"}
C {lab_pin.sym} 320 1590 0 1 {name=l133 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 280 1620 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1650 0 1 {name=l135 sig_type=std_logic lab=rsrc_sw}
C {lab_pin.sym} 320 1620 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {four copies of the series switch} 330 1654 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 600 1620 0 0 {name=NRPO model=pmos_lvt nfin=8 l=20n extra="m=16"}
C {lab_pin.sym} 620 1590 0 1 {name=l137 sig_type=std_logic lab=rsrc_sw}
C {lab_pin.sym} 580 1620 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1650 0 1 {name=l139 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 620 1620 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {four copies of the closed output switch} 630 1654 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 1620 0 0 {name=NRN model=nmos_lvt nfin=1 l=2560n extra="m=8000"}
C {lab_pin.sym} 920 1590 0 1 {name=l141 sig_type=std_logic lab=rsnk}
C {lab_pin.sym} 880 1620 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1650 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1620 0 1 {name=l144 sig_type=std_logic lab=vss}
T {four copies of the main sink} 930 1654 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 1620 0 0 {name=NRNS model=nmos_lvt nfin=12 l=20n extra="m=16"}
C {lab_pin.sym} 1220 1590 0 1 {name=l145 sig_type=std_logic lab=rsnk_sw}
C {lab_pin.sym} 1180 1620 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1650 0 1 {name=l147 sig_type=std_logic lab=rsnk}
C {lab_pin.sym} 1220 1620 0 1 {name=l148 sig_type=std_logic lab=vss}
T {four copies of the series switch} 1230 1654 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 1620 0 0 {name=NRNO model=nmos_lvt nfin=4 l=20n extra="m=16"}
C {lab_pin.sym} 1520 1590 0 1 {name=l149 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1480 1620 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1650 0 1 {name=l151 sig_type=std_logic lab=rsnk_sw}
C {lab_pin.sym} 1520 1620 0 1 {name=l152 sig_type=std_logic lab=vss}
T {four copies of the closed output switch} 1530 1654 0 0 0.2 0.2 {}
T {Sink servo} 0 1870 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 0 1960 0 0 {name=NSVF model=pmos_lvt nfin=1 l=1280n extra="m=100"}
C {lab_pin.sym} 20 1930 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1960 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1990 0 1 {name=l155 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1960 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {2 uA base feed, pump density} 30 1994 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 1960 0 0 {name=NSVD model=nmos_lvt nfin=1 l=2560n extra="m=100"}
C {lab_pin.sym} 320 1930 0 1 {name=l157 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 1960 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 1990 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1960 0 1 {name=l160 sig_type=std_logic lab=vss}
T {sink gate diode, pump density} 330 1994 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 1960 0 0 {name=NSVTN model=nmos_lvt nfin=1 l=640n extra="m=20"}
C {lab_pin.sym} 620 1930 0 1 {name=l161 sig_type=std_logic lab=servo_tailn}
C {lab_pin.sym} 580 1960 0 0 {name=l162 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1990 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1960 0 1 {name=l164 sig_type=std_logic lab=vss}
T {1.6 uA tail, slow servo} 630 1994 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 1960 0 0 {name=NSVN1 model=nmos_lvt nfin=1 l=40n extra="m=64"}
C {lab_pin.sym} 920 1930 0 1 {name=l165 sig_type=std_logic lab=servo_pd1}
C {lab_pin.sym} 880 1960 0 0 {name=l166 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 920 1990 0 1 {name=l167 sig_type=std_logic lab=servo_tailn}
C {lab_pin.sym} 920 1960 0 1 {name=l168 sig_type=std_logic lab=vss}
T {64 units against offset} 930 1994 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 1960 0 0 {name=NSVN2 model=nmos_lvt nfin=1 l=40n extra="m=64"}
C {lab_pin.sym} 1220 1930 0 1 {name=l169 sig_type=std_logic lab=servo_pd2}
C {lab_pin.sym} 1180 1960 0 0 {name=l170 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1220 1990 0 1 {name=l171 sig_type=std_logic lab=servo_tailn}
C {lab_pin.sym} 1220 1960 0 1 {name=l172 sig_type=std_logic lab=vss}
T {64 units against offset} 1230 1994 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 1960 0 0 {name=NSVTP model=pmos_lvt nfin=1 l=320n extra="m=20"}
C {lab_pin.sym} 1520 1930 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1960 0 0 {name=l174 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 1990 0 1 {name=l175 sig_type=std_logic lab=servo_tailp}
C {lab_pin.sym} 1520 1960 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {1.5 uA tail, slow servo} 1530 1994 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 2160 0 0 {name=NSVP1 model=pmos_lvt nfin=1 l=40n extra="m=64"}
C {lab_pin.sym} 20 2130 0 1 {name=l177 sig_type=std_logic lab=servo_tailp}
C {lab_pin.sym} -20 2160 0 0 {name=l178 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 2190 0 1 {name=l179 sig_type=std_logic lab=servo_nd1}
C {lab_pin.sym} 20 2160 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {64 units against offset} 30 2194 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 2160 0 0 {name=NSVP2 model=pmos_lvt nfin=1 l=40n extra="m=64"}
C {lab_pin.sym} 320 2130 0 1 {name=l181 sig_type=std_logic lab=servo_tailp}
C {lab_pin.sym} 280 2160 0 0 {name=l182 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 2190 0 1 {name=l183 sig_type=std_logic lab=servo_nd2}
C {lab_pin.sym} 320 2160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {64 units against offset} 330 2194 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 600 2160 0 0 {name=NSVPD1 model=pmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 620 2130 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2160 0 0 {name=l186 sig_type=std_logic lab=servo_pd1}
C {lab_pin.sym} 620 2190 0 1 {name=l187 sig_type=std_logic lab=servo_pd1}
C {lab_pin.sym} 620 2160 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {32 long units against offset} 630 2194 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 2160 0 0 {name=NSVPD2 model=pmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 920 2130 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2160 0 0 {name=l190 sig_type=std_logic lab=servo_pd2}
C {lab_pin.sym} 920 2190 0 1 {name=l191 sig_type=std_logic lab=servo_pd2}
C {lab_pin.sym} 920 2160 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {32 long units against offset} 930 2194 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1200 2160 0 0 {name=NSVND1 model=nmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 1220 2130 0 1 {name=l193 sig_type=std_logic lab=servo_nd1}
C {lab_pin.sym} 1180 2160 0 0 {name=l194 sig_type=std_logic lab=servo_nd1}
C {lab_pin.sym} 1220 2190 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2160 0 1 {name=l196 sig_type=std_logic lab=vss}
T {32 long units against offset} 1230 2194 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 2160 0 0 {name=NSVND2 model=nmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 1520 2130 0 1 {name=l197 sig_type=std_logic lab=servo_nd2}
C {lab_pin.sym} 1480 2160 0 0 {name=l198 sig_type=std_logic lab=servo_nd2}
C {lab_pin.sym} 1520 2190 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2160 0 1 {name=l200 sig_type=std_logic lab=vss}
T {32 long units against offset} 1530 2194 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 2360 0 0 {name=NSVPX model=pmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 20 2330 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2360 0 0 {name=l202 sig_type=std_logic lab=servo_pd2}
C {lab_pin.sym} 20 2390 0 1 {name=l203 sig_type=std_logic lab=servo_nd1}
C {lab_pin.sym} 20 2360 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {32 long units against offset} 30 2394 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 2360 0 0 {name=NSVNX model=nmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 320 2330 0 1 {name=l205 sig_type=std_logic lab=servo_pd1}
C {lab_pin.sym} 280 2360 0 0 {name=l206 sig_type=std_logic lab=servo_nd2}
C {lab_pin.sym} 320 2390 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2360 0 1 {name=l208 sig_type=std_logic lab=vss}
T {32 long units against offset} 330 2394 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 600 2360 0 0 {name=NSVPO model=pmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 620 2330 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2360 0 0 {name=l210 sig_type=std_logic lab=servo_pd1}
C {lab_pin.sym} 620 2390 0 1 {name=l211 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 2360 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {32 long units against offset} 630 2394 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 2360 0 0 {name=NSVNO model=nmos_lvt nfin=1 l=320n extra="m=32"}
C {lab_pin.sym} 920 2330 0 1 {name=l213 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 2360 0 0 {name=l214 sig_type=std_logic lab=servo_nd1}
C {lab_pin.sym} 920 2390 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2360 0 1 {name=l216 sig_type=std_logic lab=vss}
T {32 long units against offset} 930 2394 0 0 0.2 0.2 {}
T {Dump buffer} 0 2610 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 0 2700 0 0 {name=NBFTN model=nmos_lvt nfin=1 l=640n extra="m=320"}
C {lab_pin.sym} 20 2670 0 1 {name=l217 sig_type=std_logic lab=buf_tailn}
C {lab_pin.sym} -20 2700 0 0 {name=l218 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2730 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l220 sig_type=std_logic lab=vss}
T {24 uA covers the dump imbalance} 30 2734 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 300 2700 0 0 {name=NBFN1 model=nmos_lvt nfin=1 l=40n extra="m=32"}
C {lab_pin.sym} 320 2670 0 1 {name=l221 sig_type=std_logic lab=buf_pd}
C {lab_pin.sym} 280 2700 0 0 {name=l222 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 2730 0 1 {name=l223 sig_type=std_logic lab=buf_tailn}
C {lab_pin.sym} 320 2700 0 1 {name=l224 sig_type=std_logic lab=vss}
T {weak inversion for input range} 330 2734 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 2700 0 0 {name=NBFN2 model=nmos_lvt nfin=1 l=40n extra="m=32"}
C {lab_pin.sym} 620 2670 0 1 {name=l225 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 580 2700 0 0 {name=l226 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 620 2730 0 1 {name=l227 sig_type=std_logic lab=buf_tailn}
C {lab_pin.sym} 620 2700 0 1 {name=l228 sig_type=std_logic lab=vss}
T {weak inversion for input range} 630 2734 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 900 2700 0 0 {name=NBFPD model=pmos_lvt nfin=1 l=160n extra="m=192"}
C {lab_pin.sym} 920 2670 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2700 0 0 {name=l230 sig_type=std_logic lab=buf_pd}
C {lab_pin.sym} 920 2730 0 1 {name=l231 sig_type=std_logic lab=buf_pd}
C {lab_pin.sym} 920 2700 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {weak inversion keeps headroom at the range ends} 930 2734 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 2700 0 0 {name=NBFPO model=pmos_lvt nfin=1 l=160n extra="m=192"}
C {lab_pin.sym} 1220 2670 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l234 sig_type=std_logic lab=buf_pd}
C {lab_pin.sym} 1220 2730 0 1 {name=l235 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 1220 2700 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {weak inversion keeps headroom at the range ends} 1230 2734 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1500 2700 0 0 {name=NBFTP model=pmos_lvt nfin=1 l=320n extra="m=320"}
C {lab_pin.sym} 1520 2670 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2700 0 0 {name=l238 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 2730 0 1 {name=l239 sig_type=std_logic lab=buf_tailp}
C {lab_pin.sym} 1520 2700 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {23 uA covers the dump imbalance} 1530 2734 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 2900 0 0 {name=NBFP1 model=pmos_lvt nfin=1 l=40n extra="m=32"}
C {lab_pin.sym} 20 2870 0 1 {name=l241 sig_type=std_logic lab=buf_tailp}
C {lab_pin.sym} -20 2900 0 0 {name=l242 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 2930 0 1 {name=l243 sig_type=std_logic lab=buf_nd}
C {lab_pin.sym} 20 2900 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {weak inversion for input range} 30 2934 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 2900 0 0 {name=NBFP2 model=pmos_lvt nfin=1 l=40n extra="m=32"}
C {lab_pin.sym} 320 2870 0 1 {name=l245 sig_type=std_logic lab=buf_tailp}
C {lab_pin.sym} 280 2900 0 0 {name=l246 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 2930 0 1 {name=l247 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 320 2900 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {weak inversion for input range} 330 2934 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 600 2900 0 0 {name=NBFND model=nmos_lvt nfin=1 l=160n extra="m=192"}
C {lab_pin.sym} 620 2870 0 1 {name=l249 sig_type=std_logic lab=buf_nd}
C {lab_pin.sym} 580 2900 0 0 {name=l250 sig_type=std_logic lab=buf_nd}
C {lab_pin.sym} 620 2930 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2900 0 1 {name=l252 sig_type=std_logic lab=vss}
T {weak inversion keeps headroom at the range ends} 630 2934 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 2900 0 0 {name=NBFNO model=nmos_lvt nfin=1 l=160n extra="m=192"}
C {lab_pin.sym} 920 2870 0 1 {name=l253 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 880 2900 0 0 {name=l254 sig_type=std_logic lab=buf_nd}
C {lab_pin.sym} 920 2930 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2900 0 1 {name=l256 sig_type=std_logic lab=vss}
T {weak inversion keeps headroom at the range ends} 930 2934 0 0 0.2 0.2 {}
C {kit/cap.sym} 0 3240 0 0 {name=CDUMP value=1p}
C {lab_pin.sym} 0 3210 0 0 {name=l257 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 0 3270 0 0 {name=l258 sig_type=std_logic lab=vss}
T {holds vdump through pulses} 30 3274 0 0 0.2 0.2 {}
T {Calibration path} 0 3450 0 0 0.4 0.4 {}
T {cal opens NMPS and takes the main source to vc through copies of its series and output switches.} 0 3490 0 0 0.2 0.2 {}
T {NMPS takes its gate from an inverter rather than the port, because with its gate on a port held by an ideal source every transient stopped at once.} 0 3520 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 0 3600 0 0 {name=NMPCS model=pmos_lvt nfin=24 l=20n extra="m=4"}
C {lab_pin.sym} 20 3570 0 1 {name=l259 sig_type=std_logic lab=msrc}
C {lab_pin.sym} -20 3600 0 0 {name=l260 sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 3630 0 1 {name=l261 sig_type=std_logic lab=cal_sw}
C {lab_pin.sym} 20 3600 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {size of NMPS, so the source keeps the drain voltage of an up pulse} 30 3634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 300 3600 0 0 {name=NMPCO model=pmos_lvt nfin=8 l=20n extra="m=4"}
C {lab_pin.sym} 320 3570 0 1 {name=l263 sig_type=std_logic lab=cal_sw}
C {lab_pin.sym} 280 3600 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3630 0 1 {name=l265 sig_type=std_logic lab=vc}
C {lab_pin.sym} 320 3600 0 1 {name=l266 sig_type=std_logic lab=vdd}
T {size of NMPO, always on, so cal_sw never floats} 330 3634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 600 3600 0 0 {name=NCALINVP model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 620 3570 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3600 0 0 {name=l268 sig_type=std_logic lab=cal}
C {lab_pin.sym} 620 3630 0 1 {name=l269 sig_type=std_logic lab=calb}
C {lab_pin.sym} 620 3600 0 1 {name=l270 sig_type=std_logic lab=vdd}
T {static gate drive, as the aux_en inverter} 630 3634 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 900 3600 0 0 {name=NCALINVN model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 920 3570 0 1 {name=l271 sig_type=std_logic lab=calb}
C {lab_pin.sym} 880 3600 0 0 {name=l272 sig_type=std_logic lab=cal}
C {lab_pin.sym} 920 3630 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3600 0 1 {name=l274 sig_type=std_logic lab=vss}
T {static gate drive, as the aux_en inverter} 930 3634 0 0 0.2 0.2 {}
C {kit/pmos_lvt.sym} 1200 3600 0 0 {name=NCALGP model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1220 3570 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 3600 0 0 {name=l276 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1220 3630 0 1 {name=l277 sig_type=std_logic lab=cal_gate}
C {lab_pin.sym} 1220 3600 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {4 fins hold the NMPS gate near vss through switching} 1230 3634 0 0 0.2 0.2 {}
C {kit/nmos_lvt.sym} 1500 3600 0 0 {name=NCALGN model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1520 3570 0 1 {name=l279 sig_type=std_logic lab=cal_gate}
C {lab_pin.sym} 1480 3600 0 0 {name=l280 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1520 3630 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3600 0 1 {name=l282 sig_type=std_logic lab=vss}
T {4 fins hold the NMPS gate near vss through switching} 1530 3634 0 0 0.2 0.2 {}
