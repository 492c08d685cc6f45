* xcc_sweep.sp    gain stage hysteresis sweep, loop gain and AC
* ----------------------------------------------------------------------------
* corner.inc holds the corner header and the input common mode (vcm).
* cells.inc holds xcc_amp_probe and xcc_amp_open, both made from the
* netlisted xcc_amp by model/xcc_sweep.py, which writes the two files.
* ----------------------------------------------------------------------------

.include corner.inc
.include cells.inc

.param tpass = 80n
* The tran line in .control takes no parameters: keep it at 2*tpass.
.param vstep = 0.2

* ----------------------------------------------------------------------------
* Summer stand-ins
* ----------------------------------------------------------------------------
* One input pair of nfin 12 with its tail and loads, as each dfe_summer
* presents it, biased from its own 10 uA.

.subckt summer_load inp inn vdd vss
Ib   vdd  bias 10u
Nb   bias bias vss  vss nmos_lvt l=20n nfin=2
Nt   tail bias vss  vss nmos_lvt l=20n nfin=100
Na   da   inp  tail vss nmos_lvt l=20n nfin=12
Nc   dc   inn  tail vss nmos_lvt l=20n nfin=12
Ra   vdd  da   {400*rscale}
Rc   vdd  dc   {400*rscale}
Cb   bias vss  {cwire*cscale}
Ct   tail vss  {cwire*cscale}
Cda  da   vss  {cwire*cscale}
Cdc  dc   vss  {cwire*cscale}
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
X1 inp1 inn1 outp1 outn1 ibias1 vdds 0 drain_p1 drain_n1 tail1 return_n1 return_p1 xcc_amp_probe
Xl11 outp1 outn1 vddl 0 summer_load
Xl12 outp1 outn1 vddl 0 summer_load

* ----------------------------------------------------------------------------
* Stage at rest, for the operating point and AC
* ----------------------------------------------------------------------------

Vip3 inp3 0 dc {vcm} ac 0.5
Vin3 inn3 0 dc {vcm} ac -0.5
X3 inp3 inn3 outp3 outn3 ibias3 vdd 0 drain_p3 drain_n3 tail3 return_n3 return_p3 xcc_amp_probe
Xl31 outp3 outn3 vddl 0 summer_load
Xl32 outp3 outn3 vddl 0 summer_load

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
Xl21 outp2 outn2 vddl 0 summer_load
Xl22 outp2 outn2 vddl 0 summer_load

.control
* rest point
op
let rest_n = v(return_n3)
let rest_p = v(return_p3)
alter vdrn dc = $&rest_n
alter vdrp dc = $&rest_p
op
wrdata rest.txt v(outp3) v(outn3) v(drain_p3) v(drain_n3) v(tail3) v(return_n2) v(return_p2) v(return_n3) v(return_p3) i(vdd)

* loop gain and stage response
ac dec 20 1e7 2e11
let loop = v(return_n2)-v(return_p2)
let gain = v(outp3)-v(outn3)
wrdata ac.txt mag(loop) ph(loop) mag(gain)

* triangle
tran 20p 160n 0 20p
wrdata sweep.txt v(inp1)-v(inn1) v(outp1)-v(outn1) v(drain_p1)-v(tail1) v(drain_n1)-v(tail1)
.endc

.end
