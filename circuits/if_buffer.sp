* Emitter-follower IF buffer with hv NMOS sinks
.subckt if_buffer INP INN OUTP OUTN IBF VCC GND

* collector feed
xrfeed VCC vcf GND rppd w=20u l=2.96u b=0    $ 42 ohm, 0.25 V at 6 mA
xcfeed vcf GND cap_cmim w=50u l=50u          $ 3.75 pF bypass, 0.2 ns with the feed resistor

* followers
xqfp vcf INP OUTP GND npn13G2 Nx=10          $ 3 mA a side keeps the followers out of the IM3 budget
xqfn vcf INN OUTN GND npn13G2 Nx=10          $ matches xqfp

* sinks
* The outputs follow VCC, so the sinks are hv NMOS rather than HBTs.
xmsp OUTP IBF GND GND sg13_hv_nmos w=240u l=1u ng=30 ad=49.6e-12 as=49.6e-12 pd=290u ps=290u  $ 30:1 to the reference, 3 mA
xmsn OUTN IBF GND GND sg13_hv_nmos w=240u l=1u ng=30 ad=49.6e-12 as=49.6e-12 pd=290u ps=290u  $ matches xmsp
xmsd IBF IBF GND GND sg13_hv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u  $ reference diode, 100 uA at about 1.1 V
.ends if_buffer
