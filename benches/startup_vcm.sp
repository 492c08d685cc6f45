* termination start-up from discharged coupling capacitors
* ----------------------------------------------------------------------------
* startup_vcm.sp    termination common mode from discharged coupling capacitors
* ----------------------------------------------------------------------------

.include build/xschem/rx_term.spice
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* supply and host-side driver at its own common mode
vdd  vdd 0 {vdd}
vdrv d 0 0.35
rdp  d dp 50
rdn  d dn 50

* host coupling capacitors, discharged at power-up
ccp  dp inp 100n
ccn  dn inn 100n

xterm inp inn vcm vdd 0 rx_term

.ic v(inp)=0.35 v(inn)=0.35 v(vcm)=0.35 v(dp)=0.35 v(dn)=0.35
.tran 10n 3m 0 1u uic

.control
run
meas tran vcm_at_23us find v(vcm) at=23u
meas tran vcm_at_3ms find v(vcm) at=3m
.endc
.end
