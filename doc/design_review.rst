Design review
=============

The plan was reviewed before the first cut, by reading and hand calculation
only. Each finding below has its failing case, severity, the fix now in the
circuit and the test or run that covers it. The second part holds two cases from
a later reading of the plan, and the third the findings of the review after the
first cut. Where a covering run is not done yet, the table says so. The figures
quoted in the first three tables come from ``signoff run signoff/rxfront.toml
--release`` at commit 07c193c, on the core as first drawn, except where a row names
the first cut's run at commit 334b6f9, and the conv timing from ``signoff sim
signoff/rxfront.toml conv --corner tt``. "Results" names the generated document
*Results over the corners*, whose tables now hold the release run at commit ce86c34
on the redrawn core, so its figures differ from those quoted for the core as first
drawn. The fourth table, on the redrawn core, names its own runs. "Crossings" names
the generated document of that name.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Transconductor V_CE above 1.5 V at the fast corners (1.71 V at ff_hot, -26 dBm) because the LO common mode followed VCC.
     - serious
     - The limiter's output common mode sits 0.3 V + 0.8 R_D I_0 below VCC, its varying part from rppd shift resistors carrying currents ratioed to the bench reference, so that it follows R_D I_0, which the bench current in rppd also sets.
     - Rows vce and vce_testmode at every corner and both LO levels, run. V_CE of every HBT in Results.
   * - DR-2
     - Idle LNA in TM=01 leaves Q1's V_CE set by leakage (1.55 to 1.69 V).
     - serious
     - A 5 uA trickle into the mirror keeps about 0.1 mA in the pair, and the cascode base sits on a string tap at VCC/2 + V_D, so the midpoint stays near VCC/2 in every mode.
     - Row vce_testmode at every corner, run. Row tm01_gmin (lowering gmin tenfold moves no V_CE by more than 20 mV), run at tt: 0 mV.
   * - DR-3
     - HBT sinks under nodes that follow VCC (follower sinks, limiter tails, npn legs under PMOS mirrors, idle monitor collectors).
     - serious
     - Follower sinks and limiter tails are sg13_hv NMOS. The bias block's npn leg has 0.3 V of degeneration and a 2 kohm collector drop. Monitor collectors are switched between ATEST and VDDD.
     - Rows vce and vce_testmode, run. V_CE table in Results.
   * - DR-4
     - Quad saturates at ss_hot, -26 dBm, where R_D I_0 reaches 0.61 V.
     - serious
     - The tracking LO common mode of DR-1, and a 0.3 V collector feed drop for the IF followers.
     - Rows compression and vce at ss_hot and both LO levels, run.
   * - DR-5
     - Test-mode IF response term spreads +0.53/-0.31 dB with the R_D C_IF pole near 720 MHz.
     - serious
     - C_IF is 0.15 pF a side, which puts the pole above 2 GHz. The five factors are simulated at all five corners by the tm_factors bench and frozen from tt.
     - Rows tm_error and tm_error_mismatch, run. Factor table at every corner in Results.
   * - DR-6
     - Mixed resistor materials move the mixer gain by -2.1/+1.5 dB over the corners.
     - moderate
     - R_E is rsil like R_D. R_L was rppd on the first cut and is now half rppd and half rsil (see RV-4).
     - Row gain at every corner, run. The gain of each stage at every corner is printed by the model bench and tabulated in Results (model stages).
   * - DR-7
     - LNA sizing and its share of compression were set at typical only.
     - moderate
     - The small-signal record (g_m, r_pi, r_b, C_pi, C_mu, f_T and R_opt at the pin) is printed at every corner by the s11 bench. Simulation moved the design to 320 emitters (see *Design notes*).
     - Rows compression, s11 and s11_stretch, and the recorded q1 rows, run.
   * - DR-8
     - Cascade IIP3 is set by the transconductor, 2.5 to 4 dB above the -15 dBm limit.
     - moderate
     - The transconductor is taken as the limit and tracked.
     - Row iip3 (model bench) at every corner, run: -9.82 dBm at worst (ff_cold), with the mixer and buffer referred to RFIN at -6.2 to -8.8 dBm and the LNA at -1.3 to -3.3 dBm. The two-tone transistor run is now the twotone bench (see RV-1), and the model is compared with it at every corner in the datasheet. IIP3 across 2.4 to 2.5 GHz is recorded in *Sweeps* (``make sweep-iip3``).
   * - DR-9
     - A long supply ramp with RF running costs about ten conv runs at each corner.
     - moderate
     - A 2 ns ramp, and RF and LO start 80 ns later.
     - Bench times printed in the CI log by ``make signoff``. One conv run at tt takes about 35 s for both transients.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A part with the bypassed transconductor side open reads a nominal TM=01 static gain, because L_T shorts the shared node at 10 MHz, while its conversion gain is about 15 dB low. TM=10 reads separate monitor devices and passes too.
     - serious
     - The tester also reads the DC difference between IFP and IFN in TM=01 against 150 mV. A good part stays under 16 mV over eight mismatch samples at tt, and with the bypassed side open (the planted fault) it reads 453 to 611 mV over the corners, both in the release run at commit 07c193c. On the redrawn core (release run at commit ce86c34) these are 30.4 mV and 439 to 598 mV. On the first cut's schematic (``signoff run --only faults`` at commit 97da550) these were 27 mV and 306 to 582 mV.
     - Rows tm01_offset and tm01_offset_mismatch, run. The planted fault mixer_side_b_open (R_E of the bypassed side open) is caught by tm01_offset.
   * - SR-2
     - DRC, LVS and extraction planned for the three leaf cells alone would pass a core whose wiring swaps the LNA and mixer bias lines or breaks a spacing rule between cells.
     - serious
     - The core is drawn as one cell holding lna, mixer and bias with the wiring between them, checked by Magic and netgen as one cell, and its extracted netlist is the one every rxfront row simulates.
     - signoff/core.toml (DRC, LVS, extraction and its S11 row), run. The planted layout fault core_quad_collectors_crossed is caught by LVS.

Findings after the first cut
----------------------------

The first cut's rows were all met on the schematic. Its review ran a two-tone
transient and the crossings, and checked the revised plan by hand calculation. Figures below
are on the extracted core from the release run at commit 07c193c unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Cascade IIP3 of -16.3 dBm at tt and -19.6 dBm at ff_cold on the transistors, against -15 dBm. The 0.8 mA IF followers cost about 6 dB and the transconductor's I_0 R_E fell with rsil at cold.
     - serious
     - Followers at 3 mA a side, and a transconductor bias that makes I_0 track 1/R_E with I_0 R_E of 100 mV at tt (see *Design notes*).
     - Row iip3_transistors (twotone bench, -40 dBm a tone) at every corner and both LO levels, run: -9.77 dBm at worst (ss_cold). The 3 dB/dB slope check is recorded in *Design notes* (schematic, before extraction) and reads under 3 because of a numerical floor at -50 dBm; on the extracted core ``make sweep-twotone`` read 3.09 dB/dB from -40 to -30 dBm a tone at commit 25dcd69, and 3.04 dB/dB on the redrawn core at commit 72278f1 (*Sweeps*). The model's row iip3 is met at every corner, 0.2 dB below to 0.8 dB above the twotone figure.
   * - RV-2
     - The test-mode parasitic factor was a fitted remainder, so the tt prediction error was zero by construction.
     - serious
     - The parasitic factor is simulated on its own (quad collector current over transconductor emitter current, 2.45 GHz against 10 MHz, quad held), and all five constants are frozen from tt.
     - Rows tm_error and tm_error_mismatch, run: 0.12 dB at tt and 0.36 dB at worst (ss_bcs_hot), 0.20 dB at worst over eight mismatch samples. Factor table in Results.
   * - RV-3
     - Follower V_CE above 1.5 V at cold with wcs passives once R_D I_0 is held.
     - serious
     - A 42 ohm collector feed drops 0.25 V at the followers' 6 mA.
     - Row vce at every corner and both LO levels, run: followers 1.35 V at worst (ss_cold), and 1.40 V for any HBT. The crossing with ff devices and wcs passives at -40 C is in Crossings.
   * - RV-4
     - Gain of 15.77 dB at ss devices, bcs passives, 85 C, 2.375 V on the first cut.
     - serious
     - R_L is 60 ohm rppd in series with 60 ohm rsil, whose temperature coefficient offsets the fall of Q1's g_m with temperature. The crossing is a corner of rxfront.toml (ss_bcs_hot), where every row now runs.
     - Rows gain (17.12 dB), function (17.09 dB) and gain_mismatch at ss_bcs_hot, run. Eight mismatch samples at that crossing read 16.80 dB at worst (``signoff sim`` on the extracted core, before the cascode tap change, which does not touch the signal path).
   * - RV-5
     - The IIP3 budget did not close at ff_cold with 2 mA followers, and a -30 dBm two-tone reading is pulled down by fifth-order terms.
     - moderate
     - Followers at 3 mA, and the twotone bench at -40 dBm a tone.
     - Row iip3_transistors at every corner, run: -9.67 dBm at ff_cold.
   * - RV-6
     - The tracking bias holds over temperature only, and L_T's series resistance was outside the replica.
     - moderate
     - The bench current across an rppd replica resistor of 10 (R_E + 2 R_LT) sets the transconductor's base voltage through a V_BE-matched device with a 10:1 base feed, so L_T's loss and the base-feed drop are both held. Every headroom, gain and linearity figure is taken at the process corners and crossings.
     - Rows vce, gain and iip3_transistors at every corner, run. Crossings.
   * - RV-7
     - Two mirror devices set Q1's 3.6 mA with a sigma of several percent.
     - moderate
     - The mirror reference is four Nx=4 units spread through Q1's 8 by 5 array, with the four monitor units at its centre.
     - Rows gain_mismatch (19.78 dB at worst) and s11_mismatch (-17.54 dB at worst), eight fixed-seed samples at tt, run.
   * - RV-8
     - Largest V_CE 1.481 V and compression 0.77 dB at ff_cold on the first cut.
     - moderate
     - The fixes above, and the cascode tap 65 mV lower, which took Q1 in TM=01 at ff_hot from 1.461 to 1.406 V.
     - Rows vce (1.402 V at worst), vce_testmode (1.406 V) and compression (0.19 dB), run on the extracted core. V_CE tables in Results.
   * - RV-9
     - The core's layout path through the kit's PCells, DRC, LVS and extraction was untried.
     - resolved by trial
     - scripts/draw_core.py draws the core from the kit's PCells with klayout.db.
     - signoff/core.toml, run: DRC clean, LVS match, extraction, and S11 on the extracted core at every corner.

Findings on the drawn core
--------------------------

A later review read the drawn core and its netlists and ran the extracted core with
resistors added by hand. Its four findings are below. The figures of the fix come from
``signoff run signoff/rxfront.toml`` at commit 4078d9e on the redrawn core with the
wire estimates in, and from ``make wires``, ``make rules`` and ``make balance`` at the
same commit (see *Wiring of the core*).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-10
     - Q1's emitter path was drawn in thin Metal3 and Metal4 with 2x2 vias, 5.8 to 10.7 ohm by hand, which no simulation saw. At 10.7 ohm in series with L_e the gain at ss_bcs_hot is 14.26 dB and the noise figure 6.23 dB.
     - serious
     - Q1 redrawn with emitter, base and collector networks on TopMetal2, TopMetal1 and Metal5 and full-length via arrays, the mirror and monitor on the same emitter node, and every path over 1 mA drawn wide. A mesh solver of our own reports each path, and the top level carries the typical figures as marked estimates at LNAE, LNAB, VCC, GND and TAIL.
     - ``make wires`` in CI, run: emitter 0.165 ohm and base 0.275 ohm at the high-end values, every other path under 1 ohm (0.963 ohm worst source on the mixer's supply). Every row met on the redrawn core with the estimates in: gain 16.68 dB and NF 4.68 dB at ss_bcs_hot.
   * - RV-11
     - LU.b passed because the npn13G2 cell's uncontacted p+ ring counted as a tie. The nearest contacted tie was 32 to 84 um from Q1's devices and 75 to 84 um from the quad.
     - serious
     - Contacted ptap rings on GND around Q1's array and around the quad and transconductor, a contacted strip between every two rows of Q1, and a tie beside the bias reference. ``scripts/layout_rules.py`` counts only pSD Activ that holds a contact under Metal1, outside any transistor.
     - ``make rules`` in CI, run: LU.b with 6.07 um to spare (the old core reads -70.1 um under the new measure). Known-answer tests with a bare ring, a ring with a contact but no Metal1, a contacted ring, and contacted p+ inside a transistor.
   * - RV-12
     - R_D drawn AAAA BBBB, IFP with 34.7 fF in all and 15.2 fF to VCC against IFN's 23.8 and 2.1 fF, quad emitter leads of 21.6 and 38 um, the LO entering beside the coupling capacitor, and pins labelled inside the cell.
     - moderate
     - R_D interdigitated ABBA with end dummies, the quad in one column with four equal emitter leads, IFP and IFN mirrored, the LO entering on the mixer's far side, and every pin labelled at the cell's edge. The drawing reads its device sizes from the block netlists.
     - ``make balance`` in CI, run: 60.7 and 62.3 fF in total, 13.8 and 13.3 fF to VCC (2.5% and 3.9%, limit 10%). DRC and LVS of the core. An LO leakage row was not added, because the double balance puts the LO at -137 dBm at the RF source, so such a row could not fail.
   * - RV-13
     - TM=10 read a copy of the mirror node, so a part with L_e open read 301.9 uA, inside the accept window.
     - serious
     - The monitor is four Nx=4 units with their emitters on Q1's emitter node, fed from IBL through 100 kohm like the mirror. The tm10 bench reads the LNA current across L_e's own series resistance. A row holds the reading inside the tester's accept window.
     - Rows tm10_monitor (-4.33% at worst, ff_hot), tm10_screen (269.6 to 334.2 uA against 242 to 367 uA) and tm10_bias_shift, run. The planted fault lna_emitter_open, which opens L_e's emitter node, is caught by tm10_monitor.

Findings on states outside ordinary operation
---------------------------------------------

A review ran the extracted core outside the benches' conditions: a CW blocker, mode
changes at run time, either supply order and the bench current off its 100 uA. The
figures of the fixes come from the runs named in each row and from CI's ``signoff run
signoff/rxfront.toml`` on the commit that holds them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-14
     - The LNA gain and the mixer gain were both read at the same loaded node, so their product equalled the chain and row model_gain read 0.0014 to 0.0152 dB whatever the circuit did.
     - serious for that row
     - The model bench splits the chain at LNAOUT and measures the LNA's open-circuit voltage and Z_out, the coupling capacitor, and the mixer's input impedance and gain with the LO running, driven from the LNA's own source impedance. The model composes V_oc Z_in/(Z_in + Z_out). The old bench's Z_out was the node impedance with the mixer on it (97.6-62.1j ohm at tt, against 112.8-55.9j ohm for the LNA alone).
     - Row model_gain, run: 0.019 to 0.025 dB at tt, ff_cold and ss_hot (``signoff sim`` of the model bench at merge 27afdcb, R_L 140 ohm). Known-answer tests of the divider. Planted fault interstage_coupling_tenth (the coupling capacitor at a tenth of its side): row gain reads 7.0 dB at tt and 7.35 dB at ff_cold; model_gain reads 0.002 dB, because the composed model follows the slip; iip3 improves. The fault is aimed at the whole-circuit row function, which reads 7.19 dB at tt and 3.32 dB at ss_bcs_hot (``signoff sim`` of the chain bench with the fault's patch at ee43760) and takes one run a corner. At a tenth of its area the slip left 17.21 dB at tt and 16.06 dB at ss_hot, too close to plant.
   * - RV-15
     - A CW blocker of -10 dBm took the IF followers to 1.94 V at tt.
     - serious
     - Not fixed. A -10 dBm blocker takes the followers to 1.73 to 2.05 V and the transconductor to 1.73 V (ff_hot, blocker sweep at 6bd442b, R_L 154 ohm), because the L_T tail puts no ceiling on the transconductor's rectified current and the cut-off side's collector floats up to the LO's high level. Three attempts (follower feed drop, tail damping, an IF clamp and quad bleed) reached 1.73 V at best. The absolute maximum RF input is published instead.
     - Rows blocker_vce (pending, with the attempts in *Design notes*) and blocker_recovery (gain back within 0.015 dB 100 ns after the blocker). ``make sweep-blocker`` at 6bd442b: first HBT at 1.5 V at -21.9 dBm (ff_hot); gain back within 0.07 dB at every level up to 0 dBm.
   * - RV-17
     - With VCC up and VDDD at 0 both level-shifter latches rested with both sides high: TG PMOS on, monitor collectors on ATEST.
     - moderate
     - A long diode-connected hv NMOS on the normal-mode side of each latch pulls it down as VCC rises, and a keeper holds it there until VDDD arrives and the latch takes over. They cost 1 to 2 uA only while that side is high. They act at power-up only, so a test mode stays latched if VDDD is lost.
     - Rows sequence_rest_mode (levels within 2 mV of normal mode at tt, ss_cold and ff_hot), sequence_gain (0.03 to 0.06 dB) and sequence_vce (1.29 V at ff_hot), both supply orders (``signoff sim`` at merge 81f4dbc). Modes bench, extracted core, VDDD off 5 us in TM=01 and TM=10, tt and ff_hot at efcde99, every HBT at or under 1.41 V.
   * - RV-18
     - At 80 uA the transconductor reached 1.508 V at ff_hot, and the gain moved -1.6 and +1.1 dB for -20% and +20%.
     - moderate
     - R_L from 140 to 154 ohm, so the gain at ss_bcs_hot and 90 uA is 16.31 dB rather than 15.87 dB. Every V_CE is at or under 1.5 V from 90 to 110 uA.
     - Rows ibias_gain, ibias_vce and ibias_vce_testmode at 90 and 110 uA at every corner. ``make sweep-ibias`` and ``make sweep-ibias-tm`` at 27afdcb record 80 and 120 uA: 15.33 dB at ss_bcs_hot and 80 uA (under the limit), and 1.505 V at ff_hot and 80 uA.
   * - RV-16
     - Entering TM=01 at run time with the tester's 100 nF block on ATEST put 1.555 V (tt) and 1.625 V (ff_cold) on the transconductor, and the gain was not back within 0.1 dB 76 ns after returning to TM=00.
     - serious
     - A window comparator closes the TG only once ATEST is within 81 to 109 mV below or 35 to 45 mV above MIXIN's own level; a 30 kohm precharge, on in TM=01 only, brings the block there; and the LNA's trickle switch is slewed at about 3 V/us (TSTC), which also enables the TG. The tester waits 20 ms after setting TM=01 (*akebi-rxfront datasheet*, "Production test").
     - Rows modes_vce (at most 1.406 V, ff_hot) and modes_gain_recovery (within 0.044 dB 1 us after each return to TM=00, ss_hot), TM 00, 01, 00, 10, 00 with the block held at 0 and 1.2 V; vce_testmode_block (1.406 V); all in the CI run at ee43760. Rows tm01_settle (7.3 to 12.7 ms from the mode change to the TG's closing) and settle_vce (1.406 V through the precharge, the closing and the return to TM=00), ``signoff sim`` of the settle bench at 0d5e91e.
