* Lumped inductor with the series loss of a Q = 10 spiral at 2.45 GHz
.subckt inductor a b l=1n
.param q=10 f0=2.45e9
L1 a mid {l}
R1 mid b {2*3.141592653589793*f0*l/q}    $ omega L / Q at the RF carrier
.ends inductor
