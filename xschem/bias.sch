v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    reference mirrors for the lane's analog blocks} -700 -1100 0 0 0.4 0.4 {}
C {ipin.sym} -680 -1000 0 0 {name=p1 lab=iref}
C {opin.sym} -680 -970 0 0 {name=p2 lab=ib_ctle1}
C {opin.sym} -680 -940 0 0 {name=p3 lab=ib_ctle2}
C {opin.sym} -680 -910 0 0 {name=p4 lab=ib_xcc}
C {opin.sym} -680 -880 0 0 {name=p5 lab=ib_sume}
C {opin.sym} -680 -850 0 0 {name=p6 lab=ib_sumo}
C {iopin.sym} -680 -820 0 0 {name=p7 lab=vdd}
C {iopin.sym} -680 -790 0 0 {name=p8 lab=vss}
C {nfet.sym} -20 -300 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 0 -330 2 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -270 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -300 2 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 4: 20 uA reference diode} 40 -310 0 0 0.22 0.22 {}
C {nfet.sym} 480 -300 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 500 -330 2 0 {name=l5 sig_type=std_logic lab=pref}
C {lab_pin.sym} 500 -270 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -300 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 -300 2 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 4: 20 uA into the pmos diode} 540 -310 0 0 0.22 0.22 {}
C {pfet.sym} 480 -700 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 500 -730 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -670 2 0 {name=l10 sig_type=std_logic lab=pref}
C {lab_pin.sym} 460 -700 0 0 {name=l11 sig_type=std_logic lab=pref}
C {lab_pin.sym} 500 -700 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin 8: 2.5 uA a fin, Vsd matches the outputs} 540 -710 0 0 0.22 0.22 {}
C {pfet.sym} 980 -700 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1000 -730 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -670 2 0 {name=l14 sig_type=std_logic lab=ib_xcc}
C {lab_pin.sym} 960 -700 0 0 {name=l15 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1000 -700 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfin 4: 10 uA} 1040 -710 0 0 0.22 0.22 {}
C {pfet.sym} 1480 -700 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 -730 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -670 2 0 {name=l18 sig_type=std_logic lab=ib_sume}
C {lab_pin.sym} 1460 -700 0 0 {name=l19 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1500 -700 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {nfin 4: 10 uA} 1540 -710 0 0 0.22 0.22 {}
C {pfet.sym} 1980 -700 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2000 -730 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -670 2 0 {name=l22 sig_type=std_logic lab=ib_sumo}
C {lab_pin.sym} 1960 -700 0 0 {name=l23 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2000 -700 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {nfin 4: 10 uA} 2040 -710 0 0 0.22 0.22 {}
C {pfet.sym} -20 300 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 0 270 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 2 0 {name=l26 sig_type=std_logic lab=pctle}
C {lab_pin.sym} -40 300 0 0 {name=l27 sig_type=std_logic lab=pctle}
C {lab_pin.sym} 0 300 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {nfin 2: Vsg near 0.35 V holds over corners} 40 290 0 0 0.22 0.22 {}
C {res.sym} 0 500 0 0 {name=R1 value="\{44k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 470 2 0 {name=l29 sig_type=std_logic lab=pctle}
C {lab_pin.sym} 0 530 2 0 {name=l30 sig_type=std_logic lab=vss}
T {44k: (vdd - Vsg)/R tracks the CTLE loads} 40 490 0 0 0.22 0.22 {}
C {pfet.sym} 480 300 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 270 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 330 2 0 {name=l32 sig_type=std_logic lab=ib_ctle1}
C {lab_pin.sym} 460 300 0 0 {name=l33 sig_type=std_logic lab=pctle}
C {lab_pin.sym} 500 300 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {nfin 1: about 4 uA, first stage} 540 290 0 0 0.22 0.22 {}
C {pfet.sym} 980 300 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 270 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 330 2 0 {name=l36 sig_type=std_logic lab=ib_ctle2}
C {lab_pin.sym} 960 300 0 0 {name=l37 sig_type=std_logic lab=pctle}
C {lab_pin.sym} 1000 300 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {nfin 2: about 8 uA, second stage} 1040 290 0 0 0.22 0.22 {}
C {capa.sym} 0 800 0 0 {name=CW1 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 2 0 {name=l39 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 830 2 0 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 120 800 0 0 {name=CW2 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 770 2 0 {name=l41 sig_type=std_logic lab=pref}
C {lab_pin.sym} 120 830 2 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 240 800 0 0 {name=CW3 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 770 2 0 {name=l43 sig_type=std_logic lab=ib_xcc}
C {lab_pin.sym} 240 830 2 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 360 800 0 0 {name=CW4 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 770 2 0 {name=l45 sig_type=std_logic lab=ib_sume}
C {lab_pin.sym} 360 830 2 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 480 800 0 0 {name=CW5 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 770 2 0 {name=l47 sig_type=std_logic lab=ib_sumo}
C {lab_pin.sym} 480 830 2 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 600 800 0 0 {name=CW6 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 2 0 {name=l49 sig_type=std_logic lab=pctle}
C {lab_pin.sym} 600 830 2 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 720 800 0 0 {name=CW7 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 770 2 0 {name=l51 sig_type=std_logic lab=ib_ctle1}
C {lab_pin.sym} 720 830 2 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 840 800 0 0 {name=CW8 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 770 2 0 {name=l53 sig_type=std_logic lab=ib_ctle2}
C {lab_pin.sym} 840 830 2 0 {name=l54 sig_type=std_logic lab=vss}
