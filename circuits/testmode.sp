* testmode: mode pins, VCC level shifters, ATEST test gate and bias monitor switches

.subckt testmode TM0 TM1 TEST MON ATEST MIXIN MONC TSTH TSTL VCC VDDD GND

* Mode pin pull-downs
XPD0 TM0 VDDD GND GND sg13_lv_nmos w=0.15u l=50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 50 um channel keeps the sink under 1 uA at ff, -40 C
XPD1 TM1 VDDD GND GND sg13_lv_nmos w=0.15u l=50u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ matches XPD0

* Low-voltage complements
XNTI TESTB TEST GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one small shifter gate
XPTI TESTB TEST VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS for mobility
XNMI MONB MON GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one small shifter gate
XPMI MONB MON VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS for mobility

* TEST level shifter
XNTS1 TSN TEST GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ must overpower the latch PMOS with only 1.08 V of gate drive
XNTS2 TSP TESTB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XNTS1 for a symmetric latch
XPTS1 TSN TSP VCC VCC sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak and long so the pull-downs always win
XPTS2 TSP TSN VCC VCC sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ matches XPTS1 for a symmetric latch

* TEST shifter rest state
* Without VDDD neither input pull-down conducts and the bare latch came up with
* both sides high (TG PMOS on). The diode pulls TSP down first, and the keeper
* then holds it at ground, so the part rests in normal mode.
XNTB TSP TSP GND GND sg13_hv_nmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, so it costs 1 to 2 uA only while TSP is high; its gate cap holds TSP down on a fast ramp
XNTK TSP TSN GND GND sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off once XNTS1 pulls TSN low, so it never fights the latch

* TSTH and TSTL buffers
XNTH TSTH TSN GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XPTH TSTH TSN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility
XNTL TSTL TSP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XPTL TSTL TSP VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility

* MON level shifter
XNMS1 MSN MON GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sized like the TEST shifter
XNMS2 MSP MONB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sized like the TEST shifter
XPMS1 MSN MSP VCC VCC sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sized like the TEST shifter
XPMS2 MSP MSN VCC VCC sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sized like the TEST shifter

* MON shifter rest state, as the TEST shifter's
XNMB MSP MSP GND GND sg13_hv_nmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XNTB
XNMK MSP MSN GND GND sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XNTK

* Monitor switch gate drivers
XNMH MONH MSN GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XPMH MONH MSN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility
XNML MONL MSP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XPML MONL MSP VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility

* ATEST to MIXIN gate
XTGN MIXIN TSTH ATEST GND sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 165 ohm at 0.9 V, shared drains face MIXIN to keep its load near 9 fF
XTGP MIXIN TSTL ATEST VCC sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ small because it barely conducts at 0.9 V and only adds load

* Monitor switches
XMSA MONC MONH ATEST GND sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ 26 mV drop at 0.35 mA with 1.3 V of gate drive, 37 mV at ss, 85 C
XMSV MONC MONL VDDD GND sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ matches XMSA so both monitor paths drop the same

.ends testmode
