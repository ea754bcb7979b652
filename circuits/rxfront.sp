* akebi-rxfront top level: blocks, inductors, coupling capacitors and wire load estimates
.subckt rxfront RFIN LOP LON IFP IFN IBIAS ATEST TM0 TM1 VCC VDDD GND

* mode logic and test mode
xdec TM0 TM1 test mon VDDD GND tm_decode
xtm TM0 TM1 test mon ATEST mixin monc tsth tstl VCC VDDD GND testmode

* bias
xbias IBIAS tsth ilna imix ilo iif VCC GND bias

* LNA, 2.5 pF input DC block; with the 5 kohm base feed it sets a 12 ns start-up
xcin RFIN rfb cap_cmim w=40.8u l=40.8u
* L_b cancels the input reactance, L_e near R_S/omega_T
xlb rfb lnab inductor l=4.4n
xle lnae GND inductor l=0.9n
xlna lnab lnae lnaout ilna monc VCC GND lna
* 1.5 pF coupling, 43 ohm at 2.45 GHz against the mixer's high input impedance
xcc lnaout mixin cap_cmim w=31.6u l=31.6u

* LO limiter
xlo LOP LON lodp lodn ilo tsth tstl VCC GND lo_limiter

* mixer, L_T to ground from the shared emitter node
xmix mixin lodp lodn ifip ifin tail imix monc VCC GND mixer
xlt tail GND inductor l=5n

* IF buffer
xbuf ifip ifin IFP IFN iif VCC GND if_buffer

* estimated wire loads
* These stand in for the routing between blocks until the core is drawn.
cw_lnaout lnaout GND 20f
cw_mixin mixin GND 15f
cw_lodp lodp GND 15f
cw_lodn lodn GND 15f
cw_ifip ifip GND 10f
cw_ifin ifin GND 10f
cw_tail tail GND 10f
.ends rxfront
