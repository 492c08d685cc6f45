* ----------------------------------------------------------------------------
* lane.sp    receiver lane from pads to demultiplexed lanes
* ----------------------------------------------------------------------------

.subckt lane inp inn ck0 ck180 iref rstb
+ ctle5 ctle4 ctle3 ctle2 ctle1 ctle0
+ tap5 tap4 tap3 tap2 tap1 tap0
+ thr5 thr4 thr3 thr2 thr1 thr0
+ ofe5 ofe4 ofe3 ofe2 ofe1 ofe0
+ ofo5 ofo4 ofo3 ofo2 ofo1 ofo0
+ ofr5 ofr4 ofr3 ofr2 ofr1 ofr0
+ zero
+ lane7 lane6 lane5 lane4 lane3 lane2 lane1 lane0
+ err3 err2 err1 err0 ck1g5 ck750 vdd vss

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

xterm  inp inn vcm vdd vss rx_term
xbias  iref ibc1 ibc2 ibx ibe ibo vdd vss bias
xctle1 inp inn c1p c1n ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 ibc1 vdd vss ctle_stage
xctle2 c1p c1n c2p c2n ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 ibc2 vdd vss ctle_stage
xgain  c2p c2n gp gn ibx vdd vss xcc_amp

* ----------------------------------------------------------------------------
* Summers
* ----------------------------------------------------------------------------
* Each summer takes its first tap from the other phase's data slicer.

xsume gp gn do dob tap5 tap4 tap3 tap2 tap1 tap0 zero sep sen ibe vdd vss dfe_summer
xsumo gp gn de deb tap5 tap4 tap3 tap2 tap1 tap0 zero sop son ibo vdd vss dfe_summer

* ----------------------------------------------------------------------------
* Trim and threshold DACs
* ----------------------------------------------------------------------------

xdace ofe5 ofe4 ofe3 ofe2 ofe1 ofe0 tep ten vdd vss trim_dac
xdaco ofo5 ofo4 ofo3 ofo2 ofo1 ofo0 top ton vdd vss trim_dac
xdacr ofr5 ofr4 ofr3 ofr2 ofr1 ofr0 trp trn vdd vss trim_dac
xdact thr5 thr4 thr3 thr2 thr1 thr0 thp thn vdd vss trim_dac

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------
* The threshold DAC drives the error slicer's pair crossed, so that a higher
* code raises the threshold. The dummy on ck180 matches the clock load of the
* even data and error slicers.

xsle  sep sen cks0   tep ten vss vss de  deb  vdd vss strongarm
xslr  sep sen cks0   trp trn thn thp derr derrb vdd vss strongarm
xslo  sop son cks180 top ton vss vss do  dob  vdd vss strongarm
xsld  sop son cks180 top ton vss vss dd  ddb  vdd vss strongarm

* ----------------------------------------------------------------------------
* Clocks and demultiplexer
* ----------------------------------------------------------------------------

xclk ck0 ck180 rstb cks0 cks180 ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b ck750 ck750b vdd vss clocking
xdmx de deb do dob derr derrb ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b
+ lane7 lane6 lane5 lane4 lane3 lane2 lane1 lane0 err3 err2 err1 err0 vdd vss demux

.ends lane
