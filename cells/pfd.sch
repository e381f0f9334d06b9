v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -240 -300 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=fdiv}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {opin.sym} -200 120 0 0 {name=p4 lab=up}
C {opin.sym} -200 160 0 0 {name=p5 lab=upb}
C {opin.sym} -200 200 0 0 {name=p6 lab=dn}
C {opin.sym} -200 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
T {Input buffers} 60 -90 0 0 0.3 0.3 {}
C {kit/nmos_lvt.sym} 100 0 0 0 {name=Nrefin_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 120 -30 2 0 {name=l2 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {2 fins: 0.4 fF on 50 ohm} 65 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 400 0 0 0 {name=Nrefin_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 30 2 0 {name=l6 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: 0.4 fF on 50 ohm} 365 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 700 0 0 0 {name=Nrefbuf_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 720 -30 2 0 {name=l10 sig_type=std_logic lab=clk_ref}
C {lab_pin.sym} 720 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: drives the flop clock} 665 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 0 0 0 {name=Nrefbuf_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 0 0 0 {name=l13 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1020 30 2 0 {name=l14 sig_type=std_logic lab=clk_ref}
C {lab_pin.sym} 1020 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: drives the flop clock} 965 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1300 0 0 0 {name=Ndivin_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 0 0 0 {name=l17 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 1320 -30 2 0 {name=l18 sig_type=std_logic lab=fdiv_b}
C {lab_pin.sym} 1320 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {2 fins: same delay as ref} 1265 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1600 0 0 0 {name=Ndivin_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 1620 30 2 0 {name=l22 sig_type=std_logic lab=fdiv_b}
C {lab_pin.sym} 1620 -30 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: same delay as ref} 1565 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1900 0 0 0 {name=Ndivbuf_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1880 0 0 0 {name=l25 sig_type=std_logic lab=fdiv_b}
C {lab_pin.sym} 1920 -30 2 0 {name=l26 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1920 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: same delay as ref} 1865 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2200 0 0 0 {name=Ndivbuf_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2180 0 0 0 {name=l29 sig_type=std_logic lab=fdiv_b}
C {lab_pin.sym} 2220 30 2 0 {name=l30 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 2220 -30 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: same delay as ref} 2165 40 0 0 0.15 0.15 {}
T {Up flip-flop, data tied high} 60 170 0 0 0.3 0.3 {}
C {kit/pmos_lvt.sym} 100 260 0 0 {name=Nup_pre_rst model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 260 0 0 {name=l33 sig_type=std_logic lab=rst}
C {lab_pin.sym} 120 290 2 0 {name=l34 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 120 230 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 260 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {2 fins, on top: no charge sharing} 65 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 400 260 0 0 {name=Nup_pre_clk model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 260 0 0 {name=l37 sig_type=std_logic lab=clk_ref}
C {lab_pin.sym} 420 290 2 0 {name=l38 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 420 230 2 0 {name=l39 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 420 260 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {2 fins: fast precharge of y} 365 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 700 260 0 0 {name=Nup_clr model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 680 260 0 0 {name=l41 sig_type=std_logic lab=rst}
C {lab_pin.sym} 720 230 2 0 {name=l42 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 720 290 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 260 2 0 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: clears y against keeper} 665 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 260 0 0 {name=Nup_qb_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 260 0 0 {name=l45 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 1020 290 2 0 {name=l46 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 1020 230 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 260 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins: sets reset edge speed} 965 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1300 260 0 0 {name=Nup_qb_clk model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 260 0 0 {name=l49 sig_type=std_logic lab=clk_ref}
C {lab_pin.sym} 1320 230 2 0 {name=l50 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 1320 290 2 0 {name=l51 sig_type=std_logic lab=up_stack}
C {lab_pin.sym} 1320 260 2 0 {name=l52 sig_type=std_logic lab=vss}
T {2 fins, clock on top: no sharing} 1265 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 260 0 0 {name=Nup_qb_y model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 260 0 0 {name=l53 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 1620 230 2 0 {name=l54 sig_type=std_logic lab=up_stack}
C {lab_pin.sym} 1620 290 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 2 0 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: sets clock-to-output delay} 1565 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1900 260 0 0 {name=Nup_keep_clk_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 260 0 0 {name=l57 sig_type=std_logic lab=clk_ref}
C {lab_pin.sym} 1920 290 2 0 {name=l58 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 1920 230 2 0 {name=l59 sig_type=std_logic lab=up_keep_p}
C {lab_pin.sym} 1920 260 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while clock high} 1865 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2200 260 0 0 {name=Nup_keep_q_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2180 260 0 0 {name=l61 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 2220 290 2 0 {name=l62 sig_type=std_logic lab=up_keep_p}
C {lab_pin.sym} 2220 230 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 260 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: holds qb high, leakage only} 2165 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2500 260 0 0 {name=Nup_keep_q_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 260 0 0 {name=l65 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 2520 230 2 0 {name=l66 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 2520 290 2 0 {name=l67 sig_type=std_logic lab=up_keep_n}
C {lab_pin.sym} 2520 260 2 0 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: holds qb low while set} 2465 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2800 260 0 0 {name=Nup_keep_y_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 260 0 0 {name=l69 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 2820 230 2 0 {name=l70 sig_type=std_logic lab=up_keep_n}
C {lab_pin.sym} 2820 290 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 260 2 0 {name=l72 sig_type=std_logic lab=vss}
T {1 fin, y gate: releases at reset} 2765 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 3100 260 0 0 {name=Nup_keep_y model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3080 260 0 0 {name=l73 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 3120 290 2 0 {name=l74 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 3120 230 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 260 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 fin: weak, clear overrides it} 3065 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 3400 260 0 0 {name=Nup_hold_q model=nmos_lvt nfin=1 l=160n}
C {lab_pin.sym} 3380 260 0 0 {name=l233 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 3420 230 2 0 {name=l234 sig_type=std_logic lab=up_y}
C {lab_pin.sym} 3420 290 2 0 {name=l235 sig_type=std_logic lab=up_hold}
C {lab_pin.sym} 3420 260 2 0 {name=l236 sig_type=std_logic lab=vss}
T {1 fin, long: holds y low after a reset while the clock stays high} 3365 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 3700 260 0 0 {name=Nup_hold_clk model=nmos_lvt nfin=1 l=160n}
C {lab_pin.sym} 3680 260 0 0 {name=l237 sig_type=std_logic lab=clk_ref}
C {lab_pin.sym} 3720 230 2 0 {name=l238 sig_type=std_logic lab=up_hold}
C {lab_pin.sym} 3720 290 2 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 260 2 0 {name=l240 sig_type=std_logic lab=vss}
T {1 fin, long: off while the clock is low, so precharge wins} 3665 300 0 0 0.15 0.15 {}
T {Up outputs} 60 430 0 0 0.3 0.3 {}
C {kit/nmos_lvt.sym} 100 520 0 0 {name=Nup_q_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 520 0 0 {name=l77 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 120 490 2 0 {name=l78 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 120 550 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 520 2 0 {name=l80 sig_type=std_logic lab=vss}
T {2 fins: aligns upb with up} 65 560 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 400 520 0 0 {name=Nup_q_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 520 0 0 {name=l81 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 420 550 2 0 {name=l82 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 420 490 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 520 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {2 fins: aligns upb with up} 365 560 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 700 520 0 0 {name=Nup_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 520 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 490 2 0 {name=l86 sig_type=std_logic lab=up_qbd}
C {lab_pin.sym} 720 550 2 0 {name=l87 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 720 520 2 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: delay equals q inverter} 665 560 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 520 0 0 {name=Nup_pass_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 520 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 550 2 0 {name=l90 sig_type=std_logic lab=up_qbd}
C {lab_pin.sym} 1020 490 2 0 {name=l91 sig_type=std_logic lab=up_qb}
C {lab_pin.sym} 1020 520 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: delay equals q inverter} 965 560 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1300 520 0 0 {name=Nup_drv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 520 0 0 {name=l93 sig_type=std_logic lab=up_qbd}
C {lab_pin.sym} 1320 490 2 0 {name=l94 sig_type=std_logic lab=up}
C {lab_pin.sym} 1320 550 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 520 2 0 {name=l96 sig_type=std_logic lab=vss}
T {2 fins: 3 fF pump switch gate} 1265 560 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1600 520 0 0 {name=Nup_drv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 520 0 0 {name=l97 sig_type=std_logic lab=up_qbd}
C {lab_pin.sym} 1620 550 2 0 {name=l98 sig_type=std_logic lab=up}
C {lab_pin.sym} 1620 490 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 520 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {2 fins: 3 fF pump switch gate} 1565 560 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1900 520 0 0 {name=Nupb_drv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1880 520 0 0 {name=l101 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1920 490 2 0 {name=l102 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1920 550 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 520 2 0 {name=l104 sig_type=std_logic lab=vss}
T {2 fins: 3 fF pump switch gate} 1865 560 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2200 520 0 0 {name=Nupb_drv_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2180 520 0 0 {name=l105 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 2220 550 2 0 {name=l106 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2220 490 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 520 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {3 fins: crossing near mid-supply} 2165 560 0 0 0.15 0.15 {}
T {Down flip-flop, data tied high} 60 690 0 0 0.3 0.3 {}
C {kit/pmos_lvt.sym} 100 780 0 0 {name=Ndn_pre_rst model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 780 0 0 {name=l109 sig_type=std_logic lab=rst}
C {lab_pin.sym} 120 810 2 0 {name=l110 sig_type=std_logic lab=dn_mid}
C {lab_pin.sym} 120 750 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 780 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {2 fins, on top: no charge sharing} 65 820 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 400 780 0 0 {name=Ndn_pre_clk model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 780 0 0 {name=l113 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 420 810 2 0 {name=l114 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 420 750 2 0 {name=l115 sig_type=std_logic lab=dn_mid}
C {lab_pin.sym} 420 780 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {2 fins: fast precharge of y} 365 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 700 780 0 0 {name=Ndn_clr model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 680 780 0 0 {name=l117 sig_type=std_logic lab=rst}
C {lab_pin.sym} 720 750 2 0 {name=l118 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 720 810 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 780 2 0 {name=l120 sig_type=std_logic lab=vss}
T {2 fins: clears y against keeper} 665 820 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 780 0 0 {name=Ndn_qb_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 980 780 0 0 {name=l121 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 1020 810 2 0 {name=l122 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 1020 750 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 780 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {2 fins: sets reset edge speed} 965 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1300 780 0 0 {name=Ndn_qb_clk model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 780 0 0 {name=l125 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1320 750 2 0 {name=l126 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 1320 810 2 0 {name=l127 sig_type=std_logic lab=dn_stack}
C {lab_pin.sym} 1320 780 2 0 {name=l128 sig_type=std_logic lab=vss}
T {2 fins, clock on top: no sharing} 1265 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 780 0 0 {name=Ndn_qb_y model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 780 0 0 {name=l129 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 1620 750 2 0 {name=l130 sig_type=std_logic lab=dn_stack}
C {lab_pin.sym} 1620 810 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 780 2 0 {name=l132 sig_type=std_logic lab=vss}
T {2 fins: sets clock-to-output delay} 1565 820 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1900 780 0 0 {name=Ndn_keep_clk_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1880 780 0 0 {name=l133 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1920 810 2 0 {name=l134 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 1920 750 2 0 {name=l135 sig_type=std_logic lab=dn_keep_p}
C {lab_pin.sym} 1920 780 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin: keeper off while clock high} 1865 820 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2200 780 0 0 {name=Ndn_keep_q_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2180 780 0 0 {name=l137 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 2220 810 2 0 {name=l138 sig_type=std_logic lab=dn_keep_p}
C {lab_pin.sym} 2220 750 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 780 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {1 fin: holds qb high, leakage only} 2165 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2500 780 0 0 {name=Ndn_keep_q_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2480 780 0 0 {name=l141 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 2520 750 2 0 {name=l142 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 2520 810 2 0 {name=l143 sig_type=std_logic lab=dn_keep_n}
C {lab_pin.sym} 2520 780 2 0 {name=l144 sig_type=std_logic lab=vss}
T {1 fin: holds qb low while set} 2465 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2800 780 0 0 {name=Ndn_keep_y_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2780 780 0 0 {name=l145 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 2820 750 2 0 {name=l146 sig_type=std_logic lab=dn_keep_n}
C {lab_pin.sym} 2820 810 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 780 2 0 {name=l148 sig_type=std_logic lab=vss}
T {1 fin, y gate: releases at reset} 2765 820 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 3100 780 0 0 {name=Ndn_keep_y model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 3080 780 0 0 {name=l149 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 3120 810 2 0 {name=l150 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 3120 750 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 780 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin: weak, clear overrides it} 3065 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 3400 780 0 0 {name=Ndn_hold_q model=nmos_lvt nfin=1 l=160n}
C {lab_pin.sym} 3380 780 0 0 {name=l241 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 3420 750 2 0 {name=l242 sig_type=std_logic lab=dn_y}
C {lab_pin.sym} 3420 810 2 0 {name=l243 sig_type=std_logic lab=dn_hold}
C {lab_pin.sym} 3420 780 2 0 {name=l244 sig_type=std_logic lab=vss}
T {1 fin, long: holds y low after a reset while the clock stays high} 3365 820 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 3700 780 0 0 {name=Ndn_hold_clk model=nmos_lvt nfin=1 l=160n}
C {lab_pin.sym} 3680 780 0 0 {name=l245 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 3720 750 2 0 {name=l246 sig_type=std_logic lab=dn_hold}
C {lab_pin.sym} 3720 810 2 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 780 2 0 {name=l248 sig_type=std_logic lab=vss}
T {1 fin, long: off while the clock is low, so precharge wins} 3665 820 0 0 0.15 0.15 {}
T {Down outputs} 60 950 0 0 0.3 0.3 {}
C {kit/nmos_lvt.sym} 100 1040 0 0 {name=Ndn_q_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 80 1040 0 0 {name=l153 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 120 1010 2 0 {name=l154 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 120 1070 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1040 2 0 {name=l156 sig_type=std_logic lab=vss}
T {2 fins: aligns dnb with dn} 65 1080 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 400 1040 0 0 {name=Ndn_q_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 1040 0 0 {name=l157 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 420 1070 2 0 {name=l158 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 420 1010 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1040 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {2 fins: aligns dnb with dn} 365 1080 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 700 1040 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 1040 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1010 2 0 {name=l162 sig_type=std_logic lab=dn_qbd}
C {lab_pin.sym} 720 1070 2 0 {name=l163 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 720 1040 2 0 {name=l164 sig_type=std_logic lab=vss}
T {1 fin: delay equals q inverter} 665 1080 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 1040 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 1040 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1070 2 0 {name=l166 sig_type=std_logic lab=dn_qbd}
C {lab_pin.sym} 1020 1010 2 0 {name=l167 sig_type=std_logic lab=dn_qb}
C {lab_pin.sym} 1020 1040 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {1 fin: delay equals q inverter} 965 1080 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1300 1040 0 0 {name=Ndn_drv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1280 1040 0 0 {name=l169 sig_type=std_logic lab=dn_qbd}
C {lab_pin.sym} 1320 1010 2 0 {name=l170 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 1070 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1040 2 0 {name=l172 sig_type=std_logic lab=vss}
T {2 fins: 3 fF pump switch gate} 1265 1080 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1600 1040 0 0 {name=Ndn_drv_p model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1580 1040 0 0 {name=l173 sig_type=std_logic lab=dn_qbd}
C {lab_pin.sym} 1620 1070 2 0 {name=l174 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1620 1010 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1040 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {2 fins: 3 fF pump switch gate} 1565 1080 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1900 1040 0 0 {name=Ndnb_drv_n model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1880 1040 0 0 {name=l177 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 1920 1010 2 0 {name=l178 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1920 1070 2 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1040 2 0 {name=l180 sig_type=std_logic lab=vss}
T {2 fins: 3 fF pump switch gate} 1865 1080 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2200 1040 0 0 {name=Ndnb_drv_p model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 2180 1040 0 0 {name=l181 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 2220 1070 2 0 {name=l182 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2220 1010 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1040 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {3 fins: crossing near mid-supply} 2165 1080 0 0 0.15 0.15 {}
T {Reset, gated by en} 60 1210 0 0 0.3 0.3 {}
C {kit/nmos_lvt.sym} 100 1300 0 0 {name=Nboth_na model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 80 1300 0 0 {name=l185 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 120 1270 2 0 {name=l186 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 120 1330 2 0 {name=l187 sig_type=std_logic lab=both_mid}
C {lab_pin.sym} 120 1300 2 0 {name=l188 sig_type=std_logic lab=vss}
T {1 fin: minimum, adds reset delay} 65 1340 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 400 1300 0 0 {name=Nboth_nb model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1300 0 0 {name=l189 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 420 1270 2 0 {name=l190 sig_type=std_logic lab=both_mid}
C {lab_pin.sym} 420 1330 2 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1300 2 0 {name=l192 sig_type=std_logic lab=vss}
T {1 fin: minimum, adds reset delay} 365 1340 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 700 1300 0 0 {name=Nboth_pa model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 1300 0 0 {name=l193 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 720 1330 2 0 {name=l194 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 720 1270 2 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1300 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {1 fin: minimum, adds reset delay} 665 1340 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 1300 0 0 {name=Nboth_pb model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 1300 0 0 {name=l197 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 1020 1330 2 0 {name=l198 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1020 1270 2 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1300 2 0 {name=l200 sig_type=std_logic lab=vdd}
T {1 fin: minimum, adds reset delay} 965 1340 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1300 1300 0 0 {name=Ndelay1_n model=nmos_lvt nfin=1 l=50n}
C {lab_pin.sym} 1280 1300 0 0 {name=l201 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1320 1270 2 0 {name=l202 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 1320 1330 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1300 2 0 {name=l204 sig_type=std_logic lab=vss}
T {50 nm long: 55 ps reset} 1265 1340 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1600 1300 0 0 {name=Ndelay1_p model=pmos_lvt nfin=1 l=50n}
C {lab_pin.sym} 1580 1300 0 0 {name=l205 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1620 1330 2 0 {name=l206 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 1620 1270 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1300 2 0 {name=l208 sig_type=std_logic lab=vdd}
T {50 nm long: 55 ps reset} 1565 1340 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1900 1300 0 0 {name=Ndelay2_n model=nmos_lvt nfin=1 l=50n}
C {lab_pin.sym} 1880 1300 0 0 {name=l209 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 1920 1270 2 0 {name=l210 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 1920 1330 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1300 2 0 {name=l212 sig_type=std_logic lab=vss}
T {50 nm long: 55 ps reset} 1865 1340 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2200 1300 0 0 {name=Ndelay2_p model=pmos_lvt nfin=1 l=50n}
C {lab_pin.sym} 2180 1300 0 0 {name=l213 sig_type=std_logic lab=delay_a}
C {lab_pin.sym} 2220 1330 2 0 {name=l214 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 2220 1270 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1300 2 0 {name=l216 sig_type=std_logic lab=vdd}
T {50 nm long: 55 ps reset} 2165 1340 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2500 1300 0 0 {name=Nrst_na model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2480 1300 0 0 {name=l217 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 2520 1270 2 0 {name=l218 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2520 1330 2 0 {name=l219 sig_type=std_logic lab=rst_mid}
C {lab_pin.sym} 2520 1300 2 0 {name=l220 sig_type=std_logic lab=vss}
T {2 fins: drives four flop gates} 2465 1340 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2800 1300 0 0 {name=Nrst_nb model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2780 1300 0 0 {name=l221 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 1270 2 0 {name=l222 sig_type=std_logic lab=rst_mid}
C {lab_pin.sym} 2820 1330 2 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1300 2 0 {name=l224 sig_type=std_logic lab=vss}
T {2 fins: drives four flop gates} 2765 1340 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 3100 1300 0 0 {name=Nrst_pa model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3080 1300 0 0 {name=l225 sig_type=std_logic lab=delay_b}
C {lab_pin.sym} 3120 1330 2 0 {name=l226 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3120 1270 2 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 1300 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {2 fins: drives four flop gates} 3065 1340 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 3400 1300 0 0 {name=Nrst_pb model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 3380 1300 0 0 {name=l229 sig_type=std_logic lab=en}
C {lab_pin.sym} 3420 1330 2 0 {name=l230 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3420 1270 2 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 1300 2 0 {name=l232 sig_type=std_logic lab=vdd}
T {2 fins: drives four flop gates} 3365 1340 0 0 0.15 0.15 {}
