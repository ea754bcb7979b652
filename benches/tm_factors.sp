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

* test current across the quad collectors
* The quad's collector current cannot be read as a branch current, so we find it by
* injection: this source gives the impedance of the IF nodes, and the signal run's IF
* voltage over that impedance is the current the quad delivers into an AC short.
* The same source gives the IF response, from the quad collectors to the IF output.
iinj xdut.xpath.ifin xdut.xpath.ifip dc 0 ac 0

.save v(ifp) v(ifn) v(xdut.mixin) v(xdut.lodp) v(xdut.lodn) v(atest)
+ v(xdut.xpath.xcore.xmix_ea) v(xdut.xpath.xcore.xmix_eb) v(xdut.xpath.ifip) v(xdut.xpath.ifin)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell rm -f factors_ac.txt

* TM=01 small-signal responses, quad held
* ea and eb are named as in the extracted core (the schematic calls them xmix.ea, xmix.eb).
* The transconductor current is the differential emitter voltage over R_E, and R_E
* drops out of the 2.45 GHz against 10 MHz ratio. We take the emitter current rather
* than the collector current so that the pair's own base current is counted here,
* because the input-response term stops at the emitters.
foreach f 10e6 250e6 2.45e9
  set row = "$f"

  ac lin 1 $f $f
  let mixin = v(xdut.mixin)
  let ifout = v(ifp) - v(ifn)
  let emit = v(xdut.xpath.xcore.xmix_ea) - v(xdut.xpath.xcore.xmix_eb)
  let quad = v(xdut.xpath.ifip) - v(xdut.xpath.ifin)
  foreach name mixin ifout emit quad
    let part = real($name)
    set row = "$row $&part"
    let part = imag($name)
    set row = "$row $&part"
  end

  alter vat acmag=0
  alter iinj acmag=1
  ac lin 1 $f $f
  let quad = v(xdut.xpath.ifip) - v(xdut.xpath.ifin)
  let ifout = v(ifp) - v(ifn)
  foreach name quad ifout
    let part = real($name)
    set row = "$row $&part"
    let part = imag($name)
    set row = "$row $&part"
  end
  alter iinj acmag=0
  alter vat acmag=1

  echo "$row" >> factors_ac.txt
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
