s11: input match of the front end and the LNA's optimum source resistance
.include circuits/rxfront.sp
.include benches/fixture.inc
.param lo_dbm = -10
.param lo_on = 1
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
.param rsrc = 50
.param csrc = 1

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0

* RF source with a series reactance for the noise parameter sweep
* 4 nH in series with csrc gives -40 to +40 ohm at 2.45 GHz; csrc = 1 F is no reactance but the 4 nH.
vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rfr {rsrc}
lsrc rfr rfl {lsrc}
csrc rfl rfin {csrc}
* DC path for the pin, which only sees capacitors here
rdc rfin 0 1g noisy=0
.param lsrc = 1f

* lone Q1 unit for the small-signal record, base grounded
xq1unit cunit 0 eunit 0 npn13G2 Nx=10
vunit cunit 0 dc 0.7
iunit eunit eneg dc 100u
veneg eneg 0 dc -3

.control
set num_threads=1
op
* Q1 small-signal parameters
* The extracted core merges Q1's 32 devices into one unnamed device, so the record
* comes from a lone Nx=10 unit biased at a 32nd of Q1's emitter current (read across
* L_e's series resistance) and at Q1's collector-base voltage. L_e also carries the
* mirror and the monitor, 16 emitters each beside Q1's 320 at the same density.
let q1_ie = (320/352)*v(xdut.xpath.xle.mid)/@r.xdut.xpath.xle.r1[resistance]
let q1_vcb = v(xdut.xpath.xcore.xlna_mid) - v(xdut.xpath.lnab)
let unit_ie = q1_ie/32
alter iunit dc = $&unit_ie
alter vunit dc = $&q1_vcb
op
let q1_gm = 32*@q.xq1unit.qnpn13g2[gm]
let q1_rpi = 1/(32*@q.xq1unit.qnpn13g2[gpi])
let q1_rb = 1/(32*@q.xq1unit.qnpn13g2[gx])
let q1_cpi = 32*@q.xq1unit.qnpn13g2[cbe]
let q1_cmu = 32*(@q.xq1unit.qnpn13g2[cbc]+@q.xq1unit.qnpn13g2[cbcp])
let q1_ft = q1_gm/(2*pi*(q1_cpi+q1_cmu))
let q1_ic = 32*@q.xq1unit.qnpn13g2[ic]
let q1_ic_ma = 1e3*q1_ic
echo "q1_ic_ma = $&q1_ic_ma"
let q1_gm_ms = 1e3*q1_gm
echo "q1_gm_ms = $&q1_gm_ms"
echo "q1_rpi_ohm = $&q1_rpi"
echo "q1_rb_ohm = $&q1_rb"
let q1_cpi_ff = 1e15*q1_cpi
echo "q1_cpi_ff = $&q1_cpi_ff"
let q1_cmu_ff = 1e15*q1_cmu
echo "q1_cmu_ff = $&q1_cmu_ff"
let q1_ft_ghz = 1e-9*q1_ft
echo "q1_ft_ghz = $&q1_ft_ghz"

ac lin 21 2.4g 2.5g
let zin = v(rfin)/(-i(vrf))
let gamma = (zin - 50)/(zin + 50)
let s11 = db(gamma)
let s11_worst = vecmax(s11)
echo "s11_db = $&s11_worst"
set wr_vecnames
set wr_singlescale
wrdata s11_curve.txt s11

* noise factor at nine source impedances for the noise parameter fit
shell rm -f noise_points.txt
foreach r 25 50 100
  foreach x -40 0 40
    alterparam rsrc = $r
    alterparam lsrc = 4n
    let cx = 1/(2*pi*2.45e9*(2*pi*2.45e9*4e-9 - $x))
    alterparam csrc = $&cx
    reset
    noise v(xdut.lnaout) vrf lin 1 2.45g 2.45g
    let vn2 = inoise_spectrum^2
    echo "$r $x $&vn2" >> noise_points.txt
  end
end
.endc
.end
