rx_input: differential return loss at the pads
* ----------------------------------------------------------------------------
* rx_input.sp    pad return loss into termination and CTLE
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, reference and code
* ----------------------------------------------------------------------------
vdd   vdd  0  {vdd}
iref  vdd  iref  20u

* The highest code is used because its larger degeneration leaves more of the
* pair's gate capacitance at the pads.
vrs2  rs2  0  {vdd}
vrs1  rs1  0  {vdd}
vrs0  rs0  0  {vdd}
vcs2  cs2  0  {vdd}
vcs1  cs1  0  {vdd}
vcs0  cs0  0  {vdd}

* ----------------------------------------------------------------------------
* 100 ohm differential port
* ----------------------------------------------------------------------------
* The coupling capacitors keep the port off the centre-tap bias. The port
* voltage and current are both taken at the pads.
vportp  portp  0  dc 0  ac  1
vportn  portn  0  dc 0  ac -1
rportp  portp  srcp  50
rportn  portn  srcn  50
ccplp   srcp   inp   100n
ccpln   srcn   inn   100n

* ----------------------------------------------------------------------------
* Termination, first CTLE stage and its load
* ----------------------------------------------------------------------------
xterm  inp inn vcm vdd 0 rx_term
xbias  iref ibc1 ibc2 ibx ibe ibo vdd 0 bias
xctle  inp inn c1p c1n rs2 rs1 rs0 cs2 cs1 cs0 ibc1 vdd 0 ctle_stage
xload  c1p c1n c2p c2n rs2 rs1 rs0 cs2 cs1 cs0 ibc2 vdd 0 ctle_stage
Nbx    ibx  ibx  0  0  nmos_lvt  l=20n  nfin=4
Nbe    ibe  ibe  0  0  nmos_lvt  l=20n  nfin=4
Nbo    ibo  ibo  0  0  nmos_lvt  l=20n  nfin=4

* ----------------------------------------------------------------------------
* S11dd from 10 MHz to 6 GHz
* ----------------------------------------------------------------------------
.control
ac dec 50 10meg 6g
let vdiff = v(inp) - v(inn)
let idiff = (i(vportn) - i(vportp)) / 2
let s11dd = (vdiff - 100 * idiff) / (vdiff + 100 * idiff)
let loss = -db(s11dd)
meas ac worst_loss min loss
echo "return_loss_db = $&worst_loss"
.endc

.end
