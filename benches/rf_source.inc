* RF source, 50 ohm, available power prf (dBm), rf_on 0 or 1, AC magnitude rf_ac, frequency frf_mhz
.param frf_mhz = 2450
.param arf = {rf_on*2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfsrc 0 dc 0 ac {rf_ac} sin(0 {arf} {frf_mhz*1e6} {t_rf})
rrf rfsrc rfin 50
