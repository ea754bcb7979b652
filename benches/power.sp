power: idle supply power of VCC and VDDD in normal mode
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/rf_source.inc
.param lo_dbm = -10
.param lo_on = 1
.param prf = -46
.param rf_on = 0
.param rf_ac = 0
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0

.save i(vcc) i(vddd) v(vcc) v(vddd)

.control
set num_threads=1
tran 5p 10n 0 5p
* average over 5 ns, whole LO periods (11 at 2.2 GHz)
meas tran ivcc avg i(vcc) from=5n to=10n
meas tran ivddd avg i(vddd) from=5n to=10n
let supply_power = -(v(vcc)*i(vcc) + v(vddd)*i(vddd))
meas tran pavg avg supply_power from=5n to=10n
let power_mw = 1e3*pavg
let ivcc_ma = -1e3*ivcc
let ivddd_ua = -1e6*ivddd
echo "icc_ma = $&ivcc_ma"
echo "iddd_ua = $&ivddd_ua"
echo "power_mw = $&power_mw"
.endc
.end
