s11_core: input match of the front end around the extracted core
* The extracted core merges Q1's 32 parallel devices and drops their names, so
* this deck reads S11 alone. The Q1 small-signal figures stay with benches/s11.sp.
.include circuits/rxfront.sp
.include benches/fixture.inc
.param lo_dbm = -10
.param lo_on = 1
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
.param prf = -60
.param rf_on = 0
.param rf_ac = 1
.include benches/rf_source.inc

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0
* DC path for the pin, which only sees capacitors here
rdc rfin 0 1g noisy=0

.control
set num_threads=1
op
ac lin 21 2.4g 2.5g
let zin = v(rfin)/(-i(vrf))
let gamma = (zin - 50)/(zin + 50)
let s11 = db(gamma)
let s11_worst = vecmax(s11)
echo "s11_db = $&s11_worst"
.endc
.end
