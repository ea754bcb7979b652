* Emitter-follower IF buffer with hv NMOS sinks
.subckt if_buffer INP INN OUTP OUTN IBF VCC GND

* collector feed drop, 0.3 V at 1.6 mA, keeps V_CE under 1.5 V at ss_hot
xrfeed VCC vcf GND rppd w=5u l=3.38u b=0
xcfeed vcf GND cap_cmim w=50u l=50u

* followers, Nx=4 at 0.8 mA
xqfp vcf INP OUTP GND npn13G2 Nx=4
xqfn vcf INN OUTN GND npn13G2 Nx=4

* sinks, 8:1 to the 100 uA reference; hv devices since the outputs follow VCC
xmsp OUTP IBF GND GND sg13_hv_nmos w=64u l=1u ng=8 ad=13.6e-12 as=13.6e-12 pd=80u ps=80u
xmsn OUTN IBF GND GND sg13_hv_nmos w=64u l=1u ng=8 ad=13.6e-12 as=13.6e-12 pd=80u ps=80u
xmsd IBF IBF GND GND sg13_hv_nmos w=8u l=1u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
.ends if_buffer
