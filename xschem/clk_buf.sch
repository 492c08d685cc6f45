v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf.sch    slicer and divider clock buffers} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck180}
C {opin.sym} -400 80 0 0 {name=p3 lab=cks0}
C {opin.sym} -400 120 0 0 {name=p4 lab=cks180}
C {opin.sym} -400 160 0 0 {name=p5 lab=ckd0}
C {opin.sym} -400 200 0 0 {name=p6 lab=ckd180}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 40 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=cks0_i}
C {lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin 2: light load on the 50 ohm line} 40 80 0 0 0.15 0.15 {}
C {nfet.sym} 260 40 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 10 0 0 {name=l5 sig_type=std_logic lab=cks0_i}
C {lab_pin.sym} 240 40 0 0 {name=l6 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 280 70 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 2: light load on the 50 ohm line} 300 80 0 0 0.15 0.15 {}
C {pfet.sym} 520 40 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 540 10 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l10 sig_type=std_logic lab=cks0_i}
C {lab_pin.sym} 540 70 0 0 {name=l11 sig_type=std_logic lab=cks0}
C {lab_pin.sym} 540 40 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin 6: 7 ps edges into two slicers} 560 80 0 0 0.15 0.15 {}
C {nfet.sym} 780 40 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 800 10 0 0 {name=l13 sig_type=std_logic lab=cks0}
C {lab_pin.sym} 760 40 0 0 {name=l14 sig_type=std_logic lab=cks0_i}
C {lab_pin.sym} 800 70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 40 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 6: 7 ps edges into two slicers} 820 80 0 0 0.15 0.15 {}
C {pfet.sym} 1040 40 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 10 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 40 0 0 {name=l18 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1060 70 0 0 {name=l19 sig_type=std_logic lab=ckd0_i}
C {lab_pin.sym} 1060 40 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {nfin 2: light load on the 50 ohm line} 1080 80 0 0 0.15 0.15 {}
C {nfet.sym} 1300 40 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 10 0 0 {name=l21 sig_type=std_logic lab=ckd0_i}
C {lab_pin.sym} 1280 40 0 0 {name=l22 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 1320 70 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 40 0 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin 2: light load on the 50 ohm line} 1340 80 0 0 0.15 0.15 {}
C {pfet.sym} 1560 40 0 0 {name=N7 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1580 10 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 40 0 0 {name=l26 sig_type=std_logic lab=ckd0_i}
C {lab_pin.sym} 1580 70 0 0 {name=l27 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 1580 40 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {nfin 6: 9 ps edges into a divider and eight flops} 1600 80 0 0 0.15 0.15 {}
C {nfet.sym} 1820 40 0 0 {name=N8 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1840 10 0 0 {name=l29 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 1800 40 0 0 {name=l30 sig_type=std_logic lab=ckd0_i}
C {lab_pin.sym} 1840 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 40 0 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin 6: 9 ps edges into a divider and eight flops} 1860 80 0 0 0.15 0.15 {}
C {pfet.sym} 0 240 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=cks180_i}
C {lab_pin.sym} 20 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {nfin 2: light load on the 50 ohm line} 40 280 0 0 0.15 0.15 {}
C {nfet.sym} 260 240 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 210 0 0 {name=l37 sig_type=std_logic lab=cks180_i}
C {lab_pin.sym} 240 240 0 0 {name=l38 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 280 270 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 240 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin 2: light load on the 50 ohm line} 300 280 0 0 0.15 0.15 {}
C {pfet.sym} 520 240 0 0 {name=N11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 540 210 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 240 0 0 {name=l42 sig_type=std_logic lab=cks180_i}
C {lab_pin.sym} 540 270 0 0 {name=l43 sig_type=std_logic lab=cks180}
C {lab_pin.sym} 540 240 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {nfin 6: 7 ps edges into two slicers} 560 280 0 0 0.15 0.15 {}
C {nfet.sym} 780 240 0 0 {name=N12 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 800 210 0 0 {name=l45 sig_type=std_logic lab=cks180}
C {lab_pin.sym} 760 240 0 0 {name=l46 sig_type=std_logic lab=cks180_i}
C {lab_pin.sym} 800 270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 240 0 0 {name=l48 sig_type=std_logic lab=vss}
T {nfin 6: 7 ps edges into two slicers} 820 280 0 0 0.15 0.15 {}
C {pfet.sym} 1040 240 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 210 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 240 0 0 {name=l50 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 1060 270 0 0 {name=l51 sig_type=std_logic lab=ckd180_i}
C {lab_pin.sym} 1060 240 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nfin 2: light load on the 50 ohm line} 1080 280 0 0 0.15 0.15 {}
C {nfet.sym} 1300 240 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 210 0 0 {name=l53 sig_type=std_logic lab=ckd180_i}
C {lab_pin.sym} 1280 240 0 0 {name=l54 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 1320 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 240 0 0 {name=l56 sig_type=std_logic lab=vss}
T {nfin 2: light load on the 50 ohm line} 1340 280 0 0 0.15 0.15 {}
C {pfet.sym} 1560 240 0 0 {name=N15 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1580 210 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 240 0 0 {name=l58 sig_type=std_logic lab=ckd180_i}
C {lab_pin.sym} 1580 270 0 0 {name=l59 sig_type=std_logic lab=ckd180}
C {lab_pin.sym} 1580 240 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {nfin 6: 9 ps edges into a divider and eight flops} 1600 280 0 0 0.15 0.15 {}
C {nfet.sym} 1820 240 0 0 {name=N16 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1840 210 0 0 {name=l61 sig_type=std_logic lab=ckd180}
C {lab_pin.sym} 1800 240 0 0 {name=l62 sig_type=std_logic lab=ckd180_i}
C {lab_pin.sym} 1840 270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 240 0 0 {name=l64 sig_type=std_logic lab=vss}
T {nfin 6: 9 ps edges into a divider and eight flops} 1860 280 0 0 0.15 0.15 {}
C {capa.sym} 0 680 0 0 {name=C1 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 650 0 0 {name=l65 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 0 710 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 120 680 0 0 {name=C2 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 120 650 0 0 {name=l67 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 120 710 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 240 680 0 0 {name=C3 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 240 650 0 0 {name=l69 sig_type=std_logic lab=cks0}
C {lab_pin.sym} 240 710 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 360 680 0 0 {name=C4 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 360 650 0 0 {name=l71 sig_type=std_logic lab=cks180}
C {lab_pin.sym} 360 710 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 480 680 0 0 {name=C5 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 650 0 0 {name=l73 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 480 710 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 600 680 0 0 {name=C6 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 600 650 0 0 {name=l75 sig_type=std_logic lab=ckd180}
C {lab_pin.sym} 600 710 0 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 720 680 0 0 {name=C7 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 720 650 0 0 {name=l77 sig_type=std_logic lab=cks0_i}
C {lab_pin.sym} 720 710 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 840 680 0 0 {name=C8 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 840 650 0 0 {name=l79 sig_type=std_logic lab=ckd0_i}
C {lab_pin.sym} 840 710 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 960 680 0 0 {name=C9 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 960 650 0 0 {name=l81 sig_type=std_logic lab=cks180_i}
C {lab_pin.sym} 960 710 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1080 680 0 0 {name=C10 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 650 0 0 {name=l83 sig_type=std_logic lab=ckd180_i}
C {lab_pin.sym} 1080 710 0 0 {name=l84 sig_type=std_logic lab=vss}
T {one wire load a net} 0 600 0 0 0.2 0.2 {}
T {junction areas from nfin, written by the nfet and pfet symbols} 0 -150 0 0 0.2 0.2 {}
