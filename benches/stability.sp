stability: two-port of the LNA with its mixer load, for the Edwards-Sinsky mu
* Port 1 is RFIN, port 2 the LNA output with the mixer hanging on it. The deck wires the
* top level of circuits/rxfront.sp itself so that a current can be injected into port 2.
.include circuits/rxfront.sp
.param lo_dbm = -10
.param i1 = 1
.param i2 = 0

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 100u

xdec 0 0 test mon vddd 0 tm_decode
xtm 0 0 test mon atest mixin monc tsth tstl tstc ilo vcc vddd 0 testmode
rat atest 0 1meg
rlop lop 0 50
rlon lon 0 50
xlo lop lon lodp lodn ilo tsth vcc 0 lo_limiter
xpath rfin lnaout mixin lodp lodn ifp ifn ibias tstc ilo monc vcc 0 rx_path
rload ifp ifn 2k
cload ifp ifn 0.5p

* AC current injection, one port at a time
iport1 0 rfin dc 0 ac {i1}
iport2 0 lnaout dc 0 ac {i2}
* DC path for the pin, which only sees the DC block here
rdc rfin 0 1g

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 0.1g 20g
let z11r = real(v(rfin))
let z11i = imag(v(rfin))
let z21r = real(v(lnaout))
let z21i = imag(v(lnaout))
wrdata port1.txt z11r z11i z21r z21i
alterparam i1 = 0
alterparam i2 = 1
reset
ac dec 40 0.1g 20g
let z12r = real(v(rfin))
let z12i = imag(v(rfin))
let z22r = real(v(lnaout))
let z22i = imag(v(lnaout))
wrdata port2.txt z12r z12i z22r z22i
.endc
.end
