Wiring of the core
==================

The core is extracted with capacitance only. Magic's resistance extraction of this
cell reports ground pieces of 1e8 to 1e12 ohm through the substrate, so it cannot
stand in, and no simulation of the extracted core sees the resistance of its wires.
We therefore keep that resistance small by construction, measure it from the drawn
metal with a script of our own, and put what remains into the top level as marked
estimates, so that every row sees it.

How much it matters
-------------------

A resistor in series with L_e on the extracted core costs about 0.4 dB of gain and
0.2 dB of noise figure per ohm, through degeneration, thermal noise and a bias
shift. The first drawing brought Q1's 3.6 mA out through 0.8 um Metal4 rows, a 1.4 um
Metal3 column and 2x2 via arrays, which a hand estimate put at 5.8 to 10.7 ohm. At
10.7 ohm the gain at ss_bcs_hot falls to 14.26 dB and the noise figure rises to
6.23 dB, so both rows would be missed. The extracted figures of that drawing were
optimistic for this reason.

How the core is drawn
---------------------

Every Q1 unit takes its emitter bar straight up through full-length via arrays to a
TopMetal1 island, and from there through TopVia2 to a TopMetal2 strip over its row.
The strips leave the array at both ends, on a spine to the left and on one to the
right that returns along the bottom, and meet the LNAE pin at the cell's left edge.
The bases rise on Metal2 to Metal5 stacks below each row to a TopMetal1 band under
the row, and the bands meet at a spine next to the LNAB pin. The collectors rise on
the other side to a Metal5 band over each row, which joins the cascode through Metal5
spines at both sides of the array. The three networks never overlap on neighbouring
levels, and the stacks of base and collector sit 2.6 um from the emitter's, because
every femtofarad from base to emitter adds to Q1's C_pi (see *Design notes*).

The bias mirror and the 1/20 monitor are Nx=4 units in the array with the same
emitter stack as Q1's units, on the same emitter node, so they see the same wiring
per emitter as Q1. Their collectors and bases leave on Metal3 and Metal4 lanes in the
gaps between rows.

The supply reaches the LNA's load and the mixer's loads on a TopMetal2 bus, and the
mixer's tail current leaves the cell on TopMetal2. The mixer's own paths are drawn
with wide straps and full via arrays.

Measurement
-----------

``make wires`` runs ``scripts/wire_report.py`` on the drawn core. The drawing records
the terminal boxes of each path (the devices at one end, a pin or another device at
the other), and the script solves the net between them as a resistive mesh on the
drawn metal of every level, with one conductance for each via cut. The sheet and via
values are those of the kit's Magic extraction rules (extract style ngspice): the
typical variant and its high-end variant hrhc, which is 20 ohm a cut on Via1 to Via4
and 103 mohm/sq on Metal2 to Metal5. Where a path starts at many devices, each device
injects an equal share and the figure is the power-equivalent series resistance. The
limit holds at the high-end values, and the typical value is the estimate.

The script has known-answer tests for a strap of known squares, via arrays of known
cuts, straps in parallel, a chain through every level and unequal branches, and
tests that a missing layer, an open path, a garbled path file and a wrong estimate
fail.

Figures from ``make wires`` at commit f105bff (every path as at 4078d9e but the LNA's supply and ground, which moved with the longer R_L):

==================  ======================================================  ========  ========  =====
Path                From, to                                                Typical   High-end  Limit
==================  ======================================================  ========  ========  =====
lna_emitter         Q1, mirror and monitor emitters to the LNAE pin         0.112     0.165     0.3
lna_base            Q1 bases to the LNAB pin                                0.221     0.275     0.5
lna_cascode         Q1 collectors to the cascode emitters                   0.419     0.592     1.0
lna_out             cascode collectors to R_L                               0.336     0.564     1.0
lna_load            between the two halves of R_L                           0.004     0.005     1.0
lna_filter          R_L to the supply filter resistor                       0.004     0.005     1.0
lna_vcc             supply filter resistor to the VCC pin                   0.358     0.604     1.0
lna_gnd             bypass capacitors to the GND pin                        0.320     0.438     1.0
mixer_emitter_a/b   transconductor emitters to R_E                          0.298     0.414     1.0
mixer_tail          R_E to the TAIL pin                                     0.353     0.571     1.0
mixer_collector_a   transconductor collector to its two quad emitters       0.159     0.235     1.0
mixer_collector_b                                                           0.117     0.183     1.0
mixer_load_p        R_D to its two quad collectors                          0.325     0.547     1.0
mixer_load_n                                                                0.364     0.596     1.0
mixer_vcc           R_D and C_IF to the VCC pin                             0.582     0.831     1.0
==================  ======================================================  ========  ========  =====

Estimates in the top level
--------------------------

``circuits/rxfront.sp`` places a resistor of the typical figure in series with each
of the core's pins LNAE, LNAB, VCC, GND and TAIL, each marked with the path it stands
for, and ``make wires`` fails when a marked value differs from the drawing. The VCC
pin carries the LNA's path, which has the larger current; the mixer's supply path is
checked against its limit but not simulated. The paths inside the core that end at no
pin (cascode, load, mixer emitters, collectors and loads) are likewise checked and
not simulated. Each of them is under 0.6 ohm at typical, against 80 ohm of R_E,
154 ohm of R_L and 400 ohm of R_D in series with them.

Substrate ties and matching
---------------------------

Q1's array has a contacted ptap ring on GND, and a contacted strip between every two
rows, so that no device is more than 7 um from a tie. The quad and the transconductor
have a contacted ring of their own. ``make rules`` measures LU.b from contacted ties
only: pSD Activ outside the wells that holds a contact under Metal1. The npn13G2
cell's own p+ ring has no contact and does not count, although the kit's deck counts
it.

The two R_D are interdigitated ABBA with a dummy stripe at each end, the quad's four
emitter leads have the same length and shape, the LO enters on the mixer's side away
from the LNA and the coupling capacitor, and IFP and IFN run as a mirrored pair.
``make balance`` reads the extracted netlist and requires their wiring capacitance
to agree within 10%, in total and to VCC. At commit 4078d9e it read 60.7 and 62.3 fF
in total and 13.8 and 13.3 fF to VCC (2.5% and 3.9%).
