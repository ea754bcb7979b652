* CML LO limiter for the Gilbert mixer switching quad
.subckt lo_limiter LOP LON OUTP OUTN IREF HOLD VCC GND

* input termination and coupling
XRTERM LOP LON GND rppd w=10u l=3.58u b=0          $ 100 ohm differential match
XCINP LOP BASEP cap_cmim w=26u l=26u               $ 1 pF, small loss into the 10k bias feed
XCINN LON BASEN cap_cmim w=26u l=26u               $ 1 pF, matches XCINP

* input bias
* The bases are biased from the stage 1 output common mode, so the input pair sits
* at zero DC base-collector voltage at every corner.
XRTAPP MIDP BIAS GND rppd w=0.5u l=11.4u b=0       $ 6k, light load on stage 1
XRTAPN MIDN BIAS GND rppd w=0.5u l=11.4u b=0       $ 6k, matches XRTAPP
XCBIAS BIAS GND cap_cmim w=36u l=36u               $ 2 pF, filters the 2f ripple
XRBP BIAS BASEP GND rppd w=0.5u l=19.2u b=0        $ 10k, high against the pin side
XRBN BIAS BASEN GND rppd w=0.5u l=19.2u b=0        $ 10k, matches XRBP

* hold
* HOLD pulls BASEN about 0.4 V below BASEP through a 10k/36k divider, which is
* enough to switch both stages fully with the LO quiet.
XRHOLD BASEN HOLDPULL GND rppd w=0.5u l=69.8u b=0  $ 36k, sets the hold offset
XMHOLD HOLDPULL HOLD GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ minimum size, on-resistance small against 36k

* stage 1 load and level shift
XRSHIFT1 VCC TOP1 GND rppd w=2u l=4.17u b=0       $ 575 ohm at 0.8 mA, rppd like the mixer's R_D*I_0
XRL1P TOP1 MIDP GND rppd w=2u l=3.59u b=0          $ 500 ohm, 0.4 V differential peak
XRL1N TOP1 MIDN GND rppd w=2u l=3.59u b=0          $ 500 ohm, matches XRL1P

* stage 1 pair
XQ1A MIDN BASEP EMIT1 GND npn13G2 Nx=2             $ 0.4 mA per Nx when switched, light load on the pins
XQ1B MIDP BASEN EMIT1 GND npn13G2 Nx=2             $ matches XQ1A

* stage 2 load and level shift
XRSHIFT2 VCC TOP2 GND rppd w=4u l=5.05u b=0       $ 345 ohm at 1.6 mA, rppd like the mixer's R_D*I_0
XRL2P TOP2 OUTP GND rppd w=4u l=2.62u b=0          $ 188 ohm, 0.3 V differential peak
XRL2N TOP2 OUTN GND rppd w=4u l=2.62u b=0          $ 188 ohm, matches XRL2P

* stage 2 pair
XQ2A OUTN MIDP EMIT2 GND npn13G2 Nx=4              $ 0.4 mA per Nx when switched, edges under 70 ps
XQ2B OUTP MIDN EMIT2 GND npn13G2 Nx=4              $ matches XQ2A

* tail sinks
* We use an hv NMOS mirror because the base current of an npn mirror drifts
* with temperature and moves the shift current by up to 7 %. All three devices
* use the same 10u/1u finger.
XMREF IREF IREF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u            $ 100 uA, about 1.1 V on IREF
XCREF IREF GND cap_cmim w=26u l=26u                                                                  $ 1 pF, holds the gate line against tail ripple
XMT1 EMIT1 IREF GND GND sg13_hv_nmos w=80u l=1u ng=8 ad=16.7p as=16.7p pd=93.3u ps=93.3u           $ 8x, 0.8 mA
XMT2 EMIT2 IREF GND GND sg13_hv_nmos w=160u l=1u ng=16 ad=31.9p as=31.9p pd=176.4u ps=176.4u       $ 16x, 1.6 mA
.ends lo_limiter
