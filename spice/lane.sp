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
* Supply of each block
* ----------------------------------------------------------------------------
* Zero-volt sources in each block's supply, so that a bench can read the
* energy of every block from its current.

vsupply_fe   vdd vdd_fe   0
vsupply_dfe  vdd vdd_dfe  0
vsupply_clk  vdd vdd_clk  0
vsupply_dmx  vdd vdd_dmx  0

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

xfe inp inn iref ctle5 ctle4 ctle3 ctle2 ctle1 ctle0 gp gn ibe ibo vdd_fe vss frontend

* ----------------------------------------------------------------------------
* DFE
* ----------------------------------------------------------------------------

xdfe gp gn cks0 cks180 ibe ibo
+ tap5 tap4 tap3 tap2 tap1 tap0
+ thr5 thr4 thr3 thr2 thr1 thr0
+ ofe5 ofe4 ofe3 ofe2 ofe1 ofe0
+ ofo5 ofo4 ofo3 ofo2 ofo1 ofo0
+ ofr5 ofr4 ofr3 ofr2 ofr1 ofr0
+ zero de deb do dob derr derrb vdd_dfe vss dfe

* ----------------------------------------------------------------------------
* Clocks and demultiplexer
* ----------------------------------------------------------------------------

xclk ck0 ck180 rstb cks0 cks180 ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b ck750 ck750b vdd_clk vss clocking
xdmx de deb do dob derr derrb ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b
+ lane7 lane6 lane5 lane4 lane3 lane2 lane1 lane0 err3 err2 err1 err0 vdd_dmx vss demux

.ends lane
