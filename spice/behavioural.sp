* ----------------------------------------------------------------------------
* behavioural.sp    bring-up stand-ins for every cell of the lane
* ----------------------------------------------------------------------------
* Same names and ports as the transistor cells, for closing the lane bench
* before the cells exist. Never part of a signed-off netlist.

.model bh_adc  adc_bridge (in_low='vdd/2-0.01' in_high='vdd/2+0.01' rise_delay=1p fall_delay=1p)
.model bh_sign adc_bridge (in_low=-1u in_high=1u rise_delay=1p fall_delay=1p)
.model bh_dac  dac_bridge (out_low=0 out_high='vdd' t_rise=15p t_fall=15p)
.model bh_dff  d_dff (clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model bh_inv  d_inverter (rise_delay=1p fall_delay=1p)
.model bh_buf  d_buffer (rise_delay=12p fall_delay=12p)

.subckt rx_term inp inn vcm_ref vdd vss
rp inp vcm_ref {50*rscale}
rn inn vcm_ref {50*rscale}
cp inp vss {200f*cscale}
cn inn vss {200f*cscale}
rt vdd vcm_ref {11.25k*rscale}
rb vcm_ref vss {23.75k*rscale}
cd vcm_ref vss {2p*cscale}
.ends rx_term

.subckt bias iref ib_ctle1 ib_ctle2 ib_xcc ib_sume ib_sumo vdd vss
rr iref vss 20k
r1 ib_ctle1 vss 20k
r2 ib_ctle2 vss 20k
r3 ib_xcc vss 20k
r4 ib_sume vss 20k
r5 ib_sumo vss 20k
.ends bias

.subckt ctle_stage inp inn outp outn rs2 rs1 rs0 cs2 cs1 cs0 ibias vdd vss
bin  x1 vss v = v(inp) - v(inn)
bg   x1 x  i = v(x1, x) / (1 + 400 * ((v(rs2) > vdd/2) * 4 + (v(rs1) > vdd/2) * 2 + (v(rs0) > vdd/2)))
cz   x1 x 40f
rsh  x1 x 1meg
r2   x vss 1k
bop  op vss v = 0.45 + 0.5 * 1.5 * 0.3 * tanh(v(x) / 0.3)
bon  on vss v = 0.45 - 0.5 * 1.5 * 0.3 * tanh(v(x) / 0.3)
rop  op outp 100
ron  on outn 100
cop  outp vss 100f
con  outn vss 100f
.ends ctle_stage

.subckt xcc_amp inp inn outp outn ibias vdd vss
bop op vss v = 0.51 + 0.5 * 0.3 * tanh(2.5 * (v(inp) - v(inn)) / 0.3)
bon on vss v = 0.51 - 0.5 * 0.3 * tanh(2.5 * (v(inp) - v(inn)) / 0.3)
rop op outp 100
ron on outn 100
cop outp vss 150f
con outn vss 150f
.ends xcc_amp

.subckt dfe_summer inp inn tapp tapn tap5 tap4 tap3 tap2 tap1 tap0 zero outp outn ibias vdd vss
bh  h vss v = 0.12 / 63 * ((v(tap5) > vdd/2) * 32 + (v(tap4) > vdd/2) * 16 + (v(tap3) > vdd/2) * 8
+ + (v(tap2) > vdd/2) * 4 + (v(tap1) > vdd/2) * 2 + (v(tap0) > vdd/2))
bd  d vss v = (v(zero) < vdd/2) * 1.2 * (v(inp) - v(inn)) - v(h) * tanh((v(tapp) - v(tapn)) / 0.05)
bop op vss v = 0.5 + 0.5 * v(d)
bon on vss v = 0.5 - 0.5 * v(d)
rop op outp 100
ron on outn 100
cop outp vss 80f
con outn vss 80f
.ends dfe_summer

.subckt trim_dac code5 code4 code3 code2 code1 code0 outp outn vdd vss
bc  c vss v = (v(code5) > vdd/2) * 32 + (v(code4) > vdd/2) * 16 + (v(code3) > vdd/2) * 8
+ + (v(code2) > vdd/2) * 4 + (v(code1) > vdd/2) * 2 + (v(code0) > vdd/2)
bp  p vss v = 0.45 + 0.075 * (2 * v(c) - 63) / 63
bn  n vss v = 0.45 - 0.075 * (2 * v(c) - 63) / 63
rp  p outp 10k
rn  n outn 10k
.ends trim_dac

.subckt strongarm inp inn clk trimp trimn thrp thrn q qb vdd vss
bx  x vss v = v(inp) - v(inn) + 0.4 * (v(trimp) - v(trimn)) + (v(thrp) - v(thrn))
ax  [x] [xd] bh_sign
ac  [clk] [cd] bh_adc
af  xd cd null null qd qbd bh_dff
ao  [qd qbd] [q qb] bh_dac
.ends strongarm

.subckt clocking ck0 ck180 rstb cks0 cks180 ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b ck750 ck750b vdd vss
ai  [ck0 ck180 rstb] [d0 d180 drb] bh_adc
ar  drb rst bh_inv
ab0 d0 b0 bh_buf
ab1 d180 b180 bh_buf
af1 q3b b0 null rst q3 q3b bh_dff
ai3 q3 q3n bh_inv
af2 q15b q3n null rst q15 q15b bh_dff
ai15 q15 q15n bh_inv
af3 q75b q15n null rst q75 q75b bh_dff
ao  [b0 b180 b0 b180 q3 q3b q15 q15b q75 q75b] [cks0 cks180 ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b ck750 ck750b] bh_dac
.ends clocking

.subckt demux2 d ck ckb q0 q1 vdd vss
ai [d ck ckb] [dd c cb] bh_adc
a1 dd c  null null x1 x1b bh_dff
a2 dd cb null null x2 x2b bh_dff
a3 x1 cb null null y1 y1b bh_dff
a4 y1 c  null null z0 z0b bh_dff
a5 x2 c  null null z1 z1b bh_dff
ao [z0 z1] [q0 q1] bh_dac
.ends demux2

.subckt demux de deb do dob derr derrb ckr0 ckr180 ck3 ck3b ck1g5 ck1g5b
+ lane7 lane6 lane5 lane4 lane3 lane2 lane1 lane0 err3 err2 err1 err0 vdd vss
ai [de do derr ckr0 ckr180] [xe xo xr c0 c180] bh_adc
ae xe c180 null null re reb bh_dff
ao xo c0   null null ro1 ro1b bh_dff
ao2 ro1 c180 null null ro rob bh_dff
ar xr c180 null null rr rrb bh_dff
ab [re ro rr] [ae ao ar] bh_dac
x1e ae ck3 ck3b e0 e1 vdd vss demux2
x2e e0 ck1g5 ck1g5b lane0 lane4 vdd vss demux2
x3e e1 ck1g5 ck1g5b lane2 lane6 vdd vss demux2
x1o ao ck3 ck3b o0 o1 vdd vss demux2
x2o o0 ck1g5 ck1g5b lane1 lane5 vdd vss demux2
x3o o1 ck1g5 ck1g5b lane3 lane7 vdd vss demux2
x1r ar ck3 ck3b r0 r1 vdd vss demux2
x2r r0 ck1g5 ck1g5b err0 err2 vdd vss demux2
x3r r1 ck1g5 ck1g5b err1 err3 vdd vss demux2
.ends demux
