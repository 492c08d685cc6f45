* termination common mode from discharged coupling capacitors
* ----------------------------------------------------------------------------
* startup_vcm.sp    start-up of vcm_ref after power-up
* ----------------------------------------------------------------------------
* The run folder holds header.spice (models and corner parameters) and
* cells.spice (the rx_term netlist).

.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supply, host driver and coupling capacitors
* ----------------------------------------------------------------------------
* The host's capacitors sit on its board, so they take no cscale.
vdd   vdd  0  {vdd}
vdrv  d    0  0.35
rdp   d    dp  50
rdn   d    dn  50
ccp   dp   inp 100n
ccn   dn   inn 100n

xterm inp inn vcm vdd 0 rx_term

.ic v(inp)=0.35 v(inn)=0.35 v(vcm)=0.35 v(dp)=0.35 v(dn)=0.35

* ----------------------------------------------------------------------------
* Settling to within 10 mV of the divider's own level
* ----------------------------------------------------------------------------
.control
op
let settled = v(vcm)
set vfinal = "$&settled"
tran 1u 10m 0 2u uic
let error = abs(v(vcm) - $vfinal)
let start_error = error[0]
let end_error = error[length(error) - 1]
meas tran settle when error=0.01 cross=last
let settle_us = settle * 1e6
echo "vcm_final_v = $vfinal"
let start_mv = start_error * 1e3
echo "vcm_start_error_mv = $&start_mv"
let end_mv = end_error * 1e3
echo "vcm_end_error_mv = $&end_mv"
echo "vcm_settle_us = $&settle_us"
.endc

.end
