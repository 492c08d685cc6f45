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
L 4 -130 250 130 250 {}
L 4 -130 -10 -130 250 {}
L 4 130 -10 130 250 {}
B 5 -152.5 7.5 -147.5 12.5 {name=inp dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=inn dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=tapp dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=tapn dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=tap5 dir=in}
B 5 -152.5 107.5 -147.5 112.5 {name=tap4 dir=in}
B 5 -152.5 127.5 -147.5 132.5 {name=tap3 dir=in}
B 5 -152.5 147.5 -147.5 152.5 {name=tap2 dir=in}
B 5 -152.5 167.5 -147.5 172.5 {name=tap1 dir=in}
B 5 -152.5 187.5 -147.5 192.5 {name=tap0 dir=in}
B 5 -152.5 207.5 -147.5 212.5 {name=zero dir=in}
B 5 147.5 7.5 152.5 12.5 {name=outp dir=out}
B 5 147.5 27.5 152.5 32.5 {name=outn dir=out}
B 5 -152.5 227.5 -147.5 232.5 {name=ibias dir=in}
B 5 147.5 47.5 152.5 52.5 {name=vdd dir=inout}
B 5 147.5 67.5 152.5 72.5 {name=vss dir=inout}
L 4 -150 10 -130 10 {}
T {inp} -125 6 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {inn} -125 26 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {tapp} -125 46 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
T {tapn} -125 66 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
T {tap5} -125 86 0 0 0.2 0.2 {}
L 4 -150 110 -130 110 {}
T {tap4} -125 106 0 0 0.2 0.2 {}
L 4 -150 130 -130 130 {}
T {tap3} -125 126 0 0 0.2 0.2 {}
L 4 -150 150 -130 150 {}
T {tap2} -125 146 0 0 0.2 0.2 {}
L 4 -150 170 -130 170 {}
T {tap1} -125 166 0 0 0.2 0.2 {}
L 4 -150 190 -130 190 {}
T {tap0} -125 186 0 0 0.2 0.2 {}
L 4 -150 210 -130 210 {}
T {zero} -125 206 0 0 0.2 0.2 {}
L 4 130 10 150 10 {}
T {outp} 125 6 0 1 0.2 0.2 {}
L 4 130 30 150 30 {}
T {outn} 125 26 0 1 0.2 0.2 {}
L 4 -150 230 -130 230 {}
T {ibias} -125 226 0 0 0.2 0.2 {}
L 4 130 50 150 50 {}
T {vdd} 125 46 0 1 0.2 0.2 {}
L 4 130 70 150 70 {}
T {vss} 125 66 0 1 0.2 0.2 {}
T {@symname} -60 -35 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
