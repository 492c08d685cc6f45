v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 80 60 80 {}
L 4 -60 -10 -60 80 {}
L 4 60 -10 60 80 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d dir=in}
L 4 -80 10 -60 10 {}
T {d} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ck dir=in}
L 4 -80 30 -60 30 {}
T {ck} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ckb dir=in}
L 4 -80 50 -60 50 {}
T {ckb} -55 46 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 60 10 80 10 {}
T {vdd} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 60 30 80 30 {}
T {vss} 55 26 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
