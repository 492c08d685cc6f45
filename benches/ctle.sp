ctle: two-stage CTLE peaking at the lowest and highest code
* ----------------------------------------------------------------------------
* ctle.sp    CTLE peaking from the pads, codes 0 and 63
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Front end from the pads to the gain stage's input pair
* ----------------------------------------------------------------------------
* The gain stage itself is the load, so its input capacitance is exact. Its
* outputs carry the two summers' input capacitance (about 6.2 fF a side each).
.subckt front_end inp inn iref rs2 rs1 rs0 cs2 cs1 cs0 outp outn vdd vss
xterm  inp inn vcm vdd vss rx_term
xbias  iref ibc1 ibc2 ibx ibe ibo vdd vss bias
xctle1 inp inn c1p c1n rs2 rs1 rs0 cs2 cs1 cs0 ibc1 vdd vss ctle_stage
xctle2 c1p c1n outp outn rs2 rs1 rs0 cs2 cs1 cs0 ibc2 vdd vss ctle_stage
xgain  outp outn gp gn ibx vdd vss xcc_amp
cgp    gp     vss   {12.4f*cscale}
cgn    gn     vss   {12.4f*cscale}
Nbe    ibe    ibe   vss  vss  nmos_lvt  l=20n  nfin=4
Nbo    ibo    ibo   vss  vss  nmos_lvt  l=20n  nfin=4
cwgp   gp     vss   {cwire*cscale}
cwgn   gn     vss   {cwire*cscale}
cwx    ibx    vss   {cwire*cscale}
cwe    ibe    vss   {cwire*cscale}
cwo    ibo    vss   {cwire*cscale}
cwv    vcm    vss   {cwire*cscale}
cw1p   c1p    vss   {cwire*cscale}
cw1n   c1n    vss   {cwire*cscale}
.ends

* ----------------------------------------------------------------------------
* Supplies, references and codes
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
ireflo vdd    reflo  20u
irefhi vdd    refhi  20u
vlow   low    0  0
vhigh  high   0  {vdd}

* ----------------------------------------------------------------------------
* 100 ohm differential ports, one for each code
* ----------------------------------------------------------------------------
vlop   lop    0  dc 0  ac  0.5
vlon   lon    0  dc 0  ac -0.5
rlop   lop    slop  50
rlon   lon    slon  50
clop   slop   padlop  100n
clon   slon   padlon  100n

vhip   hip    0  dc 0  ac  0.5
vhin   hin    0  dc 0  ac -0.5
rhip   hip    ship  50
rhin   hin    shin  50
chip   ship   padhip  100n
chin   shin   padhin  100n

xlow   padlop padlon reflo low  low  low  low  low  low  outlop outlon vdd 0 front_end
xhigh  padhip padhin refhi high high high high high high outhip outhin vdd 0 front_end

* ----------------------------------------------------------------------------
* Gain from the pads at 10 MHz and 6 GHz
* ----------------------------------------------------------------------------
.control
ac dec 20 10meg 6g
let gainlo = db((v(outlop) - v(outlon)) / (v(padlop) - v(padlon)))
let gainhi = db((v(outhip) - v(outhin)) / (v(padhip) - v(padhin)))
meas ac lo_dc find gainlo at=10meg
meas ac lo_nyq find gainlo at=6g
meas ac hi_dc find gainhi at=10meg
meas ac hi_nyq find gainhi at=6g
let peak_lo = lo_nyq - lo_dc
let peak_hi = hi_nyq - hi_dc
echo "peaking_low_db = $&peak_lo"
echo "peaking_high_db = $&peak_hi"
.endc

.end
