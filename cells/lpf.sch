v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -240 -300 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vx}
C {opin.sym} -200 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 120 0 0 {name=p4 lab=force_en}
C {ipin.sym} -200 160 0 0 {name=p5 lab=vforce}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {Third-order filter} 60 -90 0 0 0.3 0.3 {}
C {kit/res.sym} 100 0 0 0 {name=R1 value=3k}
C {lab_pin.sym} 100 -30 2 0 {name=l1 sig_type=std_logic lab=vc}
C {lab_pin.sym} 100 30 2 0 {name=l2 sig_type=std_logic lab=vx}
T {zero with C1 and alpha} 55 40 0 0 0.15 0.15 {}
C {kit/cap.sym} 400 0 0 0 {name=C1 value=16p}
C {lab_pin.sym} 400 -30 2 0 {name=l3 sig_type=std_logic lab=vx}
C {lab_pin.sym} 400 30 2 0 {name=l4 sig_type=std_logic lab=vss}
T {integrating cap, aux pump drives top} 355 40 0 0 0.15 0.15 {}
C {kit/cap.sym} 700 0 0 0 {name=C2 value=1.8p}
C {lab_pin.sym} 700 -30 2 0 {name=l5 sig_type=std_logic lab=vc}
C {lab_pin.sym} 700 30 2 0 {name=l6 sig_type=std_logic lab=vss}
T {second pole near 33 MHz} 655 40 0 0 0.15 0.15 {}
C {kit/res.sym} 1000 0 0 0 {name=R2 value=4k}
C {lab_pin.sym} 1000 -30 2 0 {name=l7 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 30 2 0 {name=l8 sig_type=std_logic lab=vctrl}
T {third pole with C3} 955 40 0 0 0.15 0.15 {}
C {kit/cap.sym} 1300 0 0 0 {name=C3 value=0.8p}
C {lab_pin.sym} 1300 -30 2 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 30 2 0 {name=l10 sig_type=std_logic lab=vss}
T {third pole near 50 MHz} 1255 40 0 0 0.15 0.15 {}
T {Force switch} 60 170 0 0 0.3 0.3 {}
C {kit/nmos_lvt.sym} 100 260 0 0 {name=Nforce_n model=nmos_lvt nfin=20 l=30n}
C {lab_pin.sym} 80 260 0 0 {name=l11 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 120 230 2 0 {name=l12 sig_type=std_logic lab=vc}
C {lab_pin.sym} 120 290 2 0 {name=l13 sig_type=std_logic lab=vforce}
C {lab_pin.sym} 120 260 2 0 {name=l14 sig_type=std_logic lab=vss}
T {20 fins at 30 nm: 0.6 kOhm, low leakage} 65 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 400 260 0 0 {name=Nforce_p model=pmos_lvt nfin=20 l=30n}
C {lab_pin.sym} 380 260 0 0 {name=l15 sig_type=std_logic lab=force_en_b}
C {lab_pin.sym} 420 290 2 0 {name=l16 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 230 2 0 {name=l17 sig_type=std_logic lab=vforce}
C {lab_pin.sym} 420 260 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {20 fins at 30 nm: 0.6 kOhm, low leakage} 365 300 0 0 0.15 0.15 {}
C {kit/nmos_lvt.sym} 700 260 0 0 {name=Nforce_inv_n model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 680 260 0 0 {name=l19 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 720 230 2 0 {name=l20 sig_type=std_logic lab=force_en_b}
C {lab_pin.sym} 720 290 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 260 2 0 {name=l22 sig_type=std_logic lab=vss}
T {1 fin: static gate drive} 665 300 0 0 0.15 0.15 {}
C {kit/pmos_lvt.sym} 1000 260 0 0 {name=Nforce_inv_p model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 980 260 0 0 {name=l23 sig_type=std_logic lab=force_en}
C {lab_pin.sym} 1020 290 2 0 {name=l24 sig_type=std_logic lab=force_en_b}
C {lab_pin.sym} 1020 230 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 260 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {1 fin: static gate drive} 965 300 0 0 0.15 0.15 {}
