* xcc_technique.sp    cross-coupled against fixed-gate cascodes
* ----------------------------------------------------------------------------
* corner.inc holds the corner header, the input common mode (vcm) and the
* load scale of the equal-gain copy (kload). cells.inc holds xcc_amp_probe,
* xcc_amp_open and xcc_amp_equal, made from the netlisted xcc_amp by
* benches/xcc_technique.py, xcc_input (the input device alone) and the
* netlisted dfe_summer.
* ----------------------------------------------------------------------------

.include corner.inc
.include cells.inc

* ----------------------------------------------------------------------------
* Summer load
* ----------------------------------------------------------------------------

.subckt summer_pair inp inn vdd vss
Ib1  vdd  bias1 10u
Ib2  vdd  bias2 10u
X1   inp inn vdd vss vss vss vss vss vss vss vss out1p out1n bias1 vdd vss dfe_summer
X2   inp inn vdd vss vss vss vss vss vss vss vss out2p out2n bias2 vdd vss dfe_summer
.ends

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Each copy has its own supply, so i(vddX) is the current of that stage
* alone. Bias currents and the summers run from their own supplies.

Vbias vddb 0 {vdd}
Vload vddl 0 {vdd}
Vddc  vddc 0 {vdd}
Vddf  vddf 0 {vdd}
Vdde  vdde 0 {vdd}
Vddl  vddo 0 {vdd}
Ibc   vddb ibiasc 10u
Ibf   vddb ibiasf 10u
Ibe   vddb ibiase 10u
Ibl   vddb ibiasl 10u

* ----------------------------------------------------------------------------
* Cross-coupled stage, as drawn
* ----------------------------------------------------------------------------

Vipc inpc 0 dc {vcm} ac 0.5
Vinc innc 0 dc {vcm} ac -0.5
Xc inpc innc outpc outnc ibiasc vddc 0 drain_pc drain_nc source_pc source_nc return_nc return_pc xcc_amp_probe
Xlc outpc outnc vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Fixed-gate cascode, same current and load
* ----------------------------------------------------------------------------
* The gate sources take the rest voltages of the cross-coupled gates before
* the AC run.

Vipf inpf 0 dc {vcm} ac 0.5
Vinf innf 0 dc {vcm} ac -0.5
Vgnf gate_nf 0 dc 0
Vgpf gate_pf 0 dc 0
Xf inpf innf outpf outnf ibiasf vddf 0 gate_nf gate_pf return_nf return_pf xcc_amp_open
Xlf outpf outnf vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Fixed-gate cascode, load scaled by kload to the cross-coupled gain
* ----------------------------------------------------------------------------

Vipe inpe 0 dc {vcm} ac 0.5
Vine inne 0 dc {vcm} ac -0.5
Vgne gate_ne 0 dc 0
Vgpe gate_pe 0 dc 0
Xe inpe inne outpe outne ibiase vdde 0 gate_ne gate_pe return_ne return_pe xcc_amp_equal
Xle outpe outne vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Cross connection opened at the cascode gates
* ----------------------------------------------------------------------------

Vipl inpl 0 dc {vcm}
Vinl innl 0 dc {vcm}
Vgnl gate_nl 0 dc 0 ac 0.5
Vgpl gate_pl 0 dc 0 ac -0.5
Xl inpl innl outpl outnl ibiasl vddo 0 gate_nl gate_pl return_nl return_pl xcc_amp_open
Xll outpl outnl vddl 0 summer_pair

* ----------------------------------------------------------------------------
* Input device alone, for gds/gm against Vds
* ----------------------------------------------------------------------------

Vdev ddev 0 dc 0.12
Vgdev gdev 0 dc 0.3
Xdev ddev gdev 0 0 xcc_input

.control
* rest point
op
let rest_n = v(return_nc)
let rest_p = v(return_pc)
alter vgnf dc = $&rest_n
alter vgpf dc = $&rest_p
alter vgne dc = $&rest_n
alter vgpe dc = $&rest_p
alter vgnl dc = $&rest_n
alter vgpl dc = $&rest_p
op
wrdata rest.txt v(outpc) v(outnc) v(outpf) v(outnf) v(outpe) v(outne) v(return_nc) v(return_pc) v(return_nl) v(return_pl) i(vddc) i(vddf) i(vdde) v(drain_pc) v(source_pc) @n.xc.n4[gm] @n.xc.n4[gds] @n.xc.n4[ids]

* responses
ac dec 200 1e7 2e11
let cross = v(outpc)-v(outnc)
let fixed = v(outpf)-v(outnf)
let equal = v(outpe)-v(outne)
let loop = v(return_nl)-v(return_pl)
let tap = v(return_nc)-v(return_pc)
wrdata ac.txt mag(cross) mag(fixed) mag(equal) mag(loop) mag(tap)

* input device, gate swept at each drain voltage
dc vgdev 0.2 0.55 0.005 vdev 0.06 0.24 0.01
wrdata device.txt -i(vdev) v(ddev)
.endc

.end
