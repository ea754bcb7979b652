* testmode: mode pins, VCC level shifters, ATEST test gate and bias monitor switches

.subckt testmode TM0 TM1 TEST MON ATEST MIXIN MONC TSTH TSTL TSTC ILO VCC VDDD GND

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
* both sides high (TG PMOS on). The diode pulls TSP down as VCC rises, and the keeper
* then holds it at ground, so the part comes up in normal mode. It sets the state at
* power-up only: a test mode latched before VDDD is lost stays latched, because the
* diode's 1 to 2 uA cannot pull TSP down against XPTS2.
XNTB TSP TSP GND GND sg13_hv_nmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, so it costs 1 to 2 uA only while TSP is high; its gate cap holds TSP down on a fast ramp
XNTK TSP TSN GND GND sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off once XNTS1 pulls TSN low, so it never fights the latch

* TSTH and TSTL buffers
XNTH TSTH TSN GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XPTH TSTH TSN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility
XNTL TSTL TSP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XPTL TSTL TSP VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility

* LNA trickle switch, slewed
* Switching the LNA's 3.6 mA in a few nanoseconds swings its output by 0.5 V, which
* the coupling capacitor puts on MIXIN and took the IF followers to 1.9 V on entering
* TM=01. TSTC therefore ramps at about 3 V/us each way, so MIXIN moves by millivolts.
XNTC TSTC TSN GND GND sg13_hv_nmos w=0.3u l=12u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, sets the fall with XCTC
XPTC TSTC TSN VCC VCC sg13_hv_pmos w=0.3u l=5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, sets the rise with XCTC
XCTC TSTC GND cap_cmim w=26u l=26u $ 1 pF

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

* ATEST window
* The tester's 100 nF block can hold anything from 0 V to the 1.2 V of a TM=10 force,
* and MIXIN tied to that level took an HBT to 1.6 to 2.2 V. The TG therefore closes
* only once the block is within 81 to 109 mV below or 35 to 45 mV above MIXIN's own
* level, under half of what every HBT tolerates, and XRPRE brings the block there
* first. The thresholds come from the width ratios of the pairs. The window draws
* 10 uA, in TM=01 only.
XRISO mixsw mixs GND rppd w=0.5u l=96u b=0 $ 50 kohm, keeps the pairs' 30 fF off the RF node in TM=01
XMH1 oh ATEST sh GND sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ half of XMH2, so ATEST must be some 40 mV high to win
XMH2 dh mixs sh GND sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide, to keep the pair near weak inversion
XMHD dh dh VCC VCC sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
XMHM oh dh VCC VCC sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XMHD
XMHT sh ILO hte GND sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1/20 of the limiter reference; at 1 uA some TM=01 operating points went unsolved
XMHE hte TSTH GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ millivolts at 5 uA
XMHR oh TSTL GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the output low outside TM=01
XML1 dl ATEST sl GND sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide, to keep the pair near weak inversion
XML2 ol mixs sl GND sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ a fifth of XML1, so ATEST must be some 90 mV low to win
XMLD dl dl VCC VCC sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
XMLM ol dl VCC VCC sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XMLD
XMLT sl ILO lte GND sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMHT
XMLE lte TSTH GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMHE
XMLR ol TSTL GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMHR

* TG drive: TSTC and both window outputs high
* TSTC rather than TSTH enables the TG, so the window has settled for some 400 ns
* before the TG can close.
XGP1 TGL TSTC VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XGP2 TGL oh VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XGP1
XGP3 TGL ol VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XGP1
XGN1 TGL TSTC gn1 GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XGN2 gn1 oh gn2 GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XGN1
XGN3 gn2 ol GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XGN1
XGIN TGH TGL GND GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ near minimum because the load is static
XGIP TGH TGL VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility

* MIXIN sense and block precharge in TM=01
* Every femtofarad on MIXIN costs gain, so both switches are small devices whose
* sources alone face MIXIN in normal mode.
XMIS mixsw TSTH MIXIN GND sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries no DC current; narrower ones left the TM=01 operating point unsolved
XMPRE prein TSTH MIXIN GND sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 10 kohm, part of the precharge resistance
XRPRE prein ATEST GND rppd w=0.5u l=58.1u b=0 $ 30 kohm, with XMPRE a tenth of the block's error on MIXIN; charges 100 nF in 4.5 ms

* ATEST to MIXIN gate
XTGN MIXIN TGH ATEST GND sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 165 ohm at 0.9 V, shared drains face MIXIN to keep its load near 9 fF
XTGP MIXIN TGL ATEST VCC sg13_hv_pmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ small because it barely conducts at 0.9 V and only adds load

* Monitor switches
XMSA MONC MONH ATEST GND sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ 26 mV drop at 0.35 mA with 1.3 V of gate drive, 37 mV at ss, 85 C
XMSV MONC MONL VDDD GND sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ matches XMSA so both monitor paths drop the same

.ends testmode
