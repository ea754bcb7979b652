* Mirror bias block: one npn reference, hv PMOS current outputs
.subckt bias IBIAS TSTH ILNA IMIX ILO IIF VCC GND

* reference diode with 0.3 V of degeneration
xqref IBIAS IBIAS eref GND npn13G2 Nx=1
xrref eref GND GND rppd w=1u l=11.27u b=0

* sink leg into the PMOS diode
* 2 kohm collector drop and 0.3 V of degeneration hold this V_CE under 1.3 V
* at ff, while V_SG of 1.3 V at ss_cold still leaves it out of saturation
xqs cs IBIAS es GND npn13G2 Nx=1
xrs es GND GND rppd w=1u l=11.27u b=0
xrc pg cs GND rppd w=1u l=7.42u b=0
* PMOS unit is a 5 um by 1 um finger at 12.5 uA; the diode takes 8
xmpd pg pg VCC VCC sg13_hv_pmos w=40u l=1u ng=8 ad=8.5e-12 as=8.5e-12 pd=48u ps=48u

* LNA, 175 uA (14 units) switched off in TM=01 and a 5 uA trickle that stays on
xmpl lnam pg VCC VCC sg13_hv_pmos w=70u l=1u ng=14 ad=14.9e-12 as=14.9e-12 pd=84u ps=84u
xmsw ILNA TSTH lnam VCC sg13_hv_pmos w=10u l=0.45u ng=2 ad=2.1e-12 as=2.1e-12 pd=12u ps=12u
xmpt ILNA pg VCC VCC sg13_hv_pmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u

* mixer replica 125 uA (10 units), limiter and buffer references 100 uA (8 units)
xmpm IMIX pg VCC VCC sg13_hv_pmos w=50u l=1u ng=10 ad=10.6e-12 as=10.6e-12 pd=60u ps=60u
xmpo ILO pg VCC VCC sg13_hv_pmos w=40u l=1u ng=8 ad=8.5e-12 as=8.5e-12 pd=48u ps=48u
xmpi IIF pg VCC VCC sg13_hv_pmos w=40u l=1u ng=8 ad=8.5e-12 as=8.5e-12 pd=48u ps=48u
.ends bias
