* Drawn core: LNA, mixer and bias with the input DC block and the coupling capacitor
.subckt core RFIN RFB LNAB LNAE LNAOUT MIXIN TAIL LOP LON IFP IFN MONC IBIAS TSTH ILO IIF VCC GND

* input DC block and LNA
xcin RFIN RFB cap_cmim w=40.8u l=40.8u     $ 2.5 pF, 12 ns start-up with the 5 kohm base feed
xlna LNAB LNAE LNAOUT ilna MONC VCC GND lna

* coupling capacitor and mixer
xcc LNAOUT MIXIN cap_cmim w=31.6u l=31.6u  $ 1.5 pF, 43 ohm at 2.45 GHz against the mixer's high input impedance
xmix MIXIN LOP LON IFP IFN TAIL imix MONC VCC GND mixer

* bias
xbias IBIAS TSTH ilna imix ILO IIF VCC GND bias
.ends core
