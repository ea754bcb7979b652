* Common test fixture: 50 ohm sources, bench bias current and the IF load
* Parameters from the deck: lo_dbm, lo_on (0 or 1), t_rf (source start), atest_amp (test tone)
* and atest_ac (AC magnitude of the test source). ibias_ua is the bench current, 100 uA unless set,
* and c_block the tester's DC block on ATEST, 100 nF unless set.
* The RF source is in rf_source.inc, apart from this file, so that a bench can replace it.

.param ibias_ua = 100
.param c_block = 100n
.param alo = {lo_on*sqrt(8*100*1e-3*10**(lo_dbm/10))}

xdut rfin lop lon ifp ifn ibias atest tm0 tm1 vcc vddd 0 rxfront

* LO, 50 ohm a side, differential EMF alo
vlop lopsrc 0 dc 0 sin(0 {alo/2} 2.2g {t_rf})
vlon lonsrc 0 dc 0 sin(0 {-alo/2} 2.2g {t_rf})
rlop lopsrc lop 50
rlon lonsrc lon 50

* bench bias current into the reference diode
ibias 0 ibias {ibias_ua*1e-6}

* ATEST through 50 ohm and an external 100 nF DC block
vat atsrc 0 dc 0 ac {atest_ac} sin(0 {atest_amp} 10meg)
rat atsrc atblk 50
cat atblk atest {c_block}

* next-stage load, 2 kohm in parallel with 0.5 pF differential
rload ifp ifn 2k
cload ifp ifn 0.5p
