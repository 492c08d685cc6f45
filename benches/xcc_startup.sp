* gain stage common-mode loops from a discharged integrator
* ----------------------------------------------------------------------------
* xcc_startup.sp    start-up of the gain stage's slow common-mode loop
* ----------------------------------------------------------------------------
* The run folder holds header.spice (models and corner parameters) and
* cells.spice (the xcc_amp and dfe_summer netlists).

.include header.spice
.include cells.spice

.param vcm = 0.36
.param ui = {1/12e9}

* ----------------------------------------------------------------------------
* Stage, bias and summer load
* ----------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Ib   vdd  ibias 10u
* inputs through the second CTLE stage's 395 ohm load
Vip  inpx 0 {vcm}
Vin  innx 0 {vcm}
Rip  inpx inp {395*rscale}
Rin  innx inn {395*rscale}
X1   inp inn outp outn ibias vdd 0 xcc_amp
Ib1  vdd  bias1 10u
Ib2  vdd  bias2 10u
Xs1  outp outn 0 0 0 0 0 0 0 0 0 out1p out1n bias1 vdd 0 dfe_summer
Xs2  outp outn 0 0 0 0 0 0 0 0 0 out2p out2n bias2 vdd 0 dfe_summer

.ic v(x1.trim)=0

* ----------------------------------------------------------------------------
* Settling to within 2 mV of the operating point
* ----------------------------------------------------------------------------
* The run is counted in unit intervals of the 12 GBd line. The operating
* point (op ignores .ic) gives the final level, then the transient starts
* with the integrator (C15 on trim) discharged and the rest of the cell at
* its operating point for that trim.

.control
let periods = 72000
op
let settled = (v(outp) + v(outn)) / 2
set cmfinal = "$&settled"
let trim_op = v(x1.trim)
set trimfinal = "$&trim_op"
let stop = periods * 1 / 12e9
let step = 10 / 12e9
tran $&step $&stop
let cm = (v(outp) + v(outn)) / 2
let error = abs(cm - $cmfinal)
let start_error = error[0]
let end_error = error[length(error) - 1]
meas tran settle when error=0.002 cross=last
let settle_ui = settle * 12e9
let settle_ns = settle * 1e9
let start_mv = start_error * 1e3
let end_mv = end_error * 1e3
let final_mv = $cmfinal * 1e3
let trim_start = v(x1.trim)[0]
echo "periods = $&periods"
echo "cm_final_mv = $&final_mv"
echo "trim_final_v = $trimfinal"
echo "trim_start_v = $&trim_start"
echo "cm_start_error_mv = $&start_mv"
echo "cm_end_error_mv = $&end_mv"
echo "cm_settle_ui = $&settle_ui"
echo "cm_settle_ns = $&settle_ns"
wrdata startup.txt cm v(x1.trim)
.endc

.end
