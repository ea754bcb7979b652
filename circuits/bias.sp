* Mirror bias block: one npn reference, hv PMOS current outputs
.subckt bias IBIAS TSTH ILNA IMIX ILO IIF VCC GND

* reference
xqref IBIAS IBIAS eref GND npn13G2 Nx=1      $ one emitter at the 100 uA bench current
xrref eref GND GND rppd w=1u l=11.27u b=0    $ 3 kohm, 0.3 V of degeneration

* sink leg into the PMOS diode
xqs cs IBIAS es GND npn13G2 Nx=1             $ copies the reference, 100 uA
xrs es GND GND rppd w=1u l=11.27u b=0        $ 3 kohm, as xrref
xrc pg cs GND rppd w=1u l=7.42u b=0          $ 2 kohm drop, holds xqs's V_CE near 1 V and out of saturation at ss_cold
xmpd pg pg VCC VCC sg13_hv_pmos w=40u l=1u ng=8 ad=8.5e-12 as=8.5e-12 pd=48u ps=48u    $ 8 units of 5 um by 1 um at 12.5 uA, V_SG 1.04 V

* current outputs
xmpl lnam pg VCC VCC sg13_hv_pmos w=70u l=1u ng=14 ad=14.9e-12 as=14.9e-12 pd=84u ps=84u    $ LNA 175 uA, 14 units
xmsw ILNA TSTH lnam VCC sg13_hv_pmos w=10u l=0.45u ng=2 ad=2.1e-12 as=2.1e-12 pd=12u ps=12u    $ opens the LNA leg in TM=01, a few mV of drop
xmpt ILNA pg VCC VCC sg13_hv_pmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u     $ 5 uA trickle that stays on, 0.1 mA in the LNA
xmpm IMIX pg VCC VCC sg13_hv_pmos w=50u l=1u ng=10 ad=10.6e-12 as=10.6e-12 pd=60u ps=60u    $ mixer replica 125 uA, 10 units
xmpo ILO pg VCC VCC sg13_hv_pmos w=40u l=1u ng=8 ad=8.5e-12 as=8.5e-12 pd=48u ps=48u        $ limiter reference 100 uA, 8 units
xmpi IIF pg VCC VCC sg13_hv_pmos w=40u l=1u ng=8 ad=8.5e-12 as=8.5e-12 pd=48u ps=48u        $ buffer reference 100 uA, 8 units
.ends bias
