Design notes
============

Each design failure met on the way to the first cut and since, with its cause and fix.
Figures are from ``signoff sim signoff/rxfront.toml BENCH --corner tt`` unless a
corner is named. The notes on the mode pins, the monitor switches and the limiter
quote standalone block decks that were run while designing those blocks and are
not kept in the repository.

LNA current 40% low
-------------------
The first cut ran Q1 at 2.0 mA instead of 3.5 mA (DC operating point of the
chain). The 5 kohm base feed drops 12 mV with beta near 800, and that is 40% of
the collector current at 26 mV per e-fold. We now feed the mirror diode's base
through 20 times that resistor, so both base drops are equal whatever beta does.
The mixer replica got the same fix with a 10:1 resistor.

Mixer current 15% low
---------------------
The replica had 10 x R_E in its emitter but the transconductor pair also shares
the 7.7 ohm loss of L_T. The replica resistor is now 850 ohm, 10 x R_E plus
20 x that loss. For the same reason the LNA mirror and monitor devices got 28 ohm
of emitter resistance for the 1.4 ohm loss of L_e, which brought the TM=10
monitor at ff_cold from 11.2% to 3.6% off (bench tm10).

Bias PMOS out of headroom
-------------------------
The first hv PMOS diode (8 um by 2 um) needed 1.9 V of V_SG at 100 uA, which
put the npn feeding it in saturation and the outputs 16% low. The PMOS unit is
now a 5 um by 1 um finger at 12.5 uA (1.04 V of V_SG at tt).

R_opt at the pin near 100 ohm with 160 emitters
-----------------------------------------------
With 160 emitters at 3.5 mA the noise fit of the s11 bench gave an optimum
source resistance of 97 ohm at RFIN. The formula
R_opt = (1/g_m) sqrt((1 + 2 g_m r_b)/(1/beta_0 + (f/f_T)^2)) of *RFIC Design and
Testing for Wireless Communications*, Lecture 7 (section "Minimum Noise Figure of
Common Emitter LNA") gives about 100 ohm from the device's own g_m, r_b and f_T
(128 mS, 0.5 ohm, 34 GHz), so the plan's estimate of 160 emitters did not hold
with the kit's model. We went to 320 emitters, which gives 61 ohm at tt and 51 to
73 ohm over the corners. That halves f_T (18.7 GHz at tt) and costs about 4 dB of
LNA gain, so R_L went from 60 to 100 ohm to win it back. The conv bench then read
18.7 dB at tt, and 19.1 dB after the mirror fixes above.

Chain did not settle after the supply ramp
------------------------------------------
The chain bench read -19.5 dB at 50 ns. The 5.4 pF input DC block charges
through the 5 kohm base feed (27 ns), so Q1 was still nearly off. The DC block is
now 2.5 pF (L_b retuned from 3.5 to 4.4 nH), the mixer coupling capacitor 1.5 pF,
the undriven transconductor base bypass 2.5 pF and the cascode string 2.5 kohm a
leg, and RF starts 80 ns after the ramp. The chain now reads 18.4 dB, 0.3 dB under
the conv bench, so some settling is still left at 100 ns.

Transient failures under mismatch
---------------------------------
Six of eight mismatch samples of the testmode bench stopped with "timestep too
small" on the supply branches, with gear integration and reltol=1e-4. Relaxing
the absolute current tolerance to abstol=1e-10 (a tenth of a nanoamp, against
milliamp branches) cleared every sample and corner. It is set once in
``[spice] options``.

Small-signal benches with a floating pin
----------------------------------------
The s11 and stability decks drive RFIN through capacitors or a current source
only, so the DC block's inner node had no DC path and the operating point failed
at three corners. A 1 Gohm resistor (noiseless in the s11 deck) now ties the pin
down in those decks.

Mode pin pull-down too strong
-----------------------------
At L = 10 um the TM pin pull-downs sank 2.3 uA at tt and 4.1 uA at ff_cold. At
L = 50 um the worst case is 0.83 uA (ff_cold), and a floating pin still reads
under 7 mV.

Monitor switch drop
-------------------
The first monitor switches (48 um) dropped 42 mV at 0.35 mA. At 80 um the drop is
26 mV at tt and 37 mV at ss_hot.

Yosys netlist check
-------------------
``check -assert`` reported undriven outputs because the kit cells were unknown to
Yosys when the buffers went in. The generator now reads the Liberty first
(``read_liberty -lib``) and runs ``opt_clean`` before ``insbuf``.

Limiter tails from an npn mirror
--------------------------------
An npn13G2 mirror with 0.34 V of degeneration drew its base current out of IREF,
so the tails came out 3 to 7% low and the limiter's output common mode up to
44 mV high. The tails are now sg13_hv NMOS sinks (about 1.5% ratio error).

Limiter common mode at the process corners
------------------------------------------
On the first cut the fixed 0.3 V part of the limiter's shift was rppd, whose sheet
resistance moves by 10% with process, so the output common mode was 16 to 22 mV
off its target at the ss and ff corners. Since the transconductor bias change
below, R_D I_0 follows rppd and not rsil, so both shift resistors are now a single
rppd resistor each, and the shift follows R_D I_0 over process and temperature.

Limiter hold against a running LO
---------------------------------
With HOLD asserted and a 0 dBm LO still applied, the limiter output kept toggling
because the 0.3 V hold offset is below the 0.45 V LO peak. It holds against
-10 dBm. The tester leaves the LO pins quiet in TM=01, so this is accepted and
written in the tester procedure.

Static-LO noise states without an operating point
-------------------------------------------------
Several static LO states of the noise bench found no operating point from
scratch, because HBT thermal nodes went NaN. The bench solves the balanced state
once and gives every state its node voltages as a ``.nodeset``.

Noise bench on a stale copy of the wiring
-----------------------------------------
The noise bench and the stability deck had their own copy of the top-level
wiring, and the noise bench kept the old 5.4 pF DC block, 3.5 nH L_b and 3 pF
coupling capacitor after the chain fix above. The DSB NF it printed (2.71 dB at
tt) was therefore not the product's. The top level now has one sub-level,
rx_path (the core with L_b, L_e and L_T, the IF buffer and the wire estimates
outside the core), which both benches instantiate, so the values exist once. The
NF at tt was 3.01 dB with the product's netlist at the time.

ATEST DC block in the noise transient
-------------------------------------
With the external 100 nF ATEST block in the mixer transient of the noise bench,
the ss_cold run stopped with "timestep too small" on the ATEST source. That deck
returns ATEST to ground through 50 ohm alone, which is a short at RF as the block
is.

Cascade IIP3 below -15 dBm
--------------------------
The first cut's two-tone run (twotone bench, -40 dBm a tone) read -16.4 dBm at
tt. IM3 read at the transconductor emitters was about 6 dB better, so the 0.8 mA
IF followers were the largest part, and the transconductor lost a further 4.6 dB
at ff_cold because I_0 was fixed while R_E (rsil) is 20% low at cold. We made
three changes:

- the followers run at 3 mA a side (Nx=10, 30:1 hv NMOS sinks, a 42 ohm feed),
- the transconductor replica's emitter resistor is now rppd, so the bench current
  across it fixes I_0 (R_E + 2 R_LT) and I_0 tracks 1/R_E over temperature,
- R_E went from 70 to 80 ohm and R_D from 360 to 400 ohm, so I_0 R_E is 100 mV
  at tt and the mixer gain is unchanged.

On the schematic the twotone bench then read -8.8 dBm at tt, and -10.4 dBm at
worst over the corners and crossings (ff devices with wcs passives at -40 C, the
first crossings run, before the core was drawn). Supply power went from 27.5 to
38.6 mW (power bench, tt).

Gain short at the slow-device, fast-passive crossing
----------------------------------------------------
The conv bench at ss devices with bcs passives, 85 C and 2.375 V read 15.77 dB on
the first cut, and 16.2 dB after the IIP3 changes, while ff devices with wcs
passives at -40 C read 22.8 dB. About 2.7 dB of that spread was temperature,
because Q1's g_m at a fixed bias falls as it warms while R_L in rppd stays put.
R_L became 55 ohm rppd in series with 55 ohm rsil, whose +3100 ppm/K offsets most
of the fall. On the schematic the crossing then read 17.1 dB and the cold end
22.7 dB (``signoff sim signoff/crossings/rxfront_crossings.toml conv --corner
CORNER``), and 16.8 dB at worst over eight mismatch samples. R_L later went to
120 ohm for the extracted core (below). A fully rsil R_L was estimated
first and rejected, since rsil's 14% process spread would then set the low end at
ss devices with bcs passives at -40 C instead. The crossing is now a corner of
rxfront.toml.

Test-mode parasitic factor was a remainder
------------------------------------------
The parasitic factor used to be what was left of the measured tt gain after the
other four factors, so the prediction error at tt was zero by construction. It is
now simulated on its own: with the quad held in TM=01, the AC current reaching
the quad collectors (read through a test current at the IF nodes) over the
transconductor's emitter current, at 2.45 GHz against 10 MHz. It came out near
-0.003 dB, not the -0.98 dB of the remainder, because the old IF response term was
taken from MIXIN and counted the input network's 1 dB rise from 10 to 250 MHz a
second time. The IF response is now taken from the quad collectors to the IF
output. With all five factors frozen from tt, the error on the schematic was
0.13 dB at tt and 0.25 dB at worst over the corners (tm_factors and testmode
benches).

Noise bench once the core is one cell
-------------------------------------
The LNA, mixer and bias are one drawn cell now, so the noise bench can no longer
run the mixer without the LNA. It splits the chain at the LNA output node
instead: the LNA run gives the output noise there and the source's share of it,
the mixer transient gives the conversion gain from that node to the IF, and the
static-LO runs hold that node at AC ground through 1 uF. Without that capacitor
the LNA's own noise at 250 MHz reaches the transconductor through the coupling
capacitor and is counted a second time. On the schematic the DSB NF at tt moved
from 3.01 to 2.93 dB with the other changes of this revision.

Two-tone slope under 3 dB/dB
----------------------------
The slope check from -50 to -40 dBm a tone (``scripts/twotone_slope.py``, on the
schematic before the core was drawn) read
2.44 dB/dB at tt and 2.06 dB/dB at ff_cold, LO -10 dBm. At -50 dBm the IM3
products sit about 82 dB under the tones, where the transient's own error shows.
With reltol=1e-5 in place of 1e-4 the IIP3 read at -50 dBm moved by 1.1 dB (tt)
and the slope rose to 2.59 and 2.88 dB/dB at the two LO levels, while the reading
at -40 dBm moved by 0.4 dB or less. The CI figure at -40 dBm and reltol=1e-4 is
therefore pessimistic by up to 0.4 dB, and the bench keeps it.

Gain lost in the extracted core
-------------------------------
With the core extracted, the conv bench read 19.56 dB at tt against 20.15 dB on the
schematic, and 16.62 dB at ss devices with bcs passives at 85 C (16.32 dB at worst
over eight mismatch samples). Most of it is wiring across Q1: the base, emitter and
collector tracks of the 8 by 5 array ran 0.7 um apart on Metal4 and added 155 fF
from base to emitter and 151 fF from emitter to the midpoint. Narrowing the tracks
to 1.0, 0.8 and 1.0 um (1.1 um apart) took the base-emitter part to 127 fF, and R_L
went from 110 to 120 ohm (60 ohm of each material) for the level. That crossing
then read 17.16 dB, and 16.80 dB at worst over the mismatch samples
(``signoff sim signoff/rxfront.toml conv --corner ss_bcs_hot``).

Probes on the extracted core
----------------------------
The extracted core is flat. Its inner nets are named with underscores
(xlna_mid for xlna.mid), and Q1's 32 devices, the cascode and the mirror units are
merged into unnamed devices, so ``@q...xq1_1`` fails. The HBT probe lists now carry
both names of every node inside the core and the V_CE script takes whichever was
saved. The LNA and mixer currents of the tm10 bench are read across the series
resistance of L_e and L_T, which stay outside the core. The s11 bench records Q1's
small-signal parameters from a lone Nx=10 unit biased at a 32nd of Q1's emitter
current and at Q1's collector-base voltage. The side-B fault now patches the drawing
as well as the schematic, because a schematic patch alone broke LVS and left no
inner net to probe. The s11 and tm_factors decks name inner nets in their extracted form
(xlna_mid, xmix_ea), so they stop with an error under ``signoff sim --schematic``.

Operating points that did not converge
--------------------------------------
The static-LO decks of the noise bench found no operating point at ff_cold with the
0 dBm LO's common mode (gmin and source stepping both failed on the whole chain),
and neither did the s11 and testmode benches for one mismatch sample at ss devices,
2.625 V and -40 C (crossings run). A 1e12 ohm shunt at every node (rshunt in the
``[spice]`` options of both configurations) lets every one of them converge. It
moves no current by more than a picoamp: the noise figure at ff_cold with the -10 dBm
LO, which converged before, read 2.5071 dB both ways, and S11 at tt -18.564 dB.
With the shunt in place the noise bench's balanced static state then stalled at ff,
2.375 V and 85 C instead (an HBT's thermal node went NaN). The static decks now keep
the limiter in, with its outputs working into the ideal quad sources, and start from
the operating point of the bench's own transient deck as a ``.nodeset``. That
crossing then read 3.2305 dB, against 3.2306 dB in the crossings run before the
shunt.

Q1's V_CE in TM=01
------------------
With only the TM=01 trickle in the pair, Q2's V_BE is small, so the midpoint sat
near VCC/2 + V_D - V_BE2 and Q1 reached 1.461 V at ff_hot. The cascode string's
legs are now 2.75 and 2.25 kohm, which puts the tap about 65 mV lower. Q1 then
reads 1.406 V there, and the largest V_CE in normal mode is 1.402 V (the
transconductor at ff_hot).

Wide-metal spacing between two wide lines
-----------------------------------------
The first version of the rule script measured the space from the wide lines to the
layer that holds them with KLayout's separation check, which found nothing between
two wide lines, so the drawn core gave no figure at all. The script now takes every
space of the layer and keeps the pairs where one side is a wide line's edge. A
known-answer test with two wide lines was added. On the core the smallest margin is
0.16 um (Metal4, 0.40 um beside a line wider than 0.39 um) and LU.b has 17.9 um to
spare (``make rules``).

Extracted core against the schematic
------------------------------------
The worst corner of each row with the core extracted (``signoff run
signoff/rxfront.toml`` at commit 673f8c9, in CI on a clean clone) against the same
circuits with the core as its schematic (``signoff sim signoff/rxfront.toml BENCH
--schematic --samples 0`` at that commit):

==================  =========================  =========================
Row                 Extracted core             Schematic
==================  =========================  =========================
gain                17.12 dB (ss_bcs_hot)      17.63 dB (ss_bcs_hot)
function            17.09 dB (ss_bcs_hot)      17.59 dB (ss_bcs_hot)
compression         0.19 dB (ff_cold)          0.18 dB (ff_cold)
vce                 1.402 V (ff_hot)           1.429 V (ff_hot)
vce_testmode        1.406 V (ff_hot)           1.406 V (ff_hot)
nf                  4.44 dB (ss_bcs_hot)       4.04 dB (ss_bcs_hot)
tm_error            0.36 dB (ss_bcs_hot)       0.40 dB (ss_bcs_hot)
iip3_transistors    -9.77 dBm (ss_cold)        -10.07 dBm (ss_cold)
stability           1.26 (ss_hot)              1.46 (ss_hot)
s11                 -12.11 dB (ss_hot)         not run (see above)
==================  =========================  =========================

The extracted core loses about 0.5 dB of gain and adds 0.4 dB of noise figure at
the slow, hot end, mostly through the wiring capacitance across Q1, and its LNA
two-port is less stable (mu 1.26 against 1.46) but still above 1.

Model IIP3 optimistic with a wide tone spacing
----------------------------------------------
The model bench as first committed (commit 34120ed) ran its two-tone block runs with
the tones 25 MHz apart, to halve the window, and drove the LNA at -30 dBm a tone. At
ss_cold it read -8.39 dBm against -9.77 dBm from the twotone bench, which runs the
whole circuit with the tones 10 MHz apart at -40 dBm a tone
(``signoff sim signoff/rxfront.toml model`` at every corner). Two local changes of the
bench at ss_cold, not committed, showed the causes. With the tones 10 MHz apart the
model read -9.37 dBm, so about 1 dB came from the spacing alone: the bias networks
filter a 25 MHz envelope more than a 10 MHz one. With the LNA then driven at -40 dBm a
tone, its own intercept read 1.3 dB higher (-3.27 against -4.60 dBm), because fifth-order
terms already count at -30 dBm. The bench now uses the twotone bench's spacing and
level, so every block sees the envelope and the drive that it sees in the chain. It
reads -8.97 dBm at ss_cold (model of the extracted core, ``signoff run
signoff/rxfront.toml --release`` at commit 07c193c). The rest of the difference comes from cross terms between
the stages that a split at the LNA output cannot see, and is discussed with the
comparison table in the datasheet.

Mode logic floorplan too small for the power grid
-------------------------------------------------
The first run of the stock flow on tm_decode used a 35 um core, which is ample for its
two gates, and stopped in the power grid with PDN-0185: the platform's TopMetal1
straps need a core about 54 um wide. The die is now 100 by 100 um with a 64 by 65 um
core inside the ring (flow/tm_decode/config.mk). The decoder stays two gates and four
port buffers, and the rest of the core is filler.

Base and emitter coupling in the first TopMetal redraw
------------------------------------------------------
The first redraw of Q1's array took every unit's base and collector up in via stacks
0.27 um from the emitter's, ran the base on a TopMetal1 band under the emitter's
TopMetal2 strip, and joined the collector bands between the columns under the base
bands. Its wiring was well under the limits (emitter 0.118 ohm at the high-end
values), but the extracted core had 645 fF from base to emitter, 622 fF from emitter
to Q1's collector and 174 fF from base to collector, against 127, 123 and 22 fF on
the old drawing, and the gain at tt was 18.38 dB against 20.06 dB
(``signoff sim signoff/rxfront.toml conv --corner tt`` on the working tree before
commit f389e62). We moved the base and collector stacks 2.6 um off the emitter's by
taking Q1's Metal1 base and collector bars out to 4 um, narrowed the emitter's Metal3
to Metal5 to 1 um and its TopMetal2 strips to 3.2 um, and joined the collector bands
only at the sides of the array. That gave 215, 170 and 50 fF and 19.34 dB at tt, for
0.05 ohm more on the emitter path. Each fF from base to emitter adds to Q1's
C_pi (823 fF at tt): 130 fF put in by hand cost 0.25 dB.

Gain short at ss_bcs_hot on the redrawn core
--------------------------------------------
With the redrawn mixer merged, the conv bench read 15.95 dB at ss_bcs_hot against the
16 dB limit (``signoff sim signoff/rxfront.toml conv --corner ss_bcs_hot --samples 0``
on the working tree of the merge). Three things had moved against the old extracted
figure of 17.12 dB. The wire estimates cost 0.03 dB. The LNA's wiring capacitance was
larger (above), and so were the base's 186 fF to ground against 68 fF. The redrawn
R_D is two stripes of 57 um a side where the old one was four of 28 um, and the rsil
model adds its end resistance once for each stripe, so the extracted R_D fell by
about 2% and the static gain in TM=01 by 0.2 dB (10.25 against 10.45 dB at tt). The
old drawing had that end resistance as extra gain that the schematic does not have.
We raised R_L from 120 to 140 ohm, still half rppd and half rsil. The gain at
ss_bcs_hot is now 16.68 dB; the cost is IIP3 at ff_cold (-11.66 dBm from the twotone
bench against -9.77 dBm before), compression at ff_cold (0.33 dB against 0.19 dB) and
the LNA's least mu at ss_hot (1.19 against 1.26), all within their limits
(``signoff run signoff/rxfront.toml`` at commit 4078d9e).

LNA current read across the open emitter path
---------------------------------------------
With the monitor on Q1's emitter node, the tm10 bench first read the LNA current as
the voltage of the LNAE node over L_e's series resistance. With L_e's node opened by
the planted fault, that node floats and the bench read 0.85 A, so the row failed for a
reason that a real part does not have. The bench now reads the voltage at the node
between L_e's inductance and its series resistance, which carries the current that
really flows. With the fault's patch applied, the pin reads -255 uA at tt, a current
out of the pin, against the 125 uA or so that the mixer's share alone would give
(``signoff sim signoff/rxfront.toml tm10 --corner tt --schematic``). So tm10_monitor
still fails, and the reading is far outside the tester's window of 242 to 367 uA.

Mixer layout: unequal IF wiring, untied HBTs and thin current paths
-------------------------------------------------------------------
The first mixer drawing ran IFP beside the VCC track for most of its way to the
edge, so IFP carried 34.7 fF of wiring capacitance (15.2 fF of it to VCC) against
23.8 fF (2.1 fF) on IFN. No HBT of the mixer had a contacted tie within 20 um,
because the npn13G2 cell's own p+ ring has no contacts, and the emitter, collector
and load currents ran in narrow lines through two-by-two via arrays.

The mixer is now drawn around its quad:

- The quad is one column between the transconductor devices, which stand upright
  with their collectors facing it. From the top it holds xq3, xq5, xq6 and xq4, so
  the ca devices sit at the ends and the cb devices in the middle, and both pairs
  share the column's centre. Each collector plate runs the length of the column and
  feeds its two quad emitters through the same 2.7 um stub of Metal2, so the four
  emitter leads are equal and none crosses another.
- R_D is two stripes a resistor in the order D A B B A D. A's stripes are joined by
  a Metal1 bar above B's bridge, and both ends of each resistor sit next to the quad.
  IFP and IFN rise over the two halves of the column as mirrored Metal3 and Metal4
  lines, and the IF capacitors and outputs mirror each other about it. The LO lines
  leave on the right edge, away from the LNA and MIXIN.
- A ptap guard ring with contacts all along surrounds the quad and the pair, and a
  second strip runs above the replica and the monitor copy.
- The emitter, tail, collector, load and supply currents run in plates with one or
  two via levels of large arrays, which keeps each path under 1 ohm at the high-end
  sheet and via values. From the R_D heads to the mixer's VCC port is at most
  0.65 ohm, so the core's route from there to the VCC pin has about 0.35 ohm left.

================================================  ===============  ===============
Figure                                            First drawing    Now
================================================  ===============  ===============
IFP wiring capacitance, in all and to VCC         34.7, 15.2 fF    56.7, 13.6 fF
IFN wiring capacitance, in all and to VCC         23.8, 2.1 fF     58.3, 13.3 fF
Farthest mixer N+ from a contacted tie            90 um            12.8 um
Mixer cell                                        171 by 165 um    106 by 170 um
================================================  ===============  ===============

``make balance`` gives the capacitances and fails when IFP and IFN differ by more
than 10% of the larger. Both IF nets now carry more wiring than before, because the
IF lines are wide for resistance. The R_D C_IF pole of the extracted core therefore
sits near 1.9 GHz rather than 2.1 GHz, which costs about 0.02 dB at 300 MHz.

R_D is now two segments a side rather than four. The rsil model puts 2.25 ohm of
end resistance (rzspec/w at w = 2 um) at each segment end, so the extracted R_D is
404.5 ohm against 413.5 ohm before and 400 ohm in the schematic. That is about
0.19 dB of gain, and the added wiring capacitance costs about 0.09 dB more: the conv
bench at tt reads 19.78 dB against 20.06 dB with the first drawing (commit 541f2ad).
``signoff run signoff/rxfront.toml --only spec`` at commit 3da6c5a meets every row,
with the worst gain at 16.80 dB (ss_bcs_hot) against 17.12 dB in the release run.

Tester window left behind by the redraw
---------------------------------------

The datasheet's TM=01 procedure still gave the figures of the core as first drawn
after the redraw: G_c = G_s - 2.71 dB, and an accept window of 5.9 to 8.9 dB built
from a measured mixer-and-buffer gain of 6.92 to 7.95 dB. The test-mode constants
had been frozen again on the redrawn core, and its measured gain (extracted core) runs from 6.66 dB
(ss_bcs_hot) to 7.74 dB (ss_cold) in the release run at commit ce86c34, so the
window no longer sat 1 dB outside the range at each end. The constants table had been
typed by hand. It is now generated from the constants file by scripts/doc_tables.py,
together with the sum G_c - G_s (-2.7316 dB), and the window is 5.6 to 8.8 dB (52 to
75 mV peak for the 20 mV EMF). Every corner's prediction in that run, 6.33 to 7.98 dB,
lies inside it.

A blocker breaks the 1.5 V rule
-------------------------------
The blocker bench (commit 422d2b9, ``signoff sim signoff/rxfront.toml blocker``,
extracted core) holds a 2.45 GHz tone of -10 dBm at RFIN for 30 ns with the LO at
-10 dBm and then returns to -46 dBm. The largest V_CE is 1.94 V at tt, 2.03 V at
ff_cold, 1.98 V at ss_cold, 1.89 V at ff_hot and 1.84 V at ss_hot, on the IF
followers. The small-signal gain is back within 0.015 dB 100 ns after the tone at
every corner, so only the V_CE row fails.

Three things add up. The LNA output swings from 1.14 to 2.39 V, so the
transconductor's driven side is cut off for part of each RF cycle and carries peaks
of several mA for the rest. Because the tail is L_T to ground rather than a current
source, the rectified current has no ceiling: at ss_cold the two R_D loads carry
4.8 mA between them against 2.5 mA at rest, and one IF node falls to 0.94 V, 1.44 V
below VCC. The follower's V_CE is VCC minus that node, plus its own V_BE, minus the
feed drop, so it reaches 2 V. Second, when the driven side is cut off, its collector
floats up to the LO's high level less the V_BE of a quad pair at almost no current,
while the tail rings 0.2 to 0.3 V below ground at RF. That puts 1.72 V on the
transconductor at ff_hot, where VCC and the LO common mode are highest. Third, the
quad device whose collector sits at VCC while its pair carries the peak reaches
1.52 V at ss_cold and ff_cold. A fix for the followers alone therefore does not
close the row.

Attempts, each run with ``signoff sim signoff/rxfront.toml blocker --corner
ff_hot,ff_cold,ss_cold`` on uncommitted changes to commit 422d2b9's circuits:

=========================================================  ==============  ===========================
Attempt                                                    Largest V_CE    Where
=========================================================  ==============  ===========================
Circuit as it stands (extracted core)                      2.026 V         follower, ff_cold
1. Follower feed 42 to 100 ohm, 200 ohm across L_T          1.815 V         follower, ff_cold; quad
   (extracted core)                                                         1.60 V, transconductor 1.69 V
2. Follower feed 78 ohm, diode-connected npn pair across    1.846 V         follower, ff_cold;
   the IF nodes, 10 kohm from each quad emitter node to                     transconductor 1.73 V at
   ground (schematic, since the core's drawing was not                      ff_hot
   changed)
3. As 2 with the feed at 119 ohm and 100 ohm across L_T     1.731 V         follower, ff_cold;
   (schematic)                                                              transconductor 1.70 V at
                                                                            ff_hot
=========================================================  ==============  ===========================

The feed drop buys less than its own size, because the IF node falls further once
the tail is damped. The diode pair across the IF nodes only limits the difference,
and at cold it opens near 0.95 V. The bleed on the quad emitter nodes holds the cut-off
side's collector down, but the tail's negative swing remains. Every attempt also
brings the follower's resting V_CE down towards 0.5 V, where the IF swing at -26 dBm
starts to forward-bias its base-collector junction at ss_bcs_hot.

Closing the row needs a ceiling on the transconductor's total current during a
blocker (a current-source tail with its own headroom, which the plan traded for L_T)
or a limit on the LNA's output swing that stays clear of the -26 dBm compression
point, and both change the drawn core. Row blocker_vce stays on the pending list
with these attempts, and the circuit is unchanged. The datasheet gives the absolute
maximum RF input that the blocker sweep measures. R_L, raised to 154 ohm afterwards for the
bench-current rows, moves the -10 dBm figures to 1.73 to 2.05 V on the followers and
1.73 V on the transconductor (``make sweep-blocker`` at 6bd442b).

Gain with the bench current 10% low
-----------------------------------
The LNA's and the mixer's currents are mirrored from the bench current, so the gain
follows it: the conv bench reads -1.6 dB to -1.8 dB at 80 uA and +0.9 to +1.3 dB at
120 uA (commit 422d2b9, ``signoff sim signoff/rxfront.toml conv --at
ibias_ua=80,90,110,120 --at lo_dbm=-10``). At ss_bcs_hot, where the gain at 100 uA
has 0.68 dB of margin, 90 uA gives 15.87 dB against 16 dB. At the specification's
five corners 90 uA gives at least 17.62 dB (ss_hot). Every V_CE stays at or under
1.499 V from 80 to 120 uA, in normal mode (conv) and in TM=01 (testmode, 1.413 V at
ff_hot and 80 uA).

Attempts:

1. L_e from 0.9 to 0.8 nH (outside the core): 16.03 dB at ss_bcs_hot and 90 uA, but
   S11 at ss_hot and 90 uA moves to -8.9 dB and the noise match moves off 50 ohm
   (R_opt 42 ohm). The gain gained is 0.16 dB, a fifth of what 10% of current costs.
2. R_L from 140 to 154 ohm, both halves 10% longer, on the schematic: +0.53 dB at
   ss_bcs_hot and 90 uA, and the twotone bench's IIP3 at ff_cold 0.43 dB lower.
3. The same R_L drawn: the core passes DRC and LVS (``signoff run signoff/core.toml``),
   ``make wires`` moves the LNA's supply and ground estimates by 3 and 1 mohm, and the
   extracted core gives 16.31 dB at ss_bcs_hot and 90 uA (17.11 dB at 100 uA, against
   16.68 dB before). The twotone bench's IIP3 at ff_cold moves from -11.65 to -11.81 dBm,
   S11 at ss_hot from -10.32 to -10.37 dB, and the least mu at ff_cold, ss_hot,
   ss_bcs_hot and ff_hot is 1.17 (ss_hot).

R_L is now 154 ohm. The figures of the third attempt are single ``signoff sim`` runs on
the uncommitted change; the rows' own figures are those of the CI run that follows it.

Model gain true by construction
-------------------------------
The model bench read the LNA's gain and the mixer's gain at the same loaded node, so
their product was the chain's gain and row model_gain could not fail (0.0014 to
0.0152 dB at every corner). Its "LNA output impedance" was the node's impedance with
the mixer on it. The bench now splits the chain at LNAOUT and composes the interstage
from the LNA's open-circuit voltage and Z_out and the mixer side's input impedance
with the LO running (*akebi-rxfront datasheet*, "Cascade model"). The mixer's intercept
depends on how it is driven: tone currents into the node read 1.6 dB lower at tt than
the LNA's own source impedance, which is what the chain presents, so the bench drives
the mixer from that impedance.

Repeated stop time in a transient record
----------------------------------------
With R_L at 154 ohm the model bench failed at ff_cold in CI (commit 62e3073 onwards):
ngspice wrote its stop time twice in the LNA two-tone record, after a step it cut
short, and the waveform reader refused the file as not strictly increasing in time.
The reader now drops the earlier of two rows that share the stop time and still
refuses a repeated time anywhere else, with a test of each case.

Fault builds racing in the kit's PCell library
----------------------------------------------
With two planted faults that redraw the core, the first CI run at 62e3073 had one
fault's build fail: the kit's PCell library writes its preprocessed modules under
fixed names in the temporary folder and deletes them, and the two drawings ran side
by side. ``make layout`` now gives each drawing its own temporary folder.

Sweep records with a hyphen in their target
-------------------------------------------
The first ``make sweep-ibias-tm`` wrote its record, and the report then refused it,
because the record's first line was matched against target names without a hyphen.
The pattern now takes a hyphen, and the record was kept as written.

Entering TM=01 at run time
--------------------------
Entering TM=01 with the tester's 100 nF block on ATEST put 1.555 V (tt) and 1.625 V
(ff_cold) on the transconductor, and the gain was not back within 0.1 dB 76 ns after
returning to TM=00. Two things moved MIXIN. The TG tied it to whatever the block held,
0 V on a fresh insertion or 1.2 V after a TM=10 force, while its own bias comes
through 5 kohm and recovers with a time constant of about 0.5 ms; in TM=01 each side's
IF moves by about 3.8 times the base error. And the LNA's switch to its 0.1 mA
trickle, made in a few nanoseconds, swung the LNA output by 0.5 V, which the coupling
capacitor put on MIXIN: that alone took the IF followers to 1.9 V.

The fix has three parts, all in the test-mode block. A window comparator of two
weak-inversion pairs, whose width ratios set the thresholds, closes the TG only once
ATEST is within 81 to 109 mV below or 35 to 45 mV above MIXIN's own level. A precharge
of 30 kohm in series with a small switch, on in TM=01 only, brings the block there; it
carries no current once the block has arrived. And the LNA's switch has its own slewed
signal TSTC, about 3 V/us each way through 1 pF, which also enables the TG, so the
window has settled for some 400 ns before the TG can close. The window's tails were
first 1 uA, and some TM=01 operating points then found no solution; at 5 uA they all
solve. The window draws 10 uA, in TM=01 only.

The modes bench (TM 00, 01, 00, 10, 00 with 1 ns edges, the block held at 0 and 1.2 V)
then read at most 1.406 V (ff_hot) and a gain within 0.044 dB of its steady value 1 us
after each return to TM=00 (ss_hot), and the testmode bench with the block held read
at most 1.406 V (CI run at ee43760, extracted core). In TM=01 MIXIN rests at 0.84 to
0.99 V over the corners (settle bench).

The tester therefore waits for the precharge after setting TM=01. Row tm01_settle
times it from the mode change to the TG's closing: 7.3 to 12.7 ms over the corners,
the longest at ss_cold with the block at 0 V, so the datasheet asks for 20 ms. Row
settle_vce follows every HBT through the precharge, the TG's closing and the return to
TM=00: at most 1.406 V (ff_hot), the same as in steady TM=01 (``signoff sim
signoff/rxfront.toml settle`` at 0d5e91e, extracted core).

The settle bench stopped at the TG's closing
--------------------------------------------
The first settle bench ran the tester's 100 nF block through 25 ms of precharge with
steps up to 0.5 us. In the CI run at ee43760 it stopped at ss_hot with the block at
1.2 V, with the step too small, at the moment the window closed the TG; the same run
had gone through with 2 us steps, and with 2 us steps three other points of the
twelve had stopped. A stop on the gate's first rise and a resume stopped there too. Of
seven solver options tried at that point, trap integration and itl4 500 (with reltol
5e-4) stopped there as well; reltol 1e-3 and gmin 1e-10 went through there and were
not tried further, since each loosens the whole run; vntol 1e-4 and abstol 1e-9 went
through there but stopped at two other points each; chgtol 1e-12 went through all
twelve in one try, and was not taken up because the bench below needs no option of its
own and takes half the time. A latch in the TG drive, so that the gate snaps once, and
a slewed TG gate did not help (4 of 12 and 3 of 8 points stopped), and neither is in
the circuit. The closing itself runs cleanly at 10 ns steps: ATEST ramped up through
the window's lower edge at 1 mV/us closed the TG at every corner.

The bench now uses a block of 1 nF, whose precharge lasts some 100 us and runs at
10 ns steps, and multiplies the time by 100, since the precharge is an RC of the
block and some 40 kohm. Against the 100 nF runs that went through in the CI run at
ee43760 (11 of 12), the scaled times read 0.06 to 0.2% longer: 12.712 against
12.692 ms at ss_cold with the block at 0 V, 9.375 against 9.367 ms at tt with 1.2 V.
Tied to MIXIN, 1 nF is still three orders above the node's own capacitance. The run
also costs half of the 100 nF bench's time.

VCC rise time
-------------
The sequence bench ramps each supply in 200 ns. A faster VCC ramp lifts MIXIN through
the LNA's coupling capacitor while the limiter is still starting: at ss_cold a 100 ns
ramp took an IF follower to 1.579 V, 150 ns read 1.362 V and 200 ns 1.260 V, and at tt
and ff_cold 100 ns read 1.394 and 1.416 V (``signoff sim signoff/rxfront.toml sequence
--at t_rise=100n,150n,200n`` at 0d5e91e, extracted core, tt, ss_cold and ff_cold only). The datasheet
gives 200 ns as the shortest VCC rise time.

IF follower past 1.5 V at ff devices with wcs passives, cold
------------------------------------------------------------
At ff devices with wcs passives, -40 C and 2.625 V (ff_wcs_cold), where the crossings
run already had the least V_CE margin (1.417 V), two cases within the ratings take an
IF follower past 1.5 V. Both were run with ``signoff sim`` at ff_wcs_cold at commit
efcde99, on the extracted core.

Returning from TM=10 to TM=00 with ATEST at 0 V (the modes bench with its TM=10 force
left out) kicks ATEST to 0.29 V and MIXIN from 0.98 to 1.21 V as the monitor
collectors switch back. The IF nodes fall from 1.24 to 0.83 V and xqfn reads 1.564 V
for 0.45 ns. With the force in, as the modes bench runs, ATEST falls from 1.18 V instead
and the same return reads 1.412 V. Without the force the six corners read 1.282 to
1.406 V.

A CW input of -22 dBm, just under the RF rating, takes xqfp to 1.575 V (blocker bench,
``--at pblk_dbm=-22``), by the rectified transconductor current of "A blocker breaks
the 1.5 V rule".

Neither case is mended, and no fix has been tried. The datasheet's ratings say they do
not hold at this crossing, and both cases stand in signoff/pending.
