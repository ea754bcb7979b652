conv: conversion gain and compression of the whole front end from its operating point
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/rf_source.inc
.include benches/probes/hbt_rxfront.inc
.param lo_dbm = -10
.param lo_on = 1
.param prf = -46
.param rf_on = 1
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
.param rf_ac = 0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

tran 5p 40n 0 5p
let vif = v(ifp) - v(ifn)
wrdata if_small.txt vif

alterparam prf = -26
reset
tran 5p 40n 0 5p
let vif = v(ifp) - v(ifn)
wrdata if_large.txt vif
wrdata nodes_large.txt all
.endc
.end
