v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retime_load.sch    input load of a retime flip-flop} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 40 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 10 0 0 {name=l1 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 70 0 0 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 1: as the flop's input gate} 40 80 0 0 0.15 0.15 {}
C {pfet.sym} 260 40 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 10 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 240 40 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 70 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 40 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin 1: as the flop's input gate} 300 80 0 0 0.15 0.15 {}
C {pfet.sym} 520 40 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 10 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 40 0 0 {name=l10 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 70 0 0 {name=l11 sig_type=std_logic lab=hold_o}
C {lab_pin.sym} 540 40 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin 1: the master inverter's gate behind it} 560 80 0 0 0.15 0.15 {}
C {nfet.sym} 780 40 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 10 0 0 {name=l13 sig_type=std_logic lab=hold_o}
C {lab_pin.sym} 760 40 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 40 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 1: the master inverter's gate behind it} 820 80 0 0 0.15 0.15 {}
C {capa.sym} 0 480 0 0 {name=C1 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 450 0 0 {name=l17 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 510 0 0 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 120 480 0 0 {name=C2 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 120 450 0 0 {name=l19 sig_type=std_logic lab=ck}
C {lab_pin.sym} 120 510 0 0 {name=l20 sig_type=std_logic lab=vss}
C {capa.sym} 240 480 0 0 {name=C3 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 240 450 0 0 {name=l21 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 240 510 0 0 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 360 480 0 0 {name=C4 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 360 450 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 360 510 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 480 480 0 0 {name=C5 m=1 value="\{cwire*cscale\}" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 450 0 0 {name=l25 sig_type=std_logic lab=hold_o}
C {lab_pin.sym} 480 510 0 0 {name=l26 sig_type=std_logic lab=vss}
T {one wire load a net} 0 400 0 0 0.2 0.2 {}
T {The transmission gate and master inverter of a retime flop, clocked like the flop it matches, so that a slicer's} 0 -150 0 0 0.2 0.2 {}
T {complement output sees the same load as its true output. hold floats while the gate is off, as the flop's master does.} 0 -125 0 0 0.2 0.2 {}
T {junction areas from nfin, written by the nfet and pfet symbols} 0 -100 0 0 0.2 0.2 {}
