v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage.sch    degenerated CTLE stage with switched RC codes} -700 -1100 0 0 0.4 0.4 {}
C {ipin.sym} -680 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -680 -970 0 0 {name=p2 lab=inn}
C {opin.sym} -680 -940 0 0 {name=p3 lab=outp}
C {opin.sym} -680 -910 0 0 {name=p4 lab=outn}
C {ipin.sym} -680 -880 0 0 {name=p5 lab=rs2}
C {ipin.sym} -680 -850 0 0 {name=p6 lab=rs1}
C {ipin.sym} -680 -820 0 0 {name=p7 lab=rs0}
C {ipin.sym} -680 -790 0 0 {name=p8 lab=cs2}
C {ipin.sym} -680 -760 0 0 {name=p9 lab=cs1}
C {ipin.sym} -680 -730 0 0 {name=p10 lab=cs0}
C {ipin.sym} -680 -700 0 0 {name=p11 lab=ibias}
C {iopin.sym} -680 -670 0 0 {name=p12 lab=vdd}
C {iopin.sym} -680 -640 0 0 {name=p13 lab=vss}
C {res.sym} 0 -900 0 0 {name=R1 value="\{395*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -930 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -870 2 0 {name=l2 sig_type=std_logic lab=outp}
T {395 ohm: 0.34 V drop at the second stage's current} 40 -910 0 0 0.22 0.22 {}
C {res.sym} 700 -900 0 0 {name=R2 value="\{395*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 700 -930 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -870 2 0 {name=l4 sig_type=std_logic lab=outn}
T {395 ohm: as R1} 740 -910 0 0 0.22 0.22 {}
C {res.sym} 350 -800 0 0 {name=R10 value="\{680*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 350 -830 2 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 350 -770 2 0 {name=l6 sig_type=std_logic lab=outn}
T {680 ohm: across the outputs, sets the gain with no effect on the CM} 390 -810 0 0 0.22 0.22 {}
C {nfet.sym} -20 -700 0 0 {name=N1 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 0 -730 2 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -670 2 0 {name=l8 sig_type=std_logic lab=sp}
C {lab_pin.sym} -40 -700 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -700 2 0 {name=l10 sig_type=std_logic lab=vss}
T {nfin 160: low Vgs lifts the sources for the tails} 40 -710 0 0 0.22 0.22 {}
C {nfet.sym} 680 -700 0 0 {name=N2 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 700 -730 2 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 -670 2 0 {name=l12 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 -700 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 -700 2 0 {name=l14 sig_type=std_logic lab=vss}
T {nfin 160: as N1} 740 -710 0 0 0.22 0.22 {}
C {nfet.sym} -20 -500 0 0 {name=N3 model=nmos_lvt l=20n nfin=330}
C {lab_pin.sym} 0 -530 2 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 -470 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -500 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -500 2 0 {name=l18 sig_type=std_logic lab=vss}
T {nfin 330: 110 times the diode, Vdsat under 0.1 V} 40 -510 0 0 0.22 0.22 {}
C {nfet.sym} 680 -500 0 0 {name=N4 model=nmos_lvt l=20n nfin=330}
C {lab_pin.sym} 700 -530 2 0 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 -470 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -500 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 -500 2 0 {name=l22 sig_type=std_logic lab=vss}
T {nfin 330: as N3} 740 -510 0 0 0.22 0.22 {}
C {nfet.sym} -20 -300 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 0 -330 2 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -270 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -300 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -300 2 0 {name=l26 sig_type=std_logic lab=vss}
T {nfin 3: mirror diode for the bias current} 40 -310 0 0 0.22 0.22 {}
C {pfet.sym} 1380 -900 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -930 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -870 2 0 {name=l28 sig_type=std_logic lab=rsb2}
C {lab_pin.sym} 1360 -900 0 0 {name=l29 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1400 -900 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {nfin 1: rs2 inverter} 1440 -910 0 0 0.22 0.22 {}
C {nfet.sym} 1380 -700 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -730 2 0 {name=l31 sig_type=std_logic lab=rsb2}
C {lab_pin.sym} 1400 -670 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -700 0 0 {name=l33 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1400 -700 2 0 {name=l34 sig_type=std_logic lab=vss}
T {nfin 1: rs2 inverter} 1440 -710 0 0 0.22 0.22 {}
C {pfet.sym} 1780 -900 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 -930 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -870 2 0 {name=l36 sig_type=std_logic lab=rsb1}
C {lab_pin.sym} 1760 -900 0 0 {name=l37 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1800 -900 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {nfin 1: rs1 inverter} 1840 -910 0 0 0.22 0.22 {}
C {nfet.sym} 1780 -700 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 -730 2 0 {name=l39 sig_type=std_logic lab=rsb1}
C {lab_pin.sym} 1800 -670 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -700 0 0 {name=l41 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1800 -700 2 0 {name=l42 sig_type=std_logic lab=vss}
T {nfin 1: rs1 inverter} 1840 -710 0 0 0.22 0.22 {}
C {pfet.sym} 2180 -900 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 -930 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -870 2 0 {name=l44 sig_type=std_logic lab=rsb0}
C {lab_pin.sym} 2160 -900 0 0 {name=l45 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 2200 -900 2 0 {name=l46 sig_type=std_logic lab=vdd}
T {nfin 1: rs0 inverter} 2240 -910 0 0 0.22 0.22 {}
C {nfet.sym} 2180 -700 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2200 -730 2 0 {name=l47 sig_type=std_logic lab=rsb0}
C {lab_pin.sym} 2200 -670 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -700 0 0 {name=l49 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 2200 -700 2 0 {name=l50 sig_type=std_logic lab=vss}
T {nfin 1: rs0 inverter} 2240 -710 0 0 0.22 0.22 {}
C {res.sym} 1400 -450 0 0 {name=R3 value="\{640*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1400 -480 2 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1400 -420 2 0 {name=l52 sig_type=std_logic lab=sn}
T {640 ohm: degeneration at rs 7} 1440 -460 0 0 0.22 0.22 {}
C {res.sym} 1400 -250 0 0 {name=R4 value="\{900*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1400 -280 2 0 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1400 -220 2 0 {name=l54 sig_type=std_logic lab=dp0}
T {900 ohm: bit 0 branch, bypassed when rs0 is 0} 1440 -260 0 0 0.22 0.22 {}
C {nfet.sym} 1380 -70 0 0 {name=N12 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1400 -100 2 0 {name=l55 sig_type=std_logic lab=dp0}
C {lab_pin.sym} 1400 -40 2 0 {name=l56 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1360 -70 0 0 {name=l57 sig_type=std_logic lab=rsb0}
C {lab_pin.sym} 1400 -70 2 0 {name=l58 sig_type=std_logic lab=vss}
T {nfin 32: switch, about 200 ohm on} 1440 -80 0 0 0.22 0.22 {}
C {res.sym} 1400 110 0 0 {name=R5 value="\{900*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1400 80 2 0 {name=l59 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 1400 140 2 0 {name=l60 sig_type=std_logic lab=sn}
T {900 ohm: as R4} 1440 100 0 0 0.22 0.22 {}
C {res.sym} 1900 -250 0 0 {name=R6 value="\{450*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1900 -280 2 0 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1900 -220 2 0 {name=l62 sig_type=std_logic lab=dp1}
T {450 ohm: bit 1 branch, bypassed when rs1 is 0} 1940 -260 0 0 0.22 0.22 {}
C {nfet.sym} 1880 -70 0 0 {name=N13 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1900 -100 2 0 {name=l63 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1900 -40 2 0 {name=l64 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1860 -70 0 0 {name=l65 sig_type=std_logic lab=rsb1}
C {lab_pin.sym} 1900 -70 2 0 {name=l66 sig_type=std_logic lab=vss}
T {nfin 64: switch, about 100 ohm on} 1940 -80 0 0 0.22 0.22 {}
C {res.sym} 1900 110 0 0 {name=R7 value="\{450*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1900 80 2 0 {name=l67 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 1900 140 2 0 {name=l68 sig_type=std_logic lab=sn}
T {450 ohm: as R6} 1940 100 0 0 0.22 0.22 {}
C {res.sym} 2400 -250 0 0 {name=R8 value="\{225*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2400 -280 2 0 {name=l69 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2400 -220 2 0 {name=l70 sig_type=std_logic lab=dp2}
T {225 ohm: bit 2 branch, bypassed when rs2 is 0} 2440 -260 0 0 0.22 0.22 {}
C {nfet.sym} 2380 -70 0 0 {name=N14 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 2400 -100 2 0 {name=l71 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 2400 -40 2 0 {name=l72 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 2360 -70 0 0 {name=l73 sig_type=std_logic lab=rsb2}
C {lab_pin.sym} 2400 -70 2 0 {name=l74 sig_type=std_logic lab=vss}
T {nfin 128: switch, about 50 ohm on} 2440 -80 0 0 0.22 0.22 {}
C {res.sym} 2400 110 0 0 {name=R9 value="\{225*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2400 80 2 0 {name=l75 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 2400 140 2 0 {name=l76 sig_type=std_logic lab=sn}
T {225 ohm: as R8} 2440 100 0 0 0.22 0.22 {}
C {capa.sym} 0 -100 0 0 {name=C1 m=1 value="\{25f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -130 2 0 {name=l77 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 -70 2 0 {name=l78 sig_type=std_logic lab=sn}
T {25 fF: fixed zero that offsets the load pole at code 0} 40 -110 0 0 0.22 0.22 {}
C {capa.sym} 0 150 0 0 {name=C2 m=1 value="\{50f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 120 2 0 {name=l79 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 180 2 0 {name=l80 sig_type=std_logic lab=cp0}
T {50 fF: bit 0, to ground through N15} 40 140 0 0 0.22 0.22 {}
C {nfet.sym} -20 330 0 0 {name=N15 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 0 300 2 0 {name=l81 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 0 360 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 330 0 0 {name=l83 sig_type=std_logic lab=cs0}
C {lab_pin.sym} 0 330 2 0 {name=l84 sig_type=std_logic lab=vss}
T {nfin 32: 165 ohm on, a third of 1/wC at 6 GHz} 40 320 0 0 0.22 0.22 {}
C {capa.sym} 250 150 0 0 {name=C3 m=1 value="\{50f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 120 2 0 {name=l85 sig_type=std_logic lab=sn}
C {lab_pin.sym} 250 180 2 0 {name=l86 sig_type=std_logic lab=cn0}
T {50 fF: as C2} 290 140 0 0 0.22 0.22 {}
C {nfet.sym} 230 330 0 0 {name=N16 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 250 300 2 0 {name=l87 sig_type=std_logic lab=cn0}
C {lab_pin.sym} 250 360 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 330 0 0 {name=l89 sig_type=std_logic lab=cs0}
C {lab_pin.sym} 250 330 2 0 {name=l90 sig_type=std_logic lab=vss}
T {nfin 32: as N15} 290 320 0 0 0.22 0.22 {}
C {capa.sym} 500 150 0 0 {name=C4 m=1 value="\{110f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 120 2 0 {name=l91 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 180 2 0 {name=l92 sig_type=std_logic lab=cp1}
T {110 fF: bit 1, to ground through N17} 540 140 0 0 0.22 0.22 {}
C {nfet.sym} 480 330 0 0 {name=N17 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 500 300 2 0 {name=l93 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 500 360 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 330 0 0 {name=l95 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 500 330 2 0 {name=l96 sig_type=std_logic lab=vss}
T {nfin 256: 20 ohm on, a twelfth of 1/wC at 6 GHz} 540 320 0 0 0.22 0.22 {}
C {capa.sym} 750 150 0 0 {name=C5 m=1 value="\{110f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 750 120 2 0 {name=l97 sig_type=std_logic lab=sn}
C {lab_pin.sym} 750 180 2 0 {name=l98 sig_type=std_logic lab=cn1}
T {110 fF: as C4} 790 140 0 0 0.22 0.22 {}
C {nfet.sym} 730 330 0 0 {name=N18 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 750 300 2 0 {name=l99 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 750 360 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 330 0 0 {name=l101 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 750 330 2 0 {name=l102 sig_type=std_logic lab=vss}
T {nfin 256: as N17} 790 320 0 0 0.22 0.22 {}
C {capa.sym} 1000 150 0 0 {name=C6 m=1 value="\{220f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 120 2 0 {name=l103 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 180 2 0 {name=l104 sig_type=std_logic lab=cp2}
T {220 fF: bit 2, to ground through N19} 1040 140 0 0 0.22 0.22 {}
C {nfet.sym} 980 330 0 0 {name=N19 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 1000 300 2 0 {name=l105 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 1000 360 2 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 330 0 0 {name=l107 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1000 330 2 0 {name=l108 sig_type=std_logic lab=vss}
T {nfin 512: 10 ohm on, a twelfth of 1/wC at 6 GHz} 1040 320 0 0 0.22 0.22 {}
C {capa.sym} 1250 150 0 0 {name=C7 m=1 value="\{220f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 120 2 0 {name=l109 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1250 180 2 0 {name=l110 sig_type=std_logic lab=cn2}
T {220 fF: as C6} 1290 140 0 0 0.22 0.22 {}
C {nfet.sym} 1230 330 0 0 {name=N20 model=nmos_lvt l=20n nfin=512}
C {lab_pin.sym} 1250 300 2 0 {name=l111 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 1250 360 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 330 0 0 {name=l113 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1250 330 2 0 {name=l114 sig_type=std_logic lab=vss}
T {nfin 512: as N19} 1290 320 0 0 0.22 0.22 {}
T {Bits 1 and 2 have oversized switches, so code 63 keeps 12 dB of peaking at the slow process with rscale 0.8} 0 420 0 0 0.22 0.22 {}
T {and cscale 0.9, where Ron is highest and Rs Cs lowest. Lower Ron adds gain near 6 GHz, while more capacitance} 0 450 0 0 0.22 0.22 {}
T {would also raise the long channel's main cursor and so its data level against the threshold DAC. Bit 0 alone} 0 480 0 0 0.22 0.22 {}
T {sets the short channel's lowest codes and keeps its smaller switch.} 0 510 0 0 0.22 0.22 {}
T {Junction capacitance comes from the areas that the device symbols write (asej and adej 1.1 fF a fin,} 1400 450 0 0 0.22 0.22 {}
T {psej and pdej 88 nm plus 27 nm a fin), which BSIM-CMG turns into bias-dependent source and drain} 1400 480 0 0 0.22 0.22 {}
T {junction capacitance. A 160-fin pair device shows about 2.1 fF at its drain (cjdt) in the operating point.} 1400 510 0 0 0.22 0.22 {}
C {capa.sym} 0 600 0 0 {name=CW1 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 2 0 {name=l115 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 630 2 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 120 600 0 0 {name=CW2 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 570 2 0 {name=l117 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 630 2 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 240 600 0 0 {name=CW3 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 570 2 0 {name=l119 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 630 2 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 360 600 0 0 {name=CW4 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 570 2 0 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 630 2 0 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 480 600 0 0 {name=CW5 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 570 2 0 {name=l123 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 480 630 2 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 600 600 0 0 {name=CW6 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 570 2 0 {name=l125 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 600 630 2 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 720 600 0 0 {name=CW7 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 570 2 0 {name=l127 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 720 630 2 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 840 600 0 0 {name=CW8 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 570 2 0 {name=l129 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 840 630 2 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 0 760 0 0 {name=CW9 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 730 2 0 {name=l131 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 0 790 2 0 {name=l132 sig_type=std_logic lab=vss}
C {capa.sym} 120 760 0 0 {name=CW10 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 730 2 0 {name=l133 sig_type=std_logic lab=cs0}
C {lab_pin.sym} 120 790 2 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 240 760 0 0 {name=CW11 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 730 2 0 {name=l135 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 790 2 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 360 760 0 0 {name=CW12 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 730 2 0 {name=l137 sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 790 2 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 480 760 0 0 {name=CW13 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 730 2 0 {name=l139 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 790 2 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 600 760 0 0 {name=CW14 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 730 2 0 {name=l141 sig_type=std_logic lab=rsb2}
C {lab_pin.sym} 600 790 2 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 720 760 0 0 {name=CW15 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 730 2 0 {name=l143 sig_type=std_logic lab=rsb1}
C {lab_pin.sym} 720 790 2 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 840 760 0 0 {name=CW16 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 730 2 0 {name=l145 sig_type=std_logic lab=rsb0}
C {lab_pin.sym} 840 790 2 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 0 920 0 0 {name=CW17 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 890 2 0 {name=l147 sig_type=std_logic lab=dp0}
C {lab_pin.sym} 0 950 2 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 120 920 0 0 {name=CW18 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 890 2 0 {name=l149 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 120 950 2 0 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 240 920 0 0 {name=CW19 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 890 2 0 {name=l151 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 240 950 2 0 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 360 920 0 0 {name=CW20 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 890 2 0 {name=l153 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 360 950 2 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 480 920 0 0 {name=CW21 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 890 2 0 {name=l155 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 480 950 2 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 600 920 0 0 {name=CW22 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 890 2 0 {name=l157 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 600 950 2 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 720 920 0 0 {name=CW23 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 890 2 0 {name=l159 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 720 950 2 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 840 920 0 0 {name=CW24 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 890 2 0 {name=l161 sig_type=std_logic lab=cn0}
C {lab_pin.sym} 840 950 2 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 0 1080 0 0 {name=CW25 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1050 2 0 {name=l163 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 0 1110 2 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 120 1080 0 0 {name=CW26 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 1050 2 0 {name=l165 sig_type=std_logic lab=cn1}
C {lab_pin.sym} 120 1110 2 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 240 1080 0 0 {name=CW27 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 1050 2 0 {name=l167 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 240 1110 2 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 360 1080 0 0 {name=CW28 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1050 2 0 {name=l169 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 360 1110 2 0 {name=l170 sig_type=std_logic lab=vss}
