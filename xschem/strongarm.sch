v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch    StrongARM slicer with trim, threshold and SR latch} -1400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -1400 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -1400 -480 0 0 {name=p3 lab=clk}
C {ipin.sym} -1400 -440 0 0 {name=p4 lab=trimp}
C {ipin.sym} -1400 -400 0 0 {name=p5 lab=trimn}
C {ipin.sym} -1400 -360 0 0 {name=p6 lab=thrp}
C {ipin.sym} -1400 -320 0 0 {name=p7 lab=thrn}
C {opin.sym} -1400 -240 0 0 {name=p8 lab=q}
C {opin.sym} -1400 -200 0 0 {name=p9 lab=qb}
C {iopin.sym} -1400 -140 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1400 -100 0 0 {name=p11 lab=vss}
C {pfet.sym} -720 -560 0 0 {name=N1 model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} -700 -590 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -530 0 1 {name=l13 sig_type=std_logic lab=setb}
C {lab_pin.sym} -740 -560 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} -700 -560 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {nfin 9: restores setb under the SR latch's gate load; at 3, 1.25 mV of hysteresis} -660 -570 0 0 0.16 0.16 {}
C {pfet.sym} -320 -560 0 0 {name=N2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} -300 -590 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -530 0 1 {name=l17 sig_type=std_logic lab=setb}
C {lab_pin.sym} -340 -560 0 0 {name=l18 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -300 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {nfin 6: pull-up half of the regenerative pair} -260 -570 0 0 0.16 0.16 {}
C {pfet.sym} 280 -560 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 300 -590 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -530 0 1 {name=l21 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 260 -560 0 0 {name=l22 sig_type=std_logic lab=setb}
C {lab_pin.sym} 300 -560 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {nfin 6: matches N2} 340 -570 0 0 0.16 0.16 {}
C {pfet.sym} 680 -560 0 0 {name=N4 model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 700 -590 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -530 0 1 {name=l25 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 660 -560 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 -560 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {nfin 9: matches N1} 740 -570 0 0 0.16 0.16 {}
C {nfet.sym} -320 -420 0 0 {name=N5 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} -300 -450 0 1 {name=l28 sig_type=std_logic lab=setb}
C {lab_pin.sym} -300 -390 0 1 {name=l29 sig_type=std_logic lab=sidep}
C {lab_pin.sym} -340 -420 0 0 {name=l30 sig_type=std_logic lab=resetb}
C {lab_pin.sym} -300 -420 0 1 {name=l31 sig_type=std_logic lab=vss}
T {nfin 10: regenerates against the latch input load} -260 -430 0 0 0.16 0.16 {}
C {nfet.sym} 280 -420 0 0 {name=N6 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 300 -450 0 1 {name=l32 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 300 -390 0 1 {name=l33 sig_type=std_logic lab=siden}
C {lab_pin.sym} 260 -420 0 0 {name=l34 sig_type=std_logic lab=setb}
C {lab_pin.sym} 300 -420 0 1 {name=l35 sig_type=std_logic lab=vss}
T {nfin 10: matches N5} 340 -430 0 0 0.16 0.16 {}
C {pfet.sym} -720 -320 0 0 {name=N7 model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} -700 -350 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -290 0 1 {name=l37 sig_type=std_logic lab=sidep}
C {lab_pin.sym} -740 -320 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} -700 -320 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {nfin 9: clears sidep within the low phase} -660 -330 0 0 0.16 0.16 {}
C {pfet.sym} 680 -320 0 0 {name=N8 model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 700 -350 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -290 0 1 {name=l41 sig_type=std_logic lab=siden}
C {lab_pin.sym} 660 -320 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 -320 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {nfin 9: matches N7} 740 -330 0 0 0.16 0.16 {}
C {nfet.sym} -320 -200 0 0 {name=N9 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} -300 -230 0 1 {name=l44 sig_type=std_logic lab=sidep}
C {lab_pin.sym} -300 -170 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} -340 -200 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {nfin 10: 20 mV decided in 17 ps at ss} -260 -210 0 0 0.16 0.16 {}
C {nfet.sym} 280 -200 0 0 {name=N10 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 300 -230 0 1 {name=l48 sig_type=std_logic lab=siden}
C {lab_pin.sym} 300 -170 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 -200 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -200 0 1 {name=l51 sig_type=std_logic lab=vss}
T {nfin 10: matches N9} 340 -210 0 0 0.16 0.16 {}
C {nfet.sym} -320 -80 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -300 -110 0 1 {name=l52 sig_type=std_logic lab=sidep}
C {lab_pin.sym} -300 -50 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} -340 -80 0 0 {name=l54 sig_type=std_logic lab=trimp}
C {lab_pin.sym} -300 -80 0 1 {name=l55 sig_type=std_logic lab=vss}
T {nfin 4: gates at the input CM, so 150 mV of trim reads as 60 mV} -260 -90 0 0 0.16 0.16 {}
C {nfet.sym} 280 -80 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 300 -110 0 1 {name=l56 sig_type=std_logic lab=siden}
C {lab_pin.sym} 300 -50 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 -80 0 0 {name=l58 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 300 -80 0 1 {name=l59 sig_type=std_logic lab=vss}
T {nfin 4: matches N11} 340 -90 0 0 0.16 0.16 {}
C {nfet.sym} -320 40 0 0 {name=N13 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} -300 10 0 1 {name=l60 sig_type=std_logic lab=sidep}
C {lab_pin.sym} -300 70 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} -340 40 0 0 {name=l62 sig_type=std_logic lab=thrp}
C {lab_pin.sym} -300 40 0 1 {name=l63 sig_type=std_logic lab=vss}
T {nfin 18: 1.8 times N9 at its gate CM, so the 150 mV span reads as 267 mV at tt, 249 at ss, 285 at ff} -260 30 0 0 0.16 0.16 {}
C {nfet.sym} 280 40 0 0 {name=N14 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 300 10 0 1 {name=l64 sig_type=std_logic lab=siden}
C {lab_pin.sym} 300 70 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 40 0 0 {name=l66 sig_type=std_logic lab=thrn}
C {lab_pin.sym} 300 40 0 1 {name=l67 sig_type=std_logic lab=vss}
T {nfin 18: matches N13} 340 30 0 0 0.16 0.16 {}
C {nfet.sym} -20 180 0 0 {name=N15 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 0 150 0 1 {name=l68 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 210 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 180 0 0 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 180 0 1 {name=l71 sig_type=std_logic lab=vss}
T {nfin 28: keeps the tail node low with all three pairs on} 40 170 0 0 0.16 0.16 {}
C {pfet.sym} 1400 -560 0 0 {name=N16 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 -590 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -530 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 -560 0 0 {name=l74 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1420 -560 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {nfin 12: lifts q into 3 fF and an inverter} 1460 -570 0 0 0.16 0.16 {}
C {pfet.sym} 1800 -560 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -590 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -530 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 -560 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -560 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {nfin 1: keeper only, so it barely fights N28} 1860 -570 0 0 0.16 0.16 {}
C {nfet.sym} 1600 -440 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -470 0 1 {name=l80 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 -410 0 1 {name=l81 sig_type=std_logic lab=setstack}
C {lab_pin.sym} 1580 -440 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -440 0 1 {name=l83 sig_type=std_logic lab=vss}
T {nfin 2: keeper, holds q low through precharge} 1660 -450 0 0 0.16 0.16 {}
C {nfet.sym} 1600 -340 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -370 0 1 {name=l84 sig_type=std_logic lab=setstack}
C {lab_pin.sym} 1620 -310 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -340 0 0 {name=l86 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1620 -340 0 1 {name=l87 sig_type=std_logic lab=vss}
T {nfin 2: matches N18} 1660 -350 0 0 0.16 0.16 {}
C {pfet.sym} 1400 -160 0 0 {name=N20 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1420 -190 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -130 0 1 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 -160 0 0 {name=l90 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1420 -160 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {nfin 12: matches N16} 1460 -170 0 0 0.16 0.16 {}
C {pfet.sym} 1800 -160 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -190 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -130 0 1 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -160 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -160 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {nfin 1: matches N17} 1860 -170 0 0 0.16 0.16 {}
C {nfet.sym} 1600 -40 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -70 0 1 {name=l96 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -10 0 1 {name=l97 sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 1580 -40 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 -40 0 1 {name=l99 sig_type=std_logic lab=vss}
T {nfin 2: matches N18} 1660 -50 0 0 0.16 0.16 {}
C {nfet.sym} 1600 60 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 30 0 1 {name=l100 sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 1620 90 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l102 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1620 60 0 1 {name=l103 sig_type=std_logic lab=vss}
T {nfin 2: matches N19} 1660 50 0 0 0.16 0.16 {}
C {pfet.sym} 2600 -560 0 0 {name=N24 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2620 -590 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -530 0 1 {name=l105 sig_type=std_logic lab=set}
C {lab_pin.sym} 2580 -560 0 0 {name=l106 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2620 -560 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {nfin 4: inverts setb, light load on the SA} 2660 -570 0 0 0.16 0.16 {}
C {nfet.sym} 2600 -460 0 0 {name=N25 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2620 -490 0 1 {name=l108 sig_type=std_logic lab=set}
C {lab_pin.sym} 2620 -430 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -460 0 0 {name=l110 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2620 -460 0 1 {name=l111 sig_type=std_logic lab=vss}
T {nfin 4: matches N24} 2660 -470 0 0 0.16 0.16 {}
C {pfet.sym} 2600 -300 0 0 {name=N26 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2620 -330 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -270 0 1 {name=l113 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2580 -300 0 0 {name=l114 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 2620 -300 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {nfin 4: matches N24} 2660 -310 0 0 0.16 0.16 {}
C {nfet.sym} 2600 -200 0 0 {name=N27 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2620 -230 0 1 {name=l116 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2620 -170 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -200 0 0 {name=l118 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 2620 -200 0 1 {name=l119 sig_type=std_logic lab=vss}
T {nfin 4: matches N25} 2660 -210 0 0 0.16 0.16 {}
C {nfet.sym} 2600 -40 0 0 {name=N28 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2620 -70 0 1 {name=l120 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 -10 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -40 0 0 {name=l122 sig_type=std_logic lab=set}
C {lab_pin.sym} 2620 -40 0 1 {name=l123 sig_type=std_logic lab=vss}
T {nfin 12: drops qb while N16 lifts q} 2660 -50 0 0 0.16 0.16 {}
C {nfet.sym} 2600 60 0 0 {name=N29 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2620 30 0 1 {name=l124 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 90 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 60 0 0 {name=l126 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2620 60 0 1 {name=l127 sig_type=std_logic lab=vss}
T {nfin 12: matches N28} 2660 50 0 0 0.16 0.16 {}
T {the trim DAC is a resistor string, so each static gate gets a local} 3200 -560 0 0 0.2 0.2 {}
T {capacitor to hold it against kickback from the clocked tail} 3200 -535 0 0 0.2 0.2 {}
C {capa.sym} 3200 -420 0 0 {name=C30 m=1 value=\{20f*cscale\}}
C {lab_pin.sym} 3200 -450 0 0 {name=l128 sig_type=std_logic lab=trimp}
C {lab_pin.sym} 3200 -390 0 0 {name=l129 sig_type=std_logic lab=vss}
T {20 fF} 3220 -420 0 0 0.16 0.16 {}
C {capa.sym} 3440 -420 0 0 {name=C31 m=1 value=\{20f*cscale\}}
C {lab_pin.sym} 3440 -450 0 0 {name=l130 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 3440 -390 0 0 {name=l131 sig_type=std_logic lab=vss}
T {20 fF} 3460 -420 0 0 0.16 0.16 {}
C {capa.sym} 3680 -420 0 0 {name=C32 m=1 value=\{20f*cscale\}}
C {lab_pin.sym} 3680 -450 0 0 {name=l132 sig_type=std_logic lab=thrp}
C {lab_pin.sym} 3680 -390 0 0 {name=l133 sig_type=std_logic lab=vss}
T {20 fF} 3700 -420 0 0 0.16 0.16 {}
C {capa.sym} 3920 -420 0 0 {name=C33 m=1 value=\{20f*cscale\}}
C {lab_pin.sym} 3920 -450 0 0 {name=l134 sig_type=std_logic lab=thrn}
C {lab_pin.sym} 3920 -390 0 0 {name=l135 sig_type=std_logic lab=vss}
T {20 fF} 3940 -420 0 0 0.16 0.16 {}
T {wire load on every local net} -1400 300 0 0 0.25 0.25 {}
C {capa.sym} -1400 380 0 0 {name=C1 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -1400 350 0 0 {name=l136 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1400 410 0 0 {name=l137 sig_type=std_logic lab=vss}
C {capa.sym} -1200 380 0 0 {name=C2 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -1200 350 0 0 {name=l138 sig_type=std_logic lab=inn}
C {lab_pin.sym} -1200 410 0 0 {name=l139 sig_type=std_logic lab=vss}
C {capa.sym} -1000 380 0 0 {name=C3 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -1000 350 0 0 {name=l140 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1000 410 0 0 {name=l141 sig_type=std_logic lab=vss}
C {capa.sym} -800 380 0 0 {name=C4 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -800 350 0 0 {name=l142 sig_type=std_logic lab=trimp}
C {lab_pin.sym} -800 410 0 0 {name=l143 sig_type=std_logic lab=vss}
C {capa.sym} -600 380 0 0 {name=C5 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -600 350 0 0 {name=l144 sig_type=std_logic lab=trimn}
C {lab_pin.sym} -600 410 0 0 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} -400 380 0 0 {name=C6 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -400 350 0 0 {name=l146 sig_type=std_logic lab=thrp}
C {lab_pin.sym} -400 410 0 0 {name=l147 sig_type=std_logic lab=vss}
C {capa.sym} -200 380 0 0 {name=C7 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} -200 350 0 0 {name=l148 sig_type=std_logic lab=thrn}
C {lab_pin.sym} -200 410 0 0 {name=l149 sig_type=std_logic lab=vss}
C {capa.sym} 0 380 0 0 {name=C8 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 0 350 0 0 {name=l150 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 410 0 0 {name=l151 sig_type=std_logic lab=vss}
C {capa.sym} 200 380 0 0 {name=C9 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 200 350 0 0 {name=l152 sig_type=std_logic lab=qb}
C {lab_pin.sym} 200 410 0 0 {name=l153 sig_type=std_logic lab=vss}
C {capa.sym} 400 380 0 0 {name=C10 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 400 350 0 0 {name=l154 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 410 0 0 {name=l155 sig_type=std_logic lab=vss}
C {capa.sym} 600 380 0 0 {name=C11 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 600 350 0 0 {name=l156 sig_type=std_logic lab=sidep}
C {lab_pin.sym} 600 410 0 0 {name=l157 sig_type=std_logic lab=vss}
C {capa.sym} 800 380 0 0 {name=C12 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 800 350 0 0 {name=l158 sig_type=std_logic lab=siden}
C {lab_pin.sym} 800 410 0 0 {name=l159 sig_type=std_logic lab=vss}
C {capa.sym} 1000 380 0 0 {name=C13 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1000 350 0 0 {name=l160 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1000 410 0 0 {name=l161 sig_type=std_logic lab=vss}
C {capa.sym} 1200 380 0 0 {name=C14 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1200 350 0 0 {name=l162 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1200 410 0 0 {name=l163 sig_type=std_logic lab=vss}
C {capa.sym} 1400 380 0 0 {name=C15 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1400 350 0 0 {name=l164 sig_type=std_logic lab=setstack}
C {lab_pin.sym} 1400 410 0 0 {name=l165 sig_type=std_logic lab=vss}
C {capa.sym} 1600 380 0 0 {name=C16 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1600 350 0 0 {name=l166 sig_type=std_logic lab=resetstack}
C {lab_pin.sym} 1600 410 0 0 {name=l167 sig_type=std_logic lab=vss}
C {capa.sym} 1800 380 0 0 {name=C17 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 1800 350 0 0 {name=l168 sig_type=std_logic lab=set}
C {lab_pin.sym} 1800 410 0 0 {name=l169 sig_type=std_logic lab=vss}
C {capa.sym} 2000 380 0 0 {name=C18 m=1 value=\{cwire*cscale\}}
C {lab_pin.sym} 2000 350 0 0 {name=l170 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2000 410 0 0 {name=l171 sig_type=std_logic lab=vss}
