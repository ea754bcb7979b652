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

## Results at typical

From `signoff run signoff/rxfront.toml` at commit 334b6f9, schematic with estimated
wire loads, tt, 2.5 V, 27 C. *Results over the corners* has
every corner.

| Figure | Bench | Value | Limit |
|---|---|---|---|
| Conversion gain, -46 dBm, LO -10 dBm | conv | 19.1 dB | at least 16 dB |
| Gain from a supply ramp through the mode logic | chain | 18.8 dB | at least 16 dB |
| Compression at -26 dBm | conv | 0.32 dB | at most 1 dB |
| DSB noise figure (swept-DC-LO estimate from .noise) | noise | 3.01 dB | at most 5.5 dB, stretch 4.0 dB |
| S11, worst over 2.4 to 2.5 GHz | s11 | -24.1 dB | at most -7 dB, stretch -10 dB |
| Largest HBT V_CE, normal mode at -26 dBm | conv | 1.28 V | at most 1.5 V |
| Largest HBT V_CE, TM=01 | testmode | 1.37 V | at most 1.5 V |
| Test-mode prediction error | testmode | 0.21 dB | at most 1.0 dB |
| Supply power, VCC and VDDD | power | 27.5 mW | at most 46 mW |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz | stability | 1.62 | at least 1 |
| LNA optimum source resistance at RFIN | s11 | 61 ohm | recorded |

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

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys and the
`signoff` command, which is the project's sign-off. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails
stands in signoff/pending.

```
make typical    # Python packages, then the whole chain at typical: gain (conv), NF (noise), S11 (s11)
make test       # Python packages, generated files, pytest, signoff run on every configuration, pending list
```

`make test` is what CI runs. It prints each bench's run time after the sign-off run.

## Layout of the repository

| Path | What it holds |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and rxfront.sp, the top level |
| rtl/ | tm_decode.sv, the mode decoder; circuits/tm_decode.sp is generated from it by scripts/gen_tm_decode.py |
| benches/ | ngspice decks, their post-processing scripts, and the noise command bench |
| src/akebi_rxfront/ | measurement code: FFT gain extraction, noise combination, S-parameters, test-mode prediction, V_CE peaks |
| signoff/ | rxfront.toml, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review table, design notes, results over the corners |
| tests/ | pytest known-answer tests, their cases, and the planted fault patches |
