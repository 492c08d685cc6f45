v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_summer.sch    one-tap DFE summer with tap DAC} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=tapp}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=tapn}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=tap5}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=tap4}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=tap3}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=tap2}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=tap1}
C {ipin.sym} -200 -30 0 0 {name=p10 lab=tap0}
C {ipin.sym} -200 0 0 0 {name=p11 lab=zero}
C {opin.sym} -200 30 0 0 {name=p12 lab=outp}
C {opin.sym} -200 60 0 0 {name=p13 lab=outn}
C {ipin.sym} -200 90 0 0 {name=p14 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p15 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p16 lab=vss}
T {LOADS AND MAIN PAIR} 200 -432.0 0 0 0.3 0.3 {}
C {res.sym} 200 -300 0 0 {name=R1 value="\{280*rscale\}" m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -270 0 1 {name=l2 lab=outp}
T {0.2 V drop at 1.43 mA} 140 -255 0 0 0.18 0.18 {}
C {res.sym} 540 -300 0 0 {name=R2 value="\{280*rscale\}" m=1}
C {lab_pin.sym} 540 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 540 -270 0 1 {name=l4 lab=outn}
T {sets gain and h1} 480 -255 0 0 0.18 0.18 {}
C {nfet.sym} 200 -80 0 0 {name=N1 model=nmos_lvt l=20n nfin=72}
C {lab_pin.sym} 220 -110 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 220 -50 0 1 {name=l6 lab=tailm}
C {lab_pin.sym} 180 -80 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 220 -80 0 1 {name=l8 lab=vss}
T {nfin 72: 0.5 mA at gm/Id 12} 140 -35 0 0 0.18 0.18 {}
C {nfet.sym} 540 -80 0 0 {name=N2 model=nmos_lvt l=20n nfin=72}
C {lab_pin.sym} 560 -110 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 560 -50 0 1 {name=l10 lab=tailm}
C {lab_pin.sym} 520 -80 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 560 -80 0 1 {name=l12 lab=vss}
T {nfin 72: matched to input device} 480 -35 0 0 0.18 0.18 {}
C {nfet.sym} 370.0 140 0 0 {name=N3 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 390.0 110 0 1 {name=l13 lab=tailm}
C {lab_pin.sym} 390.0 170 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 350.0 140 0 0 {name=l15 lab=cmfb}
C {lab_pin.sym} 390.0 140 0 1 {name=l16 lab=vss}
T {nfin 96: CM loop sets 1 mA at 0.15 V Vds} 310.0 185 0 0 0.18 0.18 {}
T {TAP PAIR AND DUMP PAIR} 880 -432.0 0 0 0.3 0.3 {}
C {nfet.sym} 880 -80 0 0 {name=N4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 900 -110 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 900 -50 0 1 {name=l18 lab=tailt}
C {lab_pin.sym} 860 -80 0 0 {name=l19 lab=tapp}
C {lab_pin.sym} 900 -80 0 1 {name=l20 lab=vss}
T {nfin 32: tail 0.16 V at ss full scale, so the mirrors keep 0.1 V} 820 -35 0 0 0.18 0.18 {}
C {nfet.sym} 1220 -80 0 0 {name=N5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1240 -110 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1240 -50 0 1 {name=l22 lab=tailt}
C {lab_pin.sym} 1200 -80 0 0 {name=l23 lab=tapn}
C {lab_pin.sym} 1240 -80 0 1 {name=l24 lab=vss}
T {nfin 24: matched to tap device} 1160 -35 0 0 0.18 0.18 {}
C {nfet.sym} 1560 -80 0 0 {name=N6 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1580 -110 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1580 -50 0 1 {name=l26 lab=dump}
C {lab_pin.sym} 1540 -80 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 -80 0 1 {name=l28 lab=vss}
T {nfin 16: half of N4 for half the current, dump at the tap tail's level} 1500 -35 0 0 0.18 0.18 {}
C {nfet.sym} 1900 -80 0 0 {name=N7 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1920 -110 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1920 -50 0 1 {name=l30 lab=dump}
C {lab_pin.sym} 1880 -80 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1920 -80 0 1 {name=l32 lab=vss}
T {nfin 16: dump current equals tap current, main pair code-independent} 1840 -35 0 0 0.18 0.18 {}
T {TAP CURRENT DAC} 200 294.0 0 0 0.3 0.3 {}
C {nfet.sym} 200 448.0 0 0 {name=N8 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 418.0 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} 220 478.0 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 180 448.0 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 220 448.0 0 1 {name=l36 lab=vss}
T {nfin 5: 10 uA, 2 uA a fin} 140 493.0 0 0 0.18 0.18 {}
C {nfet.sym} 540 800 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 560 770 0 1 {name=l37 lab=src0}
C {lab_pin.sym} 560 830 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 560 800 0 1 {name=l40 lab=vss}
T {nfin 4: 1 LSB of 8.2 uA at tt} 480 845 0 0 0.18 0.18 {}
C {nfet.sym} 540 580 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 560 550 0 1 {name=l41 lab=tailt}
C {lab_pin.sym} 560 610 0 1 {name=l42 lab=src0}
C {lab_pin.sym} 520 580 0 0 {name=l43 lab=tap0}
C {lab_pin.sym} 560 580 0 1 {name=l44 lab=vss}
T {nfin 2: bit 0 to tap pair, small drop for mirror headroom} 480 625 0 0 0.18 0.18 {}
C {nfet.sym} 710.0 580 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 730.0 550 0 1 {name=l45 lab=dump}
C {lab_pin.sym} 730.0 610 0 1 {name=l46 lab=src0}
C {lab_pin.sym} 690.0 580 0 0 {name=l47 lab=tap0b}
C {lab_pin.sym} 730.0 580 0 1 {name=l48 lab=vss}
T {nfin 2: bit 0 to dump, matches the tap side} 650.0 625 0 0 0.18 0.18 {}
C {pfet.sym} 540 1064.0 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1034.0 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 560 1094.0 0 1 {name=l50 lab=tap0b}
C {lab_pin.sym} 520 1064.0 0 0 {name=l51 lab=tap0}
C {lab_pin.sym} 560 1064.0 0 1 {name=l52 lab=vdd}
T {nfin 1: static bit inverter} 480 1109.0 0 0 0.18 0.18 {}
C {nfet.sym} 540 1284.0 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 560 1254.0 0 1 {name=l53 lab=tap0b}
C {lab_pin.sym} 560 1314.0 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 520 1284.0 0 0 {name=l55 lab=tap0}
C {lab_pin.sym} 560 1284.0 0 1 {name=l56 lab=vss}
T {nfin 1: static bit inverter} 480 1329.0 0 0 0.18 0.18 {}
C {nfet.sym} 880 800 0 0 {name=N14 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 900 770 0 1 {name=l57 lab=src1}
C {lab_pin.sym} 900 830 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 900 800 0 1 {name=l60 lab=vss}
T {nfin 8: 2 LSB of 8.2 uA at tt} 820 845 0 0 0.18 0.18 {}
C {nfet.sym} 880 580 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 550 0 1 {name=l61 lab=tailt}
C {lab_pin.sym} 900 610 0 1 {name=l62 lab=src1}
C {lab_pin.sym} 860 580 0 0 {name=l63 lab=tap1}
C {lab_pin.sym} 900 580 0 1 {name=l64 lab=vss}
T {nfin 3: bit 1 to tap pair, small drop for mirror headroom} 820 625 0 0 0.18 0.18 {}
C {nfet.sym} 1050.0 580 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1070.0 550 0 1 {name=l65 lab=dump}
C {lab_pin.sym} 1070.0 610 0 1 {name=l66 lab=src1}
C {lab_pin.sym} 1030.0 580 0 0 {name=l67 lab=tap1b}
C {lab_pin.sym} 1070.0 580 0 1 {name=l68 lab=vss}
T {nfin 3: bit 1 to dump, matches the tap side} 990.0 625 0 0 0.18 0.18 {}
C {pfet.sym} 880 1064.0 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1034.0 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 900 1094.0 0 1 {name=l70 lab=tap1b}
C {lab_pin.sym} 860 1064.0 0 0 {name=l71 lab=tap1}
C {lab_pin.sym} 900 1064.0 0 1 {name=l72 lab=vdd}
T {nfin 1: static bit inverter} 820 1109.0 0 0 0.18 0.18 {}
C {nfet.sym} 880 1284.0 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1254.0 0 1 {name=l73 lab=tap1b}
C {lab_pin.sym} 900 1314.0 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 860 1284.0 0 0 {name=l75 lab=tap1}
C {lab_pin.sym} 900 1284.0 0 1 {name=l76 lab=vss}
T {nfin 1: static bit inverter} 820 1329.0 0 0 0.18 0.18 {}
C {nfet.sym} 1220 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1240 770 0 1 {name=l77 lab=src2}
C {lab_pin.sym} 1240 830 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1200 800 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 1240 800 0 1 {name=l80 lab=vss}
T {nfin 16: 4 LSB of 8.2 uA at tt} 1160 845 0 0 0.18 0.18 {}
C {nfet.sym} 1220 580 0 0 {name=N20 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1240 550 0 1 {name=l81 lab=tailt}
C {lab_pin.sym} 1240 610 0 1 {name=l82 lab=src2}
C {lab_pin.sym} 1200 580 0 0 {name=l83 lab=tap2}
C {lab_pin.sym} 1240 580 0 1 {name=l84 lab=vss}
T {nfin 6: bit 2 to tap pair, small drop for mirror headroom} 1160 625 0 0 0.18 0.18 {}
C {nfet.sym} 1390.0 580 0 0 {name=N21 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1410.0 550 0 1 {name=l85 lab=dump}
C {lab_pin.sym} 1410.0 610 0 1 {name=l86 lab=src2}
C {lab_pin.sym} 1370.0 580 0 0 {name=l87 lab=tap2b}
C {lab_pin.sym} 1410.0 580 0 1 {name=l88 lab=vss}
T {nfin 6: bit 2 to dump, matches the tap side} 1330.0 625 0 0 0.18 0.18 {}
C {pfet.sym} 1220 1064.0 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 1034.0 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1240 1094.0 0 1 {name=l90 lab=tap2b}
C {lab_pin.sym} 1200 1064.0 0 0 {name=l91 lab=tap2}
C {lab_pin.sym} 1240 1064.0 0 1 {name=l92 lab=vdd}
T {nfin 1: static bit inverter} 1160 1109.0 0 0 0.18 0.18 {}
C {nfet.sym} 1220 1284.0 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1240 1254.0 0 1 {name=l93 lab=tap2b}
C {lab_pin.sym} 1240 1314.0 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1200 1284.0 0 0 {name=l95 lab=tap2}
C {lab_pin.sym} 1240 1284.0 0 1 {name=l96 lab=vss}
T {nfin 1: static bit inverter} 1160 1329.0 0 0 0.18 0.18 {}
C {nfet.sym} 1560 800 0 0 {name=N24 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1580 770 0 1 {name=l97 lab=src3}
C {lab_pin.sym} 1580 830 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 1580 800 0 1 {name=l100 lab=vss}
T {nfin 32: 8 LSB of 8.2 uA at tt} 1500 845 0 0 0.18 0.18 {}
C {nfet.sym} 1560 580 0 0 {name=N25 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1580 550 0 1 {name=l101 lab=tailt}
C {lab_pin.sym} 1580 610 0 1 {name=l102 lab=src3}
C {lab_pin.sym} 1540 580 0 0 {name=l103 lab=tap3}
C {lab_pin.sym} 1580 580 0 1 {name=l104 lab=vss}
T {nfin 12: bit 3 to tap pair, small drop for mirror headroom} 1500 625 0 0 0.18 0.18 {}
C {nfet.sym} 1730.0 580 0 0 {name=N26 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1750.0 550 0 1 {name=l105 lab=dump}
C {lab_pin.sym} 1750.0 610 0 1 {name=l106 lab=src3}
C {lab_pin.sym} 1710.0 580 0 0 {name=l107 lab=tap3b}
C {lab_pin.sym} 1750.0 580 0 1 {name=l108 lab=vss}
T {nfin 12: bit 3 to dump, matches the tap side} 1670.0 625 0 0 0.18 0.18 {}
C {pfet.sym} 1560 1064.0 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1034.0 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1580 1094.0 0 1 {name=l110 lab=tap3b}
C {lab_pin.sym} 1540 1064.0 0 0 {name=l111 lab=tap3}
C {lab_pin.sym} 1580 1064.0 0 1 {name=l112 lab=vdd}
T {nfin 1: static bit inverter} 1500 1109.0 0 0 0.18 0.18 {}
C {nfet.sym} 1560 1284.0 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1254.0 0 1 {name=l113 lab=tap3b}
C {lab_pin.sym} 1580 1314.0 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1540 1284.0 0 0 {name=l115 lab=tap3}
C {lab_pin.sym} 1580 1284.0 0 1 {name=l116 lab=vss}
T {nfin 1: static bit inverter} 1500 1329.0 0 0 0.18 0.18 {}
C {nfet.sym} 1900 800 0 0 {name=N29 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1920 770 0 1 {name=l117 lab=src4}
C {lab_pin.sym} 1920 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1880 800 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 1920 800 0 1 {name=l120 lab=vss}
T {nfin 64: 16 LSB of 8.2 uA at tt} 1840 845 0 0 0.18 0.18 {}
C {nfet.sym} 1900 580 0 0 {name=N30 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1920 550 0 1 {name=l121 lab=tailt}
C {lab_pin.sym} 1920 610 0 1 {name=l122 lab=src4}
C {lab_pin.sym} 1880 580 0 0 {name=l123 lab=tap4}
C {lab_pin.sym} 1920 580 0 1 {name=l124 lab=vss}
T {nfin 24: bit 4 to tap pair, small drop for mirror headroom} 1840 625 0 0 0.18 0.18 {}
C {nfet.sym} 2070.0 580 0 0 {name=N31 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2090.0 550 0 1 {name=l125 lab=dump}
C {lab_pin.sym} 2090.0 610 0 1 {name=l126 lab=src4}
C {lab_pin.sym} 2050.0 580 0 0 {name=l127 lab=tap4b}
C {lab_pin.sym} 2090.0 580 0 1 {name=l128 lab=vss}
T {nfin 24: bit 4 to dump, matches the tap side} 2010.0 625 0 0 0.18 0.18 {}
C {pfet.sym} 1900 1064.0 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 1034.0 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1920 1094.0 0 1 {name=l130 lab=tap4b}
C {lab_pin.sym} 1880 1064.0 0 0 {name=l131 lab=tap4}
C {lab_pin.sym} 1920 1064.0 0 1 {name=l132 lab=vdd}
T {nfin 1: static bit inverter} 1840 1109.0 0 0 0.18 0.18 {}
C {nfet.sym} 1900 1284.0 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 1254.0 0 1 {name=l133 lab=tap4b}
C {lab_pin.sym} 1920 1314.0 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1880 1284.0 0 0 {name=l135 lab=tap4}
C {lab_pin.sym} 1920 1284.0 0 1 {name=l136 lab=vss}
T {nfin 1: static bit inverter} 1840 1329.0 0 0 0.18 0.18 {}
C {nfet.sym} 2240 800 0 0 {name=N34 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2260 770 0 1 {name=l137 lab=src5}
C {lab_pin.sym} 2260 830 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l139 lab=ibias}
C {lab_pin.sym} 2260 800 0 1 {name=l140 lab=vss}
T {nfin 128: 32 LSB of 8.2 uA at tt} 2180 845 0 0 0.18 0.18 {}
C {nfet.sym} 2240 580 0 0 {name=N35 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2260 550 0 1 {name=l141 lab=tailt}
C {lab_pin.sym} 2260 610 0 1 {name=l142 lab=src5}
C {lab_pin.sym} 2220 580 0 0 {name=l143 lab=tap5}
C {lab_pin.sym} 2260 580 0 1 {name=l144 lab=vss}
T {nfin 48: bit 5 to tap pair, small drop for mirror headroom} 2180 625 0 0 0.18 0.18 {}
C {nfet.sym} 2410.0 580 0 0 {name=N36 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 2430.0 550 0 1 {name=l145 lab=dump}
C {lab_pin.sym} 2430.0 610 0 1 {name=l146 lab=src5}
C {lab_pin.sym} 2390.0 580 0 0 {name=l147 lab=tap5b}
C {lab_pin.sym} 2430.0 580 0 1 {name=l148 lab=vss}
T {nfin 48: bit 5 to dump, matches the tap side} 2350.0 625 0 0 0.18 0.18 {}
C {pfet.sym} 2240 1064.0 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 1034.0 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2260 1094.0 0 1 {name=l150 lab=tap5b}
C {lab_pin.sym} 2220 1064.0 0 0 {name=l151 lab=tap5}
C {lab_pin.sym} 2260 1064.0 0 1 {name=l152 lab=vdd}
T {nfin 1: static bit inverter} 2180 1109.0 0 0 0.18 0.18 {}
C {nfet.sym} 2240 1284.0 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2260 1254.0 0 1 {name=l153 lab=tap5b}
C {lab_pin.sym} 2260 1314.0 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2220 1284.0 0 0 {name=l155 lab=tap5}
C {lab_pin.sym} 2260 1284.0 0 1 {name=l156 lab=vss}
T {nfin 1: static bit inverter} 2180 1329.0 0 0 0.18 0.18 {}
T {OUTPUT COMMON-MODE LOOP} 200 1503.9999999999998 0 0 0.3 0.3 {}
C {res.sym} 200 1680 0 0 {name=R3 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 200 1650 0 1 {name=l157 lab=outp}
C {lab_pin.sym} 200 1710 0 1 {name=l158 lab=cms}
T {CM sense, 1.4% gain loss} 140 1725 0 0 0.18 0.18 {}
C {res.sym} 370.0 1680 0 0 {name=R4 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 370.0 1650 0 1 {name=l159 lab=outn}
C {lab_pin.sym} 370.0 1710 0 1 {name=l160 lab=cms}
C {res.sym} 540 1680 0 0 {name=R5 value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 540 1650 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 540 1710 0 1 {name=l162 lab=vref}
T {CM target 5/7 of vdd} 480 1725 0 0 0.18 0.18 {}
C {res.sym} 710.0 1680 0 0 {name=R6 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 710.0 1650 0 1 {name=l163 lab=vref}
C {lab_pin.sym} 710.0 1710 0 1 {name=l164 lab=vss}
C {pfet.sym} 880 1900 0 0 {name=N39 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 900 1870 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 900 1930 0 1 {name=l166 lab=dg}
C {lab_pin.sym} 860 1900 0 0 {name=l167 lab=dg}
C {lab_pin.sym} 900 1900 0 1 {name=l168 lab=vdd}
T {nfin 4: mirror load} 820 1945 0 0 0.18 0.18 {}
C {pfet.sym} 1220 1900 0 0 {name=N40 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1240 1870 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1240 1930 0 1 {name=l170 lab=cmfb}
C {lab_pin.sym} 1200 1900 0 0 {name=l171 lab=dg}
C {lab_pin.sym} 1240 1900 0 1 {name=l172 lab=vdd}
T {nfin 4: mirror load} 1160 1945 0 0 0.18 0.18 {}
C {nfet.sym} 880 2120 0 0 {name=N41 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 900 2090 0 1 {name=l173 lab=dg}
C {lab_pin.sym} 900 2150 0 1 {name=l174 lab=tailc}
C {lab_pin.sym} 860 2120 0 0 {name=l175 lab=cms}
C {lab_pin.sym} 900 2120 0 1 {name=l176 lab=vss}
T {nfin 4: CM error pair} 820 2165 0 0 0.18 0.18 {}
C {nfet.sym} 1220 2120 0 0 {name=N42 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1240 2090 0 1 {name=l177 lab=cmfb}
C {lab_pin.sym} 1240 2150 0 1 {name=l178 lab=tailc}
C {lab_pin.sym} 1200 2120 0 0 {name=l179 lab=vref}
C {lab_pin.sym} 1240 2120 0 1 {name=l180 lab=vss}
T {nfin 4: CM error pair} 1160 2165 0 0 0.18 0.18 {}
C {nfet.sym} 1050.0 2340 0 0 {name=N43 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1070.0 2310 0 1 {name=l181 lab=tailc}
C {lab_pin.sym} 1070.0 2370 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1030.0 2340 0 0 {name=l183 lab=ibias}
C {lab_pin.sym} 1070.0 2340 0 1 {name=l184 lab=vss}
T {nfin 6: 12 uA error-amp tail} 990.0 2385 0 0 0.18 0.18 {}
T {INPUT ZEROING} 1900 1503.9999999999998 0 0 0.3 0.3 {}
T {Series switches open and the short closes, so the source impedance ahead is no part of the residual.} 1900 1558.9999999999998 0 0 0.18 0.18 {}
C {pfet.sym} 1730.0 1723.9999999999998 0 0 {name=N44 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1750.0 1693.9999999999998 0 1 {name=l185 lab=inp}
C {lab_pin.sym} 1750.0 1753.9999999999998 0 1 {name=l186 lab=gp}
C {lab_pin.sym} 1710.0 1723.9999999999998 0 0 {name=l187 lab=zero}
C {lab_pin.sym} 1750.0 1723.9999999999998 0 1 {name=l188 lab=vdd}
T {nfin 16: 0.65 kohm, pole above 50 GHz} 1670.0 1768.9999999999998 0 0 0.18 0.18 {}
C {pfet.sym} 2070.0 1723.9999999999998 0 0 {name=N45 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2090.0 1693.9999999999998 0 1 {name=l189 lab=inn}
C {lab_pin.sym} 2090.0 1753.9999999999998 0 1 {name=l190 lab=gn}
C {lab_pin.sym} 2050.0 1723.9999999999998 0 0 {name=l191 lab=zero}
C {lab_pin.sym} 2090.0 1723.9999999999998 0 1 {name=l192 lab=vdd}
T {nfin 16: matched series switch} 2010.0 1768.9999999999998 0 0 0.18 0.18 {}
C {res.sym} 2410.0 1723.9999999999998 0 0 {name=R7 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 2410.0 1693.9999999999998 0 1 {name=l193 lab=inp}
C {lab_pin.sym} 2410.0 1753.9999999999998 0 1 {name=l194 lab=gp}
T {holds gate CM while zeroed} 2350.0 1768.9999999999998 0 0 0.18 0.18 {}
C {res.sym} 2580 1723.9999999999998 0 0 {name=R8 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 2580 1693.9999999999998 0 1 {name=l195 lab=inn}
C {lab_pin.sym} 2580 1753.9999999999998 0 1 {name=l196 lab=gn}
C {pfet.sym} 1730.0 1988.0 0 0 {name=N46 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1750.0 1958.0 0 1 {name=l197 lab=gp}
C {lab_pin.sym} 1750.0 2018.0 0 1 {name=l198 lab=gn}
C {lab_pin.sym} 1710.0 1988.0 0 0 {name=l199 lab=zerob}
C {lab_pin.sym} 1750.0 1988.0 0 1 {name=l200 lab=vdd}
T {nfin 8: short, 0.6% residual against r_hold} 1670.0 2033.0 0 0 0.18 0.18 {}
C {nfet.sym} 2070.0 1988.0 0 0 {name=N47 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2090.0 1958.0 0 1 {name=l201 lab=gn}
C {lab_pin.sym} 2090.0 2018.0 0 1 {name=l202 lab=gp}
C {lab_pin.sym} 2050.0 1988.0 0 0 {name=l203 lab=zero}
C {lab_pin.sym} 2090.0 1988.0 0 1 {name=l204 lab=vss}
T {nfin 2: short, nmos half} 2010.0 2033.0 0 0 0.18 0.18 {}
C {pfet.sym} 2410.0 1988.0 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2430.0 1958.0 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2430.0 2018.0 0 1 {name=l206 lab=zerob}
C {lab_pin.sym} 2390.0 1988.0 0 0 {name=l207 lab=zero}
C {lab_pin.sym} 2430.0 1988.0 0 1 {name=l208 lab=vdd}
T {nfin 1: static inverter} 2350.0 2033.0 0 0 0.18 0.18 {}
C {nfet.sym} 2410.0 2208.0 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2430.0 2178.0 0 1 {name=l209 lab=zerob}
C {lab_pin.sym} 2430.0 2238.0 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2390.0 2208.0 0 0 {name=l211 lab=zero}
C {lab_pin.sym} 2430.0 2208.0 0 1 {name=l212 lab=vss}
T {nfin 1: static inverter} 2350.0 2253.0 0 0 0.18 0.18 {}
T {Junction capacitance comes from the BSIM-CMG card with the asej, adej, psej and pdej that the fet symbols derive from nfin.} 200 -564.0 0 0 0.2 0.2 {}
C {capa.sym} -200 2540 0 0 {name=CW1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -200 2510 0 1 {name=l213 lab=cmfb}
C {lab_pin.sym} -200 2570 0 1 {name=l214 lab=vss}
C {capa.sym} -80 2540 0 0 {name=CW2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -80 2510 0 1 {name=l215 lab=cms}
C {lab_pin.sym} -80 2570 0 1 {name=l216 lab=vss}
C {capa.sym} 40 2540 0 0 {name=CW3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 40 2510 0 1 {name=l217 lab=dg}
C {lab_pin.sym} 40 2570 0 1 {name=l218 lab=vss}
C {capa.sym} 160 2540 0 0 {name=CW4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 2510 0 1 {name=l219 lab=dump}
C {lab_pin.sym} 160 2570 0 1 {name=l220 lab=vss}
C {capa.sym} 280 2540 0 0 {name=CW5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 2510 0 1 {name=l221 lab=gn}
C {lab_pin.sym} 280 2570 0 1 {name=l222 lab=vss}
C {capa.sym} 400 2540 0 0 {name=CW6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 2510 0 1 {name=l223 lab=gp}
C {lab_pin.sym} 400 2570 0 1 {name=l224 lab=vss}
C {capa.sym} 520 2540 0 0 {name=CW7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 2510 0 1 {name=l225 lab=ibias}
C {lab_pin.sym} 520 2570 0 1 {name=l226 lab=vss}
C {capa.sym} 640 2540 0 0 {name=CW8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 2510 0 1 {name=l227 lab=inn}
C {lab_pin.sym} 640 2570 0 1 {name=l228 lab=vss}
C {capa.sym} 760 2540 0 0 {name=CW9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 2510 0 1 {name=l229 lab=inp}
C {lab_pin.sym} 760 2570 0 1 {name=l230 lab=vss}
C {capa.sym} 880 2540 0 0 {name=CW10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 2510 0 1 {name=l231 lab=outn}
C {lab_pin.sym} 880 2570 0 1 {name=l232 lab=vss}
C {capa.sym} 1000 2540 0 0 {name=CW11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 2510 0 1 {name=l233 lab=outp}
C {lab_pin.sym} 1000 2570 0 1 {name=l234 lab=vss}
C {capa.sym} 1120 2540 0 0 {name=CW12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 2510 0 1 {name=l235 lab=src0}
C {lab_pin.sym} 1120 2570 0 1 {name=l236 lab=vss}
C {capa.sym} 1240 2540 0 0 {name=CW13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 2510 0 1 {name=l237 lab=src1}
C {lab_pin.sym} 1240 2570 0 1 {name=l238 lab=vss}
C {capa.sym} 1360 2540 0 0 {name=CW14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 2510 0 1 {name=l239 lab=src2}
C {lab_pin.sym} 1360 2570 0 1 {name=l240 lab=vss}
C {capa.sym} 1480 2540 0 0 {name=CW15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1480 2510 0 1 {name=l241 lab=src3}
C {lab_pin.sym} 1480 2570 0 1 {name=l242 lab=vss}
C {capa.sym} 1600 2540 0 0 {name=CW16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1600 2510 0 1 {name=l243 lab=src4}
C {lab_pin.sym} 1600 2570 0 1 {name=l244 lab=vss}
C {capa.sym} -200 2700 0 0 {name=CW17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -200 2670 0 1 {name=l245 lab=src5}
C {lab_pin.sym} -200 2730 0 1 {name=l246 lab=vss}
C {capa.sym} -80 2700 0 0 {name=CW18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -80 2670 0 1 {name=l247 lab=tailc}
C {lab_pin.sym} -80 2730 0 1 {name=l248 lab=vss}
C {capa.sym} 40 2700 0 0 {name=CW19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 40 2670 0 1 {name=l249 lab=tailm}
C {lab_pin.sym} 40 2730 0 1 {name=l250 lab=vss}
C {capa.sym} 160 2700 0 0 {name=CW20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 2670 0 1 {name=l251 lab=tailt}
C {lab_pin.sym} 160 2730 0 1 {name=l252 lab=vss}
C {capa.sym} 280 2700 0 0 {name=CW21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 2670 0 1 {name=l253 lab=tap0}
C {lab_pin.sym} 280 2730 0 1 {name=l254 lab=vss}
C {capa.sym} 400 2700 0 0 {name=CW22 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 2670 0 1 {name=l255 lab=tap0b}
C {lab_pin.sym} 400 2730 0 1 {name=l256 lab=vss}
C {capa.sym} 520 2700 0 0 {name=CW23 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 2670 0 1 {name=l257 lab=tap1}
C {lab_pin.sym} 520 2730 0 1 {name=l258 lab=vss}
C {capa.sym} 640 2700 0 0 {name=CW24 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 2670 0 1 {name=l259 lab=tap1b}
C {lab_pin.sym} 640 2730 0 1 {name=l260 lab=vss}
C {capa.sym} 760 2700 0 0 {name=CW25 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 2670 0 1 {name=l261 lab=tap2}
C {lab_pin.sym} 760 2730 0 1 {name=l262 lab=vss}
C {capa.sym} 880 2700 0 0 {name=CW26 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 2670 0 1 {name=l263 lab=tap2b}
C {lab_pin.sym} 880 2730 0 1 {name=l264 lab=vss}
C {capa.sym} 1000 2700 0 0 {name=CW27 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 2670 0 1 {name=l265 lab=tap3}
C {lab_pin.sym} 1000 2730 0 1 {name=l266 lab=vss}
C {capa.sym} 1120 2700 0 0 {name=CW28 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 2670 0 1 {name=l267 lab=tap3b}
C {lab_pin.sym} 1120 2730 0 1 {name=l268 lab=vss}
C {capa.sym} 1240 2700 0 0 {name=CW29 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 2670 0 1 {name=l269 lab=tap4}
C {lab_pin.sym} 1240 2730 0 1 {name=l270 lab=vss}
C {capa.sym} 1360 2700 0 0 {name=CW30 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 2670 0 1 {name=l271 lab=tap4b}
C {lab_pin.sym} 1360 2730 0 1 {name=l272 lab=vss}
C {capa.sym} 1480 2700 0 0 {name=CW31 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1480 2670 0 1 {name=l273 lab=tap5}
C {lab_pin.sym} 1480 2730 0 1 {name=l274 lab=vss}
C {capa.sym} 1600 2700 0 0 {name=CW32 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1600 2670 0 1 {name=l275 lab=tap5b}
C {lab_pin.sym} 1600 2730 0 1 {name=l276 lab=vss}
C {capa.sym} -200 2860 0 0 {name=CW33 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -200 2830 0 1 {name=l277 lab=tapn}
C {lab_pin.sym} -200 2890 0 1 {name=l278 lab=vss}
C {capa.sym} -80 2860 0 0 {name=CW34 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -80 2830 0 1 {name=l279 lab=tapp}
C {lab_pin.sym} -80 2890 0 1 {name=l280 lab=vss}
C {capa.sym} 40 2860 0 0 {name=CW35 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 40 2830 0 1 {name=l281 lab=vref}
C {lab_pin.sym} 40 2890 0 1 {name=l282 lab=vss}
C {capa.sym} 160 2860 0 0 {name=CW36 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 2830 0 1 {name=l283 lab=zero}
C {lab_pin.sym} 160 2890 0 1 {name=l284 lab=vss}
C {capa.sym} 280 2860 0 0 {name=CW37 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 2830 0 1 {name=l285 lab=zerob}
C {lab_pin.sym} 280 2890 0 1 {name=l286 lab=vss}
T {wire load, one per local net} -200 2460 0 0 0.3 0.3 {}
T {TAP PAIR DUMMY} 2300 -432.0 0 0 0.3 0.3 {}
C {nfet.sym} 2360 -80 0 0 {name=N50 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2380 -110 0 1 {name=l287 lab=outn}
C {lab_pin.sym} 2380 -50 0 1 {name=l288 lab=tailx}
C {lab_pin.sym} 2340 -80 0 0 {name=l289 lab=tapp}
C {lab_pin.sym} 2380 -80 0 1 {name=l290 lab=vss}
T {nfin 32: hangs a tail like tailt on the other output} 2300 -35 0 0 0.18 0.18 {}
C {nfet.sym} 2700 -80 0 0 {name=N51 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2720 -110 0 1 {name=l291 lab=outp}
C {lab_pin.sym} 2720 -50 0 1 {name=l292 lab=tailx}
C {lab_pin.sym} 2680 -80 0 0 {name=l293 lab=tapn}
C {lab_pin.sym} 2720 -80 0 1 {name=l294 lab=vss}
T {nfin 32: matches N50} 2640 -35 0 0 0.18 0.18 {}
C {nfet.sym} 3040 -80 0 0 {name=N52 model=nmos_lvt l=20n nfin=95}
C {lab_pin.sym} 3060 -110 0 1 {name=l295 lab=tailx}
C {lab_pin.sym} 3060 -50 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 3020 -80 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 3060 -80 0 1 {name=l298 lab=vss}
T {nfin 95: off, the drains of the six tap switches} 2980 -35 0 0 0.18 0.18 {}
T {At tap code 0 the tap pair carries no current, and its on side still ties tailt to one output. The} 2300 -520 0 0 0.2 0.2 {}
T {crossed dummy pair ties an equal tail to the other, so the other phase's decision moves no balance.} 2300 -495 0 0 0.2 0.2 {}
C {capa.sym} 400 2860 0 0 {name=CW38 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 2830 0 1 {name=l299 lab=tailx}
C {lab_pin.sym} 400 2890 0 1 {name=l300 lab=vss}
