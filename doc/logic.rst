Mode logic
==========

The mode logic, tm_decode, turns the two static mode pins into the enables of the
test-mode block. It runs from VDDD (1.2 V), and the level shifters in circuits/testmode.sp
take its outputs up to VCC. The RTL is rtl/tm_decode.sv. Yosys maps it onto two
sg13g2_nor2b_1 cells of the kit, and ``make netlists`` writes that netlist to
circuits/tm_decode.sp, which the analog benches simulate.

=======  =========  ===================================================
Port     Direction  Description
=======  =========  ===================================================
tm[1:0]  in         the TM1 and TM0 pins, pulled down on chip
test     out        high in the test-tone mode, drives the TEST shifter
mon      out        high in the bias monitor mode, drives the MON shifter
=======  =========  ===================================================

Mode table
----------

The outputs are never high together, and the reserved code behaves as normal mode
(the tm11 bench compares the conversion gain of TM=11 with that of TM=00).

=======  ============  ====  ===
TM[1:0]  Mode          test  mon
=======  ============  ====  ===
00       normal        0     0
01       test tone     1     0
10       bias monitor  0     1
11       reserved      0     0
=======  ============  ====  ===

The table is kept once, in src/akebi_rxfront/modes.py. ``make netlists`` runs
scripts/gen_mode_vectors.py, which writes it as the vector file
tests/cases/tm_decode_vectors.txt that the testbench reads with ``$readmemb``. Each
line holds tm[1], tm[0], test and mon, so ``11_00`` says that TM=11 gives two low
outputs. ``make check-generated`` fails when the committed file differs from the
table. The analog benches still set the pin levels for their own mode in their decks
(testmode, tm10, tm11, tm01_gmin and the normal-mode benches).

Power-up
--------

Each pin has a 50 um long NMOS pull-down to ground (XPD0 and XPD1 in the test-mode
block), so a pin that nobody drives reads 0 and the part comes up in normal mode. There
is no reset pin and no state, because the decoder is purely combinational.

Logic bench
-----------

The bench ``logic`` (benches/logic.py) compiles two testbenches with Icarus Verilog
(``iverilog -g2012``), runs them with vvp in the run's folder, and prints
``failures = N``, the sum of both. It stops with an error when iverilog or vvp is
missing, when a testbench does not compile or run, when a summary line is missing or
cannot be read, when the number of checks is not the expected one, or when the
failures counted disagree with the FAIL lines printed.

=====================================  ======  =================================================
Testbench                              Checks  What it does
=====================================  ======  =================================================
benches/logic/tm_decode_tb.sv          4       drives every code from the vector file and
                                               compares test and mon, counting an X or Z
                                               output as a failure
benches/logic/tm_decode_reset_tb.sv    3       leaves the pins floating on ``pulldown`` nets
                                               and expects normal mode with known outputs at
                                               power-up and after the tester lets go of 01
                                               and of 10
=====================================  ======  =================================================

The row logic_bench allows no failure and is judged at tt only, because no analog
corner bears on an RTL simulation.

The planted fault tests/faults/tm_decode_reserved_as_test.patch makes the decoder
assert test whenever TM0 is high, so TM=11 enters the test-tone mode. It needs no
build step because the bench reads the RTL directly.

Results
-------

These were run at commit 0c09903.

=========================================  ================  ===================
Case                                       logic.failures    Row logic_bench
=========================================  ================  ===================
as committed                               0                 met at tt
planted fault tm_decode_reserved_as_test   1 (TM=11 vector)  missed at tt
=========================================  ================  ===================

Both come from ``signoff sim signoff/rxfront.toml logic --corner tt``, the second in a
copy of the work tree with the patch applied. The release runs
(``signoff run signoff/rxfront.toml --release`` at commits 07c193c and ce86c34) read
no failure and caught the fault with one failure at tt.

Gate netlist and the flow
-------------------------

The analog benches simulate circuits/tm_decode.sp, which scripts/gen_tm_decode.py
synthesises from rtl/tm_decode.sv with Yosys onto the typical Liberty. The flow bench
(``make flow``, or ``signoff sim signoff/rxfront.toml flow --corner tt``) takes the
same RTL through the stock OpenROAD flow for ihp-sg13g2, from the flow's own Yosys
script (slang front end) to the routed, filled layout. Its inputs are in
flow/tm_decode and its runner is scripts/run_flow.py.

Both syntheses give the same two gates with the same connections. A sg13g2_nor2b_1
computes Y = B_N and not A.

=======  ==============  ===  ===  ==================  =================
Output   Cell            A    B_N  circuits/tm_decode  flow (6_final.v)
=======  ==============  ===  ===  ==================  =================
MON      sg13g2_nor2b_1  TM0  TM1  XU0                 _1_
TEST     sg13g2_nor2b_1  TM1  TM0  XU1                 _0_
=======  ==============  ===  ===  ==================  =================

The flow's synthesised netlist (1_2_yosys.v) holds exactly these two cells. During
global placement the resizer then buffers every port, so the final netlist has four
sg13g2_buf_1 more: input1 and input2 between tm[0], tm[1] and the gates, and output3
and output4 between the gates and mon, test. No tie cell, hold buffer or resized cell
is added, because the fast corner's hold slack after clock tree synthesis was already
above the 0.02 ns HOLD_SLACK_MARGIN. The remaining 1060 instances of the final layout
are sg13g2_fill_1 and sg13g2_fill_2 cells, which are physical only and are not in
6_final.v.

We keep the two-gate netlist in the analog benches. The buffers do not change the
function or the static levels that the level shifters see, and the TM pins are
static, so the only difference is on VDDD. The four buffers leak about 0.44 nW at
typical (110 pW each in the typical Liberty), which is far below what the power
bench resolves.

The runner times the final layout itself, one corner at a time, in an OpenROAD
session that loads only that corner's Liberty, the flow's SPEF and
flow/tm_decode/constraint.sdc. The SDC times the static pins against a 10 ns virtual
clock with 2 ns input and output delays (0 ns for hold), an sg13g2_buf_4 driver, a
10 fF load, and derates of 0.95 early and 1.05 late on cells and nets. The printed
slack of a corner is the smaller of its setup and hold slack. The figures below come
from the release runs at commits 07c193c and ce86c34, which read the same, and match the
first run of the flow bench.

======  ==============================  ===========  ==========
Corner  Liberty                         Setup slack  Hold slack
======  ==============================  ===========  ==========
slow    sg13g2_stdcell_slow_1p08V_125C  5.576 ns     0.275 ns
fast    sg13g2_stdcell_fast_1p32V_m40C  5.824 ns     0.117 ns
======  ==============================  ===========  ==========

Note that the flow extracts parasitics once, with the platform's single set of OpenRCX
rules, so both corners use the same nominal SPEF rather than maximum and minimum RC.
The paths are about 0.4 ns long against a 10 ns period, so this does not matter here.

The routing violations are the larger of two counts: the detailed router's count
after its last iteration, and the count of its checker run again on the final
layout with the fill cells in place. Both were zero. The platform's grid needs a
core at least 54 um wide for its TopMetal1 straps (it stops with PDN-0185 on a 35 um
core), so the die is 100 by 100 um with a 64 by 65 um core inside the ring. The whole
bench runs in about 45 s on two threads.

Icarus Verilog 13.0 was run once outside CI on the flow's synthesised and final
netlists with the kit's standard-cell Verilog models at the four TM codes, and both
gave TEST high only at TM=01 and MON high only at TM=10. Icarus ignores the models'
specify paths, so that run checked the function only. It is not part of CI.
