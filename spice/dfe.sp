* ----------------------------------------------------------------------------
* dfe.sp    half-rate one-tap DFE: summers, slicers and their DACs
* ----------------------------------------------------------------------------

.subckt dfe gp gn cks0 cks180 ibe ibo
+ tap5 tap4 tap3 tap2 tap1 tap0
+ thr5 thr4 thr3 thr2 thr1 thr0
+ ofe5 ofe4 ofe3 ofe2 ofe1 ofe0
+ ofo5 ofo4 ofo3 ofo2 ofo1 ofo0
+ ofr5 ofr4 ofr3 ofr2 ofr1 ofr0
+ zero de deb do dob derr derrb vdd vss

* ----------------------------------------------------------------------------
* Summers
* ----------------------------------------------------------------------------
* Each summer takes its first tap from the other phase's data slicer.

xsume gp gn do dob tap5 tap4 tap3 tap2 tap1 tap0 zero sep sen ibe vdd vss dfe_summer
xsumo gp gn de deb tap5 tap4 tap3 tap2 tap1 tap0 zero sop son ibo vdd vss dfe_summer

* ----------------------------------------------------------------------------
* Trim and threshold DACs
* ----------------------------------------------------------------------------
* Each DAC takes vdd through its own zero-volt source, so that a bench can
* read its current.

vsupply_dace vdd vdd_dace 0
vsupply_daco vdd vdd_daco 0
vsupply_dacr vdd vdd_dacr 0
vsupply_dact vdd vdd_dact 0

xdace ofe5 ofe4 ofe3 ofe2 ofe1 ofe0 tep ten vdd_dace vss trim_dac
xdaco ofo5 ofo4 ofo3 ofo2 ofo1 ofo0 top ton vdd_daco vss trim_dac
xdacr ofr5 ofr4 ofr3 ofr2 ofr1 ofr0 trp trn vdd_dacr vss trim_dac
xdact thr5 thr4 thr3 thr2 thr1 thr0 thp thn vdd_dact vss trim_dac

* ----------------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------------
* The threshold DAC drives the error slicer's pair crossed, so that a higher
* code raises the threshold. The dummy on ck180 matches the clock load of the
* even data and error slicers. Its trim pair is held off, because on the odd
* DAC it would double that DAC's load and settling time.

xsle  sep sen cks0   tep ten vss vss de  deb  vdd vss strongarm
xslr  sep sen cks0   trp trn thn thp derr derrb vdd vss strongarm
xslo  sop son cks180 top ton vss vss do  dob  vdd vss strongarm
xsld  sop son cks180 vss vss vss vss dd  ddb  vdd vss strongarm

.ends dfe
