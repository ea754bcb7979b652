twotone: input-referred IIP3 of the whole front end, two tones 10 MHz apart
.include circuits/rxfront.sp
.include benches/fixture.inc
.param lo_dbm = -10
.param lo_on = 1
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
* tone level, dBm available a tone
.param ptone = -40
.param atone = {2*sqrt(2*50*1e-3*10**(ptone/10))}
* lower tone in MHz, with the upper one 10 MHz above it
.param frf_mhz = 2450

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0

* two tones in series behind one 50 ohm source resistance
vrf1 rfsrc rfmid dc 0 sin(0 {atone} {frf_mhz*1e6})
vrf2 rfmid 0 dc 0 sin(0 {atone} {(frf_mhz+10)*1e6})
rrf rfsrc rfin 50

.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* 20 ns to settle, then a 100 ns window: whole periods of every 10 MHz grid tone
tran 5p 120n 0 5p
let vif = v(ifp) - v(ifn)
wrdata twotone.txt vif
.endc
.end
