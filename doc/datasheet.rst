akebi-rxfront datasheet
=======================

akebi-rxfront converts a 2.4 to 2.5 GHz signal to a 200 to 300 MHz differential IF
with a 2.2 GHz LO. The LNA is an inductively degenerated npn13G2 cascode whose 320
emitters at 3.6 mA put the optimum source resistance near 50 ohm at RFIN, so one
network gives the noise match and the power match. L_b (4.4 nH) and L_e (0.9 nH)
are lumped inductors of Q = 10 outside the core. The mixer is a Gilbert cell with
70 ohm rsil emitter degeneration, 360 ohm rsil loads and 0.15 pF IF capacitors,
its transconductor driven single-ended with the other base bypassed and the shared
emitter node returned through L_T (5 nH, resonated at 2.45 GHz). A two-stage CML
limiter drives the quad, and its output common mode tracks R_D I_0 so that the
transconductor's V_CE stays under 1.5 V at every corner.

Every figure here is from ``signoff run signoff/rxfront.toml`` at commit 334b6f9,
on the schematic with estimated wire loads. The figures of every corner are in
*Results over the corners*.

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
between IFP and IFN and reject a part above 150 mV. A good part stays under 27 mV
(eight mismatch samples at tt), while a part with the bypassed transconductor side open reads 306 to 582 mV over
the corners (the planted fault, ``signoff run --only faults`` at commit 97da550) and would otherwise pass the
gain screen, because L_T shorts the shared emitter node at 10 MHz.

==============================================================  =======  =========
Constant                                                        Name     Value
==============================================================  =======  =========
LO-transition factor                                            k_lo     -0.011 dB
Parasitic-capacitance factor at the quad                        k_par    -0.003 dB
IF response at 250 MHz against 10 MHz                           k_if     -0.096 dB
Input network response at 2.45 GHz against 10 MHz              k_in     +1.034 dB
TG path from the ATEST source EMF to the mixer input at 10 MHz  k_tg     -0.330 dB
==============================================================  =======  =========

The constants are frozen by ``make constants`` from the tm_factors bench at tt. The
LO-transition factor is the fundamental of tanh(v_LO/2V_T) at the quad against that
of a square wave. The other four come from small-signal runs in TM=01 with the quad
held. The parasitic factor is the quad's collector current over the transconductor's
emitter current, at 2.45 GHz against 10 MHz. We find the collector current by
driving a test current across the IF nodes, and the same test current gives the IF
response from the quad collectors to the IF output. Every factor is simulated, so the
prediction error is a true residual at tt too. It stays within 0.25 dB over the
corners and within 0.34 dB over eight mismatch samples at each corner (testmode
bench). The largest error is at ss_cold, where the input network's rise from 10 MHz
to 2.45 GHz is 0.20 dB below the tt constant.

Bias monitor (TM=10). Force ATEST to 1.2 V and read the current, 301 uA at tt, which
is (I_LNA + I_MIX)/20 within 6.2% at every corner (tm10 bench).

Limits of this first cut
------------------------

The IIP3 model, the logic bench, the logic's stock flow and every layout are not
built yet, and the rows that ask for the extracted core are met on the schematic
only. signoff/pending lists each of them.
