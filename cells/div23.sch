v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range-extended 2/3 divider cell} -80 -260 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=fin}
C {opin.sym} -200 40 0 0 {name=p2 lab=fout}
C {ipin.sym} -200 80 0 0 {name=p3 lab=modin}
C {opin.sym} -200 120 0 0 {name=p4 lab=modout}
C {ipin.sym} -200 160 0 0 {name=p5 lab=p}
C {ipin.sym} -200 200 0 0 {name=p6 lab=ext}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
T {clock and select inverters} 80 -110 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 100 0 0 0 {name=Nclk_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=fin}
C {lab_pin.sym} 120 30 2 0 {name=l2 sig_type=std_logic lab=finb}
C {lab_pin.sym} 120 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: drives eight clock gates} 125 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 0 0 0 {name=Nclk_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 0 0 0 {name=l5 sig_type=std_logic lab=fin}
C {lab_pin.sym} 460 -30 2 0 {name=l6 sig_type=std_logic lab=finb}
C {lab_pin.sym} 460 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: drives eight clock gates} 465 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 0 0 0 {name=Next_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 0 0 0 {name=l9 sig_type=std_logic lab=ext}
C {lab_pin.sym} 800 30 2 0 {name=l10 sig_type=std_logic lab=extb}
C {lab_pin.sym} 800 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {1 fin: static select} 805 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 0 0 0 {name=Next_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1100 0 0 0 {name=l13 sig_type=std_logic lab=ext}
C {lab_pin.sym} 1140 -30 2 0 {name=l14 sig_type=std_logic lab=extb}
C {lab_pin.sym} 1140 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: static select} 1145 40 0 0 0.15 0.15 {}
T {next state, da = not (extb or fout or (modout and p)), dmb = not (extb or (fout and modin))} 80 110 0 0 0.4 0.4 {}
C {kit/pmos_lvt.sym} 100 220 0 0 {name=Nda_pe model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 80 220 0 0 {name=l17 sig_type=std_logic lab=extb}
C {lab_pin.sym} 120 250 2 0 {name=l18 sig_type=std_logic lab=da_x}
C {lab_pin.sym} 120 190 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 220 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {3 fins: three-high pull-up} 125 260 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 220 0 0 {name=Nda_pa model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 220 0 0 {name=l21 sig_type=std_logic lab=fout}
C {lab_pin.sym} 460 250 2 0 {name=l22 sig_type=std_logic lab=da_y}
C {lab_pin.sym} 460 190 2 0 {name=l23 sig_type=std_logic lab=da_x}
C {lab_pin.sym} 460 220 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {3 fins: three-high pull-up} 465 260 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 220 0 0 {name=Nda_pm model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 760 220 0 0 {name=l25 sig_type=std_logic lab=modout}
C {lab_pin.sym} 800 250 2 0 {name=l26 sig_type=std_logic lab=da}
C {lab_pin.sym} 800 190 2 0 {name=l27 sig_type=std_logic lab=da_y}
C {lab_pin.sym} 800 220 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {3 fins: late p next to node} 805 260 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1120 220 0 0 {name=Nda_pp model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1100 220 0 0 {name=l29 sig_type=std_logic lab=p}
C {lab_pin.sym} 1140 250 2 0 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 1140 190 2 0 {name=l31 sig_type=std_logic lab=da_y}
C {lab_pin.sym} 1140 220 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {3 fins: late p next to node} 1145 260 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1460 220 0 0 {name=Nda_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1440 220 0 0 {name=l33 sig_type=std_logic lab=extb}
C {lab_pin.sym} 1480 190 2 0 {name=l34 sig_type=std_logic lab=da}
C {lab_pin.sym} 1480 250 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 220 2 0 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: static select} 1485 260 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 100 440 0 0 {name=Nda_na model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 440 0 0 {name=l37 sig_type=std_logic lab=fout}
C {lab_pin.sym} 120 410 2 0 {name=l38 sig_type=std_logic lab=da}
C {lab_pin.sym} 120 470 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 440 2 0 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: lone pull-down} 125 480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 440 0 0 {name=Nda_nm model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 440 0 0 {name=l41 sig_type=std_logic lab=modout}
C {lab_pin.sym} 460 410 2 0 {name=l42 sig_type=std_logic lab=da}
C {lab_pin.sym} 460 470 2 0 {name=l43 sig_type=std_logic lab=da_z}
C {lab_pin.sym} 460 440 2 0 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: two-high stack} 465 480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 440 0 0 {name=Nda_np model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 440 0 0 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} 800 410 2 0 {name=l46 sig_type=std_logic lab=da_z}
C {lab_pin.sym} 800 470 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 440 2 0 {name=l48 sig_type=std_logic lab=vss}
T {2 fins: two-high stack} 805 480 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1120 440 0 0 {name=Ndm_pe model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1100 440 0 0 {name=l49 sig_type=std_logic lab=extb}
C {lab_pin.sym} 1140 470 2 0 {name=l50 sig_type=std_logic lab=dm_x}
C {lab_pin.sym} 1140 410 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 440 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {3 fins: two-high pull-up} 1145 480 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1460 440 0 0 {name=Ndm_pa model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 1440 440 0 0 {name=l53 sig_type=std_logic lab=fout}
C {lab_pin.sym} 1480 470 2 0 {name=l54 sig_type=std_logic lab=dmb}
C {lab_pin.sym} 1480 410 2 0 {name=l55 sig_type=std_logic lab=dm_x}
C {lab_pin.sym} 1480 440 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {3 fins: two-high pull-up} 1485 480 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 660 0 0 {name=Ndm_pi model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 80 660 0 0 {name=l57 sig_type=std_logic lab=modin}
C {lab_pin.sym} 120 690 2 0 {name=l58 sig_type=std_logic lab=dmb}
C {lab_pin.sym} 120 630 2 0 {name=l59 sig_type=std_logic lab=dm_x}
C {lab_pin.sym} 120 660 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {3 fins: two-high pull-up} 125 700 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 660 0 0 {name=Ndm_ne model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 660 0 0 {name=l61 sig_type=std_logic lab=extb}
C {lab_pin.sym} 460 630 2 0 {name=l62 sig_type=std_logic lab=dmb}
C {lab_pin.sym} 460 690 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 660 2 0 {name=l64 sig_type=std_logic lab=vss}
T {1 fin: static select} 465 700 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 660 0 0 {name=Ndm_ni model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 660 0 0 {name=l65 sig_type=std_logic lab=modin}
C {lab_pin.sym} 800 630 2 0 {name=l66 sig_type=std_logic lab=dmb}
C {lab_pin.sym} 800 690 2 0 {name=l67 sig_type=std_logic lab=dm_z}
C {lab_pin.sym} 800 660 2 0 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: two-high stack} 805 700 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 660 0 0 {name=Ndm_na model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1100 660 0 0 {name=l69 sig_type=std_logic lab=fout}
C {lab_pin.sym} 1140 630 2 0 {name=l70 sig_type=std_logic lab=dm_z}
C {lab_pin.sym} 1140 690 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 660 2 0 {name=l72 sig_type=std_logic lab=vss}
T {2 fins: two-high stack} 1145 700 0 0 0.15 0.15 {}
T {count master} 80 770 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 100 880 0 0 {name=Nca_tn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 880 0 0 {name=l73 sig_type=std_logic lab=finb}
C {lab_pin.sym} 120 850 2 0 {name=l74 sig_type=std_logic lab=ca_n}
C {lab_pin.sym} 120 910 2 0 {name=l75 sig_type=std_logic lab=da}
C {lab_pin.sym} 120 880 2 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: small master node} 125 920 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 880 0 0 {name=Nca_tp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 880 0 0 {name=l77 sig_type=std_logic lab=fin}
C {lab_pin.sym} 460 910 2 0 {name=l78 sig_type=std_logic lab=ca_n}
C {lab_pin.sym} 460 850 2 0 {name=l79 sig_type=std_logic lab=da}
C {lab_pin.sym} 460 880 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: small master node} 465 920 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 880 0 0 {name=Nca_ip model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 880 0 0 {name=l81 sig_type=std_logic lab=ca_n}
C {lab_pin.sym} 800 910 2 0 {name=l82 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 800 850 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 880 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {2 fins: drives slave pass gate} 805 920 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 880 0 0 {name=Nca_in model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1100 880 0 0 {name=l85 sig_type=std_logic lab=ca_n}
C {lab_pin.sym} 1140 850 2 0 {name=l86 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 1140 910 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 880 2 0 {name=l88 sig_type=std_logic lab=vss}
T {2 fins: drives slave pass gate} 1145 920 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1460 880 0 0 {name=Nca_kpd model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1440 880 0 0 {name=l89 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 1480 910 2 0 {name=l90 sig_type=std_logic lab=ca_kx}
C {lab_pin.sym} 1480 850 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 880 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin high} 1485 920 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 1100 0 0 {name=Nca_kpc model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 1100 0 0 {name=l93 sig_type=std_logic lab=finb}
C {lab_pin.sym} 120 1130 2 0 {name=l94 sig_type=std_logic lab=ca_n}
C {lab_pin.sym} 120 1070 2 0 {name=l95 sig_type=std_logic lab=ca_kx}
C {lab_pin.sym} 120 1100 2 0 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin high} 125 1140 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 1100 0 0 {name=Nca_knc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1100 0 0 {name=l97 sig_type=std_logic lab=fin}
C {lab_pin.sym} 460 1070 2 0 {name=l98 sig_type=std_logic lab=ca_n}
C {lab_pin.sym} 460 1130 2 0 {name=l99 sig_type=std_logic lab=ca_ky}
C {lab_pin.sym} 460 1100 2 0 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: holds while fin high} 465 1140 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 1100 0 0 {name=Nca_knd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 1100 0 0 {name=l101 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 800 1070 2 0 {name=l102 sig_type=std_logic lab=ca_ky}
C {lab_pin.sym} 800 1130 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1100 2 0 {name=l104 sig_type=std_logic lab=vss}
T {1 fin: holds while fin high} 805 1140 0 0 0.15 0.15 {}
T {count slave, fout} 80 1210 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 100 1320 0 0 {name=Ncs_tn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 1320 0 0 {name=l105 sig_type=std_logic lab=fin}
C {lab_pin.sym} 120 1290 2 0 {name=l106 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 120 1350 2 0 {name=l107 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 120 1320 2 0 {name=l108 sig_type=std_logic lab=vss}
T {2 fins: drives fout} 125 1360 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 1320 0 0 {name=Ncs_tp model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1320 0 0 {name=l109 sig_type=std_logic lab=finb}
C {lab_pin.sym} 460 1350 2 0 {name=l110 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 460 1290 2 0 {name=l111 sig_type=std_logic lab=ca_b}
C {lab_pin.sym} 460 1320 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {2 fins: drives fout} 465 1360 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 1320 0 0 {name=Ncs_ip model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 1320 0 0 {name=l113 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 800 1350 2 0 {name=l114 sig_type=std_logic lab=fout}
C {lab_pin.sym} 800 1290 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1320 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {2 fins: drives next cell clock} 805 1360 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 1320 0 0 {name=Ncs_in model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1100 1320 0 0 {name=l117 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 1140 1290 2 0 {name=l118 sig_type=std_logic lab=fout}
C {lab_pin.sym} 1140 1350 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1320 2 0 {name=l120 sig_type=std_logic lab=vss}
T {2 fins: drives next cell clock} 1145 1360 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1460 1320 0 0 {name=Ncs_kpd model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1440 1320 0 0 {name=l121 sig_type=std_logic lab=fout}
C {lab_pin.sym} 1480 1350 2 0 {name=l122 sig_type=std_logic lab=cs_kx}
C {lab_pin.sym} 1480 1290 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1320 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin low} 1485 1360 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 1540 0 0 {name=Ncs_kpc model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 1540 0 0 {name=l125 sig_type=std_logic lab=fin}
C {lab_pin.sym} 120 1570 2 0 {name=l126 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 120 1510 2 0 {name=l127 sig_type=std_logic lab=cs_kx}
C {lab_pin.sym} 120 1540 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin low} 125 1580 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 1540 0 0 {name=Ncs_knc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1540 0 0 {name=l129 sig_type=std_logic lab=finb}
C {lab_pin.sym} 460 1510 2 0 {name=l130 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 460 1570 2 0 {name=l131 sig_type=std_logic lab=cs_ky}
C {lab_pin.sym} 460 1540 2 0 {name=l132 sig_type=std_logic lab=vss}
T {1 fin: holds while fin low} 465 1580 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 1540 0 0 {name=Ncs_knd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 1540 0 0 {name=l133 sig_type=std_logic lab=fout}
C {lab_pin.sym} 800 1510 2 0 {name=l134 sig_type=std_logic lab=cs_ky}
C {lab_pin.sym} 800 1570 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1540 2 0 {name=l136 sig_type=std_logic lab=vss}
T {1 fin: holds while fin low} 805 1580 0 0 0.15 0.15 {}
T {mod master} 80 1650 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 100 1760 0 0 {name=Nma_tn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 1760 0 0 {name=l137 sig_type=std_logic lab=finb}
C {lab_pin.sym} 120 1730 2 0 {name=l138 sig_type=std_logic lab=ma_n}
C {lab_pin.sym} 120 1790 2 0 {name=l139 sig_type=std_logic lab=dmb}
C {lab_pin.sym} 120 1760 2 0 {name=l140 sig_type=std_logic lab=vss}
T {1 fin: small master node} 125 1800 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 1760 0 0 {name=Nma_tp model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1760 0 0 {name=l141 sig_type=std_logic lab=fin}
C {lab_pin.sym} 460 1790 2 0 {name=l142 sig_type=std_logic lab=ma_n}
C {lab_pin.sym} 460 1730 2 0 {name=l143 sig_type=std_logic lab=dmb}
C {lab_pin.sym} 460 1760 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {1 fin: small master node} 465 1800 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 1760 0 0 {name=Nma_ip model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 760 1760 0 0 {name=l145 sig_type=std_logic lab=ma_n}
C {lab_pin.sym} 800 1790 2 0 {name=l146 sig_type=std_logic lab=ma_b}
C {lab_pin.sym} 800 1730 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1760 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {2 fins: drives slave pass gate} 805 1800 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 1760 0 0 {name=Nma_in model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1100 1760 0 0 {name=l149 sig_type=std_logic lab=ma_n}
C {lab_pin.sym} 1140 1730 2 0 {name=l150 sig_type=std_logic lab=ma_b}
C {lab_pin.sym} 1140 1790 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1760 2 0 {name=l152 sig_type=std_logic lab=vss}
T {2 fins: drives slave pass gate} 1145 1800 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1460 1760 0 0 {name=Nma_kpd model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1440 1760 0 0 {name=l153 sig_type=std_logic lab=ma_b}
C {lab_pin.sym} 1480 1790 2 0 {name=l154 sig_type=std_logic lab=ma_kx}
C {lab_pin.sym} 1480 1730 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1760 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin high} 1485 1800 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 1980 0 0 {name=Nma_kpc model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 1980 0 0 {name=l157 sig_type=std_logic lab=finb}
C {lab_pin.sym} 120 2010 2 0 {name=l158 sig_type=std_logic lab=ma_n}
C {lab_pin.sym} 120 1950 2 0 {name=l159 sig_type=std_logic lab=ma_kx}
C {lab_pin.sym} 120 1980 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin high} 125 2020 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 1980 0 0 {name=Nma_knc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 1980 0 0 {name=l161 sig_type=std_logic lab=fin}
C {lab_pin.sym} 460 1950 2 0 {name=l162 sig_type=std_logic lab=ma_n}
C {lab_pin.sym} 460 2010 2 0 {name=l163 sig_type=std_logic lab=ma_ky}
C {lab_pin.sym} 460 1980 2 0 {name=l164 sig_type=std_logic lab=vss}
T {1 fin: holds while fin high} 465 2020 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 1980 0 0 {name=Nma_knd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 1980 0 0 {name=l165 sig_type=std_logic lab=ma_b}
C {lab_pin.sym} 800 1950 2 0 {name=l166 sig_type=std_logic lab=ma_ky}
C {lab_pin.sym} 800 2010 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1980 2 0 {name=l168 sig_type=std_logic lab=vss}
T {1 fin: holds while fin high} 805 2020 0 0 0.15 0.15 {}
T {mod slave, modout} 80 2090 0 0 0.4 0.4 {}
C {kit/nmos_lvt.sym} 100 2200 0 0 {name=Nms_tn model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 2200 0 0 {name=l169 sig_type=std_logic lab=fin}
C {lab_pin.sym} 120 2170 2 0 {name=l170 sig_type=std_logic lab=modout}
C {lab_pin.sym} 120 2230 2 0 {name=l171 sig_type=std_logic lab=ma_b}
C {lab_pin.sym} 120 2200 2 0 {name=l172 sig_type=std_logic lab=vss}
T {2 fins: drives modout} 125 2240 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 440 2200 0 0 {name=Nms_tp model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 2200 0 0 {name=l173 sig_type=std_logic lab=finb}
C {lab_pin.sym} 460 2230 2 0 {name=l174 sig_type=std_logic lab=modout}
C {lab_pin.sym} 460 2170 2 0 {name=l175 sig_type=std_logic lab=ma_b}
C {lab_pin.sym} 460 2200 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {2 fins: drives modout} 465 2240 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 780 2200 0 0 {name=Nms_ip model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 2200 0 0 {name=l177 sig_type=std_logic lab=modout}
C {lab_pin.sym} 800 2230 2 0 {name=l178 sig_type=std_logic lab=ms_b}
C {lab_pin.sym} 800 2170 2 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2200 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {1 fin: feeds keeper only} 805 2240 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1120 2200 0 0 {name=Nms_in model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1100 2200 0 0 {name=l181 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1140 2170 2 0 {name=l182 sig_type=std_logic lab=ms_b}
C {lab_pin.sym} 1140 2230 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2200 2 0 {name=l184 sig_type=std_logic lab=vss}
T {1 fin: feeds keeper only} 1145 2240 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1460 2200 0 0 {name=Nms_kpd model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1440 2200 0 0 {name=l185 sig_type=std_logic lab=ms_b}
C {lab_pin.sym} 1480 2230 2 0 {name=l186 sig_type=std_logic lab=ms_kx}
C {lab_pin.sym} 1480 2170 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2200 2 0 {name=l188 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin low} 1485 2240 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 100 2420 0 0 {name=Nms_kpc model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 2420 0 0 {name=l189 sig_type=std_logic lab=fin}
C {lab_pin.sym} 120 2450 2 0 {name=l190 sig_type=std_logic lab=modout}
C {lab_pin.sym} 120 2390 2 0 {name=l191 sig_type=std_logic lab=ms_kx}
C {lab_pin.sym} 120 2420 2 0 {name=l192 sig_type=std_logic lab=vdd}
T {1 fin: holds while fin low} 125 2460 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 440 2420 0 0 {name=Nms_knc model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 2420 0 0 {name=l193 sig_type=std_logic lab=finb}
C {lab_pin.sym} 460 2390 2 0 {name=l194 sig_type=std_logic lab=modout}
C {lab_pin.sym} 460 2450 2 0 {name=l195 sig_type=std_logic lab=ms_ky}
C {lab_pin.sym} 460 2420 2 0 {name=l196 sig_type=std_logic lab=vss}
T {1 fin: holds while fin low} 465 2460 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 780 2420 0 0 {name=Nms_knd model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 760 2420 0 0 {name=l197 sig_type=std_logic lab=ms_b}
C {lab_pin.sym} 800 2390 2 0 {name=l198 sig_type=std_logic lab=ms_ky}
C {lab_pin.sym} 800 2450 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2420 2 0 {name=l200 sig_type=std_logic lab=vss}
T {1 fin: holds while fin low} 805 2460 0 0 0.15 0.15 {}
