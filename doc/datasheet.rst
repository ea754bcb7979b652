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
Q = 10 outside the core. R_L is 120 ohm, half rppd and half rsil, so its temperature
coefficient offsets the fall of Q1's g_m as it warms. The mixer is a Gilbert cell with
80 ohm rsil emitter degeneration, 400 ohm rsil loads and 0.15 pF IF capacitors. Its
transconductor is driven single-ended with the other base bypassed, and the shared
emitter node returns through L_T (5 nH, resonated at 2.45 GHz). The bench current
across an rppd replica sets I_0 (R_E + 2 R_LT), so I_0 tracks 1/R_E and I_0 R_E stays
near 100 mV over temperature. A two-stage CML limiter drives the quad, and its output
common mode sits an rppd drop below VCC that follows R_D I_0, so the transconductor's
V_CE stays under 1.5 V at every corner. The IF followers run at 3 mA a side.

The LNA, mixer and bias are drawn as one cell, the core (514 by 307 um), which passes
the kit's DRC decks and LVS. Every transistor figure below is simulated with that core
extracted from its layout, and with the limiter, IF buffer, test-mode block, mode
logic and inductors as schematics.

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Description
=========  =========  ==========================================================================
RFIN       in         50 ohm RF, 2.4 to 2.5 GHz, DC-blocked on chip
LOP, LON   in         2.2 GHz LO, -10 to 0 dBm, 100 ohm differential, AC-coupled
IFP, IFN   out        IF, 200 to 300 MHz, into 2 kohm in parallel with 0.5 pF differential
IBIAS      in         100 uA from the bench into a diode-connected HBT
ATEST      in/out     TM=01: 10 MHz test tone through 50 ohm and an external DC block.
                      TM=10: forced to 1.2 V, carries the bias monitor current
TM0, TM1   in         static mode pins at VDDD levels, pulled down on chip
VCC        supply     2.5 V (2.375 to 2.625 V)
VDDD       supply     1.2 V for the mode logic (1.08 to 1.32 V)
GND        ground     ground and substrate
=========  =========  ==========================================================================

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

A floating TM pin reads 0. The monitor devices conduct in every mode and only their
collectors are switched (to VDDD outside TM=10), so entering TM=10 moves the LNA
current by under 0.02%. The decoder, its testbenches and its run through the stock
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

.. end of generated run

.. generated characteristics: scripts/doc_tables.py, do not edit below

.. end of generated characteristics

HBT collector-emitter voltage
-----------------------------

No HBT may see more than 1.5 V. The table gives the largest V_CE of each device (its
parallel copies merged) over the corners and LO levels, with the run where it occurs.
*Results over the corners* lists every copy.

.. generated vce: scripts/doc_tables.py, do not edit below

.. end of generated vce

Cascade model
-------------

The model treats the front end as two stages split at the LNA output node: the LNA,
from the source EMF to that node, and the mixer with its IF buffer, from that node
to the IF load. With A the voltage gain of a stage, F its noise factor, G_A its
available power gain and A_IP3 the amplitude of each of two tones at its input at the
third-order intercept, the model is

::

   A     = A_LNA A_MIX
   F     = F_LNA + (F_MIX - 1) / G_A,LNA                        (DSB)
   1/A_IP3^2 = 1/A_IP3,LNA^2 + A_LNA^2 / A_IP3,MIX^2            (referred to the source EMF)
   IIP3  = A_IP3^2 / (8 R_S)                                    (available power, R_S = 50 ohm)
   dG(P) = -20 log10(1 - P / IIP3)                              (compression of a third-order cascade)

The model bench takes every stage figure from its own runs at the corner. The LNA's
gain and noise come from an AC and a .noise run with the mixer on its output, and its
intercept from a two-tone transient at RFIN with the LO pins quiet. The mixer and
buffer are driven by two tone currents into the LNA output node while the LNA stays
biased with its source quiet, so the tones see the LNA's own output impedance and the
LO runs at -10 dBm. The mixer's noise is the swept-DC-LO estimate of the noise bench,
with the LNA's output resistance as its source. The tones are at 2.45 and 2.46 GHz,
-40 dBm a tone at RFIN or the level that the LNA delivers for it. A chain transient
at -46 dBm then gives the transistors' conversion gain, against which the model's gain
is held within 0.8 dB (row model_gain). The code is src/akebi_rxfront/model.py and
benches/model.py.

.. generated model stages: scripts/doc_tables.py, do not edit below

.. end of generated model stages

The model's IIP3 against the twotone bench, which runs two tones through the whole
circuit at the same frequencies and level:

.. generated model iip3: scripts/doc_tables.py, do not edit below

.. end of generated model iip3

The model reads from 0.1 dB below to 0.8 dB above the whole circuit, and is the
higher one at five corners of six. The sum of 1/A^2 assumes that the third-order
products of the two stages add in phase, which is the worst case for them, so the
difference does not come from the sum. It comes from what the split leaves out. In the
chain the LNA output carries second-order products as well (the 10 MHz envelope and
the 4.9 GHz sum), and the mixer's own second-order terms mix them with the tones back
onto the IM3 frequencies. Each block run sees one stage's nonlinearity only, so these
cross terms are missing. The block intercepts also depend on the drive and on the
envelope, which is why the model bench uses the twotone bench's tones and level
(*Design notes*, "Model IIP3 optimistic with a wide tone spacing"). The row iip3 is
judged on the model, and the whole circuit is held to the same -15 dBm by the
project's row iip3_transistors.

Test-mode constants
-------------------

==============================================================  =======  =========
Constant                                                        Name     Value
==============================================================  =======  =========
LO-transition factor                                            k_lo     -0.011 dB
Parasitic-capacitance factor at the quad                        k_par    -0.013 dB
IF response at 250 MHz against 10 MHz                           k_if     -0.128 dB
Input network response at 2.45 GHz against 10 MHz               k_in     +1.031 dB
TG path from the ATEST source EMF to the mixer input at 10 MHz  k_tg     -0.330 dB
==============================================================  =======  =========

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
come from ``signoff run signoff/rxfront.toml`` at commit cd1e4fb on the extracted core.

Mixer gain screen (TM=01)
~~~~~~~~~~~~~~~~~~~~~~~~~

1. Power the part (VCC 2.5 V, VDDD 1.2 V, 100 uA into IBIAS) and set TM1 = 0, TM0 = 1.
2. Keep the LO pins quiet (no LO drive, each pin terminated in 50 ohm). The limiter
   holds the quad in one state, and that state does not hold against a 0 dBm LO.
3. Connect ATEST through 50 ohm and a 100 nF DC block to a 10 MHz source of 20 mV
   EMF. Leave RFIN terminated in 50 ohm.
4. Read the DC difference IFP - IFN. Reject the part above 150 mV. A good part reads
   under 16 mV (eight mismatch samples at tt). A part whose bypassed transconductor
   side is open reads 453 to 611 mV over the corners (the planted fault
   mixer_side_b_open, in the same run) and would otherwise pass the gain screen,
   because L_T shorts the shared emitter node at 10 MHz.
5. Read the differential 10 MHz tone at IFP - IFN (peak) and take the static gain
   G_s as its ratio to the source EMF, in dB.
6. Predict the mixer-and-buffer conversion gain, from the mixer input to the IF load,
   as

   ::

      G_c = G_s + 20 log10(2/pi) + k_lo + k_par + k_if + k_in - k_tg  =  G_s - 2.71 dB

7. Accept the part when G_c is from 5.9 to 8.9 dB. That is the range of the measured
   mixer-and-buffer gain over the corners, 6.92 dB (ss_bcs_hot) to 7.95 dB
   (ss_cold), widened by the 1 dB that the prediction may be off. In terms of the
   reading, the 10 MHz tone lies between 54 and 77 mV peak for the 20 mV EMF.

At tt a good part reads G_s = 10.45 dB (67 mV peak), which predicts 7.73 dB against
a measured 7.61 dB. The prediction error is 0.36 dB at worst over the corners
(ss_bcs_hot) and 0.20 dB at worst over eight mismatch samples at tt.

Bias screen (TM=10)
~~~~~~~~~~~~~~~~~~~

1. Set TM1 = 1, TM0 = 0 with the part powered as above. The LO may run or stay quiet.
2. Force ATEST to 1.2 V and read the current into it.
3. Accept the part when the current is from 242 to 367 uA, the range of
   (I_LNA + I_MIX)/20 over the corners widened by the 10% that the monitor may be off.

A good part reads 297 uA at tt and 269 to 334 uA over the corners, within 4.9% of
(I_LNA + I_MIX)/20 (tm10 bench). An LNA with no current would read about I_MIX/20,
near 125 uA, which is an estimate from the bias currents and was not simulated.

Return the pins to TM=00 after the test. TM=11 behaves as TM=00 (the tm11 bench
reads the same conversion gain within 0.001 dB).

Curves
------

The curves are drawn by ``make plots`` from the records of the sweeps, which are
make targets outside CI.
