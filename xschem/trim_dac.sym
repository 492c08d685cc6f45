v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 130 130 130 {}
L 4 -130 -10 -130 130 {}
L 4 130 -10 130 130 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code5 dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=code4 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=code3 dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=code2 dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=code1 dir=in}
B 5 -152.5 107.5 -147.5 112.5 {name=code0 dir=in}
B 5 147.5 7.5 152.5 12.5 {name=outp dir=out}
B 5 147.5 27.5 152.5 32.5 {name=outn dir=out}
B 5 147.5 47.5 152.5 52.5 {name=vdd dir=inout}
B 5 147.5 67.5 152.5 72.5 {name=vss dir=inout}
L 4 -150 10 -130 10 {}
T {code5} -125 6 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {code4} -125 26 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {code3} -125 46 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
T {code2} -125 66 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
T {code1} -125 86 0 0 0.2 0.2 {}
L 4 -150 110 -130 110 {}
T {code0} -125 106 0 0 0.2 0.2 {}
L 4 130 10 150 10 {}
T {outp} 125 6 0 1 0.2 0.2 {}
L 4 130 30 150 30 {}
T {outn} 125 26 0 1 0.2 0.2 {}
L 4 130 50 150 50 {}
T {vdd} 125 46 0 1 0.2 0.2 {}
L 4 130 70 150 70 {}
T {vss} 125 66 0 1 0.2 0.2 {}
T {@symname} -60 -35 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
