v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch    pad termination and centre-tap reference} -700 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -680 -1000 0 0 {name=p1 lab=inp}
C {iopin.sym} -680 -970 0 0 {name=p2 lab=inn}
C {opin.sym} -680 -940 0 0 {name=p3 lab=vcm_ref}
C {iopin.sym} -680 -910 0 0 {name=p4 lab=vdd}
C {iopin.sym} -680 -880 0 0 {name=p5 lab=vss}
C {res.sym} 0 -800 0 0 {name=R1 value="\{50*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -830 2 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -770 2 0 {name=l2 sig_type=std_logic lab=vcm_ref}
T {50 ohm: half of the 100 ohm line termination} 40 -810 0 0 0.22 0.22 {}
C {res.sym} 0 -600 0 0 {name=R2 value="\{50*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -630 2 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -570 2 0 {name=l4 sig_type=std_logic lab=vcm_ref}
T {50 ohm: as R1} 40 -610 0 0 0.22 0.22 {}
C {capa.sym} 600 -800 0 0 {name=C1 m=1 value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -830 2 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -770 2 0 {name=l6 sig_type=std_logic lab=vss}
T {200 fF: pad and ESD load} 640 -810 0 0 0.22 0.22 {}
C {capa.sym} 600 -600 0 0 {name=C2 m=1 value="\{200f*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -630 2 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -570 2 0 {name=l8 sig_type=std_logic lab=vss}
T {200 fF: as C1} 640 -610 0 0 0.22 0.22 {}
C {res.sym} 0 -400 0 0 {name=R3 value="\{11.3k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -430 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -370 2 0 {name=l10 sig_type=std_logic lab=vcm_ref}
T {11.3k: ratio 0.677 gives 0.45 to 0.50 V over supply} 40 -410 0 0 0.22 0.22 {}
C {res.sym} 0 -200 0 0 {name=R4 value="\{23.7k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -230 2 0 {name=l11 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 0 -170 2 0 {name=l12 sig_type=std_logic lab=vss}
T {23.7k: 20 uA in the divider at 0.7 V} 40 -210 0 0 0.22 0.22 {}
C {capa.sym} 600 -400 0 0 {name=C3 m=1 value="\{1p*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -430 2 0 {name=l13 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 600 -370 2 0 {name=l14 sig_type=std_logic lab=vss}
T {1 pF: centre tap decoupling, corner near 20 MHz} 640 -410 0 0 0.22 0.22 {}
C {capa.sym} 0 0 0 0 {name=CW1 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -30 2 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 2 0 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} 120 0 0 0 {name=CW2 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 -30 2 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 30 2 0 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 240 0 0 0 {name=CW3 m=1 value="\{cwire*cscale\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 -30 2 0 {name=l19 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 240 30 2 0 {name=l20 sig_type=std_logic lab=vss}
