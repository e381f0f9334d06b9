v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring oscillator} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -300 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ilim}
C {ipin.sym} -300 200 0 0 {name=p6 lab=iring}
C {opin.sym} -300 240 0 0 {name=p7 lab=outp}
C {opin.sym} -300 280 0 0 {name=p8 lab=outn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {VIC with offset and clamp} 0 -90 0 0 0.3 0.3 {}
C {kit/nmos_lvt.sym} 0 0 0 0 {name=Niring model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=iring}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=iring}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {4 fins: 20 uA near 0.37 V} 25 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 320 0 0 0 {name=Noffset model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=iring}
C {lab_pin.sym} 340 -30 2 0 {name=l6 sig_type=std_logic lab=isum}
C {lab_pin.sym} 340 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {half of iring: 10 uA offset} 345 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 640 0 0 0 {name=Nilim model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=ilim}
C {lab_pin.sym} 660 -30 2 0 {name=l10 sig_type=std_logic lab=ilim}
C {lab_pin.sym} 660 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {8 fins: 2.5 uA a fin} 665 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 960 0 0 0 {name=Nclamp model=nmos_lvt nfin=5 l=40n}
C {lab_pin.sym} 940 0 0 0 {name=l13 sig_type=std_logic lab=ilim}
C {lab_pin.sym} 980 -30 2 0 {name=l14 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 980 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {5 fins: clamp at 12.5 uA} 985 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1280 0 0 0 {name=Nvic model=nmos_lvt nfin=64 l=40n}
C {lab_pin.sym} 1260 0 0 0 {name=l17 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 -30 2 0 {name=l18 sig_type=std_logic lab=isum}
C {lab_pin.sym} 1300 30 2 0 {name=l19 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 1300 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {64 fins: knee below 0.2 V} 1305 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 0 0 0 {name=Nvic_hi model=nmos_lvt nfin=3 l=40n}
C {lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 -30 2 0 {name=l22 sig_type=std_logic lab=isum}
C {lab_pin.sym} 1620 30 2 0 {name=l23 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1620 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {3 fins stacked: slope above 0.35 V} 1625 40 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1920 0 0 0 {name=Nvic_hi_stack model=nmos_lvt nfin=3 l=40n}
C {lab_pin.sym} 1900 0 0 0 {name=l25 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1940 -30 2 0 {name=l26 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1940 30 2 0 {name=l27 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1940 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {matches Nvic_hi, doubles its knee} 1945 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2240 0 0 0 {name=Npsum model=pmos_lvt nfin=32 l=40n}
C {lab_pin.sym} 2220 0 0 0 {name=l29 sig_type=std_logic lab=isum}
C {lab_pin.sym} 2260 30 2 0 {name=l30 sig_type=std_logic lab=isum}
C {lab_pin.sym} 2260 -30 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {32 fins: isum near 0.4 V} 2265 40 0 0 0.15 0.15 {}
C {kit/res.sym} 2560 0 0 0 {name=Rdeg value=32.5k}
C {lab_pin.sym} 2560 -30 2 0 {name=l33 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 2560 30 2 0 {name=l34 sig_type=std_logic lab=vclamp}
T {VIC slope, about 30 uA/V} 2585 40 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2880 0 0 0 {name=Nhead model=pmos_lvt nfin=8 l=40n extra="m=56"}
C {lab_pin.sym} 2860 0 0 0 {name=l35 sig_type=std_logic lab=isum}
C {lab_pin.sym} 2900 30 2 0 {name=l36 sig_type=std_logic lab=vring}
C {lab_pin.sym} 2900 -30 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 0 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {8 x 56 fins: 14 x isum} 2905 40 0 0 0.15 0.15 {}
T {Four pseudo-differential stages on the vring rail} 0 90 0 0 0.3 0.3 {}
C {kit/pmos_lvt.sym} 0 180 0 0 {name=Nring0p_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} -20 180 0 0 {name=l39 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 210 2 0 {name=l40 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 150 2 0 {name=l41 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 180 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 25 220 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 320 180 0 0 {name=Nring0p_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 300 180 0 0 {name=l43 sig_type=std_logic lab=n3}
C {lab_pin.sym} 340 150 2 0 {name=l44 sig_type=std_logic lab=p0}
C {lab_pin.sym} 340 210 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 180 2 0 {name=l46 sig_type=std_logic lab=vss}
T {matches the pull-up} 345 220 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 640 180 0 0 {name=Nring0n_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 620 180 0 0 {name=l47 sig_type=std_logic lab=p3}
C {lab_pin.sym} 660 210 2 0 {name=l48 sig_type=std_logic lab=n0}
C {lab_pin.sym} 660 150 2 0 {name=l49 sig_type=std_logic lab=vring}
C {lab_pin.sym} 660 180 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 665 220 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 960 180 0 0 {name=Nring0n_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 940 180 0 0 {name=l51 sig_type=std_logic lab=p3}
C {lab_pin.sym} 980 150 2 0 {name=l52 sig_type=std_logic lab=n0}
C {lab_pin.sym} 980 210 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 180 2 0 {name=l54 sig_type=std_logic lab=vss}
T {matches the pull-up} 985 220 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1280 180 0 0 {name=Nlatch0p_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1260 180 0 0 {name=l55 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1300 210 2 0 {name=l56 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1300 150 2 0 {name=l57 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1300 180 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1305 220 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 180 0 0 {name=Nlatch0p_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1580 180 0 0 {name=l59 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1620 150 2 0 {name=l60 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1620 210 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 180 2 0 {name=l62 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 1625 220 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1920 180 0 0 {name=Nlatch0n_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1900 180 0 0 {name=l63 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1940 210 2 0 {name=l64 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1940 150 2 0 {name=l65 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1940 180 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1945 220 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2240 180 0 0 {name=Nlatch0n_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 2220 180 0 0 {name=l67 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2260 150 2 0 {name=l68 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2260 210 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 180 2 0 {name=l70 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 2265 220 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 0 360 0 0 {name=Nring1p_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} -20 360 0 0 {name=l71 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 390 2 0 {name=l72 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 330 2 0 {name=l73 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 360 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 25 400 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 320 360 0 0 {name=Nring1p_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 300 360 0 0 {name=l75 sig_type=std_logic lab=p0}
C {lab_pin.sym} 340 330 2 0 {name=l76 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 390 2 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 360 2 0 {name=l78 sig_type=std_logic lab=vss}
T {matches the pull-up} 345 400 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 640 360 0 0 {name=Nring1n_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 620 360 0 0 {name=l79 sig_type=std_logic lab=n0}
C {lab_pin.sym} 660 390 2 0 {name=l80 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 330 2 0 {name=l81 sig_type=std_logic lab=vring}
C {lab_pin.sym} 660 360 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 665 400 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 960 360 0 0 {name=Nring1n_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 940 360 0 0 {name=l83 sig_type=std_logic lab=n0}
C {lab_pin.sym} 980 330 2 0 {name=l84 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 390 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 360 2 0 {name=l86 sig_type=std_logic lab=vss}
T {matches the pull-up} 985 400 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1280 360 0 0 {name=Nlatch1p_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1260 360 0 0 {name=l87 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1300 390 2 0 {name=l88 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 330 2 0 {name=l89 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1300 360 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1305 400 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 360 0 0 {name=Nlatch1p_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1580 360 0 0 {name=l91 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1620 330 2 0 {name=l92 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1620 390 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 360 2 0 {name=l94 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 1625 400 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1920 360 0 0 {name=Nlatch1n_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1900 360 0 0 {name=l95 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1940 390 2 0 {name=l96 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1940 330 2 0 {name=l97 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1940 360 2 0 {name=l98 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1945 400 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2240 360 0 0 {name=Nlatch1n_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 2220 360 0 0 {name=l99 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2260 330 2 0 {name=l100 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2260 390 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 360 2 0 {name=l102 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 2265 400 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 0 540 0 0 {name=Nring2p_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} -20 540 0 0 {name=l103 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 570 2 0 {name=l104 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 510 2 0 {name=l105 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 540 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 25 580 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 320 540 0 0 {name=Nring2p_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 300 540 0 0 {name=l107 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 510 2 0 {name=l108 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 570 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 540 2 0 {name=l110 sig_type=std_logic lab=vss}
T {matches the pull-up} 345 580 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 640 540 0 0 {name=Nring2n_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 620 540 0 0 {name=l111 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 570 2 0 {name=l112 sig_type=std_logic lab=n2}
C {lab_pin.sym} 660 510 2 0 {name=l113 sig_type=std_logic lab=vring}
C {lab_pin.sym} 660 540 2 0 {name=l114 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 665 580 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 960 540 0 0 {name=Nring2n_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 940 540 0 0 {name=l115 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 510 2 0 {name=l116 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 570 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 540 2 0 {name=l118 sig_type=std_logic lab=vss}
T {matches the pull-up} 985 580 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1280 540 0 0 {name=Nlatch2p_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1260 540 0 0 {name=l119 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1300 570 2 0 {name=l120 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1300 510 2 0 {name=l121 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1300 540 2 0 {name=l122 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1305 580 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 540 0 0 {name=Nlatch2p_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1580 540 0 0 {name=l123 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1620 510 2 0 {name=l124 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 570 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 540 2 0 {name=l126 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 1625 580 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1920 540 0 0 {name=Nlatch2n_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1900 540 0 0 {name=l127 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1940 570 2 0 {name=l128 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1940 510 2 0 {name=l129 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1940 540 2 0 {name=l130 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1945 580 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2240 540 0 0 {name=Nlatch2n_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 2220 540 0 0 {name=l131 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2260 510 2 0 {name=l132 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2260 570 2 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 540 2 0 {name=l134 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 2265 580 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 0 720 0 0 {name=Nring3p_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} -20 720 0 0 {name=l135 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 750 2 0 {name=l136 sig_type=std_logic lab=p3}
C {lab_pin.sym} 20 690 2 0 {name=l137 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 720 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 25 760 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 320 720 0 0 {name=Nring3p_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 300 720 0 0 {name=l139 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 690 2 0 {name=l140 sig_type=std_logic lab=p3}
C {lab_pin.sym} 340 750 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 720 2 0 {name=l142 sig_type=std_logic lab=vss}
T {matches the pull-up} 345 760 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 640 720 0 0 {name=Nring3n_up model=pmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 620 720 0 0 {name=l143 sig_type=std_logic lab=n2}
C {lab_pin.sym} 660 750 2 0 {name=l144 sig_type=std_logic lab=n3}
C {lab_pin.sym} 660 690 2 0 {name=l145 sig_type=std_logic lab=vring}
C {lab_pin.sym} 660 720 2 0 {name=l146 sig_type=std_logic lab=vdd}
T {20 fins: top band near 5.2 GHz} 665 760 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 960 720 0 0 {name=Nring3n_dn model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 940 720 0 0 {name=l147 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 690 2 0 {name=l148 sig_type=std_logic lab=n3}
C {lab_pin.sym} 980 750 2 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 2 0 {name=l150 sig_type=std_logic lab=vss}
T {matches the pull-up} 985 760 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1280 720 0 0 {name=Nlatch3p_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1260 720 0 0 {name=l151 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1300 750 2 0 {name=l152 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1300 690 2 0 {name=l153 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1300 720 2 0 {name=l154 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1305 760 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 720 0 0 {name=Nlatch3p_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1580 720 0 0 {name=l155 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1620 690 2 0 {name=l156 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1620 750 2 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 720 2 0 {name=l158 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 1625 760 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1920 720 0 0 {name=Nlatch3n_up model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1900 720 0 0 {name=l159 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1940 750 2 0 {name=l160 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1940 690 2 0 {name=l161 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1940 720 2 0 {name=l162 sig_type=std_logic lab=vdd}
T {half a stage: keeps p and n apart} 1945 760 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2240 720 0 0 {name=Nlatch3n_dn model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 2220 720 0 0 {name=l163 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2260 690 2 0 {name=l164 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2260 750 2 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 720 2 0 {name=l166 sig_type=std_logic lab=vss}
T {half a stage: keeps p and n apart} 2265 760 0 0 0.15 0.15 {}
T {Fixed load and 3-bit band bank} 0 810 0 0 0.3 0.3 {}
T {A band bit at 0 switches its capacitors in, so band 0 is the slowest.} 0 840 0 0 0.2 0.2 {}
C {kit/cap.sym} 0 900 0 0 {name=Cfix_p0 value=7.4f}
C {lab_pin.sym} 0 870 2 0 {name=l167 sig_type=std_logic lab=p0}
C {lab_pin.sym} 0 930 2 0 {name=l168 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 25 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 320 900 0 0 {name=Cfix_n0 value=7.4f}
C {lab_pin.sym} 320 870 2 0 {name=l169 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 930 2 0 {name=l170 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 345 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 640 900 0 0 {name=Cfix_p1 value=7.4f}
C {lab_pin.sym} 640 870 2 0 {name=l171 sig_type=std_logic lab=p1}
C {lab_pin.sym} 640 930 2 0 {name=l172 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 665 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 960 900 0 0 {name=Cfix_n1 value=7.4f}
C {lab_pin.sym} 960 870 2 0 {name=l173 sig_type=std_logic lab=n1}
C {lab_pin.sym} 960 930 2 0 {name=l174 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 985 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 1280 900 0 0 {name=Cfix_p2 value=7.4f}
C {lab_pin.sym} 1280 870 2 0 {name=l175 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 930 2 0 {name=l176 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 1305 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 1600 900 0 0 {name=Cfix_n2 value=7.4f}
C {lab_pin.sym} 1600 870 2 0 {name=l177 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1600 930 2 0 {name=l178 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 1625 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 1920 900 0 0 {name=Cfix_p3 value=7.4f}
C {lab_pin.sym} 1920 870 2 0 {name=l179 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1920 930 2 0 {name=l180 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 1945 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 2240 900 0 0 {name=Cfix_n3 value=7.4f}
C {lab_pin.sym} 2240 870 2 0 {name=l181 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2240 930 2 0 {name=l182 sig_type=std_logic lab=vss}
T {7.4 fF: sets the top band} 2265 940 0 0 0.15 0.15 {}
C {kit/cap.sym} 0 1080 0 0 {name=Cband0_p0 value=4.6f}
C {lab_pin.sym} 0 1050 2 0 {name=l183 sig_type=std_logic lab=p0}
C {lab_pin.sym} 0 1110 2 0 {name=l184 sig_type=std_logic lab=sw0_p0}
T {4.6 fF: bit 0, fitted for even steps} 25 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 0 1260 0 0 {name=Nsw0_p0 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -20 1260 0 0 {name=l185 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 1290 2 0 {name=l186 sig_type=std_logic lab=sw0_p0}
C {lab_pin.sym} 20 1230 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1260 2 0 {name=l188 sig_type=std_logic lab=vdd}
T {5 fins: RC well below the edge time} 25 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 320 1080 0 0 {name=Cband1_p0 value=9.9f}
C {lab_pin.sym} 320 1050 2 0 {name=l189 sig_type=std_logic lab=p0}
C {lab_pin.sym} 320 1110 2 0 {name=l190 sig_type=std_logic lab=sw1_p0}
T {9.9 fF: bit 1, fitted for even steps} 345 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 320 1260 0 0 {name=Nsw1_p0 model=pmos_lvt nfin=11 l=20n}
C {lab_pin.sym} 300 1260 0 0 {name=l191 sig_type=std_logic lab=band1}
C {lab_pin.sym} 340 1290 2 0 {name=l192 sig_type=std_logic lab=sw1_p0}
C {lab_pin.sym} 340 1230 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1260 2 0 {name=l194 sig_type=std_logic lab=vdd}
T {11 fins: RC well below the edge time} 345 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 640 1080 0 0 {name=Cband2_p0 value=21.7f}
C {lab_pin.sym} 640 1050 2 0 {name=l195 sig_type=std_logic lab=p0}
C {lab_pin.sym} 640 1110 2 0 {name=l196 sig_type=std_logic lab=sw2_p0}
T {21.7 fF: bit 2, fitted for even steps} 665 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 640 1260 0 0 {name=Nsw2_p0 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 620 1260 0 0 {name=l197 sig_type=std_logic lab=band2}
C {lab_pin.sym} 660 1290 2 0 {name=l198 sig_type=std_logic lab=sw2_p0}
C {lab_pin.sym} 660 1230 2 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1260 2 0 {name=l200 sig_type=std_logic lab=vdd}
T {24 fins: RC well below the edge time} 665 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 960 1080 0 0 {name=Cband0_n0 value=4.6f}
C {lab_pin.sym} 960 1050 2 0 {name=l201 sig_type=std_logic lab=n0}
C {lab_pin.sym} 960 1110 2 0 {name=l202 sig_type=std_logic lab=sw0_n0}
T {4.6 fF: bit 0, fitted for even steps} 985 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 960 1260 0 0 {name=Nsw0_n0 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 940 1260 0 0 {name=l203 sig_type=std_logic lab=band0}
C {lab_pin.sym} 980 1290 2 0 {name=l204 sig_type=std_logic lab=sw0_n0}
C {lab_pin.sym} 980 1230 2 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1260 2 0 {name=l206 sig_type=std_logic lab=vdd}
T {5 fins: RC well below the edge time} 985 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 1280 1080 0 0 {name=Cband1_n0 value=9.9f}
C {lab_pin.sym} 1280 1050 2 0 {name=l207 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1280 1110 2 0 {name=l208 sig_type=std_logic lab=sw1_n0}
T {9.9 fF: bit 1, fitted for even steps} 1305 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1280 1260 0 0 {name=Nsw1_n0 model=pmos_lvt nfin=11 l=20n}
C {lab_pin.sym} 1260 1260 0 0 {name=l209 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1300 1290 2 0 {name=l210 sig_type=std_logic lab=sw1_n0}
C {lab_pin.sym} 1300 1230 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1260 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {11 fins: RC well below the edge time} 1305 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 1600 1080 0 0 {name=Cband2_n0 value=21.7f}
C {lab_pin.sym} 1600 1050 2 0 {name=l213 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1600 1110 2 0 {name=l214 sig_type=std_logic lab=sw2_n0}
T {21.7 fF: bit 2, fitted for even steps} 1625 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1600 1260 0 0 {name=Nsw2_n0 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1580 1260 0 0 {name=l215 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1620 1290 2 0 {name=l216 sig_type=std_logic lab=sw2_n0}
C {lab_pin.sym} 1620 1230 2 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1260 2 0 {name=l218 sig_type=std_logic lab=vdd}
T {24 fins: RC well below the edge time} 1625 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 1920 1080 0 0 {name=Cband0_p2 value=4.6f}
C {lab_pin.sym} 1920 1050 2 0 {name=l219 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1920 1110 2 0 {name=l220 sig_type=std_logic lab=sw0_p2}
T {4.6 fF: bit 0, fitted for even steps} 1945 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1920 1260 0 0 {name=Nsw0_p2 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 1900 1260 0 0 {name=l221 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1940 1290 2 0 {name=l222 sig_type=std_logic lab=sw0_p2}
C {lab_pin.sym} 1940 1230 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1260 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {5 fins: RC well below the edge time} 1945 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 2240 1080 0 0 {name=Cband1_p2 value=9.9f}
C {lab_pin.sym} 2240 1050 2 0 {name=l225 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2240 1110 2 0 {name=l226 sig_type=std_logic lab=sw1_p2}
T {9.9 fF: bit 1, fitted for even steps} 2265 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2240 1260 0 0 {name=Nsw1_p2 model=pmos_lvt nfin=11 l=20n}
C {lab_pin.sym} 2220 1260 0 0 {name=l227 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2260 1290 2 0 {name=l228 sig_type=std_logic lab=sw1_p2}
C {lab_pin.sym} 2260 1230 2 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1260 2 0 {name=l230 sig_type=std_logic lab=vdd}
T {11 fins: RC well below the edge time} 2265 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 2560 1080 0 0 {name=Cband2_p2 value=21.7f}
C {lab_pin.sym} 2560 1050 2 0 {name=l231 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2560 1110 2 0 {name=l232 sig_type=std_logic lab=sw2_p2}
T {21.7 fF: bit 2, fitted for even steps} 2585 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2560 1260 0 0 {name=Nsw2_p2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 2540 1260 0 0 {name=l233 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2580 1290 2 0 {name=l234 sig_type=std_logic lab=sw2_p2}
C {lab_pin.sym} 2580 1230 2 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1260 2 0 {name=l236 sig_type=std_logic lab=vdd}
T {24 fins: RC well below the edge time} 2585 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 2880 1080 0 0 {name=Cband0_n2 value=4.6f}
C {lab_pin.sym} 2880 1050 2 0 {name=l237 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2880 1110 2 0 {name=l238 sig_type=std_logic lab=sw0_n2}
T {4.6 fF: bit 0, fitted for even steps} 2905 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 2880 1260 0 0 {name=Nsw0_n2 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 2860 1260 0 0 {name=l239 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2900 1290 2 0 {name=l240 sig_type=std_logic lab=sw0_n2}
C {lab_pin.sym} 2900 1230 2 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1260 2 0 {name=l242 sig_type=std_logic lab=vdd}
T {5 fins: RC well below the edge time} 2905 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 3200 1080 0 0 {name=Cband1_n2 value=9.9f}
C {lab_pin.sym} 3200 1050 2 0 {name=l243 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3200 1110 2 0 {name=l244 sig_type=std_logic lab=sw1_n2}
T {9.9 fF: bit 1, fitted for even steps} 3225 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 3200 1260 0 0 {name=Nsw1_n2 model=pmos_lvt nfin=11 l=20n}
C {lab_pin.sym} 3180 1260 0 0 {name=l245 sig_type=std_logic lab=band1}
C {lab_pin.sym} 3220 1290 2 0 {name=l246 sig_type=std_logic lab=sw1_n2}
C {lab_pin.sym} 3220 1230 2 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1260 2 0 {name=l248 sig_type=std_logic lab=vdd}
T {11 fins: RC well below the edge time} 3225 1300 0 0 0.15 0.15 {}
C {kit/cap.sym} 3520 1080 0 0 {name=Cband2_n2 value=21.7f}
C {lab_pin.sym} 3520 1050 2 0 {name=l249 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3520 1110 2 0 {name=l250 sig_type=std_logic lab=sw2_n2}
T {21.7 fF: bit 2, fitted for even steps} 3545 1120 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 3520 1260 0 0 {name=Nsw2_n2 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 3500 1260 0 0 {name=l251 sig_type=std_logic lab=band2}
C {lab_pin.sym} 3540 1290 2 0 {name=l252 sig_type=std_logic lab=sw2_n2}
C {lab_pin.sym} 3540 1230 2 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 1260 2 0 {name=l254 sig_type=std_logic lab=vdd}
T {24 fins: RC well below the edge time} 3545 1300 0 0 0.15 0.15 {}
T {Full-swing outputs} 0 1350 0 0 0.3 0.3 {}
C {kit/pmos_lvt.sym} 0 1440 0 0 {name=Nout_p_up model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -20 1440 0 0 {name=l255 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1470 2 0 {name=l256 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1410 2 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 2 0 {name=l258 sig_type=std_logic lab=vdd}
T {4 fins: 20 ps edges into 2 fF} 25 1480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 320 1440 0 0 {name=Nout_p_dn model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 300 1440 0 0 {name=l259 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 1410 2 0 {name=l260 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 1470 2 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1440 2 0 {name=l262 sig_type=std_logic lab=vss}
T {4 fins: 20 ps edges into 2 fF} 345 1480 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 640 1440 0 0 {name=Nout_n_up model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 620 1440 0 0 {name=l263 sig_type=std_logic lab=p1}
C {lab_pin.sym} 660 1470 2 0 {name=l264 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 1410 2 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1440 2 0 {name=l266 sig_type=std_logic lab=vdd}
T {4 fins: 20 ps edges into 2 fF} 665 1480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 960 1440 0 0 {name=Nout_n_dn model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 940 1440 0 0 {name=l267 sig_type=std_logic lab=p1}
C {lab_pin.sym} 980 1410 2 0 {name=l268 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 1470 2 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1440 2 0 {name=l270 sig_type=std_logic lab=vss}
T {4 fins: 20 ps edges into 2 fF} 985 1480 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1280 1440 0 0 {name=Nout_x_up model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1260 1440 0 0 {name=l271 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 1470 2 0 {name=l272 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 1410 2 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1440 2 0 {name=l274 sig_type=std_logic lab=vdd}
T {1 fin: aligns outp and outn} 1305 1480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 1600 1440 0 0 {name=Nout_x_dn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1580 1440 0 0 {name=l275 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 1410 2 0 {name=l276 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 1470 2 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1440 2 0 {name=l278 sig_type=std_logic lab=vss}
T {1 fin: aligns outp and outn} 1625 1480 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1920 1440 0 0 {name=Nout_y_up model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1900 1440 0 0 {name=l279 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1940 1470 2 0 {name=l280 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1940 1410 2 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1440 2 0 {name=l282 sig_type=std_logic lab=vdd}
T {1 fin: aligns outp and outn} 1945 1480 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 2240 1440 0 0 {name=Nout_y_dn model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2220 1440 0 0 {name=l283 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2260 1410 2 0 {name=l284 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2260 1470 2 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1440 2 0 {name=l286 sig_type=std_logic lab=vss}
T {1 fin: aligns outp and outn} 2265 1480 0 0 0.15 0.15 {}
