* xcc_sweep.sp    gain stage hysteresis sweep, loop gain and AC
* ----------------------------------------------------------------------------
* corner.inc holds the corner header and the input common mode (vcm).
* cells.inc holds xcc_amp_probe and xcc_amp_open, both made from the
* netlisted xcc_amp by benches/xcc_sweep.py, which writes the two files, and
* the netlisted dfe_summer.
* ----------------------------------------------------------------------------

.include corner.inc
.include cells.inc

.param tpass = 80n
* The tran line in .control takes no parameters: keep it at 2*tpass.
.param vstep = 0.2

* ----------------------------------------------------------------------------
* Summer load
* ----------------------------------------------------------------------------
* Both dfe_summer cells load each copy, as in the lane, with their own bias,
* the tap pair steered to one side at tap code 0 and the input switch closed.
* The sweep reads the tail (tailm) and the input pair (N1, N2) of both
* summers on X1, so the summer's net and device names are part of the deck.

.subckt summer_pair inp inn vdd vss
Ib1  vdd  bias1 10u
Ib2  vdd  bias2 10u
X1   inp inn vdd vss vss vss vss vss vss vss vss out1p out1n bias1 vdd vss dfe_summer
X2   inp inn vdd vss vss vss vss vss vss vss vss out2p out2n bias2 vdd vss dfe_summer
.ends

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* vdd feeds the stage at rest (X3) and its bias current alone, so i(vdd)
* is the current of one gain stage.

Vdd   vdd  0 {vdd}
Vdds  vdds 0 {vdd}
Vload vddl 0 {vdd}
Ib1   vdds ibias1 10u
Ib2   vdds ibias2 10u
Ib3   vdd  ibias3 10u

* ----------------------------------------------------------------------------
* Triangle sweep, -vstep to +vstep differential and back
* ----------------------------------------------------------------------------

Vip1 inp1 0 pwl(0 {vcm-vstep/2} {tpass} {vcm+vstep/2} {2*tpass} {vcm-vstep/2})
Vin1 inn1 0 pwl(0 {vcm+vstep/2} {tpass} {vcm-vstep/2} {2*tpass} {vcm+vstep/2})
X1 inp1 inn1 outp1 outn1 ibias1 vdds 0 drain_p1 drain_n1 source_p1 source_n1 return_n1 return_p1 xcc_amp_probe
Xl1 outp1 outn1 vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Stage at rest, for the operating point and AC
* ----------------------------------------------------------------------------

Vip3 inp3 0 dc {vcm} ac 0.5
Vin3 inn3 0 dc {vcm} ac -0.5
X3 inp3 inn3 outp3 outn3 ibias3 vdd 0 drain_p3 drain_n3 source_p3 source_n3 return_n3 return_p3 xcc_amp_probe
Xl3 outp3 outn3 vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Cross connection opened at the cascode gates
* ----------------------------------------------------------------------------
* The gate sources are set to the tap voltages of X3 before the AC run,
* so the opened copy sits at the same operating point.

Vip2 inp2 0 dc {vcm}
Vin2 inn2 0 dc {vcm}
Vdrn drive_n2 0 dc 0 ac 0.5
Vdrp drive_p2 0 dc 0 ac -0.5
X2 inp2 inn2 outp2 outn2 ibias2 vdds 0 drive_n2 drive_p2 return_n2 return_p2 xcc_amp_open
Xl2 outp2 outn2 vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Cross connection removed, for the plain cascode's gain
* ----------------------------------------------------------------------------
* The cascode gates are held at the same tap voltages, with no signal.

Ib4  vdds ibias4 10u
Vip4 inp4 0 dc {vcm} ac 0.5
Vin4 inn4 0 dc {vcm} ac -0.5
Vdr4n drive_n4 0 dc 0
Vdr4p drive_p4 0 dc 0
X4 inp4 inn4 outp4 outn4 ibias4 vdds 0 drive_n4 drive_p4 return_n4 return_p4 xcc_amp_open
Xl4 outp4 outn4 vddl 0 summer_pair

.control
* rest point
op
let rest_n = v(return_n3)
let rest_p = v(return_p3)
alter vdrn dc = $&rest_n
alter vdrp dc = $&rest_p
alter vdr4n dc = $&rest_n
alter vdr4p dc = $&rest_p
op
wrdata rest.txt v(outp3) v(outn3) v(drain_p3) v(drain_n3) v(source_p3) v(source_n3) v(return_n2) v(return_p2) v(return_n3) v(return_p3) i(vdd)

* loop gain and stage response
ac dec 50 1e7 2e11
let loop = v(return_n2)-v(return_p2)
let gain = v(outp3)-v(outn3)
let plain = v(outp4)-v(outn4)
wrdata ac.txt mag(loop) ph(loop) mag(gain) mag(plain)

* triangle, with the input pair and tail of both summers on X1
save all @n.xl1.x1.n1[vdssat] @n.xl1.x1.n2[vdssat] @n.xl1.x2.n1[vdssat] @n.xl1.x2.n2[vdssat]
tran 20p 160n 0 20p
let sat11 = v(xl1.out1n)-v(xl1.x1.tailm)-@n.xl1.x1.n1[vdssat]
let sat12 = v(xl1.out1p)-v(xl1.x1.tailm)-@n.xl1.x1.n2[vdssat]
let sat21 = v(xl1.out2n)-v(xl1.x2.tailm)-@n.xl1.x2.n1[vdssat]
let sat22 = v(xl1.out2p)-v(xl1.x2.tailm)-@n.xl1.x2.n2[vdssat]
wrdata sweep.txt v(inp1)-v(inn1) v(outp1)-v(outn1) v(drain_p1)-v(source_p1) v(drain_n1)-v(source_n1) v(xl1.x1.tailm) v(xl1.x2.tailm) sat11 sat12 sat21 sat22
.endc

.end
