* Cascode npn13G2 LNA core, inductively degenerated (L_b and L_e are outside)
.subckt lna B E OUT IBL MONC VCC GND

* input device
xq1_1 mid B E GND npn13G2 Nx=10    $ 320 emitters put R_opt at RFIN near 50 ohm at 3.6 mA
xq1_2 mid B E GND npn13G2 Nx=10
xq1_3 mid B E GND npn13G2 Nx=10
xq1_4 mid B E GND npn13G2 Nx=10
xq1_5 mid B E GND npn13G2 Nx=10
xq1_6 mid B E GND npn13G2 Nx=10
xq1_7 mid B E GND npn13G2 Nx=10
xq1_8 mid B E GND npn13G2 Nx=10
xq1_9 mid B E GND npn13G2 Nx=10
xq1_10 mid B E GND npn13G2 Nx=10
xq1_11 mid B E GND npn13G2 Nx=10
xq1_12 mid B E GND npn13G2 Nx=10
xq1_13 mid B E GND npn13G2 Nx=10
xq1_14 mid B E GND npn13G2 Nx=10
xq1_15 mid B E GND npn13G2 Nx=10
xq1_16 mid B E GND npn13G2 Nx=10
xq1_17 mid B E GND npn13G2 Nx=10
xq1_18 mid B E GND npn13G2 Nx=10
xq1_19 mid B E GND npn13G2 Nx=10
xq1_20 mid B E GND npn13G2 Nx=10
xq1_21 mid B E GND npn13G2 Nx=10
xq1_22 mid B E GND npn13G2 Nx=10
xq1_23 mid B E GND npn13G2 Nx=10
xq1_24 mid B E GND npn13G2 Nx=10
xq1_25 mid B E GND npn13G2 Nx=10
xq1_26 mid B E GND npn13G2 Nx=10
xq1_27 mid B E GND npn13G2 Nx=10
xq1_28 mid B E GND npn13G2 Nx=10
xq1_29 mid B E GND npn13G2 Nx=10
xq1_30 mid B E GND npn13G2 Nx=10
xq1_31 mid B E GND npn13G2 Nx=10
xq1_32 mid B E GND npn13G2 Nx=10

* cascode
xq2_1 OUT vb2 mid GND npn13G2 Nx=10    $ 40 emitters: small output capacitance, density close to the tap diodes
xq2_2 OUT vb2 mid GND npn13G2 Nx=10
xq2_3 OUT vb2 mid GND npn13G2 Nx=10
xq2_4 OUT vb2 mid GND npn13G2 Nx=10

* load and supply filter
* R_L is half rsil: its +3100 ppm/K offsets the fall of Q1's g_m with temperature
* at a fixed bias current, while the rppd half keeps the process spread down.
xrl vccl rlmid GND rppd w=10u l=2.62u b=0   $ 77 ohm rppd half of R_L, 154 ohm holds 16 dB at ss_bcs_hot with the bench current 10% low
xrls rlmid OUT GND rsil w=6u l=64.45u b=0   $ 77 ohm rsil half of R_L
xrf VCC vccl GND rppd w=20u l=1.27u b=0    $ 20 ohm, with 3 pF a corner near 2.6 GHz
xcf vccl GND cap_cmim w=45u l=45u          $ 3 pF

* cascode base on a midpoint tap
* The string puts vb2 near VCC/2 + V_D, so the Q1/Q2 midpoint stays near VCC/2 in
* every mode, also with only the TM=01 trickle in the pair (no leakage-defined V_CE).
* The legs are 10% apart, which sets the tap about 65 mV lower: with the trickle
* alone Q2's V_BE is small and Q1 reached 1.46 V at ff_hot with equal legs.
xra VCC vb2 GND rppd w=1u l=10.37u b=0     $ 2.75 kohm, 0.2 mA in the string
xd1 vb2 vb2 tap1 GND npn13G2 Nx=1          $ one emitter at 0.2 mA tracks Q2's V_BE
xd2 tap1 tap1 tap2 GND npn13G2 Nx=1        $ second V_D, so the tap sits V_D above VCC/2
xrb tap2 GND GND rppd w=1u l=8.435u b=0    $ 2.25 kohm
xcb2 vb2 GND cap_cmim w=51u l=51u          $ 4 pF, an RF ground at 16 ohm that settles in 5 ns

* bias mirror
* The mirror base is fed through 20 x R_BF, so both base drops are equal and the
* ratio holds whatever beta does over the corners. Its emitters sit on Q1's own
* emitter node, so L_e's loss and the emitter wiring are shared and not replicated.
* Every base current of the array comes out of the reference, so Q1 carries
* 20 I_ILNA/(1 + 22/beta): 3.58 mA at tt and about 6% less at ss_hot, where beta is
* near 300 against 800.
* Four units spread through Q1's array: the kit gives every instance the same
* mismatch sigma whatever its Nx, so more instances average the reference.
xqm_1 IBL bm E GND npn13G2 Nx=4            $ 16 emitters in all, 1:20 to Q1
xqm_2 IBL bm E GND npn13G2 Nx=4
xqm_3 IBL bm E GND npn13G2 Nx=4
xqm_4 IBL bm E GND npn13G2 Nx=4
xrm IBL bm GND rppd w=0.5u l=192u b=0      $ 100 kohm, 20 x R_BF
xrbf IBL B GND rppd w=1u l=18.96u b=0      $ R_BF 5 kohm, under 0.1 dB of NF as a shunt at the input
xcm IBL GND cap_cmim w=36u l=36u           $ 2 pF, shorts the mirror's own noise at RF

* 1/20 monitor on Q1's emitter node
* A part with L_e or Q1's emitter path open reads no LNA current here. The base
* feed is the mirror's, not Q1's base: a monitor that saturates then draws its
* extra base current from IBL through 100 kohm instead of starving Q1.
xqmon_1 MONC bmon E GND npn13G2 Nx=4       $ same four units as the mirror
xqmon_2 MONC bmon E GND npn13G2 Nx=4
xqmon_3 MONC bmon E GND npn13G2 Nx=4
xqmon_4 MONC bmon E GND npn13G2 Nx=4
xrmon IBL bmon GND rppd w=0.5u l=192u b=0  $ as xrm
.ends lna
