tm10: bias monitor current at ATEST against the LNA and mixer currents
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
.param atest_ac = 0
.param tm1_level = 1

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 {tm1_level*vddd}
* the tester forces ATEST to 1.2 V and reads the current
vforce atest 0 1.2

.control
set num_threads=1
op
* LNA and mixer currents from the drops across the series resistance of L_e and L_T,
* which sit outside the core. L_e carries Q1's 320 emitters and the mirror's and
* monitor's 16 each at one density.
let i_lna = (320/352)*v(xdut.xpath.xle.mid)/@r.xdut.xpath.xle.r1[resistance]
let i_mix = v(xdut.xpath.xlt.mid)/@r.xdut.xpath.xlt.r1[resistance]
let i_mon = -i(vforce)
let monitor_error_pct = 100*(i_mon/((i_lna + i_mix)/20) - 1)
let i_mon_ua = 1e6*i_mon
let i_lna_ua = 1e6*i_lna
* Shell variables carry the figures across the second operating point.
set i_mon_ua = "$&i_mon_ua"
set monitor_error_pct = "$&monitor_error_pct"
set i_lna_mon = "$&i_lna"
set i_lna_ua = "$&i_lna_ua"

* the same operating point in normal mode, for the bias shift
alterparam tm1_level = 0
reset
op
let i_lna_normal = (320/352)*v(xdut.xpath.xle.mid)/@r.xdut.xpath.xle.r1[resistance]
let i_atest_normal_ua = 1e6*abs(i(vforce))
* A part whose LNA carries nothing reads -100% here instead of stopping on a division by zero.
let bias_shift_pct = 100*($i_lna_mon/(i_lna_normal + 1e-15) - 1)
echo "i_mon_ua = $i_mon_ua"
echo "i_lna_ua = $i_lna_ua"
echo "monitor_error_pct = $monitor_error_pct"
echo "bias_shift_pct = $&bias_shift_pct"
echo "i_atest_normal_ua = $&i_atest_normal_ua"
.endc
.end
