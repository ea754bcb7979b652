tm01_gmin: TM=01 device voltages at the default gmin and at a tenth of it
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
.param atest_amp = 0
.param atest_ac = 0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 {vddd}
vtm1 tm1 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option gmin=1e-12
tran 10p 1n 0 10p
wrdata nodes_gmin_default.txt all
* a leakage-defined node would move with gmin
option gmin=1e-13
tran 10p 1n 0 10p
wrdata nodes_gmin_low.txt all
.endc
.end
