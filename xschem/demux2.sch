v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux2.sch    dynamic one-to-two demultiplexer on both clock edges} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 120 0 0 {name=p4 lab=q0}
C {opin.sym} -400 160 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 40 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=late_m}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 40 80 0 0 0.15 0.15 {}
C {pfet.sym} 260 40 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 10 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 240 40 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 70 0 0 {name=l7 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 280 40 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 300 80 0 0 0.15 0.15 {}
C {pfet.sym} 520 40 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 10 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l10 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 540 70 0 0 {name=l11 sig_type=std_logic lab=late_mo}
C {lab_pin.sym} 540 40 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin 1: drives one gate pair} 560 80 0 0 0.15 0.15 {}
C {nfet.sym} 780 40 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 10 0 0 {name=l13 sig_type=std_logic lab=late_mo}
C {lab_pin.sym} 760 40 0 0 {name=l14 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 800 70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 40 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 1: drives one gate pair} 820 80 0 0 0.15 0.15 {}
C {nfet.sym} 1040 40 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 10 0 0 {name=l17 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1020 40 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 70 0 0 {name=l19 sig_type=std_logic lab=late_mo}
C {lab_pin.sym} 1060 40 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 1080 80 0 0 0.15 0.15 {}
C {pfet.sym} 1300 40 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 10 0 0 {name=l21 sig_type=std_logic lab=late_mo}
C {lab_pin.sym} 1280 40 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1320 70 0 0 {name=l23 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1320 40 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 1340 80 0 0 0.15 0.15 {}
C {pfet.sym} 1560 40 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 10 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 40 0 0 {name=l26 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1580 70 0 0 {name=l27 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1580 40 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {nfin 2: next demux2 or lane load} 1600 80 0 0 0.15 0.15 {}
C {nfet.sym} 1820 40 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 10 0 0 {name=l29 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1800 40 0 0 {name=l30 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1840 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 40 0 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin 2: next demux2 or lane load} 1860 80 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 210 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=early_i}
C {lab_pin.sym} 20 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {nfin 1: third latch inverts, so the early path starts inverted} 40 280 0 0 0.15 0.15 {}
C {nfet.sym} 260 240 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 210 0 0 {name=l37 sig_type=std_logic lab=early_i}
C {lab_pin.sym} 240 240 0 0 {name=l38 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 270 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin 1: third latch inverts, so the early path starts inverted} 300 280 0 0 0.15 0.15 {}
C {nfet.sym} 520 240 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 210 0 0 {name=l41 sig_type=std_logic lab=early_a}
C {lab_pin.sym} 500 240 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 270 0 0 {name=l43 sig_type=std_logic lab=early_i}
C {lab_pin.sym} 540 240 0 0 {name=l44 sig_type=std_logic lab=vss}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 560 280 0 0 0.15 0.15 {}
C {pfet.sym} 780 240 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 210 0 0 {name=l45 sig_type=std_logic lab=early_i}
C {lab_pin.sym} 760 240 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 800 270 0 0 {name=l47 sig_type=std_logic lab=early_a}
C {lab_pin.sym} 800 240 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 820 280 0 0 0.15 0.15 {}
C {pfet.sym} 1040 240 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 210 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 240 0 0 {name=l50 sig_type=std_logic lab=early_a}
C {lab_pin.sym} 1060 270 0 0 {name=l51 sig_type=std_logic lab=early_ao}
C {lab_pin.sym} 1060 240 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nfin 1: drives one gate pair} 1080 280 0 0 0.15 0.15 {}
C {nfet.sym} 1300 240 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 210 0 0 {name=l53 sig_type=std_logic lab=early_ao}
C {lab_pin.sym} 1280 240 0 0 {name=l54 sig_type=std_logic lab=early_a}
C {lab_pin.sym} 1320 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 240 0 0 {name=l56 sig_type=std_logic lab=vss}
T {nfin 1: drives one gate pair} 1340 280 0 0 0.15 0.15 {}
C {nfet.sym} 1560 240 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 210 0 0 {name=l57 sig_type=std_logic lab=early_m}
C {lab_pin.sym} 1540 240 0 0 {name=l58 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1580 270 0 0 {name=l59 sig_type=std_logic lab=early_ao}
C {lab_pin.sym} 1580 240 0 0 {name=l60 sig_type=std_logic lab=vss}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 1600 280 0 0 0.15 0.15 {}
C {pfet.sym} 1820 240 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1840 210 0 0 {name=l61 sig_type=std_logic lab=early_ao}
C {lab_pin.sym} 1800 240 0 0 {name=l62 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 270 0 0 {name=l63 sig_type=std_logic lab=early_m}
C {lab_pin.sym} 1840 240 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 1860 280 0 0 0.15 0.15 {}
C {pfet.sym} 0 440 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 410 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l66 sig_type=std_logic lab=early_m}
C {lab_pin.sym} 20 470 0 0 {name=l67 sig_type=std_logic lab=early_mo}
C {lab_pin.sym} 20 440 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {nfin 1: drives one gate pair} 40 480 0 0 0.15 0.15 {}
C {nfet.sym} 260 440 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 410 0 0 {name=l69 sig_type=std_logic lab=early_mo}
C {lab_pin.sym} 240 440 0 0 {name=l70 sig_type=std_logic lab=early_m}
C {lab_pin.sym} 280 470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l72 sig_type=std_logic lab=vss}
T {nfin 1: drives one gate pair} 300 480 0 0 0.15 0.15 {}
C {nfet.sym} 520 440 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 410 0 0 {name=l73 sig_type=std_logic lab=early_s}
C {lab_pin.sym} 500 440 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 470 0 0 {name=l75 sig_type=std_logic lab=early_mo}
C {lab_pin.sym} 540 440 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 560 480 0 0 0.15 0.15 {}
C {pfet.sym} 780 440 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 410 0 0 {name=l77 sig_type=std_logic lab=early_mo}
C {lab_pin.sym} 760 440 0 0 {name=l78 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 800 470 0 0 {name=l79 sig_type=std_logic lab=early_s}
C {lab_pin.sym} 800 440 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {nfin 1: holds 333 ps at 1.5 GHz, 105 C} 820 480 0 0 0.15 0.15 {}
C {pfet.sym} 1040 440 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 410 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l82 sig_type=std_logic lab=early_s}
C {lab_pin.sym} 1060 470 0 0 {name=l83 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1060 440 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nfin 2: next demux2 or lane load} 1080 480 0 0 0.15 0.15 {}
C {nfet.sym} 1300 440 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 410 0 0 {name=l85 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1280 440 0 0 {name=l86 sig_type=std_logic lab=early_s}
C {lab_pin.sym} 1320 470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {nfin 2: next demux2 or lane load} 1340 480 0 0 0.15 0.15 {}
C {capa.sym} 0 680 0 0 {name=C1 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 650 0 0 {name=l89 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 710 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 120 680 0 0 {name=C2 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 120 650 0 0 {name=l91 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 710 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 240 680 0 0 {name=C3 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 240 650 0 0 {name=l93 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 240 710 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 360 680 0 0 {name=C4 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 360 650 0 0 {name=l95 sig_type=std_logic lab=q0}
C {lab_pin.sym} 360 710 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 480 680 0 0 {name=C5 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 650 0 0 {name=l97 sig_type=std_logic lab=q1}
C {lab_pin.sym} 480 710 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 600 680 0 0 {name=C6 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 600 650 0 0 {name=l99 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 600 710 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 720 680 0 0 {name=C7 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 720 650 0 0 {name=l101 sig_type=std_logic lab=late_mo}
C {lab_pin.sym} 720 710 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 840 680 0 0 {name=C8 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 840 650 0 0 {name=l103 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 840 710 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 960 680 0 0 {name=C9 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 960 650 0 0 {name=l105 sig_type=std_logic lab=early_i}
C {lab_pin.sym} 960 710 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 1080 680 0 0 {name=C10 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 650 0 0 {name=l107 sig_type=std_logic lab=early_a}
C {lab_pin.sym} 1080 710 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 1200 680 0 0 {name=C11 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 650 0 0 {name=l109 sig_type=std_logic lab=early_ao}
C {lab_pin.sym} 1200 710 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 1320 680 0 0 {name=C12 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 650 0 0 {name=l111 sig_type=std_logic lab=early_m}
C {lab_pin.sym} 1320 710 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 0 820 0 0 {name=C13 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 790 0 0 {name=l113 sig_type=std_logic lab=early_mo}
C {lab_pin.sym} 0 850 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 120 820 0 0 {name=C14 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 120 790 0 0 {name=l115 sig_type=std_logic lab=early_s}
C {lab_pin.sym} 120 850 0 0 {name=l116 sig_type=std_logic lab=vss}
T {one wire load a net} 0 600 0 0 0.2 0.2 {}
T {junction areas from nfin, written by the nfet and pfet symbols} 0 -150 0 0 0.2 0.2 {}
