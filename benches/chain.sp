chain: the whole front end from a supply ramp, mode set through the logic, then the conversion gain
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/rf_source.inc
.param lo_dbm = -10
.param lo_on = 1
.param prf = -46
.param rf_on = 1
.param rf_ac = 0
.param t_rf = 80n
.param atest_amp = 0
.param atest_ac = 0

* supplies ramp up in 2 ns, the bench bias current is on from the start
vcc vcc 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
* mode pins driven low by the tester, TM = 00
vtm0 tm0 0 0
vtm1 tm1 0 0

.save v(ifp) v(ifn) v(xdut.test) v(xdut.mon) v(xdut.tsth)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p 120n 0 5p uic
let vif = v(ifp) - v(ifn)
wrdata chain.txt vif
meas tran tsth_end find v(xdut.tsth) at=79n
meas tran test_end find v(xdut.test) at=79n
.endc
.end
