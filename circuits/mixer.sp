* Resistively degenerated Gilbert mixer with replica bias and IF capacitors
.subckt mixer MIXIN LOP LON IFP IFN TAIL IBM MONC VCC GND

* transconductor
xqa ca MIXIN ea GND npn13G2 Nx=10          $ 1.25 mA a side, low r_e against R_E
xqb cb inb eb GND npn13G2 Nx=10            $ matches xqa
xrea ea TAIL GND rsil w=4u l=44.54u b=0    $ R_E 80 ohm in rsil, so R_D/R_E does not move with temperature
xreb eb TAIL GND rsil w=4u l=44.54u b=0    $ matches xrea
xct TAIL GND cap_cmim w=23u l=23u          $ 0.8 pF, resonates L_T at 2.45 GHz with the emitter parasitics

* replica bias, 1/10 of a side at equal current density
* The bench current across an rppd resistor fixes I_0 (R_E + 2 R_LT), so I_0 tracks
* 1/R_E over temperature and I_0 R_E holds the transconductor's linear range.
xqr IBM br er GND npn13G2 Nx=1             $ 1/10 of xqa
xrr IBM br GND rppd w=0.5u l=96u b=0       $ 50 kohm, 10 x the base feeds, for equal base drops
xrer er GND GND rppd w=2u l=7.09u b=0      $ 954 ohm, 10 x (R_E + 2 x the 7.7 ohm loss of L_T that the pair shares)
xrba IBM MIXIN GND rppd w=1u l=18.96u b=0  $ 5 kohm, keeps the TG path divider close to one
xrbb IBM inb GND rppd w=1u l=18.96u b=0    $ matches xrba
xcbb inb GND cap_cmim w=40.8u l=40.8u      $ 2.5 pF, 26 ohm at 2.45 GHz, 12 ns with its feed

* switching quad
xq3 IFP LOP ca GND npn13G2 Nx=4            $ Nx=4 switches fast at 0.6 mA
xq4 IFN LON ca GND npn13G2 Nx=4
xq5 IFN LOP cb GND npn13G2 Nx=4
xq6 IFP LON cb GND npn13G2 Nx=4

* loads and IF capacitors
xrdp VCC IFP GND rsil w=2u l=113.57u b=0   $ R_D 400 ohm rsil, tracks R_E
xrdn VCC IFN GND rsil w=2u l=113.57u b=0   $ matches xrdp
xcfp IFP VCC cap_cmim w=10u l=10u          $ C_IF 0.15 pF, keeps the R_D C_IF pole at 2 GHz or above
xcfn IFN VCC cap_cmim w=10u l=10u          $ matches xcfp

* 1/20 monitor of the mixer current
xqmm MONC bmm emm GND npn13G2 Nx=1         $ a copy of the replica
xrmm IBM bmm GND rppd w=0.5u l=96u b=0     $ as xrr
xremm emm GND GND rsil w=1u l=136.4u b=0   $ 954 ohm in rsil, so the copy follows I_0 and not the replica
.ends mixer
