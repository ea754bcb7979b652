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
copy of the work tree with the patch applied. ``signoff run`` with the faults was not
run for this fault.
