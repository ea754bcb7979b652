Design review
=============

The plan was reviewed before the first cut, by reading and hand calculation
only. Each finding below has its failing case, severity, the fix now in the
circuit and the test or run that covers it. The second part holds two cases from
a later reading of the plan. Where a covering run is not done yet, the table says
so. "Results" names the generated document *Results over the corners*, which
holds the figures of ``signoff run signoff/rxfront.toml`` at commit 334b6f9. The
figures in the table come from that run too, except the conv timing, which is from
``signoff sim signoff/rxfront.toml conv --corner tt``.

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
     - The limiter's output common mode sits 0.3 V + 0.8 R_D I_0 below VCC, its varying part from rsil shift resistors carrying currents ratioed to the bench reference.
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
     - R_E and its replica are rsil like R_D. R_L is rppd.
     - Row gain at every corner, run. The gain by stage at every corner is not tabulated yet.
   * - DR-7
     - LNA sizing and its share of compression were set at typical only.
     - moderate
     - The small-signal record (g_m, r_pi, r_b, C_pi, C_mu, f_T and R_opt at the pin) is printed at every corner by the s11 bench. Simulation moved the design to 320 emitters (see *Design notes*).
     - Rows compression, s11 and s11_stretch, and the recorded q1 rows, run.
   * - DR-8
     - Cascade IIP3 is set by the transconductor, 2.5 to 4 dB above the -15 dBm limit.
     - moderate
     - The transconductor is taken as the limit and tracked.
     - Row iip3 (model) is not built yet and stands in the pending list. The long two-tone transistor run is not done.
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
     - The tester also reads the DC difference between IFP and IFN in TM=01 against 150 mV. A good part stays under 27 mV over eight mismatch samples at tt, and with the bypassed side open (the planted fault, run by `signoff run --only faults` at commit 97da550) it reads 306 to 582 mV over the corners.
     - Rows tm01_offset and tm01_offset_mismatch, run. The planted fault mixer_side_b_open (R_E of the bypassed side open) is caught by tm01_offset.
   * - SR-2
     - DRC, LVS and extraction planned for the three leaf cells alone would pass a core whose wiring swaps the LNA and mixer bias lines or breaks a spacing rule between cells.
     - serious
     - The core is to be drawn as one cell holding lna, mixer and bias with the wiring between them, checked by Magic and netgen as one cell, and its extracted netlist is the one the extracted-core rows simulate.
     - Not built yet. The core stands in the pending list with this rule.
