tm11: the reserved code must run exactly as normal mode
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/rf_source.inc
.param lo_dbm = -10
.param lo_on = 1
.param prf = -46
.param rf_on = 1
.param rf_ac = 0
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
.param tm_level = 1

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 {tm_level*vddd}
vtm1 tm1 0 {tm_level*vddd}

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p 40n 0 5p
let vif = v(ifp) - v(ifn)
wrdata if_tm11.txt vif
alterparam tm_level = 0
reset
tran 5p 40n 0 5p
let vif = v(ifp) - v(ifn)
wrdata if_tm00.txt vif
.endc
.end
