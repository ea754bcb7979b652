akebi-rxfront datasheet
=======================

akebi-rxfront is the receive front end of a 2.4 GHz WLAN radio on IHP SG13G2. It
converts a 2.4 to 2.5 GHz signal at a 50 ohm pin to a 200 to 300 MHz differential IF
with a 2.2 GHz LO, from a 2.5 V supply and one 100 uA bench current. Two static pins
select a production test mode, in which a low-cost tester predicts the mixer's
conversion gain from a 10 MHz measurement and reads the bias currents.

::

               L_b                     R_L                LO limiter <== LOP/LON (2.2 GHz)
    RFIN --||--^^^--+            +--/\/--VCC                   |
    (50 ohm)        |   Q2       |                        quad (Q3..Q6)
                 Q1 +-----------OUT--||--+--> Q_A/Q_B ---------+--> R_D, C_IF --> followers ==> IFP/IFN
                    |                    |    (R_E to the tail,                     (2 kohm || 0.5 pF)
                   L_e           ATEST --TG    L_T || C_T to ground)
                    |
                   GND      bias <-- IBIAS        TM[1:0] --> tm_decode (VDDD) --> level shifters (VCC)

The LNA is an inductively degenerated npn13G2 cascode whose 320 emitters at 3.6 mA
put the optimum source resistance near 50 ohm at RFIN, so one network gives the noise
match and the power match. L_b (4.4 nH) and L_e (0.9 nH) are lumped inductors of
Q = 10 outside the core. R_L is 154 ohm, half rppd and half rsil, so its temperature
coefficient offsets the fall of Q1's g_m as it warms. Q1's bias mirror and the 1/20
monitor are Nx=4 units spread through Q1's array with their emitters on Q1's own
emitter node, so they share L_e and the emitter wiring with Q1. The mixer is a Gilbert cell with
80 ohm rsil emitter degeneration, 400 ohm rsil loads and 0.15 pF IF capacitors. Its
transconductor is driven single-ended with the other base bypassed, and the shared
emitter node returns through L_T (5 nH, resonated at 2.45 GHz). The bench current
across an rppd replica sets I_0 (R_E + 2 R_LT), so I_0 tracks 1/R_E and I_0 R_E stays
near 100 mV over temperature. A two-stage CML limiter drives the quad, and its output
common mode sits an rppd drop below VCC that follows R_D I_0, so the transconductor's
V_CE stays under 1.5 V at every corner. The IF followers run at 3 mA a side.

The LNA, mixer and bias are drawn as one cell, the core (408 by 334 um), which passes
the kit's DRC decks and LVS. Every transistor figure below is simulated with that core
extracted from its layout, and with the limiter, IF buffer, test-mode block, mode
logic and inductors as schematics. The extraction holds capacitance only, so the
resistance of the core's wiring is estimated from the drawing (*Wiring of the core*)
and placed in series with the core's LNAE, LNAB, VCC, GND and TAIL pins in the top
level.

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Description
=========  =========  ==========================================================================
RFIN       in         50 ohm RF, 2.4 to 2.5 GHz, DC-blocked on chip
LOP, LON   in         2.2 GHz LO, -10 to 0 dBm, 100 ohm differential, AC-coupled
IFP, IFN   out        IF, 200 to 300 MHz, into 2 kohm in parallel with 0.5 pF differential
IBIAS      in         100 uA from the bench into a diode-connected HBT
ATEST      in/out     TM=01: 10 MHz test tone through 50 ohm and an external DC block,
                      passed to the mixer input once the block has been precharged.
                      TM=10: forced to 1.2 V, carries the bias monitor current
TM0, TM1   in         static mode pins at VDDD levels, pulled down on chip
VCC        supply     2.5 V (2.375 to 2.625 V)
VDDD       supply     1.2 V for the mode logic (1.08 to 1.32 V)
GND        ground     ground and substrate
=========  =========  ==========================================================================

Absolute maximum ratings
------------------------

Beyond these the specification's rule that no HBT sees more than 1.5 V from collector
to emitter no longer holds, or no run covers the part. The ratings hold at the six
corners of *Electrical characteristics*. With ff devices and wcs passives at -40 C
they do not hold: an IF follower passes 1.5 V with a CW input just under the RF
rating (1.57 V at -22 dBm), and on the return from TM=10 to TM=00 with ATEST at 0 V
(1.56 V for under a nanosecond, against at most 1.41 V at the six corners). These
figures are ``signoff sim`` runs at commit efcde99 on the extracted core, described in
*Design notes*, "IF follower past 1.5 V at ff devices with wcs passives, cold", and
both cases stand in signoff/pending.

==============================  ==================  ================================================
Item                            Rating              Basis
==============================  ==================  ================================================
RF input at RFIN, CW            -21.9 dBm           first HBT at 1.5 V, ff_hot (blocker sweep)
VCC                             2.625 V             highest supply simulated
VDDD                            1.32 V              highest supply simulated
IBIAS                           90 to 110 uA        rows ibias_vce and ibias_gain; 1.505 V at 80 uA
Supply order                    either              sequence bench, both orders, every corner
VCC rise time, 0 to 2.5 V       200 ns or longer    sequence bench; 1.579 V at ss_cold with 100 ns
Mode changes at run time        any order           modes and settle benches, every corner
ATEST, DC                       0 to 1.2 V          modes, settle and testmode benches at both ends
ATEST, AC in TM=01              20 mV EMF, 50 ohm   testmode bench (10 MHz, through 100 nF)
==============================  ==================  ================================================

The RF rating lies below the 802.11g maximum input of -20 dBm and far below the
802.11b maximum of -10 dBm, at which the IF followers reach 1.73 to 2.05 V over the
corners and the transconductor 1.73 V at ff_hot (blocker sweep at 6bd442b, extracted
core). The small-signal gain recovers within 0.07 dB 100 ns after
such a blocker, so the part keeps working, but its HBTs are outside the 1.5 V rule
while the blocker lasts. The row blocker_vce stays open for this (*Design notes*, "A
blocker breaks the 1.5 V rule"). When VCC comes up with VDDD absent, the level
shifters rest in normal mode, so the supplies may come up in either order. If VDDD is
lost while the part is in TM=01 or TM=10, that mode stays latched until VDDD returns
with the pins low. With VDDD held at 0 V for 5 us in either mode every HBT stayed at or
under 1.41 V (``signoff sim`` at tt and ff_hot at commit efcde99 on the extracted core,
of the modes bench with VDDD so dropped). With the bench current at 80 uA one HBT reaches 1.505 V at ff_hot
(``make sweep-ibias`` at 27afdcb, extracted core), so the bench current must stay within 10% of
100 uA, where every HBT is at or under 1.5 V. A VCC ramp faster than 200 ns lifts the
mixer input through the LNA's coupling capacitor while the limiter is still starting:
at ss_cold 100 ns took an IF follower to 1.579 V and 150 ns read 1.362 V (*Design
notes*, "VCC rise time"). ATEST has been run held at 0 and 1.2 V in TM 00, 01 and 10 and
through every mode change, which is the range a tester's DC block can hold (0 V on a
fresh insertion, 1.2 V after the TM=10 force); no run covers a level outside it.

Operating modes
---------------

==  ============  =================================  =====================  ============================================
TM  Mode          LNA                                LO limiter             ATEST
==  ============  =================================  =====================  ============================================
00  normal        on, 3.6 mA                         follows LOP/LON        open
01  mixer test    0.1 mA trickle                     held, OUTP high        test tone to the mixer input
10  bias monitor  on                                 follows LOP/LON        monitor current, (I_LNA + I_MIX)/20
11  reserved      as 00                              as 00                  open
==  ============  =================================  =====================  ============================================

A floating TM pin reads 0. The mode may change at any time, with the tester's DC block
on ATEST holding anything from 0 V (a fresh insertion) to 1.2 V (after a TM=10 force).
On entering TM=01 the LNA's switch to its trickle current ramps at about 3 V/us, and
the gate from ATEST to the mixer input stays open until a window comparator finds the
block within 81 to 109 mV below or 35 to 45 mV above the mixer input's own level; a
30 kohm precharge, on in TM=01 only, brings it there in 7.3 to 12.7 ms over the
corners (row tm01_settle). Every HBT stays at or under 1.406 V through TM 00, 01, 00,
10, 00 with the block held at 0 or 1.2 V (row modes_vce) and through the precharge, the
gate's closing and the return to TM=00 (row settle_vce), and the normal-mode gain is
within 0.044 dB of its steady value 1 us after each return to TM=00 (row
modes_gain_recovery, CI run at ee43760 and ``signoff sim`` of the settle bench at
0d5e91e, both on the extracted core). The monitor devices conduct in every mode and only their
collectors are switched (to VDDD outside TM=10), so entering TM=10 moves the LNA
current by at most 0.34% (ff_hot, row tm10_bias_shift). The decoder, its testbenches and its run through the stock
OpenROAD flow are described in *Mode logic*.

Electrical characteristics
--------------------------

Minimum and maximum are over the corners tt, ss_cold, ss_hot, ff_cold, ff_hot and
ss_bcs_hot (ss devices with bcs passives at 85 C and 2.375 V), and over both LO
levels where the conditions name them. Typical is tt (2.5 V, 27 C) at an LO of
-10 dBm. Rows with mismatch samples give the range of eight fixed-seed samples at tt.
"Model" marks a figure of the cascade model below, fed by block runs of the extracted
core at the same corner. The logic rows come from the Icarus testbenches (RTL) and
from the routed gates of the stock flow, judged once.

.. generated run: scripts/doc_tables.py, do not edit below

The tables marked as generated come from signoff run signoff/rxfront.toml in the CI run at commit ee43760, whose circuit is unchanged since.

.. end of generated run

That run ended SIGNOFF FAIL: blocker_vce is unmet (it stands in signoff/pending), and
the settle bench of that commit stopped at one of its twelve points, so rows
tm01_settle and settle_vce are not in the tables; the rebuilt bench's figures are
quoted under "Operating modes". No release run has been made since commit ce86c34,
because blocker_vce is open. The sweeps, crossings and the figures quoted in prose
name their own runs.

.. generated characteristics: scripts/doc_tables.py, do not edit below

==========================================================  =============================================  =======  =========  =======  ====  =============  ==============
Parameter                                                   Conditions                                     Min      Typ        Max      Unit  Limit          Simulated on
==========================================================  =============================================  =======  =========  =======  ====  =============  ==============
Conversion gain, source EMF to IF load                      -46 dBm, LO -10 and 0 dBm                      17.1     20.13      21.04    dB    >= 16          extracted core
Conversion gain after a supply ramp, mode set by the logic  -46 dBm, LO -10 dBm                            17.05    19.61      20.46    dB    >= 16          extracted core
Conversion gain, 8 mismatch samples                         tt, LO -10 dBm                                 19.7                20.34    dB    >= 16          extracted core
Gain at -26 dBm against -46 dBm                             LO -10 and 0 dBm                               0.1345   0.1979     0.3469   dB    <= 1           extracted core
Cascade IIP3                                                2.45 and 2.46 GHz, -40 dBm a tone, LO -10 dBm  -12.16   -9.853     -8.132   dBm   >= -15         model
Cascade IIP3 of the whole circuit                           as above, LO -10 and 0 dBm                     -11.94   -9.995     -8.517   dBm   >= -15         extracted core
Model conversion gain against the transistors               -46 dBm, LO -10 dBm                            0.0202   0.0229     0.0266   dB    <= 0.8         model
DSB noise figure (estimate from .noise)                     LO -10 and 0 dBm                               2.529    3.21       4.516    dB    <= 5.5         extracted core
S11, worst over 2.4 to 2.5 GHz                                                                             -14.73   -13.62     -10.37   dB    <= -7          extracted core
S11, 8 mismatch samples                                     tt                                             -13.86              -13.08   dB    <= -7          extracted core
LNA optimum source resistance at RFIN                       2.45 GHz                                       44.63    51.8       60.1     ohm   recorded       extracted core
Least Edwards-Sinsky mu, 0.1 to 20 GHz                      LNA with its mixer load                        1.177    1.216      1.276          >= 1           extracted core
Largest HBT V_CE, normal mode                               -26 dBm, LO -10 and 0 dBm                      1.167    1.27       1.4      V     <= 1.5         extracted core
Largest HBT V_CE, TM=01                                                                                    1.237    1.323      1.406    V     <= 1.5         extracted core
Supply power, VCC and VDDD                                  normal mode                                    38.52    38.52      38.52    mW    <= 46          extracted core
Test-mode prediction error                                  LO -10 and 0 dBm                               0.035    0.1315     0.3498   dB    <= 1           extracted core
Test-mode prediction error, 8 mismatch samples              tt                                             0.0599              0.1956   dB    <= 1           extracted core
IFP - IFN DC difference in TM=01                                                                           0.322    0.458      0.547    mV    <= 150         extracted core
IFP - IFN DC difference in TM=01, 8 mismatch samples        tt                                             1.133               33.23    mV    <= 150         extracted core
TM=10 ATEST current against (I_LNA + I_MIX)/20              ATEST at 1.2 V                                 -4.324   -1.259     0.1922   %     >= -10, <= 10  extracted core
LNA current in TM=10 against TM=00                                                                         -0.3375  2.558e-05  0.05013  %     >= -1, <= 1    extracted core
Conversion gain in TM=11 against TM=00                                                                     0        0.0011     0.0011   dB    <= 0.1         extracted core
Mode logic testbench failures                               every code and power-up                        0        0          0              <= 0           RTL
Mode logic routing violations                               stock OpenROAD flow                            0        0          0              <= 0           routed gates
Mode logic worst slack, slow Liberty                        1.08 V, 125 C, 5% derate                       0.2752   0.2752     0.2752   ns    >= 0           routed gates
Mode logic worst slack, fast Liberty                        1.32 V, -40 C, 5% derate                       0.1167   0.1167     0.1167   ns    >= 0           routed gates
==========================================================  =============================================  =======  =========  =======  ====  =============  ==============

.. end of generated characteristics

HBT collector-emitter voltage
-----------------------------

No HBT may see more than 1.5 V. The table gives the largest V_CE of each device (its
parallel copies merged) over the corners and LO levels, with the run where it occurs.
*Results over the corners* lists every copy.

.. generated vce: scripts/doc_tables.py, do not edit below

=======================  ===================================  ========================================
HBT                      Normal mode, -26 dBm                 TM=01
=======================  ===================================  ========================================
xlo.xq1a                 1.116 (ss_cold LO 0)                 0.886 (ss_cold_block_held_1_block_v_0)
xlo.xq1b                 1.116 (ss_cold LO 0)                 1.223 (ss_cold_ibias_ua_110 LO -10)
xlo.xq2a                 1.059 (ss_cold_ibias_ua_110 LO -10)  0.834 (ss_cold_block_held_1_block_v_0)
xlo.xq2b                 1.063 (ss_cold_ibias_ua_110 LO -10)  0.958 (ss_cold_block_held_1_block_v_0)
xpath.xbuf.xqfn          1.391 (ss_cold_ibias_ua_110 LO -10)  1.155 (ss_cold_ibias_ua_110 LO -10)
xpath.xbuf.xqfp          1.393 (ss_cold_ibias_ua_110 LO -10)  1.286 (ss_cold_block_held_1_block_v_1.2)
xpath.xcore.xbias.xqref  0.863 (ss_cold_ibias_ua_110 LO -10)  0.863 (ss_cold_ibias_ua_110 LO -10)
xpath.xcore.xbias.xqs    1.283 (ff_hot_ibias_ua_90 LO -10)    1.284 (ff_hot_ibias_ua_90 LO -10)
xpath.xcore.xlna.xd1     0.866 (ss_cold LO 0)                 0.865 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xlna.xd2     0.865 (ss_cold_ibias_ua_90 LO -10)   0.865 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xlna.xq1     1.300 (ff_cold_ibias_ua_90 LO -10)   1.409 (ff_hot_ibias_ua_90 LO -10)
xpath.xcore.xlna.xq2     0.997 (ff_cold_ibias_ua_90 LO -10)   1.250 (ff_cold_block_held_1_block_v_0)
xpath.xcore.xlna.xqm     0.857 (ss_cold_ibias_ua_110 LO -10)  0.836 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xlna.xqmon   1.312 (ff_cold_ibias_ua_90 LO -10)   1.313 (ff_cold_block_held_1_block_v_0)
xpath.xcore.xmix.xq3     1.306 (ss_cold_ibias_ua_110 LO -10)  1.347 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xmix.xq4     1.295 (ss_cold LO 0)                 1.118 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xmix.xq5     1.307 (ss_cold_ibias_ua_110 LO -10)  1.119 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xmix.xq6     1.326 (ff_cold_ibias_ua_110 LO -10)  1.387 (ss_cold_block_held_1_block_v_0)
xpath.xcore.xmix.xqa     1.452 (ff_hot_ibias_ua_90 LO -10)    1.353 (ff_hot_block_held_1_block_v_0)
xpath.xcore.xmix.xqb     1.319 (ff_hot_ibias_ua_90 LO -10)    1.303 (ff_hot_ibias_ua_90 LO -10)
xpath.xcore.xmix.xqmm    1.223 (ff_cold_ibias_ua_90 LO -10)   1.232 (ff_cold_block_held_1_block_v_0)
xpath.xcore.xmix.xqr     0.903 (ss_cold_ibias_ua_110 LO -10)  0.877 (ss_cold_ibias_ua_110 LO -10)
=======================  ===================================  ========================================

.. end of generated vce

Cascade model
-------------

The model treats the front end as two stages split at the LNA output node: the LNA,
from the source EMF to that node, and the mixer with its IF buffer, from that node
to the IF load. The interstage is composed rather than read: the LNA is measured as an
open-circuit voltage V_oc behind its output impedance Z_out, the mixer side as its
input impedance Z_in at that node (the coupling capacitor in series with the mixer's
input, with the LO running), and the voltage that the mixer sees is the divider of the
two. With A the voltage gain of a stage, F its noise factor, G_A its available power
gain and A_IP3 the amplitude of each of two tones at its input at the third-order
intercept, the model is

::

   A_LNA = |V_oc Z_in / (Z_in + Z_out)|                         (per volt of source EMF)
   A     = A_LNA A_MIX
   F     = F_LNA + (F_MIX - 1) / G_A,LNA                        (DSB)
   1/A_IP3^2 = 1/A_IP3,LNA^2 + A_LNA^2 / A_IP3,MIX^2            (referred to the source EMF)
   IIP3  = A_IP3^2 / (8 R_S)                                    (available power, R_S = 50 ohm)
   dG(P) = -20 log10(1 - P / IIP3)                              (compression of a third-order cascade)

The model bench takes every stage figure from its own runs at the corner. The chain is
split at LNAOUT in the bench's decks, with the far side of the coupling capacitor
following its near side so that the capacitor carries no current. An AC and a .noise
run give the LNA's V_oc, Z_out and noise with its output open, and a second AC run the
coupling capacitor's impedance. The mixer side is then driven, with the LO at -10 dBm,
from a source of the LNA's own Z_out and the coupling capacitor at the level that the
chain delivers at -46 dBm. That transient gives the mixer's input impedance and its
gain to the IF, and a two-tone transient from the same source its intercept. The LNA's
intercept comes from a two-tone transient at RFIN with the LO pins quiet, and the
mixer's noise is the swept-DC-LO estimate of the noise bench with Re(Z_out) as its
source. The tones are at 2.45 and 2.46 GHz, -40 dBm a tone at RFIN or the level that
the LNA delivers for it. A chain transient at -46 dBm then gives the transistors'
conversion gain, against which the composed gain is held within 0.8 dB (row
model_gain). The composed model follows a slip that changes either side's impedance:
with the coupling capacitor planted at a tenth of its side (fault
interstage_coupling_tenth) the conversion gain falls to 7.0 dB at tt and the composed
model follows the transistors within 0.002 dB (``signoff sim`` of the model bench at 60aec2a,
extracted core, R_L 140 ohm), so model_gain passes and the whole-circuit row function
catches the slip (7.19 dB at tt, ``signoff sim`` of the chain bench with the fault at
ee43760). The code is src/akebi_rxfront/model.py and
benches/model.py.

.. generated model stages: scripts/doc_tables.py, do not edit below

=====================================================  =======  =======  =======  =======  =======  ==========
figure                                                 tt       ss_cold  ss_hot   ff_cold  ff_hot   ss_bcs_hot
=====================================================  =======  =======  =======  =======  =======  ==========
LNA open-circuit gain, source EMF to LNA output (dB)   14.02    14.30    13.06    14.58    14.10    11.83
LNA output impedance Z_out, real part (ohm)            118.06   113.70   125.76   104.92   119.43   113.56
LNA output impedance Z_out, imaginary part (ohm)       -62.64   -61.93   -81.48   -45.87   -59.60   -61.56
Mixer side input impedance Z_in, real part (ohm)       135.03   113.51   110.66   159.05   157.79   142.86
Mixer side input impedance Z_in, imaginary part (ohm)  -866.33  -845.04  -833.08  -893.54  -884.72  -815.95
LNA gain into Z_in, composed (dB)                      13.20    13.50    12.04    13.95    13.31    10.97
LNA noise figure (dB)                                  2.04     2.08     2.60     1.64     1.91     2.62
LNA IIP3 (dBm)                                         -5.84    -7.23    -4.39    -8.92    -5.09    -3.97
Mixer and buffer gain, LNA output to IF (dB)           6.95     7.34     6.71     7.11     6.52     6.15
Mixer and buffer DSB noise figure (dB)                 7.94     7.71     8.78     7.39     8.14     8.84
Mixer and buffer IIP3, referred to RFIN (dBm)          -7.66    -7.54    -6.45    -9.37    -7.74    -6.03
Model conversion gain (dB)                             20.15    20.84    18.76    21.06    19.83    17.12
Chain transient conversion gain (dB)                   20.13    20.81    18.73    21.04    19.81    17.10
Model DSB noise figure (dB)                            3.20     3.07     4.21     2.52     3.15     4.50
Model compression at -26 dBm (dB)                      0.21     0.24     0.16     0.37     0.20     0.14
Model cascade IIP3 (dBm)                               -9.85    -10.40   -8.55    -12.16   -9.62    -8.13
=====================================================  =======  =======  =======  =======  =======  ==========

.. end of generated model stages

The model's IIP3 against the twotone bench, which runs two tones through the whole
circuit with the core extracted, at the same frequencies and level:

.. generated model iip3: scripts/doc_tables.py, do not edit below

==========  ======  ===================  =================  ============================
corner      model   twotone, LO -10 dBm  twotone, LO 0 dBm  model - twotone (LO -10 dBm)
==========  ======  ===================  =================  ============================
tt          -9.85   -9.99                -10.02             +0.14
ss_cold     -10.40  -10.56               -10.46             +0.16
ss_hot      -8.55   -8.91                -8.69              +0.35
ff_cold     -12.16  -11.94               -11.86             -0.22
ff_hot      -9.62   -9.82                -9.68              +0.20
ss_bcs_hot  -8.13   -8.57                -8.52              +0.43
==========  ======  ===================  =================  ============================

.. end of generated model iip3

The model reads from 0.8 dB below the whole circuit (ff_cold) to 0.2 dB above it
(ss_hot), and is the lower one at four corners of six. The sum of 1/A^2 assumes that
the third-order products of the two stages add in phase, which is the worst case for
them and puts the model on the low side. What the split leaves out moves it either
way. In the chain the LNA output carries second-order products as well (the 10 MHz
envelope and the 4.9 GHz sum), and the mixer's own second-order terms mix them with
the tones back onto the IM3 frequencies. Each block run sees one stage's nonlinearity
only, so these cross terms are missing. The block intercepts also depend on the drive and on the
envelope, which is why the model bench uses the twotone bench's tones and level
(*Design notes*, "Model IIP3 optimistic with a wide tone spacing"). The row iip3 is
judged on the model, and the whole circuit is held to the same -15 dBm by the
project's row iip3_transistors.

Test-mode constants
-------------------

.. generated constants: scripts/doc_tables.py, do not edit below

==============================================================  =====  ==========
Constant                                                        Name   Value
==============================================================  =====  ==========
LO-transition factor                                            k_lo   -0.0105 dB
Parasitic-capacitance factor at the quad                        k_par  -0.0002 dB
IF response at 250 MHz against 10 MHz                           k_if   -0.1543 dB
Input network response at 2.45 GHz against 10 MHz               k_in   +1.0255 dB
TG path from the ATEST source EMF to the mixer input at 10 MHz  k_tg   -0.3303 dB
G_c - G_s, with 20 log10(2/pi)                                         -2.7316 dB
==============================================================  =====  ==========

.. end of generated constants

The constants are frozen by ``make constants`` from the tm_factors bench at tt and are
the same at every corner, as a tester would use them. The LO-transition factor is the
fundamental of tanh(v_LO/2V_T) at the quad against that of a square wave. The other
four come from small-signal runs in TM=01 with the quad held. The parasitic factor is
the quad's collector current over the transconductor's emitter current, at 2.45 GHz
against 10 MHz. We find the collector current by driving a test current across the IF
nodes, and the same test current gives the IF response from the quad collectors to
the IF output. Every factor is simulated, so the prediction error is a true residual
at tt too. *Results over the corners* gives each factor at every corner.

Production test
---------------

The test mode screens the mixer without a gigahertz LO and the LNA by its bias
current. Both need only DC and a 10 MHz source. The figures quoted for a good part
come from ``signoff run signoff/rxfront.toml`` in the CI run at commit ee43760 on the
extracted core, unless named otherwise.

Mixer gain screen (TM=01)
~~~~~~~~~~~~~~~~~~~~~~~~~

1. Power the part (VCC 2.5 V, VDDD 1.2 V, 100 uA into IBIAS), connect ATEST as in
   step 3 with the 10 MHz source off, and set TM1 = 0, TM0 = 1. Wait 20 ms, then turn
   the source on: the part precharges the DC block to the mixer input's level and only
   then connects ATEST to the mixer input, in 12.7 ms at the slowest corner (ss_cold,
   block at 0 V, row tm01_settle on the extracted core). The runs behind this procedure have the tone off until the gate has
   closed; none has it on during the precharge.
2. Keep the LO pins quiet (no LO drive, each pin terminated in 50 ohm). The limiter
   holds the quad in one state, and that state does not hold against a 0 dBm LO.
3. Connect ATEST through 50 ohm and a 100 nF DC block to a 10 MHz source of 20 mV
   EMF. Leave RFIN terminated in 50 ohm.
4. Read the DC difference IFP - IFN. Reject the part above 150 mV. A good part reads
   under 34 mV (eight mismatch samples at tt). A part whose bypassed transconductor
   side is open reads 439 to 598 mV over the corners (the planted fault
   mixer_side_b_open, in the same run) and would otherwise pass the gain screen,
   because L_T shorts the shared emitter node at 10 MHz.
5. Read the differential 10 MHz tone at IFP - IFN (peak) and take the static gain
   G_s as its ratio to the source EMF, in dB.
6. Predict the mixer-and-buffer conversion gain, from the mixer input to the IF load,
   as

   ::

      G_c = G_s + 20 log10(2/pi) + k_lo + k_par + k_if + k_in - k_tg  =  G_s - 2.73 dB

7. Accept the part when G_c is from 5.6 to 8.8 dB. That is the range of the measured
   mixer-and-buffer gain over the corners, 6.66 dB (ss_bcs_hot) to 7.74 dB
   (ss_cold), widened by the 1 dB that the prediction may be off and rounded
   outwards. In terms of the reading, the 10 MHz tone lies between 52 and 75 mV peak
   for the 20 mV EMF.

At tt a good part reads G_s = 10.25 dB (65 mV peak), which predicts 7.51 dB against
a measured 7.38 dB. The prediction error is 0.35 dB at worst over the corners
(ss_bcs_hot) and 0.20 dB at worst over eight mismatch samples at tt.

Bias screen (TM=10)
~~~~~~~~~~~~~~~~~~~

1. Set TM1 = 1, TM0 = 0 with the part powered as above. The LO may run or stay quiet.
2. Force ATEST to 1.2 V and read the current into it.
3. Accept the part when the current is from 242 to 367 uA, the range of
   (I_LNA + I_MIX)/20 over the corners widened by the 10% that the monitor may be off.

A good part reads 297.7 uA at tt and 269.6 to 334.2 uA over the corners, within
4.33% of (I_LNA + I_MIX)/20 (tm10 bench, CI run at commit ee43760), and row
tm10_screen holds every corner inside the window. The monitor's emitters sit on Q1's
own emitter node, so a part with L_e or Q1's emitter path open reads no LNA current:
with the planted fault lna_emitter_open the pin reads -257 uA at tt, a current out of
the pin, and the part is rejected.

Return the pins to TM=00 after the test; the normal-mode gain is within 0.1 dB of its
steady value 1 us later (row modes_gain_recovery). TM=11 behaves as TM=00 (the tm11 bench
reads the same conversion gain within 0.001 dB).

Curves
------

The curves below are drawn by ``make plots`` from the records of the sweeps, which are
make targets outside CI, run at commit 62e3073 (R_L 154 ohm), apart from the blocker sweep at 6bd442b and the
bench-current sweeps at 27afdcb, whose circuits are the same. *Sweeps* gives
each record as a table with the command and commit that made it. Every point is a
simulation of the whole circuit with the core extracted from its layout and the wire
estimates in the top level, at the six corners, and every point ran.

Across the band the conversion gain falls by up to 0.73 dB from 2.4 to 2.5 GHz, to
16.82 dB at 2.5 GHz at ss_bcs_hot, the least margin of any gain figure. The LO level
moves it by at most 0.014 dB from -10 to 0 dBm, because the limiter saturates at both
ends.

.. image:: sweep_rf.png
   :alt: Conversion gain against RF frequency at every corner

.. image:: sweep_lo.png
   :alt: Conversion gain against LO power at every corner

S11 stays at -10.4 dB or below across the band at every corner, the worst at ss_hot
and 2.5 GHz.

.. image:: sweep_s11.png
   :alt: S11 across 2.4 to 2.5 GHz at every corner

The two-tone plot shows the fundamental and IM3 at the IF against the level of each
tone at tt, with the lines of 1 and 3 dB/dB drawn from the -40 dBm point, where the
twotone bench measures. Their crossing is the IIP3. Across the band the cascade IIP3 of
the whole circuit stays between -12.01 dBm (ff_cold, 2.42 GHz) and -8.46 dBm.

.. image:: sweep_twotone.png
   :alt: Two-tone fundamental and IM3 against tone level at tt

.. image:: sweep_iip3.png
   :alt: Cascade IIP3 across the band at every corner

.. image:: sweep_nf.png
   :alt: DSB noise figure by corner

The gain follows the bench current, because every block's current is mirrored from it:
from 80 to 120 uA it moves by 2.3 to 3.0 dB at each corner, and at 90 uA it is
16.31 dB at ss_bcs_hot. The TM=01 prediction error stays within 0.37 dB from 80 to
120 uA with the constants frozen at 100 uA.

.. image:: sweep_ibias.png
   :alt: Conversion gain against the bench current at every corner

A CW blocker at RFIN raises the largest V_CE of the part with its level. The first HBT
reaches 1.5 V at -21.9 dBm (ff_hot), which is the absolute maximum RF input below. At
-10 dBm the IF followers reach 1.73 to 2.05 V over the corners and the transconductor
1.73 V at ff_hot.
The small-signal gain is back within 0.07 dB 100 ns after a 30 ns blocker at every
level and corner, up to 0 dBm.

.. image:: sweep_blocker.png
   :alt: Largest V_CE against blocker level at every corner

The drawn core, 408 by 334 um:

.. image:: core_layout.png
   :alt: Layout of the core
