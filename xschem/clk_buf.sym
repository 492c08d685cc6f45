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
L 4 -60 140 60 140 {}
L 4 -60 -10 -60 140 {}
L 4 60 -10 60 140 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ck0 dir=in}
L 4 -80 10 -60 10 {}
T {ck0} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ck180 dir=in}
L 4 -80 30 -60 30 {}
T {ck180} -55 26 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=cks0 dir=out}
L 4 60 10 80 10 {}
T {cks0} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=cks180 dir=out}
L 4 60 30 80 30 {}
T {cks180} 55 26 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=ckd0 dir=out}
L 4 60 50 80 50 {}
T {ckd0} 55 46 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=ckd180 dir=out}
L 4 60 70 80 70 {}
T {ckd180} 55 66 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=vdd dir=inout}
L 4 60 90 80 90 {}
T {vdd} 55 86 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=vss dir=inout}
L 4 60 110 80 110 {}
T {vss} 55 106 0 1 0.2 0.2 {}
T {@symname} -30 145 0 0 0.2 0.2 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
