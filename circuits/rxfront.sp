* akebi-rxfront top level: core, inductors, limiter, IF buffer, mode logic and test mode
.subckt rxfront RFIN LOP LON IFP IFN IBIAS ATEST TM0 TM1 VCC VDDD GND

* mode logic and test mode
xdec TM0 TM1 test mon VDDD GND tm_decode
xtm TM0 TM1 test mon ATEST mixin monc tsth tstl tstc ilo VCC VDDD GND testmode

* signal path
xlo LOP LON lodp lodn ilo tsth VCC GND lo_limiter
xpath RFIN lnaout mixin lodp lodn IFP IFN IBIAS tstc ilo monc VCC GND rx_path
.ends rxfront

* core with its inductors and the IF buffer
* LNAOUT is brought out for the benches that split the chain between the LNA and the mixer.
.subckt rx_path RFIN LNAOUT MIXIN LODP LODN IFP IFN IBIAS TSTH ILO MONC VCC GND
xcore RFIN rfb lnab_core lnae_core LNAOUT MIXIN tail_core LODP LODN ifip ifin MONC IBIAS TSTH ILO iif vcc_core gnd_core core
xlb rfb lnab inductor l=4.4n               $ cancels the input reactance with the DC block
xle lnae GND inductor l=0.9n               $ near R_S/omega_T for a 50 ohm real part
xlt tail GND inductor l=5n                 $ 5 nH, resonated at 2.45 GHz by the mixer's tail capacitor
xbuf ifip ifin IFP IFN iif VCC GND if_buffer

* wire resistance inside the core, which its extraction leaves out
* Each value is the typical figure of scripts/wire_report.py for the path named, and the
* report fails when a value here differs from the drawing.
rw_lnae lnae_core lnae 0.112                 $ wire estimate: lna_emitter
rw_lnab lnab_core lnab 0.221                 $ wire estimate: lna_base
rw_vcc vcc_core VCC 0.358                    $ wire estimate: lna_vcc
rw_gnd gnd_core GND 0.320                    $ wire estimate: lna_gnd
rw_tail tail_core tail 0.353                 $ wire estimate: mixer_tail

* wire load estimates outside the core
cw_mixin MIXIN GND 10f
cw_lodp LODP GND 15f
cw_lodn LODN GND 15f
cw_ifip ifip GND 10f
cw_ifin ifin GND 10f
cw_tail tail GND 10f
cw_rfb rfb GND 10f
cw_lnab lnab GND 10f
.ends rx_path
