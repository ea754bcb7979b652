blocker: a CW blocker at RFIN, then the small-signal gain after it ends
.include circuits/rxfront.sp
.include benches/fixture.inc
.include benches/probes/hbt_rxfront.inc
.param lo_dbm = -10
.param lo_on = 1
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
.param frf_mhz = 2450
* wanted level before and after, and the blocker's level, dBm available
.param prf = -46
.param pblk_dbm = -10
.param arf = {2*sqrt(2*50*1e-3*10**(prf/10))}
.param ablk = {2*sqrt(2*50*1e-3*10**(pblk_dbm/10))}

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0

* one source whose level steps up to the blocker from 40 to 70 ns, with 1 ns ramps
venv env 0 pwl(0 0 40n 0 41n 1 70n 1 71n 0)
brf rfsrc 0 v = ({arf} + ({ablk} - {arf})*v(env))*sin(2*pi*{frf_mhz*1e6}*time)
rrf rfsrc rfin 50

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

tran 5p 191n 0 5p
let vif = v(ifp) - v(ifn)
wrdata if.txt vif
wrdata nodes.txt all
.endc
.end
