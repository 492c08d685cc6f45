v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch    differential R-2R trim DAC} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=code5}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=code4}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=code3}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=code2}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=code1}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=code0}
C {opin.sym} -200 -120 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -90 0 0 {name=p8 lab=outn}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=vss}
T {BIT DRIVERS} 200 -432.0 0 0 0.3 0.3 {}
C {pfet.sym} 1700 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l2 lab=codeb0}
C {lab_pin.sym} 1680 -300 0 0 {name=l3 lab=code0}
C {lab_pin.sym} 1720 -300 0 1 {name=l4 lab=vdd}
T {nfin 8: 0.9 kohm, under 1% of a 2R leg} 1640 -255 0 0 0.18 0.18 {}
C {nfet.sym} 1700 -80 0 0 {name=N2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 -110 0 1 {name=l5 lab=codeb0}
C {lab_pin.sym} 1720 -50 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1680 -80 0 0 {name=l7 lab=code0}
C {lab_pin.sym} 1720 -80 0 1 {name=l8 lab=vss}
T {nfin 8: matches the other row} 1640 -35 0 0 0.18 0.18 {}
C {pfet.sym} 1700 184.00000000000006 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 154.00000000000006 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1720 214.00000000000006 0 1 {name=l10 lab=codet0}
C {lab_pin.sym} 1680 184.00000000000006 0 0 {name=l11 lab=codeb0}
C {lab_pin.sym} 1720 184.00000000000006 0 1 {name=l12 lab=vdd}
T {nfin 8: drives its ladder as codeb does} 1640 229.00000000000006 0 0 0.18 0.18 {}
C {nfet.sym} 1700 404.0 0 0 {name=N4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1720 374.0 0 1 {name=l13 lab=codet0}
C {lab_pin.sym} 1720 434.0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1680 404.0 0 0 {name=l15 lab=codeb0}
C {lab_pin.sym} 1720 404.0 0 1 {name=l16 lab=vss}
T {nfin 8: drives its ladder as codeb does} 1640 449.0 0 0 0.18 0.18 {}
C {pfet.sym} 1400 -300 0 0 {name=N5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l18 lab=codeb1}
C {lab_pin.sym} 1380 -300 0 0 {name=l19 lab=code1}
C {lab_pin.sym} 1420 -300 0 1 {name=l20 lab=vdd}
T {nfin 8: 0.9 kohm, under 1% of a 2R leg} 1340 -255 0 0 0.18 0.18 {}
C {nfet.sym} 1400 -80 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 -110 0 1 {name=l21 lab=codeb1}
C {lab_pin.sym} 1420 -50 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1380 -80 0 0 {name=l23 lab=code1}
C {lab_pin.sym} 1420 -80 0 1 {name=l24 lab=vss}
T {nfin 8: matches the other row} 1340 -35 0 0 0.18 0.18 {}
C {pfet.sym} 1400 184.00000000000006 0 0 {name=N7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 154.00000000000006 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1420 214.00000000000006 0 1 {name=l26 lab=codet1}
C {lab_pin.sym} 1380 184.00000000000006 0 0 {name=l27 lab=codeb1}
C {lab_pin.sym} 1420 184.00000000000006 0 1 {name=l28 lab=vdd}
T {nfin 8: drives its ladder as codeb does} 1340 229.00000000000006 0 0 0.18 0.18 {}
C {nfet.sym} 1400 404.0 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 374.0 0 1 {name=l29 lab=codet1}
C {lab_pin.sym} 1420 434.0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1380 404.0 0 0 {name=l31 lab=codeb1}
C {lab_pin.sym} 1420 404.0 0 1 {name=l32 lab=vss}
T {nfin 8: drives its ladder as codeb does} 1340 449.0 0 0 0.18 0.18 {}
C {pfet.sym} 1100 -300 0 0 {name=N9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 -270 0 1 {name=l34 lab=codeb2}
C {lab_pin.sym} 1080 -300 0 0 {name=l35 lab=code2}
C {lab_pin.sym} 1120 -300 0 1 {name=l36 lab=vdd}
T {nfin 8: 0.9 kohm, under 1% of a 2R leg} 1040 -255 0 0 0.18 0.18 {}
C {nfet.sym} 1100 -80 0 0 {name=N10 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 -110 0 1 {name=l37 lab=codeb2}
C {lab_pin.sym} 1120 -50 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1080 -80 0 0 {name=l39 lab=code2}
C {lab_pin.sym} 1120 -80 0 1 {name=l40 lab=vss}
T {nfin 8: matches the other row} 1040 -35 0 0 0.18 0.18 {}
C {pfet.sym} 1100 184.00000000000006 0 0 {name=N11 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 154.00000000000006 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 214.00000000000006 0 1 {name=l42 lab=codet2}
C {lab_pin.sym} 1080 184.00000000000006 0 0 {name=l43 lab=codeb2}
C {lab_pin.sym} 1120 184.00000000000006 0 1 {name=l44 lab=vdd}
T {nfin 8: drives its ladder as codeb does} 1040 229.00000000000006 0 0 0.18 0.18 {}
C {nfet.sym} 1100 404.0 0 0 {name=N12 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 374.0 0 1 {name=l45 lab=codet2}
C {lab_pin.sym} 1120 434.0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1080 404.0 0 0 {name=l47 lab=codeb2}
C {lab_pin.sym} 1120 404.0 0 1 {name=l48 lab=vss}
T {nfin 8: drives its ladder as codeb does} 1040 449.0 0 0 0.18 0.18 {}
C {pfet.sym} 800 -300 0 0 {name=N13 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l50 lab=codeb3}
C {lab_pin.sym} 780 -300 0 0 {name=l51 lab=code3}
C {lab_pin.sym} 820 -300 0 1 {name=l52 lab=vdd}
T {nfin 8: 0.9 kohm, under 1% of a 2R leg} 740 -255 0 0 0.18 0.18 {}
C {nfet.sym} 800 -80 0 0 {name=N14 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -110 0 1 {name=l53 lab=codeb3}
C {lab_pin.sym} 820 -50 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 780 -80 0 0 {name=l55 lab=code3}
C {lab_pin.sym} 820 -80 0 1 {name=l56 lab=vss}
T {nfin 8: matches the other row} 740 -35 0 0 0.18 0.18 {}
C {pfet.sym} 800 184.00000000000006 0 0 {name=N15 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 154.00000000000006 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 214.00000000000006 0 1 {name=l58 lab=codet3}
C {lab_pin.sym} 780 184.00000000000006 0 0 {name=l59 lab=codeb3}
C {lab_pin.sym} 820 184.00000000000006 0 1 {name=l60 lab=vdd}
T {nfin 8: drives its ladder as codeb does} 740 229.00000000000006 0 0 0.18 0.18 {}
C {nfet.sym} 800 404.0 0 0 {name=N16 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 374.0 0 1 {name=l61 lab=codet3}
C {lab_pin.sym} 820 434.0 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 780 404.0 0 0 {name=l63 lab=codeb3}
C {lab_pin.sym} 820 404.0 0 1 {name=l64 lab=vss}
T {nfin 8: drives its ladder as codeb does} 740 449.0 0 0 0.18 0.18 {}
C {pfet.sym} 500 -300 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 -330 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l66 lab=codeb4}
C {lab_pin.sym} 480 -300 0 0 {name=l67 lab=code4}
C {lab_pin.sym} 520 -300 0 1 {name=l68 lab=vdd}
T {nfin 8: 0.9 kohm, under 1% of a 2R leg} 440 -255 0 0 0.18 0.18 {}
C {nfet.sym} 500 -80 0 0 {name=N18 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 -110 0 1 {name=l69 lab=codeb4}
C {lab_pin.sym} 520 -50 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 480 -80 0 0 {name=l71 lab=code4}
C {lab_pin.sym} 520 -80 0 1 {name=l72 lab=vss}
T {nfin 8: matches the other row} 440 -35 0 0 0.18 0.18 {}
C {pfet.sym} 500 184.00000000000006 0 0 {name=N19 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 154.00000000000006 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 520 214.00000000000006 0 1 {name=l74 lab=codet4}
C {lab_pin.sym} 480 184.00000000000006 0 0 {name=l75 lab=codeb4}
C {lab_pin.sym} 520 184.00000000000006 0 1 {name=l76 lab=vdd}
T {nfin 8: drives its ladder as codeb does} 440 229.00000000000006 0 0 0.18 0.18 {}
C {nfet.sym} 500 404.0 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 374.0 0 1 {name=l77 lab=codet4}
C {lab_pin.sym} 520 434.0 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 480 404.0 0 0 {name=l79 lab=codeb4}
C {lab_pin.sym} 520 404.0 0 1 {name=l80 lab=vss}
T {nfin 8: drives its ladder as codeb does} 440 449.0 0 0 0.18 0.18 {}
C {pfet.sym} 200 -300 0 0 {name=N21 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l82 lab=codeb5}
C {lab_pin.sym} 180 -300 0 0 {name=l83 lab=code5}
C {lab_pin.sym} 220 -300 0 1 {name=l84 lab=vdd}
T {nfin 8: 0.9 kohm, under 1% of a 2R leg} 140 -255 0 0 0.18 0.18 {}
C {nfet.sym} 200 -80 0 0 {name=N22 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 -110 0 1 {name=l85 lab=codeb5}
C {lab_pin.sym} 220 -50 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 180 -80 0 0 {name=l87 lab=code5}
C {lab_pin.sym} 220 -80 0 1 {name=l88 lab=vss}
T {nfin 8: matches the other row} 140 -35 0 0 0.18 0.18 {}
C {pfet.sym} 200 184.00000000000006 0 0 {name=N23 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 154.00000000000006 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 220 214.00000000000006 0 1 {name=l90 lab=codet5}
C {lab_pin.sym} 180 184.00000000000006 0 0 {name=l91 lab=codeb5}
C {lab_pin.sym} 220 184.00000000000006 0 1 {name=l92 lab=vdd}
T {nfin 8: drives its ladder as codeb does} 140 229.00000000000006 0 0 0.18 0.18 {}
C {nfet.sym} 200 404.0 0 0 {name=N24 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 374.0 0 1 {name=l93 lab=codet5}
C {lab_pin.sym} 220 434.0 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 180 404.0 0 0 {name=l95 lab=codeb5}
C {lab_pin.sym} 220 404.0 0 1 {name=l96 lab=vss}
T {nfin 8: drives its ladder as codeb does} 140 449.0 0 0 0.18 0.18 {}
T {LADDER AND SCALING, OUTP} 200 558.0000000000001 0 0 0.3 0.3 {}
C {res.sym} 1700 668.0000000000001 0 0 {name=R1 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 1700 638.0000000000001 0 1 {name=l97 lab=codet0}
C {lab_pin.sym} 1700 698.0000000000001 0 1 {name=l98 lab=lp0}
T {2R leg, high for a 30 uA DAC} 1640 713.0000000000001 0 0 0.18 0.18 {}
C {res.sym} 1850.0 888.0 0 0 {name=R2 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 1850.0 858.0 0 1 {name=l99 lab=lp0}
C {lab_pin.sym} 1850.0 918.0 0 1 {name=l100 lab=lp1}
T {R series, half a leg} 1790.0 933.0 0 0 0.18 0.18 {}
C {res.sym} 1400 668.0000000000001 0 0 {name=R3 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 1400 638.0000000000001 0 1 {name=l101 lab=codet1}
C {lab_pin.sym} 1400 698.0000000000001 0 1 {name=l102 lab=lp1}
C {res.sym} 1550.0 888.0 0 0 {name=R4 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 1550.0 858.0 0 1 {name=l103 lab=lp1}
C {lab_pin.sym} 1550.0 918.0 0 1 {name=l104 lab=lp2}
C {res.sym} 1100 668.0000000000001 0 0 {name=R5 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 1100 638.0000000000001 0 1 {name=l105 lab=codet2}
C {lab_pin.sym} 1100 698.0000000000001 0 1 {name=l106 lab=lp2}
C {res.sym} 1250.0 888.0 0 0 {name=R6 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 1250.0 858.0 0 1 {name=l107 lab=lp2}
C {lab_pin.sym} 1250.0 918.0 0 1 {name=l108 lab=lp3}
C {res.sym} 800 668.0000000000001 0 0 {name=R7 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 800 638.0000000000001 0 1 {name=l109 lab=codet3}
C {lab_pin.sym} 800 698.0000000000001 0 1 {name=l110 lab=lp3}
C {res.sym} 950.0 888.0 0 0 {name=R8 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 950.0 858.0 0 1 {name=l111 lab=lp3}
C {lab_pin.sym} 950.0 918.0 0 1 {name=l112 lab=lp4}
C {res.sym} 500 668.0000000000001 0 0 {name=R9 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 500 638.0000000000001 0 1 {name=l113 lab=codet4}
C {lab_pin.sym} 500 698.0000000000001 0 1 {name=l114 lab=lp4}
C {res.sym} 650.0 888.0 0 0 {name=R10 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 650.0 858.0 0 1 {name=l115 lab=lp4}
C {lab_pin.sym} 650.0 918.0 0 1 {name=l116 lab=outp}
C {res.sym} 200 668.0000000000001 0 0 {name=R11 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 200 638.0000000000001 0 1 {name=l117 lab=codet5}
C {lab_pin.sym} 200 698.0000000000001 0 1 {name=l118 lab=outp}
C {res.sym} 2000 668.0000000000001 0 0 {name=R12 value="\{112.5k*rscale\}" m=1}
C {lab_pin.sym} 2000 638.0000000000001 0 1 {name=l119 lab=lp0}
C {lab_pin.sym} 2000 698.0000000000001 0 1 {name=l120 lab=vss}
T {2R termination} 1940 713.0000000000001 0 0 0.18 0.18 {}
C {res.sym} 2300 668.0000000000001 0 0 {name=R13 value="\{73.7k*rscale\}" m=1}
C {lab_pin.sym} 2300 638.0000000000001 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2300 698.0000000000001 0 1 {name=l122 lab=outp}
T {lifts CM to 0.50 V, the summer output's} 2240 713.0000000000001 0 0 0.18 0.18 {}
C {res.sym} 2450.0 668.0000000000001 0 0 {name=R14 value="\{39.4k*rscale\}" m=1}
C {lab_pin.sym} 2450.0 638.0000000000001 0 1 {name=l123 lab=outp}
C {lab_pin.sym} 2450.0 698.0000000000001 0 1 {name=l124 lab=outn}
T {shunt: 150 mV full scale, no CM current} 2390.0 713.0000000000001 0 0 0.18 0.18 {}
C {capa.sym} 2660.0 668.0000000000001 0 0 {name=C1 value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 2660.0 638.0000000000001 0 1 {name=l125 lab=outp}
C {lab_pin.sym} 2660.0 698.0000000000001 0 1 {name=l126 lab=vss}
T {holds trim level against kickback} 2600.0 713.0000000000001 0 0 0.18 0.18 {}
T {LADDER AND SCALING, OUTN} 200 1086.0000000000002 0 0 0.3 0.3 {}
C {res.sym} 1700 1196.0000000000002 0 0 {name=R15 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 1700 1166.0000000000002 0 1 {name=l127 lab=codeb0}
C {lab_pin.sym} 1700 1226.0000000000002 0 1 {name=l128 lab=ln0}
T {2R leg, high for a 30 uA DAC} 1640 1241.0000000000002 0 0 0.18 0.18 {}
C {res.sym} 1850.0 1416.0000000000002 0 0 {name=R16 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 1850.0 1386.0000000000002 0 1 {name=l129 lab=ln0}
C {lab_pin.sym} 1850.0 1446.0000000000002 0 1 {name=l130 lab=ln1}
T {R series, half a leg} 1790.0 1461.0000000000002 0 0 0.18 0.18 {}
C {res.sym} 1400 1196.0000000000002 0 0 {name=R17 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 1400 1166.0000000000002 0 1 {name=l131 lab=codeb1}
C {lab_pin.sym} 1400 1226.0000000000002 0 1 {name=l132 lab=ln1}
C {res.sym} 1550.0 1416.0000000000002 0 0 {name=R18 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 1550.0 1386.0000000000002 0 1 {name=l133 lab=ln1}
C {lab_pin.sym} 1550.0 1446.0000000000002 0 1 {name=l134 lab=ln2}
C {res.sym} 1100 1196.0000000000002 0 0 {name=R19 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 1100 1166.0000000000002 0 1 {name=l135 lab=codeb2}
C {lab_pin.sym} 1100 1226.0000000000002 0 1 {name=l136 lab=ln2}
C {res.sym} 1250.0 1416.0000000000002 0 0 {name=R20 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 1250.0 1386.0000000000002 0 1 {name=l137 lab=ln2}
C {lab_pin.sym} 1250.0 1446.0000000000002 0 1 {name=l138 lab=ln3}
C {res.sym} 800 1196.0000000000002 0 0 {name=R21 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 800 1166.0000000000002 0 1 {name=l139 lab=codeb3}
C {lab_pin.sym} 800 1226.0000000000002 0 1 {name=l140 lab=ln3}
C {res.sym} 950.0 1416.0000000000002 0 0 {name=R22 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 950.0 1386.0000000000002 0 1 {name=l141 lab=ln3}
C {lab_pin.sym} 950.0 1446.0000000000002 0 1 {name=l142 lab=ln4}
C {res.sym} 500 1196.0000000000002 0 0 {name=R23 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 500 1166.0000000000002 0 1 {name=l143 lab=codeb4}
C {lab_pin.sym} 500 1226.0000000000002 0 1 {name=l144 lab=ln4}
C {res.sym} 650.0 1416.0000000000002 0 0 {name=R24 value="\{56.25k*rscale\}" m=1}
C {lab_pin.sym} 650.0 1386.0000000000002 0 1 {name=l145 lab=ln4}
C {lab_pin.sym} 650.0 1446.0000000000002 0 1 {name=l146 lab=outn}
C {res.sym} 200 1196.0000000000002 0 0 {name=R25 value="\{111.75k*rscale\}" m=1}
C {lab_pin.sym} 200 1166.0000000000002 0 1 {name=l147 lab=codeb5}
C {lab_pin.sym} 200 1226.0000000000002 0 1 {name=l148 lab=outn}
C {res.sym} 2000 1196.0000000000002 0 0 {name=R26 value="\{112.5k*rscale\}" m=1}
C {lab_pin.sym} 2000 1166.0000000000002 0 1 {name=l149 lab=ln0}
C {lab_pin.sym} 2000 1226.0000000000002 0 1 {name=l150 lab=vss}
T {2R termination} 1940 1241.0000000000002 0 0 0.18 0.18 {}
C {res.sym} 2300 1196.0000000000002 0 0 {name=R27 value="\{73.7k*rscale\}" m=1}
C {lab_pin.sym} 2300 1166.0000000000002 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2300 1226.0000000000002 0 1 {name=l152 lab=outn}
T {lifts CM to 0.50 V, the summer output's} 2240 1241.0000000000002 0 0 0.18 0.18 {}
C {capa.sym} 2660.0 1196.0000000000002 0 0 {name=C2 value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 2660.0 1166.0000000000002 0 1 {name=l155 lab=outn}
C {lab_pin.sym} 2660.0 1226.0000000000002 0 1 {name=l156 lab=vss}
T {holds trim level against kickback} 2600.0 1241.0000000000002 0 0 0.18 0.18 {}
T {Junction capacitance comes from the BSIM-CMG card with the asej, adej, psej and pdej that the fet symbols derive from nfin.} 200 -564.0 0 0 0.2 0.2 {}
T {Each 2R leg is 0.75 kohm short of 112.5 kohm to absorb the bit driver on-resistance. R14 attenuates the difference alone, so only R13 and R27 carry current to lift the ladders' 0.35 V common mode. The DAC draws at most 28 uA at ff, and its outputs sit at 12.2 kohm differential, a time constant of 2.3 clock periods into its slicer at tt and 3.0 at ss.} 200 -520.0 0 0 0.2 0.2 {}
C {capa.sym} -200 1660 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -200 1630 0 1 {name=l157 lab=code0}
C {lab_pin.sym} -200 1690 0 1 {name=l158 lab=vss}
C {capa.sym} -80 1660 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -80 1630 0 1 {name=l159 lab=code1}
C {lab_pin.sym} -80 1690 0 1 {name=l160 lab=vss}
C {capa.sym} 40 1660 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 40 1630 0 1 {name=l161 lab=code2}
C {lab_pin.sym} 40 1690 0 1 {name=l162 lab=vss}
C {capa.sym} 160 1660 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 1630 0 1 {name=l163 lab=code3}
C {lab_pin.sym} 160 1690 0 1 {name=l164 lab=vss}
C {capa.sym} 280 1660 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 1630 0 1 {name=l165 lab=code4}
C {lab_pin.sym} 280 1690 0 1 {name=l166 lab=vss}
C {capa.sym} 400 1660 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1630 0 1 {name=l167 lab=code5}
C {lab_pin.sym} 400 1690 0 1 {name=l168 lab=vss}
C {capa.sym} 520 1660 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 1630 0 1 {name=l169 lab=codeb0}
C {lab_pin.sym} 520 1690 0 1 {name=l170 lab=vss}
C {capa.sym} 640 1660 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 1630 0 1 {name=l171 lab=codeb1}
C {lab_pin.sym} 640 1690 0 1 {name=l172 lab=vss}
C {capa.sym} 760 1660 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 1630 0 1 {name=l173 lab=codeb2}
C {lab_pin.sym} 760 1690 0 1 {name=l174 lab=vss}
C {capa.sym} 880 1660 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 1630 0 1 {name=l175 lab=codeb3}
C {lab_pin.sym} 880 1690 0 1 {name=l176 lab=vss}
C {capa.sym} 1000 1660 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 1630 0 1 {name=l177 lab=codeb4}
C {lab_pin.sym} 1000 1690 0 1 {name=l178 lab=vss}
C {capa.sym} 1120 1660 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 1630 0 1 {name=l179 lab=codeb5}
C {lab_pin.sym} 1120 1690 0 1 {name=l180 lab=vss}
C {capa.sym} 1240 1660 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 1630 0 1 {name=l181 lab=codet0}
C {lab_pin.sym} 1240 1690 0 1 {name=l182 lab=vss}
C {capa.sym} 1360 1660 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 1630 0 1 {name=l183 lab=codet1}
C {lab_pin.sym} 1360 1690 0 1 {name=l184 lab=vss}
C {capa.sym} 1480 1660 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1480 1630 0 1 {name=l185 lab=codet2}
C {lab_pin.sym} 1480 1690 0 1 {name=l186 lab=vss}
C {capa.sym} 1600 1660 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1600 1630 0 1 {name=l187 lab=codet3}
C {lab_pin.sym} 1600 1690 0 1 {name=l188 lab=vss}
C {capa.sym} -200 1820 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -200 1790 0 1 {name=l189 lab=codet4}
C {lab_pin.sym} -200 1850 0 1 {name=l190 lab=vss}
C {capa.sym} -80 1820 0 0 {name=CW18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -80 1790 0 1 {name=l191 lab=codet5}
C {lab_pin.sym} -80 1850 0 1 {name=l192 lab=vss}
C {capa.sym} 40 1820 0 0 {name=CW19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 40 1790 0 1 {name=l193 lab=ln0}
C {lab_pin.sym} 40 1850 0 1 {name=l194 lab=vss}
C {capa.sym} 160 1820 0 0 {name=CW20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 1790 0 1 {name=l195 lab=ln1}
C {lab_pin.sym} 160 1850 0 1 {name=l196 lab=vss}
C {capa.sym} 280 1820 0 0 {name=CW21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 1790 0 1 {name=l197 lab=ln2}
C {lab_pin.sym} 280 1850 0 1 {name=l198 lab=vss}
C {capa.sym} 400 1820 0 0 {name=CW22 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1790 0 1 {name=l199 lab=ln3}
C {lab_pin.sym} 400 1850 0 1 {name=l200 lab=vss}
C {capa.sym} 520 1820 0 0 {name=CW23 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 1790 0 1 {name=l201 lab=ln4}
C {lab_pin.sym} 520 1850 0 1 {name=l202 lab=vss}
C {capa.sym} 640 1820 0 0 {name=CW24 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 1790 0 1 {name=l203 lab=lp0}
C {lab_pin.sym} 640 1850 0 1 {name=l204 lab=vss}
C {capa.sym} 760 1820 0 0 {name=CW25 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 1790 0 1 {name=l205 lab=lp1}
C {lab_pin.sym} 760 1850 0 1 {name=l206 lab=vss}
C {capa.sym} 880 1820 0 0 {name=CW26 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 1790 0 1 {name=l207 lab=lp2}
C {lab_pin.sym} 880 1850 0 1 {name=l208 lab=vss}
C {capa.sym} 1000 1820 0 0 {name=CW27 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 1790 0 1 {name=l209 lab=lp3}
C {lab_pin.sym} 1000 1850 0 1 {name=l210 lab=vss}
C {capa.sym} 1120 1820 0 0 {name=CW28 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 1790 0 1 {name=l211 lab=lp4}
C {lab_pin.sym} 1120 1850 0 1 {name=l212 lab=vss}
C {capa.sym} 1240 1820 0 0 {name=CW29 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 1790 0 1 {name=l213 lab=outn}
C {lab_pin.sym} 1240 1850 0 1 {name=l214 lab=vss}
C {capa.sym} 1360 1820 0 0 {name=CW30 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 1790 0 1 {name=l215 lab=outp}
C {lab_pin.sym} 1360 1850 0 1 {name=l216 lab=vss}
T {wire load, one per local net} -200 1580 0 0 0.3 0.3 {}
T {2R leg, high for a 30 uA DAC} 140 713.0000000000001 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 440 713.0000000000001 0 0 0.18 0.18 {}
T {R series, half a leg} 590.0 933.0000000000001 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 740 713.0000000000001 0 0 0.18 0.18 {}
T {R series, half a leg} 890.0 933.0000000000001 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 1040 713.0000000000001 0 0 0.18 0.18 {}
T {R series, half a leg} 1190.0 933.0000000000001 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 1340 713.0000000000001 0 0 0.18 0.18 {}
T {R series, half a leg} 1490.0 933.0000000000001 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 140 1241.0000000000002 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 440 1241.0000000000002 0 0 0.18 0.18 {}
T {R series, half a leg} 590.0 1461.0000000000002 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 740 1241.0000000000002 0 0 0.18 0.18 {}
T {R series, half a leg} 890.0 1461.0000000000002 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 1040 1241.0000000000002 0 0 0.18 0.18 {}
T {R series, half a leg} 1190.0 1461.0000000000002 0 0 0.18 0.18 {}
T {2R leg, high for a 30 uA DAC} 1340 1241.0000000000002 0 0 0.18 0.18 {}
T {R series, half a leg} 1490.0 1461.0000000000002 0 0 0.18 0.18 {}
