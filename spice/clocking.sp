* ----------------------------------------------------------------------------
* clocking.sp    lane clock buffers and divider chain
* ----------------------------------------------------------------------------

.subckt clocking ck0 ck180 rstb cks0 cks180 ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b
+ ck750 ck750b vdd vss

* buffers
xbuf      ck0     ck180   cks0  cks180 ckr0  ckr180  vdd vss  clk_buf

* dividers
* The 3 GHz divider toggles on ck180 because every retimed stream changes on
* ck0. Each lower divider toggles on the falling edge of the one above, so
* its edges fall midway between the data edges it samples.
xdiv3     ckr180  ckr0    rstb  ck3    ck3b           vdd vss  div2
xdiv1g5   ck3b    ck3     rstb  ck1g5  ck1g5b         vdd vss  div2
xdiv750   ck1g5b  ck1g5   rstb  ck750  ck750b         vdd vss  div2

.ends clocking
