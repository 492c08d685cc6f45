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
C {nfet.sym} -20 -20 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 0 -50 2 0 {name=l43 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 10 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -20 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -20 2 0 {name=l46 sig_type=std_logic lab=vss}
T {nfin 4: 10 uA at Vgs 0.30 V, the CM reference} 40 -30 0 0 0.25 0.25 {}
C {res.sym} 1200 -820 0 0 {name=R5 value="\{40k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -850 2 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 -790 2 0 {name=l48 sig_type=std_logic lab=sense}
T {40k: senses the output CM, 1% of the load} 1240 -830 0 0 0.25 0.25 {}
C {res.sym} 1200 -700 0 0 {name=R6 value="\{40k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -730 2 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 -670 2 0 {name=l50 sig_type=std_logic lab=sense}
T {40k: as R5} 1240 -710 0 0 0.25 0.25 {}
C {res.sym} 1200 -580 0 0 {name=R7 value="\{24.9k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1200 -610 2 0 {name=l51 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1200 -550 2 0 {name=l52 sig_type=std_logic lab=vss}
T {24.9k: ratio 0.554 centres the output CM on 0.515 V over corners} 1240 -590 0 0 0.25 0.25 {}
C {pfet.sym} 1180 -440 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1200 -470 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -410 2 0 {name=l54 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1160 -440 0 0 {name=l55 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1200 -440 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {nfin 4: mirror load at 10 uA} 1240 -450 0 0 0.25 0.25 {}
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
T {nfin 4: matches N1, 10 uA at balance} 1240 -310 0 0 0.25 0.25 {}
C {nfet.sym} 1700 -300 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1720 -330 2 0 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1720 -270 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -300 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1720 -300 2 0 {name=l68 sig_type=std_logic lab=vss}
T {nfin 4: as N8, compares with the bias diode} 1760 -310 0 0 0.25 0.25 {}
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
