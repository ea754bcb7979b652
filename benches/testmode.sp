testmode: TM=01 static gain at 10 MHz, then the normal-mode mixer-and-buffer conversion gain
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
.param atest_amp = 0.02
.param atest_ac = 0
.param tm0_level = 1

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 pwl(0 {tm0_start} 10n {tm0_start} 11n {tm0_level*vddd})
vtm1 tm1 0 0

* the block held at block_v, from TM=00
* With block_held = 1 the run enters TM=01 at 10 ns with the 100 nF block held at
* 0 V (a fresh insertion) or 1.2 V (after a TM=10 force) and records V_CE only:
* the TG stays open, so there is no static gain to read. Otherwise the block is
* free and the run starts settled in TM=01.
.param block_held = 0
.param block_v = 0
.param tm0_start = {tm0_level*vddd*(1 - block_held)}
vblock atest atheld dc {block_v}
rblock atheld atblk {1 + 1e12*(1 - block_held)}
vheld held 0 {block_held}

.save v(ifp) v(ifn) v(atest) v(xdut.mixin) v(xdut.tsth) v(xdut.lodp) v(xdut.lodn) v(xdut.xtm.tgh) v(held)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
if v(held) > 0.5
  * TM=01 from TM=00 with the block held, past the LNA's slewed switch
  tran 50p 2500n 0 1n
  set numdgt=12
  wrdata nodes_held.txt all
else
  * TM=01, 10 MHz tone at ATEST, LO pins quiet
  tran 50p 200n 0 50p
  let vif = v(ifp) - v(ifn)
  let vmix = v(xdut.mixin)
  wrdata tm01.txt vif vmix
  wrdata nodes_tm01.txt all

  * normal mode, RF at -46 dBm and the LO on
  alterparam tm0_level = 0
  alterparam atest_amp = 0
  alterparam rf_on = 1
  alterparam lo_on = 1
  reset
  tran 5p 40n 0 5p
  let vif = v(ifp) - v(ifn)
  let vmix = v(xdut.mixin)
  wrdata normal.txt vif vmix
end
.endc
.end
