v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 divider cell} -80 -260 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=fin}
C {opin.sym} -200 40 0 0 {name=p2 lab=fout}
C {ipin.sym} -200 80 0 0 {name=p3 lab=modin}
C {opin.sym} -200 120 0 0 {name=p4 lab=modout}
C {ipin.sym} -200 160 0 0 {name=p5 lab=p}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {count flop, fout next = not (fout or (modout and p))} 80 -110 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 100 0 0 0 {name=Na1_pa model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=fout}
C {lab_pin.sym} 120 30 2 0 {name=l2 sig_type=std_logic lab=a1_x}
C {lab_pin.sym} 120 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {3 fins: three-high pull-up} 125 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 0 0 0 {name=Na1_pm model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l5 sig_type=std_logic lab=modout}
C {lab_pin.sym} 460 30 2 0 {name=l6 sig_type=std_logic lab=a1_y}
C {lab_pin.sym} 460 -30 2 0 {name=l7 sig_type=std_logic lab=a1_x}
C {lab_pin.sym} 460 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {3 fins: three-high pull-up} 465 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 0 0 0 {name=Na1_pp model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 760 0 0 0 {name=l9 sig_type=std_logic lab=p}
C {lab_pin.sym} 800 30 2 0 {name=l10 sig_type=std_logic lab=a1_y}
C {lab_pin.sym} 800 -30 2 0 {name=l11 sig_type=std_logic lab=a1_x}
C {lab_pin.sym} 800 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {3 fins: three-high pull-up} 805 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1120 0 0 0 {name=Na1_pc model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1100 0 0 0 {name=l13 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1140 30 2 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1140 -30 2 0 {name=l15 sig_type=std_logic lab=a1_y}
C {lab_pin.sym} 1140 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {clock next to node: no sharing} 1145 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1460 0 0 0 {name=Na1_na model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1440 0 0 0 {name=l17 sig_type=std_logic lab=fout}
C {lab_pin.sym} 1480 -30 2 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: lone pull-down} 1485 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 100 220 0 0 {name=Na1_np model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 220 0 0 {name=l21 sig_type=std_logic lab=p}
C {lab_pin.sym} 120 190 2 0 {name=l22 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 250 2 0 {name=l23 sig_type=std_logic lab=a1_z}
C {lab_pin.sym} 120 220 2 0 {name=l24 sig_type=std_logic lab=vss}
T {p next to node: a1_z stays low} 125 260 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 220 0 0 {name=Na1_nm model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 220 0 0 {name=l25 sig_type=std_logic lab=modout}
C {lab_pin.sym} 460 190 2 0 {name=l26 sig_type=std_logic lab=a1_z}
C {lab_pin.sym} 460 250 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 220 2 0 {name=l28 sig_type=std_logic lab=vss}
T {modout at the foot: grounds a1_z} 465 260 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 220 0 0 {name=Na2_pc model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 220 0 0 {name=l29 sig_type=std_logic lab=fin}
C {lab_pin.sym} 800 250 2 0 {name=l30 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 190 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 220 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: precharge in half cycle} 805 260 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 220 0 0 {name=Na2_nd model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1100 220 0 0 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1140 190 2 0 {name=l34 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1140 250 2 0 {name=l35 sig_type=std_logic lab=a2_x}
C {lab_pin.sym} 1140 220 2 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: discharge in one stage} 1145 260 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1460 220 0 0 {name=Na2_nc model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1440 220 0 0 {name=l37 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1480 190 2 0 {name=l38 sig_type=std_logic lab=a2_x}
C {lab_pin.sym} 1480 250 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 220 2 0 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: discharge in one stage} 1485 260 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 440 0 0 {name=Na3_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 440 0 0 {name=l41 sig_type=std_logic lab=a2}
C {lab_pin.sym} 120 470 2 0 {name=l42 sig_type=std_logic lab=fout}
C {lab_pin.sym} 120 410 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 440 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {2 fins: drives cell 2 clock} 125 480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 440 0 0 {name=Na3_nc model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 440 0 0 {name=l45 sig_type=std_logic lab=fin}
C {lab_pin.sym} 460 410 2 0 {name=l46 sig_type=std_logic lab=fout}
C {lab_pin.sym} 460 470 2 0 {name=l47 sig_type=std_logic lab=a3_x}
C {lab_pin.sym} 460 440 2 0 {name=l48 sig_type=std_logic lab=vss}
T {2 fins: drives cell 2 clock} 465 480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 440 0 0 {name=Na3_nd model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 440 0 0 {name=l49 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 410 2 0 {name=l50 sig_type=std_logic lab=a3_x}
C {lab_pin.sym} 800 470 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 2 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: drives cell 2 clock} 805 480 0 0 0.15 0.15 {}
T {mod flop, modout next = fout and modin} 80 550 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 100 660 0 0 {name=Nm1_pa model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 660 0 0 {name=l53 sig_type=std_logic lab=fout}
C {lab_pin.sym} 120 690 2 0 {name=l54 sig_type=std_logic lab=m1_x}
C {lab_pin.sym} 120 630 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 660 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {2 fins: parallel pull-up} 125 700 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 660 0 0 {name=Nm1_pi model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 660 0 0 {name=l57 sig_type=std_logic lab=modin}
C {lab_pin.sym} 460 690 2 0 {name=l58 sig_type=std_logic lab=m1_x}
C {lab_pin.sym} 460 630 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 660 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {2 fins: parallel pull-up} 465 700 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 660 0 0 {name=Nm1_pc model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 660 0 0 {name=l61 sig_type=std_logic lab=fin}
C {lab_pin.sym} 800 690 2 0 {name=l62 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 630 2 0 {name=l63 sig_type=std_logic lab=m1_x}
C {lab_pin.sym} 800 660 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {clock next to node: no sharing} 805 700 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 660 0 0 {name=Nm1_ni model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1100 660 0 0 {name=l65 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1140 630 2 0 {name=l66 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1140 690 2 0 {name=l67 sig_type=std_logic lab=m1_z}
C {lab_pin.sym} 1140 660 2 0 {name=l68 sig_type=std_logic lab=vss}
T {late modin next to node} 1145 700 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1460 660 0 0 {name=Nm1_na model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1440 660 0 0 {name=l69 sig_type=std_logic lab=fout}
C {lab_pin.sym} 1480 630 2 0 {name=l70 sig_type=std_logic lab=m1_z}
C {lab_pin.sym} 1480 690 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 660 2 0 {name=l72 sig_type=std_logic lab=vss}
T {2 fins: two-high stack} 1485 700 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 880 0 0 {name=Nm2_pc model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 880 0 0 {name=l73 sig_type=std_logic lab=fin}
C {lab_pin.sym} 120 910 2 0 {name=l74 sig_type=std_logic lab=m2}
C {lab_pin.sym} 120 850 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 880 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {2 fins: precharge in half cycle} 125 920 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 880 0 0 {name=Nm2_nd model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 880 0 0 {name=l77 sig_type=std_logic lab=m1}
C {lab_pin.sym} 460 850 2 0 {name=l78 sig_type=std_logic lab=m2}
C {lab_pin.sym} 460 910 2 0 {name=l79 sig_type=std_logic lab=m2_x}
C {lab_pin.sym} 460 880 2 0 {name=l80 sig_type=std_logic lab=vss}
T {2 fins: discharge in one stage} 465 920 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 880 0 0 {name=Nm2_nc model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 880 0 0 {name=l81 sig_type=std_logic lab=fin}
C {lab_pin.sym} 800 850 2 0 {name=l82 sig_type=std_logic lab=m2_x}
C {lab_pin.sym} 800 910 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 2 0 {name=l84 sig_type=std_logic lab=vss}
T {2 fins: discharge in one stage} 805 920 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1120 880 0 0 {name=Nm3_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1100 880 0 0 {name=l85 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1140 910 2 0 {name=l86 sig_type=std_logic lab=modb}
C {lab_pin.sym} 1140 850 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 880 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: drives output inverter only} 1145 920 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1460 880 0 0 {name=Nm3_nc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1440 880 0 0 {name=l89 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1480 850 2 0 {name=l90 sig_type=std_logic lab=modb}
C {lab_pin.sym} 1480 910 2 0 {name=l91 sig_type=std_logic lab=m3_x}
C {lab_pin.sym} 1480 880 2 0 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: drives output inverter only} 1485 920 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 100 1100 0 0 {name=Nm3_nd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 1100 0 0 {name=l93 sig_type=std_logic lab=m2}
C {lab_pin.sym} 120 1070 2 0 {name=l94 sig_type=std_logic lab=m3_x}
C {lab_pin.sym} 120 1130 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1100 2 0 {name=l96 sig_type=std_logic lab=vss}
T {1 fin: drives output inverter only} 125 1140 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 1100 0 0 {name=Nout_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 1100 0 0 {name=l97 sig_type=std_logic lab=modb}
C {lab_pin.sym} 460 1130 2 0 {name=l98 sig_type=std_logic lab=modout}
C {lab_pin.sym} 460 1070 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1100 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {3 fins: fdiv into a few fF} 465 1140 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 1100 0 0 {name=Nout_n model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 760 1100 0 0 {name=l101 sig_type=std_logic lab=modb}
C {lab_pin.sym} 800 1070 2 0 {name=l102 sig_type=std_logic lab=modout}
C {lab_pin.sym} 800 1130 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1100 2 0 {name=l104 sig_type=std_logic lab=vss}
T {3 fins: fdiv into a few fF} 805 1140 0 0 0.15 0.15 {}
