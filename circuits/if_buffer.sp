* Emitter-follower IF buffer with hv NMOS sinks
.subckt if_buffer INP INN OUTP OUTN IBF VCC GND

* collector feed
xrfeed VCC vcf GND rppd w=5u l=3.38u b=0     $ 190 ohm, 0.3 V at 1.6 mA keeps the followers' V_CE under 1.5 V at ss_hot
xcfeed vcf GND cap_cmim w=50u l=50u          $ 3.75 pF bypass, 0.2 ns with the feed resistor

* followers
xqfp vcf INP OUTP GND npn13G2 Nx=4           $ Nx=4 at 0.8 mA, 32 ohm output against the 1 kohm half load
xqfn vcf INN OUTN GND npn13G2 Nx=4           $ matches xqfp

* sinks
* The outputs follow VCC, so the sinks are hv NMOS rather than HBTs.
xmsp OUTP IBF GND GND sg13_hv_nmos w=64u l=1u ng=8 ad=13.6e-12 as=13.6e-12 pd=80u ps=80u      $ 8:1 to the reference, 0.8 mA
xmsn OUTN IBF GND GND sg13_hv_nmos w=64u l=1u ng=8 ad=13.6e-12 as=13.6e-12 pd=80u ps=80u      $ matches xmsp
xmsd IBF IBF GND GND sg13_hv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u  $ reference diode, 100 uA at about 1.1 V
.ends if_buffer
