Mode logic
==========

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
slack of a corner is the smaller of its setup and hold slack.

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

Once, by hand, Icarus Verilog 13.0 simulated the flow's synthesised and final
netlists with the kit's standard-cell Verilog models at the four TM codes, and both
gave TEST high only at TM=01 and MON high only at TM=10. Icarus ignores the models'
specify paths, so that run checked the function only. It is not part of CI.
