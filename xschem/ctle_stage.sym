v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=inp dir=in}
L 4 -150 -80 -130 -80 {}
T {inp} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inn dir=in}
L 4 -150 -60 -130 -60 {}
T {inn} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=outp dir=out}
L 4 130 -80 150 -80 {}
T {outp} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=outn dir=out}
L 4 130 -60 150 -60 {}
T {outn} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rs2 dir=in}
L 4 -150 -40 -130 -40 {}
T {rs2} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=rs1 dir=in}
L 4 -150 -20 -130 -20 {}
T {rs1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=rs0 dir=in}
L 4 -150 0 -130 0 {}
T {rs0} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=cs2 dir=in}
L 4 -150 20 -130 20 {}
T {cs2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=cs1 dir=in}
L 4 -150 40 -130 40 {}
T {cs1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=cs0 dir=in}
L 4 -150 60 -130 60 {}
T {cs0} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ibias dir=in}
L 4 -150 80 -130 80 {}
T {ibias} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vdd dir=inout}
L 7 130 -40 150 -40 {}
T {vdd} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vss dir=inout}
L 7 130 -20 150 -20 {}
T {vss} 125 -24 0 1 0.2 0.2 {}
