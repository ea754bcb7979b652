modes: run-time mode changes TM 00, 01, 00, 10, 00 with the tester's ATEST block, V_CE and gain recovery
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

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* mode pins with 1 ns edges: TM=01 from 100 ns to 2.1 us, TM=10 from 3.2 to 3.5 us
vtm0 tm0 0 pwl(0 0 100n 0 101n {vddd} 2100n {vddd} 2101n 0)
vtm1 tm1 0 pwl(0 0 3200n 0 3201n {vddd} 3500n {vddd} 3501n 0)

* the block's charge, worst cases
* The 100 nF block moves by well under a millivolt in this run, so it is held at
* block_v: 0 V on a fresh insertion, 1.2 V after a TM=10 force. The source sits
* across the fixture's capacitor, and 1 ohm in the loop keeps the step control off it
* (timestep too small at ss_hot without it).
.param block_v = 0
vblock atest atheld dc {block_v}
rblock atheld atblk 1

* the tester's 1.2 V force in TM=10, 1 ohm switched in over 1 ns
vforce_on force_on 0 pwl(0 0 3200n 0 3201n 1 3500n 1 3501n 0)
bforce 0 atest i = v(force_on)*(1.2 - v(atest))

* LO and RF in the gain windows only
* The mode changes run with the LO quiet, so only the windows need picosecond steps.
* What this bounds: every node that a mode change disturbs is followed for the full
* microsecond after each return to TM=00, and the LO and RF start 40 ns before that
* microsecond ends, as they do from the operating point in the first window, so the
* two windows differ only by what the mode change left behind. The windows run at the
* solver's own step, which reads about 0.3 dB under conv's 5 ps step, so only their
* differences are figures. With the LO on through the return from TM=01 as well, the
* transconductor peaked at 1.375 V at ff_hot against 1.265 V steady, under Q1's TM=01
* figure, which stays the largest. Windows: 0 to 40 ns (steady), 3.06 to 3.1 us (1 us after
* TM=01) and 4.46 to 4.5 us (1 us after TM=10), on a 20 ns grid where every tone
* crosses zero.
.param lo_emf = {sqrt(8*100*1e-3*10**(lo_dbm/10))}
.param rf_emf = {2*sqrt(2*50*1e-3*10**(prf/10))}
vgate gate 0 pwl(0 1 40n 1 40.001n 0
+ 3060n 0 3060.001n 1 3100n 1 3100.001n 0
+ 4460n 0 4460.001n 1 4500n 1)
blop 0 lop i = v(gate)*{lo_emf/100}*sin(2*pi*2.2e9*time)
blon 0 lon i = -v(gate)*{lo_emf/100}*sin(2*pi*2.2e9*time)
brf 0 rfin i = v(gate)*{rf_emf/50}*sin(2*pi*2.45e9*time)

.save v(xdut.tsth) v(xdut.tstc) v(xdut.xtm.tgh) v(xdut.mixin) v(atest)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
tran 5p 4500n 0 1n
let vif = v(ifp) - v(ifn)
wrdata modes.txt all
.endc
.end
