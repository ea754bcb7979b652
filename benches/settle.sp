settle: TM=01 entered with the block charged to block_v, the TG's closing, and TM=00 again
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

* a block of 1 nF in place of the tester's 100 nF
* The precharge is an RC of some 40 kohm and the block, so its time scales with the
* block, and the post multiplies by 100. With 100 nF the run needs 25 ms of large steps,
* and ngspice stopped at the TG's closing with the step too small at one to three of the
* twelve points, depending on the step; with 1 nF the closing runs at 10 ns steps. The
* scaling is checked against 100 nF runs in the design notes, "The settle bench stopped
* at the TG's closing". Tied to MIXIN, 1 nF is as stiff as
* 100 nF against the node's picofarads.
.param c_block = 1n

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
* TM=01 from 10 us to 250 us, 1 ns edges: the limit of 20 ms is 200 us here, and the
* slowest corner closes the TG by 130 us
vtm0 tm0 0 pwl(0 0 10u 0 10.001u {vddd} 250u {vddd} 250.001u 0)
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
tran 1n 270u 0 10n
wrdata settle.txt all
.endc
.end
