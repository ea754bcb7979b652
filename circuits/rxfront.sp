* akebi-rxfront top level: blocks, inductors, coupling capacitors and wire load estimates
.subckt rxfront RFIN LOP LON IFP IFN IBIAS ATEST TM0 TM1 VCC VDDD GND

* mode logic and test mode
xdec TM0 TM1 test mon VDDD GND tm_decode
xtm TM0 TM1 test mon ATEST mixin monc tsth tstl VCC VDDD GND testmode

* bias
xbias IBIAS tsth ilna imix ilo iif VCC GND bias

* signal path
xin RFIN lnaout ilna monc VCC GND rf_input
xlo LOP LON lodp lodn ilo tsth tstl VCC GND lo_limiter
xif lnaout mixin lodp lodn IFP IFN imix iif monc VCC GND if_chain
.ends rxfront

* LNA with its DC block and inductors
.subckt rf_input RFIN OUT IBL MONC VCC GND
xcin RFIN rfb cap_cmim w=40.8u l=40.8u     $ 2.5 pF DC block, 12 ns start-up with the 5 kohm base feed
xlb rfb lnab inductor l=4.4n               $ cancels the input reactance with the DC block
xle lnae GND inductor l=0.9n               $ near R_S/omega_T for a 50 ohm real part
xlna lnab lnae OUT IBL MONC VCC GND lna
* estimated wire load, until the core is drawn
cw_out OUT GND 20f
.ends rf_input

* coupling, mixer, L_T and IF buffer
.subckt if_chain IN MIXIN LODP LODN IFP IFN IBM IBF MONC VCC GND
xcc IN MIXIN cap_cmim w=31.6u l=31.6u      $ 1.5 pF, 43 ohm at 2.45 GHz against the mixer's high input impedance
xmix MIXIN LODP LODN ifip ifin tail IBM MONC VCC GND mixer
xlt tail GND inductor l=5n                 $ 5 nH, resonated at 2.45 GHz by the mixer's tail capacitor
xbuf ifip ifin IFP IFN IBF VCC GND if_buffer
* estimated wire loads, until the core is drawn
cw_mixin MIXIN GND 15f
cw_lodp LODP GND 15f
cw_lodn LODN GND 15f
cw_ifip ifip GND 10f
cw_ifin ifin GND 10f
cw_tail tail GND 10f
.ends if_chain
