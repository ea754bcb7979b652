* Resistively degenerated Gilbert mixer with replica bias and IF capacitors
.subckt mixer MIXIN LOP LON IFP IFN TAIL IBM MONC VCC GND

* transconductor, 1.25 mA a side
xqa ca MIXIN ea GND npn13G2 Nx=10
xqb cb inb eb GND npn13G2 Nx=10
* R_E 70 ohm in rsil so that R_D/R_E does not move with temperature
xrea ea TAIL GND rsil w=4u l=38.71u b=0
xreb eb TAIL GND rsil w=4u l=38.71u b=0
* resonates L_T (5 nH, outside) at 2.45 GHz together with the emitter parasitics
xct TAIL GND cap_cmim w=23u l=23u

* replica bias, 1/10 of a side at equal current density
* 850 ohm is 10 x R_E plus 20 x the 7.7 ohm loss of L_T, which the pair shares
xqr IBM br er GND npn13G2 Nx=1
* base fed through 10 x the 5 kohm feeds, for equal base drops
xrr IBM br GND rppd w=0.5u l=96u b=0
xrer er GND GND rsil w=1u l=120.1u b=0
* 5 kohm base feeds keep the TG path divider close to one
xrba IBM MIXIN GND rppd w=1u l=18.96u b=0
xrbb IBM inb GND rppd w=1u l=18.96u b=0
* bypass of the undriven base, 2.5 pF (26 ohm at 2.45 GHz, 12 ns with its feed)
xcbb inb GND cap_cmim w=40.8u l=40.8u

* switching quad, Nx=4 for fast switching at 0.6 mA
xq3 IFP LOP ca GND npn13G2 Nx=4
xq4 IFN LON ca GND npn13G2 Nx=4
xq5 IFN LOP cb GND npn13G2 Nx=4
xq6 IFP LON cb GND npn13G2 Nx=4

* loads, R_D 360 ohm rsil
xrdp VCC IFP GND rsil w=2u l=101.57u b=0
xrdn VCC IFN GND rsil w=2u l=101.57u b=0
* C_IF 0.15 pF a side, so the R_D C_IF pole stays at 2 GHz or above
xcfp IFP VCC cap_cmim w=10u l=10u
xcfn IFN VCC cap_cmim w=10u l=10u

* 1/20 monitor of the mixer current, a copy of the replica
xqmm MONC bmm emm GND npn13G2 Nx=1
xrmm IBM bmm GND rppd w=0.5u l=96u b=0
xremm emm GND GND rsil w=1u l=120.1u b=0
.ends mixer
