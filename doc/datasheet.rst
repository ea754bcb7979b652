akebi-rxfront datasheet
=======================

akebi-rxfront converts a 2.4 to 2.5 GHz signal to a 200 to 300 MHz differential IF
with a 2.2 GHz LO. The LNA is an inductively degenerated npn13G2 cascode whose 320
emitters at 3.6 mA put the optimum source resistance near 50 ohm at RFIN, so one
network gives the noise match and the power match. L_b (4.4 nH) and L_e (0.9 nH)
are lumped inductors of Q = 10 outside the core. R_L is 120 ohm, half rppd and half
rsil, so its temperature coefficient offsets the fall of Q1's g_m as it warms. The
mixer is a Gilbert cell with 80 ohm rsil emitter degeneration, 400 ohm rsil loads
and 0.15 pF IF capacitors, its transconductor driven single-ended with the other
base bypassed and the shared emitter node returned through L_T (5 nH, resonated at
2.45 GHz). The bench current across an rppd replica sets I_0 (R_E + 2 R_LT), so I_0
tracks 1/R_E and I_0 R_E stays near 100 mV over temperature. A two-stage CML limiter
drives the quad, and its output common mode sits an rppd drop below VCC that follows
R_D I_0, so the transconductor's V_CE stays under 1.5 V at every corner. The IF
followers run at 3 mA a side.

The LNA, mixer and bias are drawn as one cell, the core, and every figure here is
from ``signoff run signoff/rxfront.toml`` at commit cd1e4fb with that core extracted
from its layout. The figures of every corner are in *Results over the corners*.

Operating modes
---------------

==  ============  =================================  =====================  ================
TM  Mode          LNA                                LO limiter             ATEST
==  ============  =================================  =====================  ================
00  normal        on, 3.6 mA                         follows LOP/LON        open
01  mixer test    0.1 mA trickle                     held, OUTP high        test tone to the mixer input
10  bias monitor  on                                 follows LOP/LON        monitor current, (I_LNA + I_MIX)/20
11  reserved      as 00                              as 00                  open
==  ============  =================================  =====================  ================

A floating TM pin reads 0. The monitor devices conduct in every mode and only their
collectors are switched (to VDDD outside TM=10), so entering TM=10 moves the LNA
current by under 0.02%.

Production test
---------------

Mixer gain screen (TM=01). Keep the LO pins quiet, because the hold offset does not
hold against a 0 dBm LO. Apply a 10 MHz tone of 20 mV EMF to ATEST through 50 ohm
and a DC block and read the differential IF tone. The static gain G_s is the ratio
of the IF tone to the source EMF. The mixer-and-buffer conversion gain (from the
mixer input to the IF load) is then predicted as

   G_c = G_s + 20 log10(2/pi) + k_lo + k_par + k_if + k_in - k_tg   (all in dB)

with the constants below, the same at every corner. Read also the DC difference
between IFP and IFN and reject a part above 150 mV. A good part stays under 16 mV
(eight mismatch samples at tt), while a part with the bypassed transconductor side
open reads 453 to 611 mV over the corners (the planted fault, in the same run) and
would otherwise pass the gain screen, because L_T shorts the shared emitter node at
10 MHz.

==============================================================  =======  =========
Constant                                                        Name     Value
==============================================================  =======  =========
LO-transition factor                                            k_lo     -0.011 dB
Parasitic-capacitance factor at the quad                        k_par    -0.013 dB
IF response at 250 MHz against 10 MHz                           k_if     -0.128 dB
Input network response at 2.45 GHz against 10 MHz              k_in     +1.031 dB
TG path from the ATEST source EMF to the mixer input at 10 MHz  k_tg     -0.330 dB
==============================================================  =======  =========

The constants are frozen by ``make constants`` from the tm_factors bench at tt. The
LO-transition factor is the fundamental of tanh(v_LO/2V_T) at the quad against that
of a square wave. The other four come from small-signal runs in TM=01 with the quad
held. The parasitic factor is the quad's collector current over the transconductor's
emitter current, at 2.45 GHz against 10 MHz. We find the collector current by
driving a test current across the IF nodes, and the same test current gives the IF
response from the quad collectors to the IF output. Every factor is simulated, so the
prediction error is a true residual at tt too. It is 0.12 dB at tt, 0.36 dB at
worst (ss_bcs_hot), and 0.20 dB at worst over eight mismatch samples at tt (testmode
bench). At ss_bcs_hot the input network's rise from 10 MHz to 2.45 GHz is 0.27 dB
above the tt constant and the TG path 0.19 dB below it.

Bias monitor (TM=10). Force ATEST to 1.2 V and read the current, 297 uA at tt, which
is (I_LNA + I_MIX)/20 within 4.9% at every corner (tm10 bench, 269 to 334 uA).

Not built yet
-------------

The IIP3 model and its agreement row and the logic bench are not built yet.
signoff/pending lists each of them.
