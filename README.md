# akebi-rxfront

akebi-rxfront is the 2.4 GHz receive front end of an IHP SG13G2 WLAN radio. A cascode
npn13G2 LNA, matched for noise and power at once, drives a resistively degenerated
Gilbert mixer whose quad is switched by a two-stage CML LO limiter, and an
emitter-follower buffer drives the 200 to 300 MHz IF into a 2 kohm || 0.5 pF load.
One bench current biases everything through a plain mirror block. The TM[1:0] pins
select a test mode in which a low-cost tester reads the mixer's static gain at 10 MHz
and predicts its conversion gain, or reads the bias currents.

```
            L_b                     R_L                LO limiter <== LOP/LON (2.2 GHz)
 RFIN --||--^^^--+            +--/\/--VCC                   |
 (50 ohm)        |   Q2       |                        quad (Q3..Q6)
              Q1 +-----------OUT--||--+--> Q_A/Q_B ---------+--> R_D, C_IF --> followers ==> IFP/IFN
                 |                    |    (R_E to the tail,                     (2 kohm || 0.5 pF)
                L_e           ATEST --TG    L_T || C_T to ground)
                 |
                GND      bias <-- IBIAS        TM[1:0] --> tm_decode (VDDD) --> level shifters (VCC)
```

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine, and
CI runs it on both configurations in signoff/: rxfront.toml holds every row of the
specification and the project's own rows, and core.toml holds the drawn core's DRC, LVS
and extracted S11. The last line of a run is its verdict. Only `SIGNOFF PASS` is signed
off: every row met at every corner, every planted fault caught, the locked limits
unchanged. `SIGNOFF OPEN` means that everything that fails stands in signoff/pending,
which CI prints. It holds one row of rxfront.toml, blocker_vce (every HBT at or under
1.5 V during a -10 dBm CW blocker), unmet after three recorded attempts (*Design notes*,
"A blocker breaks the 1.5 V rule"). It also holds two cases at the ff_wcs_cold crossing
that no row of rxfront.toml covers, described below with the crossings. So core.toml ends with `SIGNOFF PASS core` and rxfront.toml
with `SIGNOFF OPEN rxfront`, and no release run has been made since commit ce86c34,
where both ended with `SIGNOFF PASS`. The items that are not applicable in rxfront are
those of a Liberty view, which this analog front end does not have.

## Results

Every bench instantiates the core (LNA, mixer and bias) extracted from its layout,
with the wire estimates of *Wiring of the core* in the top level and the limiter, IF
buffer, test mode and inductors as schematics, which is what the netlist column says.
The model's figures come from the cascade equations fed by block runs of that netlist.
*Results over the corners* has every corner, and the datasheet has the minimum,
typical and maximum of every row, all three from the same run as the table. Typical is
tt, 2.5 V, 27 C, at LO -10 dBm. Worst is over the five corners of the specification
and the project's ss_bcs_hot corner (ss devices, bcs passives, 85 C, 2.375 V), at both
LO levels, and for the mismatch row over eight fixed-seed samples at tt.

<!-- generated results: scripts/doc_tables.py, do not edit below -->

From signoff run signoff/rxfront.toml in the CI run at commit ee43760, whose circuit is unchanged since.

| Figure | Bench | Netlist | Typical | Worst | Limit |
|---|---|---|---|---|---|
| Conversion gain, -46 dBm | conv | extracted core | 20.13 dB | 17.1 dB (ss_bcs_hot) | at least 16 dB |
| Gain from a supply ramp through the mode logic | chain | extracted core | 19.61 dB | 17.05 dB (ss_bcs_hot) | at least 16 dB |
| Compression at -26 dBm | conv | extracted core | 0.1979 dB | 0.3469 dB (ff_cold) | at most 1 dB |
| Cascade IIP3 | model | model of the extracted core | -9.853 dBm | -12.16 dBm (ff_cold) | at least -15 dBm |
| Model gain against the transistors | model | model and extracted core | 0.0229 dB | 0.0266 dB (ss_cold) | at most 0.8 dB |
| Cascade IIP3, two tones at -40 dBm a tone | twotone | extracted core | -9.995 dBm | -11.94 dBm (ff_cold) | at least -15 dBm |
| DSB noise figure (swept-DC-LO estimate from .noise) | noise | extracted core | 3.21 dB | 4.516 dB (ss_bcs_hot) | at most 5.5 dB, stretch at most 4 dB at typical |
| S11, worst over 2.4 to 2.5 GHz | s11 | extracted core | -13.62 dB | -10.37 dB (ss_hot) | at most -7 dB, stretch at most -10 dB at typical |
| Largest HBT V_CE, normal mode at -26 dBm | conv | extracted core | 1.27 V | 1.4 V (ff_hot) | at most 1.5 V |
| Largest HBT V_CE, TM=01 | testmode | extracted core | 1.323 V | 1.406 V (ff_hot) | at most 1.5 V |
| Test-mode prediction error | testmode | extracted core | 0.1315 dB | 0.3498 dB (ss_bcs_hot) | at most 1 dB |
| TM=10 current at ATEST | tm10 | extracted core | 297.7 uA | 269.6 uA (ss_hot) | at least 242 uA, at most 367 uA |
| Supply power at typical, VCC and VDDD | power | extracted core | 38.52 mW |  | at most 46 mW |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz | stability | extracted core | 1.216 | 1.177 (ss_hot) | at least 1 |
| Gain over eight mismatch samples at tt | conv | extracted core |  | 19.7 dB (tt) | at least 16 dB |
| LNA optimum source resistance at RFIN | s11 | extracted core | 51.8 ohm | 44.63 to 60.1 ohm | recorded |
| Mode logic testbench failures | logic | RTL | 0 |  | at most 0 |
| Mode logic routing violations | flow | routed gates | 0 |  | at most 0 |
| Mode logic worst slack, slow Liberty | flow | routed gates | 0.2752 ns |  | at least 0 ns |
| Mode logic worst slack, fast Liberty | flow | routed gates | 0.1167 ns |  | at least 0 ns |

<!-- end of generated results -->

That run ended `SIGNOFF FAIL`: the settle bench of that commit stopped with the step
too small at one of its twelve points, and blocker_vce is unmet, so the table leaves out
rows tm01_settle and settle_vce. The settle bench was then rebuilt (*Design notes*, "The
settle bench stopped at the TG's closing"), and ``signoff sim signoff/rxfront.toml
settle`` at commit 0d5e91e reads 7.3 to 12.7 ms for tm01_settle and at most 1.406 V for
settle_vce. Every other row was met at every corner.

The six planted faults were caught in that run. The open transconductor side is caught
by the TM=01 DC screen (439 to 598 mV, with 150 mV allowed), the open LNA emitter path
by the TM=10 monitor (-662 to -163%, with 10% allowed), the follower sinks entered at a
tenth of their size by the model's IIP3 (-15.9 to -24.4 dBm), the coupling capacitor
entered at a tenth of its side by the conversion gain (3.3 to 8.4 dB; the fault is now
aimed at the whole circuit's gain row, which reads 7.19 dB at tt with it), the reserved
mode code decoded as the test mode by the logic bench (one failure), and the crossed
quad collectors by LVS of the drawn core (core.toml).

The drawn core passes `signoff run signoff/core.toml` in the CI run at commit ee43760
(DRC clean, LVS match, S11 on the extracted core at every corner). It measures 408 by
334 um. `make rules` measures two of the kit's rules on it as margins, LU.b from
contacted ties only, and in the same run it read LU.b with 6.07 um to spare and the space beside wide
metal with 0.175 um to spare. *Wiring of the core* describes the drawing, the wire
estimates and `make balance`. `make wires` solves each wiring path of the core as a resistive mesh on its drawn
metal and vias, with the sheet and via resistance of the kit's Magic extraction rules
(extract style ngspice, typical and the high-end variant hrhc). The high-end figure must
stay within the path's limit, and the typical figure must equal the path's wire estimate
in the top level. The crossings of the specification's ranges were run once outside CI
with the conv, s11, stability, testmode, twotone and noise benches, and their record is
*Crossings*. At commit e885af2 (R_L 154 ohm) every row of those benches was met at every crossing
on the extracted redrawn core, with the least margins at gain 19.18 dB (ss_bcs_cold), S11
-13.3 dB and mu 1.18 (ff_wcs_hot), noise figure 3.32 dB (ff_hot_lv), and V_CE
1.417 V, IIP3 -11.78 dBm and test-mode error 0.46 dB (ff_wcs_cold). With the bench
current 10% off, the least gain is 18.55 dB (ss_bcs_cold) and the largest V_CE 1.464 V
(ff_wcs_cold). *Crossings* holds no other bench. Two later runs at ff_wcs_cold show
that the return from TM=10 to TM=00 with ATEST at 0 V takes an IF follower past 1.5 V,
and so does a CW input just under the RF rating (*Design notes*, "IF follower past
1.5 V at ff devices with wcs passives, cold", which names the runs).

![Drawn core](doc/core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm RF, 2.4 to 2.5 GHz, DC-blocked on chip |
| LOP, LON | in | 2.2 GHz LO, -10 to 0 dBm, 100 ohm differential, AC-coupled |
| IFP, IFN | out | IF, 200 to 300 MHz, into 2 kohm in parallel with 0.5 pF differential |
| IBIAS | in | 100 uA from the bench into a diode-connected HBT |
| ATEST | in/out | TM=01: 10 MHz test tone through 50 ohm and an external DC block. TM=10: forced to 1.2 V, carries the bias monitor current |
| TM0, TM1 | in | static mode pins at VDDD levels, pulled down on chip |
| VCC | supply | 2.5 V (2.375 to 2.625 V) |
| VDDD | supply | 1.2 V for the mode logic (1.08 to 1.32 V) |
| GND | ground | ground and substrate |

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog, OpenROAD and its
stock flow under `$FLOW_HOME`, Magic, netgen, KLayout's Python module and the `signoff`
command, which is the project's sign-off (see Sign-off above).

```
make help       # every target with a line on what it does
make typical    # the whole chain at typical: gain (conv), NF (noise), S11 (s11)
make test       # packages, generated files, pytest, layout, rule margins and wiring resistance, signoff run on every configuration, IF balance, pending list
```

`make test` is what CI runs. It prints each bench's run time after the sign-off run.
The drawing script writes build/core.gds, which is never committed. The sweeps across
the band and the LO range (`make sweeps`) and the crossings (`make crossings`) run
outside CI, and their records are *Sweeps* and *Crossings*. `make plots` draws the
datasheet's curves from the sweep records.

## Layout of the repository

| Path | What it holds |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, core.sp (the drawn core) and rxfront.sp, the top level |
| rtl/ | tm_decode.sv, the mode decoder; circuits/tm_decode.sp is generated from it by scripts/gen_tm_decode.py |
| flow/ | the stock OpenROAD flow's configuration and SDC for tm_decode, run by scripts/run_flow.py (`make flow`) |
| benches/ | ngspice decks, their post-processing scripts, the noise and model command benches, and the logic bench with its Icarus testbenches in benches/logic/ |
| src/akebi_rxfront/ | measurement code: FFT gain extraction, noise combination, S-parameters, test-mode prediction, V_CE peaks, the cascade model, the mode table, the logic bench's and the flow's report readers |
| signoff/ | rxfront.toml and core.toml, the copies of the locked limits, the pending list, and crossings/ for the runs outside CI |
| scripts/ | the core's drawing script, the layout rule margins, the wiring resistance report, the IF balance check, the flow runner, generators of the probe lists, vectors, constants and documents |
| doc/ | datasheet with the tester procedure, mode logic, wiring of the core, design review table, design notes, results over the corners, sweeps and crossings with their records and plots |
| tests/ | pytest known-answer tests, their cases, and the planted fault patches |
