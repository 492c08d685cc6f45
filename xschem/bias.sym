v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=iref dir=in}
L 4 -150 -60 -130 -60 {}
T {iref} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=ib_ctle1 dir=out}
L 4 130 -60 150 -60 {}
T {ib_ctle1} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ib_ctle2 dir=out}
L 4 130 -40 150 -40 {}
T {ib_ctle2} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=ib_xcc dir=out}
L 4 130 -20 150 -20 {}
T {ib_xcc} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ib_sume dir=out}
L 4 130 0 150 0 {}
T {ib_sume} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib_sumo dir=out}
L 4 130 20 150 20 {}
T {ib_sumo} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vdd dir=inout}
L 7 130 40 150 40 {}
T {vdd} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vss dir=inout}
L 7 130 60 150 60 {}
T {vss} 125 56 0 1 0.2 0.2 {}
