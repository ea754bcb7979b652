sequence: supply order, VCC before VDDD and VDDD before VCC, the rest state without VDDD and its gain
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

* supply ramps, VCC first
* A VCC ramp under about 150 ns lifts MIXIN through the LNA's coupling capacitor
* while the limiter is still starting, and took the IF follower to 1.58 V at ss_cold
* with 100 ns. The ramps are therefore 200 ns, the shortest VCC rise time to allow.
.param t_rise = 200n
.param t_vcc = 0
.param t_vddd = 560n
vcc vcc 0 pwl(0 0 {t_vcc + 1n} 0 {t_vcc + 1n + t_rise} {vdd})
vddd vddd 0 pwl(0 0 {t_vddd + 1n} 0 {t_vddd + 1n + t_rise} {vddd})
vtm0 tm0 0 0
vtm1 tm1 0 0

* LO and RF in the gain windows only
* The ramps therefore see a quiet limiter, and V_CE with the LO running is conv's row.
* Both are injected as currents into their 50 ohm terminations, which is the same
* source as the fixture's, and gated on a 20 ns grid where every tone crosses zero.
* The windows are 500 to 540 ns (VDDD absent) and 1000 to 1040 ns (VDDD up).
.param windows_on = 1
.param lo_emf = {sqrt(8*100*1e-3*10**(lo_dbm/10))}
.param rf_emf = {2*sqrt(2*50*1e-3*10**(prf/10))}
vgate gate 0 pwl(0 0 500n 0 500.001n {windows_on} 540n {windows_on} 540.001n 0
+ 1000n 0 1000.001n {windows_on} 1040n {windows_on} 1040.001n 0)
blop 0 lop i = v(gate)*{lo_emf/100}*sin(2*pi*2.2e9*time)
blon 0 lon i = -v(gate)*{lo_emf/100}*sin(2*pi*2.2e9*time)
brf 0 rfin i = v(gate)*{rf_emf/50}*sin(2*pi*2.45e9*time)

.save v(vcc) v(vddd) v(xdut.tsth) v(xdut.tstl) v(xdut.xtm.monh) v(xdut.xtm.monl) v(xdut.mixin) v(atest)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* VCC up with VDDD at 0, then VDDD up
tran 5p 1040n 0 1n uic
let vif = v(ifp) - v(ifn)
wrdata vcc_first.txt all

* VDDD up with VCC at 0, then VCC up, LO quiet
alterparam t_vddd = 0
alterparam t_vcc = 200n
alterparam windows_on = 0
reset
tran 5p 700n 0 1n uic
wrdata vddd_first.txt all
.endc
.end
