* ----------------------------------------------------------------------------
* demux.sp    slicer retiming and 1:4 demultiplexer trees
* ----------------------------------------------------------------------------

.subckt demux de deb do dob derr derrb ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b
+ lane7 lane6 lane5 lane4 lane3 lane2 lane1 lane0 err3 err2 err1 err0 vdd vss

* ----------------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------------

* first flop on the opposite phase
xeven1    de      ckr180  ckr0    even1          vdd vss  retime
xerror1   derr    ckr180  ckr0    error1         vdd vss  retime
xodd1     do      ckr0    ckr180  odd            vdd vss  retime

* Even and error data take a second flop on ck0, so all three streams change
* together on ck0 and each even bit lines up with the odd bit after it.
xeven2    even1   ckr0    ckr180  even           vdd vss  retime
xerror2   error1  ckr0    ckr180  error          vdd vss  retime

* complement loads
* Each slicer's qb drives a copy of its flop's input stage, clocked like it,
* so the SR latch sees the same load on both sides.
xevenb    deb     ckr180  ckr0                   vdd vss  retime_load
xerrorb   derrb   ckr180  ckr0                   vdd vss  retime_load
xoddb     dob     ckr0    ckr180                 vdd vss  retime_load

* ----------------------------------------------------------------------------
* 3 GHz demux
* ----------------------------------------------------------------------------

xeven3    even    ck3     ck3b    even_0  even_1   vdd vss  demux2
xodd3     odd     ck3     ck3b    odd_0   odd_1    vdd vss  demux2
xerror3   error   ck3     ck3b    error_0 error_1  vdd vss  demux2

* ----------------------------------------------------------------------------
* 1.5 GHz demux
* ----------------------------------------------------------------------------

xeven1g5a even_0  ck1g5   ck1g5b  lane0   lane4    vdd vss  demux2
xeven1g5b even_1  ck1g5   ck1g5b  lane2   lane6    vdd vss  demux2
xodd1g5a  odd_0   ck1g5   ck1g5b  lane1   lane5    vdd vss  demux2
xodd1g5b  odd_1   ck1g5   ck1g5b  lane3   lane7    vdd vss  demux2
xerr1g5a  error_0 ck1g5   ck1g5b  err0    err2     vdd vss  demux2
xerr1g5b  error_1 ck1g5   ck1g5b  err1    err3     vdd vss  demux2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Ceven1    even1    vss  {cwire*cscale}
Cerror1   error1   vss  {cwire*cscale}
Codd      odd      vss  {cwire*cscale}
Ceven     even     vss  {cwire*cscale}
Cerror    error    vss  {cwire*cscale}
Ceven_0   even_0   vss  {cwire*cscale}
Ceven_1   even_1   vss  {cwire*cscale}
Codd_0    odd_0    vss  {cwire*cscale}
Codd_1    odd_1    vss  {cwire*cscale}
Cerror_0  error_0  vss  {cwire*cscale}
Cerror_1  error_1  vss  {cwire*cscale}

.ends demux
