v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xcc_amp.sch    gain stage with level-shifted cross-coupled cascodes} -400 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -380 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -870 0 0 {name=p2 lab=inn}
C {opin.sym} -380 -840 0 0 {name=p3 lab=outp}
C {opin.sym} -380 -810 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 -780 0 0 {name=p5 lab=ibias}
C {iopin.sym} -380 -750 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -720 0 0 {name=p7 lab=vss}
C {res.sym} 0 -820 0 0 {name=R1 value="\{300*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -850 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -790 2 0 {name=l2 sig_type=std_logic lab=tapn}
T {300 ohm: tap at 0.68 of the load, gates sit 60 mV above the output} 40 -830 0 0 0.25 0.25 {}
C {res.sym} 0 -700 0 0 {name=R2 value="\{140*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -730 2 0 {name=l3 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 0 -670 2 0 {name=l4 sig_type=std_logic lab=outn}
T {140 ohm: rest of the 440 ohm load, 0.19 V drop at 0.43 mA} 40 -710 0 0 0.25 0.25 {}
C {res.sym} 560 -820 0 0 {name=R3 value="\{300*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 560 -850 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -790 2 0 {name=l6 sig_type=std_logic lab=tapp}
T {300 ohm: as R1} 600 -830 0 0 0.25 0.25 {}
C {res.sym} 560 -700 0 0 {name=R4 value="\{140*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 560 -730 2 0 {name=l7 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 560 -670 2 0 {name=l8 sig_type=std_logic lab=outp}
T {140 ohm: as R2} 600 -710 0 0 0.25 0.25 {}
C {nfet.sym} -20 -560 0 0 {name=N6 model=nmos_lvt l=20n nfin=200}
C {lab_pin.sym} 0 -590 2 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -530 2 0 {name=l10 sig_type=std_logic lab=xn}
C {lab_pin.sym} -40 -560 0 0 {name=l11 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 0 -560 2 0 {name=l12 sig_type=std_logic lab=vss}
T {nfin 200: Vgs near 0.29 V puts xn near 0.28 V, Vds1 about 200 mV} 40 -570 0 0 0.25 0.25 {}
C {nfet.sym} 540 -560 0 0 {name=N7 model=nmos_lvt l=20n nfin=200}
C {lab_pin.sym} 560 -590 2 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 -530 2 0 {name=l14 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 -560 0 0 {name=l15 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 560 -560 2 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 200: as N6} 600 -570 0 0 0.25 0.25 {}
C {nfet.sym} -20 -420 0 0 {name=N4 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 0 -450 2 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 -390 2 0 {name=l18 sig_type=std_logic lab=tailn}
C {lab_pin.sym} -40 -420 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -420 2 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin 400: offset 1.4 mV sigma, Vgs 0.27 V leaves the tails 70 mV} 40 -430 0 0 0.25 0.25 {}
C {nfet.sym} 540 -420 0 0 {name=N5 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 560 -450 2 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 560 -390 2 0 {name=l22 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 520 -420 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 -420 2 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin 400: as N4} 600 -430 0 0 0.25 0.25 {}
C {res.sym} 260 -330 0 0 {name=R8 value="\{300*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 260 -360 2 0 {name=l25 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 260 -300 2 0 {name=l26 sig_type=std_logic lab=tailp}
T {300 ohm: degeneration sets the gain near 1.8 and the linear range} 300 -340 0 0 0.25 0.25 {}
C {nfet.sym} -20 -250 0 0 {name=N2 model=nmos_lvt l=20n nfin=70}
C {lab_pin.sym} 0 -280 2 0 {name=l27 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 0 -220 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -250 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -250 2 0 {name=l30 sig_type=std_logic lab=vss}
T {nfin 70: about 0.14 mA from ibias, starts the stage} 40 -260 0 0 0.25 0.25 {}
C {nfet.sym} 540 -250 0 0 {name=N12 model=nmos_lvt l=20n nfin=70}
C {lab_pin.sym} 560 -280 2 0 {name=l31 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 560 -220 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -250 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 -250 2 0 {name=l34 sig_type=std_logic lab=vss}
T {nfin 70: as N2} 600 -260 0 0 0.25 0.25 {}
C {nfet.sym} -20 -140 0 0 {name=N3 model=nmos_lvt l=20n nfin=250}
C {lab_pin.sym} 0 -170 2 0 {name=l35 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 0 -110 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -140 0 0 {name=l37 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 -140 2 0 {name=l38 sig_type=std_logic lab=vss}
T {nfin 250: servo part, wide so it keeps gain at 70 mV Vds} 40 -150 0 0 0.25 0.25 {}
C {nfet.sym} 540 -140 0 0 {name=N13 model=nmos_lvt l=20n nfin=250}
C {lab_pin.sym} 560 -170 2 0 {name=l39 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 560 -110 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -140 0 0 {name=l41 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 560 -140 2 0 {name=l42 sig_type=std_logic lab=vss}
T {nfin 250: as N3} 600 -150 0 0 0.25 0.25 {}
C {res.sym} 1200 -820 0 0 {name=R5 value="\{40k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -850 2 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 -790 2 0 {name=l48 sig_type=std_logic lab=sense}
T {40k: senses the output CM, 1% of the load} 1240 -830 0 0 0.25 0.25 {}
C {res.sym} 1200 -700 0 0 {name=R6 value="\{40k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -730 2 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 -670 2 0 {name=l50 sig_type=std_logic lab=sense}
T {40k: as R5} 1240 -710 0 0 0.25 0.25 {}
C {res.sym} 1200 -580 0 0 {name=R7 value="\{15k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -610 2 0 {name=l51 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1200 -550 2 0 {name=l52 sig_type=std_logic lab=vss}
T {15k: N14 feeds 12 to 19 uA into the sense node against N25, so the trim can move either way} 1240 -590 0 0 0.25 0.25 {}
C {pfet.sym} 1180 -440 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 -470 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -410 2 0 {name=l54 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1160 -440 0 0 {name=l55 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1200 -440 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {nfin 4: mirror load at 10 uA, fast loop} 1240 -450 0 0 0.25 0.25 {}
C {pfet.sym} 1700 -440 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1720 -470 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -410 2 0 {name=l58 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1680 -440 0 0 {name=l59 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1720 -440 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {nfin 4: as N10} 1760 -450 0 0 0.25 0.25 {}
C {nfet.sym} 1180 -300 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 -330 2 0 {name=l61 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1200 -270 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -300 0 0 {name=l63 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1200 -300 2 0 {name=l64 sig_type=std_logic lab=vss}
T {nfin 4: sense input of the fast loop, 10 uA at balance} 1240 -310 0 0 0.25 0.25 {}
C {nfet.sym} 1700 -300 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1720 -330 2 0 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1720 -270 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -300 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1720 -300 2 0 {name=l68 sig_type=std_logic lab=vss}
T {nfin 4: as N8, mirrors the bias diode} 1760 -310 0 0 0.25 0.25 {}
T {Junction capacitance comes from the areas that the device symbols write (asej and adej 1.1 fF a fin,} -300 260 0 0 0.25 0.25 {}
T {psej and pdej 88 nm plus 27 nm a fin), which BSIM-CMG turns into bias-dependent junction capacitance.} -300 290 0 0 0.25 0.25 {}
C {capa.sym} -300 160 0 0 {name=C1 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 130 2 0 {name=l69 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 190 2 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} -190 160 0 0 {name=C2 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -190 130 2 0 {name=l71 sig_type=std_logic lab=inn}
C {lab_pin.sym} -190 190 2 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} -80 160 0 0 {name=C3 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -80 130 2 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} -80 190 2 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 30 160 0 0 {name=C4 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 30 130 2 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 30 190 2 0 {name=l76 sig_type=std_logic lab=vss}
C {capa.sym} 140 160 0 0 {name=C5 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 140 130 2 0 {name=l77 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 140 190 2 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 250 160 0 0 {name=C6 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 130 2 0 {name=l79 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 250 190 2 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 360 160 0 0 {name=C7 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 130 2 0 {name=l81 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 360 190 2 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 470 160 0 0 {name=C8 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 470 130 2 0 {name=l83 sig_type=std_logic lab=xn}
C {lab_pin.sym} 470 190 2 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} 580 160 0 0 {name=C9 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 130 2 0 {name=l85 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 190 2 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} 690 160 0 0 {name=C10 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 690 130 2 0 {name=l87 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 690 190 2 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 800 160 0 0 {name=C11 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 130 2 0 {name=l89 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 800 190 2 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 910 160 0 0 {name=C12 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 910 130 2 0 {name=l91 sig_type=std_logic lab=sense}
C {lab_pin.sym} 910 190 2 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 1020 160 0 0 {name=C13 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1020 130 2 0 {name=l93 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1020 190 2 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 1130 160 0 0 {name=C14 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1130 130 2 0 {name=l95 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1130 190 2 0 {name=l96 sig_type=std_logic lab=vss}
C {res.sym} 2200 -820 0 0 {name=R11 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2200 -850 2 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2200 -790 2 0 {name=l98 sig_type=std_logic lab=senses}
T {200k: output CM into senses, 0.2% of the load, low so that a 100 Mohm shunt moves senses by only 0.1%} 2240 -830 0 0 0.25 0.25 {}
C {res.sym} 2200 -700 0 0 {name=R12 value="\{200k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2200 -730 2 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2200 -670 2 0 {name=l100 sig_type=std_logic lab=senses}
T {200k: as R11} 2240 -710 0 0 0.25 0.25 {}
C {pfet.sym} 2180 -300 0 0 {name=N14 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 2200 -330 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -270 2 0 {name=l104 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2160 -300 0 0 {name=l105 sig_type=std_logic lab=trim}
C {lab_pin.sym} 2200 -300 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {nfin 96: trim current into the sense node, wide so trim stays above the comparator's tail} 2240 -310 0 0 0.25 0.25 {}
T {N1a to N1p: bias diode for the tails, the fast loop and the slow loop's tail N19} 2940 -1090 0 0 0.25 0.25 {}
C {nfet.sym} 3000 -980 0 0 {name=N1a model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -1010 2 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -950 2 0 {name=l116 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 2980 -980 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -980 2 0 {name=l118 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -880 0 0 {name=N1b model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -910 2 0 {name=l119 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 3020 -850 2 0 {name=l120 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 2980 -880 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -880 2 0 {name=l122 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -780 0 0 {name=N1c model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -810 2 0 {name=l123 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 3020 -750 2 0 {name=l124 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 2980 -780 0 0 {name=l125 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -780 2 0 {name=l126 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -680 0 0 {name=N1d model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -710 2 0 {name=l127 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 3020 -650 2 0 {name=l128 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 2980 -680 0 0 {name=l129 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -680 2 0 {name=l130 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -580 0 0 {name=N1e model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -610 2 0 {name=l131 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 3020 -550 2 0 {name=l132 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 2980 -580 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -580 2 0 {name=l134 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -480 0 0 {name=N1f model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -510 2 0 {name=l135 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 3020 -450 2 0 {name=l136 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 2980 -480 0 0 {name=l137 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -480 2 0 {name=l138 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -380 0 0 {name=N1g model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -410 2 0 {name=l139 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 3020 -350 2 0 {name=l140 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 2980 -380 0 0 {name=l141 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -380 2 0 {name=l142 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -280 0 0 {name=N1h model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -310 2 0 {name=l143 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 3020 -250 2 0 {name=l144 sig_type=std_logic lab=n1_8}
C {lab_pin.sym} 2980 -280 0 0 {name=l145 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -280 2 0 {name=l146 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -180 0 0 {name=N1i model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -210 2 0 {name=l147 sig_type=std_logic lab=n1_8}
C {lab_pin.sym} 3020 -150 2 0 {name=l148 sig_type=std_logic lab=n1_9}
C {lab_pin.sym} 2980 -180 0 0 {name=l149 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -180 2 0 {name=l150 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 -80 0 0 {name=N1j model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -110 2 0 {name=l151 sig_type=std_logic lab=n1_9}
C {lab_pin.sym} 3020 -50 2 0 {name=l152 sig_type=std_logic lab=n1_10}
C {lab_pin.sym} 2980 -80 0 0 {name=l153 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 -80 2 0 {name=l154 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 20 0 0 {name=N1k model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 -10 2 0 {name=l155 sig_type=std_logic lab=n1_10}
C {lab_pin.sym} 3020 50 2 0 {name=l156 sig_type=std_logic lab=n1_11}
C {lab_pin.sym} 2980 20 0 0 {name=l157 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 20 2 0 {name=l158 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 120 0 0 {name=N1l model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 90 2 0 {name=l159 sig_type=std_logic lab=n1_11}
C {lab_pin.sym} 3020 150 2 0 {name=l160 sig_type=std_logic lab=n1_12}
C {lab_pin.sym} 2980 120 0 0 {name=l161 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 120 2 0 {name=l162 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 220 0 0 {name=N1m model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 190 2 0 {name=l163 sig_type=std_logic lab=n1_12}
C {lab_pin.sym} 3020 250 2 0 {name=l164 sig_type=std_logic lab=n1_13}
C {lab_pin.sym} 2980 220 0 0 {name=l165 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 220 2 0 {name=l166 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 320 0 0 {name=N1n model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 290 2 0 {name=l167 sig_type=std_logic lab=n1_13}
C {lab_pin.sym} 3020 350 2 0 {name=l168 sig_type=std_logic lab=n1_14}
C {lab_pin.sym} 2980 320 0 0 {name=l169 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 320 2 0 {name=l170 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 420 0 0 {name=N1o model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 390 2 0 {name=l171 sig_type=std_logic lab=n1_14}
C {lab_pin.sym} 3020 450 2 0 {name=l172 sig_type=std_logic lab=n1_15}
C {lab_pin.sym} 2980 420 0 0 {name=l173 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 420 2 0 {name=l174 sig_type=std_logic lab=vss}
C {nfet.sym} 3000 520 0 0 {name=N1p model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 3020 490 2 0 {name=l175 sig_type=std_logic lab=n1_15}
C {lab_pin.sym} 3020 550 2 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 520 0 0 {name=l177 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 520 2 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} -300 400 0 0 {name=C16 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 370 2 0 {name=l109 sig_type=std_logic lab=senses}
C {lab_pin.sym} -300 430 2 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} -80 400 0 0 {name=C18 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -80 370 2 0 {name=l113 sig_type=std_logic lab=trim}
C {lab_pin.sym} -80 430 2 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 30 400 0 0 {name=C19 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 30 370 2 0 {name=l179 sig_type=std_logic lab=n1_1}
C {lab_pin.sym} 30 430 2 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 140 400 0 0 {name=C20 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 140 370 2 0 {name=l181 sig_type=std_logic lab=n1_2}
C {lab_pin.sym} 140 430 2 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 250 400 0 0 {name=C21 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 370 2 0 {name=l183 sig_type=std_logic lab=n1_3}
C {lab_pin.sym} 250 430 2 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 360 400 0 0 {name=C22 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 370 2 0 {name=l185 sig_type=std_logic lab=n1_4}
C {lab_pin.sym} 360 430 2 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 470 400 0 0 {name=C23 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 470 370 2 0 {name=l187 sig_type=std_logic lab=n1_5}
C {lab_pin.sym} 470 430 2 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 580 400 0 0 {name=C24 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 370 2 0 {name=l189 sig_type=std_logic lab=n1_6}
C {lab_pin.sym} 580 430 2 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 690 400 0 0 {name=C25 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 690 370 2 0 {name=l191 sig_type=std_logic lab=n1_7}
C {lab_pin.sym} 690 430 2 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 800 400 0 0 {name=C26 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 2 0 {name=l193 sig_type=std_logic lab=n1_8}
C {lab_pin.sym} 800 430 2 0 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 910 400 0 0 {name=C27 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 910 370 2 0 {name=l195 sig_type=std_logic lab=n1_9}
C {lab_pin.sym} 910 430 2 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 1020 400 0 0 {name=C28 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1020 370 2 0 {name=l197 sig_type=std_logic lab=n1_10}
C {lab_pin.sym} 1020 430 2 0 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 1130 400 0 0 {name=C29 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1130 370 2 0 {name=l199 sig_type=std_logic lab=n1_11}
C {lab_pin.sym} 1130 430 2 0 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 1240 400 0 0 {name=C30 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 370 2 0 {name=l201 sig_type=std_logic lab=n1_12}
C {lab_pin.sym} 1240 430 2 0 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 1350 400 0 0 {name=C31 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 370 2 0 {name=l203 sig_type=std_logic lab=n1_13}
C {lab_pin.sym} 1350 430 2 0 {name=l204 sig_type=std_logic lab=vss}
C {capa.sym} 1460 400 0 0 {name=C32 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 370 2 0 {name=l205 sig_type=std_logic lab=n1_14}
C {lab_pin.sym} 1460 430 2 0 {name=l206 sig_type=std_logic lab=vss}
C {capa.sym} 1570 400 0 0 {name=C33 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1570 370 2 0 {name=l207 sig_type=std_logic lab=n1_15}
C {lab_pin.sym} 1570 430 2 0 {name=l208 sig_type=std_logic lab=vss}
C {nfet.sym} 2480 -560 0 0 {name=N25 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2500 -590 2 0 {name=l209 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2500 -530 2 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 -560 0 0 {name=l211 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2500 -560 2 0 {name=l212 sig_type=std_logic lab=vss}
T {nfin 3: 7.5 uA out of the sense node, so N14 keeps 60 mV of range at sense with the fast loop's offset} 2540 -570 0 0 0.25 0.25 {}
C {res.sym} 2200 -1060 0 0 {name=R14 value="\{225k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2200 -1090 2 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -1030 2 0 {name=l214 sig_type=std_logic lab=cref}
T {225k: with R15 sets cref to 0.775 vdd, 515 mV at 0.665 V} 2240 -1070 0 0 0.25 0.25 {}
C {res.sym} 2200 -940 0 0 {name=R15 value="\{775k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2200 -970 2 0 {name=l215 sig_type=std_logic lab=cref}
C {lab_pin.sym} 2200 -910 2 0 {name=l216 sig_type=std_logic lab=vss}
T {775k: as R14, 0.7 uA from vdd} 2240 -950 0 0 0.25 0.25 {}
T {N18a to N18d: cref input of the slow loop, 4 in series of 48 fins, 1.4 mV sigma, in series for gain} 3240 -1090 0 0 0.25 0.25 {}
C {nfet.sym} 3300 -980 0 0 {name=N18a model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 3320 -1010 2 0 {name=l217 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3320 -950 2 0 {name=l218 sig_type=std_logic lab=n18_1}
C {lab_pin.sym} 3280 -980 0 0 {name=l219 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3320 -980 2 0 {name=l220 sig_type=std_logic lab=vss}
C {nfet.sym} 3300 -880 0 0 {name=N18b model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 3320 -910 2 0 {name=l221 sig_type=std_logic lab=n18_1}
C {lab_pin.sym} 3320 -850 2 0 {name=l222 sig_type=std_logic lab=n18_2}
C {lab_pin.sym} 3280 -880 0 0 {name=l223 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3320 -880 2 0 {name=l224 sig_type=std_logic lab=vss}
C {nfet.sym} 3300 -780 0 0 {name=N18c model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 3320 -810 2 0 {name=l225 sig_type=std_logic lab=n18_2}
C {lab_pin.sym} 3320 -750 2 0 {name=l226 sig_type=std_logic lab=n18_3}
C {lab_pin.sym} 3280 -780 0 0 {name=l227 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3320 -780 2 0 {name=l228 sig_type=std_logic lab=vss}
C {nfet.sym} 3300 -680 0 0 {name=N18d model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 3320 -710 2 0 {name=l229 sig_type=std_logic lab=n18_3}
C {lab_pin.sym} 3320 -650 2 0 {name=l230 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 3280 -680 0 0 {name=l231 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3320 -680 2 0 {name=l232 sig_type=std_logic lab=vss}
T {N16a to N16d: pmos mirror of the slow loop, diode side, 4 in series of 32 fins, 1.8 mV sigma} 3540 -1090 0 0 0.25 0.25 {}
C {pfet.sym} 3600 -980 0 0 {name=N16a model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3620 -1010 2 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -950 2 0 {name=l234 sig_type=std_logic lab=n16_1}
C {lab_pin.sym} 3580 -980 0 0 {name=l235 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3620 -980 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {pfet.sym} 3600 -880 0 0 {name=N16b model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3620 -910 2 0 {name=l237 sig_type=std_logic lab=n16_1}
C {lab_pin.sym} 3620 -850 2 0 {name=l238 sig_type=std_logic lab=n16_2}
C {lab_pin.sym} 3580 -880 0 0 {name=l239 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3620 -880 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {pfet.sym} 3600 -780 0 0 {name=N16c model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3620 -810 2 0 {name=l241 sig_type=std_logic lab=n16_2}
C {lab_pin.sym} 3620 -750 2 0 {name=l242 sig_type=std_logic lab=n16_3}
C {lab_pin.sym} 3580 -780 0 0 {name=l243 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3620 -780 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {pfet.sym} 3600 -680 0 0 {name=N16d model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3620 -710 2 0 {name=l245 sig_type=std_logic lab=n16_3}
C {lab_pin.sym} 3620 -650 2 0 {name=l246 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3580 -680 0 0 {name=l247 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3620 -680 2 0 {name=l248 sig_type=std_logic lab=vdd}
T {N17a to N17d: pmos mirror of the slow loop, output side} 3840 -1090 0 0 0.25 0.25 {}
C {pfet.sym} 3900 -980 0 0 {name=N17a model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3920 -1010 2 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 -950 2 0 {name=l250 sig_type=std_logic lab=n17_1}
C {lab_pin.sym} 3880 -980 0 0 {name=l251 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3920 -980 2 0 {name=l252 sig_type=std_logic lab=vdd}
C {pfet.sym} 3900 -880 0 0 {name=N17b model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3920 -910 2 0 {name=l253 sig_type=std_logic lab=n17_1}
C {lab_pin.sym} 3920 -850 2 0 {name=l254 sig_type=std_logic lab=n17_2}
C {lab_pin.sym} 3880 -880 0 0 {name=l255 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3920 -880 2 0 {name=l256 sig_type=std_logic lab=vdd}
C {pfet.sym} 3900 -780 0 0 {name=N17c model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3920 -810 2 0 {name=l257 sig_type=std_logic lab=n17_2}
C {lab_pin.sym} 3920 -750 2 0 {name=l258 sig_type=std_logic lab=n17_3}
C {lab_pin.sym} 3880 -780 0 0 {name=l259 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3920 -780 2 0 {name=l260 sig_type=std_logic lab=vdd}
C {pfet.sym} 3900 -680 0 0 {name=N17d model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3920 -710 2 0 {name=l261 sig_type=std_logic lab=n17_3}
C {lab_pin.sym} 3920 -650 2 0 {name=l262 sig_type=std_logic lab=trim}
C {lab_pin.sym} 3880 -680 0 0 {name=l263 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 3920 -680 2 0 {name=l264 sig_type=std_logic lab=vdd}
T {N15a to N15d: output CM input of the slow loop, as N18} 4140 -1090 0 0 0.25 0.25 {}
C {nfet.sym} 4200 -980 0 0 {name=N15a model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4220 -1010 2 0 {name=l265 sig_type=std_logic lab=trim}
C {lab_pin.sym} 4220 -950 2 0 {name=l266 sig_type=std_logic lab=n15_1}
C {lab_pin.sym} 4180 -980 0 0 {name=l267 sig_type=std_logic lab=senses}
C {lab_pin.sym} 4220 -980 2 0 {name=l268 sig_type=std_logic lab=vss}
C {nfet.sym} 4200 -880 0 0 {name=N15b model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4220 -910 2 0 {name=l269 sig_type=std_logic lab=n15_1}
C {lab_pin.sym} 4220 -850 2 0 {name=l270 sig_type=std_logic lab=n15_2}
C {lab_pin.sym} 4180 -880 0 0 {name=l271 sig_type=std_logic lab=senses}
C {lab_pin.sym} 4220 -880 2 0 {name=l272 sig_type=std_logic lab=vss}
C {nfet.sym} 4200 -780 0 0 {name=N15c model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4220 -810 2 0 {name=l273 sig_type=std_logic lab=n15_2}
C {lab_pin.sym} 4220 -750 2 0 {name=l274 sig_type=std_logic lab=n15_3}
C {lab_pin.sym} 4180 -780 0 0 {name=l275 sig_type=std_logic lab=senses}
C {lab_pin.sym} 4220 -780 2 0 {name=l276 sig_type=std_logic lab=vss}
C {nfet.sym} 4200 -680 0 0 {name=N15d model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 4220 -710 2 0 {name=l277 sig_type=std_logic lab=n15_3}
C {lab_pin.sym} 4220 -650 2 0 {name=l278 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 4180 -680 0 0 {name=l279 sig_type=std_logic lab=senses}
C {lab_pin.sym} 4220 -680 2 0 {name=l280 sig_type=std_logic lab=vss}
T {N19a to N19d: comparator tail, 4 in series of 1 fin on N1's gate, 0.65 uA; its spread moves only the loop's speed} 4440 -1090 0 0 0.25 0.25 {}
C {nfet.sym} 4500 -980 0 0 {name=N19a model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 -1010 2 0 {name=l281 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 4520 -950 2 0 {name=l282 sig_type=std_logic lab=n19_1}
C {lab_pin.sym} 4480 -980 0 0 {name=l283 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4520 -980 2 0 {name=l284 sig_type=std_logic lab=vss}
C {nfet.sym} 4500 -880 0 0 {name=N19b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 -910 2 0 {name=l285 sig_type=std_logic lab=n19_1}
C {lab_pin.sym} 4520 -850 2 0 {name=l286 sig_type=std_logic lab=n19_2}
C {lab_pin.sym} 4480 -880 0 0 {name=l287 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4520 -880 2 0 {name=l288 sig_type=std_logic lab=vss}
C {nfet.sym} 4500 -780 0 0 {name=N19c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 -810 2 0 {name=l289 sig_type=std_logic lab=n19_2}
C {lab_pin.sym} 4520 -750 2 0 {name=l290 sig_type=std_logic lab=n19_3}
C {lab_pin.sym} 4480 -780 0 0 {name=l291 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4520 -780 2 0 {name=l292 sig_type=std_logic lab=vss}
C {nfet.sym} 4500 -680 0 0 {name=N19d model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 -710 2 0 {name=l293 sig_type=std_logic lab=n19_3}
C {lab_pin.sym} 4520 -650 2 0 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 -680 0 0 {name=l295 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4520 -680 2 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 2500 -300 0 0 {name=C15 m=1 value="\{2.7p*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 -330 2 0 {name=l297 sig_type=std_logic lab=trim}
C {lab_pin.sym} 2500 -270 2 0 {name=l298 sig_type=std_logic lab=vss}
T {2.7 pF: integrator of the slow loop, 2.97 pF at cscale 1.1} 2540 -310 0 0 0.25 0.25 {}
C {capa.sym} 2000 1800 0 0 {name=C34 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1770 2 0 {name=l299 sig_type=std_logic lab=cref}
C {lab_pin.sym} 2000 1830 2 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 2110 1800 0 0 {name=C35 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2110 1770 2 0 {name=l301 sig_type=std_logic lab=cmds}
C {lab_pin.sym} 2110 1830 2 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 2220 1800 0 0 {name=C36 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2220 1770 2 0 {name=l303 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 2220 1830 2 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 2330 1800 0 0 {name=C37 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2330 1770 2 0 {name=l305 sig_type=std_logic lab=n18_1}
C {lab_pin.sym} 2330 1830 2 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 2440 1800 0 0 {name=C38 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2440 1770 2 0 {name=l307 sig_type=std_logic lab=n18_2}
C {lab_pin.sym} 2440 1830 2 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 2550 1800 0 0 {name=C39 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2550 1770 2 0 {name=l309 sig_type=std_logic lab=n18_3}
C {lab_pin.sym} 2550 1830 2 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 2660 1800 0 0 {name=C40 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2660 1770 2 0 {name=l311 sig_type=std_logic lab=n16_1}
C {lab_pin.sym} 2660 1830 2 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 2770 1800 0 0 {name=C41 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2770 1770 2 0 {name=l313 sig_type=std_logic lab=n16_2}
C {lab_pin.sym} 2770 1830 2 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 2880 1800 0 0 {name=C42 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2880 1770 2 0 {name=l315 sig_type=std_logic lab=n16_3}
C {lab_pin.sym} 2880 1830 2 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 2990 1800 0 0 {name=C43 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2990 1770 2 0 {name=l317 sig_type=std_logic lab=n17_1}
C {lab_pin.sym} 2990 1830 2 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 3100 1800 0 0 {name=C44 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 1770 2 0 {name=l319 sig_type=std_logic lab=n17_2}
C {lab_pin.sym} 3100 1830 2 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 3210 1800 0 0 {name=C45 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3210 1770 2 0 {name=l321 sig_type=std_logic lab=n17_3}
C {lab_pin.sym} 3210 1830 2 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 3320 1800 0 0 {name=C46 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3320 1770 2 0 {name=l323 sig_type=std_logic lab=n15_1}
C {lab_pin.sym} 3320 1830 2 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 3430 1800 0 0 {name=C47 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3430 1770 2 0 {name=l325 sig_type=std_logic lab=n15_2}
C {lab_pin.sym} 3430 1830 2 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 3540 1800 0 0 {name=C48 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3540 1770 2 0 {name=l327 sig_type=std_logic lab=n15_3}
C {lab_pin.sym} 3540 1830 2 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 3650 1800 0 0 {name=C49 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3650 1770 2 0 {name=l329 sig_type=std_logic lab=n19_1}
C {lab_pin.sym} 3650 1830 2 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1920 0 0 {name=C50 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1890 2 0 {name=l331 sig_type=std_logic lab=n19_2}
C {lab_pin.sym} 2000 1950 2 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 2110 1920 0 0 {name=C51 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2110 1890 2 0 {name=l333 sig_type=std_logic lab=n19_3}
C {lab_pin.sym} 2110 1950 2 0 {name=l334 sig_type=std_logic lab=vss}
T {The fast loop (N8 to N11) holds the output CM at GHz rates against the Vgs of N9, and the slow loop trims it through N14.} 3000 2300 0 0 0.25 0.25 {}
T {The slow loop holds senses, the mean of the outputs, at cref = 0.775 vdd (R14, R15), 515 mV at 0.665 V. Only a resistor ratio} 3000 2330 0 0 0.25 0.25 {}
T {sets the level, so rscale drops out, and the level follows vdd as the summers' own CM loop does (5/7 vdd).} 3000 2360 0 0 0.25 0.25 {}
T {The comparator's offset reaches the output at unity weight: N15 to N18 hold 320 fins a side for about 3 mV of sigma.} 3000 2390 0 0 0.25 0.25 {}
T {N19 gives the comparator 0.65 uA, so 2.7 pF on trim slews at 0.24 V/us and the loop settles in about 2 us from a discharged trim.} 3000 2420 0 0 0.25 0.25 {}
T {N14 is wide so that trim sits near vdd - 0.2 V, above the comparator's tail at about 0.4 V.} 3000 2450 0 0 0.25 0.25 {}
