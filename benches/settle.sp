settle: time from entering TM=01 until the ATEST window closes the TG, block charged to block_v
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/rf_source.inc
.include benches/probes/hbt_rxfront.inc
.param lo_dbm = -10
.param lo_on = 0
.param prf = -46
.param rf_on = 0
.param rf_ac = 0
.param t_rf = 0
* no test tone: the run is about the block's charge, which the tone does not move
.param atest_amp = 0
.param atest_ac = 0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
* TM=01 from 10 us, 1 ns edge
vtm0 tm0 0 pwl(0 0 10u 0 10.001u {vddd})
vtm1 tm1 0 0

* the block's charge at the mode change
* A 1 ohm source holds ATEST at block_v until the mode change and lets go over 1 ns:
* 0 V on a fresh insertion, 1.2 V after a TM=10 force.
.param block_v = 0
vhold hold 0 pwl(0 1 10u 1 10.001u 0)
bhold 0 atest i = v(hold)*(block_v - v(atest))

.save v(xdut.xtm.tgh) v(xdut.mixin) v(atest) v(xdut.tstc)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
* 25 ms is six of the precharge's time constants of about 4 ms. Steps up to 0.5 us: with 2 us
* the TG's closing left the step too small at ss_cold, ff_hot and ss_bcs_hot.
tran 0.2u 25m 0 0.5u
wrdata settle.txt v(xdut.xtm.tgh) v(xdut.mixin) v(atest) v(xdut.tstc)
.endc
.end
