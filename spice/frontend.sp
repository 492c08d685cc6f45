* ----------------------------------------------------------------------------
* frontend.sp    termination, CTLE, gain stage and bias
* ----------------------------------------------------------------------------

.subckt frontend inp inn iref ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 gp gn ibe ibo vdd vss

xterm  inp inn vcm vdd vss rx_term
xbias  iref ibc1 ibc2 ibx ibe ibo vdd vss bias
xctle1 inp inn c1p c1n ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 ibc1 vdd vss ctle_stage
xctle2 c1p c1n c2p c2n ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 ibc2 vdd vss ctle_stage
xgain  c2p c2n gp gn ibx vdd vss xcc_amp

.ends frontend
