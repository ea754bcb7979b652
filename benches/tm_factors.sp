tm_factors: the five factors of the test-mode gain prediction at one corner
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/rf_source.inc
.param lo_dbm = -10
.param lo_on = 0
.param prf = -46
.param rf_on = 0
.param rf_ac = 0
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 1
.param tm0_level = 1

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 {tm0_level*vddd}
vtm1 tm1 0 0

.save v(ifp) v(ifn) v(xdut.mixin) v(xdut.lodp) v(xdut.lodn) v(atest) v(xdut.xpath.xcore.xmix.ea) v(xdut.xpath.xcore.xmix.eb)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell rm -f factors_ac.txt

* TM=01 small-signal responses, quad held
foreach f 10e6 250e6 2.45e9
  ac lin 1 $f $f
  let mixin = v(xdut.mixin)
  let ifout = (v(ifp) - v(ifn))/v(xdut.mixin)
  let emit = (v(xdut.xpath.xcore.xmix.ea) - v(xdut.xpath.xcore.xmix.eb))/v(xdut.mixin)
  let a1 = mag(mixin)
  let a2 = mag(ifout)
  let a3 = mag(emit)
  echo "$f $&a1 $&a2 $&a3" >> factors_ac.txt
end

* normal mode, RF at -46 dBm and the LO on
alterparam tm0_level = 0
alterparam rf_on = 1
alterparam atest_ac = 0
alterparam lo_on = 1
reset
tran 5p 40n 0 5p
let vif = v(ifp) - v(ifn)
let vmix = v(xdut.mixin)
let vlo = v(xdut.lodp) - v(xdut.lodn)
wrdata factors_tran.txt vif vmix vlo
.endc
.end
